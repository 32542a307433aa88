"""relay_arb: one side of the arbiter latch."""

from relay import template
from relay.layout import CONTACT, CONTACT_ENCLOSURE, CONTACT_METAL, POLY_PAD, STUB, Canvas, Strip
from relay.views import Circuit, Device, Port, rst_table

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


# Layout: ten sites, with the NAND, the filter and the buffer pair in one strip. The columns
# stand closer than the strip cells' (0.325 um gate to terminal, 0.51 um across a break),
# which the cell can afford because it has no Via1 of its own
WIDTH = 10 * template.SITE_WIDTH
LAYOUT_PATH = "PDKMaster"

# Columns: t terminal, g gate, | diffusion break
COLUMNS = "tgtgt|tgt|tgtgt"
FIRST_COLUMN = 0.265
COLUMN_PITCH = 0.325
BREAK_PITCH = 0.51

# Crossing wires of the pair, symmetric about the cell's centre line, and the heights of the
# G and GX bars under them. In the pair each side's G takes its Via1 on the first track and
# its GX on the second, in the cell's own coordinates
CROSS_TRACKS = (round(WIDTH / 2 - 0.42, 3), round(WIDTH / 2 + 0.42, 3))
TAB_Y = {"G": 1.80, "GX": 3.16}
LAYOUT_NOTE = (f"The cell is wired in Metal1 and poly alone and has no Metal2, so that the latch "
               f"pair's two crossing wires run over it at x = {CROSS_TRACKS[0]:.2f} and "
               f"{CROSS_TRACKS[1]:.2f} um. G and GX are straight Metal1 bars at y = {TAB_Y['G']:.2f} "
               f"and {TAB_Y['GX']:.2f} um that lie under both wires.")
# Bars that take a Via1 hold its Metal1 enclosure (rules V1.c, V1.c1)
BAR_HEIGHT = 0.21
# Levels in the gap below and above G's bar: R and Q's bars, and the filter output's contacts
LOW_LEVEL = template.POLY_LOWER
HIGH_LEVEL = template.POLY_UPPER
# Metal1 spacing (rule M1.b), and the margin that keeps R's bar clear of an abutting cell's Metal1
SPACING = 0.18
EDGE_METAL = 0.10
# Activ keeps this far inside the cell, as the kit's cells do (rule Act.b across an abutment)
EDGE_ACTIV = 0.105
# Contacts moved off their columns for Metal1 and poly spacing: GX's clears the VDD strap,
# fb's clears Q's strap, and f's clear the filter gate's poly
GX_CONTACT_SHIFT = 0.02
FB_CONTACT_SHIFT = -0.02
F_CONTACT_SHIFT = 0.15


def column_positions() -> list[float]:
    """Return the x of each column of COLUMNS."""
    positions, x, previous = [], FIRST_COLUMN, None
    for mark in COLUMNS:
        if mark == "|":
            previous = mark
            continue
        if previous is not None:
            x += BREAK_PITCH if previous == "|" else COLUMN_PITCH
        positions.append(round(x, 3))
        previous = mark
    return positions


class ArbStrip(Strip):
    """The strip helpers on the cell's own column positions."""

    def __init__(self, canvas: Canvas):
        self.canvas = canvas
        self.xs = column_positions()
        if self.xs[-1] + CONTACT / 2 + CONTACT_ENCLOSURE > canvas.width - EDGE_ACTIV + 1e-9:
            raise ValueError(f"{canvas.circuit.name}: columns overrun the cell's {canvas.width:.2f} um")


