"""Drawing shared by the array cells."""

from pathlib import Path

import klayout.db as kdb

from relay import views

# Layers read and drawn by klayout.db
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
PIN_LAYERS = {"Metal1": (8, views.PIN_DATATYPE), "Metal2": (10, views.PIN_DATATYPE),
              "Metal3": (30, views.PIN_DATATYPE)}
LABEL_LAYERS = {"Metal1": (8, views.LABEL_DATATYPE), "Metal2": (10, views.LABEL_DATATYPE),
                "Metal3": (30, views.LABEL_DATATYPE)}

# Via1 and its Metal2 end enclosure, as the row cells draw them (rules V1.a, M2.c1). The sides'
# G and GX bars hold the Metal1 enclosure themselves
VIA = 0.19
VIA_METAL = 0.05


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
