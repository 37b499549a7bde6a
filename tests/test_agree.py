import importlib.util
from pathlib import Path

import numpy as np
import pytest

from nanoprint import fit

BENCH = Path(__file__).resolve().parent.parent / "benches" / "agree.py"


@pytest.fixture(scope="module")
def agree():
    spec = importlib.util.spec_from_file_location("agree_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rows(count, scale=0.01, seed=1):
    return list(0.85 + scale * np.random.default_rng(seed).standard_normal((count, 8)))


def test_conditions_keep_the_corner_first_and_drop_a_repeat(agree):
    assert agree.conditions(1.8, 27.0) == [(1.8, 27.0), (1.62, -20.0), (1.98, 85.0)]
    assert agree.conditions(1.62, -20.0) == [(1.62, -20.0), (1.98, 85.0), (1.8, 27.0)]
    assert agree.conditions(1.98, 85.0) == [(1.98, 85.0), (1.62, -20.0), (1.8, 27.0)]


def test_drift_counts_sign_changes(agree):
    reference = rows(agree.CHALLENGES)
    changed = moved(reference, {(0, 0): 0.002})
    moved_mv, flipped_pct = agree.drift(reference, changed)
    assert moved_mv == pytest.approx(2.0 / np.sqrt(agree.BITS), abs=1e-6)
    before = reference[0][0] - reference[0][1]
    assert flipped_pct == pytest.approx(0.5 if -0.002 < before < 0 else 0.0)
    flipped = moved(reference, {(0, 0): -2 * (reference[0][0] - reference[0][1])})
    assert agree.drift(reference, flipped)[1] == pytest.approx(0.5)


def moved(transistor, moves):
    model = [row.copy() for row in transistor]
    for (challenge, bitline), volts in moves.items():
        model[challenge][bitline] += volts
    return model


def test_judge_known_answer(agree):
    transistor = rows(agree.CHALLENGES)
    # bitline 3 of challenge 0 up by 0.4 mV moves differences 2 and 3 by 0.4 mV
    largest, rms, wrong_sign = agree.judge(moved(transistor, {(0, 3): 0.0004}), transistor)
    assert largest == pytest.approx(0.4, abs=1e-6)
    assert rms == pytest.approx(0.4 * np.sqrt(2 / agree.BITS), abs=1e-6)
    assert wrong_sign == 0


@pytest.mark.parametrize("moves", [{(0, 3): 0.0004, (20, 0): -0.0011}, {(0, 3): -0.0011, (20, 0): 0.0004}])
def test_judge_keeps_the_largest_error_in_either_order(agree, moves):
    transistor = rows(agree.CHALLENGES)
    assert agree.judge(moved(transistor, moves), transistor)[0] == pytest.approx(1.1, abs=1e-6)


def test_judge_counts_differences_of_the_wrong_sign(agree):
    transistor = rows(agree.CHALLENGES)
    transistor[1][4] = transistor[1][5] + 0.0002
    model = moved(transistor, {(1, 4): -0.0004})
    assert agree.judge(model, transistor)[2] == 1


def test_judge_refuses_too_few_challenges(agree):
    with pytest.raises(fit.FitError, match="expected 200"):
        agree.judge(rows(20), rows(20))
    with pytest.raises(ValueError):
        agree.judge([row[:7] for row in rows(agree.CHALLENGES)], rows(agree.CHALLENGES))
