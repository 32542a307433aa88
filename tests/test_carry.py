"""Carry bench and growth table tests."""

import csv
import tomllib

import pytest

from relay import cli, spice
from relay.benches import carry
from tests.conftest import CASES, ROOT

FIGURES = {"carry_co_ps": 2208.4, "carry_y_ps": 2248.8, "delay_per_bit_ps": 276.0, "delay_per_bit_y_ps": 281.1,
           "sum_clock_margin_ps": 3751.2}


def scaled(factor: float) -> dict[str, float]:
    return {name: value * factor for name, value in FIGURES.items()}


@pytest.mark.parametrize("mix", carry.MIXES)
def test_committed_decks_are_the_generated_ones(mix):
    path = carry.deck_path(carry.SIGNED_BITS, mix)
    print(f"comparing {path.relative_to(ROOT)} with the generator's deck")
    assert path.is_file(), f"no {path}; run {carry.DECK_GENERATOR}"
    assert path.read_text() == carry.deck(carry.SIGNED_BITS, mix), f"{path.name} is stale; run {carry.DECK_GENERATOR}"


def test_signoff_runs_each_deck_and_lets_no_measure_fail():
    configuration = tomllib.loads((ROOT / "signoff" / "relay.toml").read_text())
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    for mix in carry.MIXES:
        name = carry.bench_name(carry.SIGNED_BITS, mix)
        print(benches.get(name))
        assert benches[name]["deck"] == f"benches/{name}.sp"
        assert "may_fail" not in benches[name]


@pytest.mark.parametrize("bits, mix", [(8, "mix"), (8, "dom"), (16, "mix"), (32, "dom")])
def test_the_deck_times_the_second_rise_inside_its_window(bits, mix):
    text = carry.deck(bits, mix)
    edges = carry.Edges(bits)
    window = f"from={edges.second['carry']:g}n to={edges.second['sum_clock']:g}n"
    print(f"{carry.chain(bits, mix)}: window {window}, stop {edges.stop:g} ns")
    assert f"meas tran carry_in when v(ci)=$&half rise=2\n" in text
    assert f"meas tran carry_out when v(co)=$&half rise=1 {window}\n" in text
    assert f"meas tran crossover_out when v(y)=$&half rise=1 {window}\n" in text
    assert f"let delay_per_bit_ps = carry_co_ps / {bits}\n" in text
    assert f" {carry.chain(bits, mix)}\n" in text
    for figure in carry.FIGURES:
        assert f'echo "{figure} = $&{figure}"' in text


@pytest.mark.parametrize("bits", [2, 8, 32])
def test_edges_come_in_order(bits):
    """CLK, CI, CLKS in each evaluation, CI falling only after CLK, and the run ending after the window."""
    edges = carry.Edges(bits)
    times = [time for time, _ in carry.timeline(edges)]
    print(carry.timeline(edges))
    assert times == sorted(times) and len(set(times)) == len(times)
    assert edges.first["carry_fall"] > edges.first["precharge"]
    assert edges.second["sum_clock"] - edges.second["carry"] == pytest.approx(carry.SUM_CLOCK_PER_BIT * bits)


def test_every_bit_takes_a_1_and_b_0():
    text = carry.deck(8, "mix")
    line = next(line for line in text.splitlines() if line.startswith("Xchain "))
    nets = line.split()[1:-1]
    print(line)
    assert nets[:17] == ["ci"] + ["high"] * 8 + ["low"] * 8
    assert nets[17:19] == ["clk", "clks"] and nets[-4:] == ["co", "y", "supply", "ground"]


def test_a_clean_log_gives_every_figure():
    values = spice.parse((CASES / "carry_clean.txt").read_text()).values
    chosen = carry.figures("relay_chain8_mix", "tt", values)
    print(chosen)
    assert chosen["delay_per_bit_ps"] == pytest.approx(chosen["carry_co_ps"] / 8, rel=1e-4)


