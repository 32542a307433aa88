"""relay_srbit: challenge register bit."""

from relay import template
from relay.layout import GATE_LOWER, GATE_MIDDLE, GATE_UPPER, VIA, VIA_METAL, Canvas, Strip
from relay.views import Circuit, Device, Port, rst_table

NAME = "relay_srbit"
WIDTH = round(24 * template.SITE_WIDTH, 3)
LAYOUT_PATH = "PDKMaster"
LAYOUT_NOTE = ("The clock pair stands at the left end, the data inverter, the master and the slave "
               "share one diffusion, each pass gate with its clocked inverter's stack, and the output "
               "inverters stand at the right end. The clocks and internal nets cross on horizontal "
               "Metal2 tracks as in relay_fa_tg, and the pins are Metal2 track segments with D near "
               "the left end and Q at the right, so that a chain abutted Q to D has short links.")
SUMMARY = ("Challenge register bit: a positive-edge D flip-flop with Q and Q_N, built from a "
           "transmission-gate master and slave with clocked feedback inverters and a local "
           "clock pair, so that a chain of them abutted Q to D shifts with no hold violation.")
LIBERTY_FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
# The flip-flop's state, the pins that the characteriser clocks and constrains, and its storage
# nodes, each true if it holds the stored data and false if it holds the complement
SEQUENTIAL = {"clock": "CLK", "data": "D", "state": ("IQ", "IQN"), "outputs": {"Q": "IQ", "Q_N": "IQN"},
              "nodes": {"m": False, "mb": True, "s": True, "sb": False}}
# Runs a corner: leakage, one a clock arc and slew, one for the input capacitances, one a
# point of each 4 by 4 setup and hold table, and one a clock slew for the pulse widths
CHARACTERISATION_RUNS = 52

# Sizes: the storage loops at the minimum; the clock pair, which drives every pass gate and
# clocked inverter, and the slave inverter on the path to Q as wide as the outputs, since Q
# drives the challenge tracks of a crossover pair and the next bit's D
MINIMUM = template.MIN_WIDTH
OUTPUT_N = 0.42
OUTPUT_P = 0.64
DRIVER_N = OUTPUT_N
DRIVER_P = OUTPUT_P


def behaviour(D: int, state: int = 0) -> dict[str, int]:
    """Return the outputs after a rising CLK edge that samples D."""
    return {"Q": D, "Q_N": 1 - D}


def circuit() -> Circuit:
    """Return the flip-flop.

    clkn = !CLK and clkp = !clkn. The master passes !D into m while CLK is low and holds it
    with a clocked inverter while CLK is high; the slave passes mb into s while CLK is high
    and holds it while CLK is low. Q follows s through two inverters, Q_N through one.
    """
    devices = [
        # local clock pair
        Device("N_CLKN", "nmos", "clkn", "CLK", "VSS", DRIVER_N),
        Device("P_CLKN", "pmos", "clkn", "CLK", "VDD", DRIVER_P),
        Device("N_CLKP", "nmos", "clkp", "clkn", "VSS", DRIVER_N),
        Device("P_CLKP", "pmos", "clkp", "clkn", "VDD", DRIVER_P),
        # data inverter, so that D drives gates only
        Device("N_DN", "nmos", "dn", "D", "VSS", MINIMUM),
        Device("P_DN", "pmos", "dn", "D", "VDD", MINIMUM),
        # master pass gate, open while CLK is low
        Device("N_PASS_M", "nmos", "m", "clkn", "dn", MINIMUM),
        Device("P_PASS_M", "pmos", "m", "clkp", "dn", MINIMUM),
        # master inverter
        Device("N_INV_M", "nmos", "mb", "m", "VSS", MINIMUM),
        Device("P_INV_M", "pmos", "mb", "m", "VDD", MINIMUM),
        # master feedback, driving m while CLK is high
        Device("N_HOLD_M", "nmos", "m", "clkp", "hold_mn", MINIMUM),
        Device("N_FB_M", "nmos", "hold_mn", "mb", "VSS", MINIMUM),
        Device("P_HOLD_M", "pmos", "m", "clkn", "hold_mp", MINIMUM),
        Device("P_FB_M", "pmos", "hold_mp", "mb", "VDD", MINIMUM),
        # slave pass gate, open while CLK is high
        Device("N_PASS_S", "nmos", "s", "clkp", "mb", MINIMUM),
        Device("P_PASS_S", "pmos", "s", "clkn", "mb", MINIMUM),
        # slave inverter
        Device("N_INV_S", "nmos", "sb", "s", "VSS", DRIVER_N),
        Device("P_INV_S", "pmos", "sb", "s", "VDD", DRIVER_P),
        # slave feedback, driving s while CLK is low
        Device("N_HOLD_S", "nmos", "s", "clkn", "hold_sn", MINIMUM),
        Device("N_FB_S", "nmos", "hold_sn", "sb", "VSS", MINIMUM),
        Device("P_HOLD_S", "pmos", "s", "clkp", "hold_sp", MINIMUM),
        Device("P_FB_S", "pmos", "hold_sp", "sb", "VDD", MINIMUM),
        # outputs
        Device("N_OUT_Q", "nmos", "Q", "sb", "VSS", OUTPUT_N),
        Device("P_OUT_Q", "pmos", "Q", "sb", "VDD", OUTPUT_P),
        Device("N_OUT_QN", "nmos", "Q_N", "s", "VSS", OUTPUT_N),
        Device("P_OUT_QN", "pmos", "Q_N", "s", "VDD", OUTPUT_P),
    ]
    ports = [Port("D", "input"), Port("CLK", "input"), Port("Q", "output"), Port("Q_N", "output"),
             Port("VDD", "inout"), Port("VSS", "inout")]
    return Circuit(NAME, ports, devices, function={"Q": "IQ", "Q_N": "IQN"})


