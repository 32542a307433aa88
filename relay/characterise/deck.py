"""Characterisation decks."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from relay.characterise.arcs import Arc
from relay.spice import Corner, header

# Thresholds, as in the kit's Liberty
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

# Timing of one transient: settle, ramp up, hold, ramp down, hold. Each transient starts from
# an operating point, so the first edge needs only a short lead
START = 0.2e-9
SETTLE = 1.5e-9
SETTLE_PER_FARAD = 60e-9 / 1e-12

# Time step: an eighth of the fastest output edge that the load allows. A cell with gain
# switches its output in about 20 ps into a light load even when its input ramps over
# nanoseconds, so the input's slew must not widen the step. The least growth of a 20% to
# 80% time with load in this library is 3.8 ns/pF, and the rule takes a little less
STEP = 2e-12
MAX_STEP = 40e-12
FASTEST_SLEW = 20e-12
SLEW_PER_FARAD = 3.5e-9 / 1e-12
STEPS_PER_SLEW = 8

# Steps are whole multiples of this. ngspice at times stops with "timestep too small" at a
# PWL corner for some step values, 3.184 ps among them, and each of the few values that this
# grid leaves has run clean through a whole characterisation at both corners
STEP_GRID = 0.5e-12

# Largest time step of a bisection probe, whose edges all have fixed slews
PROBE_STEP = 10e-12


def ports_of(netlist: Path, cell: str) -> list[str]:
    """Read the port order of the extracted subcircuit."""
    if not netlist.is_file():
        raise FileNotFoundError(f"no extracted netlist {netlist}; run signoff extract first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{netlist}: no subcircuit {cell}")


def ramp_time(slew: float) -> float:
    """Rail-to-rail time of a straight ramp whose 20% to 80% time is the slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def hold_time(load: float) -> float:
    return SETTLE + SETTLE_PER_FARAD * load


def max_step(load: float) -> float:
    """Largest time step of a transient whose outputs carry this load."""
    fastest = FASTEST_SLEW + SLEW_PER_FARAD * load
    step = math.floor(round(fastest / STEPS_PER_SLEW / STEP_GRID, 6)) * STEP_GRID
    return min(MAX_STEP, max(STEP, step))


@dataclass(frozen=True)
class Window:
    state: int
    load: int
    edge: str
    start: float
    end: float


def output_loads(outputs: list[str], swept: str, side_loads: dict[str, float] | None) -> list[str]:
    """Capacitor lines: the swept output starts at 1 fF, every other takes its side load, or
    the swept load too where outputs are loaded alike."""
    return [f"C{name} {name} 0 1e-15" if side_loads is None or name == swept
            else f"C{name} {name} 0 {side_loads[name]:.6e}" for name in outputs]


def set_loads(outputs: list[str], swept: str, side_loads: dict[str, float] | None, load: float) -> list[str]:
    """Control lines that give the swept load to the capacitors of output_loads that carry it."""
    return [f"alter C{name} = {load:.6e}" for name in outputs if side_loads is None or name == swept]


def set_levels(side: tuple[tuple[str, int], ...], vdd: float, skip: tuple[str, ...] = ()) -> list[str]:
    """Control lines that set each held input's DC source to its level, but for those in skip."""
    return [f"alter V{name} dc = {level * vdd:g}" for name, level in side if name not in skip]


def pwl(points: list[tuple[float | str, float | str]]) -> str:
    """PWL corners, where a time or level may also be a shell reference such as $&start."""
    def word(value: float | str, style: str) -> str:
        return value if isinstance(value, str) else format(value, style)

    return " ".join(f"{word(time, '.9e')} {word(level, '.6g')}" for time, level in points)


def set_pwl(source: str, points: list[tuple[float | str, float | str]]) -> str:
    """A control line that gives a PWL source new corners.

    The arc, setup, hold and pulse decks change sources and capacitors with alter rather than
    alterparam, which needs a reset that parses the kit's model library again, a tenth of a
    second each transient.
    """
    return f"alter @{source}[pwl] = [ {pwl(points)} ]"


