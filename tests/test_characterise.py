"""Characteriser checks."""

import math
import subprocess
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError, parse_liberty

import relay.characterise as characterise
from relay import cells, spice, views
from relay.characterise import deck, liberty, setup
from relay.characterise.arcs import Arc, Case, find_arcs, late_cases, sequenced_arcs
from relay.cells import relay_fa_dom, relay_swap2
from tests.conftest import CASES, ROOT

STAGES = CASES / "characterise_rc.spice"

# Ideal stage of characterise_rc.spice
STAGE_RESISTANCE = 10e3
STAGE_CAPACITANCE = 2e-15
STAGE_LOADS = [10e-15, 50e-15]
TOLERANCE = 0.05

# Synthetic runs of one arc
SYNTHETIC_LOADS = [1e-15, 5e-15, 20e-15]
SYNTHETIC_SLEWS = (6, 0)
VDD = 1.2

FAILED_MEASURE = "delay_rise_0_0"
FAILED_MEASURE_LOGS = ["characterise_meas_failed.txt", "characterise_meas_tran_failed.txt",
                       "characterise_measure_error.txt"]


@pytest.fixture(scope="module")
def indices():
    return liberty.kit_indices()


# Behaviours

def inverter(A):
    return {"Y": 1 - A}


def buffer(A):
    return {"Y": A}


def xor(A, B):
    return {"Y": A ^ B}


def and2(A, B):
    return {"Y": A & B}


def carry(A, B, C):
    return {"Y": int(A + B + C >= 2)}


CARRY_ARC = Arc("Y", "A", (Case((("B", 0), ("C", 1)), True), Case((("B", 1), ("C", 0)), True)))


# Reading ngspice logs

@pytest.mark.parametrize("name", ["characterise_error.txt", "characterise_timestep.txt",
                                  "characterise_modelname.txt"])
def test_garbled_log_fails(name):
    print(f"parse {name}: expect SpiceError")
    with pytest.raises(spice.SpiceError):
        spice.parse((CASES / name).read_text())


@pytest.mark.parametrize("name", FAILED_MEASURE_LOGS)
def test_failed_measure_is_an_error(name):
    print(f"parse {name} with no measure allowed to fail")
    with pytest.raises(spice.SpiceError, match=FAILED_MEASURE):
        spice.parse((CASES / name).read_text())


@pytest.mark.parametrize("name", FAILED_MEASURE_LOGS)
def test_failed_measure_allowed(name):
    print(f"parse {name} with {FAILED_MEASURE} allowed to fail")
    result = spice.parse((CASES / name).read_text(), may_fail={FAILED_MEASURE})
    print(f"  failed {sorted(result.failed)}, values {result.values}")
    assert result.failed == {FAILED_MEASURE}
    assert result.values == {"delay_fall_0_0": pytest.approx(6.935673e-11)}


def test_value_lines():
    print("parse characterise_values.txt")
    result = spice.parse((CASES / "characterise_values.txt").read_text())
    print(f"  values {result.values}")
    assert result.values == {
        "delay_rise_0_0": pytest.approx(1.5e-11),
        "delay_fall_0_0": pytest.approx(1.5e-11),
        "slew_rise_0_0": pytest.approx(9.588306e-11),
        "rest_rise_0_0": pytest.approx(-2.40135e-07),
    }
    assert not result.failed


# Missing netlists

def test_missing_netlist():
    print("netlist of relay_nope: expect FileNotFoundError")
    with pytest.raises(FileNotFoundError):
        characterise.netlist("relay_nope")


def test_netlist_without_subcircuit(tmp_path):
    print(f"ports of relay_case and relay_case_inv in {STAGES.name}")
    assert deck.ports_of(STAGES, "relay_case") == ["A", "Y", "VDD", "VSS"]
    assert deck.ports_of(STAGES, "relay_case_inv") == ["A", "Y", "VDD", "VSS"]

    print("ports of relay_nope: expect ValueError")
    with pytest.raises(ValueError, match="relay_nope"):
        deck.ports_of(STAGES, "relay_nope")

    print("ports in a missing file: expect FileNotFoundError")
    with pytest.raises(FileNotFoundError):
        deck.ports_of(tmp_path / "relay_case.spice", "relay_case")


# Run-count limit

def test_run_limit():
    print("check 22 runs against 22, then 23")
    characterise.check_runs("relay_swap2", 22, 22)
    with pytest.raises(RuntimeError, match="23"):
        characterise.check_runs("relay_swap2", 23, 22)


def test_plan_refuses_short_count(monkeypatch):
    monkeypatch.setattr(relay_swap2, "CHARACTERISATION_RUNS", 22)
    jobs = characterise.plan(["relay_swap2"], ["tt"])
    print(f"relay_swap2 stating 22 runs: {len(jobs)} first jobs")
    assert [job.kind for job in jobs].count("leakage") == 1

    monkeypatch.setattr(relay_swap2, "CHARACTERISATION_RUNS", 21)
    print("relay_swap2 stating 21 runs: expect refusal")
    with pytest.raises(RuntimeError, match="needs 22"):
        characterise.plan(["relay_swap2"], ["tt"])


# Arcs from behaviour

def test_inverter_arc():
    arcs = find_arcs(inverter, ["A"], ["Y"])
    print(f"inverter: {arcs}")
    assert arcs == [Arc("Y", "A", (Case((), False),))]
    assert arcs[0].sense == "negative_unate"


def test_buffer_arc():
    arcs = find_arcs(buffer, ["A"], ["Y"])
    print(f"buffer: {arcs}")
    assert arcs == [Arc("Y", "A", (Case((), True),))]
    assert arcs[0].sense == "positive_unate"


def test_xor_arcs():
    arcs = find_arcs(xor, ["A", "B"], ["Y"])
    print(f"xor: {arcs}")
    assert arcs == [Arc("Y", "A", (Case((("B", 0),), True), Case((("B", 1),), False))),
                    Arc("Y", "B", (Case((("A", 0),), True), Case((("A", 1),), False)))]
    assert {arc.sense for arc in arcs} == {"non_unate"}


def test_and_side_state():
    arcs = {arc.related: arc for arc in find_arcs(and2, ["A", "B"], ["Y"])}
    print(f"and: {arcs}")
    assert arcs["A"].cases == (Case((("B", 1),), True),)
    assert arcs["A"].sense == "positive_unate"


def test_carry_side_states():
    arcs = find_arcs(carry, ["A", "B", "C"], ["Y"])
    print(f"carry: {arcs}")
    assert arcs[0] == CARRY_ARC


# Deck against a hand calculation

@pytest.mark.parametrize("cell, follows", [("relay_case", True), ("relay_case_inv", False)])
def test_deck_matches_rc(cell, follows, indices, tmp_path):
    slews, _ = indices
    corner = spice.corner("tt")
    arc = Arc("Y", "A", (Case((), follows),))

    # Run the arc at the fastest kit slew
    text, windows = deck.arc_deck(cell, STAGES, corner, arc, ["A"], ["Y"], slews[0] * liberty.TIME,
                                  STAGE_LOADS)
    result = spice.run(text, tmp_path / cell)
    figures = deck.read_arc(result.values, windows)
    print(f"{cell}: {arc.sense}, ngspice {result.seconds:.2f} s")

    # Compare with the step response of R into the total capacitance
    for load_index, load in enumerate(STAGE_LOADS):
        time_constant = STAGE_RESISTANCE * (load + STAGE_CAPACITANCE)
        delay = math.log(2) * time_constant
        slew = math.log(4) * time_constant
        for edge in ("rise", "fall"):
            found = figures[(edge, 0, load_index)]
            print(f"  A {edge}s, Y {arc.cases[0].output_edge(edge)}s, load {load * 1e15:.0f} fF: "
                  f"delay {found['delay'] * 1e12:.2f} ps (hand {delay * 1e12:.2f}), "
                  f"slew {found['slew'] * 1e12:.2f} ps (hand {slew * 1e12:.2f})")
            assert found["delay"] == pytest.approx(delay, rel=TOLERANCE)
            assert found["slew"] == pytest.approx(slew, rel=TOLERANCE)


