"""relay_fa_dom: footed n-Domino full adder with keepers and a split sum clock."""

from dataclasses import dataclass

from relay import sizing, template
from relay.layout import (EDGE_MARGIN, GATE_LOWER, GATE_MIDDLE, GATE_UPPER, VIA, VIA_METAL, Canvas, Strip,
                          column_positions)
from relay.views import Circuit, Device, Port, rst_table

NAME = "relay_fa_dom"
LAYOUT_PATH = "PDKMaster"
LAYOUT_NOTE = ("The pull-down networks lie in the NMOS row under an empty PMOS row, and the "
               "precharge, keeper and inverter devices of each section stand at its right. "
               "Internal nets cross on horizontal Metal2 tracks, and the signal pins are "
               "Metal2 track segments, as in relay_fa_tg.")
SUMMARY = ("Footed n-Domino full adder of the race track. The carry section evaluates on CLK "
           "and brings its dynamic node out as CO_N, and the sum section evaluates on CLKS, "
           "which must rise after the last carry of the chain has settled.")
LIBERTY_FUNCTION = {
    "CO_N": "!(CLK&((A&B)|(CI&(A|B))))",
    "CO": "CLK&((A&B)|(CI&(A|B)))",
    "S": "CLKS&((A&B&CI)|(!(CLK&((A&B)|(CI&(A|B))))&(A|B|CI)))",
}

# Characterisation runs: each related input, the levels held, the inputs raised after
# precharge and before the related edge, the related edges timed and the outputs swept.
# The carry inputs only rise in evaluation, and S is timed from CLKS only
CHARACTERISATION_ARCS = {
    "CLK": {"held": {"CLKS": 0}, "raised": (), "edges": ("rise", "fall"), "outputs": ("CO", "CO_N")},
    "CI": {"held": {"CLKS": 0}, "raised": ("CLK",), "edges": ("rise",), "outputs": ("CO", "CO_N")},
    "A": {"held": {"CLKS": 0}, "raised": ("CLK",), "edges": ("rise",), "outputs": ("CO", "CO_N")},
    "B": {"held": {"CLKS": 0}, "raised": ("CLK",), "edges": ("rise",), "outputs": ("CO", "CO_N")},
    "CLKS": {"held": {}, "raised": ("CLK",), "edges": ("rise", "fall"), "outputs": ("S",)},
}
# Side loads (F) of the outputs not swept, as in the race slice: CO_N drives a relay_swap2 A
# pin and a relay_fa_tg CI_N pin (the committed typical Liberty) and their wiring, CO drives
# the next relay_fa_dom's CI, and S a small register input
SIDE_LOADS = {
    "CO_N": (("relay_swap2 A pin", 5.32e-15), ("relay_fa_tg CI_N pin", 10.33e-15), ("wiring allowance", 4.0e-15)),
    "CO": (("relay_fa_dom CI pin", 5.39e-15),),
    "S": (("the kit's lightest index load", 1.0e-15),),
}
# The latest CI before CLKS at which S is still right, as a setup arc of CI on CLKS
CHARACTERISATION_SETUP = {"pin": "CI", "related": "CLKS", "held": {"CLK": 1}, "raised": ("CLK",), "output": "S"}
# The chain sets A and B before CLK rises, so their capacitance is taken in precharge
PRECHARGE_INPUTS = ("A", "B")
DONT_USE = True
# Runs a corner: leakage, one an arc and slew, one for the inputs set in precharge, and one
# a point of the 4 by 4 setup table
CHARACTERISATION_RUNS = 81

# Widths of the thesis's Table 1 (Results), scaled to the kit's minimum; W1 is the
# evaluation path of the carry, which relay sweep varies
EVALUATION_WIDTH = sizing.scaled(0.65)
GENERATE_WIDTH = sizing.scaled(0.2)
SUM_WIDTH = sizing.scaled(0.2)
INVERTER_N = sizing.scaled(0.5)


