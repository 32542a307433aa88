"""Flip-flop characterisation checks."""

import re

import pytest

import relay.characterise as characterise
from relay import spice, views
from relay.cells import relay_srbit
from relay.characterise import deck, flop, liberty
from relay.characterise.setup import BracketError

SEQUENTIAL = relay_srbit.SEQUENTIAL
INPUTS = ["D", "CLK"]
OUTPUTS = ["Q", "Q_N"]


def flop_values(**changed):
    """A constraint run's printed figures, both edges bracketed and found."""
    values = {}
    for index in range(2):
        values |= {f"reference_{index}": 250e-12, f"early_right_{index}": 1.0, f"late_right_{index}": 0.0,
                   f"value_{index}": (40 + 10 * index) * 1e-12, f"width_{index}": 8e-12}
    return values | changed


def srbit_netlist(folder):
    """Write relay_srbit's schematic as an ngspice netlist, the kit's devices being subcircuits."""
    cdl = folder / "relay_srbit.cdl"
    views.write_cdl(relay_srbit.circuit(), cdl, "tests/test_flop.py")
    lines = ["X" + line[1:] if line.startswith("M") else line for line in cdl.read_text().splitlines()
             if not line.startswith("*.PININFO")]
    path = folder / "relay_srbit.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# Arcs and the edge's behaviour

def test_clock_arcs_take_both_data_levels():
    arcs = {arc.pin: arc for arc in flop.clock_arcs(SEQUENTIAL, OUTPUTS)}
    for pin, arc in arcs.items():
        print(f"{arc.name}: {arc.sense}, data levels {[dict(case.side)['D'] for case in arc.cases]}, "
              f"output edges {sorted(arc.output_edges())}")
        assert arc.related == "CLK" and arc.edges == ("rise",)
        assert arc.sense == "non_unate"
    assert [case.output_edge("rise") for case in arcs["Q"].cases] == ["rise", "fall"]
    assert [case.output_edge("rise") for case in arcs["Q_N"].cases] == ["fall", "rise"]


def test_edge_behaviour_stores_the_complement_first():
    behaviour = flop.edge_behaviour(SEQUENTIAL)
    for data in (0, 1):
        before, after = behaviour(D=data, CLK=0), behaviour(D=data, CLK=1)
        print(f"D={data}: before the edge {before}, after it {after}")
        assert after == relay_srbit.behaviour(data)
        assert before == relay_srbit.behaviour(1 - data)


def test_clock_arc_energy_counts_both_outputs():
    arc = flop.clock_arcs(SEQUENTIAL, OUTPUTS)[0]
    rising, moved = characterise.switching(flop.edge_behaviour(SEQUENTIAL), arc, arc.cases[0], "rise")
    print(f"CLK rises with D=1: {rising} rise, {moved} switch")
    assert (rising, moved) == (["Q"], 2)


# Probe levels

@pytest.mark.parametrize("check, edge, expected", [
    ("setup", "rise", (0, 0, 1)), ("setup", "fall", (1, 1, 0)),
    ("hold", "rise", (1, 0, 1)), ("hold", "fall", (0, 1, 0)),
])
def test_probe_levels(check, edge, expected):
    found = flop.levels(check, edge)
    preset, before, after = found
    stored = after if check == "setup" else before
    print(f"{check} of the data's {edge}: preset {preset}, before {before}, after {after}; stores {stored}")
    assert found == expected
    assert stored != preset


# Reading a constraint run

def test_constraint_read():
    found = flop.read_constraint(flop_values(), "setup")
    print(f"setup found: {found}")
    assert found["rise"]["value"] == pytest.approx(40e-12)
    assert found["fall"]["value"] == pytest.approx(50e-12)


@pytest.mark.parametrize("early, late", [(1.0, 1.0), (0.0, 0.0)])
@pytest.mark.parametrize("index, edge", [(0, "rise"), (1, "fall")])
def test_bracket_whose_ends_agree(early, late, index, edge):
    values = flop_values(**{f"early_right_{index}": early, f"late_right_{index}": late})
    print(f"hold bracket of the data's {edge} with ends {early} and {late}: expect BracketError")
    with pytest.raises(BracketError, match=f"data's {edge}: both ends"):
        flop.read_constraint(values, "hold")