def test_wrong_sense_run_fails(indices, tmp_path):
    slews, _ = indices
    arc = Arc("Y", "A", (Case((), True),))
    text, _ = deck.arc_deck("relay_case_inv", STAGES, spice.corner("tt"), arc, ["A"], ["Y"],
                            slews[0] * liberty.TIME, STAGE_LOADS[:1])

    # Expect the falling window's measures to find no falling output
    print("relay_case_inv run as a positive_unate arc: expect SpiceError")
    with pytest.raises(spice.SpiceError, match="fall_0_0"):
        spice.run(text, tmp_path / "relay_case_inv")


# Folding runs into tables

def slower_state(slew, load, edge):
    """Side state that is slower at one point; it alternates along slews, loads and edges."""
    return (slew + load + (edge == "fall")) % 2


def synthetic_figure(slew, state, load, edge):
    margin = 5 if state == slower_state(slew, load, edge) else 0
    delay = (100 * (slew + 1) + 10 * load + margin + (2 if edge == "fall" else 0)) * 1e-12
    return {"delay": delay, "slew": 2 * delay + state * 1e-12, "supply": 1e-14, "sides": 0.0,
            "charge": 0.0, "rest": 0.0, "restsides": 0.0, "window": 1e-9}


def synthetic_figures(slew):
    return {(edge, state, load): synthetic_figure(slew, state, load, edge)
            for edge in ("rise", "fall") for state in (0, 1) for load in range(len(SYNTHETIC_LOADS))}


def test_arc_tables_take_slowest_state():
    runs = {slew: (CARRY_ARC, synthetic_figures(slew)) for slew in SYNTHETIC_SLEWS}
    tables = characterise.arc_tables(carry, runs, SYNTHETIC_LOADS, VDD)
    print(f"slews {list(runs)} in the runs, loads {SYNTHETIC_LOADS}")

    # Check both states win somewhere
    winners = {slower_state(slew, load, edge) for slew in SYNTHETIC_SLEWS
               for load in range(len(SYNTHETIC_LOADS)) for edge in ("rise", "fall")}
    assert winners == {0, 1}

    # Check every point against the slower state, rows in slew order
    for kind in tables:
        assert len(tables[kind]) == len(SYNTHETIC_SLEWS)
        assert all(len(row) == len(SYNTHETIC_LOADS) for row in tables[kind])
    for row, slew in enumerate(sorted(SYNTHETIC_SLEWS)):
        for column in range(len(SYNTHETIC_LOADS)):
            for edge, delay_kind, slew_kind in (("rise", "cell_rise", "rise_transition"),
                                                ("fall", "cell_fall", "fall_transition")):
                slowest = synthetic_figure(slew, slower_state(slew, column, edge), column, edge)
                print(f"  {delay_kind}[{row}][{column}] = {tables[delay_kind][row][column] * 1e12:.0f} ps, "
                      f"state {slower_state(slew, column, edge)} slower")
                assert tables[delay_kind][row][column] == slowest["delay"]
                assert tables[slew_kind][row][column] == slowest["slew"]


def figures_with_slower(rise_state, fall_state):
    figures = {}
    for edge, slower in (("rise", rise_state), ("fall", fall_state)):
        for state in (0, 1):
            for load in range(len(SYNTHETIC_LOADS)):
                delay = (50 + 10 * load + (7 if state == slower else 0)) * 1e-12
                figures[(edge, state, load)] = {"delay": delay}
    return figures


@pytest.mark.parametrize("rise_state, fall_state, expected", [
    (0, 0, {0}), (1, 1, {1}), (0, 1, {0, 1}), (1, 0, {0, 1})])
def test_slowest_cases(rise_state, fall_state, expected):
    chosen = characterise.slowest_cases(CARRY_ARC, figures_with_slower(rise_state, fall_state),
                                        len(SYNTHETIC_LOADS))
    print(f"state {rise_state} slower rising, state {fall_state} slower falling: chose {sorted(chosen)}")
    assert chosen == expected


# Liberty read back

def synthetic_table(offset, indices):
    slews, loads = indices
    return [[(offset + row / 10 + column / 100) for column in range(len(loads))] for row in range(len(slews))]


TABLE_OFFSETS = {"cell_rise": 1, "rise_transition": 2, "cell_fall": 3, "fall_transition": 4}


def write_synthetic_library(path, indices):
    slews, loads = indices
    tables = {kind: [[value * liberty.TIME for value in row] for row in synthetic_table(offset, indices)]
              for kind, offset in TABLE_OFFSETS.items()}
    tables |= {kind: [[1e-15] * len(loads) for _ in slews] for kind in ("rise_power", "fall_power")}
    cell = {"name": "relay_case", "area": 4.5, "leakage": {"!A": 1e-12, "A": 3e-12},
            "inputs": {"A": 2e-15},
            "outputs": {"Y": {"function": "A",
                              "arcs": [{"related": "A", "sense": "positive_unate", "tables": tables}]}}}
    liberty.write(path, spice.corner("tt"), [cell], slews, loads, characterise.GENERATOR)


def run_sta(folder, library):
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      "foreach cell [get_lib_cells */*] { puts \"cell [get_full_name $cell]\" }\n"
                      "exit\n")
    finished = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True)
    return finished.returncode, finished.stdout + finished.stderr


def test_liberty_parser_reads_back(indices, tmp_path):
    slews, loads = indices
    path = tmp_path / "relay_case.lib"
    write_synthetic_library(path, indices)
    print(f"wrote {path.name}, read it with liberty-parser")

    library = parse_liberty(path.read_text())
    cells = library.get_groups("cell")
    assert [str(cell.args[0]).strip('"') for cell in cells] == ["relay_case"]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cells[0].get_groups("pin")}
    assert sorted(pins) == ["A", "Y"]
    assert str(pins["A"]["direction"]).strip('"') == "input"
    assert float(pins["A"]["capacitance"]) == pytest.approx(0.002)
    assert str(pins["Y"]["function"]).strip('"') == "A"

    # Check the timing tables
    timings = pins["Y"].get_groups("timing")
    assert len(timings) == 1
    assert str(timings[0]["related_pin"]).strip('"') == "A"
    assert str(timings[0]["timing_sense"]) == "positive_unate"
    for kind, offset in TABLE_OFFSETS.items():
        table = timings[0].get_group(kind)
        print(f"  {kind}: values[1][1] = {table.get_array('values')[1][1]}")
        assert list(table.get_array("index_1")[0]) == pytest.approx(slews)
        assert list(table.get_array("index_2")[0]) == pytest.approx(loads)
        values = table.get_array("values")
        assert values.shape == (len(slews), len(loads))
        for found, expected in zip(values, synthetic_table(offset, indices)):
            assert list(found) == pytest.approx(expected, rel=1e-6)


def test_sta_reads_back(indices, tmp_path):
    path = tmp_path / "relay_case.lib"
    write_synthetic_library(path, indices)
    status, output = run_sta(tmp_path, path)
    print(f"sta exited {status}:\n{output}")
    assert status == 0
    assert "Error" not in output and "Warning" not in output
    assert f"cell {spice.corner('tt').library}/relay_case" in output


def test_read_delays(indices, tmp_path):
    path = tmp_path / "relay_case.lib"
    write_synthetic_library(path, indices)
    delays = liberty.read_delays(path, "relay_case")
    print(f"read_delays: {delays}")
    rise = synthetic_table(TABLE_OFFSETS["cell_rise"], indices)[1][1]
    fall = synthetic_table(TABLE_OFFSETS["cell_fall"], indices)[1][1]
    assert delays == {("A", "Y"): (pytest.approx(rise), pytest.approx(fall))}