@dataclass(frozen=True)
class Sizes:
    """Every width and length of the cell, derived from W1 by the thesis's rules."""
    evaluation: float
    carry_pdn: float
    footer: float
    precharge: float
    keeper_width: float
    keeper_length: float
    sum_pdn: float
    sum_footer: float
    sum_precharge: float
    sum_keeper_width: float
    sum_keeper_length: float
    inverter_n: float
    inverter_p: float


# The widest NMOS that keeps rule pSD.j's 0.30 um from the substrate tie's pSD under VSS;
# a wider footer would need a second finger
MAX_NMOS_WIDTH = round(template.NMOS_TOP - template.PSD_TIE_TOP - 0.30, 3)


def sizes(evaluation: float = EVALUATION_WIDTH) -> Sizes:
    """Apply the rules of the thesis (Methodology) to an evaluation width W1."""
    if evaluation < template.MIN_WIDTH:
        raise ValueError(f"evaluation width {evaluation} um is below the contacted minimum {template.MIN_WIDTH} um")
    carry_pdn = sizing.series(evaluation, evaluation)
    footer = sizing.footer(carry_pdn)
    if footer > MAX_NMOS_WIDTH:
        raise ValueError(f"evaluation width {evaluation} um needs a {footer} um footer, wider than the "
                         f"{MAX_NMOS_WIDTH} um that one finger may take")
    keeper_width, keeper_length = sizing.keeper(carry_pdn, footer, stack_gain=sizing.STACK_GAIN["carry"])
    sum_pdn = sizing.series(SUM_WIDTH, SUM_WIDTH, SUM_WIDTH)
    sum_footer = sizing.footer(sum_pdn)
    sum_keeper_width, sum_keeper_length = sizing.keeper(sum_pdn, sum_footer, stack_gain=sizing.STACK_GAIN["sum"])
    return Sizes(
        evaluation=evaluation, carry_pdn=carry_pdn, footer=footer,
        precharge=sizing.precharge(carry_pdn, footer),
        keeper_width=keeper_width, keeper_length=keeper_length,
        sum_pdn=sum_pdn, sum_footer=sum_footer,
        sum_precharge=sizing.precharge(sum_pdn, sum_footer),
        sum_keeper_width=sum_keeper_width, sum_keeper_length=sum_keeper_length,
        inverter_n=INVERTER_N, inverter_p=sizing.inverter_pmos(INVERTER_N))


def behaviour(A: int, B: int, CI: int, CLK: int, CLKS: int) -> dict[str, int]:
    """Return the outputs for one input vector, as the transistors give them when the
    inputs only rise while CLK is high."""
    carry = (A & B) | (CI & (A | B))
    co_n = 1 - (CLK & carry)
    total = (A & B & CI) | (co_n & (A | B | CI))
    return {"CO_N": co_n, "CO": 1 - co_n, "S": CLKS & total}


