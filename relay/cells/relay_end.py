"""relay_end: chain end cap with one carry input's load."""

from relay import template
from relay.cells import relay_fa_dom
from relay.layout import (COLUMN_PITCH, EDGE_MARGIN, GATE_LOWER, VIA, VIA_METAL, VIA_METAL_SIDE, Canvas, Strip,
                          column_positions)
from relay.views import Circuit, Device, Port

NAME = "relay_end"
LAYOUT_PATH = "PDKMaster"
SUMMARY = ("End cap of a chain, which gives the last stage the load of one more slice. It copies "
           "the CI input of relay_fa_dom: the three NMOS that CI gates there, with their gates on A "
           "and their sources and drains on VSS, and CI's Metal2 track with grounded tracks beside "
           "it where relay_fa_dom runs B and A.")
LIBERTY_FUNCTION: dict[str, str] = {}
DONT_USE = True
# Runs a corner: leakage, and the capacitance of A
CHARACTERISATION_RUNS = 2

# A Metal2 track reaches this far past the via at each end
TRACK_END = VIA / 2 + VIA_METAL


def _fa_dom_columns(evaluation: float) -> tuple[list[float], dict[str, Device]]:
    size = relay_fa_dom.sizes(evaluation)
    lengths = {relay_fa_dom.CARRY_KEEPER_COLUMN: size.keeper_length,
               relay_fa_dom.SUM_KEEPER_COLUMN: size.sum_keeper_length}
    devices = {device.name: device for device in relay_fa_dom.circuit(evaluation).devices}
    return column_positions(relay_fa_dom.COLUMNS, lengths), devices


def load_devices(evaluation: float = relay_fa_dom.EVALUATION_WIDTH) -> list[tuple[Device, float]]:
    """The devices that CI gates in relay_fa_dom at W1, each with its gate's x there, left to right."""
    xs, devices = _fa_dom_columns(evaluation)
    found = [(devices[item], xs[column]) for column, item in sorted(relay_fa_dom.NMOS_ROW.items())
             if relay_fa_dom.COLUMNS[column] == "g" and devices[item].gate == "CI"]
    if not found:
        raise ValueError("relay_fa_dom has no NMOS on CI")
    return found


def track_spans(evaluation: float = relay_fa_dom.EVALUATION_WIDTH) -> dict[str, tuple[float, float]]:
    """The left and right ends of each signal net's Metal2 track in relay_fa_dom."""
    xs, devices = _fa_dom_columns(evaluation)
    anchors: dict[str, list[float]] = {}
    for row in (relay_fa_dom.NMOS_ROW, relay_fa_dom.PMOS_ROW):
        for column, item in row.items():
            if item is None:
                continue
            net = devices[item].gate if relay_fa_dom.COLUMNS[column] == "g" else item
            if net not in ("VSS", "VDD"):
                anchors.setdefault(net, []).append(xs[column])
    return {net: (round(min(found) - TRACK_END, 3), round(max(found) + TRACK_END, 3))
            for net, found in anchors.items()}


def shields(evaluation: float = relay_fa_dom.EVALUATION_WIDTH) -> dict[int, tuple[str, float, float]]:
    """The stretch of each track beside CI's in relay_fa_dom that runs along CI's track, by track
    index, with the net it carries there."""
    spans = track_spans(evaluation)
    own = relay_fa_dom.TRACKS["CI"]
    left, right = spans["CI"]
    found = {}
    for track in (own - 1, own + 1):
        beside = [(net, max(left, spans[net][0]), min(right, spans[net][1]))
                  for net, index in relay_fa_dom.TRACKS.items()
                  if index == track and net in spans and spans[net][0] < right and spans[net][1] > left]
        if len(beside) != 1:
            raise ValueError(f"relay_fa_dom runs {len(beside)} nets beside CI on track {track}; "
                             "relay_end copies one a side")
        found[track] = beside[0]
    return found


def circuit(evaluation: float = relay_fa_dom.EVALUATION_WIDTH) -> Circuit:
    """Return the load: each of relay_fa_dom's CI devices with its gate on A and its channel on VSS."""
    devices = [Device(device.name, device.kind, "VSS", "A", "VSS", device.width, device.length)
               for device, _ in load_devices(evaluation)]
    ports = [Port("A", "input"), Port("VDD", "inout"), Port("VSS", "inout")]
    return Circuit(NAME, ports, devices)


def gate_positions(evaluation: float = relay_fa_dom.EVALUATION_WIDTH) -> list[float]:
    """Each gate's x in the cell: as far apart as in relay_fa_dom, the first one a terminal in."""
    first = EDGE_MARGIN + COLUMN_PITCH
    found = load_devices(evaluation)
    return [round(first + x - found[0][1], 3) for _, x in found]


