"""Arbiter resolution table tests."""

import csv
from pathlib import Path

import pytest

from relay.benches import arbiter

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CURVE = {"resolution_1f_ps": 1373.8, "resolution_10f_ps": 1177.9, "resolution_100f_ps": 982.2,
         "resolution_1p_ps": 786.7, "resolution_10p_ps": 593.9, "resolution_100p_ps": 412.8,
         "resolution_sense_ps": 786.7, "tau_ps": 84.7, "window_fs": 81.7}


def test_a_resolved_tie_gives_its_time(tmp_path):
    path = tmp_path / "resolution.csv"
    arbiter.write_table(path, {"ss": {**CURVE, "resolved_tie": 1.0, "resolution_tie_ps": 2781.0}})
    lines = path.read_text().splitlines()
    print(lines[0])
    assert lines[0].startswith(f"# Written by {arbiter.GENERATOR}")
    table = list(csv.DictReader(lines[1:]))
    assert table[0]["leading"] == "none" and table[0]["value"] == "2781.00"
    assert [row["value"] for row in table if row["figure"] == "tau_ps"] == ["84.70"]
    assert {row["leading"] for row in table if row["figure"] == "resolution_ps"} == {"none", "R1", "R2"}


def test_an_unresolved_tie_is_said_so():
    table = arbiter.rows("tt", {**CURVE, "resolved_tie": 0.0})
    print(table[0])
    assert table[0]["value"] == arbiter.UNRESOLVED


@pytest.mark.parametrize("missing", ["tau_ps", "window_fs", "resolution_1p_ps", "resolved_tie"])
def test_a_missing_figure_fails(missing):
    values = {**CURVE, "resolved_tie": 0.0}
    del values[missing]
    with pytest.raises(ValueError, match=missing):
        arbiter.rows("ss", values)


@pytest.mark.parametrize("figure, value", [("tau_ps", 0.0), ("tau_ps", -84.7), ("window_fs", 0.0)])
def test_a_curve_that_does_not_fall_fails(figure, value):
    with pytest.raises(ValueError, match="above 0"):
        arbiter.rows("ss", {**CURVE, "resolved_tie": 0.0, figure: value})


def test_a_resolved_tie_without_its_time_fails():
    with pytest.raises(ValueError, match="resolution_tie_ps"):
        arbiter.rows("ss", {**CURVE, "resolved_tie": 1.0})


@pytest.mark.parametrize("resolved", [0.5, 2.0, -1.0])
def test_a_tie_flag_that_is_neither_0_nor_1_fails(resolved):
    with pytest.raises(ValueError, match="neither 0 nor 1"):
        arbiter.rows("ss", {**CURVE, "resolved_tie": resolved})


def test_a_missing_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        arbiter.deck(arbiter.spice.corner("ss"), tmp_path / "none.spice")


def test_the_bench_says_which_measures_may_fail():
    """The tie's two measures are the only ones that the bench and signoff/relay.toml allow to fail."""
    import tomllib

    configuration = tomllib.loads((ROOT / "signoff" / "relay.toml").read_text())
    bench = next(bench for bench in configuration["bench"] if bench["name"] == "arbiter")
    print(bench)
    assert set(bench["may_fail"]) == arbiter.MAY_FAIL
    text = arbiter.BENCH.read_text()
    for name in arbiter.MAY_FAIL:
        assert f"meas tran {name} " in text


def test_table_reads_back_as_written(tmp_path):
    path = tmp_path / "resolution.csv"
    arbiter.write_table(path, {"tt": {**CURVE, "resolved_tie": 1.0, "resolution_tie_ps": 1894.5},
                               "ss": {**CURVE, "resolved_tie": 0.0}})
    source, figures = arbiter.read_table(path)
    print(source)
    assert source.startswith(f"Written by {arbiter.GENERATOR}")
    assert figures[("resolution_ps", "none", "0")] == {"tt": "1894.50", "ss": arbiter.UNRESOLVED}
    assert figures[("tau_ps", "", "")] == {"tt": "84.70", "ss": "84.70"}


@pytest.mark.parametrize("case, words", [
    ("arbiter_resolution_garbled.csv", "not a number"),
    ("arbiter_resolution_one_corner.csv", "R1 10000"),
    ("arbiter_resolution_no_generator.csv", "name the run"),
    ("arbiter_resolution_short_row.csv", "columns"),
])
def test_a_broken_table_fails(case, words):
    with pytest.raises(ValueError, match=words):
        arbiter.read_table(CASES / case)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make arbiter"):
        arbiter.read_table(tmp_path / "none.csv")


def test_datasheet_section_gives_both_corners_and_names_the_run():
    lines = arbiter.resolution_section()
    text = "\n".join(lines)
    print(text)
    assert "tau (ps)" in text and "1 ns window (fs)" in text
    assert "tt (ps)" in text and "ss (ps)" in text
    assert f"written by {arbiter.GENERATOR}" in text


def test_relay_arb_datasheet_gives_the_resolution_after_the_latch(built):
    from relay.cells import relay_arb

    own = relay_arb.datasheet_sections()
    resolution = arbiter.resolution_section()
    lines = built["relay_arb"]["rst"].read_text().split("\n")
    print("\n".join(resolution))
    assert "Making the latch" in own and resolution[0] not in own
    start = lines.index(own[0])
    assert lines[start:start + len(own) + 1 + len(resolution)] == own + [""] + resolution


def test_the_bench_reads_the_sense_of_both_1_ps_races():
    """The copy led by R1 must end with Q1 high and Q2 low, and the copy led by R2 the reverse."""
    leading = {key: side for key, side, lead in arbiter.LEADS if lead == 1e3}
    text = arbiter.BENCH.read_text()
    print(leading)
    assert leading == {"1p": "R1", "sense": "R2"}
    for output in ("q1", "q2"):
        assert f"meas tran {output}_r1_first find v({output}_1p) at=2.5n\n" in text
        assert f"meas tran {output}_r2_first find v({output}_sense) at=2.5n\n" in text
    assert "let sense_r1_first = (q1_r1_first gt 0.9 * v(VDD)[0]) & (q2_r1_first lt 0.1 * v(VDD)[0])\n" in text
    assert "let sense_r2_first = (q2_r2_first gt 0.9 * v(VDD)[0]) & (q1_r2_first lt 0.1 * v(VDD)[0])\n" in text
    assert ".param later = 1n\n" in text


def test_the_pair_names_the_bench_and_its_binding_rows():
    import tomllib

    configuration = tomllib.loads((ROOT / "signoff" / "relay.toml").read_text())
    cell = next(entry for entry in configuration["cell"] if entry["name"] == "relay_arb_pair")
    rows = {row["figure"]: row for row in configuration["spec"]
            if row["figure"].startswith("arbiter.") and not row.get("stretch")}
    print(cell, rows, sep="\n")
    assert cell["bench"] == "arbiter" and cell["verilog"] == "" and len(cell["reason"].split()) >= 3
    assert {figure: row.get("min") for figure, row in rows.items() if figure.startswith("arbiter.sense_")} == {
        "arbiter.sense_r1_first": 1, "arbiter.sense_r2_first": 1}
    assert {figure: row.get("max") for figure, row in rows.items() if figure.startswith("arbiter.resolution_")} == {
        "arbiter.resolution_1p_ps": 1500, "arbiter.resolution_sense_ps": 1500}
    assert all(row["cell"] == "relay_arb_pair" for row in rows.values())
