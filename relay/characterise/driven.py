"""Driven-path error of pass-gate inputs."""

import argparse
import csv
import io
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from relay import cells, spice
from relay.characterise import liberty
from relay.characterise.arcs import Arc
from relay.characterise.deck import (DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER, START, STEP, hold_time, max_step,
                                     output_loads, ports_of, pwl, ramp_time, set_levels, set_loads, set_pwl)

GENERATOR = "python -m relay.characterise.driven"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_SPICE = f"{KIT_CELLS}/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = {"tt": f"{KIT_CELLS}/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
               "ss": f"{KIT_CELLS}/lib/sg13g2_stdcell_slow_1p08V_125C.lib"}
EXTRACTED = Path("build/extracted")
WORK = Path("build/driven")
TABLE = Path("doc/driven_path.csv")

# The kit inverter that drives the pass-gate input, at the second slew of the kit's index
DRIVER = "sg13g2_inv_1"
DRIVER_SLEW = 0.0966e-9
LOADS = (23.4e-15, 100e-15)

# Cells whose inputs are searched for pass-gate terminals
SEARCHED = ("relay_swap2", "relay_fa_tg", "relay_fa_dom", "relay_arb", "relay_srbit")

COLUMNS = ("cell", "related", "pin", "corner", "output_edge", "load_ff", "ngspice_pin_edge", "side_state",
           "ngspice_ps", "liberty_pin_edge", "liberty_ps", "error_pct", "driver_ngspice_ps", "driver_liberty_ps",
           "pin_slew_ngspice_ps", "pin_slew_liberty_ps")
FIGURES = ("load_ff", "ngspice_ps", "liberty_ps", "error_pct", "driver_ngspice_ps", "driver_liberty_ps",
           "pin_slew_ngspice_ps", "pin_slew_liberty_ps")

EDGES = ("rise", "fall")


def opposite(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


# Circuit reading

def pass_inputs(circuit) -> list[str]:
    """Inputs that reach the source or drain of a transistor, not only gates."""
    inputs = [port.name for port in circuit.ports if port.direction == "input"]
    terminals = {net for device in circuit.devices for net in (device.drain, device.source)}
    return [name for name in inputs if name in terminals]


def driven_arcs(name: str) -> list[Arc]:
    """The cell's arcs whose related input is a pass-gate terminal."""
    from relay.characterise import cell_arcs

    module = cells.generator(name)
    found = set(pass_inputs(module.circuit()))
    return [arc for arc in cell_arcs(name) if arc.related in found]


# Liberty tables

@dataclass(frozen=True)
class Table:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __post_init__(self):
        if len(self.slews) < 2 or len(self.loads) < 2:
            raise ValueError("a table needs at least two points on each index")
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise ValueError(f"a table of {len(self.slews)} by {len(self.loads)} has values of another shape")
        for index in (self.slews, self.loads):
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise ValueError("a table index does not rise")


def _segment(index: tuple[float, ...], value: float) -> tuple[int, float]:
    """The index segment that OpenSTA takes, the first or last one beyond the ends, and the
    share of the way along it."""
    lower = 0
    while lower < len(index) - 2 and value > index[lower + 1]:
        lower += 1
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def look_up(table: Table, slew: float, load: float) -> float:
    """Bilinear interpolation, extrapolated straight beyond the ends, as OpenSTA does."""
    row, along_slew = _segment(table.slews, slew)
    column, along_load = _segment(table.loads, load)
    values = table.values
    return ((1 - along_slew) * (1 - along_load) * values[row][column]
            + along_slew * (1 - along_load) * values[row + 1][column]
            + (1 - along_slew) * along_load * values[row][column + 1]
            + along_slew * along_load * values[row + 1][column + 1])


def cell_text(text: str, cell: str) -> str:
    """Cut one cell's group out of a library, so that a large library need not be parsed whole."""
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    if not match:
        raise ValueError(f"no cell {cell}")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise ValueError(f"cell {cell} is not closed")


@dataclass(frozen=True)
class LibertyArc:
    capacitance: dict[str, float]
    tables: dict[str, Table]


def read_arc(path: Path, cell: str, related: str, pin: str) -> LibertyArc:
    """Input capacitances (F) and the delay and transition tables (s) of one arc."""
    from liberty.parser import parse_liberty

    text = path.read_text()
    time_unit = _unit(text, "time_unit", {"1ns": 1e-9, "1ps": 1e-12})
    cap_match = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(pf|ff)\s*\)", text, re.I)
    if not cap_match:
        raise ValueError(f"{path}: no capacitive_load_unit")
    cap_unit = {"pf": 1e-12, "ff": 1e-15}[cap_match[1].lower()]
    try:
        group = parse_liberty(f"library (cut) {{\n{cell_text(text, cell)}\n}}\n").get_groups("cell")[0]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    capacitance = {}
    tables = {}
    for found in group.get_groups("pin"):
        name = str(found.args[0]).strip('"')
        if str(found["direction"]).strip('"') == "input":
            capacitance[name] = float(found["capacitance"]) * cap_unit
        if name != pin:
            continue
        for timing in found.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != related:
                continue
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                for table in timing.get_groups(kind):
                    tables[kind] = Table(tuple(float(value) * time_unit for value in table.get_array("index_1")[0]),
                                         tuple(float(value) * cap_unit for value in table.get_array("index_2")[0]),
                                         tuple(tuple(float(value) * time_unit for value in row)
                                               for row in table.get_array("values")))
    if not tables:
        raise ValueError(f"{path}: {cell} has no arc from {related} to {pin}")
    return LibertyArc(capacitance, tables)


