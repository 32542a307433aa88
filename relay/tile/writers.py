"""Drawing shared by the array cells."""

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from relay import template, views

# Layers read and drawn by klayout.db
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
PIN_LAYERS = {"Metal1": (8, views.PIN_DATATYPE), "Metal2": (10, views.PIN_DATATYPE),
              "Metal3": (30, views.PIN_DATATYPE), "Metal4": (50, views.PIN_DATATYPE)}
LABEL_LAYERS = {"Metal1": (8, views.LABEL_DATATYPE), "Metal2": (10, views.LABEL_DATATYPE),
                "Metal3": (30, views.LABEL_DATATYPE), "Metal4": (50, views.LABEL_DATATYPE)}

# Via1 and its Metal2 end enclosure, as the row cells draw them (rules V1.a, M2.c1). The sides'
# G and GX bars hold the Metal1 enclosure themselves. The side enclosure is the least that a
# stack's first Via2 or Via3 takes from the metal below it (rules V2.c, V3.c)
VIA = 0.19
VIA_METAL = 0.05
SIDE_ENCLOSURE = 0.005


def labelled_pins(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, list[tuple[str, kdb.DBox]]]:
    """Return a cell's own pin shapes, each with its metal, by the label on each."""
    pins: dict[str, list[tuple[str, kdb.DBox]]] = {}
    for metal, number in PIN_LAYERS.items():
        labels = list(cell.shapes(layout.layer(*LABEL_LAYERS[metal])).each())
        for item in cell.shapes(layout.layer(*number)).each():
            box = item.dbox
            names = {label.dtext.string for label in labels if box.contains(label.dtext.position())}
            if len(names) != 1:
                raise ValueError(f"{cell.name}: a {metal} pin shape at {box} carries labels {sorted(names) or 'none'}")
            pins.setdefault(names.pop(), []).append((metal, box))
    return pins


def cell_pins(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, list[kdb.DBox]]:
    """Return a cell's own pin shapes by the label on each."""
    return {name: [box for _, box in shapes] for name, shapes in labelled_pins(layout, cell).items()}


def label_pin(cell: kdb.Cell, layout: kdb.Layout, name: str, metal: str, box: kdb.DBox) -> None:
    cell.shapes(layout.layer(*PIN_LAYERS[metal])).insert(box)
    cell.shapes(layout.layer(*LABEL_LAYERS[metal])).insert(kdb.DText(name, kdb.DTrans(box.center() - kdb.DPoint())))


def port_layers(gds: Path, name: str, ports: list[views.Port]) -> dict[str, str]:
    """Return the metal of each port's pin shapes in an array cell's own top cell, as its datasheet
    lists them; refuse a port with none."""
    layout = kdb.Layout()
    top = read_cell(layout, gds, name)
    found = labelled_pins(layout, top)
    missing = [port.name for port in ports if port.name not in found]
    if missing:
        raise ValueError(f"{gds}: ports without a pin shape in {name}: {', '.join(missing)}")
    return {port.name: ", ".join(dict.fromkeys(metal for metal, _ in found[port.name])) for port in ports}


def read_cell(layout: kdb.Layout, gds: Path, name: str) -> kdb.Cell:
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {name}")
    return cell



def shape(cell: kdb.Cell, layout: kdb.Layout, layer: tuple[int, int], left: float, bottom: float,
          right: float, top: float) -> None:
    cell.shapes(layout.layer(*layer)).insert(kdb.DBox(left, bottom, right, top))