# Columns: clock pair | data inverter, master and slave | output inverters
COLUMNS = "tgtgt|tgtgtgtgtgtgtgtgtgt|tgtgt"

# What each column holds: a device pair at a gate (NMOS, PMOS), a net at a contacted
# terminal of both rows, or None at the uncontacted joint of a clocked inverter's stack
GATES = {
    1: ("N_CLKN", "P_CLKN"), 3: ("N_CLKP", "P_CLKP"),
    6: ("N_DN", "P_DN"), 8: ("N_PASS_M", "P_PASS_M"), 10: ("N_HOLD_M", "P_HOLD_M"),
    12: ("N_FB_M", "P_FB_M"), 14: ("N_INV_M", "P_INV_M"),
    16: ("N_PASS_S", "P_PASS_S"), 18: ("N_HOLD_S", "P_HOLD_S"),
    20: ("N_FB_S", "P_FB_S"), 22: ("N_INV_S", "P_INV_S"),
    25: ("N_OUT_QN", "P_OUT_QN"), 27: ("N_OUT_Q", "P_OUT_Q"),
}
TERMINALS = {
    0: "clkn", 2: "rail", 4: "clkp",
    5: "rail", 7: "dn", 9: "m", 11: None, 13: "rail", 15: "mb", 17: "s", 19: None,
    21: "rail", 23: "sb",
    24: "Q_N", 26: "rail", 28: "Q",
}

# Metal2 track of each net, and the columns that each pin's segment spans
TRACKS = {"clkn": 1, "Q_N": 1, "CLK": 2, "mb": 2, "s": 2, "D": 3, "m": 4, "sb": 4, "clkp": 5, "Q": 5}
PIN_SPANS = {"CLK": (0, 2), "D": (3, 7), "Q_N": (23, 26), "Q": (24, 28)}
# Metal2 keeps this far inside the cell's sides, so that it keeps rule M2.b's 0.21 um from a neighbour's
SIDE_CLEARANCE = 0.155
VIA_REACH = VIA / 2 + VIA_METAL


