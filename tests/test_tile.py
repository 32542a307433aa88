"""Array cell tests: the arbiter pair and the chains."""

import klayout.db as kdb
import pytest

from conftest import ROOT
from relay import template, views
from relay.tile import chains, pair, writers
from relay.cells import relay_arb, relay_end, relay_fa_tg, relay_swap2, relay_tap


@pytest.fixture(scope="module")
def pair_views(tmp_path_factory):
    return pair.arbiter(tmp_path_factory.mktemp("tile"))


def read(paths) -> tuple[kdb.Layout, kdb.Cell]:
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    return layout, layout.cell(pair.ARBITER_PAIR)


def test_schematic_crosses_each_g_to_the_other_gx(pair_views):
    text = pair_views["cdl"].read_text()
    print(text)
    lines = text.splitlines()
    assert "relay tile --arbiter" in lines[0]
    assert views.cdl_ports(pair_views["cdl"], pair.ARBITER_PAIR) == ["R1", "R2", "Q1", "Q2", "VDD", "VSS"]
    order = relay_arb.circuit().port_names
    sides = {words[0]: dict(zip(order, words[1:-1])) for words in map(str.split, lines)
             if words and words[-1] == relay_arb.NAME}
    assert sides["X1"]["G"] == sides["X2"]["GX"] == "G1"
    assert sides["X2"]["G"] == sides["X1"]["GX"] == "G2"
    assert (sides["X1"]["R"], sides["X1"]["Q"], sides["X2"]["R"], sides["X2"]["Q"]) == ("R1", "Q1", "R2", "Q2")
    assert sum(1 for line in lines if line.endswith(relay_tap.NAME)) == len(pair.TAPS)


def test_schematic_holds_the_subcircuits_it_uses(pair_views):
    """The file stands alone: relay_arb's and relay_tap's subcircuits are those of their circuits."""
    for circuit in (relay_arb.circuit(), relay_tap.circuit()):
        assert views.cdl_ports(pair_views["cdl"], circuit.name) == circuit.port_names
    devices = [line.split()[0] for line in pair_views["cdl"].read_text().splitlines() if line.startswith("M")]
    assert sorted(devices) == sorted(f"M{device.name}" for device in relay_arb.circuit().devices)


def test_committed_views_match_the_rebuilt_ones(pair_views):
    for kind, folder in (("cdl", "cdl"), ("lef", "lef")):
        committed = ROOT / folder / f"{pair.ARBITER_PAIR}.{kind}"
        assert committed.read_text() == pair_views[kind].read_text(), f"{committed} differs; run make views"


def test_side_2_is_side_1_turned_about_the_centre():
    for point in (kdb.DPoint(0.5, 1.0), kdb.DPoint(relay_arb.WIDTH, template.ROW_HEIGHT)):
        first = pair.side_transform(1) * point
        second = pair.side_transform(2) * point
        print(f"{point}: side 1 at {first}, side 2 at {second}")
        assert first + second == kdb.DPoint(*(2 * value for value in pair.CENTRE))


def test_taps_close_both_ends_of_both_rows():
    boxes = sorted((pair.tap_transform(number) * kdb.DBox(0, 0, relay_tap.WIDTH, template.ROW_HEIGHT)).to_s()
                   for number in pair.TAPS)
    print(boxes)
    assert len(set(boxes)) == len(pair.TAPS)
    for number in pair.TAPS:
        box = pair.tap_transform(number) * kdb.DBox(0, 0, relay_tap.WIDTH, template.ROW_HEIGHT)
        assert box.left in (0.0, pair.PAIR_WIDTH - relay_tap.WIDTH) or abs(box.right - pair.PAIR_WIDTH) < 1e-9


def test_crossing_tracks_are_symmetric_about_the_centre():
    x_a, x_b = pair.cross_tracks()
    print(f"x_a {x_a} um, x_b {x_b} um, centre {pair.CENTRE[0]} um")
    assert x_a + x_b == pytest.approx(2 * pair.CENTRE[0])