def test_garbled_liberty_fails(indices, tmp_path):
    path = tmp_path / "relay_case.lib"
    write_synthetic_library(path, indices)

    # Drop the library's closing brace
    text = path.read_text().rstrip()
    assert text.endswith("}")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:-1])

    print("liberty-parser on a library without its closing brace: expect an error")
    with pytest.raises(LibertyParserError):
        parse_liberty(garbled.read_text())

    status, output = run_sta(tmp_path, garbled)
    print(f"sta on it exited {status}: {output.strip()}")
    assert status != 0 or "Error" in output


# Domino arcs of relay_fa_dom

DOMINO_INPUTS = ["A", "B", "CI", "CLK", "CLKS"]
DOMINO_OUTPUTS = ["CO", "CO_N", "S"]


def domino_netlist(folder):
    """Write relay_fa_dom's schematic as an ngspice netlist, the kit's devices being subcircuits."""
    cdl = folder / "relay_fa_dom.cdl"
    views.write_cdl(relay_fa_dom.circuit(), cdl, "tests/test_characterise.py")
    lines = []
    for line in cdl.read_text().splitlines():
        if line.startswith("*.PININFO"):
            continue
        lines.append("X" + line[1:] if line.startswith("M") else line)
    path = folder / "relay_fa_dom.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def domino_arcs():
    return {arc.name: arc for arc in sequenced_arcs(relay_fa_dom.behaviour, DOMINO_INPUTS, DOMINO_OUTPUTS,
                                                     relay_fa_dom.CHARACTERISATION_ARCS)}


def test_domino_arcs(domino_arcs):
    print(f"relay_fa_dom arcs: {sorted(domino_arcs)}")
    assert sorted(domino_arcs) == sorted([f"{related}_{pin}" for related in ("CLK", "CI", "A", "B")
                                          for pin in ("CO", "CO_N")] + ["CLKS_S"])

    # Check that S is timed from CLKS alone, in evaluation
    assert [arc.related for arc in domino_arcs.values() if arc.pin == "S"] == ["CLKS"]
    assert domino_arcs["CLKS_S"].raised == ("CLK",)
    assert domino_arcs["CLKS_S"].output_edges() == {"rise", "fall"}

    # Check evaluation and precharge on CLK, with a true carry in every side state
    for pin, sense in (("CO_N", "negative_unate"), ("CO", "positive_unate")):
        arc = domino_arcs[f"CLK_{pin}"]
        print(f"  CLK to {pin}: {arc.sense}, {len(arc.cases)} side states")
        assert arc.sense == sense and arc.edges == ("rise", "fall") and arc.raised == ()
        assert len(arc.cases) == 4
        for case in arc.cases:
            side = dict(case.side)
            assert side["CLKS"] == 0
            assert relay_fa_dom.behaviour(**side, CLK=1)["CO"] == 1

    # Check that the carry inputs rise once in evaluation and move each output one way
    for related in ("CI", "A", "B"):
        for pin, edge in (("CO_N", "fall"), ("CO", "rise")):
            arc = domino_arcs[f"{related}_{pin}"]
            print(f"  {related} to {pin}: {arc.sense}, output {arc.output_edges()}")
            assert arc.edges == ("rise",) and arc.raised == ("CLK",)
            assert arc.output_edges() == {edge}
            assert all(dict(case.side)["CLK"] == 1 for case in arc.cases)


def test_domino_run_with_unknown_input():
    runs = {"CI": {"held": {"CLKZ": 0}, "raised": ("CLK",), "edges": ("rise",), "outputs": ("CO",)}}
    print("a run that holds CLKZ: expect ValueError")
    with pytest.raises(ValueError, match="CLKZ"):
        sequenced_arcs(relay_fa_dom.behaviour, DOMINO_INPUTS, DOMINO_OUTPUTS, runs)


def test_domino_run_that_moves_nothing():
    runs = {"CI": {"held": {"CLKS": 0, "CLK": 0}, "raised": (), "edges": ("rise",), "outputs": ("CO",)}}
    print("CI with CLK held low, in precharge: expect ValueError")
    with pytest.raises(ValueError, match="never moves"):
        sequenced_arcs(relay_fa_dom.behaviour, DOMINO_INPUTS, DOMINO_OUTPUTS, runs)


def test_late_cases():
    cases = late_cases(relay_fa_dom.behaviour, DOMINO_INPUTS, "CI", "CLKS", {"CLK": 1}, "S")
    print(f"states where a late CI leaves S wrong: {[dict(case.side) for case in cases]}")
    assert [dict(case.side) for case in cases] == [{"A": 0, "B": 1, "CLK": 1}, {"A": 1, "B": 0, "CLK": 1}]

    print("a late CI with CLK held low: expect ValueError")
    with pytest.raises(ValueError, match="never leaves"):
        late_cases(relay_fa_dom.behaviour, DOMINO_INPUTS, "CI", "CLKS", {"CLK": 0}, "S")


def test_domino_run_count(monkeypatch):
    needed = characterise.needed_runs(relay_fa_dom)
    slews, _ = liberty.kit_indices()
    print(f"relay_fa_dom needs {needed} runs a corner, states {relay_fa_dom.CHARACTERISATION_RUNS}")
    assert needed == 1 + 9 * len(slews) + 1 + 16
    assert needed <= relay_fa_dom.CHARACTERISATION_RUNS

    monkeypatch.setattr(cells, "BUILT", (*cells.BUILT, "relay_fa_dom"))
    monkeypatch.setattr(relay_fa_dom, "CHARACTERISATION_RUNS", needed - 1)
    print(f"relay_fa_dom stating {needed - 1} runs: expect refusal")
    with pytest.raises(RuntimeError, match=f"needs {needed}"):
        characterise.plan(["relay_fa_dom"], ["tt"])


# Side loads

def test_side_loads_reach_the_deck(domino_arcs, indices, tmp_path):
    slews, _ = indices
    netlist = domino_netlist(tmp_path)
    sides = characterise.side_loads(relay_fa_dom)
    print(f"side loads: { {pin: f'{farads * 1e15:.2f} fF' for pin, farads in sides.items()} }")
    assert sides["CO_N"] == pytest.approx(19.65e-15)
    for pin, arc_name in (("CO", "CI_CO"), ("CO_N", "CI_CO_N"), ("S", "CLKS_S")):
        text, _ = deck.arc_deck("relay_fa_dom", netlist, spice.corner("tt"), domino_arcs[arc_name],
                                DOMINO_INPUTS, DOMINO_OUTPUTS, slews[0] * liberty.TIME, [2e-15, 3e-15],
                                sides, slews[0] * liberty.TIME)
        capacitors = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("C")}
        swept = swept_loads(text)
        print(f"  {arc_name}: {capacitors}, swept {swept}")
        assert set(swept) == {f"C{pin}"}
        assert sorted({float(value) for value in swept[f"C{pin}"]}) == pytest.approx([2e-15, 3e-15])
        for other in DOMINO_OUTPUTS:
            if other != pin:
                assert float(capacitors[other]) == pytest.approx(sides[other])

    # Check that a cell without side loads loads every output alike
    text, _ = deck.arc_deck("relay_fa_dom", netlist, spice.corner("tt"), domino_arcs["CI_CO"],
                            DOMINO_INPUTS, DOMINO_OUTPUTS, slews[0] * liberty.TIME, [2e-15])
    assert set(swept_loads(text)) == {f"C{name}" for name in DOMINO_OUTPUTS}


