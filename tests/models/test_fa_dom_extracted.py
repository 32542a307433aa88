"""relay_fa_dom benches on the extracted netlists."""

import pytest

from relay import sizing, spice
from tests.test_fa_dom_benches import (FAST_HOT, LONE_KEEPER_TOLERANCE, LONE_LEAKAGE_TOLERANCE, extracted,
                                       has_net, hold_faults, keeper_shares, lone_devices_deck, meets_keeper_rule,
                                       precharge_faults, run_bench, share_faults, within)

CORNERS = {"tt": spice.corner("tt"), "ss": spice.corner("ss"), "ff": FAST_HOT}


@pytest.fixture(scope="module")
def domino():
    return extracted("relay_fa_dom")


@pytest.fixture(scope="module")
def fights(domino, tmp_path_factory):
    return {name: run_bench("keeper_fight", CORNERS[name], [domino], tmp_path_factory.mktemp(f"fight_{name}"))
            for name in ("tt", "ss")}


@pytest.fixture(scope="module")
def hold(domino, tmp_path_factory):
    return run_bench("keeper_hold", FAST_HOT, [domino], tmp_path_factory.mktemp("hold_ff"))


# Netlist

def test_extracted_netlist_names_the_sum_node(domino):
    """The fight and hold benches reach the sum node by its name inside the cell."""
    assert has_net(domino, "sum_n"), f"{domino} has no net sum_n; label it in the layout"


# Keeper fight

def test_keeper_shares_at_tt_and_ss(fights):
    for name, values in fights.items():
        shares = keeper_shares(values)
        print(f"{name}: carry {shares['carry']:.3f}, sum {shares['sum']:.3f}, rule {sizing.KEEPER_SHARE}")
        assert all(0 < share < 1 for share in shares.values())


@pytest.mark.parametrize("section", ["carry", "sum"])
def test_keeper_share_at_tt_meets_the_rule(fights, section):
    """The rule's ratio is taken at tt, so only tt is held to it; ss is printed beside."""
    share = keeper_shares(fights["tt"])[section]
    print(f"{section} keeper at tt: {share:.3f} of the pull-down current, rule {sizing.KEEPER_SHARE}, "
          f"off by {100 * (share / sizing.KEEPER_SHARE - 1):+.0f}%")
    assert meets_keeper_rule(share)


# Keeper hold

def test_nodes_hold_at_the_fast_hot_corner(hold):
    for section in ("carry", "sum"):
        print(f"{section} at ff 125 C: leakage {hold[f'leakage_{section}'] * 1e9:.2f} nA, keeper at a 10% droop "
              f"{hold[f'keeper_{section}'] * 1e6:.2f} uA, droop {hold[f'droop_{section}'] * 1e3:.1f} mV")
    faults = hold_faults(hold)
    print("faults:", faults or "none")
    assert not faults


def test_hold_currents_match_lone_devices(hold, tmp_path):
    lone = spice.run(lone_devices_deck(FAST_HOT), tmp_path).values
    print(f"carry keeper: cell {hold['keeper_carry'] * 1e6:.3f} uA, lone device {lone['keeper'] * 1e6:.3f} uA; "
          f"carry leakage: cell {hold['leakage_carry'] * 1e9:.3f} nA, lone devices {lone['leakage'] * 1e9:.3f} nA")
    assert within(hold["keeper_carry"], lone["keeper"], LONE_KEEPER_TOLERANCE)
    assert within(hold["leakage_carry"], lone["leakage"], LONE_LEAKAGE_TOLERANCE)


# Precharge against evaluation

def test_precharge_beats_evaluation_at_ss(domino, tmp_path):
    values = run_bench("precharge", CORNERS["ss"], [domino], tmp_path)
    print(f"ss: precharge {values['precharge'] * 1e12:.1f} ps, evaluation from CLK "
          f"{values['evaluation_clock'] * 1e12:.1f} ps, from CI {values['evaluation_carry'] * 1e12:.1f} ps")
    faults = precharge_faults(values)
    print("faults:", faults or "none")
    assert not faults


# Charge sharing from the TG stage

@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_tg_charge_sharing_leaves_co_low(domino, corner, tmp_path):
    values = run_bench("tg_share", CORNERS[corner], [domino, extracted("relay_fa_tg")], tmp_path)
    print(f"{corner}: CO_N droop {values['droop_co_n']:.3f} V "
          f"({100 * values['droop_co_n'] / values['supply']:.0f}% of the supply), "
          f"CO peak {values['peak_co'] * 1e3:.1f} mV, CO_N at the end {values['settled_co_n']:.3f} V")
    faults = share_faults(values)
    print("faults:", faults or "none")
    assert not faults
