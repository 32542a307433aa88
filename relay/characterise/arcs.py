"""Timing arcs from a cell's behaviour."""

import itertools
from dataclasses import dataclass


@dataclass(frozen=True)
class Case:
    """One side state of an arc and the way the output follows the related input."""
    side: tuple[tuple[str, int], ...]
    follows: bool

    def output_edge(self, input_edge: str) -> str:
        if self.follows:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass(frozen=True)
class Arc:
    """An input-to-output arc; a Domino arc also names the inputs raised before its related
    input and the related edges that it times."""
    pin: str
    related: str
    cases: tuple[Case, ...]
    raised: tuple[str, ...] = ()
    edges: tuple[str, ...] = ("rise", "fall")

    @property
    def sense(self) -> str:
        senses = {case.follows for case in self.cases}
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        return "non_unate"

    @property
    def name(self) -> str:
        return f"{self.related}_{self.pin}"

    def output_edges(self) -> set[str]:
        return {case.output_edge(edge) for case in self.cases for edge in self.edges}


def find_arcs(behaviour, inputs: list[str], outputs: list[str]) -> list[Arc]:
    """Return every input-to-output arc, with each side state in which the input moves the output."""
    arcs = []
    for output in outputs:
        for related in inputs:
            others = [name for name in inputs if name != related]
            cases = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = behaviour(**side, **{related: 0})[output]
                high = behaviour(**side, **{related: 1})[output]
                if low != high:
                    cases.append(Case(tuple(side.items()), follows=high == 1))
            if cases:
                arcs.append(Arc(output, related, tuple(cases)))
    return arcs


def sequenced_arcs(behaviour, inputs: list[str], outputs: list[str], runs: dict[str, dict]) -> list[Arc]:
    """Return the arcs of a clocked cell from its stated runs.

    Each run names a related input, the levels held through it, the inputs raised after
    precharge and before the related edge, the related edges it times and the outputs it
    sweeps. Side states are every level of the free inputs in which the related input moves
    the output, with the raised inputs high.
    """
    arcs = []
    for output in outputs:
        for related, run in runs.items():
            if output not in run["outputs"]:
                continue
            held = dict(run["held"]) | {name: 1 for name in run["raised"]}
            unknown = sorted(set(held) - set(inputs)) + ([related] if related not in inputs else [])
            if unknown:
                raise ValueError(f"run of {related} names unknown inputs {', '.join(unknown)}")
            free = [name for name in inputs if name != related and name not in held]
            cases = []
            for levels in itertools.product((0, 1), repeat=len(free)):
                side = held | dict(zip(free, levels))
                low = behaviour(**side, **{related: 0})[output]
                high = behaviour(**side, **{related: 1})[output]
                if low != high:
                    ordered = tuple((name, side[name]) for name in inputs if name != related)
                    cases.append(Case(ordered, follows=high == 1))
            if not cases:
                raise ValueError(f"{related} never moves {output} in its stated run")
            arcs.append(Arc(output, related, tuple(cases), tuple(run["raised"]), tuple(run["edges"])))
    return arcs


def late_cases(behaviour, inputs: list[str], pin: str, related: str, held: dict[str, int],
               output: str) -> tuple[Case, ...]:
    """Side states in which the output, evaluated with pin still low, rises where it must stay low.

    A Domino output that has risen cannot fall again in evaluation, so in these states a
    pin that arrives after the related clock leaves a wrong output.
    """
    free = [name for name in inputs if name not in held and name not in (pin, related)]
    cases = []
    for levels in itertools.product((0, 1), repeat=len(free)):
        side = dict(held) | dict(zip(free, levels)) | {related: 1}
        early = behaviour(**side, **{pin: 0})[output]
        right = behaviour(**side, **{pin: 1})[output]
        if early == 1 and right == 0:
            cases.append(Case(tuple((name, side[name]) for name in inputs if name not in (pin, related)), False))
    if not cases:
        raise ValueError(f"a late {pin} never leaves {output} wrong")
    return tuple(cases)
