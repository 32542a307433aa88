"""The arbiter pair, relay_arb_pair."""

import tempfile
from pathlib import Path

import klayout.db as kdb

from relay import template, views
from relay.cells import relay_arb, relay_tap
from relay.tile import writers
from relay.tile.writers import (LABEL_LAYERS, METAL2, PIN_LAYERS, VIA, VIA1, VIA_METAL, Pad, cell_pins,
                                check_pads, check_stacks, draw_pad, label_pin, pad_box, read_cell)

ARBITER_PAIR = "relay_arb_pair"
ARBITER_GENERATOR = "relay tile --arbiter"
ARBITER_OUTPUTS = ("gds", "cdl", "lef", "rst")

# Sides of the pair: side 1 at R0 in the lower row, side 2 turned by 180 degrees in the row above.
# A relay_tap closes each end of each row, since an array cell ties its own wells
SIDES = (1, 2)
TAPS = (1, 2, 3, 4)
PAIR_WIDTH = round(relay_arb.WIDTH + 2 * relay_tap.WIDTH, 3)
PAIR_HEIGHT = 2 * template.ROW_HEIGHT
CENTRE = (PAIR_WIDTH / 2, template.ROW_HEIGHT)

# Via stacks of side 1's pads, in the side's own frame, on its R and Q bars. Side 2's pads are
# their images under the pair's turn, so that both racing inputs and both outputs carry one load
PAD_VIAS = {"R": (0.70, 1.38), "Q": (3.90, 1.38)}


def arbiter_ports() -> list[views.Port]:
    return [views.Port("R1", "input"), views.Port("R2", "input"), views.Port("Q1", "output"),
            views.Port("Q2", "output"), views.Port("VDD", "inout"), views.Port("VSS", "inout")]


def arbiter_connections(side: int) -> dict[str, str]:
    """Return the pair's net on each port of one side: its G drives the other side's GX."""
    other = 3 - side
    return {"R": f"R{side}", "GX": f"G{other}", "G": f"G{side}", "Q": f"Q{side}", "VDD": "VDD", "VSS": "VSS"}


def write_arbiter_cdl(path: Path) -> None:
    """Write the pair's schematic from the circuits: two relay_arb and four relay_tap instances,
    with both subcircuits, so that the file stands alone."""
    side, tap = relay_arb.circuit(), relay_tap.circuit()
    lines = views.hierarchical_cdl(ARBITER_PAIR, ARBITER_GENERATOR, "relay/tile/pair.py", [side, tap], arbiter_ports())
    for number in SIDES:
        nets = arbiter_connections(number)
        lines.append(f"X{number} {' '.join(nets[name] for name in side.port_names)} {side.name}")
    for number in TAPS:
        lines.append(f"Xtap{number} {' '.join(tap.port_names)} {tap.name}")
    lines.append(".ENDS")
    path.write_text("\n".join(lines) + "\n")


def turned(transform: kdb.DTrans) -> kdb.DTrans:
    """Return a placement turned by 180 degrees about the pair's centre."""
    return kdb.DTrans(kdb.DTrans.R180, 2 * CENTRE[0], 2 * CENTRE[1]) * transform


def side_transform(side: int) -> kdb.DTrans:
    """Place side 1 after the lower row's first tap, and side 2 as its image about the centre."""
    first = kdb.DTrans(kdb.DTrans.R0, relay_tap.WIDTH, 0.0)
    return first if side == 1 else turned(first)


def tap_transform(tap: int) -> kdb.DTrans:
    """Place taps 1 and 2 at the lower row's ends, and 3 and 4 as their images."""
    lower = kdb.DTrans(kdb.DTrans.R0, 0.0 if tap in (1, 3) else relay_tap.WIDTH + relay_arb.WIDTH, 0.0)
    return lower if tap in (1, 2) else turned(lower)


def side_pads(pins: dict[str, list[kdb.DBox]]) -> list[Pad]:
    """Return the pads of R and Q on both sides: side 1's on its own bars, and side 2's as
    their images under the pair's turn."""
    first, turn = side_transform(1), turned(kdb.DTrans())
    pads = []
    for inner, (x, y) in PAD_VIAS.items():
        point = kdb.DPoint(x, y)
        if not any(box.contains(point) for box in pins[inner]):
            raise ValueError(f"{relay_arb.NAME} has no {inner} pin under the via at {point}")
        via = first * point
        box = pad_box(via, via)
        pads += [Pad(f"{inner}1", "Metal1", via, box), Pad(f"{inner}2", "Metal1", turn * via, turn * box)]
    return pads