def width(evaluation: float = relay_fa_dom.EVALUATION_WIDTH) -> float:
    """The cell's width: its last terminal and the edge margin, rounded up to whole sites."""
    needed = gate_positions(evaluation)[-1] + COLUMN_PITCH + EDGE_MARGIN
    sites = -(-round(needed / template.SITE_WIDTH, 6) // 1)
    return round(sites * template.SITE_WIDTH, 3)


WIDTH = width()
LOWER, UPPER = sorted(shields())
LAYOUT_NOTE = ("Each NMOS stands in a diffusion of its own between two VSS terminals, under an empty "
               "PMOS row, as far from the others as in relay_fa_dom. A is a Metal2 track segment at "
               f"y = {template.STRIP_TRACKS[relay_fa_dom.TRACKS['CI']]:.2f} um, as CI is in relay_fa_dom. "
               f"A track on VSS at y = {template.STRIP_TRACKS[LOWER]:.2f} um and one on VDD at "
               f"y = {template.STRIP_TRACKS[UPPER]:.2f} um run beside it where {shields()[LOWER][0]} and "
               f"{shields()[UPPER][0]} run beside CI there.")


class EndStrip(Strip):
    """The strip helpers on three columns a gate: a VSS terminal, the gate, a VSS terminal."""

    def __init__(self, canvas: Canvas, gates: list[float]):
        self.canvas = canvas
        self.xs = [round(x + step * COLUMN_PITCH, 3) for x in gates for step in (-1, 0, 1)]
        if self.xs[-1] + EDGE_MARGIN > canvas.width + 1e-9:
            raise ValueError(f"{canvas.circuit.name}: columns overrun the cell's {canvas.width:.2f} um")


def layout(evaluation: float = relay_fa_dom.EVALUATION_WIDTH) -> Canvas:
    """Draw the gates where relay_fa_dom has them along CI's track, and the tracks beside it."""
    cell = circuit(evaluation)
    canvas = Canvas(cell, width(evaluation))
    canvas.frame()
    gates = gate_positions(evaluation)
    strip = EndStrip(canvas, gates)
    track = template.STRIP_TRACKS[relay_fa_dom.TRACKS["CI"]]
    pads = {}

    # Place each device between its two VSS terminals and contact its gate below the gap
    for index, device in enumerate(cell.devices):
        column = 3 * index + 1
        canvas.transistor(device.name, strip.xs[column])
        for side in (column - 1, column + 1):
            pads[side] = strip.terminal(side, "nmos", "VSS", device.width)
        strip.poly("A", column, template.NMOS_TOP, GATE_LOWER, device.length)
        strip.gate_contact(column, "A", GATE_LOWER)
        strip.stub("A", column, GATE_LOWER, strip.reach(GATE_LOWER, track))

    # Run A's pin track over the gates
    strip.track("A", track, [3 * index + 1 for index in range(len(cell.devices))], pin=True)

    # Lay the tracks beside A over relay_fa_dom's stretches, measured from its first CI gate, and
    # take each down to Metal1 at the first device's right terminal
    offset = gates[0] - load_devices(evaluation)[0][1]
    tie = 2
    tie_x = strip.xs[tie]
    half = template.TRACK_WIDTH / 2
    for index, net in ((LOWER, "VSS"), (UPPER, "VDD")):
        _, left, right = shields(evaluation)[index]
        y = template.STRIP_TRACKS[index]
        if not left + offset + TRACK_END <= tie_x <= right + offset - TRACK_END:
            raise ValueError(f"{NAME}: the track at y = {y:.2f} um does not reach the tie at x = {tie_x:.2f} um")
        canvas.rect("Metal2", net, left + offset, y - half, right + offset, y + half)
        canvas.box("Via1", net, tie_x, y, VIA, VIA)
        canvas.box("Metal1", net, tie_x, y, VIA + 2 * VIA_METAL_SIDE, VIA + 2 * VIA_METAL)

    # Tie the lower track down to that terminal's VSS contact and the upper one up to the VDD rail
    strip.stub("VSS", tie, pads[tie][1], template.STRIP_TRACKS[LOWER])
    strip.stub("VDD", tie, template.STRIP_TRACKS[UPPER], template.ROW_HEIGHT)
    return canvas


def datasheet_sections() -> list[str]:
    """Where the tiler puts the cell, and what load it copies."""
    spans = shields()
    left, right = track_spans()["CI"]
    return [
        "Using the cell",
        "--------------",
        "",
        "The tiler places one relay_end after the last relay_swap2 of each chain, on the true carry "
        "that a next relay_fa_dom would take on CI. Every inner stage of a chain drives the next "
        "slice's carry input, so the last stage then drives the same load and times like an inner one.",
        "",
        "Most of CI's load in relay_fa_dom is its Metal2 track, which runs "
        f"{right - left:.2f} um along the cell between B's and A's tracks. relay_end therefore copies "
        "the track at its length and height, with the three gates where relay_fa_dom has them along "
        "it, and grounds the tracks beside it over the stretches where relay_fa_dom runs "
        f"{spans[LOWER][0]} ({spans[LOWER][2] - spans[LOWER][1]:.2f} um) and {spans[UPPER][0]} "
        f"({spans[UPPER][2] - spans[UPPER][1]:.2f} um). A and B hold still while CI rises in "
        "evaluation, so to CI those tracks are as good as a rail. The devices and the stretches come "
        "from relay_fa_dom's generator, so the cell follows a change of W1 or of that layout.",
        "",
        "The sources and drains sit on VSS, so A sees the whole channel and overlap capacitance of "
        "each gate. In relay_fa_dom the carry node CO_N falls while CI rises, so a driver of CI also "
        "supplies the charge that CO_N couples back through N_CI's drain overlap and the wiring "
        "between the two. relay_end has no such node, and A takes a little less charge than CI does "
        "in evaluation. The Liberty gives A's capacitance, to set beside CI's in relay_fa_dom's datasheet.",
    ]