def test_nothing_else_touches_the_crossing_wires(pair_views):
    """Each wire's Metal2 touches only its own two Via1s, and no other Metal2 comes within spacing."""
    layout, cell = read(pair_views)
    metal2 = kdb.Region(cell.begin_shapes_rec(layout.layer(*writers.METAL2))).merged()
    vias = kdb.Region(cell.begin_shapes_rec(layout.layer(*writers.VIA1)))
    for x in pair.cross_tracks():
        probe = kdb.Region(kdb.DBox(x - 0.01, pair.CENTRE[1] - 0.01, x + 0.01, pair.CENTRE[1] + 0.01).to_itype(layout.dbu))
        wire = metal2.interacting(probe)
        spacing = round(views.METAL2_SPACE / layout.dbu)
        others = (metal2 - wire).interacting(wire.sized(spacing - 1))
        print(f"x {x}: wire {wire.bbox().to_dtype(layout.dbu)}, {vias.interacting(wire).count()} Via1, "
              f"{others.count()} other Metal2 within {views.METAL2_SPACE} um")
        assert wire.count() == 1
        assert vias.interacting(wire).count() == 2
        assert others.is_empty()


def test_ports_are_labelled_in_the_top_cell(pair_views):
    layout, cell = read(pair_views)
    labels = {}
    for metal, number in writers.LABEL_LAYERS.items():
        for shape in cell.shapes(layout.layer(*number)).each():
            labels.setdefault(shape.text_string, []).append((metal, shape.dtext.position()))
    print({name: [(metal, str(point)) for metal, point in places] for name, places in labels.items()})
    assert set(labels) == {port.name for port in pair.arbiter_ports()}
    assert sorted(point.y for _, point in labels["VSS"]) == pytest.approx([0.0, pair.PAIR_HEIGHT])
    assert [point.y for _, point in labels["VDD"]] == pytest.approx([pair.CENTRE[1]])
    assert {metal for name in ("R1", "R2", "Q1", "Q2") for metal, _ in labels[name]} == {"Metal4"}
    assert {metal for name in views.SUPPLIES for metal, _ in labels[name]} == {"Metal1"}


def test_pads_of_the_two_sides_are_images_under_the_turn(pair_views):
    """R2's pad is R1's turned by 180 degrees about the centre, and Q2's is Q1's."""
    turn = kdb.DTrans(kdb.DTrans.R180, 2 * pair.CENTRE[0], 2 * pair.CENTRE[1])
    rects = {name: views.lef_pin_rects(pair_views["lef"], pair.ARBITER_PAIR, name) for name in ("R1", "R2", "Q1", "Q2")}
    print(rects)
    for first, second in (("R1", "R2"), ("Q1", "Q2")):
        assert len(rects[first]) == len(rects[second]) == 1
        image = turn * kdb.DBox(*rects[first][0])
        assert image == kdb.DBox(*rects[second][0]), f"{first}'s pad turned is not {second}'s"
    pads = pair.side_pads(writers.cell_pins(*cell_of(relay_arb)))
    for pad in pads:
        print(pad)
    for first, second in (("R1", "R2"), ("Q1", "Q2")):
        one, two = (next(pad for pad in pads if pad.port == name) for name in (first, second))
        assert turn * one.via == two.via and turn * one.box == two.box


def cell_of(module) -> tuple[kdb.Layout, kdb.Cell]:
    """Return a row cell's layout as its generator draws it."""
    import tempfile
    from pathlib import Path

    layout = kdb.Layout()
    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / f"{module.NAME}.gds"
        module.layout().write_gds(gds)
        cell = writers.read_cell(layout, gds, module.NAME)
    return layout, cell


def test_abstract_is_a_block_with_the_pair_ports(pair_views):
    text = pair_views["lef"].read_text()
    assert "CLASS BLOCK ;" in text and "klayout.db" in text.splitlines()[0]
    assert views.lef_ports(pair_views["lef"], pair.ARBITER_PAIR) == [port.name for port in pair.arbiter_ports()]
    assert f"SIZE {pair.PAIR_WIDTH:g} BY {pair.PAIR_HEIGHT:g} ;" in text
    assert "OBS" in text