def swept_loads(text: str) -> dict[str, list[str]]:
    """The values that a deck's alter lines give each capacitor, in order."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["alter"] and words[1].startswith("C"):
            found.setdefault(words[1], []).append(words[3])
    return found


def test_side_loads_follow_the_committed_liberty():
    """Each side load named after a cell's pin equals that pin's capacitance in the typical Liberty."""
    path = ROOT / "lib" / "relay_typ_1p20V_25C.lib"
    for pin, parts in relay_fa_dom.SIDE_LOADS.items():
        for what, farads in parts:
            words = what.split()
            if words[-1] != "pin":
                continue
            cell, input_pin = words[0], words[1]
            if f"cell ({cell})" not in path.read_text():
                pytest.fail(f"{path.name} has no {cell} yet, so its {input_pin} pin can't be compared")
            found = liberty.read_summary(path, cell)["inputs"][input_pin] * liberty.CAPACITANCE
            print(f"  {pin}: {what} stated {farads * 1e15:.2f} fF, Liberty {found * 1e15:.2f} fF")
            assert farads == pytest.approx(found, rel=0.05)


def test_raised_clock_precedes_the_related_edge(domino_arcs, indices, tmp_path):
    slews, _ = indices
    text, windows = deck.arc_deck("relay_fa_dom", domino_netlist(tmp_path), spice.corner("tt"),
                                  domino_arcs["CI_CO_N"], DOMINO_INPUTS, DOMINO_OUTPUTS, slews[0] * liberty.TIME,
                                  [1e-15], characterise.side_loads(relay_fa_dom), slews[0] * liberty.TIME)
    clock = next(line for line in text.splitlines() if line.startswith("VCLK "))
    print(f"{clock}\n  windows {windows}")
    assert "PWL" in clock
    assert {window.edge for window in windows} == {"rise"}
    clock_high = float(clock.split()[-2])
    assert all(window.start > clock_high for window in windows)


# Folding a one-edge arc

def test_one_edge_arc_tables(domino_arcs):
    arc = domino_arcs["CI_CO_N"]
    sides = characterise.side_loads(relay_fa_dom)
    figures = {("rise", state, load): {"delay": (100 + 10 * load + 3 * state) * 1e-12, "slew": 50e-12,
                                        "supply": 20e-15, "sides": 0.0, "charge": -2e-15, "rest": 0.0,
                                        "restsides": 0.0, "window": 1e-9}
               for state in range(len(arc.cases)) for load in range(len(SYNTHETIC_LOADS))}
    print("CI to CO_N times the CI rise only: expect fall tables alone, and no feed through a pass gate")
    assert not characterise.feeds(figures, arc, SYNTHETIC_LOADS, VDD)
    tables = characterise.arc_tables(relay_fa_dom.behaviour, {0: (arc, figures)}, SYNTHETIC_LOADS, VDD, sides)
    print(f"  tables {sorted(tables)}, cell_fall {tables['cell_fall']}")
    assert sorted(tables) == ["cell_fall", "fall_power", "fall_transition"]
    assert tables["cell_fall"][0] == [pytest.approx((103 + 10 * load) * 1e-12) for load in range(3)]

    # Check the energy: CO rises into its side load, CO_N falls, and both switch
    expected = (20e-15 - sides["CO"] * VDD ** 2) / 2
    assert tables["fall_power"][0] == [pytest.approx(expected)] * 3


def test_switching_lists_rising_outputs(domino_arcs):
    arc = domino_arcs["CLK_CO_N"]
    rising, moved = characterise.switching(relay_fa_dom.behaviour, arc, arc.cases[0], "rise")
    print(f"CLK rises: {rising} rise, {moved} switch")
    assert (rising, moved) == (["CO"], 2)
    rising, moved = characterise.switching(relay_fa_dom.behaviour, arc, arc.cases[0], "fall")
    print(f"CLK falls: {rising} rise, {moved} switch")
    assert (rising, moved) == (["CO_N"], 2)


# Setup of a late carry before the sum clock

def test_bracket_with_agreeing_ends():
    cases = (Case((("A", 0),), False), Case((("A", 1),), False))
    for early, late in ((1, 1), (0, 0)):
        values = {"early_right_0": 1.0, "late_right_0": 0.0, "setup_0": 10e-12, "width_0": 2e-12,
                  "early_right_1": float(early), "late_right_1": float(late), "setup_1": 20e-12, "width_1": 2e-12}
        print(f"second state's bracket right at the early end {early}, at the late end {late}: expect BracketError")
        with pytest.raises(setup.BracketError, match="side state 1"):
            setup.read_setup(values, cases)


@pytest.mark.parametrize("first, second", [(10e-12, 30e-12), (30e-12, 10e-12)])
def test_setup_takes_latest_safe_arrival(first, second):
    cases = (Case((("A", 0),), False), Case((("A", 1),), False))
    values = {"early_right_0": 1.0, "late_right_0": 0.0, "setup_0": first, "width_0": 2e-12,
              "early_right_1": 1.0, "late_right_1": 0.0, "setup_1": second, "width_1": 2e-12}
    found = setup.read_setup(values, cases)
    print(f"setups {first * 1e12:.0f} and {second * 1e12:.0f} ps: took {found['setup'] * 1e12:.0f} ps")
    assert found["setup"] == max(first, second)
    assert found["state"] == (0 if first > second else 1)


def test_setup_with_a_figure_missing():
    cases = (Case((("A", 0),), False),)
    print("a setup run without width_0: expect ValueError")
    with pytest.raises(ValueError, match="width_0"):
        setup.read_setup({"early_right_0": 1.0, "late_right_0": 0.0, "setup_0": 1e-11}, cases)


def test_neighbour_bracket():
    low, high = setup.neighbour_bracket(100e-12, -2e-9)
    print(f"neighbour at 100 ps, ramps 2 ns apart: bracket {low * 1e12:.0f} to {high * 1e12:.0f} ps")
    assert (low, high) == (pytest.approx(-440e-12), pytest.approx(640e-12))


def sum_probe(netlist, folder, corner, point, arrival, loads):
    """Run one plain transient with CI's 50% point at an arrival before CLKS's, A = 1, B = 0,
    and return S at the setup search's sample time."""
    pin_ramp, related_ramp, clock_ramp = (deck.ramp_time(slew) for slew in
                                          (point.pin_slew, point.related_slew, point.pin_slew))
    related_mid = (deck.START + clock_ramp + setup.CLOCK_PAUSE + pin_ramp / 2 + max(max(point.bracket), 0.0)
                   + related_ramp / 2)
    related_at = related_mid - related_ramp / 2
    sample = related_at + related_ramp + deck.SETTLE
    pin_at = related_mid - arrival - pin_ramp / 2
    lines = ["* late carry before the sum clock", spice.header(corner).rstrip(), f".include {netlist}",
             "X1 A B CI CLK CLKS CO CO_N S VDD VSS relay_fa_dom", "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             "VA A 0 {vdd}", "VB B 0 0",
             f"VCLK CLK 0 PWL(0 0 {deck.START:.6e} 0 {deck.START + clock_ramp:.6e} {{vdd}})",
             f"VCLKS CLKS 0 PWL(0 0 {related_at:.6e} 0 {related_at + related_ramp:.6e} {{vdd}})",
             f"VCI CI 0 PWL(0 0 {pin_at:.6e} 0 {pin_at + pin_ramp:.6e} {{vdd}})",
             *[f"C{pin} {pin} 0 {farads:.6e}" for pin, farads in loads.items()],
             ".control", f"tran 2e-12 {sample + 10e-12:.6e}", f"meas tran sum find v(S) at={sample:.6e}",
             ".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", folder).values["sum"]


