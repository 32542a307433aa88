"""Row cell drawing on the slice template."""

from pathlib import Path

import klayout.db as kdb
from c4m.pdk import ihpsg13g2 as kit
from pdkmaster.design import factory as pdk_factory
from pdkmaster.design import library as pdk_library
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import geometry as geo

from relay import template
from relay.views import Circuit, Device

PRIMITIVES = kit.tech.primitives
MOSFETS = {"nmos": PRIMITIVES["sg13g2_lv_nmos"], "pmos": PRIMITIVES["sg13g2_lv_pmos"]}
LAYERS = {name: PRIMITIVES[name] for name in (
    "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
    "pSD", "NWell", "prBoundary")}
PINS = {"Metal1": PRIMITIVES["Metal1.pin"], "Metal2": PRIMITIVES["Metal2.pin"]}

# Contact and via sizes with their enclosures (rules Cnt.a, Cnt.c, Cnt.d, M1.c1, V1.a, V1.c1, M2.c1)
CONTACT = 0.16
CONTACT_ENCLOSURE = 0.07
CONTACT_METAL = 0.05
VIA = 0.19
VIA_METAL = 0.05
VIA_METAL_SIDE = 0.01

# GDS layers: the kit's map, with the boundary moved to 189/4
GDS_LAYERS = dict(kit.gds_layers)
GDS_LAYERS["prBoundary"] = template.BOUNDARY_LAYER


def snap(value: float) -> float:
    return round(round(value / template.GRID) * template.GRID, 4)


