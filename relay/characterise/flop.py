"""Flip-flop arcs, setup and hold."""

import math
from dataclasses import dataclass
from pathlib import Path

from relay.characterise.arcs import Arc, Case
from relay.characterise.deck import leakage_deck as deck_leakage
from relay.characterise.deck import (DELAY_THRESHOLD, SETTLE, SLEW_LOWER, SLEW_UPPER, START, Window, hold_time,
                                     max_step, ports_of, ramp_time)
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
    lines = [f"* {cell} {clock} to {arc.pin} at slew {slew * 1e9:.4g} ns, {corner.name}",
             header(corner).rstrip(), f".include {netlist.resolve()}",
             ".param cload=1e-15", ".param level=0",
             f"X1 {' '.join(ports)} {cell}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"V{clock} {clock} 0 PWL(0 0 {START:.6e} 0 {START + fast:.6e} {{vdd}} {preset_fall:.6e} {{vdd}} "
             f"{preset_fall + fast:.6e} 0 {edge:.6e} 0 {edge + ramp:.6e} {{vdd}})",
             f"V{data} {data} 0 PWL(0 {{(1-level)*vdd}} {data_move:.6e} {{(1-level)*vdd}} "
             f"{data_move + fast:.6e} {{level*vdd}})",
             *[f"C{name} {name} 0 {{cload}}" for name in outputs]]
    windows, controls = [], []
    threshold = DELAY_THRESHOLD * corner.vdd
    for load_index, load in enumerate(loads):
        end = edge + ramp + hold_time(load)
        for state_index, case in enumerate(arc.cases):
            level = dict(case.side)[data]
            out_edge = case.output_edge("rise")
            prefix = f"rise_{state_index}_{load_index}"
            windows.append(Window(state_index, load_index, "rise", edge, end))
            crossing = "rise=1" if out_edge == "rise" else "fall=1"
            low, high = (SLEW_LOWER, SLEW_UPPER) if out_edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
            controls += [
                f"alterparam cload={load:.6e}", f"alterparam level={level}", "reset",
                f"tran 2e-12 {end:.6e} 0 {max_step(slew, load):.3e}",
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
    lines = [f"* {cell} {check} of {data} on {clock}, {data} slew {point.pin_slew * 1e9:.4g} ns, "
             f"{clock} slew {point.clock_slew * 1e9:.4g} ns, {corner.name}",
             header(corner).rstrip(), f".include {netlist.resolve()}",
             f".param t_pin={clock_mid:.6e}", ".param preset=0", ".param before=0", ".param after=0",
             f"X1 {' '.join(ports)} {cell}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"V{clock} {clock} 0 PWL(0 0 {START:.6e} 0 {START + fast:.6e} {{vdd}} {preset_fall:.6e} {{vdd}} "
             f"{preset_fall + fast:.6e} 0 {clock_at:.6e} 0 {clock_at + clock_ramp:.6e} {{vdd}})",
             f"V{data} {data} 0 PWL(0 {{preset*vdd}} {hold_move:.6e} {{preset*vdd}} "
             f"{hold_move + fast:.6e} {{before*vdd}} {{t_pin}} {{before*vdd}} "
             f"{{t_pin+{pin_ramp:.6e}}} {{after*vdd}})",
             *[f"C{name} {name} 0 {load:.6e}" for name in outputs]]

    # Bisect in shell variables, which outlive the plots that each probe makes and destroys;
    # the constraint c puts the data's midpoint at the clock's midpoint plus sign times c
    def place(value: str) -> list[str]:
        return [f"let start = {clock_mid - pin_ramp / 2:.9e} + {sign} * ({value})", "alterparam t_pin = $&start",
                "reset", f"tran 2e-12 {stop:.6e} 0 10e-12"]

    controls = []
    for index, edge in enumerate(EDGES):
        preset, before, after = levels(check, edge)
        stored = after if check == "setup" else before
        right_level = stored if follows else 1 - stored
        early, late = max(point.brackets[edge]), min(point.brackets[edge])
        compare = ">" if right_level else "<"
        crossing = "rise=1" if right_level else "fall=1"

        def probe(value: str, verdict: str) -> list[str]:
            return [*place(value), f"meas tran level find v({judged}) at=$sample_at",
                    f"if level {compare} {threshold:.6e}", f"set {verdict} = 1", "else", f"set {verdict} = 0", "end",
                    "destroy all"]

        controls += [f"alterparam preset={preset}", f"alterparam before={before}", f"alterparam after={after}",
                     *place(f"{early + REFERENCE_MARGIN:.9e}"),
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
    lines = [f"* {cell} narrowest {clock} pulses at slew {clock_slew * 1e9:.4g} ns, {corner.name}",
             header(corner).rstrip(), f".include {netlist.resolve()}",
             f".param width={widest:.6e}", f".param ramp={ramp:.6e}", ".param rest=0", ".param level=1",
             ".param peak_time={min(ramp, (width + ramp) / 2)}", ".param flat={max(0, width - ramp)}",
             ".param swing={vdd * peak_time / ramp}",
             f"X1 {' '.join(ports)} {cell}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"V{clock} {clock} 0 PWL(0 0 {START:.6e} 0 {START + fast:.6e} {{vdd}} {preset_fall:.6e} {{vdd}} "
             f"{preset_fall + fast:.6e} {{rest*vdd}} {pulse_at:.6e} {{rest*vdd}} "
             f"{{{pulse_at:.6e}+peak_time}} {{rest*vdd+(1-2*rest)*swing}} "
             f"{{{pulse_at:.6e}+peak_time+flat}} {{rest*vdd+(1-2*rest)*swing}} "
             f"{{{pulse_at:.6e}+2*peak_time+flat}} {{rest*vdd}})",
             f"V{data} {data} 0 PWL(0 {{(1-level)*vdd}} {data_move:.6e} {{(1-level)*vdd}} "
             f"{data_move + fast:.6e} {{level*vdd}})",
             *[f"C{name} {name} 0 {load:.6e}" for name in outputs]]

    # Find the clock's rising midpoint of each probe: the pulse's own for a high pulse, the
    # edge that ends it for a low one
    def probe(value: str, verdict: str, compare: str) -> list[str]:
        return [f"alterparam width = {value}", "reset", f"tran 2e-12 {stop:.6e} 0 10e-12",
                f"meas tran rising when v({clock})={threshold} rise=2", "let sample = rising + $reference",
                f"meas tran level find v({judged}) at=$&sample",
                f"meas tran last find v({judged}) at={stop - 2e-12:.6e}",
                f"if (level {compare} {threshold:.6e}) & (last {compare} {threshold:.6e})",
                f"set {verdict} = 1", "else", f"set {verdict} = 0", "end", "destroy all"]

    controls = []
    index = 0
    for pulse in PULSES:
        for level in DATA_LEVELS:
            right = level if follows else 1 - level
            compare = ">" if right else "<"
            crossing = "rise=1" if right else "fall=1"
            controls += [f"alterparam rest={0 if pulse == 'high' else 1}", f"alterparam level={level}",
                         f"alterparam width = {widest:.9e}", "reset", f"tran 2e-12 {stop:.6e} 0 10e-12",
                         f"meas tran rising when v({clock})={threshold} rise=2",
                         f"meas tran reference_{index} trig v({clock}) val={threshold} rise=2 "
                         f"targ v({judged}) val={threshold} td={pulse_at:.6e} {crossing}",
                         f"print reference_{index}",
                         f"let allowed = reference_{index} * {1 + PUSH_OUT}", "set reference = $&allowed",
                         "destroy all",
                         *bisection(index, early, late,
                                    lambda value, verdict: probe(value, verdict, compare), "value")]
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