def test_late_carry_gives_wrong_sum(indices, tmp_path):
    slews, _ = indices
    corner = spice.corner("tt")
    netlist = domino_netlist(tmp_path)
    fastest = liberty.kit_constraint_indices()[0] * liberty.TIME
    point = setup.Point(fastest, fastest, (-0.3e-9, 0.5e-9))
    loads = characterise.side_loads(relay_fa_dom)
    cases = late_cases(relay_fa_dom.behaviour, DOMINO_INPUTS, "CI", "CLKS", {"CLK": 1}, "S")

    # Search the limit on the schematic netlist
    text = setup.setup_deck("relay_fa_dom", netlist, corner, "CI", "CLKS", "S", cases, DOMINO_INPUTS,
                            DOMINO_OUTPUTS, ("CLK",), slews[0] * liberty.TIME, point, loads)
    result = spice.run(text, tmp_path / "search")
    found = setup.read_setup(result.values, cases)
    print(f"latest CI before CLKS at tt, fastest slews: {found['setup'] * 1e12:.1f} ps "
          f"(bracket {found['width'] * 1e12:.1f} ps), ngspice {result.seconds:.1f} s")
    assert found["width"] <= (point.bracket[1] - point.bracket[0]) / 2 ** setup.STEPS + 1e-15

    # Check the sum at the limit and just past it, in plain transients
    limit = setup.RIGHT_SHARE * corner.vdd
    right = sum_probe(netlist, tmp_path / "right", corner, point, found["setup"], loads)
    wrong = sum_probe(netlist, tmp_path / "wrong", corner, point, found["setup"] - found["width"] - 2e-12, loads)
    print(f"  S at the sample time: {right:.3f} V with CI at the limit, {wrong:.3f} V just past it "
          f"(right below {limit:.2f} V)")
    assert right < limit
    assert wrong > limit


# Liberty of a Domino cell read back

def write_domino_library(path, indices):
    slews, loads = indices
    constraint_slews = liberty.kit_constraint_indices()
    both = {kind: [[value * liberty.TIME for value in row] for row in synthetic_table(offset, indices)]
            for kind, offset in TABLE_OFFSETS.items()}
    both |= {kind: [[1e-15] * len(loads) for _ in slews] for kind in ("rise_power", "fall_power")}
    falling = {kind: both[kind] for kind in ("cell_fall", "fall_transition", "fall_power")}
    setup_rows = [[(row * 0.1 - column * 0.05) * liberty.TIME for column in range(4)] for row in range(4)]
    cell = {"name": "relay_case_dom", "area": 9.0, "leakage": {"!CLK": 1e-12, "CLK": 2e-12},
            "inputs": {"CI": 2e-15, "CLK": 3e-15}, "dont_use": True,
            "side_loads": {"Y": (("a stated pin", 2e-15), ("wiring allowance", 1e-15))},
            "constraints": {"CI": [{"related": "CLK", "type": "setup_rising",
                                    "tables": {"rise_constraint": setup_rows}}]},
            "outputs": {"Y_N": {"function": "!(CLK&CI)",
                                "arcs": [{"related": "CLK", "sense": "negative_unate", "tables": both},
                                         {"related": "CI", "sense": "negative_unate", "tables": falling}]}}}
    liberty.write(path, spice.corner("tt"), [cell], slews, loads, characterise.GENERATOR, constraint_slews)
    return setup_rows


def test_domino_liberty_reads_back(indices, tmp_path):
    path = tmp_path / "relay_case_dom.lib"
    setup_rows = write_domino_library(path, indices)
    text = path.read_text()
    print(f"wrote {path.name}; header: {text.splitlines()[1:3]}")
    assert "Y 3.00 fF (a stated pin 2.00 fF, wiring allowance 1.00 fF) */" in text

    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    assert str(cell["dont_use"]) == "true"
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}

    # Check the one-edge arc and the setup arc
    timings = {str(timing["related_pin"]).strip('"'): timing for timing in pins["Y_N"].get_groups("timing")}
    assert str(timings["CLK"]["timing_type"]) == "combinational"
    assert str(timings["CI"]["timing_type"]) == "combinational_fall"
    assert timings["CI"].get_groups("cell_rise") == [] and timings["CI"].get_groups("cell_fall")
    constraint = pins["CI"].get_groups("timing")[0]
    assert str(constraint["timing_type"]) == "setup_rising"
    values = constraint.get_group("rise_constraint").get_array("values")
    print(f"  setup table {values.tolist()}")
    assert values.shape == (4, 4)
    assert values[3][1] == pytest.approx(setup_rows[3][1] / liberty.TIME)

    # Check that the Verilog reader takes the combinational arcs only
    delays = liberty.read_delays(path, "relay_case_dom")
    print(f"  read_delays: {delays}")
    assert sorted(delays) == [("CI", "Y_N"), ("CLK", "Y_N")]
    assert delays[("CI", "Y_N")][0] is None and delays[("CI", "Y_N")][1] is not None


def test_sta_reads_domino_liberty(indices, tmp_path):
    path = tmp_path / "relay_case_dom.lib"
    write_domino_library(path, indices)
    status, output = run_sta(tmp_path, path)
    print(f"sta exited {status}:\n{output}")
    assert status == 0
    assert "Error" not in output and "Warning" not in output
    assert f"cell {spice.corner('tt').library}/relay_case_dom" in output


def test_constraints_need_an_index(indices, tmp_path):
    slews, loads = indices
    cell = {"name": "relay_case", "area": 1.0, "leakage": {"1": 1e-12}, "inputs": {}, "outputs": {},
            "constraints": {"D": [{"related": "CLK", "type": "setup_rising", "tables": {}}]}}
    print("a cell with constraints and no constraint index: expect ValueError")
    with pytest.raises(ValueError, match="constraint index"):
        liberty.write(tmp_path / "x.lib", spice.corner("tt"), [cell], slews, loads, characterise.GENERATOR)


# Capacitance of the inputs set in precharge

def test_precharge_capacitance_deck(tmp_path):
    pins = relay_fa_dom.PRECHARGE_INPUTS
    text = deck.capacitance_deck("relay_fa_dom", domino_netlist(tmp_path), spice.corner("tt"), pins,
                                 DOMINO_INPUTS, DOMINO_OUTPUTS, 18.6e-12, characterise.side_loads(relay_fa_dom))
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    print(f"sources: {sorted(sources)}")
    for pin in DOMINO_INPUTS:
        if pin in pins:
            assert "PWL" in sources[f"V{pin}"]
        else:
            assert sources[f"V{pin}"] == f"V{pin} {pin} 0 0"

    # Check that each transient moves one pin only
    moves = [line for line in text.splitlines() if line.startswith("alterparam")]
    print(f"  {moves}")
    assert moves == [f"alterparam t_{other}={deck.START if other == pin else 1}" for pin in pins for other in pins]


def test_precharge_capacitance_figures():
    values = {"charge_rise_a": -6e-15, "charge_fall_a": 6.24e-15, "charge_rise_b": -4.8e-15}
    print("charges of A's two edges, and of B's rise only: expect ValueError for B")
    with pytest.raises(ValueError, match="charge_fall_b"):
        deck.read_capacitance(values, ("A", "B"), 1.2)
    found = deck.read_capacitance(values, ("A",), 1.2)
    print(f"  A: {found['A'] * 1e15:.2f} fF")
    assert found["A"] == pytest.approx(5.1e-15)


def test_domino_plan_lists_the_capacitance_run(monkeypatch):
    monkeypatch.setattr(cells, "BUILT", (*cells.BUILT, "relay_fa_dom"))
    jobs = characterise.plan(["relay_fa_dom"], ["tt"])
    kinds = [job.kind for job in jobs]
    print(f"relay_fa_dom first jobs at tt: {len(jobs)}, {kinds.count('capacitance')} capacitance run")
    assert kinds.count("leakage") == 1 and kinds.count("capacitance") == 1
    assert kinds.count("arc") == 2 * 9