def test_two_builds_give_the_same_files(pair_views, tmp_path):
    again = pair.arbiter(tmp_path)
    for kind in pair.ARBITER_OUTPUTS:
        assert again[kind].read_bytes() == pair_views[kind].read_bytes(), f"{kind} differs between builds"


# Chains

CHAINS = [(bits, mix) for bits in (8, 16, 32) for mix in ("mix", "dom")]


def instances(path, name):
    """Return the instances of one subcircuit of a CDL file as (name, cell, {port: net})."""
    ports = {}
    found, inside = [], False
    lines = path.read_text().splitlines()
    for line in lines:
        words = line.split()
        if words[:1] == [".SUBCKT"]:
            ports[words[1]] = words[2:]
    for line in lines:
        words = line.split()
        if words[:2] == [".SUBCKT", name]:
            inside = True
        elif inside and words[:1] == [".ENDS"]:
            break
        elif inside and words[:1] and words[0].startswith("X"):
            cell = words[-1]
            found.append((words[0], cell, dict(zip(ports[cell], words[1:-1]))))
    return found


@pytest.mark.parametrize("bits, mix", CHAINS)
def test_committed_chain_schematic_is_the_one_written_now(bits, mix, tmp_path):
    name = chains.chain_name(bits, mix)
    written = tmp_path / f"{name}.cdl"
    chains.write_chain_cdl(bits, mix, written)
    committed = ROOT / "cdl" / f"{name}.cdl"
    print(f"{committed}: {len(committed.read_text().splitlines())} lines")
    assert committed.read_text() == written.read_text(), f"{committed} differs; run make views"


