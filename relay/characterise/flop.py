"""Flip-flop arcs, setup and hold."""

import math
from dataclasses import dataclass
from pathlib import Path

from relay.characterise.arcs import Arc, Case
from relay.characterise.deck import leakage_deck as deck_leakage
from relay.characterise.deck import (DELAY_THRESHOLD, PROBE_STEP, SETTLE, SLEW_LOWER, SLEW_UPPER, START, STEP,
                                     Window, hold_time, max_step, ports_of, pwl, ramp_time, set_loads, set_pwl)
from relay.characterise.setup import BracketError, bisection, neighbour_bracket
from relay.spice import Corner, header

# Preset: a fast clock pulse stores the level that each run starts from
PRESET_HIGH = 1e-9
PRESET_LOW = 0.5e-9

# A probe is right when the output has passed its midpoint by the clean clock-to-output
# delay plus this share of it, so that a capture pushed out by more is a failure
PUSH_OUT = 0.1

# The reference capture has its data this far outside the bracket
REFERENCE_MARGIN = 0.5e-9

# First brackets (s): setup is the data's 50% time before the clock's, hold its 50% time
# after the clock's; each check is right at the bracket's upper end and wrong at its lower
FIRST_BRACKETS = {"setup": (-0.2e-9, 0.5e-9), "hold": (-0.4e-9, 0.3e-9)}
CHECKS = ("setup", "hold")
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
EDGES = ("rise", "fall")


# Stop times are whole multiples of this, since ngspice at times fails its last step with
# "timestep too small" when a stop time falls between its steps
STOP_GRID = 0.1e-9


def round_stop(time: float) -> float:
    """Round a transient's stop time up to the stop grid."""
    return math.ceil(round(time / STOP_GRID, 6)) * STOP_GRID


@dataclass(frozen=True)
class Point:
    pin_slew: float
    clock_slew: float
    brackets: dict[str, tuple[float, float]]


def clock_arcs(sequential: dict, outputs: list[str]) -> list[Arc]:
    """One rising-edge arc a output, with the data's two levels as its side states."""
    data, state = sequential["data"], sequential["state"][0]
    arcs = []
    for output in outputs:
        follows = sequential["outputs"][output] == state
        cases = (Case(((data, 1),), follows), Case(((data, 0),), not follows))
        arcs.append(Arc(output, sequential["clock"], cases, edges=("rise",)))
    return arcs


def edge_behaviour(sequential: dict):
    """The outputs either side of a clock edge in the clock deck, which stores !D before it.

    The table folding reads this to find which outputs move and which rise.
    """
    clock, data, state = sequential["clock"], sequential["data"], sequential["state"][0]

    def behaviour(**levels) -> dict[str, int]:
        stored = levels[data] if levels[clock] else 1 - levels[data]
        return {pin: stored if held == state else 1 - stored for pin, held in sequential["outputs"].items()}

    return behaviour