@pytest.mark.parametrize("reference", [0.0, -1e-12])
def test_reference_capture_before_the_clock(reference):
    print(f"reference clock-to-output delay {reference * 1e12:.0f} ps: expect ValueError")
    with pytest.raises(ValueError, match="reference capture"):
        flop.read_constraint(flop_values(reference_1=reference), "setup")


def test_reference_just_after_the_clock():
    found = flop.read_constraint(flop_values(reference_0=1e-15), "setup")
    print(f"reference 1 fs: read {found['rise']}")
    assert found["rise"]["reference"] == pytest.approx(1e-15)


@pytest.mark.parametrize("missing", ["reference_0", "early_right_1", "value_1", "width_0"])
def test_constraint_with_a_figure_missing(missing):
    values = flop_values()
    del values[missing]
    print(f"a constraint run without {missing}: expect ValueError")
    with pytest.raises(ValueError, match=missing):
        flop.read_constraint(values, "setup")


def test_unknown_check(tmp_path):
    point = flop.Point(20e-12, 20e-12, {edge: (0.0, 1e-10) for edge in flop.EDGES})
    print("a check named recovery: expect ValueError")
    with pytest.raises(ValueError, match="unknown check recovery"):
        flop.constraint_deck("relay_srbit", srbit_netlist(tmp_path), spice.corner("tt"), "recovery", SEQUENTIAL,
                             "Q", INPUTS, OUTPUTS, 20e-12, point, 1e-15)


def test_flop_with_another_input(tmp_path):
    arc = flop.clock_arcs(SEQUENTIAL, OUTPUTS)[0]
    print("a flip-flop with an enable input: expect ValueError")
    with pytest.raises(ValueError, match="EN"):
        flop.clock_deck("relay_srbit", srbit_netlist(tmp_path), spice.corner("tt"), arc, SEQUENTIAL,
                        ["D", "CLK", "EN"], OUTPUTS, 20e-12, [1e-15], 20e-12)


# Run count

def test_stated_runs_cover_the_flop():
    needed = characterise.needed_runs(relay_srbit)
    print(f"relay_srbit needs {needed} runs a corner and states {relay_srbit.CHARACTERISATION_RUNS}")
    assert needed == relay_srbit.CHARACTERISATION_RUNS
    with pytest.raises(RuntimeError, match="more than its stated"):
        characterise.check_runs("relay_srbit", needed, needed - 1)


# Setup and hold on the schematic, checked by plain transients

def capture(netlist, folder, corner, check, edge, value, point, sample):
    """Run one plain transient with the data placed by a constraint value and return Q at the
    sample time after the clock's midpoint."""
    text = flop.constraint_deck("relay_srbit", netlist, corner, check, SEQUENTIAL, "Q", INPUTS, OUTPUTS,
                                20e-12, point, 1e-15)
    head = text[:text.index(".control")]

    # Read the clock's midpoint from the first probe's placement and the preset's corners from the data source
    ramp = deck.ramp_time(point.pin_slew)
    clock_mid = float(re.search(r"^let start = (\S+) ", text, re.M)[1]) + ramp / 2
    source = next(line for line in head.splitlines() if line.startswith("VD "))
    times = [float(word) for word in source[source.index("(") + 1:source.rindex(")")].split()[0::2]]
    hold_move, moved = times[1], times[2]

    # Place the data move by the constraint value
    sign = -1 if check == "setup" else 1
    start = clock_mid - ramp / 2 + sign * value
    preset, before, after = (level * corner.vdd for level in flop.levels(check, edge))
    corners = [(0, preset), (hold_move, preset), (moved, before), (start, before), (start + ramp, after)]
    head = head.replace(source, f"VD D 0 PWL({deck.pwl(corners)})")
    controls = [".control", f"tran 2e-12 {clock_mid + sample + 20e-12:.9e} 0 10e-12",
                f"meas tran level find v(Q) at={clock_mid + sample:.9e}", ".endc", ".end"]
    return spice.run(head + "\n".join(controls) + "\n", folder).values["level"]