@pytest.mark.parametrize("bits, mix", CHAINS)
def test_chain_schematic_holds_its_stages_in_order(bits, mix):
    """N adders of the mix's kinds from bit 0, N relay_swap2 on the straight path with X on A's
    net, the taps that are drawn, one relay_end, and the carry from CI to Y and relay_end."""
    name = chains.chain_name(bits, mix)
    path = ROOT / "cdl" / f"{name}.cdl"
    row = instances(path, name)
    adders = [(cell, nets) for _, cell, nets in row if cell.startswith("relay_fa_")]
    swaps = [nets for _, cell, nets in row if cell == relay_swap2.NAME]
    taps = sum(1 for _, cell, _ in row if cell == relay_tap.NAME)
    ends = [nets for _, cell, nets in row if cell == relay_end.NAME]
    kinds = [cell for cell, _ in adders]
    print(f"{name}: {kinds[:4]}..., {len(swaps)} relay_swap2, {taps} relay_tap, {len(ends)} relay_end")

    expected = ["relay_fa_dom" if mix == "dom" or bit % 2 == 0 else "relay_fa_tg" for bit in range(bits)]
    assert kinds == expected
    assert len(swaps) == bits
    assert taps == bits + 2 + (bits // 2) * chains.fillers("tg") * (mix == "mix")
    assert len(ends) == 1

    # Follow the carry from CI through each adder and relay_swap2
    carry = "CI"
    for bit, ((cell, nets), swap) in enumerate(zip(adders, swaps)):
        kind = "dom" if cell == "relay_fa_dom" else "tg"
        assert nets[chains.CARRY_IN[kind]] == carry
        following = expected[bit + 1] if bit + 1 < bits else None
        out = "CO_N" if kind == "dom" and following == "relay_fa_tg" else "CO"
        assert swap["A"] == swap["X"] == nets[out]
        assert swap["C"] == "VSS"
        assert (nets["A"], nets["B"], nets["S"]) == (f"A{bit}", f"B{bit}", f"S{bit}")
        if kind == "dom":
            assert (nets["CLK"], nets["CLKS"]) == ("CLK", "CLKS")
        carry = swap["Y"]
    assert carry == "Y"
    assert adders[-1][1]["CO"] == "CO"
    assert ends[0]["A"] == "Y"


def test_odd_mixed_chain_ends_on_a_domino_stage():
    stages = chains.chain_stages(5, "mix")
    print(stages)
    assert stages == ["dom", "tg", "dom", "tg", "dom"]
    assert [chains.carry_out(stages, bit) for bit in range(5)] == ["CO_N", "CO", "CO_N", "CO", "CO"]
    assert [chains.carry_out(chains.chain_stages(3, "dom"), bit) for bit in range(3)] == ["CO"] * 3


@pytest.mark.parametrize("bits, mix", [(1, "mix"), (0, "dom"), (-1, "dom"), (8, "tg"), (8, "dom,tg")])
def test_chain_refuses_too_few_bits_or_an_unknown_mix(bits, mix):
    with pytest.raises(ValueError) as error:
        chains.chain_stages(bits, mix)
    print(error.value)


def test_bit_pitch_is_the_domino_adder_slice():
    pitch = template.bit_pitch(full_adder=19.20)
    print(f"bit pitch {chains.BIT_PITCH} um, template {pitch} um")
    assert chains.PADDED_ADDER == 19.20
    assert chains.BIT_PITCH == pitch == 24.96
    assert [chains.slice_origin(bit + 1) - chains.slice_origin(bit) for bit in range(3)] == pytest.approx([pitch] * 3)
    assert chains.fillers("tg") == 6 and chains.fillers("dom") == 0
    assert relay_fa_tg.WIDTH + chains.fillers("tg") * relay_tap.WIDTH == pytest.approx(chains.PADDED_ADDER)


def test_chain_row_abuts_without_gaps():
    for bits, mix in ((3, "mix"), (4, "dom")):
        row = chains.chain_instances(bits, mix)
        edges = [(instance.x, round(instance.x + instance.module.WIDTH, 3)) for instance in row]
        print(bits, mix, edges[:6])
        assert edges[0][0] == 0.0
        assert all(right == pytest.approx(left) for (_, right), (left, _) in zip(edges, edges[1:]))
        assert edges[-1][1] == pytest.approx(chains.chain_width(bits))
        assert row[0].module is relay_tap and row[-1].module is relay_tap


@pytest.fixture(scope="module")
def short_chain(tmp_path_factory):
    """A 3-bit mixed chain: Domino stages at both ends and one TG stage."""
    return chains.chain(3, "mix", tmp_path_factory.mktemp("chain"))


def test_chain_ports_agree_in_cdl_lef_and_verilog(short_chain):
    name = chains.chain_name(3, "mix")
    ports = [port.name for port in chains.chain_ports(3)]
    print(ports)
    assert views.cdl_ports(short_chain["cdl"], name) == ports
    assert views.lef_ports(short_chain["lef"], name) == ports
    assert views.verilog_ports(short_chain["v"], name) == [port for port in ports if port not in views.SUPPLIES]
    text = short_chain["lef"].read_text()
    assert "CLASS BLOCK ;" in text and f"SIZE {chains.chain_width(3):g} BY {template.ROW_HEIGHT:g} ;" in text


def test_chain_ports_are_labelled_once_in_the_top_cell(short_chain):
    layout = kdb.Layout()
    layout.read(str(short_chain["gds"]))
    cell = layout.cell(chains.chain_name(3, "mix"))
    labels = {}
    for metal, number in writers.LABEL_LAYERS.items():
        for item in cell.shapes(layout.layer(*number)).each():
            labels.setdefault(item.text_string, []).append(metal)
    print(labels)
    assert set(labels) == {port.name for port in chains.chain_ports(3)}
    assert all(len(metals) == 1 for metals in labels.values())
    for name, metals in labels.items():
        assert metals == (["Metal1"] if name in views.SUPPLIES else ["Metal4"]), name


def test_chain_carry_wires_match_a_hand_sum(short_chain):
    """Metal3 of each link runs between the via at the near end of a carry pin and wire1 of
    relay_swap2, as the committed abstracts of the adders and relay_end place the pins."""
    def pin(cell, name):
        return views.lef_pin_rects(ROOT / "lef" / f"{cell}.lef", cell, name)[0]

    end = chains.ENDCAP
    wire1 = chains.PADDED_ADDER + relay_swap2.CHALLENGE_X - template.TRACK_PITCH
    out = ((wire1 - (pin("relay_fa_dom", "CO_N")[2] - end))
           + (wire1 - (pin("relay_fa_tg", "CO")[2] - end))
           + (wire1 - (pin("relay_fa_dom", "CO")[2] - end)))
    stack = wire1 + chains.STACK_SHIFT
    into = ((chains.BIT_PITCH + pin("relay_fa_tg", "CI_N")[0] + end - stack)
            + (chains.BIT_PITCH + pin("relay_fa_dom", "CI")[0] + end - stack)
            + (chains.BIT_PITCH + pin("relay_end", "A")[0] + end - stack))
    text = short_chain["rst"].read_text()
    print(f"hand sums: out {out:.2f} um, in {into:.2f} um")
    assert f"{out:.2f} um in all" in text
    assert f"{into:.2f} um in all" in text


def test_chain_refuses_a_carry_pin_that_is_not_one_metal2_segment():
    segment = kdb.DBox(1.0, 1.78, 3.0, 1.98)
    upright = kdb.DBox(1.0, 0.5, 1.2, 3.0)
    for pins in ({"CI": []}, {"CI": [("Metal2", segment), ("Metal2", segment)]}, {"CI": [("Metal1", segment)]},
                 {"CI": [("Metal2", upright)]}, {}):
        with pytest.raises(ValueError):
            chains.segment(pins, "CI", 0.0)
    assert chains.segment({"CI": [("Metal2", segment)]}, "CI", 10.0) == segment.moved(10.0, 0)


def test_two_chain_builds_give_the_same_files(short_chain, tmp_path):
    again = chains.chain(3, "mix", tmp_path)
    for kind in chains.CHAIN_OUTPUTS:
        assert again[kind].read_bytes() == short_chain[kind].read_bytes(), f"{kind} differs between builds"


def test_chain_refuses_a_padded_width_that_taps_do_not_fill(monkeypatch):
    """19.00 um leaves 5.56 um beside relay_fa_tg, and 20.16 um takes one more tap than 19.20 um."""
    monkeypatch.setattr(chains, "PADDED_ADDER", 19.00)
    with pytest.raises(ValueError) as error:
        chains.fillers("tg")
    print(error.value)
    monkeypatch.setattr(chains, "PADDED_ADDER", 20.16)
    assert chains.fillers("tg") == 7


# Layouts of every array cell

def recorded_layouts() -> dict[str, str]:
    """Read the digests that make views records of each array cell's GDS."""
    path = ROOT / "tests" / "cases" / "array_layouts.sha256"
    digests = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        digest, name = line.split()
        digests[name.split("/")[0]] = digest
    return digests


def test_array_layouts_are_the_recorded_ones(tmp_path):
    """The tiler draws every array cell as make views recorded it, byte for byte."""
    import hashlib

    recorded = recorded_layouts()
    built = {pair.ARBITER_PAIR: pair.arbiter(tmp_path)["gds"]}
    for bits, mix in CHAINS:
        built[chains.chain_name(bits, mix)] = chains.chain(bits, mix, tmp_path)["gds"]
    assert set(built) == set(recorded)
    for name, gds in built.items():
        digest = hashlib.sha256(gds.read_bytes()).hexdigest()
        print(f"{name}: {digest}")
        assert digest == recorded[name], f"{name}'s layout differs from the recorded one; run make views"


# Pin pads of the array cells

def abstract_layers(path, cell):
    """Read each pin's layers and rectangles, and the obstruction's, from a LEF file."""
    pins, obstruction, pin, layer, inside = {}, {}, None, None, False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif not inside:
            continue
        elif words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["OBS"]:
            pin = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            target = obstruction if pin == "OBS" else pins.setdefault(pin, {})
            target.setdefault(layer, []).append(tuple(float(value) for value in words[1:5]))
    return pins, obstruction


@pytest.mark.parametrize("views_of", ["pair", "chain"])
def test_signal_pins_hold_their_pad_alone(views_of, pair_views, short_chain):
    """Every signal pin is one pad square on Metal4, the rails span the cell on Metal1, and
    every other layer's metal is obstruction."""
    paths, name, width = ((pair_views, pair.ARBITER_PAIR, pair.PAIR_WIDTH) if views_of == "pair"
                          else (short_chain, chains.chain_name(3, "mix"), chains.chain_width(3)))
    pins, obstruction = abstract_layers(paths["lef"], name)
    print({pin: layers for pin, layers in pins.items() if pin in views.SUPPLIES}, obstruction)
    for pin, layers in pins.items():
        if pin in views.SUPPLIES:
            assert list(layers) == ["Metal1"]
            assert all(rect[0] == 0 and rect[2] == pytest.approx(width) for rect in layers["Metal1"])
            continue
        assert list(layers) == ["Metal4"] and len(layers["Metal4"]) == 1, pin
        left, bottom, right, top = layers["Metal4"][0]
        assert (right - left, top - bottom) == (pytest.approx(writers.PAD), pytest.approx(writers.PAD)), pin
    assert set(obstruction) == {"Metal1", "Metal2", "Metal3"}

    # Check that the obstruction covers all the metal of those layers, the port nets' included
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    cell = layout.cell(name)
    for metal, rects in obstruction.items():
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(*views.LEF_LAYERS[metal])))
        covered = kdb.Region()
        for rect in rects + pins.get("VDD", {}).get(metal, []) + pins.get("VSS", {}).get(metal, []):
            covered.insert(kdb.DBox(*rect).to_itype(layout.dbu))
        assert (drawn - covered).is_empty(), f"{metal} outside the obstruction"