def rails() -> dict[str, list[kdb.DBox]]:
    """Return the whole rails: VSS along both outer edges and VDD along the middle."""
    half = template.RAIL_WIDTH / 2
    along = lambda y: kdb.DBox(0, y - half, PAIR_WIDTH, y + half)
    return {"VDD": [along(CENTRE[1])], "VSS": [along(0.0), along(PAIR_HEIGHT)]}


def cross_tracks() -> tuple[float, float]:
    """Return x_a and x_b in the pair, where side 1's G and GX tabs lie."""
    offset = relay_tap.WIDTH
    return tuple(round(offset + x, 3) for x in relay_arb.CROSS_TRACKS)


def cross_wire(cell: kdb.Cell, layout: kdb.Layout, x: float, bottom: float, top: float) -> None:
    """Run a Metal2 wire at x between Via1s at heights bottom and top."""
    half_via = VIA / 2
    half_track = template.TRACK_WIDTH / 2
    metal2 = cell.shapes(layout.layer(*METAL2))
    metal2.insert(kdb.DBox(x - half_track, bottom - half_via - VIA_METAL, x + half_track, top + half_via + VIA_METAL))
    for y in (bottom, top):
        cell.shapes(layout.layer(*VIA1)).insert(kdb.DBox(x - half_via, y - half_via, x + half_via, y + half_via))



def draw_arbiter(path: Path) -> None:
    """Draw the pair from the GDS that relay_arb's and relay_tap's generators write, as instances,
    with the two crossing wires."""
    layout = kdb.Layout()
    with tempfile.TemporaryDirectory() as folder:
        cells = {}
        for module in (relay_arb, relay_tap):
            gds = Path(folder) / f"{module.NAME}.gds"
            module.layout().write_gds(gds)
            cells[module.NAME] = read_cell(layout, gds, module.NAME)
    side, tap = cells[relay_arb.NAME], cells[relay_tap.NAME]
    top = layout.create_cell(ARBITER_PAIR)

    # Place the two sides and the four taps, sharing the VDD rail
    for number in SIDES:
        top.insert(kdb.DCellInstArray(side.cell_index(), side_transform(number)))
    for number in TAPS:
        top.insert(kdb.DCellInstArray(tap.cell_index(), tap_transform(number)))
    top.shapes(layout.layer(*template.BOUNDARY_LAYER)).insert(kdb.DBox(0, 0, PAIR_WIDTH, PAIR_HEIGHT))

    # Cross the G nodes: x_a from side 1's G tab to side 2's GX tab, x_b the other way
    x_a, x_b = cross_tracks()
    g_tab, gx_tab = relay_arb.TAB_Y["G"], relay_arb.TAB_Y["GX"]
    cross_wire(top, layout, x_a, g_tab, PAIR_HEIGHT - gx_tab)
    cross_wire(top, layout, x_b, gx_tab, PAIR_HEIGHT - g_tab)

    # Bring R and Q up to their pads, and label the rails whole
    pads = side_pads(cell_pins(layout, side))
    check_pads(ARBITER_PAIR, pads, PAIR_WIDTH, PAIR_HEIGHT)
    check_stacks(layout, top, pads)
    for pad in pads:
        draw_pad(top, layout, pad)
    for rail, boxes in rails().items():
        for box in boxes:
            label_pin(top, layout, rail, "Metal1", box)

    # Write without a timestamp, so that two builds give the same bytes
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def write_arbiter_lef(gds: Path, path: Path) -> None:
    """Write the pair's abstract from its own labels: the pads and the rails are the pins, and
    all other metal, the sides' pins included, is obstruction."""
    layout = kdb.Layout()
    top = read_cell(layout, gds, ARBITER_PAIR)
    for child in (layout.cell(relay_arb.NAME), layout.cell(relay_tap.NAME)):
        for number in (*PIN_LAYERS.values(), *LABEL_LAYERS.values()):
            child.shapes(layout.layer(*number)).clear()
    top.flatten(True)
    circuit = views.Circuit(ARBITER_PAIR, arbiter_ports())
    with tempfile.TemporaryDirectory() as folder:
        flat = Path(folder) / f"{ARBITER_PAIR}.gds"
        layout.write(str(flat))
        views.write_lef(flat, circuit, path, f"{ARBITER_GENERATOR} (relay/tile/pair.py, drawn with klayout.db)", "BLOCK",
                        as_labelled=True)


