"""relay_fa_tg: transmission-gate full adder on the complemented carry."""

import math

from relay import template
from relay.layout import GATE_LOWER, GATE_MIDDLE, GATE_UPPER, Canvas, Strip
from relay.views import Circuit, Device, Port

NAME = "relay_fa_tg"
WIDTH = template.FULL_ADDER_WIDTH
LAYOUT_PATH = "PDKMaster"
LAYOUT_NOTE = ("Internal nets cross on horizontal Metal2 tracks, and the signal pins are "
               "Metal2 track segments, since the pass gates' complementary controls cannot "
               "be wired in Metal1 and poly alone within one row.")
SUMMARY = ("Transmission-gate full adder of the mixed chain. It takes the complemented carry "
           "CI_N from the dynamic node of the Domino stage before it and restores a true CO.")
LIBERTY_FUNCTION = {"CO": "(A&B)|((A^B)&!CI_N)", "S": "A^B^!CI_N"}
DONT_USE = True
# Runs a corner: one an arc and slew, and one for leakage
CHARACTERISATION_RUNS = 43

# Sizes from the thesis's Table 1 (Results), scaled by the kit's minimum width over the
# thesis's (0.15 um over 0.2 um) and rounded up to 10 nm, so that each device's centre
# stays on the 5 nm grid; devices at the minimum take the narrowest contacted width
SCALE = 0.15 / 0.2


def scaled(thesis_width: float) -> float:
    return math.ceil(round(thesis_width * SCALE * 100, 6)) / 100


CARRY_PASS = scaled(0.7)
INVERTER_N = scaled(0.5)
INVERTER_P = 3 * INVERTER_N
MINIMUM = template.MIN_WIDTH

# Columns: t terminal, g gate, | diffusion break
COLUMNS = "tgt|tgtgt|tgt|tgtgt|tgtgt|tgtgtgt|tgtgt"