def test_pads_cross_two_tracks_on_both_track_sets_at_every_placement(pair_views, short_chain):
    for paths, name in ((pair_views, pair.ARBITER_PAIR), (short_chain, chains.chain_name(3, "mix"))):
        pins, _ = abstract_layers(paths["lef"], name)
        text = paths["lef"].read_text()
        width, height = (float(value) for value in text.split(" SIZE ")[1].split(" ;")[0].split(" BY "))
        for pin, layers in pins.items():
            for left, bottom, right, top in layers.get("Metal4", []):
                counts = {tracks: (writers.least_tracks(left, right, width, pitches["Metal4"], template.SITE_WIDTH),
                                   writers.least_tracks(bottom, top, height, pitches["Metal5"], template.ROW_HEIGHT))
                          for tracks, pitches in writers.PAD_TRACKS.items()}
                print(name, pin, counts)
                assert min(min(pair_counts) for pair_counts in counts.values()) >= writers.LEAST_TRACKS


def test_pad_side_is_two_of_the_widest_pitches_and_a_wire():
    assert writers.PAD == pytest.approx(2 * 0.48 + 0.20)


def test_least_tracks_at_the_limit_and_just_past_it():
    """On the kit tech LEF's Metal4, every 0.48 um, a pad from x = 0.385 um holds wires on the
    tracks at 0.96 and 1.44 um when it is 1.155 um wide, and only the first when 0.005 um
    narrower. On the platform's, every 0.42 um, the tracks fall on every 0.06 um step over seven
    sites, and a pad from x = 0.32 um needs 0.98 um."""
    assert writers.least_tracks(0.385, 1.54, 4.8, 0.48, 0.48) == 2
    assert writers.least_tracks(0.385, 1.535, 4.8, 0.48, 0.48) == 1
    assert writers.least_tracks(0.32, 1.30, 4.8, 0.42, 0.48) == 2
    assert writers.least_tracks(0.32, 1.295, 4.8, 0.42, 0.48) == 1


