"""Figures that the array cells' datasheets quote."""

import pytest

from tests.conftest import CASES, ROOT
from relay.benches import figures
from relay.tile import writers

CONFIG = CASES / "figures_config.toml"
SPEC = CASES / "signoff_spec_clean.csv"


def test_spec_table_reads_every_row_by_corner():
    source, values = figures.read_spec(SPEC)
    print(source, len(values))
    assert source.startswith("Copied by make spec-table")
    assert values[("carry_chain8_mix", "ss")] == pytest.approx(541.825)
    assert len(values) == 12


@pytest.mark.parametrize("case", ["signoff_spec_garbled.csv", "signoff_spec_no_source.csv", "nothing_here.csv"])
def test_spec_table_refuses_a_garbled_or_missing_file(case):
    with pytest.raises((ValueError, FileNotFoundError)) as error:
        figures.read_spec(CASES / case)
    print(error.value)


def test_a_table_that_names_no_run_fails_in_the_datasheet():
    with pytest.raises(ValueError) as error:
        figures.chain_section(8, "mix", spec=CASES / "signoff_spec_no_run.csv", config=CONFIG)
    print(error.value)
    assert "names no run" in str(error.value)


def test_binding_rows_leave_stretch_rows_and_other_cells_out():
    names = [row["name"] for row in figures.binding_rows("relay_chain8_mix", CONFIG)]
    print(names)
    assert names == ["sums_chain8_mix", "carry_before_clks_chain8_mix"]
    with pytest.raises(ValueError):
        figures.binding_rows("relay_chain32_dom", CONFIG)


def test_eight_bit_chain_quotes_sign_off_at_both_corners(tmp_path):
    lines = figures.chain_section(8, "mix", spec=SPEC, config=CONFIG)
    text = "\n".join(lines)
    print(text)
    assert "322.2" in text and "541.8" in text
    assert "sums_chain8_mix" in text and "at most 0 bits" in text
    assert "commit 0000000" in text


def test_eight_bit_chain_without_its_slow_row_fails():
    with pytest.raises(ValueError) as error:
        figures.chain_section(8, "mix", spec=CASES / "signoff_spec_missing_row.csv", config=CONFIG)
    print(error.value)
    assert "carry_chain8_mix at ss" in str(error.value)


def test_longer_chain_quotes_the_growth_table():
    text = "\n".join(figures.chain_section(16, "mix", spec=SPEC, config=CONFIG))
    print(text)
    _, table = figures.carry.read_table(figures.carry.TABLE)
    row = next(row for row in table if row["chain"] == "relay_chain16_mix" and row["corner"] == "ss")
    assert row["carry_co_ps"] in text and row["delay_per_bit_ps"] in text
    assert "relay report carry" in text


def test_growth_table_without_the_chain_fails():
    with pytest.raises(ValueError) as error:
        figures.chain_section(32, "mix", growth=CASES / "carry_growth_no_chain32_mix.csv", spec=SPEC, config=CONFIG)
    print(error.value)
    assert "no relay_chain32_mix at tt, ss" in str(error.value)


def test_chain_lengths_no_run_measures_have_no_figures():
    assert figures.chain_section(3, "mix", spec=SPEC, config=CONFIG) is None
    assert figures.chain_section(12, "dom", spec=SPEC, config=CONFIG) is None


@pytest.mark.parametrize("bits, article", [(8, "An"), (11, "An"), (18, "An"), (80, "An"), (2, "A"), (16, "A"),
                                           (32, "A"), (7, "A")])
def test_article_of_a_bit_count(bits, article):
    assert writers.article(bits) == article
