"""Carry delay of the chains."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from relay import spice
from relay.tile import chains

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "carry"
TABLE = ROOT / "doc" / "carry_growth.csv"
DECK_GENERATOR = "python -m relay.benches.carry --decks benches"
REPORT_GENERATOR = "relay report carry"

# Chains that sign-off measures
SIGNED_BITS = 8
MIXES = tuple(chains.MIXES)

# Edges in ns. CI rises this long after CLK, and CLK and CLKS fall together this long after CLKS
# rises. CI falls a little after CLK, and CLK stays low long enough for every stage to precharge
CLOCK_RISE = 1.0
CARRY_AFTER_CLOCK = 0.5
SUM_EVALUATION = 1.0
CARRY_AFTER_PRECHARGE = 0.25
PRECHARGE = 1.5
STOP_AFTER_SUM_CLOCK = 0.5

# CLKS waits this long a bit after CI, about one and a half times the slower chain's carry at ss.
# The carry is timed only inside the window before CLKS rises, so a later carry fails its measure
SUM_CLOCK_PER_BIT = 0.8

FIGURES = ("carry_co_ps", "carry_y_ps", "delay_per_bit_ps", "delay_per_bit_y_ps", "sum_clock_margin_ps")
COLUMNS = ("chain", "mix", "bits", "corner", "carry_co_ps", "carry_y_ps", "delay_per_bit_ps", "delay_per_bit_y_ps",
           "co_over_8_bits")

# 16 bits take twice 8 within this share. Each length has one first stage on the ideal ramp and one
# last stage on relay_end, so the two differ by an end effect, and 15% holds one of at least 1.8
# stages either way, about twice what a ramp unlike a stage's own edge can make
DOUBLING_BOUND = 0.15

# Edges are ideal straight ramps whose 20% to 80% time is the kit's 96.6 ps slew index
RAMP = ".param ramp = {96.6p / 0.6}"

# Rails of every chain deck
RAILS = (
    "* Keep the rails off the name VDD. From the 100th net of an instance line on, ngspice 45 takes a",
    "* net named like a parameter for that parameter, and cuts the supply of a 32-bit chain",
    "Vsupply supply 0 {vdd}",
    "Vground ground 0 0",
)


@dataclass(frozen=True)
class Edges:
    """Edge times of one bench in ns, from the bit count."""
    bits: int

    @property
    def sum_clock_wait(self) -> float:
        return SUM_CLOCK_PER_BIT * self.bits

    def cycle(self, start: float) -> dict[str, float]:
        clock = start
        carry = clock + CARRY_AFTER_CLOCK
        sum_clock = carry + self.sum_clock_wait
        precharge = sum_clock + SUM_EVALUATION
        return {"clock": clock, "carry": carry, "sum_clock": sum_clock, "precharge": precharge,
                "carry_fall": precharge + CARRY_AFTER_PRECHARGE, "next": precharge + PRECHARGE}

    @property
    def first(self) -> dict[str, float]:
        return self.cycle(CLOCK_RISE)

    @property
    def second(self) -> dict[str, float]:
        return self.cycle(self.first["next"])

    @property
    def stop(self) -> float:
        return self.second["sum_clock"] + STOP_AFTER_SUM_CLOCK


def chain(bits: int, mix: str) -> str:
    if mix not in chains.MIXES:
        raise ValueError(f"unknown mix {mix}; mixes are {', '.join(chains.MIXES)}")
    if bits < chains.LEAST_BITS:
        raise ValueError(f"a chain takes at least {chains.LEAST_BITS} bits, not {bits}")
    return chains.chain_name(bits, mix)


def bench_name(bits: int, mix: str) -> str:
    return f"carry_chain{bits}_{mix}"


def ns(value: float) -> str:
    return f"{value:g}n"


def ramp(times: list[tuple[float, bool]]) -> str:
    """Return a PWL source from low with a straight ramp to each level at each time."""
    points = ["0 0"]
    level = "0"
    for time, high in times:
        target = "{vdd}" if high else "0"
        points.append(f"{ns(time)} {level} {{{ns(time)} + ramp}} {target}")
        level = target
    return f"pwl({' '.join(points)})"


def timeline(edges: Edges) -> list[tuple[float, str]]:
    first, second = edges.first, edges.second
    return [(first["clock"], "CLK rises"), (first["carry"], "CI rises"), (first["sum_clock"], "CLKS rises"),
            (first["precharge"], "CLK and CLKS fall"), (first["carry_fall"], "CI falls"),
            (second["clock"], "CLK rises"), (second["carry"], "CI rises, timed"),
            (second["sum_clock"], "CLKS rises, end of the timed window"), (edges.stop, "end of the run")]


def instance(bits: int, mix: str, inputs: dict[str, str]) -> str:
    """Return the chain's instance line, with A and B on the given nets and every other port on its own."""
    nets = {"CI": "ci", "CLK": "clk", "CLKS": "clks", "CO": "co", "Y": "y", "VDD": "supply", "VSS": "ground"}
    nets.update({f"S{bit}": f"s{bit}" for bit in range(bits)})
    nets.update(inputs)
    return f"Xchain {' '.join(nets[port.name] for port in chains.chain_ports(bits))} {chain(bits, mix)}"


