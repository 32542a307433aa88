"""Cell views: circuit, CDL, LEF, Verilog and datasheet."""

import math
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from relay import template

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
SUPPLIES = ("VDD", "VSS")
PIN_CODES = {"input": "I", "output": "O", "inout": "B"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float = template.GATE_LENGTH

    @property
    def bulk(self) -> str:
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def model(self) -> str:
        return MODELS[self.kind]


@dataclass(frozen=True)
class Port:
    name: str
    direction: str


@dataclass
class Circuit:
    name: str
    ports: list[Port]
    devices: list[Device] = field(default_factory=list)
    function: dict[str, str] = field(default_factory=dict)

    @property
    def port_names(self) -> list[str]:
        return [port.name for port in self.ports]

    @property
    def nets(self) -> list[str]:
        names = list(self.port_names)
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net not in names:
                    names.append(net)
        return names

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")


def micron(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def write_cdl(circuit: Circuit, path: Path, generator: str) -> None:
    """Write the schematic of a circuit as CDL."""
    lines = [
        f"* {circuit.name}: schematic written by {generator} from the circuit, not from the layout",
        f".SUBCKT {circuit.name} {' '.join(circuit.port_names)}",
        "*.PININFO " + " ".join(f"{port.name}:{PIN_CODES[port.direction]}" for port in circuit.ports),
    ]
    for device in circuit.devices:
        lines.append(
            f"M{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{device.model} w={micron(device.width)} l={micron(device.length)} ng=1 m=1")
    lines.append(".ENDS")
    path.write_text("\n".join(lines) + "\n")


def output_paths(out: Path, name: str, kinds: tuple[str, ...]) -> dict[str, Path]:
    """Make out/NAME/, clear the views of the given kinds there, and return their paths."""
    folder = out / name
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise OSError(f"can't make the output folder {folder}: {error.strerror}") from None
    paths = {kind: folder / f"{name}.{kind}" for kind in kinds}
    for path in paths.values():
        path.unlink(missing_ok=True)
    return paths


def hierarchical_cdl(name: str, generator: str, source: str, circuits: list[Circuit], ports: list[Port]) -> list[str]:
    """Return the head of an array cell's CDL: a header, the subcircuits of its row cells, so that
    the file stands alone, and the array's own .SUBCKT and .PININFO lines."""
    with tempfile.TemporaryDirectory() as folder:
        parts = []
        for circuit in circuits:
            part = Path(folder) / f"{circuit.name}.cdl"
            write_cdl(circuit, part, f"{generator} (relay/cells/{circuit.name}.py)")
            parts.append(part.read_text())
    names = [circuit.name for circuit in circuits]
    listed = " and ".join(names) if len(names) == 2 else ", ".join(names)
    return [
        f"* {name}: schematic written by {generator} ({source}) from the circuits of {listed}, not from the layout",
        *"".join(parts).splitlines(),
        f".SUBCKT {name} {' '.join(port.name for port in ports)}",
        "*.PININFO " + " ".join(f"{port.name}:{PIN_CODES[port.direction]}" for port in ports),
    ]


def write_verilog(circuit: Circuit, path: Path, generator: str,
                  delays: dict[tuple[str, str], tuple[float | None, float | None]] | None = None,
                  sequential: dict | None = None) -> None:
    """Write a functional Verilog model, with path delays in ns where the Liberty gives them.

    A flip-flop (sequential names its clock, data, state and outputs) stores its data on the
    clock's rising edge, and its outputs follow the state or its complement.
    """
    signals = [port for port in circuit.ports if port.name not in SUPPLIES]
    lines = [
        f"// {circuit.name}: functional model written by {generator}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {circuit.name} ({', '.join(port.name for port in signals)});",
    ]
    for port in signals:
        keyword = {"input": "input", "output": "output", "inout": "inout"}[port.direction]
        lines.append(f"  {keyword} {port.name};")
    if sequential:
        state, inverted = sequential["state"]
        lines += [f"  reg {state};", f"  always @(posedge {sequential['clock']}) {state} <= {sequential['data']};"]
        for output, held in sequential["outputs"].items():
            lines.append(f"  assign {output} = {state if held == state else '~' + state};")
    else:
        for output, expression in circuit.function.items():
            lines.append(f"  assign {output} = {expression};")
    if delays:
        lines.append("  specify")
        for (related, pin), (rise, fall) in sorted(delays.items()):
            # Give an arc that moves its output one way only that edge's delay in both places
            rise, fall = (rise if rise is not None else fall), (fall if fall is not None else rise)
            # Leave out the data path's polarity (+: or -:), which Yosys's parser refuses
            if sequential and related == sequential["clock"]:
                path_text = f"posedge {related} => ({pin} : {sequential['data']})"
            else:
                path_text = f"{related} => {pin}"
            lines.append(f"    ({path_text}) = ({rise:.4f}, {fall:.4f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    path.write_text("\n".join(lines) + "\n")


def cdl_ports(path: Path, cell: str) -> list[str]:
    """Read the port list of one subcircuit from a CDL file."""
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{path}: no subcircuit {cell}")


def verilog_ports(path: Path, cell: str) -> list[str]:
    """Read the port list of one module from a Verilog file."""
    text = path.read_text()
    start = text.find(f"module {cell} (")
    if start < 0:
        raise ValueError(f"{path}: no module {cell}")
    inside = text[text.index("(", start) + 1:text.index(")", start)]
    return [name.strip() for name in inside.split(",") if name.strip()]


def lef_ports(path: Path, cell: str) -> list[str]:
    """Read the pin names of one macro from a LEF file."""
    names, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            return names
        elif inside and words[:1] == ["PIN"]:
            names.append(words[1])
    raise ValueError(f"{path}: no macro {cell}")


def lef_pin_rects(path: Path, cell: str, pin: str) -> list[tuple[float, float, float, float]]:
    """Read the rectangles of one pin of one macro from a LEF file."""
    rects, inside_macro, inside_pin = [], False, False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside_macro = True
        elif inside_macro and words[:2] == ["END", cell]:
            break
        elif inside_macro and words[:2] == ["PIN", pin]:
            inside_pin = True
        elif inside_pin and words[:2] == ["END", pin]:
            inside_pin = False
        elif inside_pin and words[:1] == ["RECT"]:
            rects.append(tuple(float(value) for value in words[1:5]))
    if not rects:
        raise ValueError(f"{path}: no rectangles for pin {pin} of {cell}")
    return rects


# LEF abstract

LEF_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0)}
PIN_DATATYPE = 2
LABEL_DATATYPE = 25


def _rects(region: kdb.Region, dbu: float) -> list[tuple[float, float, float, float]]:
    boxes = []
    for piece in region.merged().decompose_trapezoids_to_region().each():
        if not piece.is_box():
            raise ValueError(f"metal shape {piece} is not Manhattan")
        box = piece.bbox()
        boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(boxes)


def _number(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


# Layers that carry a net from diffusion and poly up to the pins
CONNECTED_LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
                    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0)}


