"""Sums bench of the chains."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from relay import spice
from relay.benches import carry
from relay.tile import chains

BENCHES = carry.BENCHES
WORK = carry.ROOT / "build" / "sums"
DECK_GENERATOR = "python -m relay.benches.sums --decks benches"

# Chains that sign-off judges with this bench
SIGNED_BITS = (8, 16, 32)
MIXES = carry.MIXES

# Edges in ns. A and B change only while CLK is low, CI rises after CLK, and CLKS rises last.
# Each output is read at a fixed time after CLKS, and CLK and CLKS fall just after it. CLK stays low
# for the carry bench's precharge, since a carry node and its link take up to 1.25 ns at ss to
# come within 10% of the supply again, and a node left short of it rises on its keeper alone
FIRST_INPUTS = 0.2
CARRY_AFTER_CLOCK = carry.CARRY_AFTER_CLOCK
INPUTS_AFTER_PRECHARGE = carry.CARRY_AFTER_PRECHARGE
CLOCK_AFTER_INPUTS = carry.PRECHARGE - carry.CARRY_AFTER_PRECHARGE
PRECHARGE_AFTER_SAMPLE = 0.1
STOP_AFTER_SAMPLE = 0.05

# Each output is read this long after CLKS starts to rise. A Domino sum comes within 10% of the
# supply about 0.8 ns after CLKS at ss
SAMPLE_AFTER_SUM_CLOCK = 1.0

# CLKS rises this long after CLK where every carry comes from its own slice, about two stages of
# the ripple at ss
SHORT_WAIT = 1.0

# In the ripple operation CLKS rises this long a bit after CI, the clock pair's planned window of
# the carry at ss and 20%
RIPPLE_PER_BIT = 0.7

# A level is right within 10% of its rail, as sign-off's logic check reads one
HIGH = 0.9
LOW = 0.1

# Largest time step, which ngspice takes between edges. On the 8-bit mixed chain at ss the levels
# read agreed within 2 uV with those of 5 ps steps, in under a third of the time
STEP = "20p"

FIGURES = ("wrong_bits", "late_carries")


@dataclass(frozen=True)
class Operation:
    """One addition: its operands, its carry in, and whether its carry ripples through the chain."""
    name: str
    a: int
    b: int
    carry_in: int
    ripple: bool = False

    def sums(self, bits: int) -> tuple[list[int], int]:
        """Return the sum bits from bit 0 and the carry out."""
        total = self.a + self.b + self.carry_in
        return [total >> bit & 1 for bit in range(bits)], total >> bits & 1

    def carries(self, bits: int) -> list[int]:
        """Return the carry into each bit and, last, the carry out."""
        found = [self.carry_in]
        for bit in range(bits):
            a, b = self.a >> bit & 1, self.b >> bit & 1
            found.append(a & b | found[-1] & (a | b))
        return found


def operations(bits: int) -> list[Operation]:
    """Return the fixed operations of a chain, in the order that the bench runs them.

    no_carry keeps every carry low with every sum high, and ripple sends one carry through every
    stage. Each code operation gives every bit A = B, so that bit k generates or kills the carry
    into bit k + 1 on its own and the sum of bit k shows its carry in. Code d sets the carry into
    bit k to digit d of k, so that any two links of the chain differ in at least one operation.
    """
    every = (1 << bits) - 1
    found = [Operation("no_carry", every, 0, 0), Operation("ripple", every, 0, 1, True)]
    for digit in range(bits.bit_length()):
        operand = sum(((bit + 1) >> digit & 1) << bit for bit in range(bits))
        found.append(Operation(f"code{digit}", operand, operand, 0))
    return found


def links(bits: int, mix: str) -> list[tuple[str, bool]]:
    """Return each link between slices as its net, and whether it carries the complemented carry.

    The link into bit k is CI or stage{k-1}_y, and Y is the last. A Domino stage before a TG stage
    hands on its dynamic node CO_N.
    """
    stages = chains.chain_stages(bits, mix)
    found = [("CI", False)]
    for bit in range(bits):
        net = "Y" if bit == bits - 1 else f"stage{bit}_y"
        found.append((net, chains.carry_out(stages, bit) == "CO_N"))
    return found


def link_levels(bits: int, mix: str, chosen: list[Operation]) -> dict[str, tuple[int, ...]]:
    """Return the level of each link in each operation, as the wire carries it."""
    levels = {}
    for position, (net, complemented) in enumerate(links(bits, mix)):
        levels[net] = tuple(operation.carries(bits)[position] ^ complemented for operation in chosen)
    return levels


def check_links_told_apart(bits: int, mix: str, chosen: list[Operation]) -> None:
    """Fail unless every link takes both levels and no two links take the same level in every operation.

    A link drawn from the wrong net, a rail or another link, then gives the stage after it a wrong
    carry in at least one operation, and so a wrong sum.
    """
    levels = link_levels(bits, mix, chosen)
    stuck = [net for net, column in levels.items() if len(set(column)) < 2]
    if stuck:
        raise ValueError(f"{carry.chain(bits, mix)}: links {', '.join(stuck)} keep one level in every operation")
    seen: dict[tuple[int, ...], str] = {}
    for net, column in levels.items():
        if column in seen:
            raise ValueError(f"{carry.chain(bits, mix)}: links {seen[column]} and {net} agree in every operation")
        seen[column] = net


@dataclass(frozen=True)
class Cycle:
    """Edge times of one operation in ns."""
    operation: Operation
    inputs: float
    clock: float
    carry: float
    sum_clock: float
    sample: float
    precharge: float
    carry_fall: float


def schedule(bits: int, chosen: list[Operation]) -> list[Cycle]:
    cycles, start = [], FIRST_INPUTS
    for operation in chosen:
        clock = round(start + CLOCK_AFTER_INPUTS, 6)
        carry_rise = round(clock + CARRY_AFTER_CLOCK, 6)
        if operation.ripple:
            sum_clock = round(carry_rise + RIPPLE_PER_BIT * bits, 6)
        else:
            sum_clock = round(clock + SHORT_WAIT, 6)
        sample = round(sum_clock + SAMPLE_AFTER_SUM_CLOCK, 6)
        precharge = round(sample + PRECHARGE_AFTER_SAMPLE, 6)
        carry_fall = round(precharge + INPUTS_AFTER_PRECHARGE, 6)
        cycles.append(Cycle(operation, start, clock, carry_rise, sum_clock, sample, precharge, carry_fall))
        start = carry_fall
    return cycles


def stop(cycles: list[Cycle]) -> float:
    return round(cycles[-1].sample + STOP_AFTER_SAMPLE, 6)


def bench_name(bits: int, mix: str) -> str:
    return f"sums_chain{bits}_{mix}"


def deck_path(bits: int, mix: str, folder: Path = BENCHES) -> Path:
    return folder / f"{bench_name(bits, mix)}.sp"


def hexadecimal(value: int, bits: int) -> str:
    return f"0x{value:0{(bits + 3) // 4}x}"


def levels(times: list[tuple[float, int]]) -> str:
    """Return a PWL source from low that ramps at each change of level."""
    changes, level = [], 0
    for time, wanted in times:
        if wanted != level:
            changes.append((time, bool(wanted)))
            level = wanted
    return carry.ramp(changes) if changes else "0"


def clocked(cycles: list[Cycle], rise: str, fall: str, taken=lambda cycle: True) -> str:
    """Return a PWL source that rises at one edge of each chosen cycle and falls at another."""
    edges = []
    for cycle in cycles:
        if taken(cycle):
            edges += [(getattr(cycle, rise), True), (getattr(cycle, fall), False)]
    return carry.ramp(edges) if edges else "0"


def judged(bits: int, cycle: Cycle) -> list[tuple[str, str, int]]:
    """Return each output read in one operation: its measure, its node and the level it must have."""
    operation = cycle.operation
    sums, carry_out = operation.sums(bits)
    outputs = [(f"s{bit}", sums[bit]) for bit in range(bits)] + [("co", carry_out), ("y", carry_out)]
    return [(f"{node}_{operation.name}", node, level) for node, level in outputs]


def wrong(measure: str, level: int) -> str:
    return f"({measure} lt high)" if level else f"({measure} gt low)"


def timeline(cycles: list[Cycle]) -> list[str]:
    lines = ["*   operation   inputs  CLK     CI      CLKS    read    CLK and CLKS fall"]
    for cycle in cycles:
        carry_rise = f"{cycle.carry:<7g}" if cycle.operation.carry_in else "-      "
        lines.append(f"*   {cycle.operation.name:<10}  {cycle.inputs:<6g}  {cycle.clock:<6g}  {carry_rise} "
                     f"{cycle.sum_clock:<6g}  {cycle.sample:<6g}  {cycle.precharge:g}")
    return lines


def operation_table(bits: int, chosen: list[Operation]) -> list[str]:
    width = 2 + (bits + 3) // 4
    lines = [f"*   {'operation':<10}  {'A':<{width}}  {'B':<{width}}  CI  {'S':<{width}}  CO"]
    for operation in chosen:
        sums, carry_out = operation.sums(bits)
        total = sum(level << bit for bit, level in enumerate(sums))
        lines.append(f"*   {operation.name:<10}  {hexadecimal(operation.a, bits)}  {hexadecimal(operation.b, bits)}  "
                     f"{operation.carry_in:<2}  {hexadecimal(total, bits)}  {carry_out}")
    return lines


def deck(bits: int, mix: str) -> str:
    """Return the sums bench of one chain, as the committed decks hold it."""
    name = carry.chain(bits, mix)
    chosen = operations(bits)
    check_links_told_apart(bits, mix, chosen)
    cycles = schedule(bits, chosen)
    ripple = next(cycle for cycle in cycles if cycle.operation.ripple)
    inputs = {f"{port}{bit}": f"{port.lower()}{bit}" for bit in range(bits) for port in "AB"}
    sources = []
    for bit in range(bits):
        for port in ("a", "b"):
            wave = levels([(cycle.inputs, getattr(cycle.operation, port) >> bit & 1) for cycle in cycles])
            sources.append(f"V{port}{bit} {port}{bit} 0 {wave}")
    lines = [
        f"sums of fixed operations through {name}, read at a fixed time after CLKS",
        f"* Written by {DECK_GENERATOR} (relay/benches/sums.py); edit the generator, not this deck.",
        "*",
        "* Each operation sets A and B while CLK is low, raises CLK, raises CI after it where CI is 1,",
        "* and raises CLKS last. Every sum, CO and Y is read "
        f"{SAMPLE_AFTER_SUM_CLOCK:g} ns after CLKS starts to rise, and CLK and CLKS",
        f"* then fall together and stay low for {carry.PRECHARGE:g} ns to precharge the chain. A level is right",
        f"* within {LOW:.0%} of its rail, and wrong_bits counts the outputs that are not, over every operation.",
        "*",
        f"* In the ripple operation CLKS rises {ripple.sum_clock - ripple.carry:g} ns after CI, "
        f"{RIPPLE_PER_BIT:g} ns a bit, and late_carries counts",
        "* CO and Y where they are not yet high as CLKS starts to rise. In the others CLKS rises",
        f"* {SHORT_WAIT:g} ns after CLK, since each carry comes from its own slice. Code operation d sets",
        "* A = B in every bit, so that the carry into bit k is digit d of k and the sum of bit k shows it.",
        "* Any two links between slices then differ in some operation, and a link drawn from the wrong",
        "* net gives a wrong sum.",
        "*",
        "* Operations, in hexadecimal",
        *operation_table(bits, chosen),
        "*",
        "* Edges, in ns from the start",
        *timeline(cycles),
        "",
        carry.RAMP,
        "",
        *carry.RAILS,
        f"Vclock clk 0 {clocked(cycles, 'clock', 'precharge')}",
        f"Vsum_clock clks 0 {clocked(cycles, 'sum_clock', 'precharge')}",
        f"Vcarry ci 0 {clocked(cycles, 'carry', 'carry_fall', lambda cycle: cycle.operation.carry_in)}",
        *sources,
        "",
        carry.instance(bits, mix, inputs),
        "",
        ".control",
        "* Let steps grow to 20 ps between edges",
        f"tran {STEP} {carry.ns(stop(cycles))}",
        f"let high = {HIGH:g} * v(supply)[0]",
        f"let low = {LOW:g} * v(supply)[0]",
        "",
        "* Read the carry of the ripple operation as CLKS starts to rise",
        f"meas tran co_at_sum_clock find v(co) at={carry.ns(ripple.sum_clock)}",
        f"meas tran y_at_sum_clock find v(y) at={carry.ns(ripple.sum_clock)}",
        "let late_carries = (co_at_sum_clock lt high) + (y_at_sum_clock lt high)",
    ]
    for cycle in cycles:
        outputs = judged(bits, cycle)
        lines += ["", f"* Read {cycle.operation.name}"]
        lines += [f"meas tran {measure} find v({node}) at={carry.ns(cycle.sample)}" for measure, node, _ in outputs]
        lines.append(f"let wrong_{cycle.operation.name} = "
                     + " + ".join(wrong(measure, level) for measure, _, level in outputs))
    lines += [
        "",
        "* Print the counts",
        "let wrong_bits = " + " + ".join(f"wrong_{cycle.operation.name}" for cycle in cycles),
        *[f'echo "wrong_bits_{cycle.operation.name} = $&wrong_{cycle.operation.name}"' for cycle in cycles],
        *[f'echo "{figure} = $&{figure}"' for figure in FIGURES],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_decks(folder: Path) -> list[Path]:
    """Write the committed decks, one a chain that sign-off judges."""
    paths = []
    for bits in SIGNED_BITS:
        for mix in MIXES:
            path = deck_path(bits, mix, folder)
            path.write_text(deck(bits, mix))
            print(f"sums: wrote {path}")
            paths.append(path)
    return paths


def figures(name: str, corner: str, values: dict[str, float]) -> dict[str, float]:
    """Check one run's counts and return them; every count must be 0."""
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise ValueError(f"sums bench of {name} at {corner} printed no {', '.join(missing)}")
    chosen = {figure: values[figure] for figure in FIGURES}
    for figure, value in chosen.items():
        if value != 0:
            raise ValueError(f"sums bench of {name} at {corner} printed {figure} = {value:g}, not 0")
    return chosen


