"""relay_swap2: one side of a challenge crossover."""

from relay import template
from relay.layout import Canvas
from relay.views import Circuit, Device, Port

NAME = "relay_swap2"
WIDTH = template.SWAP2_WIDTH
LAYOUT_PATH = "PDKMaster"
SUMMARY = "One side of a challenge-driven crossover: a transmission-gate 2:1 selector, Y = C ? X : A."
LIBERTY_FUNCTION = {"Y": "(C&X)|(!C&A)"}
DONT_USE = True
# Runs a corner: one an arc and slew, and one for leakage
CHARACTERISATION_RUNS = 22

# Sizes: the pass gates sit on the race path, the inverters do not
PASS_NMOS = 0.50
PASS_PMOS = 0.64
INVERTER = template.MIN_WIDTH

# Column positions, symmetric about the challenge track
CHALLENGE_X = WIDTH / 2
PASS_OFFSETS = {"terminal": 0.93, "gate": 0.67, "output": 0.41}
INVERTER_OFFSETS = {"drain": 1.575, "gate": 1.835, "source": 2.095}
GATE_PAD_OFFSET = 1.40

# Via1 tabs on the data bars, out to Metal1 spacing from the rail (rule M1.b)
TAB_WIDTH = 0.16
RAIL_SPACING = 0.18


def behaviour(A: int, X: int, C: int) -> dict[str, int]:
    """Return the output for one input vector, for the datasheet's function table."""
    return {"Y": X if C else A}


def circuit() -> Circuit:
    """Return the selector: two pass gates, each with an inverter of C for its gate."""
    devices = [
        Device("N_PASS_A", "nmos", "Y", "c_to_a", "A", PASS_NMOS),
        Device("P_PASS_A", "pmos", "Y", "C", "A", PASS_PMOS),
        Device("N_PASS_X", "nmos", "Y", "C", "X", PASS_NMOS),
        Device("P_PASS_X", "pmos", "Y", "c_to_x", "X", PASS_PMOS),
        Device("N_INV_A", "nmos", "c_to_a", "C", "VSS", INVERTER),
        Device("P_INV_A", "pmos", "c_to_a", "C", "VDD", INVERTER),
        Device("N_INV_X", "nmos", "c_to_x", "C", "VSS", INVERTER),
        Device("P_INV_X", "pmos", "c_to_x", "C", "VDD", INVERTER),
    ]
    ports = [Port("A", "input"), Port("X", "input"), Port("C", "input"), Port("Y", "output"),
             Port("VDD", "inout"), Port("VSS", "inout")]
    return Circuit(NAME, ports, devices, function={"Y": "C ? X : A"})