def test_least_tracks_takes_the_fewer_of_either_flip():
    """In a cell 5 um wide, off the site grid, the pad from 0.385 to 1.535 um holds one kit
    track unflipped and two flipped; its mirror image holds two unflipped and one flipped."""
    assert writers.least_tracks(0.385, 1.535, 5.0, 0.48, 0.48) == 1
    assert writers.least_tracks(3.465, 4.615, 5.0, 0.48, 0.48) == 1
    assert writers.least_tracks(0.385, 1.545, 5.0, 0.48, 0.48) == 2


@pytest.mark.parametrize("low, high, extent, pitch, grid", [
    (1.0, 1.0, 4.8, 0.48, 0.48), (1.2, 1.0, 4.8, 0.48, 0.48), (-0.1, 1.0, 4.8, 0.48, 0.48),
    (1.0, 5.0, 4.8, 0.48, 0.48), (1.0, 2.0, 4.8, 0.0, 0.48), (1.0, 2.0, 4.8, 0.48, 0.0),
])
def test_least_tracks_refuses_a_span_that_is_no_span(low, high, extent, pitch, grid):
    with pytest.raises(ValueError):
        writers.least_tracks(low, high, extent, pitch, grid)


def test_check_pads_refuses_a_narrow_pad_and_one_in_the_margin():
    via = kdb.DPoint(1.0, 1.89)
    good = writers.Pad("P", "Metal3", via, kdb.DBox(0.385, 1.31, 1.545, 2.47))
    writers.check_pads("case", [good], 4.8, template.ROW_HEIGHT)
    narrow = writers.Pad("P", "Metal3", via, kdb.DBox(0.385, 1.31, 1.535, 2.47))
    with pytest.raises(ValueError, match="only 1 Metal4") as error:
        writers.check_pads("case", [narrow], 4.8, template.ROW_HEIGHT)
    print(error.value)
    low = writers.Pad("P", "Metal3", via, kdb.DBox(0.385, 0.1, 1.545, 1.26))
    with pytest.raises(ValueError, match="within 0.12 um of the outline"):
        writers.check_pads("case", [low], 4.8, template.ROW_HEIGHT)