def test_a_carry_after_the_sum_clock_fails():
    with pytest.raises(spice.SpiceError):
        spice.parse((CASES / "carry_late_carry.txt").read_text())


def test_a_garbled_figure_fails():
    values = spice.parse((CASES / "carry_garbled.txt").read_text()).values
    with pytest.raises(ValueError, match="printed no carry_co_ps"):
        carry.figures("relay_chain8_mix", "tt", values)


@pytest.mark.parametrize("missing", carry.FIGURES)
def test_a_missing_figure_fails(missing):
    values = dict(FIGURES)
    del values[missing]
    with pytest.raises(ValueError, match=missing):
        carry.figures("relay_chain8_mix", "ss", values)


@pytest.mark.parametrize("co, y, passes", [(2208.4, 2208.5, True), (2208.4, 2208.4, False), (2208.5, 2208.4, False)])
def test_y_must_follow_co(co, y, passes):
    values = {**FIGURES, "carry_co_ps": co, "carry_y_ps": y}
    print(f"CO {co} ps, Y {y} ps")
    if passes:
        carry.figures("relay_chain8_dom", "tt", values)
    else:
        with pytest.raises(ValueError, match="follows CO"):
            carry.figures("relay_chain8_dom", "tt", values)


@pytest.mark.parametrize("figure, value, passes", [
    ("carry_co_ps", 0.1, True), ("carry_co_ps", 0.0, False), ("carry_co_ps", -0.1, False),
    ("sum_clock_margin_ps", 0.1, True), ("sum_clock_margin_ps", 0.0, False), ("sum_clock_margin_ps", -0.1, False),
])
def test_limits_of_the_figures(figure, value, passes):
    values = {**FIGURES, figure: value}
    print(f"{figure} = {value}")
    if passes:
        carry.figures("relay_chain8_mix", "tt", values)
    else:
        with pytest.raises(ValueError, match=figure):
            carry.figures("relay_chain8_mix", "tt", values)


@pytest.mark.parametrize("ratio, passes", [(2 * 1.149, True), (2 * 1.151, False), (2 * 0.851, True),
                                           (2 * 0.849, False), (2.0, True)])
def test_doubling_bound(ratio, passes):
    print(f"16 over 8 bits: {ratio:.4f}")
    if passes:
        assert carry.doubling(1000.0, 1000.0 * ratio) == pytest.approx(ratio)
    else:
        with pytest.raises(ValueError, match="from 2"):
            carry.doubling(1000.0, 1000.0 * ratio)


def test_doubling_takes_the_short_chain_first():
    """The two delays in the wrong order give 0.5, which fails."""
    assert carry.doubling(2208.4, 4500.0) == pytest.approx(2.0377, rel=1e-4)
    with pytest.raises(ValueError, match="0.491"):
        carry.doubling(4500.0, 2208.4)


@pytest.mark.parametrize("short, long", [(0.0, 4500.0), (2208.4, 0.0), (-2208.4, -4416.8)])
def test_doubling_needs_two_delays_above_0(short, long):
    with pytest.raises(ValueError, match="above 0"):
        carry.doubling(short, long)


def test_rows_set_each_chain_beside_its_8_bit_one():
    results = {(8, "mix", "tt"): FIGURES, (16, "mix", "tt"): scaled(2.04), (8, "dom", "tt"): scaled(1.03),
               (32, "dom", "tt"): scaled(1.03 * 4.1)}
    table = carry.rows(results)
    for row in table:
        print(row)
    ratios = {(row["bits"], row["mix"]): row["co_over_8_bits"] for row in table}
    assert ratios == {("8", "mix"): "1.000", ("16", "mix"): "2.040", ("8", "dom"): "1.000", ("32", "dom"): "4.100"}
    assert [row["chain"] for row in table] == ["relay_chain8_mix", "relay_chain16_mix", "relay_chain8_dom",
                                               "relay_chain32_dom"]