def layout() -> Canvas:
    """Draw one side: the NAND at the left, the filter at the centre and the buffer pair at the right."""
    canvas = Canvas(circuit(), WIDTH)
    canvas.frame()
    strip = ArbStrip(canvas)
    xs = strip.xs
    nmos_top, pmos_bottom = template.NMOS_TOP, template.PMOS_BOTTOM
    half_bar = BAR_HEIGHT / 2
    half_stub = STUB / 2

    # Place the transistors at their gate columns
    for column, names in ((1, ("N_R", "P_R")), (3, ("N_GX", "P_GX")), (6, ("N_FILTER", "P_FILTER")),
                          (9, ("N_BUFFER", "P_BUFFER")), (11, ("N_OUT", "P_OUT"))):
        for name in names:
            canvas.transistor(name, xs[column])

    # Contact the terminals: column, NMOS net and height, PMOS net and height
    terminals = [
        (0, "VSS", NAND_N, "G", NAND_P), (4, "G", NAND_N, "G", NAND_P),
        (5, "VSS", FILTER, "GX", FILTER), (7, "f", FILTER, "f", FILTER),
        (8, "fb", BUFFER_N, "fb", BUFFER_P), (10, "VSS", max(BUFFER_N, OUTPUT_N), "VDD", max(BUFFER_P, OUTPUT_P)),
        (12, "Q", OUTPUT_N, "Q", OUTPUT_P),
    ]
    pads = {}
    for column, n_net, n_height, p_net, p_height in terminals:
        pads[(column, "n")] = strip.terminal(column, "nmos", n_net, n_height)
        pads[(column, "p")] = strip.terminal(column, "pmos", p_net, p_height)
    pads[(2, "p")] = strip.terminal(2, "pmos", "VDD", NAND_P)
    strip.joint(2, "nmos", NAND_N)

    # Run each gate straight through the gap
    for column, net in ((1, "R"), (3, "GX"), (6, "G"), (9, "f"), (11, "fb")):
        strip.poly(net, column, nmos_top, pmos_bottom)

    # Join the terminal columns whose rows carry one net
    for column, net in ((4, "G"), (8, "fb"), (12, "Q")):
        strip.stub(net, column, pads[(column, "n")][0], pads[(column, "p")][1])

    # Lay G's bar through the gap, from the NAND's PMOS drain at the left edge to the fb column
    g_left = xs[0] - half_stub
    g_right = xs[8] - half_stub - SPACING
    g_y = TAB_Y["G"]
    canvas.pin("G", "Metal1", g_left, g_y - half_bar, g_right, g_y + half_bar)
    strip.stub("G", 0, g_y, pads[(0, "p")][1])
    contact_on_bar(canvas, "G", xs[6], g_y)

    # Lay GX's bar above the PMOS row, from its gate contact beside the VDD strap to the next one
    gx_contact = xs[3] + GX_CONTACT_SHIFT
    gx_y = TAB_Y["GX"]
    canvas.rect("GatPoly", "GX", xs[3] - template.GATE_LENGTH / 2, pmos_bottom,
                xs[3] + template.GATE_LENGTH / 2, gx_y)
    strip.gate_contact(3, "GX", gx_y, dx=GX_CONTACT_SHIFT)
    canvas.pin("GX", "Metal1", gx_contact - half_stub, gx_y - half_bar, xs[10] - half_stub - SPACING,
               gx_y + half_bar)
    strip.stub("GX", 5, pads[(5, "p")][0], gx_y)

    # Lay R's bar under G's, from the left edge to G's strap
    r_y = LOW_LEVEL
    canvas.pin("R", "Metal1", EDGE_METAL, r_y - half_bar, xs[4] - half_stub - SPACING, r_y + half_bar)
    contact_on_bar(canvas, "R", xs[1], r_y)

    # Lay Q's bar beside the output's strap, back to the fb column
    canvas.pin("Q", "Metal1", xs[8] + half_stub + SPACING, r_y - half_bar, xs[12] + half_stub, r_y + half_bar)

    # Join the filter's output to the buffer gate through poly above and below G's bar: each
    # row's drain takes its own poly contact, and the buffer gate joins the two
    f_x = xs[7] + F_CONTACT_SHIFT
    for y, (bottom, top) in ((LOW_LEVEL, (pads[(7, "n")][0], LOW_LEVEL + CONTACT / 2 + CONTACT_METAL)),
                             (HIGH_LEVEL, (HIGH_LEVEL - CONTACT / 2 - CONTACT_METAL, pads[(7, "p")][1]))):
        canvas.box("GatPoly", "f", f_x, y, POLY_PAD, POLY_PAD)
        canvas.box("Cont", "f", f_x, y, CONTACT, CONTACT)
        canvas.rect("Metal1", "f", xs[7] - half_stub, bottom, f_x + half_stub, top)
        canvas.rect("GatPoly", "f", f_x, y - template.GATE_LENGTH / 2, xs[9], y + template.GATE_LENGTH / 2)

    # Take fb from its strap to the output gate on a bar through the gap
    fb_contact = xs[11] + FB_CONTACT_SHIFT
    strip.gate_contact(11, "fb", g_y, dx=FB_CONTACT_SHIFT)
    canvas.rect("Metal1", "fb", xs[8] - half_stub, g_y - half_stub, fb_contact, g_y + half_stub)
    return canvas


def contact_on_bar(canvas: Canvas, net: str, x: float, y: float):
    """Contact a gate's poly under a Metal1 bar that runs on past it both ways."""
    canvas.box("GatPoly", net, x, y, POLY_PAD, POLY_PAD)
    canvas.box("Cont", net, x, y, CONTACT, CONTACT)


def datasheet_sections() -> list[str]:
    """How two cells make the latch, for the datasheet."""
    first, second = CROSS_TRACKS
    rows = [["G", f"{TAB_Y['G']:.2f}", f"{first:.2f}"], ["GX", f"{TAB_Y['GX']:.2f}", f"{second:.2f}"]]
    return [
        "Making the latch",
        "----------------",
        "",
        "Two cells make the latch. Place side 1 at R0 and side 2 turned by 180 degrees in the row "
        "above, so that the two share the VDD rail. Run two vertical Metal2 wires through both rows, "
        f"one over side 1's x = {first:.2f} um from its G to side 2's GX, and one over side 1's "
        f"x = {second:.2f} um from side 2's G to side 1's GX. Measured from each side's own origin, "
        "each then takes its Via1s where the table says. The array cell relay_arb_pair draws the "
        "latch so, with a relay_tap at each end of each row.",
        "",
        *rst_table(["pin", "bar centre y (um)", "Via1 at x (um)"], rows),
        "",
        "Both bars lie under both wires and the cell has no Metal2, so each wire keeps the Metal2 "
        "spacing (rule M2.b) from the cell over its whole height, and the two wires are exact images "
        "of each other under the turn about the pair's centre.",
        "",
        "GX also feeds the source of the filter's PMOS, so f, and with it Q, rises only once G lies a "
        "PMOS threshold below GX. While both nodes of the latch sit near mid-rail, Q stays low.",
    ]
