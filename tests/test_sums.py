"""Sums bench tests."""

import tomllib

import pytest

from tests.conftest import CASES, ROOT
from relay import spice
from relay.benches import carry, sums

CHAINS = [(bits, mix) for bits in sums.SIGNED_BITS for mix in sums.MIXES]
CLEAN = {"wrong_bits": 0.0, "late_carries": 0.0}


def configuration() -> dict:
    return tomllib.loads((ROOT / "signoff" / "relay.toml").read_text())


@pytest.mark.parametrize("bits, mix", CHAINS)
def test_committed_decks_are_the_generated_ones(bits, mix):
    path = sums.deck_path(bits, mix)
    print(f"comparing {path.relative_to(ROOT)} with the generator's deck")
    assert path.is_file(), f"no {path}; run {sums.DECK_GENERATOR}"
    assert path.read_text() == sums.deck(bits, mix), f"{path.name} is stale; run {sums.DECK_GENERATOR}"


@pytest.mark.parametrize("bits, mix", CHAINS)
def test_each_chain_names_its_bench_with_binding_rows(bits, mix):
    """The chain's [[cell]] names the bench, the bench lets no measure fail, and both rows bind at 0."""
    settings = configuration()
    name, bench = carry.chain(bits, mix), sums.bench_name(bits, mix)
    cell = next(entry for entry in settings["cell"] if entry["name"] == name)
    entry = next(entry for entry in settings["bench"] if entry["name"] == bench)
    rows = {row["figure"]: row for row in settings["spec"] if row["figure"].startswith(f"{bench}.")}
    print(cell, entry, rows, sep="\n")
    assert cell["bench"] == bench and len(cell["reason"].split()) >= 3 and cell["verilog"] == ""
    assert entry["deck"] == f"benches/{bench}.sp" and "may_fail" not in entry
    assert set(rows) == {f"{bench}.{figure}" for figure in sums.FIGURES}
    for row in rows.values():
        assert row["max"] == 0 and "min" not in row and not row.get("stretch") and row["cell"] == name


def test_a_clean_log_gives_both_counts():
    values = spice.parse((CASES / "sums_clean.txt").read_text()).values
    chosen = sums.figures("relay_chain8_mix", "ss", values)
    print(chosen)
    assert chosen == CLEAN


def test_a_garbled_count_fails():
    values = spice.parse((CASES / "sums_garbled.txt").read_text()).values
    print(values)
    with pytest.raises(ValueError, match="printed no wrong_bits"):
        sums.figures("relay_chain8_mix", "tt", values)


@pytest.mark.parametrize("missing", sums.FIGURES)
def test_a_missing_count_fails(missing):
    values = dict(CLEAN)
    del values[missing]
    with pytest.raises(ValueError, match=missing):
        sums.figures("relay_chain16_dom", "ss", values)


@pytest.mark.parametrize("figure", sums.FIGURES)
@pytest.mark.parametrize("value, passes", [(0.0, True), (1.0, False), (-1.0, False), (0.5, False)])
def test_every_count_must_be_0(figure, value, passes):
    values = {**CLEAN, figure: value}
    print(f"{figure} = {value}")
    if passes:
        assert sums.figures("relay_chain32_mix", "tt", values) == values
    else:
        with pytest.raises(ValueError, match=f"{figure} = {value:g}, not 0"):
            sums.figures("relay_chain32_mix", "tt", values)


@pytest.mark.parametrize("bits", [2, 3, 8, 16, 32])
def test_each_operation_adds(bits):
    """Sums and carries agree with integer addition, one carry for each bit and one out."""
    for operation in sums.operations(bits):
        total = operation.a + operation.b + operation.carry_in
        bits_of_sum, carry_out = operation.sums(bits)
        carries = operation.carries(bits)
        print(operation, bits_of_sum, carry_out)
        assert sum(level << bit for bit, level in enumerate(bits_of_sum)) + (carry_out << bits) == total
        assert len(carries) == bits + 1 and carries[-1] == carry_out
        for bit in range(bits):
            assert bits_of_sum[bit] == (operation.a >> bit & 1) ^ (operation.b >> bit & 1) ^ carries[bit]


