"""Build the views of one cell."""

from pathlib import Path

from relay import cells, views
from relay.benches import arbiter
from relay.characterise import driven as driven_path
from relay.characterise import liberty

GENERATOR = "relay slice"
OUTPUTS = ("gds", "cdl", "lef", "v", "rst")
# The committed Liberty beside the package, so that relay slice finds it from any folder
LIBRARY = Path(__file__).resolve().parents[1] / "lib"
LIBERTY = {"tt": LIBRARY / "relay_typ_1p20V_25C.lib", "ss": LIBRARY / "relay_slow_1p08V_125C.lib"}
DRIVEN = LIBRARY.parent / "doc" / "driven_path.csv"
FIGURE_SOURCE = ("the committed Liberty, lib/relay_typ_1p20V_25C.lib and lib/relay_slow_1p08V_125C.lib, "
                 "which relay characterise (make liberty) wrote from ngspice runs on the netlists of signoff extract")
# Committed bench tables that a cell's datasheet quotes after its own sections
MEASURED = {"relay_arb": arbiter.resolution_section}


def driven(cell: str) -> list[dict]:
    """Rows of the committed driven-path table for a cell."""
    if not DRIVEN.is_file():
        raise FileNotFoundError(f"no committed driven-path table {DRIVEN}; relay slice reads it from a "
                                "checkout of relay-carry")
    return [row for row in driven_path.read_table(DRIVEN) if row["cell"] == cell]


def characterised(cell: str) -> dict[str, dict] | None:
    """Figures of a cell from the committed Liberty of each corner, or None before it has any."""
    figures = {}
    for corner, path in LIBERTY.items():
        if not path.is_file():
            raise FileNotFoundError(f"no committed Liberty {path}; relay slice reads its figures from a "
                                    "checkout of relay-carry")
        if f"cell ({cell})" not in path.read_text():
            return None
        figures[corner] = liberty.read_summary(path, cell)
    return figures


def build(name: str, out: Path) -> dict[str, Path]:
    """Write the layout, schematic, abstract, model and datasheet of a cell to out/NAME/."""
    module = cells.generator(name)
    circuit = module.circuit()
    paths = views.output_paths(out, circuit.name, OUTPUTS)

    # Draw the layout, then write the views that follow from it and from the circuit
    canvas = module.layout()
    canvas.write_gds(paths["gds"])
    if not paths["gds"].is_file():
        raise RuntimeError(f"{circuit.name}: generator wrote no {paths['gds']}")
    views.write_cdl(circuit, paths["cdl"], f"{GENERATOR} {circuit.name} (relay/cells/{circuit.name}.py)")
    views.write_lef(paths["gds"], circuit, paths["lef"], f"{GENERATOR} {circuit.name}",
                    getattr(module, "LEF_CLASS", "CORE"))
    figures = characterised(circuit.name)
    delays = figures["tt"]["delays"] if figures and circuit.function else None
    source = f"{GENERATOR} {circuit.name}" + (f", delays from lib/{LIBERTY['tt'].name}" if delays else "")
    views.write_verilog(circuit, paths["v"], source, delays, getattr(module, "SEQUENTIAL", None))
    measured = MEASURED[circuit.name]() if circuit.name in MEASURED else None
    views.write_datasheet(module, circuit, paths["rst"], figures, FIGURE_SOURCE,
                          views.pin_layers(paths["gds"], circuit), driven(circuit.name), paths["gds"],
                          driven_path.pass_inputs(circuit), measured)

    # Refuse a generator that left any view out or empty
    missing = [str(path) for path in paths.values() if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise RuntimeError(f"{circuit.name}: generator wrote no {', '.join(missing)}")
    return paths
