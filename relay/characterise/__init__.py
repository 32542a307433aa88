"""Characterisation of the row cells into Liberty."""

import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from relay import cells, spice
from relay.characterise import flop, liberty, setup
from relay.characterise.arcs import Arc, find_arcs, late_cases, sequenced_arcs
from relay.characterise.deck import arc_deck, capacitance_deck, read_arc, read_capacitance, ramp_time
from relay.characterise.deck import leakage_deck as deck_leakage
from relay.template import ROW_HEIGHT
from relay.views import Circuit

GENERATOR = "relay characterise"
EXTRACTED = Path("build/extracted")
WORK = Path("build/characterise")

# The architecture's budget for the whole library at two corners, which the characteriser
# prints beside its own time and never enforces, since the machines are shared
BUDGET_CORE_SECONDS = 45 * 60

# A pass gate feeds its output's load from the input when the input's energy grows
# by at least this share of the extra load's C V^2
FEED_SHARE = 0.5


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    kind: str
    arc: Arc | None = None
    slew: int = 0
    cases: tuple[int, ...] = ()
    point: tuple[int, int] = (0, 0)
    bracket: tuple[float, float] = (0.0, 0.0)
    check: str = ""
    brackets: tuple[tuple[str, tuple[float, float]], ...] = ()

    def chosen(self) -> Arc:
        """The arc with only the side states that this run simulates."""
        return replace(self.arc, cases=tuple(self.arc.cases[index] for index in self.cases))

    @property
    def name(self) -> str:
        if self.kind == "leakage":
            return "leakage"
        if self.kind == "setup":
            return f"setup_{self.point[0]}_{self.point[1]}"
        if self.kind == "constraint":
            return f"{self.check}_{self.point[0]}_{self.point[1]}"
        if self.kind == "pulse":
            return f"pulse_{self.slew}"
        if self.kind == "capacitance":
            return "capacitance"
        return f"{self.arc.name}_slew{self.slew}"


def interface(circuit: Circuit) -> tuple[list[str], list[str]]:
    inputs = [port.name for port in circuit.ports if port.direction == "input"]
    outputs = [port.name for port in circuit.ports if port.direction == "output"]
    return inputs, outputs


def cell_arcs(name: str) -> list[Arc]:
    return module_arcs(cells.generator(name))


def module_arcs(module) -> list[Arc]:
    """Arcs from the clock of a flip-flop, from the cell's stated runs if it is a Domino cell,
    else from its behaviour."""
    inputs, outputs = interface(module.circuit())
    if not outputs:
        return []
    if hasattr(module, "SEQUENTIAL"):
        return flop.clock_arcs(module.SEQUENTIAL, outputs)
    if hasattr(module, "CHARACTERISATION_ARCS"):
        return sequenced_arcs(module.behaviour, inputs, outputs, module.CHARACTERISATION_ARCS)
    return find_arcs(module.behaviour, inputs, outputs)


def side_loads(module) -> dict[str, float] | None:
    """Each output's own load while another is swept (F), or None where outputs are loaded alike."""
    stated = getattr(module, "SIDE_LOADS", None)
    if stated is None:
        return None
    return {pin: sum(farads for _, farads in parts) for pin, parts in stated.items()}


def setup_cases(module):
    """The side states of a cell's setup search, or none if it states no setup."""
    stated = getattr(module, "CHARACTERISATION_SETUP", None)
    if stated is None:
        return ()
    inputs, _ = interface(module.circuit())
    return late_cases(module.behaviour, inputs, stated["pin"], stated["related"], stated["held"], stated["output"])


def capacitance_pins(module) -> tuple[str, ...]:
    """Inputs whose capacitance has a run of its own: a Domino cell's, set in precharge, every
    input of a flip-flop, whose data has no arc, and every input of a cell with no outputs."""
    inputs, outputs = interface(module.circuit())
    if hasattr(module, "SEQUENTIAL") or not outputs:
        return tuple(inputs)
    return tuple(getattr(module, "PRECHARGE_INPUTS", ()))