@dataclass(frozen=True)
class Cost:
    name: str
    corner: str
    seconds: float
    simulated_ns: float


def run(bits: int, mix: str, corner_name: str, folder: Path, extracted: Path | None = None) -> Cost:
    """Run the sums bench of one chain at one corner in its own folder, check it and return its cost."""
    corner = spice.corner(corner_name)
    name = carry.chain(bits, mix)
    extracted = extracted or carry.netlist(bits, mix)
    print(f"sums: running {name} at {corner.name} on {extracted}")
    result = spice.run(spice.with_models(deck(bits, mix), name, corner, extracted), folder)
    figures(name, corner.name, result.values)
    simulated = stop(schedule(bits, operations(bits)))
    print(f"sums: {name} at {corner.name}: every sum right, carry before CLKS, {result.seconds:.0f} core-seconds "
          f"for {simulated:g} ns")
    return Cost(name, corner.name, result.seconds, simulated)


def printed(costs: list[Cost]) -> str:
    lines = [f"{'chain':<18}  {'corner':<6}  {'simulated ns':>12}  {'core-seconds':>12}"]
    lines += [f"{cost.name:<18}  {cost.corner:<6}  {cost.simulated_ns:>12g}  {cost.seconds:>12.0f}" for cost in costs]
    lines.append(f"{'total':<18}  {'':<6}  {'':>12}  {sum(cost.seconds for cost in costs):>12.0f}")
    return "\n".join(lines)