def antenna_areas(gds: Path, name: str) -> dict[str, tuple[float, float]]:
    """Return {labelled net: (gate area, diffusion area)} in um2, traced through the layout.

    The gate area is poly over Activ on the net's poly, and the diffusion area is Activ
    outside poly that a contact joins to the net, as the LEF's ANTENNAGATEAREA and
    ANTENNADIFFAREA count them.
    """
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {name}")
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {key: extractor.make_layer(layout.layer(*number), key) for key, number in CONNECTED_LAYERS.items()}
    labels = {metal: extractor.make_text_layer(layout.layer(number, LABEL_DATATYPE), f"{metal}.label")
              for metal, (number, _) in LEF_LAYERS.items()}
    gate = layers["Activ"] & layers["GatPoly"]
    diffusion = layers["Activ"] - layers["GatPoly"]
    extractor.register(gate, "gate")
    extractor.register(diffusion, "diffusion")

    # Join the layers from the gates and diffusions up to the labelled metal
    for layer in (gate, diffusion, layers["GatPoly"], *(layers[metal] for metal in LEF_LAYERS)):
        extractor.connect(layer)
    for lower, upper in ((gate, layers["GatPoly"]), (layers["GatPoly"], layers["Cont"]),
                         (diffusion, layers["Cont"]), (layers["Cont"], layers["Metal1"]),
                         (layers["Metal1"], layers["Via1"]), (layers["Via1"], layers["Metal2"]),
                         (layers["Metal2"], layers["Via2"]), (layers["Via2"], layers["Metal3"]),
                         (layers["Metal3"], layers["Via3"]), (layers["Via3"], layers["Metal4"]),
                         *((layers[metal], labels[metal]) for metal in LEF_LAYERS)):
        extractor.connect(lower, upper)
    extractor.extract_netlist()

    areas = {}
    square = layout.dbu ** 2
    for net in extractor.netlist().circuit_by_name(name).each_net():
        if net.name:
            areas[net.name] = (extractor.shapes_of_net(net, gate, True).area() * square,
                               extractor.shapes_of_net(net, diffusion, True).area() * square)
    return areas


