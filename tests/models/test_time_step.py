"""Time step of the arc decks against a finer one."""

import os

import pytest

import relay.characterise as characterise
from relay.characterise import deck
from tests.conftest import ROOT

# relay_arb's R to Q at the slowest slew: the input ramps for 4.2 ns while Q switches in about
# 20 ps into the lightest load, the case that a step taken from the input's slew misses
CELL, ARC = "relay_arb", "R_Q_slew6"
FINER = 4

# Agreement with the finer run, as a share of the finer run's figure
DELAY_TOLERANCE = 0.01
SLEW_TOLERANCE = 0.02


def run(folder, monkeypatch) -> dict:
    monkeypatch.setattr(characterise, "WORK", folder)
    job = next(job for job in characterise.plan([CELL], ["tt"]) if job.name == ARC)
    return characterise.run_job(job)["figures"]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    os.chdir(ROOT)
    with pytest.MonkeyPatch.context() as monkeypatch:
        print(f"{CELL} {ARC} at tt with an eighth of the fastest output edge a step, then with 1/{8 * FINER}")
        normal = run(tmp_path_factory.mktemp("normal"), monkeypatch)
        monkeypatch.setattr(deck, "STEPS_PER_SLEW", deck.STEPS_PER_SLEW * FINER)
        fine = run(tmp_path_factory.mktemp("fine"), monkeypatch)
    return normal, fine


@pytest.mark.parametrize("kind, tolerance", [("delay", DELAY_TOLERANCE), ("slew", SLEW_TOLERANCE)])
def test_figures_hold_at_a_finer_step(figures, kind, tolerance):
    normal, fine = figures
    assert sorted(normal) == sorted(fine)
    worst = max(normal, key=lambda window: abs(normal[window][kind] / fine[window][kind] - 1))
    error = normal[worst][kind] / fine[worst][kind] - 1
    print(f"{kind}: worst at {worst}, {normal[worst][kind] * 1e12:.2f} ps against {fine[worst][kind] * 1e12:.2f} ps "
          f"at the finer step ({error:+.2%})")
    assert abs(error) <= tolerance
