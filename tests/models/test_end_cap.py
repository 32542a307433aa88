"""relay_end's load against relay_fa_dom's carry input."""

import pytest

from relay import spice
from relay.characterise import deck, liberty
from tests.models.conftest import EXTRACTED, LIBRARIES

# The end cap stands in for one more slice, so A must load a chain's last stage as CI does
SHARE = 0.10


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_end_cap_loads_like_a_carry_input(corner_name, tmp_path):
    """A's charge over swing on the extracted netlist, against CI's capacitance in the committed Liberty."""
    netlist = EXTRACTED / "relay_end.spice"
    assert netlist.is_file(), "run make extract first"
    corner = spice.corner(corner_name)
    slews, _ = liberty.kit_indices()
    text = deck.capacitance_deck("relay_end", netlist, corner, ("A",), ["A"], [], slews[0] * liberty.TIME, {})
    found = deck.read_capacitance(spice.run(text, tmp_path).values, ("A",), corner.vdd)["A"]

    library = LIBRARIES[corner_name]
    carry_in = liberty.read_summary(library, "relay_fa_dom")["inputs"]["CI"] * liberty.CAPACITANCE
    print(f"{corner_name}: relay_end A {found * 1e15:.2f} fF, relay_fa_dom CI {carry_in * 1e15:.2f} fF "
          f"({found / carry_in - 1:+.1%})")
    assert abs(found / carry_in - 1) <= SHARE