def test_pad_box_refuses_a_pad_off_its_via():
    via = kdb.DPoint(1.0, 1.0)
    assert writers.pad_box(via, kdb.DPoint(1.435, 1.0)).left == pytest.approx(0.855)
    with pytest.raises(ValueError, match="does not cover"):
        writers.pad_box(via, kdb.DPoint(1.44, 1.0))


def test_check_stacks_refuses_a_via_off_its_metal():
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    writers.shape(cell, layout, writers.METAL3, 0.0, 0.9, 2.0, 1.1)
    on = writers.Pad("P", "Metal3", kdb.DPoint(1.0, 1.0), kdb.DBox())
    writers.check_stacks(layout, cell, [on])
    for point in (kdb.DPoint(1.0, 1.01), kdb.DPoint(1.905, 1.0)):
        with pytest.raises(ValueError, match="does not sit on Metal3"):
            writers.check_stacks(layout, cell, [writers.Pad("P", "Metal3", point, kdb.DBox())])


def test_chain_pads_leave_the_carry_links_to_the_carry_ports(short_chain):
    """No pad but CI's, CO's and Y's lies over the Metal3 of a carry link."""
    layout = kdb.Layout()
    layout.read(str(short_chain["gds"]))
    cell = layout.cell(chains.chain_name(3, "mix"))
    metal3 = kdb.Region(cell.shapes(layout.layer(*writers.METAL3))).merged()
    links = kdb.Region()
    for polygon in metal3.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.width() > chains.BIT_PITCH / 8 and box.center().y > template.STRIP_TRACKS[2]:
            links.insert(polygon)
    pins, _ = abstract_layers(short_chain["lef"], chains.chain_name(3, "mix"))
    for pin, layers in pins.items():
        for rect in layers.get("Metal4", []):
            over = not (links & kdb.Region(kdb.DBox(*rect).to_itype(layout.dbu))).is_empty()
            print(pin, rect, "over a carry link" if over else "clear")
            assert over == (pin in ("CO", "Y")), pin