def needed_runs(module) -> int:
    """Runs a corner: leakage, one an arc and slew, one for the inputs measured apart, one a
    point of each setup and hold table, and one a clock slew for the pulse widths."""
    slews, _ = liberty.kit_indices()
    if hasattr(module, "SEQUENTIAL"):
        constraint_slews = len(liberty.kit_constraint_indices())
        return (1 + len(module_arcs(module)) * len(slews) + 1 + len(flop.CHECKS) * constraint_slews ** 2
                + constraint_slews)
    constraint_slews = liberty.kit_constraint_indices() if setup_cases(module) else []
    apart = 1 if capacitance_pins(module) else 0
    return 1 + len(module_arcs(module)) * len(slews) + apart + len(constraint_slews) ** 2


def plan(names: list[str], corners: list[str]) -> list[Job]:
    """List the first runs: leakage, and every side state at the fastest and slowest slews.

    The slews between take only the side states that were slowest at either end, so
    that an arc of many side states costs little more than one of a single state.
    """
    slews, _ = liberty.kit_indices()
    ends = (0, len(slews) - 1)
    jobs = []
    for name in names:
        arcs = cell_arcs(name)
        module = cells.generator(name)
        check_runs(name, needed_runs(module), module.CHARACTERISATION_RUNS)
        for corner in corners:
            jobs.append(Job(name, corner, "leakage"))
            if capacitance_pins(module):
                jobs.append(Job(name, corner, "capacitance"))
            if hasattr(module, "SEQUENTIAL"):
                # Take every slew at once, since a clock arc has only the data's two levels
                jobs += [Job(name, corner, "clock", arc, slew, tuple(range(len(arc.cases))))
                         for arc in arcs for slew in range(len(slews))]
                jobs += [Job(name, corner, "pulse", slew=slew)
                         for slew in range(len(liberty.kit_constraint_indices()))]
                continue
            jobs += [Job(name, corner, "arc", arc, slew, tuple(range(len(arc.cases)))) for arc in arcs for slew in ends]
    return jobs


def slowest_cases(arc: Arc, figures: dict, loads: int) -> set[int]:
    """The side states that give the longest delay of each output edge at some load."""
    chosen = set()
    for out_edge in sorted(arc.output_edges()):
        for load in range(loads):
            cases = [(figures[(edge, state, load)]["delay"], state) for state in range(len(arc.cases))
                     for edge in arc.edges if arc.cases[state].output_edge(edge) == out_edge]
            chosen.add(max(cases)[1])
    return chosen


def second_plan(first: list[dict]) -> list[Job]:
    """List the runs of the slews between the ends, on the slowest side states found there."""
    slews, loads = liberty.kit_indices()
    chosen: dict[tuple[str, str, Arc], set[int]] = {}
    for item in first:
        job = item["job"]
        if job.kind == "arc":
            chosen.setdefault((job.cell, job.corner, job.arc), set()).update(
                slowest_cases(job.chosen(), item["figures"], len(loads)))
    return [Job(cell, corner, "arc", arc, slew, tuple(sorted(cases)))
            for (cell, corner, arc), cases in chosen.items() for slew in range(1, len(slews) - 1)]


def check_runs(cell: str, needed: int, stated: int) -> None:
    if needed > stated:
        raise RuntimeError(f"{cell} needs {needed} ngspice runs a corner, more than its stated {stated}")


def netlist(cell: str) -> Path:
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist {path}; run signoff extract first")
    return path


def leakage_deck(cell: str, circuit: Circuit, corner: spice.Corner) -> tuple[str, list[dict]]:
    """Write a deck that finds the standing power of every input state."""
    inputs, outputs = interface(circuit)
    return deck_leakage(cell, netlist(cell), corner, inputs, outputs)


def judged_output(module) -> str:
    """The flip-flop's output that follows its state, which the constraint searches judge."""
    sequential = module.SEQUENTIAL
    return next(pin for pin, held in sequential["outputs"].items() if held == sequential["state"][0])