def test_setup_waves_bracket_from_neighbours():
    constraint_slews = liberty.kit_constraint_indices()
    first = characterise.setup_wave(["relay_fa_dom"], ["tt"], 0, [])
    print(f"wave 0: {[(job.point, job.bracket) for job in first]}")
    assert [(job.point, job.bracket) for job in first] == [((0, 0), setup.FIRST_BRACKET)]

    # Feed a made-up result of the first point and check the next diagonal
    done = [{"job": first[0], "setup": {"setup": 50e-12, "width": 2e-12, "state": 0}}]
    second = {job.point: job.bracket for job in characterise.setup_wave(["relay_fa_dom"], ["tt"], 1, done)}
    print(f"wave 1: {second}")
    change = (deck.ramp_time(constraint_slews[1] * liberty.TIME)
              - deck.ramp_time(constraint_slews[0] * liberty.TIME))
    assert sorted(second) == [(0, 1), (1, 0)]
    for bracket in second.values():
        assert bracket == pytest.approx(setup.neighbour_bracket(50e-12, change))

    # Check that the waves end past the last diagonal
    assert characterise.setup_wave(["relay_fa_dom"], ["tt"], 2 * len(constraint_slews) - 1, done) == []


def test_bracket_right_at_both_ends_in_ngspice(indices, tmp_path):
    slews, _ = indices
    corner = spice.corner("tt")
    fastest = liberty.kit_constraint_indices()[0] * liberty.TIME
    cases = late_cases(relay_fa_dom.behaviour, DOMINO_INPUTS, "CI", "CLKS", {"CLK": 1}, "S")

    # Bracket the schematic's limit from the early side only, CI 300 to 500 ps before CLKS
    point = setup.Point(fastest, fastest, (0.3e-9, 0.5e-9))
    text = setup.setup_deck("relay_fa_dom", domino_netlist(tmp_path), corner, "CI", "CLKS", "S", cases,
                            DOMINO_INPUTS, DOMINO_OUTPUTS, ("CLK",), slews[0] * liberty.TIME, point,
                            characterise.side_loads(relay_fa_dom))
    result = spice.run(text, tmp_path / "early")
    print(f"ends right: {[result.values[f'early_right_{index}'] for index in range(len(cases))]}, "
          f"{[result.values[f'late_right_{index}'] for index in range(len(cases))]}: expect BracketError")
    with pytest.raises(setup.BracketError, match="both ends of the bracket are right"):
        setup.read_setup(result.values, cases)


# Driven-path error

DRIVEN_LIBERTY = CASES / "driven_liberty.lib"


def test_pass_inputs_of_the_cells():
    from relay.characterise import driven

    found = {name: driven.pass_inputs(cells.generator(name).circuit()) for name in driven.SEARCHED}
    print(f"inputs on a pass-gate terminal: {found}")
    assert found == {"relay_swap2": ["A", "X"], "relay_fa_tg": ["A", "B", "CI_N"], "relay_fa_dom": [],
                     "relay_arb": ["GX"], "relay_srbit": []}


def test_driven_arcs_of_the_cells():
    from relay.characterise import driven

    found = {name: sorted(arc.name for arc in driven.driven_arcs(name)) for name in driven.SEARCHED}
    print(f"driven arcs: {found}")
    assert found == {"relay_swap2": ["A_Y", "X_Y"],
                     "relay_fa_tg": ["A_CO", "A_S", "B_CO", "B_S", "CI_N_CO", "CI_N_S"],
                     "relay_fa_dom": [], "relay_arb": ["GX_G", "GX_Q"], "relay_srbit": []}


def test_look_up_at_points_between_and_beyond():
    from relay.characterise.driven import Table, look_up

    table = Table((0.1, 0.3), (0.01, 0.03), ((0.10, 0.20), (0.14, 0.24)))
    cases = [((0.1, 0.01), 0.10), ((0.3, 0.03), 0.24), ((0.2, 0.02), 0.17),
             # just past each end of each index, extrapolated along the end segment
             ((0.0999, 0.01), 0.10 - 0.0001 * 0.2), ((0.3001, 0.01), 0.14 + 0.0001 * 0.2),
             ((0.1, 0.0099), 0.10 - 0.0001 * 5), ((0.1, 0.0301), 0.20 + 0.0001 * 5),
             ((0.05, 0.01), 0.09), ((0.35, 0.035), 0.275)]
    for (slew, load), expected in cases:
        found = look_up(table, slew, load)
        print(f"  slew {slew}, load {load}: {found:.6f}, expected {expected:.6f}")
        assert found == pytest.approx(expected, abs=1e-12)


def test_look_up_between_inner_points():
    from relay.characterise.driven import Table, look_up

    table = Table((1.0, 2.0, 4.0), (10.0, 20.0, 40.0), ((1.0, 2.0, 4.0), (2.0, 3.0, 5.0), (4.0, 6.0, 9.0)))
    found = look_up(table, 3.0, 30.0)
    print(f"  midway in the last cell: {found}, expected {(3.0 + 5.0 + 6.0 + 9.0) / 4}")
    assert found == pytest.approx((3.0 + 5.0 + 6.0 + 9.0) / 4)


@pytest.mark.parametrize("slews, loads, values", [
    ((0.1,), (0.01, 0.03), ((0.1, 0.2),)),
    ((0.1, 0.3), (0.01, 0.03), ((0.1, 0.2),)),
    ((0.1, 0.3), (0.01, 0.03), ((0.1, 0.2), (0.3,))),
    ((0.3, 0.1), (0.01, 0.03), ((0.1, 0.2), (0.3, 0.4))),
    ((0.1, 0.3), (0.03, 0.03), ((0.1, 0.2), (0.3, 0.4))),
])
def test_garbled_table_fails(slews, loads, values):
    from relay.characterise.driven import Table

    print(f"table {slews} by {loads} with {values}: expect ValueError")
    with pytest.raises(ValueError):
        Table(slews, loads, values)