def circuit(evaluation: float = EVALUATION_WIDTH) -> Circuit:
    """Return the adder: a carry section on CLK and a sum section on CLKS that reads CO_N."""
    size = sizes(evaluation)
    finger = size.inverter_p / 2
    devices = [
        # carry pull-down: generate A.B, propagate CI.(A+B), footer on CLK
        Device("N_GEN_A", "nmos", "CO_N", "A", "carry_gen", GENERATE_WIDTH),
        Device("N_GEN_B", "nmos", "carry_gen", "B", "foot", GENERATE_WIDTH),
        Device("N_CI", "nmos", "CO_N", "CI", "carry_prop", evaluation),
        Device("N_PROP_A", "nmos", "carry_prop", "A", "foot", evaluation),
        Device("N_PROP_B", "nmos", "carry_prop", "B", "foot", evaluation),
        Device("N_FOOT", "nmos", "foot", "CLK", "VSS", size.footer),
        # carry precharge and keeper
        Device("P_PRE", "pmos", "CO_N", "CLK", "VDD", size.precharge),
        Device("P_KEEP", "pmos", "CO_N", "CO", "VDD", size.keeper_width, size.keeper_length),
        # carry output inverter, W_p = 3 W_n in two fingers
        Device("N_INV_CO", "nmos", "CO", "CO_N", "VSS", size.inverter_n),
        Device("P_INV_CO_A", "pmos", "CO", "CO_N", "VDD", finger),
        Device("P_INV_CO_B", "pmos", "CO", "CO_N", "VDD", finger),
        # sum pull-down: A.B.CI, or CO_N with any input high, footer on CLKS
        Device("N_SUM_A", "nmos", "sum_n", "A", "sum_ab", SUM_WIDTH),
        Device("N_SUM_B", "nmos", "sum_ab", "B", "sum_bc", SUM_WIDTH),
        Device("N_SUM_CI", "nmos", "sum_bc", "CI", "sum_foot", SUM_WIDTH),
        Device("N_SUM_CON", "nmos", "sum_n", "CO_N", "sum_any", SUM_WIDTH),
        Device("N_ANY_A", "nmos", "sum_any", "A", "sum_foot", SUM_WIDTH),
        Device("N_ANY_B", "nmos", "sum_any", "B", "sum_foot", SUM_WIDTH),
        Device("N_ANY_CI", "nmos", "sum_any", "CI", "sum_foot", SUM_WIDTH),
        Device("N_FOOT_S", "nmos", "sum_foot", "CLKS", "VSS", size.sum_footer),
        # sum precharge and keeper
        Device("P_PRE_S", "pmos", "sum_n", "CLKS", "VDD", size.sum_precharge),
        Device("P_KEEP_S", "pmos", "sum_n", "S", "VDD", size.sum_keeper_width, size.sum_keeper_length),
        # sum output inverter
        Device("N_INV_S", "nmos", "S", "sum_n", "VSS", size.inverter_n),
        Device("P_INV_S_A", "pmos", "S", "sum_n", "VDD", finger),
        Device("P_INV_S_B", "pmos", "S", "sum_n", "VDD", finger),
    ]
    ports = [Port("A", "input"), Port("B", "input"), Port("CI", "input"), Port("CLK", "input"),
             Port("CLKS", "input"), Port("CO", "output"), Port("CO_N", "output"), Port("S", "output"),
             Port("VDD", "inout"), Port("VSS", "inout")]
    function = {
        "CO_N": "~(CLK & ((A & B) | (CI & (A | B))))",
        "CO": "CLK & ((A & B) | (CI & (A | B)))",
        "S": "CLKS & ((A & B & CI) | (~(CLK & ((A & B) | (CI & (A | B)))) & (A | B | CI)))",
    }
    return Circuit(NAME, ports, devices, function)


# Columns: the carry drivers and keeper, the carry pull-down, the two clocked columns with
# their footers and precharges about a shared rail column, the sum pull-down, and the sum
# drivers and keeper; the clocks sit side by side so that each footer meets its network
COLUMNS = "tgtgtgt" + "tgtgtgtgtg" + "tgtgt" + "gtgtgtgtgtgtgt" + "tgtgtgt"
CARRY_KEEPER_COLUMN = 1
SUM_KEEPER_COLUMN = 41

# What each row holds in a column: a device at a gate, a net at a contacted terminal,
# or None at an uncontacted joint between two gates in series
NMOS_ROW = {
    2: "VSS", 3: "N_INV_CO", 4: "CO",
    7: "carry_prop", 8: "N_PROP_B", 9: "foot", 10: "N_GEN_B", 11: None, 12: "N_GEN_A",
    13: "CO_N", 14: "N_CI", 15: "carry_prop", 16: "N_PROP_A",
    17: "foot", 18: "N_FOOT", 19: "VSS", 20: "N_FOOT_S", 21: "sum_foot",
    22: "N_ANY_CI", 23: "sum_any", 24: "N_ANY_B", 25: "sum_foot", 26: "N_ANY_A", 27: "sum_any",
    28: "N_SUM_CON", 29: "sum_n", 30: "N_SUM_A", 31: None, 32: "N_SUM_B", 33: None,
    34: "N_SUM_CI", 35: "sum_foot",
    38: "S", 39: "N_INV_S", 40: "VSS",
}
PMOS_ROW = {
    0: "CO_N", 1: "P_KEEP", 2: "VDD", 3: "P_INV_CO_A", 4: "CO", 5: "P_INV_CO_B", 6: "VDD",
    17: "CO_N", 18: "P_PRE", 19: "VDD", 20: "P_PRE_S", 21: "sum_n",
    36: "VDD", 37: "P_INV_S_B", 38: "S", 39: "P_INV_S_A", 40: "VDD", 41: "P_KEEP_S", 42: "sum_n",
}