def run_job(job: Job) -> dict:
    """Run one job in its own folder and return its figures."""
    module = cells.generator(job.cell)
    circuit = module.circuit()
    inputs, outputs = interface(circuit)
    corner = spice.corner(job.corner)
    folder = WORK / job.corner / job.cell / job.name
    if job.kind == "leakage":
        if hasattr(module, "SEQUENTIAL"):
            deck, states = flop.leakage_deck(job.cell, netlist(job.cell), corner, module.SEQUENTIAL, inputs, outputs)
        else:
            deck, states = leakage_deck(job.cell, circuit, corner)
        result = spice.run(deck, folder)
        leakage = {}
        for index, state in enumerate(states):
            key = f"leak_{index}"
            if key not in result.values:
                raise spice.SpiceError(f"{folder}: no {key}")
            when = "&".join(name if level else f"!{name}" for name, level in state.items()) or "1"
            leakage[when] = result.values[key]
        return {"job": job, "seconds": result.seconds, "leakage": leakage}
    slews, loads = liberty.kit_indices()
    if job.kind == "capacitance":
        pins = capacitance_pins(module)
        held = side_loads(module) or {name: loads[0] * liberty.CAPACITANCE for name in outputs}
        deck = capacitance_deck(job.cell, netlist(job.cell), corner, pins, inputs, outputs,
                                slews[0] * liberty.TIME, held)
        result = spice.run(deck, folder)
        return {"job": job, "seconds": result.seconds,
                "capacitance": read_capacitance(result.values, pins, corner.vdd)}
    if job.kind == "setup":
        stated = module.CHARACTERISATION_SETUP
        constraint_slews = liberty.kit_constraint_indices()
        point = setup.Point(constraint_slews[job.point[0]] * liberty.TIME,
                            constraint_slews[job.point[1]] * liberty.TIME, job.bracket)
        cases = setup_cases(module)
        deck = setup.setup_deck(job.cell, netlist(job.cell), corner, stated["pin"], stated["related"],
                                stated["output"], cases, inputs, outputs, tuple(stated["raised"]),
                                slews[0] * liberty.TIME, point, side_loads(module))
        result = spice.run(deck, folder)
        return {"job": job, "seconds": result.seconds, "setup": setup.read_setup(result.values, cases)}
    if job.kind == "constraint":
        constraint_slews = liberty.kit_constraint_indices()
        point = flop.Point(constraint_slews[job.point[0]] * liberty.TIME,
                           constraint_slews[job.point[1]] * liberty.TIME, dict(job.brackets))
        deck = flop.constraint_deck(job.cell, netlist(job.cell), corner, job.check, module.SEQUENTIAL,
                                    judged_output(module),
                                    inputs, outputs, slews[0] * liberty.TIME, point, loads[0] * liberty.CAPACITANCE)
        result = spice.run(deck, folder)
        return {"job": job, "seconds": result.seconds, "constraint": flop.read_constraint(result.values, job.check)}
    if job.kind == "pulse":
        clock_slew = liberty.kit_constraint_indices()[job.slew] * liberty.TIME
        deck = flop.pulse_deck(job.cell, netlist(job.cell), corner, module.SEQUENTIAL, judged_output(module),
                               inputs, outputs, slews[0] * liberty.TIME, clock_slew, loads[0] * liberty.CAPACITANCE)
        result = spice.run(deck, folder)
        return {"job": job, "seconds": result.seconds, "pulse": flop.read_pulses(result.values)}
    if job.kind == "clock":
        deck, windows = flop.clock_deck(job.cell, netlist(job.cell), corner, job.chosen(), module.SEQUENTIAL,
                                        inputs, outputs, slews[job.slew] * liberty.TIME,
                                        [load * liberty.CAPACITANCE for load in loads], slews[0] * liberty.TIME)
        result = spice.run(deck, folder)
        return {"job": job, "seconds": result.seconds, "figures": read_arc(result.values, windows)}
    deck, windows = arc_deck(job.cell, netlist(job.cell), corner, job.chosen(), inputs, outputs,
                             slews[job.slew] * liberty.TIME, [load * liberty.CAPACITANCE for load in loads],
                             side_loads(module), slews[0] * liberty.TIME)
    result = spice.run(deck, folder)
    return {"job": job, "seconds": result.seconds, "figures": read_arc(result.values, windows)}