def arc_deck(cell: str, netlist: Path, corner: Corner, arc: Arc, inputs: list[str],
             outputs: list[str], slew: float, loads: list[float],
             side_loads: dict[str, float] | None = None, raised_slew: float = 0.0) -> tuple[str, list[Window]]:
    """Write a deck that runs one arc at one slew over every load and side state.

    The related input rises and, if the arc times both edges, then falls once in each
    transient. Without side loads every output carries the swept load, as in a cell whose
    other outputs are loaded alike; with them, each other output carries its own. The arc's
    raised inputs rise at raised_slew after precharge, and the related edge follows once
    they have settled.
    """
    ports = ports_of(netlist, cell)
    ramp = ramp_time(slew)
    raised_ramp = ramp_time(raised_slew)
    rise_at = START + raised_ramp + SETTLE if arc.raised else START
    vdd = corner.vdd
    lines = [f"* {cell} {arc.related} to {arc.pin} at slew {slew * 1e9:.4g} ns, {corner.name}",
             header(corner).rstrip(), f".include {netlist.resolve()}",
             f"X1 {' '.join(ports)} {cell}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    for name in inputs:
        if name in arc.raised:
            lines.append(f"V{name} {name} 0 PWL(0 0 {START:.6e} 0 {START + raised_ramp:.6e} {{vdd}})")
        elif name != arc.related:
            lines.append(f"V{name} {name} 0 0")

    def timing(load: float) -> tuple[float, float, list[tuple[float, float]]]:
        """Fall time, stop time and the related input's corners of one load's transients."""
        hold = hold_time(load)
        rise_end = rise_at + ramp + hold
        if "fall" in arc.edges:
            fall_at, stop = rise_end, rise_end + ramp + hold
        else:
            # Hold the related input high past the end of a run that times its rise only
            fall_at, stop = rise_end + 1e-9, rise_end
        return fall_at, stop, [(0, 0), (rise_at, 0), (rise_at + ramp, vdd), (fall_at, vdd), (fall_at + ramp, 0)]

    lines += output_loads(outputs, arc.pin, side_loads)
    lines.append(f"V{arc.related} {arc.related} 0 PWL({pwl(timing(loads[0])[2])})")

    windows, controls = [], []
    for load_index, load in enumerate(loads):
        hold = hold_time(load)
        fall_at, stop, related = timing(load)
        for state_index, case in enumerate(arc.cases):
            tag = f"{state_index}_{load_index}"
            controls += [*set_loads(outputs, arc.pin, side_loads, load), set_pwl(f"V{arc.related}", related),
                         *set_levels(case.side, vdd, arc.raised),
                         f"tran {STEP:.3e} {stop:.6e} 0 {max_step(load):.3e}",
                         f"let vdd_level = {vdd}",
                         "let supply = -vdd_level*i(VVDD)",
                         "let sides = 0*time"]
            for name, level in case.side:
                if level:
                    controls.append(f"let sides = sides - vdd_level*i(V{name})")
            for edge, start in (("rise", rise_at), ("fall", fall_at)):
                if edge not in arc.edges:
                    continue
                out_edge = case.output_edge(edge)
                prefix = f"{edge}_{tag}"
                end = start + ramp + hold
                windows.append(Window(state_index, load_index, edge, start, end))
                trigger = "rise=1" if edge == "rise" else "fall=1"
                crossing = "rise=1" if out_edge == "rise" else "fall=1"
                low, high = (SLEW_LOWER, SLEW_UPPER) if out_edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
                controls += [
                    f"meas tran delay_{prefix} trig v({arc.related}) val={DELAY_THRESHOLD * vdd} td={start:.6e} {trigger} "
                    f"targ v({arc.pin}) val={DELAY_THRESHOLD * vdd} td={start:.6e} {crossing}",
                    f"meas tran slew_{prefix} trig v({arc.pin}) val={low * vdd} td={start:.6e} {crossing} "
                    f"targ v({arc.pin}) val={high * vdd} td={start:.6e} {crossing}",
                    f"meas tran supply_{prefix} integ supply from={start:.6e} to={end:.6e}",
                    f"meas tran sides_{prefix} integ sides from={start:.6e} to={end:.6e}",
                    f"meas tran charge_{prefix} integ i(V{arc.related}) from={start:.6e} to={end:.6e}",
                    f"meas tran rest_{prefix} find supply at={end - 1e-12:.6e}",
                    f"meas tran restsides_{prefix} find sides at={end - 1e-12:.6e}",
                ]
    lines += [".control", *controls, ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


_TAG = re.compile(r"^(delay|slew|supply|sides|charge|rest|restsides)_(rise|fall)_(\d+)_(\d+)$")


def read_arc(values: dict[str, float], windows: list[Window]) -> dict:
    """Gather the figures of one arc run by window; a window with a figure missing is an error."""
    found = {}
    for name, value in values.items():
        if match := _TAG.match(name):
            found[(match[2], int(match[3]), int(match[4]), match[1])] = value
    table = {}
    for window in windows:
        figures = {}
        for kind in ("delay", "slew", "supply", "sides", "charge", "rest", "restsides"):
            key = (window.edge, window.state, window.load, kind)
            if key not in found:
                raise ValueError(f"no {kind} for the {window.edge} edge, side state {window.state}, load {window.load}")
            figures[kind] = found[key]
        table[(window.edge, window.state, window.load)] = figures | {"window": window.end - window.start}
    return table


def capacitance_deck(cell: str, netlist: Path, corner: Corner, pins: tuple[str, ...], inputs: list[str],
                     outputs: list[str], slew: float, loads: dict[str, float]) -> str:
    """Write a deck that raises and lowers each pin in turn with every other input low.

    It measures the charge that each edge of the pin draws, in the state where a Domino
    cell's data inputs are set, precharge.
    """
    ports = ports_of(netlist, cell)
    ramp = ramp_time(slew)
    rise_end = START + ramp + SETTLE
    stop = rise_end + ramp + SETTLE
    lines = [f"* {cell} capacitance of {', '.join(pins)} in precharge at slew {slew * 1e9:.4g} ns, {corner.name}",
             header(corner).rstrip(), f".include {netlist.resolve()}",
             *[f".param t_{pin}=1" for pin in pins],
             f"X1 {' '.join(ports)} {cell}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    for name in inputs:
        if name in pins:
            lines.append(f"V{name} {name} 0 PWL(0 0 {{t_{name}}} 0 {{t_{name}+{ramp:.6e}}} {{vdd}} "
                         f"{{t_{name}+{rise_end - START:.6e}}} {{vdd}} {{t_{name}+{rise_end - START + ramp:.6e}}} 0)")
        else:
            lines.append(f"V{name} {name} 0 0")
    lines += [f"C{name} {name} 0 {loads[name]:.6e}" for name in outputs]
    controls = []
    for pin in pins:
        controls += [*[f"alterparam t_{other}={START if other == pin else 1}" for other in pins], "reset",
                     f"tran {STEP:.3e} {stop:.6e} 0 {max_step(0.0):.3e}",
                     f"meas tran charge_rise_{pin} integ i(V{pin}) from={START:.6e} to={rise_end:.6e}",
                     f"meas tran charge_fall_{pin} integ i(V{pin}) from={rise_end:.6e} to={stop:.6e}"]
    lines += [".control", *controls, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitance(values: dict[str, float], pins: tuple[str, ...], vdd: float) -> dict[str, float]:
    """Charge over swing of each pin, the mean of its two edges; a missing figure is an error."""
    found = {}
    for pin in pins:
        charges = []
        for edge in ("rise", "fall"):
            key = f"charge_{edge}_{pin}".lower()
            if key not in values:
                raise ValueError(f"no {key} in the capacitance run")
            charges.append(abs(values[key]))
        found[pin] = sum(charges) / len(charges) / vdd
    return found


def leakage_deck(cell: str, netlist: Path, corner: Corner, inputs: list[str], outputs: list[str],
                 nodeset: str = "") -> tuple[str, list[dict]]:
    """Write a deck that finds the standing power of every input state, each an operating point,
    from a nodeset line if one is given."""
    ports = ports_of(netlist, cell)
    lines = [f"* {cell} leakage, {corner.name}", header(corner).rstrip(), f".include {netlist.resolve()}",
             *[f".param level_{name}=0" for name in inputs],
             f"X1 {' '.join(ports)} {cell}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             *[f"V{name} {name} 0 {{level_{name}*vdd}}" for name in inputs],
             *[f"C{name} {name} 0 1f" for name in outputs], *([nodeset] if nodeset else []), ".control"]
    states = []
    for index in range(2 ** len(inputs)):
        state = {name: (index >> (len(inputs) - 1 - bit)) & 1 for bit, name in enumerate(inputs)}
        states.append(state)
        power = [f"-{corner.vdd}*i(VVDD)"] + [f"-{corner.vdd}*i(V{name})" for name in inputs if state[name]]
        lines += [*[f"alterparam level_{name}={level}" for name, level in state.items()], "reset", "op",
                  f"let leak_{index} = {' + '.join(power)}", f"print leak_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", states