def drawn_pins(layout: kdb.Layout, cell: kdb.Cell, gds: Path,
               as_labelled: bool = False) -> tuple[dict[str, dict[str, kdb.Region]], dict[str, kdb.Region]]:
    """Group the pin shapes by the label that sits on them.

    A pin takes all the metal of its layer that touches its pin shape, so that a router may
    reach it anywhere on its net, or with as_labelled its pin shapes alone, which must lie on
    drawn metal. Return the pins by name and layer, and all the metal they cover.
    """
    pins: dict[str, dict[str, kdb.Region]] = {}
    covered: dict[str, kdb.Region] = {}
    for metal, (number, datatype) in LEF_LAYERS.items():
        pin_shapes = kdb.Region(cell.begin_shapes_rec(layout.layer(number, PIN_DATATYPE))).merged()
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        covered[metal] = kdb.Region()
        labels = kdb.Texts(cell.begin_shapes_rec(layout.layer(number, LABEL_DATATYPE)))
        for polygon in pin_shapes.each():
            piece = kdb.Region(polygon)
            names = {text.string for text in labels.each() if piece.interacting(kdb.Texts([text])).count()}
            if len(names) != 1:
                raise ValueError(f"{gds}: a {metal} pin shape carries labels {sorted(names) or 'none'}")
            name = names.pop()
            if as_labelled and not (piece - drawn).is_empty():
                raise ValueError(f"{gds}: {name}'s {metal} pin shape lies off the drawn metal")
            joined = piece if as_labelled else drawn.interacting(piece) + piece
            pins.setdefault(name, {}).setdefault(metal, kdb.Region())
            pins[name][metal] += joined
            covered[metal] += joined
    return pins, covered


def pin_layers(gds: Path, circuit: Circuit) -> dict[str, str]:
    """Return each port's drawn pin layers, as the datasheet lists them."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(circuit.name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {circuit.name}")
    pins, _ = drawn_pins(layout, cell, gds)
    missing = [port.name for port in circuit.ports if port.name not in pins]
    if missing:
        raise ValueError(f"{gds}: ports without a pin shape: {', '.join(missing)}")
    return {name: ", ".join(metal for metal in LEF_LAYERS if metal in layers) for name, layers in pins.items()}


def write_lef(gds: Path, circuit: Circuit, path: Path, generator: str, lef_class: str = "CORE",
              as_labelled: bool = False) -> None:
    """Write the LEF abstract of a cell from its layout's pins, metal and devices.

    With as_labelled, each pin holds its drawn pin shapes alone and all other metal, its own
    net's included, lies under obstruction, so that a router meets the pin only where it was drawn.
    """
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(circuit.name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {circuit.name}")
    dbu = layout.dbu
    boundary = kdb.Region(cell.begin_shapes_rec(layout.layer(*template.BOUNDARY_LAYER)))
    if boundary.is_empty():
        raise ValueError(f"{gds}: {circuit.name} has no boundary on {template.BOUNDARY_LAYER}")
    width = boundary.bbox().width() * dbu
    height = boundary.bbox().height() * dbu
    pins, covered = drawn_pins(layout, cell, gds, as_labelled)
    antennas = antenna_areas(gds, circuit.name)

    missing = [port.name for port in circuit.ports if port.name not in pins]
    if missing:
        raise ValueError(f"{gds}: ports without a pin shape: {', '.join(missing)}")

    lines = [
        f"# {circuit.name}: abstract written by {generator} from the layout",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {circuit.name}",
        f"  CLASS {lef_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {circuit.name} 0 0 ;",
        f"  SIZE {_number(width)} BY {_number(height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for metal in LEF_LAYERS:
        owners = [name for name in pins if metal in pins[name]]
        for first, second in ((a, b) for index, a in enumerate(owners) for b in owners[index + 1:]):
            if not (pins[first][metal] & pins[second][metal]).is_empty():
                raise ValueError(f"{gds}: pins {first} and {second} share {metal}")
    for port in circuit.ports:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction.upper()} ;"]
        if port.name == "VDD":
            lines += ["    USE POWER ;", "    SHAPE ABUTMENT ;"]
        elif port.name == "VSS":
            lines += ["    USE GROUND ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
            gate, diffusion = antennas.get(port.name, (0.0, 0.0))
            top = [metal for metal in LEF_LAYERS if metal in pins[port.name]][-1]
            if gate > 0:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER {top} ;"]
            if diffusion > 0:
                lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} LAYER {top} ;")
        lines.append("    PORT")
        for metal, region in pins[port.name].items():
            lines.append(f"      LAYER {metal} ;")
            for left, bottom, right, top in _rects(region, dbu):
                lines.append(f"        RECT {_number(left)} {_number(bottom)} {_number(right)} {_number(top)} ;")
        lines += ["    END", f"  END {port.name}"]

    # Cover every other piece of metal with an obstruction. Labelled pins take the box around
    # each layer's other metal, less the pins: a router then leaves the gaps between inner nets
    # alone, and OpenROAD's pin access checks a few boxes where it took seconds a pin over
    # thousands of shapes
    obstruction = []
    for metal, (number, datatype) in LEF_LAYERS.items():
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        rest = drawn - covered[metal]
        if as_labelled and not rest.is_empty():
            rest = kdb.Region(rest.bbox()) - covered[metal]
        if not rest.is_empty():
            obstruction.append(f"    LAYER {metal} ;")
            for left, bottom, right, top in _rects(rest, dbu):
                obstruction.append(f"      RECT {_number(left)} {_number(bottom)} {_number(right)} {_number(top)} ;")
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines += [f"END {circuit.name}", "", "END LIBRARY"]
    path.write_text("\n".join(lines) + "\n")


# Datasheet

def rst_table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def state_table(module, circuit: Circuit) -> list[str]:
    """Tabulate a flip-flop's outputs after each clock edge, and while the clock rests."""
    sequential = module.SEQUENTIAL
    clock, data = sequential["clock"], sequential["data"]
    outputs = list(sequential["outputs"])
    rows = []
    for level in (0, 1):
        result = module.behaviour(**{data: level})
        rows.append(["rise", str(level)] + [str(result[name]) for name in outputs])
    rows.append(["0, 1 or fall", "any"] + ["held"] * len(outputs))
    return rst_table([clock, data] + outputs, rows)


