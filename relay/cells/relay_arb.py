"""relay_arb: one side of the arbiter latch."""

from relay import template
from relay.views import Circuit, Device, Port

NAME = "relay_arb"
SUMMARY = ("One side of the arbiter latch at the end of the race track: a NAND of its race "
           "input R and the other side's node GX, G = !(R & GX), with a metastability filter "
           "and output buffer, Q = !G & GX. Two of them, the second turned by 180 degrees, "
           "make the latch, each G driving the other side's GX.")
LIBERTY_FUNCTION = {"G": "!(R&GX)", "Q": "R&GX"}
DONT_USE = True
# Runs a corner: one an arc and slew, and one for leakage
CHARACTERISATION_RUNS = 29

# Sizes: the NAND regenerates, the filter only reads G, and the buffer drives the
# output's wiring so that no load reaches the latch's nodes
NAND_N = 0.60
NAND_P = 0.40
FILTER = template.MIN_WIDTH
BUFFER_N = template.MIN_WIDTH
BUFFER_P = 0.45
OUTPUT_N = 0.42
OUTPUT_P = 0.64


def behaviour(R: int, GX: int) -> dict[str, int]:
    """Return the outputs for one input vector, for the datasheet's function table."""
    g = 1 - (R & GX)
    return {"G": g, "Q": (1 - g) & GX}


def circuit() -> Circuit:
    """Return one side: the NAND, the filter that passes GX only once G is well below it, and
    two inverters to Q.

    The filter's PMOS takes its source from GX, so while both nodes of the latch sit near
    mid-rail its gate-source voltage stays under the threshold and f stays low.
    """
    devices = [
        # NAND, with the cross-coupled input nearest the output
        Device("N_GX", "nmos", "G", "GX", "stack", NAND_N),
        Device("N_R", "nmos", "stack", "R", "VSS", NAND_N),
        Device("P_GX", "pmos", "G", "GX", "VDD", NAND_P),
        Device("P_R", "pmos", "G", "R", "VDD", NAND_P),
        # metastability filter, f = !G & GX
        Device("P_FILTER", "pmos", "f", "G", "GX", FILTER),
        Device("N_FILTER", "nmos", "f", "G", "VSS", FILTER),
        # output buffer
        Device("N_BUFFER", "nmos", "fb", "f", "VSS", BUFFER_N),
        Device("P_BUFFER", "pmos", "fb", "f", "VDD", BUFFER_P),
        Device("N_OUT", "nmos", "Q", "fb", "VSS", OUTPUT_N),
        Device("P_OUT", "pmos", "Q", "fb", "VDD", OUTPUT_P),
    ]
    ports = [Port("R", "input"), Port("GX", "input"), Port("G", "output"), Port("Q", "output"),
             Port("VDD", "inout"), Port("VSS", "inout")]
    return Circuit(NAME, ports, devices, function={"G": "~(R & GX)", "Q": "R & GX"})