def _unit(text: str, key: str, units: dict[str, float]) -> float:
    match = re.search(rf'{key}\s*:\s*"?(\w+)"?\s*;', text)
    if not match or match[1].lower() not in units:
        raise ValueError(f"no {key} of {', '.join(units)}")
    return units[match[1].lower()]


def path_sum(driver: LibertyArc, cell: LibertyArc, pin: str, pin_edge: str, output_edge: str,
             slew: float, load: float, capacitance: float | None = None) -> dict[str, float]:
    """Delay of the driver's arc at the pin's capacitance, then the cell's arc at the driver's
    output slew, as OpenSTA sums a path with no wire."""
    if capacitance is None:
        if pin not in cell.capacitance:
            raise ValueError(f"the cell's Liberty gives pin {pin} no capacitance")
        capacitance = cell.capacitance[pin]
    needed = (f"cell_{pin_edge}", f"{pin_edge}_transition")
    if any(kind not in driver.tables for kind in needed):
        raise ValueError(f"the driver has no {' or '.join(needed)} table")
    if f"cell_{output_edge}" not in cell.tables:
        raise ValueError(f"the cell has no cell_{output_edge} table")
    driver_delay = look_up(driver.tables[f"cell_{pin_edge}"], slew, capacitance)
    pin_slew = look_up(driver.tables[f"{pin_edge}_transition"], slew, capacitance)
    cell_delay = look_up(cell.tables[f"cell_{output_edge}"], pin_slew, load)
    return {"driver": driver_delay, "pin_slew": pin_slew, "cell": cell_delay, "path": driver_delay + cell_delay}


# ngspice benches

def kit_file(relative: str) -> Path:
    path = spice.pdk_root() / relative
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    return path


