"""Array cell tests: the arbiter pair."""

import klayout.db as kdb
import pytest

from conftest import ROOT
from relay import template, tile, views
from relay.cells import relay_arb, relay_tap


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return tile.arbiter(tmp_path_factory.mktemp("tile"))


def read(paths) -> tuple[kdb.Layout, kdb.Cell]:
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    return layout, layout.cell(tile.ARBITER_PAIR)


def test_schematic_crosses_each_g_to_the_other_gx(pair):
    text = pair["cdl"].read_text()
    print(text)
    lines = text.splitlines()
    assert "relay tile --arbiter" in lines[0]
    assert views.cdl_ports(pair["cdl"], tile.ARBITER_PAIR) == ["R1", "R2", "Q1", "Q2", "VDD", "VSS"]
    order = relay_arb.circuit().port_names
    sides = {words[0]: dict(zip(order, words[1:-1])) for words in map(str.split, lines)
             if words and words[-1] == relay_arb.NAME}
    assert sides["X1"]["G"] == sides["X2"]["GX"] == "G1"
    assert sides["X2"]["G"] == sides["X1"]["GX"] == "G2"
    assert (sides["X1"]["R"], sides["X1"]["Q"], sides["X2"]["R"], sides["X2"]["Q"]) == ("R1", "Q1", "R2", "Q2")
    assert sum(1 for line in lines if line.endswith(relay_tap.NAME)) == len(tile.TAPS)


def test_schematic_holds_the_subcircuits_it_uses(pair):
    """The file stands alone: relay_arb's and relay_tap's subcircuits are those of their circuits."""
    for circuit in (relay_arb.circuit(), relay_tap.circuit()):
        assert views.cdl_ports(pair["cdl"], circuit.name) == circuit.port_names
    devices = [line.split()[0] for line in pair["cdl"].read_text().splitlines() if line.startswith("M")]
    assert sorted(devices) == sorted(f"M{device.name}" for device in relay_arb.circuit().devices)


def test_committed_views_match_the_rebuilt_ones(pair):
    for kind, folder in (("cdl", "cdl"), ("lef", "lef")):
        committed = ROOT / folder / f"{tile.ARBITER_PAIR}.{kind}"
        assert committed.read_text() == pair[kind].read_text(), f"{committed} differs; run make views"


def test_side_2_is_side_1_turned_about_the_centre():
    for point in (kdb.DPoint(0.5, 1.0), kdb.DPoint(relay_arb.WIDTH, template.ROW_HEIGHT)):
        first = tile.side_transform(1) * point
        second = tile.side_transform(2) * point
        print(f"{point}: side 1 at {first}, side 2 at {second}")
        assert first + second == kdb.DPoint(*(2 * value for value in tile.CENTRE))


def test_taps_close_both_ends_of_both_rows():
    boxes = sorted((tile.tap_transform(number) * kdb.DBox(0, 0, relay_tap.WIDTH, template.ROW_HEIGHT)).to_s()
                   for number in tile.TAPS)
    print(boxes)
    assert len(set(boxes)) == len(tile.TAPS)
    for number in tile.TAPS:
        box = tile.tap_transform(number) * kdb.DBox(0, 0, relay_tap.WIDTH, template.ROW_HEIGHT)
        assert box.left in (0.0, tile.PAIR_WIDTH - relay_tap.WIDTH) or abs(box.right - tile.PAIR_WIDTH) < 1e-9


def test_crossing_tracks_are_symmetric_about_the_centre():
    x_a, x_b = tile.cross_tracks()
    print(f"x_a {x_a} um, x_b {x_b} um, centre {tile.CENTRE[0]} um")
    assert x_a + x_b == pytest.approx(2 * tile.CENTRE[0])


def test_nothing_else_touches_the_crossing_wires(pair):
    """Each wire's Metal2 touches only its own two Via1s, and no other Metal2 comes within spacing."""
    layout, cell = read(pair)
    metal2 = kdb.Region(cell.begin_shapes_rec(layout.layer(*tile.METAL2))).merged()
    vias = kdb.Region(cell.begin_shapes_rec(layout.layer(*tile.VIA1)))
    for x in tile.cross_tracks():
        probe = kdb.Region(kdb.DBox(x - 0.01, tile.CENTRE[1] - 0.01, x + 0.01, tile.CENTRE[1] + 0.01).to_itype(layout.dbu))
        wire = metal2.interacting(probe)
        spacing = round(views.METAL2_SPACE / layout.dbu)
        others = (metal2 - wire).interacting(wire.sized(spacing - 1))
        print(f"x {x}: wire {wire.bbox().to_dtype(layout.dbu)}, {vias.interacting(wire).count()} Via1, "
              f"{others.count()} other Metal2 within {views.METAL2_SPACE} um")
        assert wire.count() == 1
        assert vias.interacting(wire).count() == 2
        assert others.is_empty()


def test_ports_are_labelled_in_the_top_cell(pair):
    layout, cell = read(pair)
    labels = {}
    for metal, number in tile.LABEL_LAYERS.items():
        for shape in cell.shapes(layout.layer(*number)).each():
            labels.setdefault(shape.text_string, []).append(shape.dtext.position())
    print({name: [str(point) for point in points] for name, points in labels.items()})
    assert set(labels) == {port.name for port in tile.arbiter_ports()}
    assert sorted(point.y for point in labels["VSS"]) == pytest.approx([0.0, tile.PAIR_HEIGHT])
    assert [point.y for point in labels["VDD"]] == pytest.approx([tile.CENTRE[1]])


def test_abstract_is_a_block_with_the_pair_ports(pair):
    text = pair["lef"].read_text()
    assert "CLASS BLOCK ;" in text and "klayout.db" in text.splitlines()[0]
    assert views.lef_ports(pair["lef"], tile.ARBITER_PAIR) == [port.name for port in tile.arbiter_ports()]
    assert f"SIZE {tile.PAIR_WIDTH:g} BY {tile.PAIR_HEIGHT:g} ;" in text
    assert "OBS" in text


def test_two_builds_give_the_same_files(pair, tmp_path):
    again = tile.arbiter(tmp_path)
    for kind in tile.ARBITER_OUTPUTS:
        assert again[kind].read_bytes() == pair[kind].read_bytes(), f"{kind} differs between builds"
