"""Hand check of the arbiter bench's tau."""

import math

import pytest

from relay.benches import arbiter

# Two points of the regenerative range, three decades apart
FIRST, SECOND = ("1f", 1e-15), ("1p", 1e-12)


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    """Run the bench once at ss on the extracted pair."""
    assert arbiter.NETLIST.is_file(), "run make extract first"
    return arbiter.run("ss", tmp_path_factory.mktemp("arbiter_ss"))


def test_tau_agrees_with_two_points_of_the_curve(slow):
    """tau = delta t_res / ln(ratio of arrival differences), within 25% of the fitted figure."""
    first = slow[f"resolution_{FIRST[0]}_ps"]
    second = slow[f"resolution_{SECOND[0]}_ps"]
    hand = (first - second) / math.log(SECOND[1] / FIRST[1])
    print(f"ss: t_res {first:.1f} ps at {FIRST[0]}s and {second:.1f} ps at {SECOND[0]}s, tau from the two points "
          f"{hand:.1f} ps, bench tau_ps {slow['tau_ps']:.1f} ps")
    assert slow["tau_ps"] == pytest.approx(hand, rel=0.25)


def test_leading_input_wins_on_either_side(slow):
    """R1 leading by 1 ps and R2 leading by 1 ps resolve alike on the mirrored pair."""
    print(f"ss: R1 leading {slow['resolution_1p_ps']:.2f} ps, R2 leading {slow['resolution_sense_ps']:.2f} ps")
    assert slow["resolution_sense_ps"] == pytest.approx(slow["resolution_1p_ps"], abs=1.0)


def test_the_tie_says_whether_it_resolved(slow):
    resolved = slow["resolved_tie"]
    print(f"ss: resolved_tie = {resolved:g}" + (f", after {slow['resolution_tie_ps']:.0f} ps" if resolved else ""))
    assert resolved in (0.0, 1.0)
    if resolved:
        assert slow["resolution_tie_ps"] > slow["resolution_1f_ps"]