def write_arbiter_datasheet(path: Path, layers: dict[str, str], measured: list[str] | None = None) -> None:
    """Write the pair's datasheet in reStructuredText, with each port's drawn pin layers and the
    sections of the runs that measured it (measured), or a line that none did."""
    meanings = {"R1": "race input of side 1", "R2": "race input of side 2",
                "Q1": "high once R1 has won the race", "Q2": "high once R2 has won the race",
                "VDD": "supply, the Metal1 rail along the middle",
                "VSS": "ground, the Metal1 rails along the top and bottom edges"}
    ports = [[port.name, port.direction, layers[port.name], meanings[port.name]] for port in arbiter_ports()]
    pads = [[pad.port, f"{pad.box.center().x:.2f}", f"{pad.box.center().y:.2f}", f"{pad.bottom} bar of side "
             f"{pad.port[-1]}'s {pad.port[0]}, by Via1, Via2 and Via3"]
            for pad in sorted(side_pads(relay_arb_pins()), key=lambda pad: pad.port)]
    x_a, x_b = cross_tracks()
    lines = [
        f".. Generated by {ARBITER_GENERATOR} from relay/tile/pair.py; edit the generator.",
        "",
        ARBITER_PAIR,
        "=" * len(ARBITER_PAIR),
        "",
        "The arbiter latch at the end of the race track. Two relay_arb cells, turned by 180 degrees about "
        "their shared VDD rail, make a pair of cross-coupled NAND gates, and a relay_tap closes each end "
        "of each row. Whichever of R1 and R2 rises first wins, and its Q goes high.",
        "",
        "Ports",
        "-----",
        "",
        *views.rst_table(["port", "direction", "layer", "meaning"], ports),
        "",
        "Operation",
        "---------",
        "",
        "Hold R1 and R2 low between races. Both G nodes then sit high and both Q low. The first input to "
        "rise pulls its own G low, which holds the other side's G high through its GX input, so the later "
        "input finds the latch decided. Each side's metastability filter raises Q only once its G lies a "
        "PMOS threshold below the other side's, so neither Q rises while the latch hangs near mid-rail. "
        "Bring both inputs low again to release the latch.",
        "",
        "Each side's G drives the other side's GX on a vertical Metal2 wire through both rows, at "
        f"x = {x_a:.2f} um and x = {x_b:.2f} um. The two wires, the two racing inputs and the two outputs "
        "are exact images of each other under the turn about the pair's centre, so neither side is "
        "favoured by its wiring.",
        "",
        "Size",
        "----",
        "",
        f"The pair is {PAIR_WIDTH:.2f} um wide ({round(PAIR_WIDTH / template.SITE_WIDTH)} sites) and "
        f"{PAIR_HEIGHT:.2f} um tall, two rows, {PAIR_WIDTH * PAIR_HEIGHT:.2f} um2 in all.",
        "",
        "Pins",
        "----",
        "",
        f"Every signal port is a square pad on Metal4, {writers.PAD:.2f} um on a side, and VDD and VSS are "
        "the Metal1 rails across the whole pair, which the platform's Metal1 followpins meet. Reach a pad "
        "on Metal4 or through a Via4 from Metal5. At any site, on any row and in any flip, at least "
        f"{writers.LEAST_TRACKS} Metal4 tracks and {writers.LEAST_TRACKS} Metal5 tracks cross every pad, both "
        "on the platform's make_tracks and on the kit tech LEF's. The table gives the centre of each pad.",
        "",
        *views.rst_table(["port", "x (um)", "y (um)", "joined to"], pads),
        "",
        "The abstract gives only the pads and the rails as pins. On Metal1, Metal2 and Metal3 one "
        "obstruction covers all the pair's metal, so a router reaches no inner net. Route across the pair "
        "on Metal4 between the pads and on Metal5.",
        "",
        *(measured or ["Resolution", "----------", "", "No committed run has measured the pair."]),
        "",
        *writers.block_sections(rows=2),
        "",
    ]
    path.write_text("\n".join(lines))


def relay_arb_pins() -> dict[str, list[kdb.DBox]]:
    """Return relay_arb's own pin shapes, from the GDS that its generator writes."""
    layout = kdb.Layout()
    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / f"{relay_arb.NAME}.gds"
        relay_arb.layout().write_gds(gds)
        return cell_pins(layout, read_cell(layout, gds, relay_arb.NAME))


def arbiter(out: Path, measured: list[str] | None = None) -> dict[str, Path]:
    """Write the layout, schematic, abstract and datasheet of the arbiter pair to out/relay_arb_pair/,
    with the datasheet sections of the runs that measured it."""
    paths = views.output_paths(out, ARBITER_PAIR, ARBITER_OUTPUTS)

    # Draw the layout, then write the schematic from the circuit and the abstract and datasheet from the layout
    draw_arbiter(paths["gds"])
    write_arbiter_cdl(paths["cdl"])
    write_arbiter_lef(paths["gds"], paths["lef"])
    write_arbiter_datasheet(paths["rst"], writers.port_layers(paths["gds"], ARBITER_PAIR, arbiter_ports()), measured)

    # Refuse a step that left any view out or empty
    missing = [str(path) for path in paths.values() if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise RuntimeError(f"{ARBITER_PAIR}: wrote no {', '.join(missing)}")
    return paths