@pytest.mark.parametrize("check", flop.CHECKS)
def test_constraint_holds_and_fails_just_past(check, tmp_path):
    corner = spice.corner("tt")
    netlist = srbit_netlist(tmp_path)
    fastest = liberty.kit_constraint_indices()[0] * liberty.TIME
    point = flop.Point(fastest, fastest, {edge: flop.FIRST_BRACKETS[check] for edge in flop.EDGES})

    # Search both edges on the schematic netlist
    text = flop.constraint_deck("relay_srbit", netlist, corner, check, SEQUENTIAL, "Q", INPUTS, OUTPUTS,
                                fastest, point, 1e-15)
    result = spice.run(text, tmp_path / "search")
    found = flop.read_constraint(result.values, check)
    for edge in flop.EDGES:
        bound = found[edge]
        print(f"{check} of D's {edge} at tt, fastest slews: {bound['value'] * 1e12:.1f} ps "
              f"(bracket {bound['width'] * 1e12:.1f} ps, clock to Q {bound['reference'] * 1e12:.1f} ps)")
        low, high = flop.FIRST_BRACKETS[check]
        assert bound["width"] <= (high - low) / 2 ** 6 + 1e-15

        # Check Q at the bound and just past it in plain transients
        sample = bound["reference"] * (1 + flop.PUSH_OUT)
        preset, before, after = flop.levels(check, edge)
        right = 1 - preset
        at_bound = capture(netlist, tmp_path / f"{edge}_right", corner, check, edge, bound["value"], point, sample)
        past = capture(netlist, tmp_path / f"{edge}_past", corner, check, edge,
                       bound["value"] - bound["width"] - 2e-12, point, sample)
        print(f"  Q at the sample time: {at_bound:.3f} V at the bound, {past:.3f} V just past it "
              f"(right level {right})")
        middle = corner.vdd / 2
        assert (at_bound > middle) == bool(right)
        assert (past > middle) != bool(right)


# Pulse widths

def pulse_values(**changed):
    """A pulse run's printed figures: high and low pulses, each at both data levels."""
    values = {}
    for index in range(4):
        values |= {f"reference_{index}": 250e-12, f"early_right_{index}": 1.0, f"late_right_{index}": 0.0,
                   f"value_{index}": (100 + 10 * index) * 1e-12, f"width_{index}": 9e-12}
    return values | changed


@pytest.mark.parametrize("first, second", [(120e-12, 80e-12), (80e-12, 120e-12)])
def test_pulse_takes_the_wider_data_level(first, second):
    found = flop.read_pulses(pulse_values(value_2=first, value_3=second))
    print(f"low pulses {first * 1e12:.0f} and {second * 1e12:.0f} ps: took {found['low']}")
    assert found["low"]["value"] == pytest.approx(max(first, second))
    assert found["low"]["level"] == (flop.DATA_LEVELS[0] if first > second else flop.DATA_LEVELS[1])
    assert found["high"]["value"] == pytest.approx(110e-12)


@pytest.mark.parametrize("early, late", [(1.0, 1.0), (0.0, 0.0)])
def test_pulse_bracket_whose_ends_agree(early, late):
    print(f"low pulse bracket with ends {early} and {late}: expect BracketError")
    with pytest.raises(BracketError, match="low pulse with data 0: both ends"):
        flop.read_pulses(pulse_values(early_right_3=early, late_right_3=late))


@pytest.mark.parametrize("missing", ["reference_2", "late_right_0", "value_3"])
def test_pulse_with_a_figure_missing(missing):
    values = pulse_values()
    del values[missing]
    print(f"a pulse run without {missing}: expect ValueError")
    with pytest.raises(ValueError, match=missing):
        flop.read_pulses(values)


def test_pulse_reference_before_the_clock():
    print("a pulse run whose reference capture took 0 ps: expect ValueError")
    with pytest.raises(ValueError, match="reference capture"):
        flop.read_pulses(pulse_values(reference_1=0.0))


def test_pulse_bracket_grows_with_the_ramp():
    fast, slow = (flop.pulse_bracket(slew) for slew in (20e-12, 2.5e-9))
    print(f"pulse brackets: {fast} at 20 ps, {slow} at 2.5 ns")
    assert fast[0] == slow[0] > 0
    assert slow[1] - fast[1] == pytest.approx(deck.ramp_time(2.5e-9) - deck.ramp_time(20e-12))