def deck(bits: int, mix: str) -> str:
    """Return the carry bench of one chain, as the committed decks hold it."""
    name = chain(bits, mix)
    edges = Edges(bits)
    first, second = edges.first, edges.second
    clock = ramp([(first["clock"], True), (first["precharge"], False), (second["clock"], True)])
    sum_clock = ramp([(first["sum_clock"], True), (first["precharge"], False), (second["sum_clock"], True)])
    carry = ramp([(first["carry"], True), (first["carry_fall"], False), (second["carry"], True)])
    nets = {f"A{bit}": "high" for bit in range(bits)} | {f"B{bit}": "low" for bit in range(bits)}
    window = f"from={ns(second['carry'])} to={ns(second['sum_clock'])}"
    lines = [
        f"carry delay of {name}, first CI to the last adder's CO and to the last relay_swap2's Y",
        f"* Written by {DECK_GENERATOR} (relay/benches/carry.py); edit the generator, not this deck.",
        "*",
        "* A = 1 and B = 0 in every bit, so that the carry runs through every stage, and CI toggles.",
        "* CLK, CLKS and CI are ideal straight ramps whose 20% to 80% time is the kit's 96.6 ps slew",
        "* index. Each cycle precharges with CLK low, raises CLK, raises CI after it, and raises CLKS",
        "* last. CI falls only once CLK has fallen, since a falling carry reaches a Domino stage only",
        "* through precharge. The second evaluation is timed, after a precharge that follows a full carry.",
        "*",
        f"* CLKS rises {edges.sum_clock_wait:g} ns after CI, {SUM_CLOCK_PER_BIT:g} ns a bit, late enough for the slowest",
        "* chain at ss. CO and Y are timed only between the CI and CLKS ramps, so a carry that comes after",
        "* CLKS, or one that rises with CLK before CI, fails its measure and voids the run.",
        "*",
        "* Edges, in ns from the start",
        *[f"*   {time:>6g}  {event}" for time, event in timeline(edges)],
        "",
        RAMP,
        "",
        *RAILS,
        "Vhigh high 0 {vdd}",
        "Vlow low 0 0",
        f"Vclock clk 0 {clock}",
        f"Vsum_clock clks 0 {sum_clock}",
        f"Vcarry ci 0 {carry}",
        "",
        instance(bits, mix, nets),
        "",
        ".control",
        f"tran 5p {ns(edges.stop)}",
        "let half = v(supply)[0] / 2",
        "",
        "* Time the second evaluation inside its window",
        "meas tran carry_in when v(ci)=$&half rise=2",
        f"meas tran carry_out when v(co)=$&half rise=1 {window}",
        f"meas tran crossover_out when v(y)=$&half rise=1 {window}",
        "meas tran sum_clock when v(clks)=$&half rise=2",
        "",
        "* Print the figures in ps",
        "let carry_co_ps = (carry_out - carry_in) * 1e12",
        "let carry_y_ps = (crossover_out - carry_in) * 1e12",
        f"let delay_per_bit_ps = carry_co_ps / {bits}",
        f"let delay_per_bit_y_ps = carry_y_ps / {bits}",
        "let sum_clock_margin_ps = (sum_clock - crossover_out) * 1e12",
        *[f'echo "{figure} = $&{figure}"' for figure in FIGURES],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck_path(bits: int, mix: str, folder: Path = BENCHES) -> Path:
    return folder / f"{bench_name(bits, mix)}.sp"


def write_decks(folder: Path) -> list[Path]:
    """Write the committed decks, one a chain that sign-off measures."""
    paths = []
    for mix in MIXES:
        path = deck_path(SIGNED_BITS, mix, folder)
        path.write_text(deck(SIGNED_BITS, mix))
        print(f"carry: wrote {path}")
        paths.append(path)
    return paths


def netlist(bits: int, mix: str, folder: Path = EXTRACTED) -> Path:
    return folder / f"{chain(bits, mix)}.spice"


def simulated(bits: int, mix: str, corner: spice.Corner, extracted: Path) -> str:
    return spice.with_models(deck(bits, mix), chain(bits, mix), corner, extracted)


def figures(name: str, corner: str, values: dict[str, float]) -> dict[str, float]:
    """Check one run's figures and return them."""
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise ValueError(f"carry bench of {name} at {corner} printed no {', '.join(missing)}")
    chosen = {figure: values[figure] for figure in FIGURES}
    if not chosen["carry_co_ps"] > 0:
        raise ValueError(f"carry bench of {name} at {corner} printed carry_co_ps = {chosen['carry_co_ps']}; "
                         "the last CO rises after the first CI")
    if not chosen["carry_y_ps"] > chosen["carry_co_ps"]:
        raise ValueError(f"carry bench of {name} at {corner} printed carry_y_ps = {chosen['carry_y_ps']} and "
                         f"carry_co_ps = {chosen['carry_co_ps']}; Y follows CO through the last relay_swap2")
    if not chosen["sum_clock_margin_ps"] > 0:
        raise ValueError(f"carry bench of {name} at {corner} printed sum_clock_margin_ps = "
                         f"{chosen['sum_clock_margin_ps']}; Y rises before CLKS")
    return chosen


def run(bits: int, mix: str, corner_name: str, folder: Path, extracted: Path | None = None) -> dict[str, float]:
    """Run the carry bench of one chain at one corner in its own folder and return its figures."""
    corner = spice.corner(corner_name)
    name = chain(bits, mix)
    extracted = extracted or netlist(bits, mix)
    print(f"carry: running {name} at {corner.name} on {extracted}")
    result = spice.run(simulated(bits, mix, corner, extracted), folder)
    chosen = figures(name, corner.name, result.values)
    print(f"carry: {name} at {corner.name} took {result.seconds:.0f} s, {chosen['delay_per_bit_ps']:.1f} ps a bit "
          f"to CO and {chosen['delay_per_bit_y_ps']:.1f} ps to Y")
    return chosen


def doubling(short: float, long: float, bound: float = DOUBLING_BOUND) -> float:
    """Return the ratio of a chain's carry delay to that of one half as long, failing beyond the bound of 2."""
    if not short > 0 or not long > 0:
        raise ValueError(f"carry delays {short} and {long} ps are not both above 0")
    ratio = long / short
    if abs(ratio / 2 - 1) > bound:
        raise ValueError(f"carry delay ratio {ratio:.3f} lies more than {bound:.0%} from 2")
    return ratio


def rows(results: dict[tuple[int, str, str], dict[str, float]]) -> list[dict[str, str]]:
    """Tabulate each chain and corner, mixes and corners in their own order, with its carry delay over
    that of the 8-bit chain."""
    for bits, mix, corner in results:
        chain(bits, mix)
        spice.corner(corner)
    table = []
    for (bits, mix, corner), values in sorted(results.items(), key=lambda item: (
            MIXES.index(item[0][1]), item[0][0], list(spice.CORNERS).index(item[0][2]))):
        base = results.get((8, mix, corner))
        if base is None:
            raise ValueError(f"no 8-bit {mix} chain at {corner} to set the {bits}-bit one beside")
        row = {"chain": chain(bits, mix), "mix": mix, "bits": str(bits), "corner": corner}
        row.update({figure: f"{values[figure]:.1f}" for figure in COLUMNS[4:8]})
        row["co_over_8_bits"] = f"{values['carry_co_ps'] / base['carry_co_ps']:.3f}"
        table.append(row)
    return table


def source_line(corners: list[str], bits: list[int], mixes: list[str], folder: Path) -> str:
    try:
        shown = folder.resolve().relative_to(ROOT)
    except ValueError:
        shown = folder
    return (f"# Written by {REPORT_GENERATOR} --corners {' '.join(corners)} --bits {' '.join(map(str, bits))} "
            f"(relay/benches/carry.py) from ngspice runs of the carry bench on {shown}/relay_chain{{bits}}_{{mix}}.spice, "
            f"the netlists of signoff extract, for the mixes {' and '.join(mixes)}")


def write_table(path: Path, source: str, results: dict[tuple[int, str, str], dict[str, float]]) -> list[dict]:
    table = rows(results)
    with path.open("w", newline="") as handle:
        handle.write(source + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(table)
    return table


def read_table(path: Path = TABLE) -> tuple[str, list[dict[str, str]]]:
    """Read the growth table: the run that wrote it, and its rows."""
    if not path.is_file():
        raise FileNotFoundError(f"no growth table {path}; run {REPORT_GENERATOR}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"# Written by {REPORT_GENERATOR}"):
        raise ValueError(f"{path}: the first line does not name the run that wrote it")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise ValueError(f"{path}: columns are {reader.fieldnames}, not {', '.join(COLUMNS)}")
    table = []
    for row in reader:
        if None in row.values() or None in row:
            raise ValueError(f"{path}: row {reader.line_num} does not have {len(COLUMNS)} columns")
        for column in COLUMNS[4:]:
            try:
                float(row[column])
            except ValueError:
                raise ValueError(f"{path}: row {reader.line_num} has {column} {row[column]!r}, "
                                 "not a number") from None
        table.append(row)
    if not table:
        raise ValueError(f"{path}: no rows")
    return lines[0].removeprefix("# "), table


def printed(table: list[dict[str, str]]) -> str:
    widths = {column: max(len(column), *(len(row[column]) for row in table)) for column in COLUMNS}
    lines = ["  ".join(column.rjust(widths[column]) for column in COLUMNS)]
    lines += ["  ".join(row[column].rjust(widths[column]) for column in COLUMNS) for row in table]
    return "\n".join(lines)


def growth(corners: list[str], bits: list[int], mixes: list[str], workers: int, out: Path,
           work: Path = WORK, folder: Path = EXTRACTED) -> list[dict[str, str]]:
    """Run the carry bench on every chain and corner, write the growth table and return its rows."""
    if 8 not in bits:
        raise ValueError("the growth table sets every chain beside the 8-bit one; give 8 among --bits")
    for name in corners:
        spice.corner(name)
    jobs = [(count, mix, corner) for count in bits for mix in mixes for corner in corners]
    missing = [netlist(count, mix, folder) for count, mix in {(count, mix) for count, mix, _ in jobs}
               if not netlist(count, mix, folder).is_file()]
    if missing:
        raise FileNotFoundError(f"no extracted netlist {', '.join(sorted(map(str, missing)))}; run make extract")
    spice.pdk_root()
    print(f"carry: {len(jobs)} run{'s' if len(jobs) > 1 else ''} on {workers} worker{'s' if workers > 1 else ''}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(run, job[0], job[1], job[2], work / f"{chain(job[0], job[1])}_{job[2]}",
                                    netlist(job[0], job[1], folder)) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}
    table = write_table(out, source_line(corners, bits, mixes, folder), results)
    print(f"carry: wrote {out}")
    return table


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m relay.benches.carry", description="write the carry benches")
    parser.add_argument("--decks", required=True, help="folder to write the sign-off decks into")
    arguments = parser.parse_args(argv)
    try:
        write_decks(Path(arguments.decks))
    except (OSError, ValueError) as error:
        print(f"carry: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
