"""Arbiter resolution runs."""

import argparse
import csv
import sys
from pathlib import Path

from relay import spice

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "arbiter.sp"
NETLIST = ROOT / "build" / "extracted" / "relay_arb_pair.spice"
TABLE = ROOT / "doc" / "arbiter_resolution.csv"
GENERATOR = "python -m relay.benches.arbiter (make arbiter)"
CORNERS = ("tt", "ss")

# The bench's copies: printed name, leading input and arrival difference in fs
LEADS = (
    ("1f", "R1", 1.0),
    ("10f", "R1", 10.0),
    ("100f", "R1", 100.0),
    ("1p", "R1", 1e3),
    ("10p", "R1", 1e4),
    ("100p", "R1", 1e5),
    ("sense", "R2", 1e3),
)
# The tie's measures, one of which at least never triggers
MAY_FAIL = frozenset({"tie_q1", "tie_q2"})
COLUMNS = ("corner", "figure", "leading", "arrival_difference_fs", "value")
UNRESOLVED = "unresolved"


def deck(corner: spice.Corner, netlist: Path = NETLIST) -> str:
    """Put the corner's models and the extracted pair in front of the bench, as signoff does."""
    return spice.with_models(BENCH.read_text(), "relay_arb_pair", corner, netlist)


def run(corner_name: str, folder: Path, netlist: Path = NETLIST) -> dict[str, float]:
    """Run the bench at one corner in its own folder and return what it printed."""
    corner = spice.corner(corner_name)
    print(f"arbiter: running {BENCH.name} at {corner.name} on {netlist}")
    result = spice.run(deck(corner, netlist), folder, MAY_FAIL)
    print(f"arbiter: {corner.name} took {result.seconds:.1f} s")
    return result.values


def rows(corner: str, values: dict[str, float]) -> list[dict[str, str]]:
    """Tabulate one corner's curve, the tie, tau and the window."""
    missing = [name for name in ["resolved_tie", "tau_ps", "window_fs"]
               + [f"resolution_{key}_ps" for key, _, _ in LEADS] if name not in values]
    if missing:
        raise ValueError(f"arbiter bench at {corner} printed no {', '.join(missing)}")
    resolved = values["resolved_tie"]
    if resolved not in (0.0, 1.0):
        raise ValueError(f"arbiter bench at {corner} printed resolved_tie = {resolved}, neither 0 nor 1")
    if resolved and "resolution_tie_ps" not in values:
        raise ValueError(f"arbiter bench at {corner} resolved the tie and printed no resolution_tie_ps")
    if not values["tau_ps"] > 0 or not values["window_fs"] > 0:
        raise ValueError(f"arbiter bench at {corner} printed tau_ps = {values['tau_ps']} and window_fs = "
                         f"{values['window_fs']}; a regenerating latch gives both above 0")
    tie = f"{values['resolution_tie_ps']:.2f}" if resolved else UNRESOLVED
    table = [{"corner": corner, "figure": "resolution_ps", "leading": "none", "arrival_difference_fs": "0",
              "value": tie}]
    for key, leading, lead in LEADS:
        table.append({"corner": corner, "figure": "resolution_ps", "leading": leading,
                      "arrival_difference_fs": f"{lead:g}", "value": f"{values[f'resolution_{key}_ps']:.2f}"})
    table.append({"corner": corner, "figure": "tau_ps", "leading": "", "arrival_difference_fs": "",
                  "value": f"{values['tau_ps']:.2f}"})
    table.append({"corner": corner, "figure": "window_fs", "leading": "", "arrival_difference_fs": "",
                  "value": f"{values['window_fs']:.4g}"})
    return table