def via_square(cell: kdb.Cell, layout: kdb.Layout, layer: tuple[int, int], x: float, y: float) -> None:
    shape(cell, layout, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# Pin pads. Every signal port of an array cell is one Metal4 square, which a router reaches from
# Metal4 or through a Via4 from Metal5, and which a via stack joins to the port's net below
STACK = (("Metal1", METAL1, VIA1), ("Metal2", METAL2, VIA2), ("Metal3", METAL3, VIA3))
LANDING = 0.75
LANDING_WIDTH = 0.20

# Routing tracks that cross a pad, every pitch from 0 on both track sets (the platform's
# make_tracks and the kit tech LEF). Metal4 runs vertical and counts across a pad's width,
# Metal5 runs horizontal and counts across its height
PAD_TRACKS = {"platform": {"Metal4": 0.42, "Metal5": 0.48}, "kit tech LEF": {"Metal4": 0.48, "Metal5": 0.42}}
TRACK_WIRE = 0.20
LEAST_TRACKS = 2

# A pad of two of the widest pitches plus a wire holds two whole wires wherever the tracks fall
PAD = round(LEAST_TRACKS * max(pitch for pitches in PAD_TRACKS.values() for pitch in pitches.values())
            + TRACK_WIRE, 3)

# Pads keep half of Metal4's wide spacing (0.24 um) inside the outline, so that the pads of two
# abutted cells keep the whole of it
PAD_MARGIN = 0.12


@dataclass(frozen=True)
class Pad:
    """A port's pin pad on Metal4, and the via stack from its net's metal at via up to it."""
    port: str
    bottom: str
    via: kdb.DPoint
    box: kdb.DBox


def pad_box(via: kdb.DPoint, centre: kdb.DPoint) -> kdb.DBox:
    """Return a pad centred at centre; refuse one that leaves the via's Metal4 enclosure out."""
    half = PAD / 2
    box = kdb.DBox(round(centre.x - half, 3), round(centre.y - half, 3), round(centre.x + half, 3),
                   round(centre.y + half, 3))
    enclosure = VIA / 2 + VIA_METAL
    if not kdb.DBox(via.x - enclosure, via.y - enclosure, via.x + enclosure, via.y + enclosure).inside(box):
        raise ValueError(f"a pad at {box} does not cover its via at {via}")
    return box


def least_tracks(low: float, high: float, extent: float, pitch: float, grid: float) -> int:
    """Return the fewest tracks whose whole wire lies over the span from low to high of a cell
    extent long, over every placement of the cell on a grid of that step and in either flip
    along the axis, with tracks every pitch from 0."""
    if not (pitch > 0 and grid > 0 and 0 <= low < high <= extent):
        raise ValueError(f"no track count for the span {low} to {high} of {extent} um on a {pitch} um pitch "
                         f"and a {grid} um grid")
    # Count in nanometres, so that a wire that lies exactly on a pad's edge counts
    low, high, extent, pitch, grid = (round(value * 1000) for value in (low, high, extent, pitch, grid))
    half = round(TRACK_WIRE * 1000) // 2
    least = None
    for origin in range(0, math.lcm(pitch, grid), grid):
        for start, end in ((origin + low, origin + high), (origin + extent - high, origin + extent - low)):
            first = -(-(start + half) // pitch)
            last = (end - half) // pitch
            count = max(0, last - first + 1)
            least = count if least is None else min(least, count)
    return least


def check_pads(name: str, pads: list[Pad], width: float, height: float) -> None:
    """Refuse pads that leave the margins or that fewer than two tracks of a track set cross,
    with the cell at any site, on any row and in any flip."""
    for pad in pads:
        box = pad.box
        if (box.left < PAD_MARGIN - 1e-9 or box.bottom < PAD_MARGIN - 1e-9
                or box.right > width - PAD_MARGIN + 1e-9 or box.top > height - PAD_MARGIN + 1e-9):
            raise ValueError(f"{name}: {pad.port}'s pad at {box} lies within {PAD_MARGIN} um of the outline")
        for tracks, pitches in PAD_TRACKS.items():
            across = least_tracks(box.left, box.right, width, pitches["Metal4"], template.SITE_WIDTH)
            up = least_tracks(box.bottom, box.top, height, pitches["Metal5"], template.ROW_HEIGHT)
            if min(across, up) < LEAST_TRACKS:
                raise ValueError(f"{name}: {pad.port}'s pad at {box} is crossed by only {across} Metal4 and {up} "
                                 f"Metal5 tracks of the {tracks} somewhere")


def check_stacks(layout: kdb.Layout, cell: kdb.Cell, pads: list[Pad]) -> None:
    """Refuse a stack whose first via does not sit wholly on its net's metal, with the least
    side enclosure (rules V2.c, V3.c)."""
    layers = {metal: layer for metal, layer, _ in STACK}
    for pad in pads:
        metal = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers[pad.bottom])))
        half = VIA / 2 + SIDE_ENCLOSURE
        cut = kdb.Region(kdb.DBox(pad.via.x - half, pad.via.y - half, pad.via.x + half, pad.via.y + half).to_itype(layout.dbu))
        if not (cut - metal).is_empty():
            raise ValueError(f"{cell.name}: {pad.port}'s stack at {pad.via} does not sit on {pad.bottom}")


