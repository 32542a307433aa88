"""relay_fa_dom: footed n-Domino full adder with keepers and a split sum clock."""

from dataclasses import dataclass

from relay import sizing, template
from relay.layout import GATE_LOWER, GATE_MIDDLE, GATE_UPPER, Canvas, Strip
from relay.views import Circuit, Device, Port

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
PIN_LAYERS = {name: "Metal2" for name in ("A", "B", "CI", "CLK", "CLKS", "CO", "CO_N", "S")}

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


def sizes(evaluation: float = EVALUATION_WIDTH) -> Sizes:
    """Apply the rules of the thesis (Methodology) to an evaluation width W1."""
    carry_pdn = sizing.series(evaluation, evaluation)
    footer = sizing.footer(carry_pdn)
    keeper_width, keeper_length = sizing.keeper(carry_pdn, footer)
    sum_pdn = sizing.series(SUM_WIDTH, SUM_WIDTH, SUM_WIDTH)
    sum_footer = sizing.footer(sum_pdn)
    sum_keeper_width, sum_keeper_length = sizing.keeper(sum_pdn, sum_footer)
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