class Canvas:
    """One row cell: the circuit's devices drawn by PDKMaster on the template."""

    def __init__(self, circuit: Circuit, width: float):
        if not template.on_site_grid(width):
            raise ValueError(f"{circuit.name}: width {width} um is not a whole number of sites")
        self.circuit = circuit
        self.width = width
        library = pdk_library.Library(name="relay", tech=kit.tech)
        factory = pdk_factory.CellFactory(lib=library, cktfab=kit.cktfab, layoutfab=kit.layoutfab)
        self.cell = factory.new_cell(name=circuit.name)
        self.pdk_circuit = self.cell.new_circuit()
        self.instances = {
            device.name: self.pdk_circuit.instantiate(
                MOSFETS[device.kind], name=device.name, w=device.width, l=device.length)
            for device in circuit.devices
        }
        self.nets = {}
        for net in circuit.nets:
            ports = []
            for device in circuit.devices:
                instance = self.instances[device.name]
                for terminal, name in (("sourcedrain1", device.source), ("gate", device.gate),
                                       ("sourcedrain2", device.drain), ("bulk", device.bulk)):
                    if name == net:
                        ports.append(instance.ports[terminal])
            self.nets[net] = self.pdk_circuit.new_net(
                name=net, external=net in circuit.port_names, childports=ports)
        self.layouter = self.cell.new_circuitlayouter()
        self.labels: list[tuple[str, str, float, float]] = []

    # Primitive shapes

    def rect(self, layer: str, net: str | None, left: float, bottom: float, right: float, top: float):
        shape = geo.Rect(left=snap(left), bottom=snap(bottom), right=snap(right), top=snap(top))
        self.layouter.layout.add_shape(
            layer=LAYERS[layer], net=None if net is None else self.nets[net], shape=shape)

    def box(self, layer: str, net: str | None, x: float, y: float, width: float, height: float):
        self.rect(layer, net, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def transistor(self, name: str, x: float) -> Device:
        """Place a device with its gate centred at x, in its row."""
        device = self.circuit.device(name)
        if device.kind == "nmos":
            y = template.NMOS_TOP - device.width / 2
        else:
            y = template.PMOS_BOTTOM + device.width / 2
        self.layouter.place(self.instances[name], x=snap(x), y=snap(y))
        return device

    def diffusion(self, kind: str, width: float, left: float, right: float):
        """Draw Activ of one row between two x positions, for shared source and drain."""
        if kind == "nmos":
            top, bottom = template.NMOS_TOP, template.NMOS_TOP - width
        else:
            bottom, top = template.PMOS_BOTTOM, template.PMOS_BOTTOM + width
        self.rect("Activ", None, left, bottom, right, top)

    def diffusion_contact(self, net: str, kind: str, width: float, x: float) -> tuple[float, float]:
        """Contact a diffusion of one row at x and return the Metal1 pad's bottom and top."""
        if kind == "nmos":
            y = template.NMOS_TOP - width / 2
        else:
            y = template.PMOS_BOTTOM + width / 2
        self.box("Cont", net, x, y, CONTACT, CONTACT)
        self.box("Metal1", net, x, y, CONTACT + 2 * CONTACT_METAL, CONTACT)
        return y - CONTACT / 2, y + CONTACT / 2

    def poly_contact(self, net: str, x: float, y: float):
        """Contact a poly pad at (x, y)."""
        pad = CONTACT + 2 * CONTACT_ENCLOSURE
        self.box("GatPoly", net, x, y, pad, pad)
        self.box("Cont", net, x, y, CONTACT, CONTACT)
        self.box("Metal1", net, x, y, CONTACT + 2 * CONTACT_METAL, CONTACT + 2 * CONTACT_METAL)

    def via1(self, net: str, x: float, y: float):
        """Connect Metal1 to Metal2 at (x, y); Metal2 is the vertical track around it."""
        self.box("Via1", net, x, y, VIA, VIA)
        self.box("Metal1", net, x, y, VIA + 2 * VIA_METAL, VIA + 2 * VIA_METAL_SIDE)
        self.box("Metal2", net, x, y, template.TRACK_WIDTH, VIA + 2 * VIA_METAL)

    def pin(self, net: str, metal: str, left: float, bottom: float, right: float, top: float):
        """Draw a pin: metal, pin shape and label."""
        self.rect(metal, net, left, bottom, right, top)
        shape = geo.Rect(left=snap(left), bottom=snap(bottom), right=snap(right), top=snap(top))
        self.layouter.layout.add_shape(layer=PINS[metal], net=self.nets[net], shape=shape)
        self.labels.append((net, metal, snap((left + right) / 2), snap((bottom + top) / 2)))

    # Template frame

    def frame(self):
        """Draw rails, wells, implant bands and boundary."""
        width, height, half = self.width, template.ROW_HEIGHT, template.RAIL_WIDTH / 2
        self.pin("VSS", "Metal1", 0, -half, width, half)
        self.pin("VDD", "Metal1", 0, height - half, width, height + half)
        self.rect("NWell", None, -template.NWELL_OVERHANG, template.NWELL_BOTTOM,
                  width + template.NWELL_OVERHANG, template.NWELL_TOP)
        self.rect("pSD", None, -template.PSD_OVERHANG, template.PSD_PMOS_BOTTOM,
                  width + template.PSD_OVERHANG, template.PSD_PMOS_TOP)
        self.rect("pSD", None, -template.PSD_OVERHANG, template.PSD_TIE_BOTTOM,
                  width + template.PSD_OVERHANG, template.PSD_TIE_TOP)
        self.rect("prBoundary", None, 0, 0, width, height)

    # Output

    def write_gds(self, path: Path) -> None:
        """Export the cell through PDKMaster and add the pin labels."""
        layout = export2db(self.cell, gds_layers=GDS_LAYERS, merge=True)
        cell = layout.cell(self.circuit.name)
        for net, metal, x, y in self.labels:
            number = GDS_LAYERS[metal][0]
            label_layer = layout.layer(number, 25)
            cell.shapes(label_layer).insert(kdb.DText(net, kdb.DTrans(x, y)))
        for other in [c for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
            raise ValueError(f"{self.circuit.name}: unexpected subcell {other.name}")
        options = kdb.SaveLayoutOptions()
        options.write_context_info = False
        options.gds2_write_timestamps = False
        layout.write(str(path), options)


# Strip cells: devices in columns, Metal1 stubs up and down, Metal2 tracks across

# Centre to centre of a gate and its contacted terminal, so that a Via1 pad on one
# column keeps Metal1 spacing from a stub on the next (rule M1.b)
COLUMN_PITCH = 0.37
# Terminal to terminal across a diffusion break (rule Act.b)
BREAK_PITCH = 0.52
EDGE_MARGIN = 0.30
STUB = 0.16
GATE_LOWER = 1.40
GATE_MIDDLE = 1.80
GATE_UPPER = 2.20
POLY_PAD = CONTACT + 2 * CONTACT_ENCLOSURE
# A stub 0.16 um wide holds 0.09 um2 (rule M1.d) from this length on, with margin
MIN_STUB_LENGTH = 0.62


def column_positions(layout: str, lengths: dict[int, float] | None = None) -> list[float]:
    """Return the x of each column in a row description such as 'tgt|tgtgt'.

    Each letter is a column, t a terminal and g a gate; | is a diffusion break.
    lengths gives the gate length of a long gate column by its index, which moves
    the columns either side of it out by half the extra length.
    """
    lengths = lengths or {}
    positions, x, previous, index = [], EDGE_MARGIN, None, 0
    for mark in layout:
        if mark == "|":
            previous = "|"
            continue
        if previous is not None:
            x += BREAK_PITCH if previous == "|" else COLUMN_PITCH
            x += (lengths.get(index - 1, template.GATE_LENGTH) - template.GATE_LENGTH) / 2
            x += (lengths.get(index, template.GATE_LENGTH) - template.GATE_LENGTH) / 2
        positions.append(round(x, 3))
        previous = mark
        index += 1
    return positions


class Strip:
    """Draw a strip cell's columns on a canvas."""

    def __init__(self, canvas: Canvas, columns: str, lengths: dict[int, float] | None = None):
        self.canvas = canvas
        self.xs = column_positions(columns, lengths)
        needed = self.xs[-1] + EDGE_MARGIN
        if needed > canvas.width + 1e-9:
            raise ValueError(f"{canvas.circuit.name}: columns need {needed:.2f} um, "
                             f"more than the cell's {canvas.width:.2f} um")

    def row_y(self, kind: str, height: float) -> float:
        if kind == "nmos":
            return template.NMOS_TOP - height / 2
        return template.PMOS_BOTTOM + height / 2

    def terminal(self, column: int, kind: str, net: str, height: float) -> tuple[float, float]:
        """Draw a contacted terminal and return its Metal1 pad's bottom and top."""
        x, y = self.xs[column], self.row_y(kind, height)
        self.canvas.box("Activ", None, x, y, 2 * (CONTACT / 2 + CONTACT_ENCLOSURE), height)
        self.canvas.box("Cont", net, x, y, CONTACT, CONTACT)
        pad = CONTACT + 2 * CONTACT_METAL
        self.canvas.box("Metal1", net, x, y, STUB, pad)
        if net == "VSS":
            self.canvas.rect("Metal1", net, x - STUB / 2, 0, x + STUB / 2, y)
        elif net == "VDD":
            self.canvas.rect("Metal1", net, x - STUB / 2, y, x + STUB / 2, template.ROW_HEIGHT)
        return y - pad / 2, y + pad / 2

    def bridge(self, kind: str, first: int, last: int, height: float):
        """Draw Activ between two columns of one row, for a shared strip."""
        y = self.row_y(kind, height)
        self.canvas.rect("Activ", None, self.xs[first], y - height / 2, self.xs[last], y + height / 2)

    def gate_contact(self, column: int, net: str, y: float, dx: float = 0.0):
        """Contact a gate's poly at height y; the Metal1 pad is a stub's width."""
        x = self.xs[column] + dx
        self.canvas.box("GatPoly", net, x, y, POLY_PAD, POLY_PAD)
        self.canvas.box("Cont", net, x, y, CONTACT, CONTACT)
        self.canvas.box("Metal1", net, x, y, STUB, CONTACT + 2 * CONTACT_METAL)

    def joint(self, column: int, kind: str, height: float):
        """Draw the uncontacted diffusion between two gates in series."""
        x, y = self.xs[column], self.row_y(kind, height)
        self.canvas.box("Activ", None, x, y, 2 * (CONTACT / 2 + CONTACT_ENCLOSURE), height)

    def poly(self, net: str, column: int, bottom: float, top: float, length: float = template.GATE_LENGTH):
        x = self.xs[column]
        half = length / 2
        self.canvas.rect("GatPoly", net, x - half, bottom, x + half, top)

    def poly_bar(self, net: str, first: int, last: int, y: float):
        half = template.GATE_LENGTH / 2
        self.canvas.rect("GatPoly", net, self.xs[first] - half, y - half, self.xs[last] + half, y + half)

    def stub(self, net: str, column: int, start: float, end: float):
        x = self.xs[column]
        bottom, top = sorted((start, end))
        self.canvas.rect("Metal1", net, x - STUB / 2, bottom, x + STUB / 2, top)

    @staticmethod
    def reach(anchor: float, track: float) -> float:
        """Return where a stub from anchor to a track must end to meet rule M1.d.

        A short stub is carried on past the track, away from its anchor, so that the
        island of contact pad, stub and via pad holds at least 0.09 um2.
        """
        span = MIN_STUB_LENGTH - (CONTACT + 2 * CONTACT_METAL) / 2
        if track >= anchor:
            return max(track, anchor + span)
        return min(track, anchor - span)

    def track(self, net: str, y: float, columns: list[int], pin: bool = False):
        """Run a Metal2 track at height y over the columns, with a Via1 down at each."""
        xs = [self.xs[column] for column in columns]
        half = template.TRACK_WIDTH / 2
        left, right = min(xs) - (VIA / 2 + VIA_METAL), max(xs) + (VIA / 2 + VIA_METAL)
        if pin:
            self.canvas.pin(net, "Metal2", left, y - half, right, y + half)
        else:
            self.canvas.rect("Metal2", net, left, y - half, right, y + half)
        for x in xs:
            self.canvas.box("Via1", net, x, y, VIA, VIA)
            self.canvas.box("Metal1", net, x, y, VIA + 2 * VIA_METAL_SIDE, VIA + 2 * VIA_METAL)