def write_table(path: Path, results: dict[str, dict[str, float]], netlist: Path = NETLIST) -> None:
    """Write the resolution table of every corner, naming the run that made it."""
    try:
        shown = netlist.resolve().relative_to(ROOT)
    except ValueError:
        shown = netlist
    header = (f"# Written by {GENERATOR} from ngspice runs of benches/arbiter.sp on {shown}, "
              f"the netlist of signoff extract, at {' and '.join(results)}; resolution_ps runs from the later "
              "input's mid-rail crossing to the winning output's")
    with path.open("w", newline="") as handle:
        handle.write(header + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for corner, values in results.items():
            writer.writerows(rows(corner, values))


def read_table(path: Path = TABLE) -> tuple[str, dict[tuple[str, str, str], dict[str, str]]]:
    """Read the resolution table: the run that wrote it, and each figure's value by corner."""
    if not path.is_file():
        raise FileNotFoundError(f"no resolution table {path}; run make arbiter")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Written by "):
        raise ValueError(f"{path}: the first line does not name the run that wrote it")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise ValueError(f"{path}: columns are {reader.fieldnames}, not {', '.join(COLUMNS)}")
    figures: dict[tuple[str, str, str], dict[str, str]] = {}
    for row in reader:
        if None in row.values() or None in row:
            raise ValueError(f"{path}: row {reader.line_num} does not have {len(COLUMNS)} columns")
        value = row["value"]
        try:
            if value != UNRESOLVED:
                float(value)
        except ValueError:
            raise ValueError(f"{path}: row {reader.line_num} has value {value!r}, not a number") from None
        key = (row["figure"], row["leading"], row["arrival_difference_fs"])
        figures.setdefault(key, {})[row["corner"]] = value
    incomplete = [" ".join(part for part in key if part) for key, values in figures.items()
                  if set(values) != set(CORNERS)]
    if not figures or incomplete:
        raise ValueError(f"{path}: no {' and '.join(CORNERS)} figures for {', '.join(incomplete) or 'any row'}")
    for figure in ("tau_ps", "window_fs"):
        if (figure, "", "") not in figures:
            raise ValueError(f"{path}: no {figure}")
    return lines[0].removeprefix("# "), figures


def arrival(leading: str, femtoseconds: str) -> str:
    if leading == "none":
        return "0, a tie"
    value = float(femtoseconds)
    shown = f"{value / 1000:g} ps" if value >= 1000 else f"{value:g} fs"
    return f"{shown}, {leading} first"


def resolution_section(path: Path = TABLE) -> list[str]:
    """Tabulate the pair's resolution curve with tau and the 1 ns window, for relay_arb's datasheet."""
    from relay.views import rst_table

    source, figures = read_table(path)
    curve = [[arrival(leading, lead)] + [values[corner] for corner in CORNERS]
             for (figure, leading, lead), values in figures.items() if figure == "resolution_ps"]
    fit = [[name] + [figures[(figure, "", "")][corner] for corner in CORNERS]
           for figure, name in (("tau_ps", "tau (ps)"), ("window_fs", "1 ns window (fs)"))]
    run = source.split(";")[0].removeprefix("Written by ")
    return [
        "Resolution",
        "----------",
        "",
        "The table gives the resolution time of the pair, relay_arb_pair from ``relay tile --arbiter``, "
        "against the arrival difference of R1 and R2. It runs from the later input's mid-rail crossing to "
        "the winning Q's, on the extracted pair with 96.6 ps input ramps and 23.4 fF on each Q, and the "
        "run stops 3 ns after the later input. A tie is decided by the simulator's rounding alone, so its "
        "figure says only whether it resolved in that time.",
        "",
        *rst_table(["arrival difference"] + [f"{corner} (ps)" for corner in CORNERS], curve),
        "",
        "tau is the slope of the resolution time against the logarithm of the arrival difference from "
        "1 fs to 10 ps, and the window is the arrival difference that this line takes 1 ns to resolve.",
        "",
        *rst_table(["figure", *CORNERS], fit),
        "",
        f"The figures come from ``doc/arbiter_resolution.csv``, written by {run}.",
    ]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m relay.benches.arbiter",
                                     description="run the arbiter resolution bench and write its table")
    parser.add_argument("--out", default="doc/arbiter_resolution.csv", help="table to write")
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted relay_arb_pair")
    parser.add_argument("--work", default="build/arbiter", help="folder for the runs")
    parser.add_argument("--corners", nargs="*", default=["tt", "ss"], help="corners (default tt ss)")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.corners:
            spice.corner(name)
        results = {name: run(name, Path(arguments.work) / name, Path(arguments.netlist))
                   for name in arguments.corners}
        write_table(Path(arguments.out), results, Path(arguments.netlist))
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"arbiter: {error}", file=sys.stderr)
        return 2
    print(f"arbiter: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