@pytest.mark.parametrize("bits", sums.SIGNED_BITS)
def test_the_operations_are_the_ripple_no_carry_and_codes(bits):
    chosen = {operation.name: operation for operation in sums.operations(bits)}
    print(list(chosen))
    assert chosen["ripple"].carries(bits) == [1] * (bits + 1) and chosen["ripple"].ripple
    assert chosen["no_carry"].carries(bits) == [0] * (bits + 1) and chosen["no_carry"].sums(bits) == ([1] * bits, 0)
    for digit in range(bits.bit_length()):
        code = chosen[f"code{digit}"]
        assert not code.ripple and code.a == code.b
        assert code.carries(bits) == [position >> digit & 1 for position in range(bits + 1)]
    assert [operation.ripple for operation in sums.operations(bits)].count(True) == 1


@pytest.mark.parametrize("bits, mix", CHAINS + [(2, "mix"), (3, "mix"), (5, "dom")])
def test_the_operations_tell_every_link_apart(bits, mix):
    levels = sums.link_levels(bits, mix, sums.operations(bits))
    print(f"{carry.chain(bits, mix)}: {len(levels)} links")
    sums.check_links_told_apart(bits, mix, sums.operations(bits))
    assert len(set(levels.values())) == len(levels) == bits + 1


def test_the_mixed_chain_hands_on_the_complement_after_each_domino_stage():
    links = sums.links(8, "mix")
    print(links)
    assert links[0] == ("CI", False) and links[-1] == ("Y", False)
    assert [complemented for _, complemented in links[1:-1]] == [True, False] * 3 + [True]
    assert not any(complemented for _, complemented in sums.links(8, "dom"))


@pytest.mark.parametrize("mix", sums.MIXES)
def test_without_the_codes_two_links_agree(mix):
    """The ripple and no_carry operations alone give every link of a kind the same levels."""
    plain = [operation for operation in sums.operations(8) if not operation.name.startswith("code")]
    with pytest.raises(ValueError, match="agree in every operation"):
        sums.check_links_told_apart(8, mix, plain)


def test_one_code_short_two_links_agree():
    """Dropping the last code leaves CI and Y, the carries into bit 0 and out of bit 7, alike."""
    chosen = [operation for operation in sums.operations(8) if operation.name != "code3"]
    with pytest.raises(ValueError, match="links CI and Y agree"):
        sums.check_links_told_apart(8, "dom", chosen)


def test_a_link_that_keeps_its_level_fails():
    chosen = [operation for operation in sums.operations(8) if operation.name != "ripple"]
    with pytest.raises(ValueError, match="links CI keep one level"):
        sums.check_links_told_apart(8, "dom", chosen)


@pytest.mark.parametrize("bits", sums.SIGNED_BITS)
def test_edges_come_in_order(bits):
    """Inputs, CLK, CI, CLKS, read and precharge in each operation, and the next inputs after CLK falls."""
    cycles = sums.schedule(bits, sums.operations(bits))
    times = [time for cycle in cycles for time in (cycle.inputs, cycle.clock, cycle.carry, cycle.sum_clock,
                                                    cycle.sample, cycle.precharge)]
    print(sums.timeline(cycles))
    assert times == sorted(times) and len(set(times)) == len(times)
    for before, after in zip(cycles, cycles[1:]):
        assert after.inputs == before.carry_fall
        assert after.inputs - before.precharge > 96.6e-3 / 0.6
        assert after.clock - before.precharge == pytest.approx(carry.PRECHARGE)
    assert sums.stop(cycles) > cycles[-1].sample


@pytest.mark.parametrize("bits", sums.SIGNED_BITS)
def test_only_the_ripple_waits_for_its_carry(bits):
    for cycle in sums.schedule(bits, sums.operations(bits)):
        print(cycle)
        assert cycle.sample - cycle.sum_clock == pytest.approx(sums.SAMPLE_AFTER_SUM_CLOCK)
        if cycle.operation.ripple:
            assert cycle.sum_clock - cycle.carry == pytest.approx(sums.RIPPLE_PER_BIT * bits)
        else:
            assert cycle.sum_clock - cycle.clock == pytest.approx(sums.SHORT_WAIT)


def test_the_ripple_window_is_the_slow_carry_and_20_percent():
    """0.7 ns a bit covers 1.2 times the slowest carry per bit at ss in the growth table."""
    _, table = carry.read_table()
    slowest = max(float(row["carry_y_ps"]) / int(row["bits"]) for row in table if row["corner"] == "ss")
    print(f"slowest carry to Y at ss: {slowest:.1f} ps a bit, window {sums.RIPPLE_PER_BIT * 1000:g} ps a bit")
    assert sums.RIPPLE_PER_BIT * 1000 >= 1.2 * slowest