def run_all(bits: list[int], mixes: list[str], corners: list[str], workers: int, work: Path = WORK,
            folder: Path = carry.EXTRACTED) -> list[Cost]:
    """Run the sums bench of every chain at every corner, print each cost and the total."""
    for name in corners:
        spice.corner(name)
    jobs = [(count, mix, corner) for count in bits for mix in mixes for corner in corners]
    missing = sorted({str(carry.netlist(count, mix, folder)) for count, mix, _ in jobs
                      if not carry.netlist(count, mix, folder).is_file()})
    if missing:
        raise FileNotFoundError(f"no extracted netlist {', '.join(missing)}; run make extract")
    spice.pdk_root()
    print(f"sums: {len(jobs)} run{'s' * (len(jobs) > 1)} on {workers} worker{'s' * (workers > 1)}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, count, mix, corner, work / f"{carry.chain(count, mix)}_{corner}",
                               carry.netlist(count, mix, folder)) for count, mix, corner in jobs]
        costs = [future.result() for future in futures]
    print(printed(costs))
    return costs


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m relay.benches.sums",
                                     description="write the sums benches of the chains, or run them and print their cost")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--decks", help="folder to write the sign-off decks into")
    action.add_argument("--run", action="store_true", help="run every deck on the extracted chains")
    parser.add_argument("--bits", nargs="*", type=int, default=list(SIGNED_BITS), help="chain lengths (default 8 16 32)")
    parser.add_argument("--mixes", nargs="*", default=list(MIXES), help="mixes (default mix dom)")
    parser.add_argument("--corners", nargs="*", default=["tt", "ss"], help="corners (default tt ss)")
    parser.add_argument("--workers", type=int, default=None,
                        help="parallel ngspice runs (default RELAY_WORKERS, else 1)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.decks:
            write_decks(Path(arguments.decks))
            return 0
        if arguments.workers is None:
            stated = os.environ.get("RELAY_WORKERS", "1")
            if not stated.isdigit():
                raise ValueError(f"RELAY_WORKERS={stated} is not a whole number")
            arguments.workers = int(stated)
        if arguments.workers < 1:
            raise ValueError(f"--workers takes 1 or more, not {arguments.workers}")
        for bits in arguments.bits:
            for mix in arguments.mixes:
                carry.chain(bits, mix)
        run_all(arguments.bits, arguments.mixes, arguments.corners, arguments.workers)
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"sums: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