def test_read_arc_of_a_case_library():
    from relay.characterise import driven

    found = driven.read_arc(DRIVEN_LIBERTY, "case_inv", "A", "Y")
    print(f"case_inv: capacitance {found.capacitance}, tables {sorted(found.tables)}")
    assert found.capacitance == {"A": pytest.approx(2e-15)}
    assert sorted(found.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    rise = found.tables["cell_rise"]
    assert rise.slews == pytest.approx((0.1e-9, 0.3e-9))
    assert rise.loads == pytest.approx((0.01e-12, 0.03e-12))
    assert rise.values[1][0] == pytest.approx(0.14e-9)


@pytest.mark.parametrize("name, cell, related, pin, message", [
    ("driven_liberty.lib", "case_nope", "A", "Y", "no cell case_nope"),
    ("driven_liberty.lib", "case_inv", "B", "Y", "no arc from B to Y"),
    ("driven_liberty_unclosed.lib", "case_inv", "A", "Y", "not closed"),
    ("driven_liberty_no_units.lib", "case_inv", "A", "Y", "capacitive_load_unit"),
])
def test_read_arc_fails_on_a_bad_library(name, cell, related, pin, message):
    from relay.characterise import driven

    print(f"{name}: {cell} {related} to {pin}, expect '{message}'")
    with pytest.raises(ValueError, match=message):
        driven.read_arc(CASES / name, cell, related, pin)


def test_path_sum_by_hand():
    from relay.characterise import driven

    driver = driven.read_arc(DRIVEN_LIBERTY, "case_inv", "A", "Y")
    cell = driven.read_arc(DRIVEN_LIBERTY, "case_pass", "A", "Y")
    # Driver at slew 0.2 ns and the pin's 0.01 pF: rise 0.12 ns with a 0.06 ns slew; the
    # cell's fall at 0.06 ns and 0.1 pF is a tenth of the way from 0.30 to 0.40 ns
    found = driven.path_sum(driver, cell, "A", "rise", "fall", 0.2e-9, 0.1e-12)
    print(f"  path {found['path'] * 1e9:.4f} ns, expected 0.43 ns")
    assert found["driver"] == pytest.approx(0.12e-9)
    assert found["pin_slew"] == pytest.approx(0.06e-9)
    assert found["path"] == pytest.approx(0.43e-9)

    print("  the same with 10 fF more on the pin: the driver at 0.02 pF gives 0.17 ns and a 0.11 ns slew")
    heavier = driven.path_sum(driver, cell, "A", "rise", "fall", 0.2e-9, 0.1e-12, 0.02e-12)
    assert heavier["path"] == pytest.approx(0.17e-9 + 0.36e-9)


def test_path_sum_fails_without_its_tables():
    from relay.characterise import driven

    driver = driven.read_arc(DRIVEN_LIBERTY, "case_inv", "A", "Y")
    cell = driven.read_arc(DRIVEN_LIBERTY, "case_pass", "A", "Y")
    bare = driven.LibertyArc({}, cell.tables)
    no_slew = driven.LibertyArc(driver.capacitance, {"cell_rise": driver.tables["cell_rise"]})
    no_rise = driven.LibertyArc(cell.capacitance, {"cell_fall": cell.tables["cell_fall"]})
    for label, call in (("a pin with no capacitance", lambda: driven.path_sum(driver, bare, "A", "rise", "fall", 1e-10, 1e-14)),
                        ("a driver with no transition", lambda: driven.path_sum(no_slew, cell, "A", "rise", "fall", 1e-10, 1e-14)),
                        ("a cell with no cell_rise", lambda: driven.path_sum(driver, no_rise, "A", "rise", "rise", 1e-10, 1e-14))):
        print(f"  {label}: expect ValueError")
        with pytest.raises(ValueError):
            call()


DRIVEN_ARC = Arc("Y", "A", (Case((("S", 0),), True), Case((("S", 1),), False)))


def driven_figures(paths: dict) -> dict:
    return {key: {"path": value, "driver": value / 4, "pin_slew": value / 8} for key, value in paths.items()}


@pytest.mark.parametrize("slower", [0, 1])
def test_worst_states_takes_the_slower(slower):
    from relay.characterise import driven

    arc = Arc("Y", "A", (Case((("S", 0),), True), Case((("S", 1),), True)))
    paths = {("rise", state, 0): 100e-12 + (5e-12 if state == slower else 0) for state in (0, 1)}
    paths |= {("fall", state, 0): 90e-12 for state in (0, 1)}
    worst = driven.worst_states(arc, driven_figures(paths))
    print(f"  side state {slower} slower on the rise: chose {worst[('rise', 0)][:2]}")
    assert worst[("rise", 0)][:2] == ("rise", slower)
    assert worst[("rise", 0)][2]["path"] == pytest.approx(105e-12)


@pytest.mark.parametrize("slower_edge", ["rise", "fall"])
def test_worst_states_takes_the_slower_pin_edge(slower_edge):
    from relay.characterise import driven

    # Y falls on the pin's fall in state 0 and on its rise in state 1
    paths = {("rise", 0, 0): 80e-12, ("fall", 1, 0): 70e-12,
             ("fall", 0, 0): 100e-12 if slower_edge == "fall" else 50e-12,
             ("rise", 1, 0): 100e-12 if slower_edge == "rise" else 50e-12}
    worst = driven.worst_states(DRIVEN_ARC, driven_figures(paths))
    print(f"  output fall, slower on the pin's {slower_edge}: chose {worst[('fall', 0)][:2]}")
    assert worst[("fall", 0)][0] == slower_edge


@pytest.mark.parametrize("swapped", [False, True])
def test_rows_take_the_longer_liberty_pin_edge(monkeypatch, swapped):
    from relay.characterise import driven

    monkeypatch.setattr(driven, "DRIVER_SLEW", 0.2e-9)
    monkeypatch.setattr(driven, "LOADS", (0.1e-12,))
    driver = driven.read_arc(DRIVEN_LIBERTY, "case_inv", "A", "Y")
    if swapped:
        tables = driver.tables
        driver = driven.LibertyArc(driver.capacitance, {
            "cell_rise": tables["cell_fall"], "cell_fall": tables["cell_rise"],
            "rise_transition": tables["fall_transition"], "fall_transition": tables["rise_transition"]})
    cell = driven.read_arc(DRIVEN_LIBERTY, "case_pass", "A", "Y")
    figures = driven_figures({(edge, state, 0): 400e-12 for edge in ("rise", "fall") for state in (0, 1)})
    rows = driven.rows_of(driven.Job("case_pass", "tt", DRIVEN_ARC), figures, driver, cell, 0.01e-12)
    fall = next(row for row in rows if row["output_edge"] == "fall")
    # The pin's rise gives 0.12 + 0.31 ns and its fall 0.10 + 0.30 ns, and swapped tables swap the two
    expected_edge = "fall" if swapped else "rise"
    expected = 430.0
    print(f"  driver tables swapped {swapped}: output fall from the pin's {fall['liberty_pin_edge']}, "
          f"{fall['liberty_ps']:.1f} ps, error {fall['error_pct']:+.2f}%")
    assert fall["liberty_pin_edge"] == expected_edge
    assert fall["liberty_ps"] == pytest.approx(expected)
    assert fall["error_pct"] == pytest.approx(100 * (expected - 400) / 400)


def test_read_driven_needs_every_figure():
    from relay.characterise import driven

    values = {f"{kind}_{edge}_{state}_0": 1e-10 for kind in ("path", "driver", "pinslew")
              for edge in ("rise", "fall") for state in (0, 1)}
    found = driven.read_driven(values, DRIVEN_ARC, 1)
    print(f"  {len(found)} windows read")
    assert found[("fall", 1, 0)] == {"path": 1e-10, "driver": 1e-10, "pin_slew": 1e-10}
    del values["pinslew_fall_1_0"]
    print("  without pinslew_fall_1_0: expect ValueError")
    with pytest.raises(ValueError, match="pinslew"):
        driven.read_driven(values, DRIVEN_ARC, 1)


def test_driven_deck_names_every_measure(tmp_path):
    from relay.characterise import driven

    netlist = CASES / "characterise_rc.spice"
    arc = Arc("Y", "A", (Case((), True),))
    text = driven.driven_deck("relay_case", netlist, spice.corner("tt"), arc, ["A"], ["Y"], None,
                              loads=(1e-14, 5e-14))
    print(f"  deck of {len(text.splitlines())} lines")
    assert f"Xdriver A drive VDD VSS {driven.DRIVER}" in text
    for kind in ("path", "driver", "pinslew"):
        for edge in ("rise", "fall"):
            for load in (0, 1):
                assert f"meas tran {kind}_{edge}_0_{load} " in text
    # The driver's input rises first, so the pin falls first
    first = next(line for line in text.splitlines() if line.startswith("meas tran path_"))
    assert first.startswith("meas tran path_fall_0_0 trig v(drive)") and "rise=1" in first


@pytest.mark.parametrize("name, message", [
    ("driven_path_no_generator.csv", "does not name"),
    ("driven_path_short_columns.csv", "columns"),
    ("driven_path_missing_figure.csv", "missing figure"),
    ("driven_path_garbled_figure.csv", "could not convert"),
    ("driven_path_no_rows.csv", "no rows"),
])
def test_garbled_driven_table_fails(name, message):
    from relay.characterise import driven

    print(f"read {name}: expect '{message}'")
    with pytest.raises(ValueError, match=message):
        driven.read_table(CASES / name)


def test_driven_table_reads_back():
    from relay.characterise import driven

    rows = driven.read_table(CASES / "driven_path_one_row.csv")
    print(f"  {rows}")
    assert len(rows) == 1 and rows[0]["side_state"] == "X=0 C=0"
    assert rows[0]["error_pct"] == pytest.approx(-18.16)
    written = driven.table_text(rows, {"tt": Path("lib/relay_typ_1p20V_25C.lib")})
    assert written.splitlines()[1:] == (CASES / "driven_path_one_row.csv").read_text().splitlines()[1:]


@pytest.mark.parametrize("arguments, workers, message", [
    (["--lib", "no_such_folder"], "3", "no Liberty"),
    ([], "abc", "RELAY_WORKERS=abc"),
    ([], "0", "RELAY_WORKERS=0"),
])
def test_driven_command_fails_in_one_line(monkeypatch, tmp_path, capsys, arguments, workers, message):
    from relay.characterise import driven

    monkeypatch.setenv("RELAY_WORKERS", workers)
    print(f"driven path {arguments} with RELAY_WORKERS={workers}: expect '{message}'")
    status = driven.main([*arguments, "--out", str(tmp_path / "table.csv")])
    error = capsys.readouterr().err
    assert status == 1 and message in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "table.csv").exists()


