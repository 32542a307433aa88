"""Mirror tests of the arbiter pair's crossing wires and pin pads."""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import ROOT
from relay.tile import pair, writers
from relay.cells import relay_arb

CASES = ROOT / "tests" / "cases"
GDS = ROOT / "build" / pair.ARBITER_PAIR / f"{pair.ARBITER_PAIR}.gds"
NETLIST = ROOT / "build" / "extracted" / f"{pair.ARBITER_PAIR}.spice"
CROSSING = ("G1", "G2")
# The budget's match of the two crossing wires of a pair
LOAD_TOLERANCE = 0.05e-15

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$", re.I)


def capacitance(path: Path, net: str) -> float:
    """Add up every capacitor of a netlist with one terminal on the net, in farads.

    Magic writes inner nets in lower case, so names are compared without case.
    """
    if not path.is_file():
        raise FileNotFoundError(f"no netlist {path}; run signoff extract signoff/relay.toml {pair.ARBITER_PAIR}")
    total, count = 0.0, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: capacitor line without a value: {line.strip()}")
        match = NUMBER.match(words[3])
        if match is None:
            raise ValueError(f"{path}:{number}: capacitor value {words[3]} is not a number")
        if net.lower() in (words[1].lower(), words[2].lower()):
            total += float(match[1]) * SCALE.get(match[2].lower(), 1.0)
            count += 1
    if count == 0:
        raise ValueError(f"{path}: no capacitor on net {net}")
    return total


def check_loads(first: float, second: float) -> float:
    """Return the difference of two loads, or fail if it passes the tolerance."""
    difference = abs(first - second)
    if difference > LOAD_TOLERANCE:
        raise AssertionError(f"loads {first * 1e15:.4f} fF and {second * 1e15:.4f} fF differ by "
                             f"{difference * 1e15:.4f} fF, more than {LOAD_TOLERANCE * 1e15:.2f} fF")
    return difference


def crossing_shapes(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, dict[str, kdb.Region]]:
    """Trace each crossing net from its side's G tab and return its Metal2 and Via1 shapes."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(*number), name)
              for name, number in (("Metal1", writers.METAL1), ("Via1", writers.VIA1), ("Metal2", writers.METAL2))}
    for name in layers:
        extractor.connect(layers[name])
    extractor.connect(layers["Metal1"], layers["Via1"])
    extractor.connect(layers["Via1"], layers["Metal2"])
    extractor.extract_netlist()

    shapes = {}
    x_a, x_b = pair.cross_tracks()
    probes = {"G1": (x_a, relay_arb.TAB_Y["G"]), "G2": (x_b, pair.PAIR_HEIGHT - relay_arb.TAB_Y["G"])}
    for name, (x, y) in probes.items():
        net = extractor.probe_net(layers["Metal2"], kdb.DPoint(x, y))
        assert net is not None, f"no Metal2 at {name}'s G tab ({x}, {y})"
        shapes[name] = {layer: extractor.shapes_of_net(net, layers[layer], True) for layer in ("Metal2", "Via1")}
    return shapes


def test_crossing_wires_are_mirror_images():
    """Each crossing net's Metal2 and Via1, turned by 180 degrees about the centre, are the other's."""
    assert GDS.is_file(), "run make cells first"
    layout = kdb.Layout()
    layout.read(str(GDS))
    shapes = crossing_shapes(layout, layout.cell(pair.ARBITER_PAIR))
    turn = kdb.DTrans(kdb.DTrans.R180, 2 * pair.CENTRE[0], 2 * pair.CENTRE[1]).to_itype(layout.dbu)
    for layer in ("Metal2", "Via1"):
        first, second = shapes["G1"][layer], shapes["G2"][layer]
        print(f"{layer}: G1 {first.count()} shapes, {first.area() * layout.dbu ** 2:.4f} um2; "
              f"G2 {second.count()} shapes, {second.area() * layout.dbu ** 2:.4f} um2")
        assert not first.is_empty() and not second.is_empty()
        assert (first & second).is_empty(), f"G1 and G2 share {layer}"
        assert (first.transformed(turn) ^ second).is_empty(), f"G1's {layer} turned is not G2's"


def test_crossing_wires_span_both_rows():
    layout = kdb.Layout()
    layout.read(str(GDS))
    shapes = crossing_shapes(layout, layout.cell(pair.ARBITER_PAIR))
    for name, layers in shapes.items():
        box = layers["Metal2"].bbox().to_dtype(layout.dbu)
        print(f"{name}: Metal2 from y {box.bottom:.3f} to {box.top:.3f} um, {layers['Via1'].count()} Via1")
        assert box.bottom < pair.CENTRE[1] < box.top
        assert layers["Via1"].count() == 2


@pytest.mark.parametrize("first, second", [CROSSING, ("R1", "R2"), ("Q1", "Q2")])
def test_mirrored_loads_match(first, second):
    """The crossing nets, the racing inputs with their pads and the outputs with theirs."""
    loads = {net: capacitance(NETLIST, net) for net in (first, second)}
    difference = abs(loads[first] - loads[second])
    print(f"extracted loads: {first} {loads[first] * 1e15:.5f} fF, {second} {loads[second] * 1e15:.5f} fF, "
          f"difference {difference * 1e15:.5f} fF")
    check_loads(loads[first], loads[second])


# Tests of the parsing

def test_capacitance_adds_every_capacitor_on_the_net():
    total = capacitance(CASES / "arb_pair_loads.spice", "G1")
    print(f"G1 in the case: {total * 1e15:.4f} fF")
    assert total == pytest.approx(2.0e-15 + 0.25e-15 + 150e-18)


@pytest.mark.parametrize("case", ["arb_pair_garbled_value.spice", "arb_pair_no_value.spice"])
def test_a_garbled_netlist_fails(case):
    with pytest.raises(ValueError):
        capacitance(CASES / case, "G1")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        capacitance(tmp_path / "none.spice", "G1")


def test_a_net_without_capacitors_fails():
    with pytest.raises(ValueError, match="no capacitor on net G9"):
        capacitance(CASES / "arb_pair_loads.spice", "G9")


@pytest.mark.parametrize("first, second", [("G1", "G2"), ("G2", "G1")])
def test_unequal_loads_fail_in_either_order(first, second):
    """G2 in the case carries 0.06 fF more than G1, just past the tolerance."""
    loads = {net: capacitance(CASES / "arb_pair_loads.spice", net) for net in CROSSING}
    print(f"case loads: G1 {loads['G1'] * 1e15:.4f} fF, G2 {loads['G2'] * 1e15:.4f} fF")
    with pytest.raises(AssertionError, match="more than 0.05 fF"):
        check_loads(loads[first], loads[second])


@pytest.mark.parametrize("first, second", [(2.0e-15, 2.04e-15), (2.04e-15, 2.0e-15)])
def test_loads_inside_the_tolerance_pass_in_either_order(first, second):
    assert check_loads(first, second) == pytest.approx(0.04e-15)