def function_table(module, circuit: Circuit) -> list[str]:
    """Tabulate a cell's behaviour over every input vector."""
    if hasattr(module, "SEQUENTIAL"):
        return state_table(module, circuit)
    inputs = [port.name for port in circuit.ports if port.direction == "input"]
    outputs = list(circuit.function)
    rows = []
    for index in range(2 ** len(inputs)):
        vector = {name: (index >> (len(inputs) - 1 - bit)) & 1 for bit, name in enumerate(inputs)}
        result = module.behaviour(**vector)
        rows.append([str(vector[name]) for name in inputs] + [str(result[name]) for name in outputs])
    return rst_table(inputs + outputs, rows)


def figures_section(figures: dict[str, dict], source: str) -> list[str]:
    """Tabulate delays, input capacitance and leakage from the committed Liberty of each corner."""
    corners = list(figures)
    first = figures[corners[0]]
    lines = ["", "Characterised figures", "---------------------", "",
             f"These figures come from {source}. Delays are taken at an input slew of "
             f"{first['slew'] * 1000:.1f} ps and a load of {first['load'] * 1000:.1f} fF.", ""]
    if first["delays"]:
        rows = []
        for (related, pin) in sorted(first["delays"]):
            row = [f"{related} to {pin}"]
            for corner in corners:
                row += ["-" if edge is None else f"{edge * 1000:.1f}"
                        for edge in figures[corner]["delays"][(related, pin)]]
            rows.append(row)
        header = ["arc"] + [f"{corner} {edge} (ps)" for corner in corners for edge in ("rise", "fall")]
        lines += rst_table(header, rows) + [""]
    if first["inputs"]:
        rows = [[pin] + [f"{figures[corner]['inputs'][pin] * 1000:.2f}" for corner in corners]
                for pin in first["inputs"]]
        lines += rst_table(["input"] + [f"{corner} capacitance (fF)" for corner in corners], rows) + [""]
    rows = [[corner, f"{figures[corner]['leakage']:.4g}"] for corner in corners]
    lines += rst_table(["corner", "mean leakage (pW)"], rows)
    constraints = first.get("constraints", {})
    if constraints:
        rows = []
        for key in sorted(constraints):
            pin, related, kind, edge = key
            _, pin_slew, related_slew = constraints[key]
            rows.append([f"{pin} to {related}", kind, edge, f"{pin_slew * 1000:.1f} / {related_slew * 1000:.1f}"]
                        + [f"{figures[corner]['constraints'][key][0] * 1000:.1f}" for corner in corners])
        lines += ["", "A negative setup lets the pin move that long after the related edge, and a negative "
                  "hold lets it move that long before.", ""]
        lines += rst_table(["constraint", "type", "pin edge", "slews (ps)"] + [f"{corner} (ps)" for corner in corners],
                           rows)
    return lines