def behaviour(A: int, B: int, CI_N: int) -> dict[str, int]:
    """Return the outputs for one input vector, for the datasheet's function table."""
    total = A + B + (1 - CI_N)
    return {"CO": total // 2, "S": total % 2}


def circuit() -> Circuit:
    """Return the adder: CO = (A xor B) ? CI : A and S = A xor B xor CI, with CI = !CI_N."""
    finger = INVERTER_P / 2
    devices = [
        # A inverter
        Device("N_INV_A", "nmos", "an", "A", "VSS", MINIMUM),
        Device("P_INV_A", "pmos", "an", "A", "VDD", MINIMUM),
        # propagate p = A xor B: a pass gate for B and a pair on B from A and !A
        Device("N_XOR_PASS", "nmos", "p", "an", "B", MINIMUM),
        Device("P_XOR_PASS", "pmos", "p", "A", "B", MINIMUM),
        Device("N_XOR_PAIR", "nmos", "p", "B", "an", MINIMUM),
        Device("P_XOR_PAIR", "pmos", "p", "B", "A", MINIMUM),
        # propagate inverter
        Device("N_INV_P", "nmos", "pn", "p", "VSS", MINIMUM),
        Device("P_INV_P", "pmos", "pn", "p", "VDD", MINIMUM),
        # carry selector: CI_N when propagating, !A otherwise
        Device("N_CARRY_PASS", "nmos", "carry", "p", "CI_N", CARRY_PASS),
        Device("P_CARRY_PASS", "pmos", "carry", "pn", "CI_N", CARRY_PASS),
        Device("N_CARRY_GEN", "nmos", "carry", "pn", "an", MINIMUM),
        Device("P_CARRY_GEN", "pmos", "carry", "p", "an", MINIMUM),
        # carry output inverter, W_p = 3 W_n in two fingers
        Device("N_INV_CO", "nmos", "CO", "carry", "VSS", INVERTER_N),
        Device("P_INV_CO_A", "pmos", "CO", "carry", "VDD", finger),
        Device("P_INV_CO_B", "pmos", "CO", "carry", "VDD", finger),
        # true carry in for the sum
        Device("N_INV_CI", "nmos", "ci", "CI_N", "VSS", MINIMUM),
        Device("P_INV_CI", "pmos", "ci", "CI_N", "VDD", MINIMUM),
        # sum selector: CI when propagating, CI_N otherwise; S is its complement
        Device("N_SUM_ON_P", "nmos", "sum", "p", "ci", MINIMUM),
        Device("P_SUM_ON_P", "pmos", "sum", "pn", "ci", MINIMUM),
        Device("N_SUM_ON_PN", "nmos", "sum", "pn", "CI_N", MINIMUM),
        Device("P_SUM_ON_PN", "pmos", "sum", "p", "CI_N", MINIMUM),
        # sum output inverter
        Device("N_INV_S", "nmos", "S", "sum", "VSS", INVERTER_N),
        Device("P_INV_S_A", "pmos", "S", "sum", "VDD", finger),
        Device("P_INV_S_B", "pmos", "S", "sum", "VDD", finger),
    ]
    ports = [Port("A", "input"), Port("B", "input"), Port("CI_N", "input"),
             Port("CO", "output"), Port("S", "output"), Port("VDD", "inout"), Port("VSS", "inout")]
    function = {"CO": "(A ^ B) ? ~CI_N : A", "S": "A ^ B ^ ~CI_N"}
    return Circuit(NAME, ports, devices, function)


def layout() -> Canvas:
    """Draw the adder as one strip of columns, wired by Metal1 stubs and Metal2 tracks."""
    canvas = Canvas(circuit(), WIDTH)
    canvas.frame()
    strip = Strip(canvas, COLUMNS)
    xs = strip.xs
    finger = INVERTER_P / 2
    nmos_top, pmos_bottom = template.NMOS_TOP, template.PMOS_BOTTOM
    z_bottom = GATE_MIDDLE - template.GATE_LENGTH / 2
    z_top = GATE_MIDDLE + template.GATE_LENGTH / 2

    # Place the transistors, gate column by gate column
    for column, names in (
        (1, ("N_INV_A", "P_INV_A")), (4, ("N_XOR_PASS", "P_XOR_PASS")),
        (6, ("N_XOR_PAIR", "P_XOR_PAIR")), (9, ("N_INV_P", "P_INV_P")),
        (12, ("N_CARRY_PASS", "P_CARRY_PASS")), (14, ("N_CARRY_GEN", "P_CARRY_GEN")),
        (17, ("N_INV_CO", "P_INV_CO_A")), (19, ("P_INV_CO_B",)),
        (22, ("N_INV_CI", "P_INV_CI")), (24, ("N_SUM_ON_P", "P_SUM_ON_P")),
        (26, ("N_SUM_ON_PN", "P_SUM_ON_PN")), (29, ("N_INV_S", "P_INV_S_A")), (31, ("P_INV_S_B",)),
    ):
        for name in names:
            canvas.transistor(name, xs[column])

    # Contact the terminals; each tuple is column, NMOS net and height, PMOS net and height
    terminals = [
        (0, "VSS", MINIMUM, "VDD", MINIMUM), (2, "an", MINIMUM, "an", MINIMUM),
        (3, "B", MINIMUM, "B", MINIMUM), (5, "p", MINIMUM, "p", MINIMUM), (7, "an", MINIMUM, "A", MINIMUM),
        (8, "VSS", MINIMUM, "VDD", MINIMUM), (10, "pn", MINIMUM, "pn", MINIMUM),
        (11, "CI_N", CARRY_PASS, "CI_N", CARRY_PASS), (13, "carry", CARRY_PASS, "carry", CARRY_PASS),
        (15, "an", MINIMUM, "an", MINIMUM),
        (16, "CO", INVERTER_N, "CO", finger), (18, "VSS", INVERTER_N, "VDD", finger),
        (20, None, 0, "CO", finger),
        (21, "VSS", MINIMUM, "VDD", MINIMUM), (23, "ci", MINIMUM, "ci", MINIMUM),
        (25, "sum", MINIMUM, "sum", MINIMUM), (27, "CI_N", MINIMUM, "CI_N", MINIMUM),
        (28, "S", INVERTER_N, "S", finger), (30, "VSS", INVERTER_N, "VDD", finger),
        (32, None, 0, "S", finger),
    ]
    pads = {}
    for column, n_net, n_height, p_net, p_height in terminals:
        if n_net:
            pads[(column, "n")] = strip.terminal(column, "nmos", n_net, n_height)
        pads[(column, "p")] = strip.terminal(column, "pmos", p_net, p_height)
        if n_net == p_net and n_net not in ("VSS", "VDD"):
            strip.stub(n_net, column, pads[(column, "n")][0], pads[(column, "p")][1])

    # Join straight gates through the gap and contact them in its middle
    for column, net in ((1, "A"), (6, "B"), (9, "p"), (17, "carry"), (22, "CI_N"), (29, "sum")):
        strip.poly(net, column, nmos_top, pmos_bottom)
        strip.gate_contact(column, net, GATE_MIDDLE)
    for first, last, net in ((17, 19, "carry"), (29, 31, "sum")):
        strip.poly_bar(net, first, last, GATE_MIDDLE)
        strip.poly(net, last, z_bottom, pmos_bottom)

    # Contact split gates: the NMOS half below the middle, the PMOS half above it
    strip.poly("an", 4, nmos_top, GATE_LOWER)
    strip.gate_contact(4, "an", GATE_LOWER)
    strip.poly("A", 4, GATE_UPPER, pmos_bottom)
    strip.gate_contact(4, "A", GATE_UPPER)

    # Cross each selector's controls: p runs as a poly Z from the pass gate's NMOS to the
    # other gate's PMOS, and pn is contacted on both halves it drives
    for left, right in ((12, 14), (24, 26)):
        strip.poly("p", left, nmos_top, z_top)
        strip.poly_bar("p", left, right, GATE_MIDDLE)
        strip.poly("p", right, z_bottom, pmos_bottom)
        strip.gate_contact(left, "p", GATE_LOWER)
        strip.poly("pn", left, GATE_UPPER, pmos_bottom)
        strip.gate_contact(left, "pn", GATE_UPPER)
        strip.poly("pn", right, nmos_top, GATE_LOWER)
        strip.gate_contact(right, "pn", GATE_LOWER)

    # Route each net on its Metal2 track: (net, track, [(column, anchor y)], pin)
    low, p_track, middle, _, sum_track, high, _ = template.STRIP_TRACKS
    n_pad = {column: sum(pads[(column, "n")]) / 2 for column, *_ in terminals if (column, "n") in pads}
    p_pad = {column: sum(pads[(column, "p")]) / 2 for column, *_ in terminals}
    routes = [
        ("an", low, [(2, n_pad[2]), (4, GATE_LOWER), (7, n_pad[7]), (15, n_pad[15])], False),
        ("p", p_track, [(5, n_pad[5]), (9, GATE_MIDDLE), (12, GATE_LOWER), (24, GATE_LOWER)], False),
        ("carry", middle, [(13, n_pad[13]), (17, GATE_MIDDLE)], False),
        ("sum", middle, [(25, n_pad[25]), (29, GATE_MIDDLE)], False),
        ("B", template.CARRY_IN_TRACK, [(3, n_pad[3]), (6, GATE_MIDDLE)], True),
        ("CI_N", template.CARRY_IN_TRACK, [(11, n_pad[11]), (22, GATE_MIDDLE), (27, n_pad[27])], True),
        ("S", sum_track, [(28, p_pad[28]), (32, p_pad[32])], True),
        ("A", high, [(1, GATE_MIDDLE), (4, GATE_UPPER), (7, p_pad[7])], True),
        ("pn", high, [(10, p_pad[10]), (12, GATE_UPPER), (14, GATE_LOWER), (24, GATE_UPPER),
                      (26, GATE_LOWER)], False),
        ("CO", template.CARRY_OUT_TRACK, [(16, p_pad[16]), (20, p_pad[20])], True),
    ]
    for net, y, points, pin in routes:
        for column, anchor in points:
            strip.stub(net, column, anchor, strip.reach(anchor, y))
        strip.track(net, y, [column for column, _ in points], pin=pin)
    return canvas