def test_rows_need_the_8_bit_chain_of_each_mix_and_corner():
    with pytest.raises(ValueError, match="no 8-bit mix chain at ss"):
        carry.rows({(8, "mix", "tt"): FIGURES, (16, "mix", "ss"): scaled(2.0)})


def test_table_reads_back_as_written(tmp_path):
    path = tmp_path / "growth.csv"
    source = carry.source_line(["tt", "ss"], [8, 16], ["mix"], carry.EXTRACTED)
    results = {(8, "mix", "tt"): FIGURES, (16, "mix", "tt"): scaled(2.0), (8, "mix", "ss"): scaled(1.7),
               (16, "mix", "ss"): scaled(3.4)}
    carry.write_table(path, source, results)
    print(path.read_text())
    header, table = carry.read_table(path)
    assert header == source.removeprefix("# ")
    assert "relay report carry --corners tt ss --bits 8 16" in header
    assert "build/extracted/relay_chain{bits}_{mix}.spice" in header
    assert len(table) == 4 and table[-1]["co_over_8_bits"] == "2.000"
    assert list(csv.DictReader(path.read_text().splitlines()[1:]))[0]["carry_co_ps"] == "2208.4"


@pytest.mark.parametrize("case, message", [("carry_growth_no_generator.csv", "run that wrote it"),
                                           ("carry_growth_garbled.csv", "not a number"),
                                           ("carry_growth_short_row.csv", "columns"),
                                           ("carry_growth_no_rows.csv", "no rows")])
def test_a_broken_table_fails(case, message):
    with pytest.raises(ValueError, match=message):
        carry.read_table(CASES / case)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="relay report carry"):
        carry.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("bits, mix, message", [(1, "mix", "at least 2"), (8, "tg", "unknown mix"),
                                                (8, "nokit", "unknown mix")])
def test_a_bad_chain_fails(bits, mix, message):
    with pytest.raises(ValueError, match=message):
        carry.deck(bits, mix)


def test_a_missing_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        carry.simulated(8, "mix", spice.corner("tt"), tmp_path / "none.spice")


def test_growth_needs_the_8_bit_chains(tmp_path):
    with pytest.raises(ValueError, match="give 8"):
        carry.growth(["tt"], [16, 32], ["mix"], 1, tmp_path / "growth.csv", tmp_path, tmp_path)


def test_growth_fails_on_a_missing_netlist_before_ngspice(tmp_path):
    with pytest.raises(FileNotFoundError, match="relay_chain16_dom.spice"):
        carry.growth(["tt"], [8, 16], ["dom"], 1, tmp_path / "growth.csv", tmp_path, tmp_path)
    assert not (tmp_path / "growth.csv").exists()


@pytest.mark.parametrize("arguments, message", [
    (["report", "nope"], "no report nope"),
    (["report", "carry", "--corners", "ff"], "unknown corner ff"),
    (["report", "carry", "--mixes", "tg"], "unknown mix tg"),
    (["report", "carry", "--bits", "1"], "at least 2 bits"),
    (["report", "carry", "--workers", "0"], "--workers"),
])
def test_report_refuses_a_bad_argument(arguments, message, capsys):
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    print(error)
    assert len(error.strip().splitlines()) == 1 and message in error


def test_report_refuses_bits_that_are_no_number():
    with pytest.raises(SystemExit) as stop:
        cli.main(["report", "carry", "--bits", "eight"])
    assert stop.value.code == 2


def test_no_net_of_the_chain_is_named_like_a_parameter():
    """ngspice 45 reads such a net as the parameter from the 100th net on, and a 32-bit chain has 103 ports."""
    text = carry.deck(32, "dom")
    line = next(line for line in text.splitlines() if line.startswith("Xchain "))
    nets = {net.lower() for net in line.split()[1:-1]}
    print(f"{len(nets)} distinct nets on {len(line.split()) - 2} ports")
    assert len(line.split()) - 2 > 100
    assert not nets & {"vdd", "ramp"}
