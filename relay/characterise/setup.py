"""Setup of a late input before a Domino clock, by bisection inside ngspice."""

from dataclasses import dataclass
from pathlib import Path

from relay.characterise.arcs import Case
from relay.characterise.deck import PROBE_STEP, SETTLE, START, STEP, ports_of, pwl, ramp_time, set_levels, set_pwl
from relay.spice import Corner, header

# Bisection: six steps, or stop once the bracket is this narrow
STEPS = 6
RESOLUTION = 2e-12

# A probe is right when the judged output lies within this share of the supply of its rail
RIGHT_SHARE = 0.1

# Pause between the raised clock's ramp and the earliest arrival of the pin
CLOCK_PAUSE = 0.1e-9

# The first table point's bracket (s, arrival of the pin before the related clock, 50% to 50%),
# and the widening of a neighbour's result per second of ramp between the two points
FIRST_BRACKET = (-0.3e-9, 0.5e-9)
NEIGHBOUR_MARGIN = 40e-12
NEIGHBOUR_SPREAD = 0.25


class BracketError(ValueError):
    """A bisection bracket whose two ends give the same verdict."""


@dataclass(frozen=True)
class Point:
    pin_slew: float
    related_slew: float
    bracket: tuple[float, float]


def neighbour_bracket(found: float, ramp_change: float) -> tuple[float, float]:
    """Bracket a table point around the setup of its neighbour, wider by the ramps' difference."""
    spread = NEIGHBOUR_MARGIN + NEIGHBOUR_SPREAD * abs(ramp_change)
    return found - spread, found + spread


def bisection(index: int, early: float, late: float, probe, result: str) -> list[str]:
    """Control lines that probe both ends of a bracket and then halve it six times or down to
    2 ps, keeping the right end; probe(value, verdict) gives the lines of one probe, which set
    the shell variable verdict to 1 when it is right. It prints early_right_INDEX,
    late_right_INDEX, RESULT_INDEX (the right end) and width_INDEX."""
    return [f"set early = {early:.9e}", f"set late = {late:.9e}",
            *probe("$early", "early_right"), *probe("$late", "late_right"),
            f"let early_right_{index} = $early_right", f"let late_right_{index} = $late_right",
            f"print early_right_{index} late_right_{index}",
            f"if (early_right_{index} = 1) & (late_right_{index} = 0)",
            f"repeat {STEPS}",
            "let gap = $early - ($late)",
            f"if gap > {RESOLUTION:.3e}",
            "let middle = ($early + $late) / 2",
            "set probed = $&middle",
            *probe("$probed", "right"),
            "if $right = 1", "set early = $probed", "else", "set late = $probed", "end",
            "end", "end", "end",
            f"let {result}_{index} = $early", f"let width_{index} = $early - ($late)",
            f"print {result}_{index} width_{index}"]


def setup_deck(cell: str, netlist: Path, corner: Corner, pin: str, related: str, output: str,
               cases: tuple[Case, ...], inputs: list[str], outputs: list[str], raised: tuple[str, ...],
               raised_slew: float, point: Point, loads: dict[str, float]) -> str:
    """Write a deck that bisects the latest arrival of pin before related in every side state.

    Each side state first probes both ends of the bracket, then halves it six times or
    down to 2 ps. A probe is judged by the output's level at a fixed time after the related
    clock, which must be the low rail, since in these states a late pin leaves it high.
    """
    ports = ports_of(netlist, cell)
    pin_ramp, related_ramp, raised_ramp = (ramp_time(slew) for slew in
                                           (point.pin_slew, point.related_slew, raised_slew))
    early, late = max(point.bracket), min(point.bracket)
    related_mid = START + raised_ramp + CLOCK_PAUSE + pin_ramp / 2 + max(early, 0.0) + related_ramp / 2
    related_at = related_mid - related_ramp / 2
    sample = related_at + related_ramp + SETTLE
    stop = max(sample, related_mid - late + pin_ramp / 2) + 10e-12
    def arrival(start: float | str, finish: float | str) -> list[tuple[float | str, float | str]]:
        """The pin's rising ramp, at numbers or at the probe's shell references."""
        return [(0, 0), (start, 0), (finish, corner.vdd)]

    lines = [f"* {cell} setup of {pin} before {related}, {pin} slew {point.pin_slew * 1e9:.4g} ns, "
             f"{related} slew {point.related_slew * 1e9:.4g} ns, {corner.name}",
             header(corner).rstrip(), f".include {netlist.resolve()}",
             f"X1 {' '.join(ports)} {cell}", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    for name in inputs:
        if name in raised:
            lines.append(f"V{name} {name} 0 PWL(0 0 {START:.6e} 0 {START + raised_ramp:.6e} {{vdd}})")
        elif name == related:
            lines.append(f"V{name} {name} 0 PWL(0 0 {related_at:.6e} 0 {related_at + related_ramp:.6e} {{vdd}})")
        elif name == pin:
            corners = arrival(related_mid - pin_ramp / 2, related_mid + pin_ramp / 2)
            lines.append(f"V{name} {name} 0 PWL({pwl(corners)})")
        else:
            lines.append(f"V{name} {name} 0 0")
    lines += [f"C{name} {name} 0 {loads[name]:.6e}" for name in outputs]

    # Bisect each side state in shell variables, which outlive the plots that each probe
    # makes and destroys; s is the pin's 50% time before the related clock's
    limit = RIGHT_SHARE * corner.vdd

    def probe(value: str, verdict: str) -> list[str]:
        return [f"let start = {related_mid - pin_ramp / 2:.9e} - ({value})", f"let finish = start + {pin_ramp:.9e}",
                set_pwl(f"V{pin}", arrival("$&start", "$&finish")),
                f"tran {STEP:.3e} {stop:.6e} 0 {PROBE_STEP:.3e}",
                f"meas tran level find v({output}) at={sample:.6e}",
                f"if level < {limit:.6e}", f"set {verdict} = 1", "else", f"set {verdict} = 0", "end",
                "destroy all"]

    controls = []
    for index, case in enumerate(cases):
        controls += set_levels(case.side, corner.vdd, raised)
        controls += bisection(index, early, late, probe, "setup")
    lines += [".control", *controls, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_setup(values: dict[str, float], cases: tuple[Case, ...]) -> dict:
    """Take the latest safe arrival over the side states; a bracket whose ends agree is an error."""
    found = []
    for index, case in enumerate(cases):
        keys = [f"{kind}_{index}" for kind in ("early_right", "late_right", "setup", "width")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise ValueError(f"side state {index}: no {', '.join(missing)} in the setup run")
        early_right, late_right = bool(values[keys[0]]), bool(values[keys[1]])
        if early_right == late_right:
            verdict = "right" if early_right else "wrong"
            raise BracketError(f"side state {index} ({dict(case.side)}): both ends of the bracket are {verdict}")
        found.append((values[keys[2]], values[keys[3]], index))
    setup, width, state = max(found)
    return {"setup": setup, "width": width, "state": state}