def setup_wave(names: list[str], corners: list[str], wave: int, done: list[dict]) -> list[Job]:
    """List the setup points of one wave, each bracketed from a neighbour of the wave before.

    Point (i, j) takes the pin's slew i and the clock's slew j. The first point has a fixed
    bracket, the first column grows from the point above and every other point from the
    point to its left.
    """
    constraint_slews = liberty.kit_constraint_indices()
    found = {(item["job"].cell, item["job"].corner, item["job"].point): item["setup"]["setup"]
             for item in done if item["job"].kind == "setup"}
    jobs = []
    for name in names:
        if not setup_cases(cells.generator(name)):
            continue
        for corner in corners:
            for row in range(len(constraint_slews)):
                column = wave - row
                if not 0 <= column < len(constraint_slews):
                    continue
                if (row, column) == (0, 0):
                    bracket = setup.FIRST_BRACKET
                else:
                    neighbour, changed = ((row - 1, 0), row) if column == 0 else ((row, column - 1), column)
                    change = (ramp_time(constraint_slews[changed] * liberty.TIME)
                              - ramp_time(constraint_slews[changed - 1] * liberty.TIME))
                    bracket = setup.neighbour_bracket(found[(name, corner, neighbour)], change)
                jobs.append(Job(name, corner, "setup", point=(row, column), bracket=bracket))
    return jobs


def constraint_wave(names: list[str], corners: list[str], wave: int, done: list[dict]) -> list[Job]:
    """List the setup and hold points of a flip-flop's tables in one wave, bracketed as the
    Domino setup's are, each data edge from its own neighbour."""
    constraint_slews = liberty.kit_constraint_indices()
    found = {(item["job"].cell, item["job"].corner, item["job"].check, item["job"].point): item["constraint"]
             for item in done if item["job"].kind == "constraint"}
    jobs = []
    for name in names:
        if not hasattr(cells.generator(name), "SEQUENTIAL"):
            continue
        for corner in corners:
            for check in flop.CHECKS:
                for row in range(len(constraint_slews)):
                    column = wave - row
                    if not 0 <= column < len(constraint_slews):
                        continue
                    if (row, column) == (0, 0):
                        brackets = tuple((edge, flop.FIRST_BRACKETS[check]) for edge in flop.EDGES)
                    else:
                        neighbour, changed = ((row - 1, 0), row) if column == 0 else ((row, column - 1), column)
                        change = (ramp_time(constraint_slews[changed] * liberty.TIME)
                                  - ramp_time(constraint_slews[changed - 1] * liberty.TIME))
                        before = found[(name, corner, check, neighbour)]
                        brackets = tuple((edge, setup.neighbour_bracket(before[edge]["value"], change))
                                         for edge in flop.EDGES)
                    jobs.append(Job(name, corner, "constraint", point=(row, column), check=check, brackets=brackets))
    return jobs


def passed(found: dict, edge: str, vdd: float) -> float:
    """Energy that the inputs deliver in a window, as the level they end at times their charge."""
    level = 1.0 if edge == "rise" else 0.0
    return level * vdd * -found["charge"] + found["sides"]


def feeds(figures: dict, arc: Arc, loads: list[float], vdd: float) -> bool:
    """Tell whether the inputs, not the supplies, charge the output's load on this arc."""
    heavy, light = len(loads) - 1, 0
    growth = []
    for state in range(len(arc.cases)):
        for edge in arc.edges:
            if arc.cases[state].output_edge(edge) != "rise":
                continue
            energy = {load: passed(figures[(edge, state, load)], edge, vdd) for load in (light, heavy)}
            growth.append(energy[heavy] - energy[light])
    if not growth:
        return False
    extra = (loads[heavy] - loads[light]) * vdd ** 2
    return max(growth) > FEED_SHARE * extra


