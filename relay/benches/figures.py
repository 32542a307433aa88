"""Figures that the array cells' datasheets quote."""

import csv
import tomllib
from pathlib import Path

from relay import views
from relay.benches import arbiter, carry

ROOT = Path(__file__).resolve().parents[2]
SPEC_TABLE = ROOT / "doc" / "signoff_spec.csv"
CONFIG = ROOT / "signoff" / "relay.toml"
SPEC_GENERATOR = "make spec-table"
SPEC_COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "ss")
PAIR = "relay_arb_pair"

# Chain lengths whose carry delay the growth table must hold
REPORTED_BITS = (16, 32)
CLOCK_EDGE_NOTE = (
    "The rows hold with CLK and CLKS reaching their pads as 96.6 ps ramps (20 to 80%), as the sums "
    "bench drives them. A slower CLKS edge delays the sums: with CLKS from an sg13g2_buf_4, the 16 and "
    "32-bit chains fail the 1 ns read at ss."
)


def read_spec(path: Path = SPEC_TABLE) -> tuple[str, dict[tuple[str, str], float]]:
    """Read the committed copy of sign-off's specification table: the run that made it, and each
    row's value by row and corner."""
    if not path.is_file():
        raise FileNotFoundError(f"no sign-off table {path}; run signoff run signoff/relay.toml, then {SPEC_GENERATOR}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"# Copied by {SPEC_GENERATOR}"):
        raise ValueError(f"{path}: the first line does not name the run that made it")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != SPEC_COLUMNS:
        raise ValueError(f"{path}: columns are {reader.fieldnames}, not {', '.join(SPEC_COLUMNS)}")
    values = {}
    for row in reader:
        if None in row.values() or None in row:
            raise ValueError(f"{path}: row {reader.line_num} does not have {len(SPEC_COLUMNS)} columns")
        try:
            values[(row["row"], row["where"])] = float(row["value"])
        except ValueError:
            raise ValueError(f"{path}: row {reader.line_num} has value {row['value']!r}, not a number") from None
    if not values:
        raise ValueError(f"{path}: no rows")
    return lines[0].removeprefix("# "), values


def spec_run(source: str) -> str:
    """Return the sign-off run that the table's first line names."""
    if "; run: " not in source:
        raise ValueError(f"the sign-off table's first line names no run: {source}")
    return source.split("; run: ", 1)[1]


def binding_rows(cell: str, config: Path = CONFIG) -> list[dict]:
    """Return the binding specification rows that the sign-off configuration ties to a cell."""
    with config.open("rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", [])
                if row.get("cell") == cell and not row.get("stretch", False)]
    if not rows:
        raise ValueError(f"{config}: no binding row names the cell {cell}")
    return rows


def value(values: dict[tuple[str, str], float], row: str, corner: str, source: Path) -> float:
    if (row, corner) not in values:
        raise ValueError(f"{source}: no {row} at {corner}; run sign-off again and {SPEC_GENERATOR}")
    return values[(row, corner)]


def bound(row: dict) -> str:
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part)


def rows_section(cell: str, spec: Path, config: Path) -> list[str]:
    """Tabulate the cell's binding rows with sign-off's value at each corner."""
    source, values = read_spec(spec)
    table = [[row["name"], row.get("about", ""), f"{bound(row)} {row.get('unit', '')}".strip()]
             + [f"{value(values, row['name'], corner, spec):g}" for corner in CORNERS]
             for row in binding_rows(cell, config)]
    return [
        "Sign-off rows",
        "-------------",
        "",
        "Sign-off judges the cell by these binding rows of its bench in place of a Liberty. The values "
        f"come from ``{spec_run(source)}``, which ``{SPEC_GENERATOR}`` copied into ``doc/signoff_spec.csv``.",
        "",
        *views.rst_table(["row", "what it holds", "bound", *CORNERS], table),
    ]


def chain_section(bits: int, mix: str, growth: Path = carry.TABLE, spec: Path = SPEC_TABLE,
                  config: Path = CONFIG) -> list[str] | None:
    """Tabulate a chain's carry delay and its sign-off rows, or return None for a chain that no
    committed run measures. The 8-bit figures are sign-off's own, the longer chains' those of
    relay report carry."""
    name = carry.chain(bits, mix)
    if bits != carry.SIGNED_BITS and bits not in REPORTED_BITS:
        return None
    lines = ["Carry delay", "-----------", ""]
    if bits == carry.SIGNED_BITS:
        source, values = read_spec(spec)
        row = carry.bench_name(bits, mix)
        table = [[corner, f"{value(values, row, corner, spec):.1f}"] for corner in CORNERS]
        lines += [
            "With A = 1 and B = 0 in every bit, the carry runs from CI through every stage. Sign-off's row "
            f"{row} times it from CI to CO on the extracted chain at both corners, with the bench "
            f"``benches/{row}.sp``, which ``relay report carry`` also runs. The values come from "
            f"``{spec_run(source)}``.",
            "",
            *views.rst_table(["corner", "CI to CO per bit (ps)"], table),
        ]
    else:
        source, table = carry.read_table(growth)
        rows = {row["corner"]: row for row in table if row["chain"] == name}
        missing = [corner for corner in CORNERS if corner not in rows]
        if missing:
            raise ValueError(f"{growth}: no {name} at {', '.join(missing)}; run {carry.REPORT_GENERATOR}")
        lines += [
            "With A = 1 and B = 0 in every bit, the carry runs from CI through every stage. The figures "
            f"come from ``{source.removeprefix('Written by ').split(' (')[0]}`` on the extracted chain, which "
            "wrote ``doc/carry_growth.csv``.",
            "",
            *views.rst_table(["corner", "CI to CO (ps)", "CI to Y (ps)", "CI to CO per bit (ps)",
                              "CO over the 8-bit chain's"],
                             [[corner, rows[corner]["carry_co_ps"], rows[corner]["carry_y_ps"],
                               rows[corner]["delay_per_bit_ps"], rows[corner]["co_over_8_bits"]]
                              for corner in CORNERS]),
        ]
    return lines + ["", *rows_section(name, spec, config), "", CLOCK_EDGE_NOTE]


def pair_section(resolution: Path = arbiter.TABLE, spec: Path = SPEC_TABLE, config: Path = CONFIG) -> list[str]:
    """Tabulate the pair's resolution curve and its sign-off rows."""
    return arbiter.resolution_section(resolution) + ["", *rows_section(PAIR, spec, config)]