def driven_deck(cell: str, netlist: Path, corner: spice.Corner, arc: Arc, inputs: list[str],
                outputs: list[str], side_loads: dict[str, float] | None, slew: float = DRIVER_SLEW,
                loads: tuple[float, ...] = LOADS) -> str:
    """Write a deck in which the kit inverter drives the arc's related input from a straight ramp.

    The driver's input rises and then falls in each transient, once a side state and load.
    The swept output carries the load, every other output its side load or the same load.
    """
    ports = ports_of(netlist, cell)
    ramp = ramp_time(slew)
    lines = [f"* {cell} {arc.related} to {arc.pin} behind {DRIVER} at slew {slew * 1e12:.4g} ps, {corner.name}",
             spice.header(corner).rstrip(), f".include {kit_file(KIT_SPICE)}", f".include {netlist.resolve()}",
             f"X1 {' '.join(ports)} {cell}", f"Xdriver {arc.related} drive VDD VSS {DRIVER}",
             "VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]

    def drive(load: float) -> tuple[float, float, list[tuple[float, float]]]:
        """Fall time, stop time and the driver input's corners of one load's transients."""
        hold = hold_time(load)
        fall_at = START + ramp + hold
        return fall_at, fall_at + ramp + hold, [(0, 0), (START, 0), (START + ramp, corner.vdd),
                                                (fall_at, corner.vdd), (fall_at + ramp, 0)]

    lines.append(f"Vdrive drive 0 PWL({pwl(drive(loads[0])[2])})")
    lines += [f"V{name} {name} 0 0" for name in inputs if name != arc.related]
    lines += output_loads(outputs, arc.pin, side_loads)
    middle = DELAY_THRESHOLD * corner.vdd
    controls = []
    for load_index, load in enumerate(loads):
        fall_at, stop, corners = drive(load)
        for state_index, case in enumerate(arc.cases):
            controls += [*set_loads(outputs, arc.pin, side_loads, load), set_pwl("Vdrive", corners),
                         *set_levels(case.side, corner.vdd),
                         f"tran {STEP:.3e} {stop:.6e} 0 {max_step(load):.3e}"]
            for drive_edge, start in (("rise", START), ("fall", fall_at)):
                pin_edge = opposite(drive_edge)
                out_edge = case.output_edge(pin_edge)
                tag = f"{pin_edge}_{state_index}_{load_index}"
                low, high = (SLEW_LOWER, SLEW_UPPER) if pin_edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
                controls += [
                    f"meas tran path_{tag} trig v(drive) val={middle} td={start:.6e} {drive_edge}=1 "
                    f"targ v({arc.pin}) val={middle} td={start:.6e} {out_edge}=1",
                    f"meas tran driver_{tag} trig v(drive) val={middle} td={start:.6e} {drive_edge}=1 "
                    f"targ v({arc.related}) val={middle} td={start:.6e} {pin_edge}=1",
                    f"meas tran pinslew_{tag} trig v({arc.related}) val={low * corner.vdd} td={start:.6e} {pin_edge}=1 "
                    f"targ v({arc.related}) val={high * corner.vdd} td={start:.6e} {pin_edge}=1",
                ]
    lines += [".control", *controls, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_deck(corner: spice.Corner, capacitance: float, slew: float = DRIVER_SLEW) -> str:
    """Write a deck of the kit inverter alone into a capacitor, for comparison with the kit's Liberty."""
    ramp = ramp_time(slew)
    hold = hold_time(capacitance)
    fall_at = START + ramp + hold
    stop = fall_at + ramp + hold
    middle = DELAY_THRESHOLD * corner.vdd
    lines = [f"* {DRIVER} into {capacitance * 1e15:.4g} fF at slew {slew * 1e12:.4g} ps, {corner.name}",
             spice.header(corner).rstrip(), f".include {kit_file(KIT_SPICE)}",
             f"Xdriver out drive VDD VSS {DRIVER}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"Vdrive drive 0 PWL(0 0 {START:.6e} 0 {START + ramp:.6e} {{vdd}} {fall_at:.6e} {{vdd}} "
             f"{fall_at + ramp:.6e} 0)", f"Cout out 0 {capacitance:.6e}", ".control",
             f"tran {STEP:.3e} {stop:.6e} 0 {max_step(capacitance):.3e}"]
    for drive_edge, start in (("rise", START), ("fall", fall_at)):
        pin_edge = opposite(drive_edge)
        lines.append(f"meas tran driver_{pin_edge} trig v(drive) val={middle} td={start:.6e} {drive_edge}=1 "
                     f"targ v(out) val={middle} td={start:.6e} {pin_edge}=1")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


_TAG = re.compile(r"^(path|driver|pinslew)_(rise|fall)_(\d+)_(\d+)$")


def read_driven(values: dict[str, float], arc: Arc, loads: int) -> dict:
    """Gather {(pin edge, state, load): {path, driver, pin_slew}}; a missing figure is an error."""
    found = {}
    for name, value in values.items():
        if match := _TAG.match(name):
            found[(match[2], int(match[3]), int(match[4]), match[1])] = value
    gathered = {}
    for pin_edge in EDGES:
        for state in range(len(arc.cases)):
            for load in range(loads):
                figures = {}
                for kind, key in (("path", "path"), ("driver", "driver"), ("pinslew", "pin_slew")):
                    if (pin_edge, state, load, kind) not in found:
                        raise ValueError(f"no {kind} for the pin's {pin_edge}, side state {state}, load {load}")
                    figures[key] = found[(pin_edge, state, load, kind)]
                gathered[(pin_edge, state, load)] = figures
    return gathered


def worst_states(arc: Arc, figures: dict) -> dict:
    """The slowest pin edge and side state of each output edge and load, as {key: (pin edge, state, figures)}."""
    worst = {}
    for (pin_edge, state, load), found in figures.items():
        key = (arc.cases[state].output_edge(pin_edge), load)
        if key not in worst or found["path"] > worst[key][2]["path"]:
            worst[key] = (pin_edge, state, found)
    return worst


def state_text(arc: Arc, state: int) -> str:
    return " ".join(f"{name}={level}" for name, level in arc.cases[state].side) or "none"


# Runs

@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    arc: Arc | None = None
    capacitance: float = 0.0

    @property
    def name(self) -> str:
        return f"{self.arc.name}" if self.arc else f"{DRIVER}_alone"


def run_job(job: Job) -> dict:
    from relay.characterise import interface, side_loads

    corner = spice.corner(job.corner)
    if job.arc is None:
        folder = WORK / job.corner / DRIVER
        result = spice.run(driver_deck(corner, job.capacitance), folder)
        missing = [edge for edge in EDGES if f"driver_{edge}" not in result.values]
        if missing:
            raise spice.SpiceError(f"{folder}: no driver delay of the output's {missing[0]}")
        return {"job": job, "seconds": result.seconds,
                "driver": {edge: result.values[f"driver_{edge}"] for edge in EDGES}}
    module = cells.generator(job.cell)
    inputs, outputs = interface(module.circuit())
    netlist = EXTRACTED / f"{job.cell}.spice"
    deck = driven_deck(job.cell, netlist, corner, job.arc, inputs, outputs, side_loads(module))
    result = spice.run(deck, WORK / job.corner / job.cell / job.name)
    return {"job": job, "seconds": result.seconds, "figures": read_driven(result.values, job.arc, len(LOADS))}


def rows_of(job: Job, figures: dict, driver: LibertyArc, cell: LibertyArc,
            capacitance: float | None = None) -> list[dict]:
    """One row an output edge and load: the slowest pin edge and side state in ngspice against the
    longer Liberty path of the pin edges that move the output that way, as OpenSTA takes it."""
    arc = job.arc
    rows = []
    for (out_edge, load), (pin_edge, state, found) in sorted(worst_states(arc, figures).items()):
        paths = [(path_sum(driver, cell, arc.related, edge, out_edge, DRIVER_SLEW, LOADS[load], capacitance), edge)
                 for edge in EDGES if any(case.output_edge(edge) == out_edge for case in arc.cases)]
        summed, liberty_edge = max(paths, key=lambda pair: pair[0]["path"])
        rows.append({"cell": job.cell, "related": arc.related, "pin": arc.pin, "corner": job.corner,
                     "output_edge": out_edge, "load_ff": round(LOADS[load] * 1e15, 1),
                     "ngspice_pin_edge": pin_edge, "side_state": state_text(arc, state),
                     "ngspice_ps": found["path"] * 1e12, "liberty_pin_edge": liberty_edge,
                     "liberty_ps": summed["path"] * 1e12,
                     "error_pct": 100 * (summed["path"] - found["path"]) / found["path"],
                     "driver_ngspice_ps": found["driver"] * 1e12, "driver_liberty_ps": summed["driver"] * 1e12,
                     "pin_slew_ngspice_ps": found["pin_slew"] * 1e12, "pin_slew_liberty_ps": summed["pin_slew"] * 1e12})
    return rows


def measure(names: list[str], corners: list[str], workers: int) -> list[dict]:
    """Run every driven arc of the named cells at each corner; each run with its job and seconds."""
    jobs = [Job(name, corner, arc) for corner in corners for name in names for arc in driven_arcs(name)]
    if not jobs:
        raise ValueError(f"none of {', '.join(names)} has an input on a pass-gate terminal")
    workers = max(1, min(workers, 3))
    print(f"driven path: {len(jobs)} ngspice runs of {DRIVER} into {', '.join(names)} at "
          f"{', '.join(corners)} on {workers} workers", flush=True)
    done = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for count, item in enumerate(pool.map(run_job, jobs), 1):
            done.append(item)
            print(f"  [{count}/{len(jobs)}] {item['job'].corner} {item['job'].cell} {item['job'].name}: "
                  f"{item['seconds']:.1f} s", flush=True)
    return done


def compare(done: list[dict], libraries: dict[str, Path], extra_capacitance: float = 0.0) -> list[dict]:
    """Rows of every run against the Liberty path; extra_capacitance is added to each pin's."""
    rows = []
    drivers = {}
    for item in done:
        job = item["job"]
        if job.corner not in drivers:
            drivers[job.corner] = read_arc(kit_file(KIT_LIBERTY[job.corner]), DRIVER, "A", "Y")
        cell = read_arc(libraries[job.corner], job.cell, job.arc.related, job.arc.pin)
        if job.arc.related not in cell.capacitance:
            raise ValueError(f"{libraries[job.corner]}: {job.cell} gives pin {job.arc.related} no capacitance")
        capacitance = cell.capacitance[job.arc.related] + extra_capacitance
        rows += rows_of(job, item["figures"], drivers[job.corner], cell, capacitance)
    return rows


def table_text(rows: list[dict], libraries: dict[str, Path]) -> str:
    buffer = io.StringIO()
    named = ", ".join(str(path) for path in libraries.values())
    buffer.write(f"# Written by {GENERATOR} from ngspice runs of the kit's {DRIVER} into the netlists of "
                 f"signoff extract, against {named}; error_pct is Liberty over ngspice, less 1, in percent\n")
    writer = csv.DictWriter(buffer, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: f"{value:.2f}" if isinstance(value, float) else value for key, value in row.items()})
    return buffer.getvalue()


def read_table(path: Path) -> list[dict]:
    """Rows of a written table; a missing column or figure is an error."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"# Written by {GENERATOR}"):
        raise ValueError(f"{path}: its first line does not name {GENERATOR}")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise ValueError(f"{path}: columns are not {', '.join(COLUMNS)}")
    rows = []
    for row in reader:
        if None in row or any(value in (None, "") for value in row.values()):
            raise ValueError(f"{path}: a row has a missing figure: {row}")
        for key in FIGURES:
            row[key] = float(row[key])
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Driven-path error of pass-gate inputs")
    parser.add_argument("--out", type=Path, default=TABLE)
    parser.add_argument("--lib", type=Path, default=Path("lib"), help="folder of the relay Liberty")
    parser.add_argument("--corners", nargs="+", default=list(spice.CORNERS))
    parser.add_argument("--workers", type=int, default=None, help="at most 3; by default RELAY_WORKERS or 3")
    arguments = parser.parse_args(argv)
    try:
        workers = arguments.workers
        if workers is None:
            stated = os.environ.get("RELAY_WORKERS", "3")
            if not stated.isdigit() or int(stated) < 1:
                raise ValueError(f"RELAY_WORKERS={stated} is not a positive whole number")
            workers = int(stated)
        libraries = {corner: arguments.lib / f"{spice.corner(corner).library}.lib" for corner in arguments.corners}
        for path in libraries.values():
            if not path.is_file():
                raise FileNotFoundError(f"no Liberty {path}")
        names = [name for name in SEARCHED if driven_arcs(name)]
        done = measure(names, arguments.corners, workers)
        rows = compare(done, libraries)
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(table_text(rows, libraries))
    print(f"driven path: {len(done)} runs, {sum(item['seconds'] for item in done):.0f} core-seconds; "
          f"wrote {arguments.out}")
    for row in rows:
        print(f"  {row['corner']} {row['cell']} {row['related']} to {row['pin']} ({row['output_edge']} out) at {row['load_ff']:g} fF: ngspice {row['ngspice_ps']:.1f} ps, "
              f"Liberty {row['liberty_ps']:.1f} ps, {row['error_pct']:+.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