def switching(behaviour, arc: Arc, case, edge: str) -> tuple[list[str], int]:
    """List the outputs that rise, and count all that switch, when the related input takes this edge."""
    side = dict(case.side)
    before = behaviour(**side, **{arc.related: 0 if edge == "rise" else 1})
    after = behaviour(**side, **{arc.related: 1 if edge == "rise" else 0})
    moved = [pin for pin in before if before[pin] != after[pin]]
    return [pin for pin in moved if after[pin]], len(moved)


TABLE_KINDS = {"rise": ("cell_rise", "rise_transition", "rise_power"),
               "fall": ("cell_fall", "fall_transition", "fall_power")}


def arc_tables(behaviour, runs: dict[int, tuple[Arc, dict]], loads: list[float], vdd: float,
               sides: dict[str, float] | None = None) -> dict:
    """Fold the runs of one arc into Liberty tables, taking the slowest side state at each point.

    Internal energy is what the supplies (and, through a pass gate, the inputs) deliver beyond
    leakage and the C V^2 of each output that rises, shared among the outputs that switch.
    The swept output's load is the table's; every other output carries its side load, or the
    table's where outputs are loaded alike. An arc that times one related edge has the tables
    of its output's one edge only.
    """
    first = runs[min(runs)][0]
    tables = {kind: [] for out_edge in ("rise", "fall") if out_edge in first.output_edges()
              for kind in TABLE_KINDS[out_edge]}
    for slew in sorted(runs):
        arc, figures = runs[slew]
        fed = feeds(figures, arc, loads, vdd)
        rows = {kind: [] for kind in tables}
        for load_index, load in enumerate(loads):
            for out_edge, (delay_kind, slew_kind, power_kind) in TABLE_KINDS.items():
                if delay_kind not in tables:
                    continue
                cases = [(figures[(edge, state, load_index)], state, edge) for state in range(len(arc.cases))
                         for edge in arc.edges if arc.cases[state].output_edge(edge) == out_edge]
                if not cases:
                    raise ValueError(f"arc {arc.name} has no case with the output's {out_edge}")
                slowest = max(cases, key=lambda case: case[0]["delay"])[0]
                rows[delay_kind].append(slowest["delay"])
                rows[slew_kind].append(slowest["slew"])
                energies = []
                for found, state, edge in cases:
                    drawn = found["supply"] - found["rest"] * found["window"]
                    if fed:
                        drawn += passed(found, edge, vdd) - found["restsides"] * found["window"]
                    rising, moved = switching(behaviour, arc, arc.cases[state], edge)
                    charged = sum(load if sides is None or pin == arc.pin else sides[pin] for pin in rising)
                    energies.append((drawn - charged * vdd ** 2) / moved)
                rows[power_kind].append(sum(energies) / len(energies))
        for kind in tables:
            tables[kind].append(rows[kind])
    return tables


def input_capacitance(pin: str, arcs: list[Arc], results: dict, vdd: float) -> float:
    """Charge over swing of an input at the fastest slew and lightest load, over its arcs."""
    charges = []
    for full in arcs:
        if full.related != pin:
            continue
        arc, figures = results[full.name][0]
        for state in range(len(arc.cases)):
            for edge in arc.edges:
                charges.append(abs(figures[(edge, state, 0)]["charge"]) / vdd)
    if not charges:
        raise ValueError(f"input {pin} drives no arc, so its capacitance was not measured")
    return sum(charges) / len(charges)