def flop_library(path, indices):
    """Write a library of one flip-flop with made-up tables."""
    slews, loads = indices
    constraint_slews = liberty.kit_constraint_indices()
    table = [[(row + 1) * 1e-10 + column * 1e-11 for column in range(7)] for row in range(7)]
    energy = [[1e-15] * 7 for _ in range(7)]
    arcs = {"Q": {"function": "IQ", "arcs": [{"related": "CLK", "sense": "non_unate", "type": "rising_edge",
                                               "tables": {"cell_rise": table, "rise_transition": table,
                                                          "cell_fall": table, "fall_transition": table,
                                                          "rise_power": energy, "fall_power": energy}}]}}
    constraint = [[(row - column) * 2e-11 for column in range(4)] for row in range(4)]
    cell = {"name": "relay_case_flop", "area": 10.0, "leakage": {"1": 1e-10},
            "inputs": {"D": 1e-15, "CLK": 1.5e-15}, "outputs": arcs, "flop": SEQUENTIAL,
            "constraints": {"D": [{"related": "CLK", "type": "setup_rising",
                                   "tables": {"rise_constraint": constraint, "fall_constraint": constraint}},
                                  {"related": "CLK", "type": "hold_rising",
                                   "tables": {"rise_constraint": constraint, "fall_constraint": constraint}}]},
            "pulses": {"CLK": {"high": [1e-10, 2e-10, 3e-10, 4e-10], "low": [5e-11, 6e-11, 7e-11, 8e-11]}}}
    liberty.write(path, spice.corner("tt"), [cell], slews, loads, "tests/test_flop.py", constraint_slews)
    return constraint_slews


def test_flop_liberty_reads_back(tmp_path):
    path = tmp_path / "relay_case_flop.lib"
    constraint_slews = flop_library(path, liberty.kit_indices())
    summary = liberty.read_summary(path, "relay_case_flop")
    for key, figure in sorted(summary["constraints"].items()):
        print(f"{key}: {figure}")
    assert summary["delays"][("CLK", "Q")] == (pytest.approx(0.2 + 0.01), pytest.approx(0.21))
    assert summary["constraints"][("CLK", "CLK", "min_pulse_width", "high")] == (
        pytest.approx(0.2), pytest.approx(constraint_slews[1]), pytest.approx(constraint_slews[1]))
    assert summary["constraints"][("CLK", "CLK", "min_pulse_width", "low")][0] == pytest.approx(0.06)
    assert summary["constraints"][("D", "CLK", "hold_rising", "fall")][0] == pytest.approx(0.0)
    text = path.read_text()
    assert "ff (IQ,IQN)" in text and "clock : true;" in text and "timing_type : rising_edge;" in text


def test_sta_reads_flop_liberty(tmp_path):
    import subprocess

    path = tmp_path / "relay_case_flop.lib"
    flop_library(path, liberty.kit_indices())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell relay_case_flop\nexit\n")
    finished = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = finished.stdout + finished.stderr
    print(output)
    assert finished.returncode == 0
    assert "Warning" not in output and "Error" not in output
    assert "Reg Clk to Q" in output and "setup" in output and "hold" in output


@pytest.mark.parametrize("time, expected", [(7.686e-9, 7.7e-9), (7.7e-9, 7.7e-9), (7.7001e-9, 7.8e-9)])
def test_stop_rounds_up_to_the_grid(time, expected):
    rounded = flop.round_stop(time)
    print(f"stop {time * 1e9:.4f} ns rounds to {rounded * 1e9:.4f} ns")
    assert rounded == pytest.approx(expected)


# Leakage

def test_leakage_settles_every_latch(tmp_path):
    """An operating point without the nodeset left a latch of the extracted cell mid-loop, at 11.65 uW at ss."""
    netlist = srbit_netlist(tmp_path)
    for name in ("tt", "ss"):
        text, states = flop.leakage_deck("relay_srbit", netlist, spice.corner(name), SEQUENTIAL, INPUTS, OUTPUTS)
        assert text.count("v(x1.") == len(SEQUENTIAL["nodes"])
        result = spice.run(text, tmp_path / name)
        leaks = [result.values[f"leak_{index}"] for index in range(len(states))]
        print(f"{name}: " + ", ".join(f"{state} {leak * 1e12:.0f} pW" for state, leak in zip(states, leaks)))
        assert all(0 < leak < 5 * min(leaks) for leak in leaks)
        assert max(leaks) < 10e-9