def landing(cell: kdb.Cell, layout: kdb.Layout, layer: tuple[int, int], x: float, y: float) -> None:
    """Draw a horizontal bar under and over the vias at (x, y), long enough for the least area
    (rules M2.d, M3.d)."""
    shape(cell, layout, layer, x - LANDING / 2, y - LANDING_WIDTH / 2, x + LANDING / 2, y + LANDING_WIDTH / 2)


def draw_pad(cell: kdb.Cell, layout: kdb.Layout, pad: Pad) -> None:
    """Stack vias from the pad's bottom metal up to Metal4, with a landing bar on each metal
    between, and draw and label the pad."""
    names = [metal for metal, _, _ in STACK]
    if pad.bottom not in names:
        raise ValueError(f"{pad.port}: no via stack from {pad.bottom}")
    for metal, layer, via in STACK[names.index(pad.bottom):]:
        if metal != pad.bottom:
            landing(cell, layout, layer, pad.via.x, pad.via.y)
        via_square(cell, layout, via, pad.via.x, pad.via.y)
    cell.shapes(layout.layer(*METAL4)).insert(pad.box)
    label_pin(cell, layout, pad.port, "Metal4", pad.box)


# Datasheets of the array cells

def article(bits: int) -> str:
    """Return the article that a spoken bit count takes: an 8-bit chain, a 16-bit chain."""
    return "An" if str(bits).startswith("8") or bits in (11, 18) else "A"


def block_sections(rows: int) -> list[str]:
    """Say how to place, power and wire an array cell in a block, as the routed block does."""
    fits = ("It fits any row in that row's own flip, R0 on an R0 row and MX on an MX row."
            if rows == 1 else
            "Its rails run VSS, VDD, VSS from the foot, so it fits only on an R0 row, whose foot is VSS.")
    return [
        "Using it in a block",
        "-------------------",
        "",
        "The routed block in ``flow/block/`` places the cell as a macro on the kit platform's rows, and "
        "``doc/routed_block.rst`` gives the settings of its ``config.mk``. Follow the same four steps in "
        "your block.",
        "",
        *views.rst_table(["step", "what to do"], [
            ["synthesis", "Declare the cell as an empty module marked ``(* blackbox *)`` with the ports of its "
                          "LEF, as ``flow/block/array_cells.v`` does. It has no Liberty, so paths into it end "
                          "and paths out of it start unconstrained."],
            ["placement", "Place it with ``place_macro -exact`` on a row and a site, so that its rails lie on "
                          f"the rows' rails. {fits} Set ``MACRO_PLACE_HALO`` to ``0 0``."],
            ["taps", "Run ``tapcell`` with ``-halo_width_x 0 -halo_width_y 0``. The cell holds a relay_tap at "
                     "each end of each of its rows, and with no halo the rows beside, above and below it "
                     "keep their taps."],
            ["power", "After ``pdngen``, join the platform's Metal1 followpins across each of the cell's rails, "
                      "as ``flow/block/array_power.tcl`` does, and run ``check_power_grid`` on VDD and VSS. "
                      "pdngen alone stops every followpin short of a fixed block."],
        ]),
        "",
        "The supply reaches the cell's rails only through the followpins at its two ends, along Metal1. "
        "No run has judged the IR drop along its rails.",
    ]