def build_cell(name: str, corner: spice.Corner, done: list[dict], loads: list[float]) -> dict:
    """Gather one cell's runs at one corner into the writer's form."""
    module = cells.generator(name)
    inputs, outputs = interface(module.circuit())
    arcs = cell_arcs(name)
    leakage = next(item["leakage"] for item in done if item["job"].kind == "leakage")
    results: dict[str, dict[int, tuple[Arc, dict]]] = {}
    for item in done:
        job = item["job"]
        if job.kind in ("arc", "clock"):
            results.setdefault(job.arc.name, {})[job.slew] = (job.chosen(), item["figures"])
    sides = side_loads(module)
    cell = {"name": name, "area": module.WIDTH * ROW_HEIGHT, "leakage": leakage,
            "inputs": {}, "outputs": {}, "dont_use": getattr(module, "DONT_USE", False),
            "side_loads": getattr(module, "SIDE_LOADS", None), "constraints": {}}
    if hasattr(module, "SEQUENTIAL"):
        return flop_cell(module, cell, arcs, results, done, loads, corner.vdd)
    apart = next((item["capacitance"] for item in done if item["job"].kind == "capacitance"), {})
    cell["inputs"] = {pin: apart[pin] if pin in apart else input_capacitance(pin, arcs, results, corner.vdd)
                      for pin in inputs}
    for pin in outputs:
        cell["outputs"][pin] = {
            "function": module.LIBERTY_FUNCTION[pin],
            "arcs": [{"related": arc.related, "sense": arc.sense,
                      "tables": arc_tables(module.behaviour, results[arc.name], loads, corner.vdd, sides)}
                     for arc in arcs if arc.pin == pin],
        }
    found = {item["job"].point: item["setup"]["setup"] for item in done if item["job"].kind == "setup"}
    if found:
        stated = module.CHARACTERISATION_SETUP
        size = len(liberty.kit_constraint_indices())
        rows = [[found[(row, column)] for column in range(size)] for row in range(size)]
        cell["constraints"][stated["pin"]] = [{"related": stated["related"], "type": "setup_rising",
                                               "tables": {"rise_constraint": rows}}]
    return cell


def flop_cell(module, cell: dict, arcs: list[Arc], results: dict, done: list[dict], loads: list[float],
              vdd: float) -> dict:
    """Gather a flip-flop's clock arcs, input capacitances and setup and hold tables."""
    sequential = module.SEQUENTIAL
    behaviour = flop.edge_behaviour(sequential)
    cell["inputs"] = next(item["capacitance"] for item in done if item["job"].kind == "capacitance")
    cell["flop"] = sequential
    for pin in sequential["outputs"]:
        cell["outputs"][pin] = {
            "function": module.LIBERTY_FUNCTION[pin],
            "arcs": [{"related": arc.related, "sense": arc.sense, "type": "rising_edge",
                      "tables": arc_tables(behaviour, results[arc.name], loads, vdd)}
                     for arc in arcs if arc.pin == pin],
        }
    size = len(liberty.kit_constraint_indices())
    constraints = []
    for check in flop.CHECKS:
        found = {item["job"].point: item["constraint"] for item in done
                 if item["job"].kind == "constraint" and item["job"].check == check}
        tables = {f"{edge}_constraint": [[found[(row, column)][edge]["value"] for column in range(size)]
                                         for row in range(size)] for edge in flop.EDGES}
        constraints.append({"related": sequential["clock"], "type": flop.TIMING_TYPES[check], "tables": tables})
    cell["constraints"] = {sequential["data"]: constraints}
    found = {item["job"].slew: item["pulse"] for item in done if item["job"].kind == "pulse"}
    cell["pulses"] = {sequential["clock"]: {pulse: [found[slew][pulse]["value"] for slew in range(size)]
                                           for pulse in flop.PULSES}}
    return cell


def waves(names: list[str], corners: list[str], wave: int, done: list[dict]) -> list[Job]:
    """The Domino setup points and the flip-flop setup and hold points of one wave."""
    return setup_wave(names, corners, wave, done) + constraint_wave(names, corners, wave, done)


