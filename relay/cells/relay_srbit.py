"""relay_srbit: challenge register bit."""

from relay import template
from relay.views import Circuit, Device, Port

NAME = "relay_srbit"
SUMMARY = ("Challenge register bit: a positive-edge D flip-flop with Q and Q_N, built from a "
           "transmission-gate master and slave with clocked feedback inverters and a local "
           "clock pair, so that a chain of them abutted Q to D shifts with no hold violation.")
LIBERTY_FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
# The flip-flop's state and the pins that the characteriser clocks and constrains
SEQUENTIAL = {"clock": "CLK", "data": "D", "state": ("IQ", "IQN"), "outputs": {"Q": "IQ", "Q_N": "IQN"}}
# Runs a corner: leakage, one a clock arc and slew, one for the input capacitances, and one a
# point of each 4 by 4 setup and hold table
CHARACTERISATION_RUNS = 48

# Sizes: the storage loops at the minimum, the outputs wider, since Q drives the
# challenge tracks of a crossover pair and the next bit's D
MINIMUM = template.MIN_WIDTH
OUTPUT_N = 0.42
OUTPUT_P = 0.64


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
        Device("N_CLKN", "nmos", "clkn", "CLK", "VSS", MINIMUM),
        Device("P_CLKN", "pmos", "clkn", "CLK", "VDD", MINIMUM),
        Device("N_CLKP", "nmos", "clkp", "clkn", "VSS", MINIMUM),
        Device("P_CLKP", "pmos", "clkp", "clkn", "VDD", MINIMUM),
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
        Device("N_INV_S", "nmos", "sb", "s", "VSS", MINIMUM),
        Device("P_INV_S", "pmos", "sb", "s", "VDD", MINIMUM),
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
