"""Chip area of the routed block's density run."""

import importlib.util

import pytest

from tests.conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("density_area", ROOT / "flow" / "block" / "density_area.py")
density_area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(density_area)

CONFIG = ROOT / "flow" / "block" / "config.mk"


def test_die_area_comes_from_the_flow_configuration():
    area = density_area.die_area(CONFIG)
    print(f"die area {area} um2")
    assert area == pytest.approx(280 * 110)


def test_deck_that_takes_the_die_passes():
    print(density_area.check(CASES / "density_die.txt", CONFIG))


def test_deck_that_takes_the_cells_for_the_chip_fails():
    with pytest.raises(ValueError, match="not the die's"):
        density_area.check(CASES / "density_cells_only.txt", CONFIG)


def test_area_just_past_the_tolerance_fails(tmp_path):
    die = density_area.die_area(CONFIG)
    for factor, fails in ((1.0099, False), (1.0101, True), (0.9899, True)):
        log = tmp_path / f"run_{factor}.txt"
        log.write_text(f"Total area of the design is {die * factor:.1f} um^2.\n")
        if fails:
            with pytest.raises(ValueError):
                density_area.check(log, CONFIG)
        else:
            density_area.check(log, CONFIG)


def test_log_without_the_area_fails():
    with pytest.raises(ValueError, match="expected one"):
        density_area.check(CASES / "density_no_area.txt", CONFIG)


def test_missing_log_fails():
    with pytest.raises(OSError):
        density_area.check(CASES / "density_nothing.txt", CONFIG)