# Metal2 track of each net; a net's NMOS-row contact stays two tracks below another net's
# PMOS-row contact in the same column, so that their Metal1 stubs keep apart
TRACKS = {
    "carry_prop": 0, "CLK": 0, "sum_foot": 0,
    "foot": 1, "CLKS": 1, "sum_any": 1,
    "B": 2,
    "CI": 3,
    "A": 4, "S": 4,
    "CO_N": 5,
    "CO": 6, "sum_n": 6,
}
PINS = ("A", "B", "CI", "CLK", "CLKS", "CO", "CO_N", "S")

# A lone via's Metal2 pad holds too little area (rule M2.d), so a pin track is at least this long
MIN_TRACK_LENGTH = 0.76


def width(evaluation: float = EVALUATION_WIDTH) -> float:
    """The cell's width: its columns and edge margins, rounded up to whole sites."""
    size = sizes(evaluation)
    lengths = {CARRY_KEEPER_COLUMN: size.keeper_length, SUM_KEEPER_COLUMN: size.sum_keeper_length}
    needed = column_positions(COLUMNS, lengths)[-1] + EDGE_MARGIN
    sites = -(-round(needed / template.SITE_WIDTH, 6) // 1)
    return round(sites * template.SITE_WIDTH, 3)


WIDTH = width()


def layout(evaluation: float = EVALUATION_WIDTH) -> Canvas:
    """Draw the adder as one strip of columns, wired by Metal1 stubs and Metal2 tracks."""
    cell = circuit(evaluation)
    size = sizes(evaluation)
    canvas = Canvas(cell, width(evaluation))
    canvas.frame()
    lengths = {CARRY_KEEPER_COLUMN: size.keeper_length, SUM_KEEPER_COLUMN: size.sum_keeper_length}
    strip = Strip(canvas, COLUMNS, lengths)
    rows = {"nmos": NMOS_ROW, "pmos": PMOS_ROW}
    devices = {device.name: device for device in cell.devices}

    # Place the transistors at their gate columns
    for kind, row in rows.items():
        for column, item in row.items():
            if COLUMNS[column] == "g":
                if devices[item].kind != kind:
                    raise ValueError(f"{item} is not a {kind}")
                canvas.transistor(item, strip.xs[column])

    # Contact the terminals at the height of the wider neighbour
    anchors: dict[str, list[tuple[int, float]]] = {}
    pads = {}
    for kind, row in rows.items():
        for column, item in row.items():
            if COLUMNS[column] != "t":
                continue
            height = max(devices[row[side]].width for side in (column - 1, column + 1) if side in row)
            if item is None:
                strip.joint(column, kind, height)
                continue
            pads[(column, kind)] = strip.terminal(column, kind, item, height)
            if item not in ("VSS", "VDD"):
                anchors.setdefault(item, []).append((column, sum(pads[(column, kind)]) / 2))

    # Join a terminal column whose two rows carry one net
    for column in range(len(COLUMNS)):
        if (column, "nmos") in pads and (column, "pmos") in pads:
            net = NMOS_ROW[column]
            if net == PMOS_ROW[column] and net not in ("VSS", "VDD"):
                strip.stub(net, column, pads[(column, "nmos")][0], pads[(column, "pmos")][1])
                anchors[net].remove((column, sum(pads[(column, "pmos")]) / 2))

    # Draw each gate's poly and contact it: straight through the gap when both rows share
    # the net, else below the gap for an NMOS and above it for a PMOS
    for column, mark in enumerate(COLUMNS):
        if mark != "g":
            continue
        nmos = devices.get(NMOS_ROW.get(column))
        pmos = devices.get(PMOS_ROW.get(column))
        length = (nmos or pmos).length
        if nmos and pmos:
            if nmos.gate != pmos.gate or nmos.length != pmos.length:
                raise ValueError(f"column {column}: gates {nmos.name} and {pmos.name} differ")
            strip.poly(nmos.gate, column, template.NMOS_TOP, template.PMOS_BOTTOM, length)
            strip.gate_contact(column, nmos.gate, GATE_MIDDLE)
            anchors.setdefault(nmos.gate, []).append((column, GATE_MIDDLE))
        elif nmos:
            strip.poly(nmos.gate, column, template.NMOS_TOP, GATE_LOWER, length)
            strip.gate_contact(column, nmos.gate, GATE_LOWER)
            anchors.setdefault(nmos.gate, []).append((column, GATE_LOWER))
        else:
            strip.poly(pmos.gate, column, GATE_UPPER, template.PMOS_BOTTOM, length)
            strip.gate_contact(column, pmos.gate, GATE_UPPER)
            anchors.setdefault(pmos.gate, []).append((column, GATE_UPPER))

    # Route each net on its Metal2 track; a pin track is stretched to hold rule M2.d's area
    for net, points in sorted(anchors.items()):
        y = template.STRIP_TRACKS[TRACKS[net]]
        for column, anchor in points:
            strip.stub(net, column, anchor, strip.reach(anchor, y))
        columns = sorted(column for column, _ in points)
        strip.track(net, y, columns, pin=net in PINS)
        left = strip.xs[columns[0]] - (VIA / 2 + VIA_METAL)
        right = strip.xs[columns[-1]] + (VIA / 2 + VIA_METAL)
        if right - left < MIN_TRACK_LENGTH:
            grow = (MIN_TRACK_LENGTH - (right - left)) / 2
            half = template.TRACK_WIDTH / 2
            canvas.rect("Metal2", net, left - grow, y - half, right + grow, y + half)
    return canvas


def datasheet_sections() -> list[str]:
    """The sizing rules and their widths, and the rules of use, for the datasheet."""
    size = sizes()
    rows = [
        ["N_CI, N_PROP_A, N_PROP_B", "W1, the thesis's cw1 scaled to the kit's minimum", f"{size.evaluation:.2f}", "0.13"],
        ["N_GEN_A, N_GEN_B", "the minimum", f"{GENERATE_WIDTH:.2f}", "0.13"],
        ["N_FOOT", "2.6 times the worst pull-down path, 1.3 W1", f"{size.footer:.2f}", "0.13"],
        ["P_KEEP", "mu_p W/L = 0.16 mu_n W(pull-down and footer), at the minimum width",
         f"{size.keeper_width:.2f}", f"{size.keeper_length:.2f}"],
        ["P_PRE", "mu_p W = mu_n W(pull-down and footer)", f"{size.precharge:.2f}", "0.13"],
        ["N_INV_CO, P_INV_CO_A/B", "W_p = 3 W_n, the PMOS in two fingers",
         f"{size.inverter_n:.2f} / {size.inverter_p:.2f}", "0.13"],
        ["sum pull-down", "the minimum", f"{SUM_WIDTH:.2f}", "0.13"],
        ["N_FOOT_S", "2.6 times the three-stack A.B.CI, at least the minimum", f"{size.sum_footer:.2f}", "0.13"],
        ["P_KEEP_S", "the 16% rule on the three-stack and its footer",
         f"{size.sum_keeper_width:.2f}", f"{size.sum_keeper_length:.2f}"],
        ["P_PRE_S", "the precharge rule, at least the minimum", f"{size.sum_precharge:.2f}", "0.13"],
        ["N_INV_S, P_INV_S_A/B", "W_p = 3 W_n, the PMOS in two fingers",
         f"{size.inverter_n:.2f} / {size.inverter_p:.2f}", "0.13"],
    ]
    return [
        "Sizing",
        "------",
        "",
        "The widths follow the sizing rules of the thesis (Methodology), applied with the kit's own "
        f"mobility ratio. The keeper and precharge rules take mu_n over mu_p as {sizing.MOBILITY_RATIO}, "
        "the ratio of the NMOS and PMOS drain currents at L = 0.13 um with the gate fully on and the "
        "drain at mid-rail, where a keeper fights the pull-down network. The mobility bench "
        "(``benches/mobility.sp``) prints it. The linear ratio of W = L = 1 um devices, "
        f"{sizing.LONG_DEVICE_RATIO}, would make each keeper about twice too strong.",
        "",
        "The keeper rule asks for 16% of the pull-down network's current. Each keeper is therefore "
        "sized with the current per square that the devices have at their own widths and lengths, which "
        "the mobility bench also prints, and with the current that each series path really carries, "
        "which the keeper fight bench (``benches/keeper_fight.sp``) gives. A long keeper carries up to "
        "half as much again as W/L scaling predicts, and a series path about 15% more than its series "
        "width suggests.",
        "",
        *rst_table(["devices", "rule", "W (um)", "L (um)"], rows),
        "",
        f"The generator takes W1 as a parameter from {template.MIN_WIDTH:.2f} um to the widest whose footer "
        f"fits one finger, a {MAX_NMOS_WIDTH:.2f} um footer. The cell is drawn at W1 = {EVALUATION_WIDTH:.2f} um.",
        "",
        *usage_section(),
    ]


def usage_section() -> list[str]:
    """The clocking rules, the loads the outputs see in a chain, and the margins of the dynamic nodes."""
    phases = [
        ["precharge", "low", "low", "A and B are set, and CI is low"],
        ["carry evaluation", "high", "low", "A and B hold, CI may rise once, and nothing falls"],
        ["sum evaluation", "high", "high", "nothing moves, and CLKS has risen after the last carry"],
    ]
    loads = [[output, f"{sum(value for _, value in parts) * 1e15:.2f}",
              ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in parts)]
             for output, parts in SIDE_LOADS.items()]
    return [
        "Using the cell",
        "--------------",
        "",
        "Only the tiler places relay_fa_dom, and its Liberty marks it ``dont_use``. Drive it through "
        "three phases in every cycle, and bring CLKS down no later than CLK.",
        "",
        *rst_table(["phase", "CLK", "CLKS", "inputs"], phases),
        "",
        "CLKS must rise at least the setup of CI to CLKS that the Liberty gives after the last CI of the "
        "chain. A carry that arrives later leaves a wrong sum that the dynamic node cannot recover.",
        "",
        "In a mixed chain CO_N drives the crossover and the next relay_fa_tg, and CO drives only its own "
        "keeper. In an all-Domino chain CO drives the crossover and the next stage's CI, and CO_N only the "
        "cell's own sum section and inverter. The characteriser loads each output that it is not timing "
        "with the load below, which is what that output carries in the race slice.",
        "",
        *rst_table(["output", "side load (fF)", "made of"], loads),
        "",
        "The keeper fight bench (``benches/keeper_fight.sp``) prints each keeper's share of its pull-down "
        "current beside the rule's 0.16. The keeper hold and charge-sharing benches (``benches/keeper_hold.sp``, "
        "``benches/tg_share.sp``) hold CO_N through 20 ns of evaluation at ff and 125 C, and with a "
        "relay_fa_tg on CO_N switching its A and B during evaluation. ``make models`` runs them on the "
        "extracted netlists and requires CO to stay within 10% of ground. The figures of a run are in the "
        "design review.",
    ]