def layout() -> Canvas:
    """Draw the selector between its two inverters, with the crossover tracks above."""
    canvas = Canvas(circuit(), WIDTH)
    canvas.frame()
    centre = CHALLENGE_X
    lower, middle, upper = template.POLY_LOWER, template.POLY_MIDDLE, template.POLY_UPPER
    half_gate = template.GATE_LENGTH / 2
    half_bar = template.GATE_LENGTH / 2

    # Place the pass gates and inverters, mirrored about the challenge track
    for side, sign, pass_n, pass_p, inv_n, inv_p in (
        ("a", -1, "N_PASS_A", "P_PASS_A", "N_INV_A", "P_INV_A"),
        ("x", +1, "N_PASS_X", "P_PASS_X", "N_INV_X", "P_INV_X"),
    ):
        gate = centre + sign * PASS_OFFSETS["gate"]
        canvas.transistor(pass_n, gate)
        canvas.transistor(pass_p, gate)
        inverter_gate = centre + sign * INVERTER_OFFSETS["gate"]
        canvas.transistor(inv_n, inverter_gate)
        canvas.transistor(inv_p, inverter_gate)

    # Draw shared diffusions of the pass gates and the inverters
    for sign in (-1, +1):
        terminal = centre + sign * PASS_OFFSETS["terminal"]
        output = centre + sign * PASS_OFFSETS["output"]
        left, right = sorted((terminal + sign * 0.15, output - sign * 0.15))
        canvas.diffusion("nmos", PASS_NMOS, left, right)
        canvas.diffusion("pmos", PASS_PMOS, left, right)
        drain = centre + sign * INVERTER_OFFSETS["drain"]
        source = centre + sign * INVERTER_OFFSETS["source"]
        left, right = sorted((drain - sign * 0.15, source + sign * 0.15))
        canvas.diffusion("nmos", INVERTER, left, right)
        canvas.diffusion("pmos", INVERTER, left, right)

    # Join the inverter gates through the gap
    for sign in (-1, +1):
        x = centre + sign * INVERTER_OFFSETS["gate"]
        canvas.rect("GatPoly", "C", x - half_gate, template.NMOS_TOP, x + half_gate, template.PMOS_BOTTOM)

    # Cross the pass gates' controls: C runs as one poly Z from the A-side PMOS gate to the
    # X-side NMOS gate, and each inverted control enters from its own side under the straps
    gate_a = centre - PASS_OFFSETS["gate"]
    gate_x = centre + PASS_OFFSETS["gate"]
    pad_a = centre - GATE_PAD_OFFSET
    pad_x = centre + GATE_PAD_OFFSET
    inverter_a = centre - INVERTER_OFFSETS["gate"]
    inverter_x = centre + INVERTER_OFFSETS["gate"]
    canvas.rect("GatPoly", "C", gate_a - half_gate, middle - half_bar, gate_a + half_gate, template.PMOS_BOTTOM)
    canvas.rect("GatPoly", "C", gate_a - half_gate, middle - half_bar, gate_x + half_gate, middle + half_bar)
    canvas.rect("GatPoly", "C", gate_x - half_gate, template.NMOS_TOP, gate_x + half_gate, middle + half_bar)
    canvas.rect("GatPoly", "C", inverter_a - half_gate, upper - half_bar, gate_a + half_gate, upper + half_bar)
    canvas.rect("GatPoly", "C", gate_x - half_gate, lower - half_bar, inverter_x + half_gate, lower + half_bar)
    canvas.rect("GatPoly", "c_to_a", gate_a - half_gate, template.NMOS_TOP, gate_a + half_gate, lower + half_bar)
    canvas.rect("GatPoly", "c_to_a", pad_a, lower - half_bar, gate_a + half_gate, lower + half_bar)
    canvas.poly_contact("c_to_a", pad_a, lower)
    canvas.rect("GatPoly", "c_to_x", gate_x - half_gate, upper - half_bar, gate_x + half_gate, template.PMOS_BOTTOM)
    canvas.rect("GatPoly", "c_to_x", gate_x - half_gate, upper - half_bar, pad_x, upper + half_bar)
    canvas.poly_contact("c_to_x", pad_x, upper)

    # Contact the diffusions
    pads = {}
    for net, offset, sign in (("A", "terminal", -1), ("X", "terminal", +1),
                              ("Y", "output", -1), ("Y", "output", +1)):
        x = centre + sign * PASS_OFFSETS[offset]
        pads[(net, sign, "n")] = canvas.diffusion_contact(net, "nmos", PASS_NMOS, x)
        pads[(net, sign, "p")] = canvas.diffusion_contact(net, "pmos", PASS_PMOS, x)
    for sign, net in ((-1, "c_to_a"), (+1, "c_to_x")):
        drain = centre + sign * INVERTER_OFFSETS["drain"]
        source = centre + sign * INVERTER_OFFSETS["source"]
        drain_n = canvas.diffusion_contact(net, "nmos", INVERTER, drain)
        drain_p = canvas.diffusion_contact(net, "pmos", INVERTER, drain)
        source_n = canvas.diffusion_contact("VSS", "nmos", INVERTER, source)
        source_p = canvas.diffusion_contact("VDD", "pmos", INVERTER, source)
        strap = 0.08
        canvas.rect("Metal1", net, drain - strap, drain_n[0], drain + strap, drain_p[1])
        canvas.rect("Metal1", "VSS", source - strap, 0, source + strap, source_n[1])
        canvas.rect("Metal1", "VDD", source - strap, source_p[0], source + strap, template.ROW_HEIGHT)
        # Fill the strap out to its poly contact, so that no notch is left beside the pad
        pad_half = 0.13
        if sign < 0:
            canvas.rect("Metal1", net, drain - strap, drain_n[0], pad_a + pad_half, lower + pad_half)
        else:
            canvas.rect("Metal1", net, pad_x - pad_half, upper - pad_half, drain + strap, drain_p[1])

    # Strap the pass-gate terminals: A up to its top bar, X down to its bottom bar, Y as a U
    strap = 0.08
    half = template.BAR_WIDTH / 2
    track_left = centre - template.TRACK_PITCH - 0.2
    track_right = centre + template.TRACK_PITCH + 0.2
    a_x = centre - PASS_OFFSETS["terminal"]
    x_x = centre + PASS_OFFSETS["terminal"]
    canvas.rect("Metal1", "A", a_x - strap, pads[("A", -1, "n")][0], a_x + strap, template.BAR_TOP)
    canvas.pin("A", "Metal1", a_x - strap, template.BAR_TOP - half, track_right, template.BAR_TOP + half)
    canvas.rect("Metal1", "X", x_x - strap, template.BAR_BOTTOM, x_x + strap, pads[("X", +1, "p")][1])
    canvas.pin("X", "Metal1", track_left, template.BAR_BOTTOM - half, x_x + strap, template.BAR_BOTTOM + half)

    # Give each bar a tab under both wire tracks. Between the shields and the challenge track a
    # Via1 fits only within 0.01 um of a wire track, which the router's own tracks seldom meet,
    # so the tab's centre gives it that position at any site and in any flip
    tab_top = template.ROW_HEIGHT - template.RAIL_WIDTH / 2 - RAIL_SPACING
    tab_bottom = template.RAIL_WIDTH / 2 + RAIL_SPACING
    for track in template.tracks(centre):
        if track.name.startswith("wire"):
            left, right = track.x - TAB_WIDTH / 2, track.x + TAB_WIDTH / 2
            canvas.rect("Metal1", "A", left, template.BAR_TOP + half, right, tab_top)
            canvas.rect("Metal1", "X", left, tab_bottom, right, template.BAR_BOTTOM - half)
    for sign in (-1, +1):
        x = centre + sign * PASS_OFFSETS["output"]
        canvas.rect("Metal1", "Y", x - strap, pads[("Y", sign, "n")][0], x + strap, pads[("Y", sign, "p")][1])
    y_left = centre - PASS_OFFSETS["output"] - strap
    y_right = centre + PASS_OFFSETS["output"] + strap
    canvas.pin("Y", "Metal1", y_left, pads[("Y", -1, "n")][0], y_right, pads[("Y", -1, "n")][1])

    # Bring C down from its Metal2 track to the poly Z
    canvas.poly_contact("C", centre, middle)
    canvas.rect("Metal1", "C", centre - 0.105, middle - 0.22, centre + 0.105, middle + 0.22)
    canvas.via1("C", centre, middle)

    # Lay the crossover tracks: challenge as pin C, shields tied to VSS on the rail
    for track in template.tracks(centre):
        half_track = template.TRACK_WIDTH / 2
        if track.name == "challenge":
            canvas.pin("C", "Metal2", track.x - half_track, template.TRACK_BOTTOM,
                       track.x + half_track, template.TRACK_TOP)
        elif track.name == "shield":
            canvas.rect("Metal2", "VSS", track.x - half_track, template.SHIELD_BOTTOM,
                        track.x + half_track, template.TRACK_TOP)
            outward = -1 if track.x < centre else 1
            via_x = track.x + outward * template.SHIELD_VIA_OFFSET
            via_y = template.SHIELD_BOTTOM + template.SHIELD_JOG / 2
            pad = 0.145
            left, right = (via_x - pad, track.x + half_track) if outward < 0 else (track.x - half_track, via_x + pad)
            canvas.rect("Metal2", "VSS", left, template.SHIELD_BOTTOM, right,
                        template.SHIELD_BOTTOM + template.SHIELD_JOG)
            canvas.box("Via1", "VSS", via_x, via_y, 0.19, 0.19)
            canvas.rect("Metal1", "VSS", via_x - pad, 0, via_x + pad, via_y + 0.105)
    return canvas