def layout() -> Canvas:
    """Draw the flip-flop as one strip of columns, wired by Metal1 stubs and Metal2 tracks."""
    cell = circuit()
    canvas = Canvas(cell, WIDTH)
    canvas.frame()
    strip = Strip(canvas, COLUMNS)
    xs = strip.xs
    nmos_top, pmos_bottom = template.NMOS_TOP, template.PMOS_BOTTOM
    z_bottom = GATE_MIDDLE - template.GATE_LENGTH / 2
    z_top = GATE_MIDDLE + template.GATE_LENGTH / 2

    # Place the transistors at their gate columns
    for column, names in GATES.items():
        for name in names:
            canvas.transistor(name, xs[column])

    # Contact the terminals at the height of the wider neighbour
    anchors: dict[str, list[tuple[int, float]]] = {}
    groups = [index for index, part in enumerate(COLUMNS.split("|")) for _ in part]
    for column, net in TERMINALS.items():
        neighbours = [GATES[side] for side in (column - 1, column + 1)
                      if side in GATES and groups[side] == groups[column]]
        heights = {kind: max(cell.device(pair[index]).width for pair in neighbours)
                   for index, kind in enumerate(("nmos", "pmos"))}
        if net is None:
            for kind, height in heights.items():
                strip.joint(column, kind, height)
            continue
        if net == "rail":
            strip.terminal(column, "nmos", "VSS", heights["nmos"])
            strip.terminal(column, "pmos", "VDD", heights["pmos"])
            continue
        bottom, _ = strip.terminal(column, "nmos", net, heights["nmos"])
        _, top = strip.terminal(column, "pmos", net, heights["pmos"])
        strip.stub(net, column, bottom, top)
        anchors.setdefault(net, []).append((column, None))

    # Join each straight gate through the gap and contact it in the middle
    for column, (nmos, pmos) in GATES.items():
        gate = cell.device(nmos).gate
        if gate == cell.device(pmos).gate:
            strip.poly(gate, column, nmos_top, pmos_bottom)
            strip.gate_contact(column, gate, GATE_MIDDLE)
            anchors.setdefault(gate, []).append((column, GATE_MIDDLE))

    # Cross the clocks at each pass gate and its clocked inverter: clkn runs as a poly Z
    # from one NMOS to the other device's PMOS and is contacted below the bar, and clkp is
    # contacted on both halves it drives
    for nmos_column, pmos_column in ((8, 10), (18, 16)):
        strip.poly("clkn", nmos_column, nmos_top, z_top)
        strip.poly_bar("clkn", min(nmos_column, pmos_column), max(nmos_column, pmos_column), GATE_MIDDLE)
        strip.poly("clkn", pmos_column, z_bottom, pmos_bottom)
        strip.gate_contact(nmos_column, "clkn", GATE_LOWER)
        anchors["clkn"].append((nmos_column, GATE_LOWER))
        strip.poly("clkp", nmos_column, GATE_UPPER, pmos_bottom)
        strip.gate_contact(nmos_column, "clkp", GATE_UPPER)
        strip.poly("clkp", pmos_column, nmos_top, GATE_LOWER)
        strip.gate_contact(pmos_column, "clkp", GATE_LOWER)
        anchors["clkp"] += [(nmos_column, GATE_UPPER), (pmos_column, GATE_LOWER)]

    # Route each net on its Metal2 track; a strap takes its via where the track crosses it
    for net, points in sorted(anchors.items()):
        # Skip dn, which its strap alone joins from the data inverter to the master's pass gate
        if net not in TRACKS:
            continue
        y = template.STRIP_TRACKS[TRACKS[net]]
        for column, anchor in points:
            if anchor is not None:
                strip.stub(net, column, anchor, strip.reach(anchor, y))
        strip.track(net, y, sorted(column for column, _ in points), pin=False)

    # Lay each pin's segment over its track, out towards the cell's ends
    half = template.TRACK_WIDTH / 2
    for net, (first, last) in PIN_SPANS.items():
        y = template.STRIP_TRACKS[TRACKS[net]]
        left = max(xs[first] - VIA_REACH, SIDE_CLEARANCE)
        right = WIDTH - SIDE_CLEARANCE if last == len(xs) - 1 else xs[last] + VIA_REACH
        canvas.pin(net, "Metal2", left, y - half, right, y + half)
    return canvas


def datasheet_sections() -> list[str]:
    """The sizing and the way the constraints are measured, for the datasheet."""
    rows = [
        ["N_CLKN, P_CLKN, N_CLKP, P_CLKP", "the clock pair drives every pass gate and clocked inverter",
         f"{DRIVER_N:.2f} / {DRIVER_P:.2f}"],
        ["N_INV_S, P_INV_S", "the slave inverter lies on the path from CLK to Q", f"{DRIVER_N:.2f} / {DRIVER_P:.2f}"],
        ["N_OUT_Q, P_OUT_Q, N_OUT_QN, P_OUT_QN", "the outputs drive a crossover pair's challenge and the next D",
         f"{OUTPUT_N:.2f} / {OUTPUT_P:.2f}"],
        ["all others", "the kit's minimum contacted width", f"{MINIMUM:.2f} / {MINIMUM:.2f}"],
    ]
    return [
        "Sizing",
        "------",
        "",
        "The storage loops and pass gates are at the minimum width. Every device is 0.13 um long.",
        "",
        *rst_table(["devices", "reason", "W NMOS / PMOS (um)"], rows),
        "",
        "Setup and hold",
        "--------------",
        "",
        "The characteriser finds each table point by bisection, six steps or down to 2 ps, from a "
        "bracket around the neighbouring point, with every probe of one point in one ngspice process. "
        "A fast clock pulse first stores the complement of the level that the probe must store, so "
        "that a right probe is always a change. A probe is right when Q has passed its midpoint at "
        "the clean clock-to-Q delay plus 10% after the clock's midpoint, so the tables bound a "
        "push-out of 10%. A bracket whose two ends give the same verdict stops the run.",
        "",
        "A chain of relay_srbit abutted Q to D, with a slice pitch of Metal2 between bits, shifts at "
        "tt and ss with no hold violation, since Q moves far later after the clock than any hold in "
        "the tables. ``tests/models/test_srbit_chain.py`` runs that chain on the extracted netlist.",
    ]
