"""Domino sizing rules."""

import pytest

from relay import sizing, template


def test_series_and_parallel_widths():
    assert sizing.series(1.0, 1.0) == pytest.approx(0.5)
    assert sizing.series(0.5, 1.0, 1.0) == pytest.approx(0.25)
    assert sizing.parallel(0.3, 0.4) == pytest.approx(0.7)


@pytest.mark.parametrize("widths", [(), (0.5, 0.0), (-1.0,)])
def test_widths_that_are_no_device_fail(widths):
    with pytest.raises(ValueError):
        sizing.series(*widths)
    with pytest.raises(ValueError):
        sizing.parallel(*widths)


def test_footer_is_1_3_times_w1_for_the_carry_network():
    w1 = 0.49
    worst = sizing.series(w1, w1)
    assert sizing.footer(worst) == pytest.approx(sizing.round_up(1.3 * w1))


def test_footer_just_below_the_rule_fails():
    worst = 0.25
    sizing.check_footer(2.6 * worst, worst)
    with pytest.raises(ValueError, match="footer"):
        sizing.check_footer(2.6 * worst - 0.005, worst)


def test_keeper_meets_the_sixteen_percent_rule():
    worst, footer = 0.245, 0.64
    width, length = sizing.keeper(worst, footer)
    print(f"keeper W = {width} um, L = {length} um")
    sizing.check_keeper(width, length, worst, footer)


def test_keeper_just_past_five_percent_either_way_fails():
    worst, footer = 0.245, 0.64
    wanted = sizing.keeper_target(worst, footer)
    length = 0.34
    for factor, fails in ((0.949, True), (0.951, False), (1.049, False), (1.051, True)):
        width = factor * wanted * length / template.GATE_LENGTH / sizing.pmos_gain(length)
        if fails:
            with pytest.raises(ValueError, match="16% rule"):
                sizing.check_keeper(width, length, worst, footer)
        else:
            sizing.check_keeper(width, length, worst, footer)


def test_wide_network_gives_a_wide_keeper_at_minimum_length():
    width, length = sizing.keeper(4.0, 10.4)
    assert length == template.GATE_LENGTH and width > template.MIN_WIDTH


def test_keeper_grows_with_the_mobility_ratio():
    weak = sizing.keeper(2.0, 5.2, ratio=2.0)[0]
    strong = sizing.keeper(2.0, 5.2, ratio=6.0)[0]
    assert strong > weak


def test_inverter_ratio_and_a_case_just_past_it():
    nmos = 0.38
    pmos = sizing.inverter_pmos(nmos)
    sizing.check_inverter(nmos, pmos)
    with pytest.raises(ValueError, match="3.0 times"):
        sizing.check_inverter(nmos, pmos + 0.015)
    with pytest.raises(ValueError, match="3.0 times"):
        sizing.check_inverter(nmos, pmos - 0.015)


def test_scaling_keeps_the_contacted_minimum():
    assert sizing.scaled(0.2) == template.MIN_WIDTH
    assert sizing.scaled(0.7) == pytest.approx(0.53)


def test_sizing_ratio_is_taken_at_the_cells_own_length():
    """The keeper rule uses the ratio at L = 0.13 um, well below the 1 um device's."""
    assert sizing.MOBILITY_RATIO < 0.6 * sizing.LONG_DEVICE_RATIO


def test_footer_keeps_the_contacted_minimum():
    assert sizing.footer(0.05) == template.MIN_WIDTH
    assert sizing.footer(0.2) == pytest.approx(0.52)


def test_widths_carry_no_rounding_noise():
    assert sizing.inverter_pmos(0.38) == 1.14
    assert sizing.round_up(0.3605) == 0.37


def test_precharge_matches_the_network_and_footer_in_series():
    worst, footer = 0.245, 0.64
    width = sizing.precharge(worst, footer)
    print(f"precharge W = {width} um")
    sizing.check_precharge(width, worst, footer)
    needed = sizing.MOBILITY_RATIO * sizing.series(worst, footer)
    sizing.check_precharge(needed + 0.005, worst, footer)
    with pytest.raises(ValueError, match="precharge"):
        sizing.check_precharge(needed - 0.005, worst, footer)


def test_precharge_of_a_weak_network_keeps_the_contacted_minimum():
    assert sizing.precharge(0.1, 0.3) == template.MIN_WIDTH


def test_precharge_grows_with_the_mobility_ratio():
    assert sizing.precharge(0.245, 0.64, ratio=4.0) > sizing.precharge(0.245, 0.64, ratio=2.0)


def test_pmos_gain_interpolates_between_measured_lengths():
    low, high = sizing.PMOS_GAIN[2], sizing.PMOS_GAIN[3]
    middle = (low[0] + high[0]) / 2
    assert sizing.pmos_gain(middle) == pytest.approx((low[1] + high[1]) / 2)
    assert sizing.pmos_gain(low[0]) == pytest.approx(low[1])


@pytest.mark.parametrize("length", [0.12, 3.01])
def test_pmos_gain_refuses_a_length_just_outside_the_table(length):
    with pytest.raises(ValueError, match="outside the measured"):
        sizing.pmos_gain(length)


def test_long_keeper_meets_the_rule_with_its_gain_and_would_miss_without():
    """A keeper sized by W/L alone, as before the gain table, is a quarter too strong."""
    worst, footer = 0.245, 0.64
    width, length = sizing.keeper(worst, footer)
    sizing.check_keeper(width, length, worst, footer)
    wanted = sizing.keeper_target(worst, footer)
    plain = round(template.GATE_LENGTH * width / wanted, 2)
    print(f"keeper L = {length} um with its gain, {plain} um by W/L alone")
    with pytest.raises(ValueError, match="16% rule"):
        sizing.check_keeper(width, plain, worst, footer)


def test_stack_gain_makes_the_keeper_stronger():
    plain = sizing.keeper(0.245, 0.64)[1]
    stacked = sizing.keeper(0.245, 0.64, stack_gain=sizing.STACK_GAIN["carry"])[1]
    assert stacked < plain


def test_keeper_too_weak_for_the_table_fails():
    with pytest.raises(ValueError, match="longer than"):
        sizing.keeper(0.01, 0.3)
