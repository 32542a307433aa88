"""Second simulation of one Liberty delay."""

import pytest

from relay import spice
from relay.characterise import liberty
from tests.conftest import CASES
from tests.models.conftest import EXTRACTED, LIBRARIES


def test_fa_tg_carry_rise_matches_a_separate_deck(tmp_path):
    """cell_rise of CI_N to CO at slew 96.6 ps and load 23.4 fF, against a deck of its own."""
    netlist = EXTRACTED / "relay_fa_tg.spice"
    assert netlist.is_file(), "run make extract first"
    body = (CASES / "fa_tg_carry_rise.sp").read_text()
    title, rest = body.split("\n", 1)
    deck = "\n".join([title, spice.header(spice.corner("tt")).rstrip(), f".include {netlist}", rest])
    result = spice.run(deck, tmp_path)
    separate = result.values["carry_rise"] * 1e9

    table = liberty.read_delays(LIBRARIES["tt"], "relay_fa_tg", row=1, column=1)
    rise, _ = table[("CI_N", "CO")]
    print(f"CI_N to CO rise at 96.6 ps and 23.4 fF: Liberty {rise * 1e3:.1f} ps, separate deck {separate * 1e3:.1f} ps")
    assert separate == pytest.approx(rise, rel=0.05)


def test_fa_dom_carry_rise_matches_a_separate_deck(tmp_path):
    """cell_rise of CI to CO with A = 1 and B = 0 at slew 96.6 ps and load 23.4 fF, against a deck of its own.

    The deck loads CO_N with the mixed slice's 19.65 fF, which must be the side load that the Liberty states.
    """
    from relay.cells import relay_fa_dom

    body = (CASES / "fa_dom_carry_rise.sp").read_text()
    stated = sum(value for _, value in relay_fa_dom.SIDE_LOADS["CO_N"])
    assert f"Cco_n CO_N 0 {stated * 1e15:.2f}f" in body, f"the deck's CO_N load is not the stated {stated * 1e15:.2f} fF"

    netlist = EXTRACTED / "relay_fa_dom.spice"
    assert netlist.is_file(), "run make extract first"
    title, rest = body.split("\n", 1)
    deck = "\n".join([title, spice.header(spice.corner("tt")).rstrip(), f".include {netlist}", rest])
    result = spice.run(deck, tmp_path)
    separate = result.values["carry_rise"] * 1e9
    print(f"CI to CO rise at 96.6 ps and 23.4 fF, CO_N at 19.65 fF: separate deck {separate * 1e3:.1f} ps")

    typical = LIBRARIES["tt"]
    assert "cell (relay_fa_dom)" in typical.read_text(), f"{typical.name} has no relay_fa_dom yet; run make liberty"
    table = liberty.read_delays(typical, "relay_fa_dom", row=1, column=1)
    rise, _ = table[("CI", "CO")]
    print(f"CI to CO rise at 96.6 ps and 23.4 fF: Liberty {rise * 1e3:.1f} ps, separate deck {separate * 1e3:.1f} ps")
    assert separate == pytest.approx(rise, rel=0.05)