@pytest.mark.parametrize("bits, mix", [(8, "mix"), (32, "dom")])
def test_the_deck_reads_every_output_once_an_operation(bits, mix):
    text = sums.deck(bits, mix)
    for cycle in sums.schedule(bits, sums.operations(bits)):
        sums_of, carry_out = cycle.operation.sums(bits)
        name = cycle.operation.name
        for node, level in [(f"s{bit}", sums_of[bit]) for bit in range(bits)] + [("co", carry_out), ("y", carry_out)]:
            assert f"meas tran {node}_{name} find v({node}) at={cycle.sample:g}n\n" in text
            assert (f"({node}_{name} lt high)" if level else f"({node}_{name} gt low)") in text
        assert text.count(f"_{name} find v(") == bits + 2
    ripple = next(cycle for cycle in sums.schedule(bits, sums.operations(bits)) if cycle.operation.ripple)
    assert f"meas tran co_at_sum_clock find v(co) at={ripple.sum_clock:g}n\n" in text
    for figure in sums.FIGURES:
        assert text.count(f'echo "{figure} = $&{figure}"') == 1


def test_the_inputs_follow_the_operands():
    """Bit 3 of the 8-bit operands: no_carry 1 0, ripple 1 0, codes 0 0, 0 0, 1 1, 0 0."""
    text = sums.deck(8, "dom")
    cycles = sums.schedule(8, sums.operations(8))
    line = next(line for line in text.splitlines() if line.startswith("Va3 "))
    print(line)
    assert line == (f"Va3 a3 0 pwl(0 0 {cycles[0].inputs:g}n 0 {{{cycles[0].inputs:g}n + ramp}} {{vdd}} "
                    f"{cycles[2].inputs:g}n {{vdd}} {{{cycles[2].inputs:g}n + ramp}} 0 "
                    f"{cycles[4].inputs:g}n 0 {{{cycles[4].inputs:g}n + ramp}} {{vdd}} "
                    f"{cycles[5].inputs:g}n {{vdd}} {{{cycles[5].inputs:g}n + ramp}} 0)")
    instance = next(line for line in text.splitlines() if line.startswith("Xchain "))
    assert instance.split()[1:4] == ["ci", "a0", "a1"] and instance.split()[-1] == "relay_chain8_dom"


def test_no_net_of_the_longest_chain_is_named_like_a_parameter():
    line = next(line for line in sums.deck(32, "mix").splitlines() if line.startswith("Xchain "))
    nets = {net.lower() for net in line.split()[1:-1]}
    print(f"{len(line.split()) - 2} ports")
    assert not nets & {"vdd", "ramp", "high", "low"}


@pytest.mark.parametrize("bits, mix, message", [(1, "mix", "at least 2"), (8, "nokit", "unknown mix")])
def test_a_bad_chain_fails(bits, mix, message):
    with pytest.raises(ValueError, match=message):
        sums.deck(bits, mix)


def test_a_missing_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(FileNotFoundError, match="relay_chain16_mix.spice"):
        sums.run_all([16], ["mix"], ["tt"], 1, tmp_path, tmp_path)


@pytest.mark.parametrize("arguments, message", [
    (["--run", "--workers", "0"], "--workers takes 1 or more"),
    (["--run", "--mixes", "tg"], "unknown mix tg"),
    (["--run", "--bits", "1"], "at least 2 bits"),
    (["--run", "--corners", "ff"], "unknown corner ff"),
])
def test_run_refuses_a_bad_argument(arguments, message, capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(sums, "WORK", tmp_path)
    assert sums.main(arguments) == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error


@pytest.mark.parametrize("stated", ["abc", "-1"])
def test_run_refuses_a_garbled_worker_count(stated, capsys, monkeypatch):
    monkeypatch.setenv("RELAY_WORKERS", stated)
    assert sums.main(["--run"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"RELAY_WORKERS={stated}" in error


def test_the_cost_table_adds_every_run():
    costs = [sums.Cost("relay_chain8_mix", "tt", 19.4, 26.6), sums.Cost("relay_chain32_dom", "ss", 120.3, 50.6)]
    table = sums.printed(costs)
    print(table)
    assert table.splitlines()[-1].split() == ["total", "140"]