# Vertical Metal2 routing tracks over a row cell: the platform's make_tracks and the kit tech LEF's
METAL2_TRACKS = {"platform": 0.42, "kit tech LEF": 0.48}
METAL2_WIRE = 0.20
METAL2_SPACE = 0.21


def metal2_crossings(gds: Path, name: str, pitch: float, offset: float) -> tuple[int, int]:
    """Count the vertical Metal2 tracks strictly inside a cell, and those that cross it at the
    rule's spacing from all its Metal2, for tracks at offset + k pitch in the cell's own x."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {name}")
    dbu = layout.dbu
    metal = kdb.Region(cell.begin_shapes_rec(layout.layer(*LEF_LAYERS["Metal2"]))).merged()
    boundary = kdb.Region(cell.begin_shapes_rec(layout.layer(*template.BOUNDARY_LAYER))).bbox()
    width, height = boundary.width() * dbu, boundary.height() * dbu
    tracks = free = 0
    x = offset % pitch or pitch
    while x < width - 1e-9:
        tracks += 1
        half = METAL2_WIRE / 2 + METAL2_SPACE
        keepout = kdb.Region(kdb.DBox(x - half, 0, x + half, height).to_itype(dbu))
        if (keepout & metal).is_empty():
            free += 1
        x += pitch
    return tracks, free


def routing_note(gds: Path, name: str) -> list[str]:
    """Say how many vertical Metal2 wires can cross a cell that has Metal2 of its own."""
    layout = kdb.Layout()
    layout.read(str(gds))
    if kdb.Region(layout.cell(name).begin_shapes_rec(layout.layer(*LEF_LAYERS["Metal2"]))).is_empty():
        return []
    parts = []
    for tracks_name, pitch in METAL2_TRACKS.items():
        # Place the cell on every site of one track period, since the tracks start at the die's origin
        counts = []
        hundredths = round(pitch * 100)
        for site in range(hundredths // math.gcd(hundredths, round(template.SITE_WIDTH * 100))):
            origin = site * template.SITE_WIDTH
            counts.append(metal2_crossings(gds, name, pitch, -origin))
        tracks = sorted({count[0] for count in counts})
        free = sorted({count[1] for count in counts})
        span = lambda values: f"{values[0]}" if len(values) == 1 else f"{values[0]} to {values[-1]}"
        parts.append(f"{span(free)} of the {span(tracks)} vertical Metal2 tracks at the {tracks_name}'s "
                     f"{pitch:.2f} um pitch")
    return [f"Its Metal2 blocks vertical Metal2. Over any site, {parts[0]} and {parts[1]} cross the cell at "
            "0.21 um from all its Metal2 (rule M2.b), so route a block's wires across it on Metal4."]


def placement_notes(module, circuit: Circuit) -> list[str]:
    """Say where a cell may go: its taps, and whether synthesis may pick it."""
    if not circuit.devices:
        return [f"The cell ties NWell to VDD and the substrate to VSS. Place one within "
                f"{template.LATCHUP_DISTANCE:.0f} um of every P+ Activ in NWell of the row cells beside it "
                "(rule LU.a); OpenROAD's tapcell does so at the distance that the routed block uses."]
    notes = [f"The cell has no well or substrate ties of its own. Place a relay_tap within "
             f"{template.LATCHUP_DISTANCE:.0f} um of it in its row (rule LU.a), as the tiler does in every slice."]
    if getattr(module, "DONT_USE", False):
        notes += ["", "Only the tiler places the cell, and its Liberty marks it ``dont_use``, so that "
                  "synthesis never picks it for glue logic."]
    return notes


def driven_section(circuit: Circuit, rows: list[dict] | None) -> list[str]:
    """Tabulate the error of each arc whose input is a pass-gate terminal, behind a kit inverter;
    rows is None for a cell with no Liberty yet."""
    from relay.characterise.driven import pass_inputs

    lines = ["", "Behind a real driver", "--------------------", ""]
    inputs = pass_inputs(circuit)
    if not inputs:
        return lines + ["No input reaches a pass gate's source or drain, so a driver sees the whole "
                        "load that the Liberty gives and the cell has no driven-path error."]
    if rows is None:
        return lines + [f"Inputs {', '.join(inputs)} reach a pass gate's source or drain. The cell has no "
                        "Liberty yet, so the error of its arcs behind a real driver is not measured."]
    if not rows:
        raise ValueError(f"{circuit.name}: inputs {', '.join(inputs)} reach pass gates, and the driven-path "
                         "table has no rows for them")
    errors = {}
    for row in rows:
        key = (row["related"], row["pin"], row["output_edge"], row["load_ff"])
        errors.setdefault(key, {})[row["corner"]] = row["error_pct"]
    corners = sorted({row["corner"] for row in rows}, key=lambda name: ("tt", "ss").index(name))
    table = [[f"{related} to {pin}", edge, f"{load:.1f}"] + [f"{errors[key][corner]:+.1f}" for corner in corners]
             for key in sorted(errors) for related, pin, edge, load in [key]]
    return lines + [
        f"Inputs {', '.join(inputs)} reach a pass gate's source or drain, so the gate that drives them also "
        "charges part of the output through the cell, which no Liberty table can show. The table gives "
        "the error of the Liberty path (a kit sg13g2_inv_1 then the cell) against ngspice, behind that "
        "inverter with a 96.6 ps input ramp. A negative error means that the Liberty is optimistic. The "
        "figures come from ``doc/driven_path.csv``, which ``make driven-path`` writes.",
        "",
        *rst_table(["arc", "output edge", "load (fF)"] + [f"{corner} error (%)" for corner in corners], table),
    ]


def write_datasheet(module, circuit: Circuit, path: Path, figures: dict[str, dict] | None = None,
                    source: str = "", layers: dict[str, str] | None = None,
                    driven: list[dict] | None = None, gds: Path | None = None) -> None:
    """Write a cell's datasheet in reStructuredText."""
    title = circuit.name
    width = module.WIDTH
    lines = [
        f".. Generated by relay slice {circuit.name} from relay/cells/{circuit.name}.py; edit the generator.",
        "",
        title,
        "=" * len(title),
        "",
        module.SUMMARY,
        "",
        "Ports",
        "-----",
        "",
        *rst_table(["port", "direction", "layer"],
                [[port.name, port.direction, (layers or {}).get(port.name, "not drawn")]
                 for port in circuit.ports]),
        "",
        "Function",
        "--------",
        "",
    ]
    if circuit.function:
        lines += rst_table(["output", "function"], [[name, expression] for name, expression in circuit.function.items()])
        lines += ["", *function_table(module, circuit)]
    else:
        lines.append("The cell has no logic.")
    lines += [
        "",
        "Size",
        "----",
        "",
        f"The cell is {width:.2f} um wide ({round(width / template.SITE_WIDTH)} sites) and "
        f"{template.ROW_HEIGHT:.2f} um tall, {width * template.ROW_HEIGHT:.2f} um2 in all.",
        "",
        *placement_notes(module, circuit),
        *[line for note in (routing_note(gds, circuit.name) if gds else []) for line in ("", note)],
        "",
        "Devices",
        "-------",
        "",
    ]
    if circuit.devices:
        lines += rst_table(["device", "model", "drain", "gate", "source", "W (um)", "L (um)"],
                        [[d.name, d.model, d.drain, d.gate, d.source, f"{d.width:.2f}", f"{d.length:.2f}"]
                         for d in circuit.devices])
    else:
        lines.append("The cell has no transistors.")
    lines += [
        "",
        "Layout",
        "------",
        "",
        f"Drawn with {module.LAYOUT_PATH} on the slice template. {getattr(module, 'LAYOUT_NOTE', '')}".rstrip(),
        "",
    ]
    if hasattr(module, "datasheet_sections"):
        lines += module.datasheet_sections() + [""]
    if figures:
        lines += figures_section(figures, source) + [""]
    if circuit.function and driven is not None:
        lines += driven_section(circuit, driven if figures else None) + [""]
    path.write_text("\n".join(lines))
