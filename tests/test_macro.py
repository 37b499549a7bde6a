from pathlib import Path

import numpy as np
import pytest

from nanoprint import macro

BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.mark.parametrize("name", sorted(macro.SCENARIOS))
def test_committed_deck_is_current(name):
    assert (BENCHES / f"{name}.sp").read_text() == macro.deck(macro.SCENARIOS[name])


def test_challenge_rows():
    assert macro.challenge_rows(0) == (0, 1)
    assert macro.challenge_rows(5) == (5, 0)
    assert macro.challenge_rows(16) == (0, 2)
    assert macro.challenge_rows(28) == (12, 6)


def test_crossings_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert macro._crossings(time, signal, 1.5, True) == pytest.approx([1.5])
    assert macro._crossings(time, signal, 1.5, False) == pytest.approx([2.5])


def test_late_scenario_restarts_after_removal():
    late = macro.SCENARIOS["macro_late"]
    assert late.cal_windows[0][0] > late.en_rise
    assert late.cal_windows[1][0] > late.cal_windows[0][1]