# Cells with an input and no outputs

LOADS = CASES / "characterise_load.spice"
LOAD_CAPACITANCE = 5e-15


def write_load_library(path, indices):
    slews, loads = indices
    cell = {"name": "relay_case_load", "area": 34.5, "leakage": {"!A": -0.0, "A": 2.6e-11},
            "inputs": {"A": 4.95e-15}, "outputs": {}, "dont_use": True}
    liberty.write(path, spice.corner("tt"), [cell], slews, loads, characterise.GENERATOR)


def test_load_cell_writes_its_input_and_no_timing(indices, tmp_path):
    path = tmp_path / "relay_case_load.lib"
    write_load_library(path, indices)
    text = path.read_text()
    cell = parse_liberty(text).get_groups("cell")[0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    print(f"wrote {path.name}: pins {sorted(pins)}, dont_use {cell['dont_use']}")
    assert sorted(pins) == ["A"]
    assert str(pins["A"]["direction"]).strip('"') == "input"
    assert float(pins["A"]["capacitance"]) == pytest.approx(0.00495)
    assert pins["A"].get_groups("timing") == [] and pins["A"].get_groups("internal_power") == []
    assert str(cell["dont_use"]) == "true"
    assert "cell_footprint" not in text and "dont_touch" not in text
    assert "value : 0;" in text and "-0" not in text


def test_sta_reads_a_load_cell(indices, tmp_path):
    path = tmp_path / "relay_case_load.lib"
    write_load_library(path, indices)
    status, output = run_sta(tmp_path, path)
    print(f"sta exited {status}:\n{output}")
    assert status == 0
    assert "Error" not in output and "Warning" not in output
    assert f"cell {spice.corner('tt').library}/relay_case_load" in output


def test_tap_keeps_its_footprint(indices, tmp_path):
    slews, loads = indices
    path = tmp_path / "relay_case_tap.lib"
    cell = {"name": "relay_case_tap", "area": 3.6, "leakage": {"1": 0.0}, "inputs": {}, "outputs": {}}
    liberty.write(path, spice.corner("tt"), [cell], slews, loads, characterise.GENERATOR)
    found = parse_liberty(path.read_text()).get_groups("cell")[0]
    print(f"wrote {path.name}: footprint {found['cell_footprint']}")
    assert str(found["cell_footprint"]).strip('"') == "tap"
    assert str(found["dont_touch"]) == "true" and str(found["dont_use"]) == "true"
    assert found.get_groups("pin") == []


def test_load_cell_plans_leakage_and_its_capacitance():
    from relay.cells import relay_end, relay_tap

    pins = {name: characterise.capacitance_pins(cells.generator(name))
            for name in ("relay_end", "relay_tap", "relay_swap2")}
    pins["relay_fa_dom"] = characterise.capacitance_pins(relay_fa_dom)
    print(f"pins measured apart: {pins}")
    assert pins == {"relay_end": ("A",), "relay_tap": (), "relay_swap2": (), "relay_fa_dom": ("A", "B")}
    assert characterise.needed_runs(relay_end) == relay_end.CHARACTERISATION_RUNS == 2
    assert characterise.needed_runs(relay_tap) == relay_tap.CHARACTERISATION_RUNS == 1

    jobs = characterise.plan(["relay_end"], ["tt", "ss"])
    print(f"relay_end first jobs: {[(job.corner, job.kind) for job in jobs]}")
    assert [(job.corner, job.kind) for job in jobs] == [("tt", "leakage"), ("tt", "capacitance"),
                                                         ("ss", "leakage"), ("ss", "capacitance")]


def test_load_cell_stating_one_run_is_refused(monkeypatch):
    from relay.cells import relay_end

    monkeypatch.setattr(relay_end, "CHARACTERISATION_RUNS", 1)
    print("relay_end stating 1 run: expect refusal")
    with pytest.raises(RuntimeError, match="needs 2"):
        characterise.plan(["relay_end"], ["tt"])


def test_load_cell_takes_its_capacitance_run(indices):
    loads = [load * liberty.CAPACITANCE for load in indices[1]]
    done = [{"job": characterise.Job("relay_end", "tt", "leakage"), "leakage": {"!A": 0.0, "A": 2.6e-11}},
            {"job": characterise.Job("relay_end", "tt", "capacitance"), "capacitance": {"A": 4.95e-15}}]
    cell = characterise.build_cell("relay_end", spice.corner("tt"), done, loads)
    print(f"relay_end: inputs {cell['inputs']}, outputs {cell['outputs']}, dont_use {cell['dont_use']}")
    assert cell["inputs"] == {"A": 4.95e-15} and cell["outputs"] == {} and cell["dont_use"]

    print("without its capacitance run: expect ValueError")
    with pytest.raises(ValueError, match="input A"):
        characterise.build_cell("relay_end", spice.corner("tt"), done[:1], loads)


def test_load_capacitance_matches_the_capacitor(indices, tmp_path):
    slews, _ = indices
    corner = spice.corner("tt")
    text = deck.capacitance_deck("relay_case_load", LOADS, corner, ("A",), ["A"], [], slews[0] * liberty.TIME, {})
    assert not [line for line in text.splitlines() if line.startswith("C")]
    result = spice.run(text, tmp_path)
    found = deck.read_capacitance(result.values, ("A",), corner.vdd)["A"]
    print(f"relay_case_load A: {found * 1e15:.3f} fF against {LOAD_CAPACITANCE * 1e15:.1f} fF drawn")
    assert found == pytest.approx(LOAD_CAPACITANCE, rel=0.01)


# Budget line

@pytest.mark.parametrize("seconds, words", [(2700.0, "within the architecture's budget of 2700 for two corners"),
                                            (2701.0, "over the architecture's budget of 2700 for two corners by 1"),
                                            (3172.0, "over the architecture's budget of 2700 for two corners by 472")])
def test_budget_line_compares_with_the_budget(seconds, words):
    line = characterise.budget_line(220, seconds, 2)
    print(line)
    assert line.endswith(f"220 runs, {seconds:.0f} core-seconds in all, {words}")


def test_budget_line_of_one_corner_says_the_budget_is_for_two():
    line = characterise.budget_line(110, 1600.0, 1)
    print(line)
    assert "within" not in line and "over" not in line and "for two corners" in line


# PWL corners

def test_pwl_writes_numbers_and_passes_shell_references():
    text = deck.pwl([(0, 0), (1.5e-9, 1.2), ("$&start", 1.08), ("$&finish", "$&top")])
    print(text)
    assert text == "0.000000000e+00 0 1.500000000e-09 1.2 $&start 1.08 $&finish $&top"
    assert deck.set_pwl("VD", [(0, 0)]) == "alter @VD[pwl] = [ 0.000000000e+00 0 ]"


def test_set_levels_skips_the_raised_inputs():
    lines = deck.set_levels((("A", 1), ("CLK", 1), ("B", 0)), 1.08, ("CLK",))
    print(lines)
    assert lines == ["alter VA dc = 1.08", "alter VB dc = 0"]


def test_driven_path_bench_searches_every_cell_with_a_pass_gate_input():
    """make liberty writes driven-path rows only for the cells in SEARCHED, and relay slice stops on
    a characterised pass-gate cell without them, so every such built cell must be listed."""
    from relay.characterise import driven

    passing = {name for name in cells.BUILT if driven.pass_inputs(cells.generator(name).circuit())}
    print(f"cells with pass-gate inputs: {sorted(passing)}; searched: {driven.SEARCHED}")
    assert passing <= set(driven.SEARCHED)