def clock_deck(cell: str, netlist: Path, corner: Corner, arc: Arc, sequential: dict, inputs: list[str],
               outputs: list[str], slew: float, loads: list[float], fast_slew: float) -> tuple[str, list[Window]]:
    """Write a deck that times the clock's rising edge to one output over every load and data level.

    A fast clock pulse first stores the complement of the data level, the data then moves
    to its level at the fast slew, and the clock rises at the table's slew. Every output
    carries the swept load, as for a cell whose outputs are loaded alike.
    """
    clock, data = sequential["clock"], sequential["data"]
    others = [name for name in inputs if name not in (clock, data)]
    if others:
        raise ValueError(f"{cell}: a flip-flop with inputs besides {clock} and {data}: {', '.join(others)}")
    ports = ports_of(netlist, cell)
    fast, ramp = ramp_time(fast_slew), ramp_time(slew)

    # Store the complement, move the data, then time the clock's edge once all has settled
    preset_fall = START + fast + PRESET_HIGH
    data_move = preset_fall + fast + PRESET_LOW
    edge = data_move + fast + SETTLE

    def moved(case: Case) -> list[tuple[float, float]]:
        """Corners of the data: the complement of its level until the move, then the level."""
        level = dict(case.side)[data]
        return [(0, (1 - level) * corner.vdd), (data_move, (1 - level) * corner.vdd),
                (data_move + fast, level * corner.vdd)]

    lines = [f"* {cell} {clock} to {arc.pin} at slew {slew * 1e9:.4g} ns, {corner.name}",
             header(corner).rstrip(), f".include {netlist.resolve()}",
             f"X1 {' '.join(ports)} {cell}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"V{clock} {clock} 0 PWL(0 0 {START:.6e} 0 {START + fast:.6e} {{vdd}} {preset_fall:.6e} {{vdd}} "
             f"{preset_fall + fast:.6e} 0 {edge:.6e} 0 {edge + ramp:.6e} {{vdd}})",
             f"V{data} {data} 0 PWL({pwl(moved(arc.cases[0]))})",
             *[f"C{name} {name} 0 1e-15" for name in outputs]]
    windows, controls = [], []
    threshold = DELAY_THRESHOLD * corner.vdd
    for load_index, load in enumerate(loads):
        end = edge + ramp + hold_time(load)
        for state_index, case in enumerate(arc.cases):
            out_edge = case.output_edge("rise")
            prefix = f"rise_{state_index}_{load_index}"
            windows.append(Window(state_index, load_index, "rise", edge, end))
            crossing = "rise=1" if out_edge == "rise" else "fall=1"
            low, high = (SLEW_LOWER, SLEW_UPPER) if out_edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
            controls += [
                *set_loads(outputs, arc.pin, None, load), set_pwl(f"V{data}", moved(case)),
                f"tran {STEP:.3e} {end:.6e} 0 {max_step(load):.3e}",
                f"let vdd_level = {corner.vdd}", "let supply = -vdd_level*i(VVDD)", "let sides = 0*time",
                f"meas tran delay_{prefix} trig v({clock}) val={threshold} td={edge:.6e} rise=1 "
                f"targ v({arc.pin}) val={threshold} td={edge:.6e} {crossing}",
                f"meas tran slew_{prefix} trig v({arc.pin}) val={low * corner.vdd} td={edge:.6e} {crossing} "
                f"targ v({arc.pin}) val={high * corner.vdd} td={edge:.6e} {crossing}",
                f"meas tran supply_{prefix} integ supply from={edge:.6e} to={end:.6e}",
                f"meas tran sides_{prefix} integ sides from={edge:.6e} to={end:.6e}",
                f"meas tran charge_{prefix} integ i(V{clock}) from={edge:.6e} to={end:.6e}",
                f"meas tran rest_{prefix} find supply at={end - 1e-12:.6e}",
                f"meas tran restsides_{prefix} find sides at={end - 1e-12:.6e}",
            ]
    lines += [".control", *controls, ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def levels(check: str, edge: str) -> tuple[int, int, int]:
    """Data levels of a probe: stored by the preset, held before the constrained move, and after it.

    A setup probe moves the data to the level it must store. A hold probe holds the level it
    must store and moves away from it. Either way the right output is the complement of
    the preset's, so that a right probe is always a stored change.
    """
    new = 1 if edge == "rise" else 0
    if check == "setup":
        return 1 - new, 1 - new, new
    return new, 1 - new, new


def constraint_deck(cell: str, netlist: Path, corner: Corner, check: str, sequential: dict, judged: str,
                    inputs: list[str], outputs: list[str], fast_slew: float, point: Point, load: float) -> str:
    """Write a deck that bisects one check of one table point for both data edges.

    Each edge first stores the reference clock-to-output delay with the data far outside
    the bracket, then probes both ends of the bracket and halves it six times or down to
    2 ps. A probe is judged by the judged output's level at the reference delay plus 10%
    after the clock's midpoint.
    """
    if check not in CHECKS:
        raise ValueError(f"unknown check {check}; checks are {', '.join(CHECKS)}")
    clock, data = sequential["clock"], sequential["data"]
    follows = sequential["outputs"][judged] == sequential["state"][0]
    ports = ports_of(netlist, cell)
    fast, pin_ramp, clock_ramp = (ramp_time(slew) for slew in (fast_slew, point.pin_slew, point.clock_slew))
    sign = -1 if check == "setup" else 1
    span = max(abs(value) for bracket in point.brackets.values() for value in bracket) + REFERENCE_MARGIN

    # Place the clock so that the earliest data move starts after the preset has settled
    preset_fall = START + fast + PRESET_HIGH
    hold_move = preset_fall + fast + PRESET_LOW
    clock_mid = hold_move + fast + SETTLE + pin_ramp + span + clock_ramp / 2
    clock_at = clock_mid - clock_ramp / 2
    stop = round_stop(clock_mid + clock_ramp / 2 + SETTLE)
    threshold = DELAY_THRESHOLD * corner.vdd

    def moves(start: float | str, finish: float | str, preset: int, before: int,
              after: int) -> list[tuple[float | str, float | str]]:
        """The data's corners: the preset level, the level before the constrained move, and after it."""
        first, held, last = (level * corner.vdd for level in (preset, before, after))
        return [(0, first), (hold_move, first), (hold_move + fast, held), (start, held), (finish, last)]

    # Start the data source at the first edge's reference capture, as the first probe alters it
    start = clock_mid - pin_ramp / 2 + sign * (max(point.brackets[EDGES[0]]) + REFERENCE_MARGIN)
    reference_corners = moves(start, start + pin_ramp, *levels(check, EDGES[0]))
    lines = [f"* {cell} {check} of {data} on {clock}, {data} slew {point.pin_slew * 1e9:.4g} ns, "
             f"{clock} slew {point.clock_slew * 1e9:.4g} ns, {corner.name}",
             header(corner).rstrip(), f".include {netlist.resolve()}",
             f"X1 {' '.join(ports)} {cell}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"V{clock} {clock} 0 PWL(0 0 {START:.6e} 0 {START + fast:.6e} {{vdd}} {preset_fall:.6e} {{vdd}} "
             f"{preset_fall + fast:.6e} 0 {clock_at:.6e} 0 {clock_at + clock_ramp:.6e} {{vdd}})",
             f"V{data} {data} 0 PWL({pwl(reference_corners)})",
             *[f"C{name} {name} 0 {load:.6e}" for name in outputs]]

    # Bisect in shell variables, which outlive the plots that each probe makes and destroys;
    # the constraint c puts the data's midpoint at the clock's midpoint plus sign times c
    def place(value: str, preset: int, before: int, after: int) -> list[str]:
        return [f"let start = {clock_mid - pin_ramp / 2:.9e} + {sign} * ({value})",
                f"let finish = start + {pin_ramp:.9e}",
                set_pwl(f"V{data}", moves("$&start", "$&finish", preset, before, after)),
                f"tran {STEP:.3e} {stop:.6e} 0 {PROBE_STEP:.3e}"]

    controls = []
    for index, edge in enumerate(EDGES):
        preset, before, after = levels(check, edge)
        stored = after if check == "setup" else before
        right_level = stored if follows else 1 - stored
        early, late = max(point.brackets[edge]), min(point.brackets[edge])
        compare = ">" if right_level else "<"
        crossing = "rise=1" if right_level else "fall=1"

        def probe(value: str, verdict: str) -> list[str]:
            return [*place(value, preset, before, after), f"meas tran level find v({judged}) at=$sample_at",
                    f"if level {compare} {threshold:.6e}", f"set {verdict} = 1", "else", f"set {verdict} = 0", "end",
                    "destroy all"]

        controls += [*place(f"{early + REFERENCE_MARGIN:.9e}", preset, before, after),
                     f"meas tran reference_{index} trig v({clock}) val={threshold} td={clock_at:.6e} rise=1 "
                     f"targ v({judged}) val={threshold} td={clock_at:.6e} {crossing}",
                     f"print reference_{index}",
                     f"let sample_time = {clock_mid:.9e} + reference_{index} * {1 + PUSH_OUT}",
                     "set sample_at = $&sample_time", "destroy all",
                     *bisection(index, early, late, probe, "value")]
    lines += [".control", *controls, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_constraint(values: dict[str, float], check: str) -> dict[str, dict]:
    """Take each data edge's bound; a bracket whose two ends agree, or a reference capture that
    came before the clock, is an error."""
    found = {}
    for index, edge in enumerate(EDGES):
        keys = [f"{kind}_{index}" for kind in ("reference", "early_right", "late_right", "value", "width")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise ValueError(f"{check} of the data's {edge}: no {', '.join(missing)} in the run")
        reference, early_right, late_right, value, width = (values[key] for key in keys)
        if not reference > 0:
            raise ValueError(f"{check} of the data's {edge}: the reference capture took {reference * 1e12:.1f} ps")
        if bool(early_right) == bool(late_right):
            verdict = "right" if early_right else "wrong"
            raise BracketError(f"{check} of the data's {edge}: both ends of the bracket are {verdict}")
        found[edge] = {"value": value, "width": width, "reference": reference}
    return found


# Clock pulses: the high pulse lets the slave take the data, the low pulse the master
PULSES = ("high", "low")
PULSE_BRACKET = (5e-12, 0.6e-9)
DATA_LEVELS = (1, 0)


def pulse_bracket(clock_slew: float) -> tuple[float, float]:
    """Bracket of the narrowest pulse (50% to 50%), wider by the clock's ramp, since a pulse
    shorter than its ramp never reaches the far rail."""
    low, high = PULSE_BRACKET
    return low, high + ramp_time(clock_slew)


def pulse_deck(cell: str, netlist: Path, corner: Corner, sequential: dict, judged: str, inputs: list[str],
               outputs: list[str], fast_slew: float, clock_slew: float, load: float) -> str:
    """Write a deck that bisects the narrowest high and low clock pulse at one clock slew, for
    both data levels.

    A high pulse must let the slave take the data that the master holds. A low pulse, from a
    clock that rests high, must let the master take new data before the rising edge passes it
    on. A pulse narrower than its ramp is a triangle that still crosses the midpoint twice, the
    width apart. A probe is right when the judged output has passed its midpoint at the clean
    delay plus 10% after the clock's rising midpoint, and is still there at the end.
    """
    clock, data = sequential["clock"], sequential["data"]
    follows = sequential["outputs"][judged] == sequential["state"][0]
    ports = ports_of(netlist, cell)
    fast, ramp = ramp_time(fast_slew), ramp_time(clock_slew)
    early, late = max(pulse_bracket(clock_slew)), min(pulse_bracket(clock_slew))
    widest = early + REFERENCE_MARGIN
    preset_fall = START + fast + PRESET_HIGH
    data_move = preset_fall + fast + PRESET_LOW
    pulse_at = data_move + fast + SETTLE
    stop = round_stop(pulse_at + widest + 2 * ramp + SETTLE)
    threshold = DELAY_THRESHOLD * corner.vdd
    vdd = corner.vdd

    def clock_corners(rest: int, up: float | str, top: float | str, across: float | str,
                      down: float | str) -> list[tuple[float | str, float | str]]:
        """The preset pulse, then a pulse away from the rest level that reaches top at up, leaves
        it at across and is back at down; each may be a number or a shell reference."""
        return [(0, 0), (START, 0), (START + fast, vdd), (preset_fall, vdd), (preset_fall + fast, rest * vdd),
                (pulse_at, rest * vdd), (up, top), (across, top), (down, rest * vdd)]

    def data_corners(level: int) -> list[tuple[float, float]]:
        return [(0, (1 - level) * vdd), (data_move, (1 - level) * vdd), (data_move + fast, level * vdd)]

    # Start the clock at the widest high pulse, as the first reference run alters it
    widest_high = clock_corners(0, pulse_at + ramp, vdd, pulse_at + widest, pulse_at + widest + ramp)
    lines = [f"* {cell} narrowest {clock} pulses at slew {clock_slew * 1e9:.4g} ns, {corner.name}",
             header(corner).rstrip(), f".include {netlist.resolve()}",
             f"X1 {' '.join(ports)} {cell}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"V{clock} {clock} 0 PWL({pwl(widest_high)})",
             f"V{data} {data} 0 PWL({pwl(data_corners(DATA_LEVELS[0]))})",
             *[f"C{name} {name} 0 {load:.6e}" for name in outputs]]

    # Shape a pulse of the width in the shell variable or number value: a triangle of height
    # vdd * peak / ramp when it is narrower than its ramp
    def shape(value: str, rest: int) -> list[str]:
        level = f"{rest * vdd:g}"
        return [f"let width = {value}", f"let peak = (width + {ramp:.9e}) / 2",
                f"if peak > {ramp:.9e}", f"let peak = {ramp:.9e}", "end",
                f"let flat = width - {ramp:.9e}", "if flat < 0", "let flat = 0", "end",
                f"let top = {level} + {1 - 2 * rest} * {vdd} * peak / {ramp:.9e}",
                f"let up = {pulse_at:.9e} + peak", "let across = up + flat", "let down = across + peak",
                set_pwl(f"V{clock}", clock_corners(rest, "$&up", "$&top", "$&across", "$&down")),
                f"tran {STEP:.3e} {stop:.6e} 0 {PROBE_STEP:.3e}"]

    # Find the clock's rising midpoint of each probe: the pulse's own for a high pulse, the
    # edge that ends it for a low one
    def probe(value: str, verdict: str, compare: str, rest: int) -> list[str]:
        return [*shape(value, rest),
                f"meas tran rising when v({clock})={threshold} rise=2", "let sample = rising + $reference",
                f"meas tran level find v({judged}) at=$&sample",
                f"meas tran last find v({judged}) at={stop - 2e-12:.6e}",
                f"if (level {compare} {threshold:.6e}) & (last {compare} {threshold:.6e})",
                f"set {verdict} = 1", "else", f"set {verdict} = 0", "end", "destroy all"]

    controls = []
    index = 0
    for pulse in PULSES:
        rest = 0 if pulse == "high" else 1
        for level in DATA_LEVELS:
            right = level if follows else 1 - level
            compare = ">" if right else "<"
            crossing = "rise=1" if right else "fall=1"
            controls += [set_pwl(f"V{data}", data_corners(level)), *shape(f"{widest:.9e}", rest),
                         f"meas tran rising when v({clock})={threshold} rise=2",
                         f"meas tran reference_{index} trig v({clock}) val={threshold} rise=2 "
                         f"targ v({judged}) val={threshold} td={pulse_at:.6e} {crossing}",
                         f"print reference_{index}",
                         f"let allowed = reference_{index} * {1 + PUSH_OUT}", "set reference = $&allowed",
                         "destroy all",
                         *bisection(index, early, late,
                                    lambda value, verdict: probe(value, verdict, compare, rest), "value")]
            index += 1
    lines += [".control", *controls, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pulses(values: dict[str, float]) -> dict[str, dict]:
    """Take each pulse's narrowest width over both data levels; a bracket whose two ends agree, or a
    reference capture that came before the clock, is an error."""
    found = {}
    index = 0
    for pulse in PULSES:
        widths = []
        for level in DATA_LEVELS:
            keys = [f"{kind}_{index}" for kind in ("reference", "early_right", "late_right", "value", "width")]
            missing = [key for key in keys if key not in values]
            if missing:
                raise ValueError(f"{pulse} pulse with data {level}: no {', '.join(missing)} in the run")
            reference, early_right, late_right, value, width = (values[key] for key in keys)
            if not reference > 0:
                raise ValueError(f"{pulse} pulse with data {level}: the reference capture took "
                                 f"{reference * 1e12:.1f} ps")
            if bool(early_right) == bool(late_right):
                verdict = "right" if early_right else "wrong"
                raise BracketError(f"{pulse} pulse with data {level}: both ends of the bracket are {verdict}")
            widths.append((value, width, level))
            index += 1
        value, width, level = max(widths)
        found[pulse] = {"value": value, "width": width, "level": level}
    return found


def leakage_deck(cell: str, netlist: Path, corner: Corner, sequential: dict, inputs: list[str],
                 outputs: list[str]) -> tuple[str, list[dict]]:
    """Write a deck that finds the standing power of every input state of a flip-flop.

    A bare operating point may leave a latch in the middle of its loop, which then draws
    microamperes, so each operating point starts from a nodeset of the storage nodes at the
    levels that the data stores, and the latches settle there. A transient would do as well
    only after tens of nanoseconds, while the floating stack nodes of the clocked inverters
    drift.
    """
    data = sequential["data"]
    levels = {True: f"level_{data}*vdd", False: f"(1-level_{data})*vdd"}
    nodeset = " ".join(f"v(x1.{node})={{{levels[follows]}}}" for node, follows in sequential["nodes"].items())
    return deck_leakage(cell, netlist, corner, inputs, outputs, f".nodeset {nodeset}")