def report(item: dict) -> str:
    """One line on a finished run."""
    job = item["job"]
    if job.kind == "setup":
        found = item["setup"]
        said = (f"{found['setup'] * 1e12:.1f} ps (bracket {found['width'] * 1e12:.1f} ps, "
                f"side state {found['state']})")
    elif job.kind == "constraint":
        said = ", ".join(f"data {edge} {item['constraint'][edge]['value'] * 1e12:.1f} ps" for edge in flop.EDGES)
    elif job.kind == "pulse":
        said = ", ".join(f"{pulse} {item['pulse'][pulse]['value'] * 1e12:.1f} ps" for pulse in flop.PULSES)
    else:
        said = f"{len(job.cases)} side states"
    return f"{job.corner} {job.cell} {job.name}: {said}: {item['seconds']:.1f} s"


def characterise(names: list[str], corners: list[str], workers: int, out: Path) -> dict[str, Path]:
    """Run every job on a pool of single-threaded workers and write one library a corner."""
    done = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        # Run the first points of the constraint tables with the first arcs, since they need no neighbour
        for phase in (1, 2):
            jobs = (plan(names, corners) + waves(names, corners, 0, done) if phase == 1
                    else second_plan(done))
            print(f"relay characterise: phase {phase}, {len(jobs)} ngspice runs for {', '.join(names)} "
                  f"at {', '.join(corners)} on {workers} workers", flush=True)
            for count, item in enumerate(pool.map(run_job, jobs), 1):
                done.append(item)
                print(f"  [{count}/{len(jobs)}] {report(item)}", flush=True)

        # Search the rest of the setup and hold tables in waves, each point bracketed from one found before
        wave = 1
        while jobs := waves(names, corners, wave, done):
            print(f"relay characterise: constraint wave {wave}, {len(jobs)} ngspice runs", flush=True)
            for item in pool.map(run_job, jobs):
                done.append(item)
                print(f"  {report(item)}", flush=True)
            wave += 1

    # Report runs and core-seconds of every cell
    for name in names:
        mine = [item for item in done if item["job"].cell == name]
        each = ", ".join(f"{corner} {len([item for item in mine if item['job'].corner == corner])} runs "
                         f"{sum(item['seconds'] for item in mine if item['job'].corner == corner):.0f} s"
                         for corner in corners)
        print(f"relay characterise: {name}: {len(mine)} runs, {sum(item['seconds'] for item in mine):.0f} "
              f"core-seconds ({each})")
    print(budget_line(len(done), sum(item["seconds"] for item in done), len(corners)))

    slews, loads = liberty.kit_indices()
    written = {}
    for corner_name in corners:
        corner = spice.corner(corner_name)
        built = [build_cell(name, corner, [item for item in done if item["job"].cell == name
                                           and item["job"].corner == corner_name],
                            [load * liberty.CAPACITANCE for load in loads])
                 for name in names]
        path = out / f"{corner.library}.lib"
        liberty.write(path, corner, built, slews, loads, GENERATOR, liberty.kit_constraint_indices())
        print(f"relay characterise: wrote {path}")
        written[corner_name] = path
    return written


def budget_line(runs: int, seconds: float, corners: int) -> str:
    """The run's total against the budget, which holds for both corners."""
    said = f"relay characterise: {runs} runs, {seconds:.0f} core-seconds in all"
    if corners != 2:
        return f"{said}; the budget of {BUDGET_CORE_SECONDS} core-seconds is for two corners"
    budget = f"the architecture's budget of {BUDGET_CORE_SECONDS} for two corners"
    if seconds <= BUDGET_CORE_SECONDS:
        return f"{said}, within {budget}"
    return f"{said}, over {budget} by {seconds - BUDGET_CORE_SECONDS:.0f}"


def default_workers() -> int:
    """Workers from RELAY_WORKERS, or one a core that this process may run on."""
    text = os.environ.get("RELAY_WORKERS", "")
    if not text:
        return len(os.sched_getaffinity(0)) or 1
    if not text.strip().isdigit() or int(text) < 1:
        raise ValueError(f"RELAY_WORKERS={text} is not a whole number from 1")
    return int(text)

