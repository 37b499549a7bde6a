"""nanoprint.sar on its own, and against np_ctrl in Icarus: the same comparator decisions must give the same codes."""

import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nanoprint import sar

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "np_ctrl.sv"
TESTBENCH = ROOT / "tests" / "cases" / "sar_sequence_tb.sv"
ENVIRONMENT = dict(os.environ, OMP_NUM_THREADS="1")

SETTLE_DECISIONS = 3  # taken while np_ctrl counts its settle edges, and ignored
SEARCH_VOTES = 5 * sar.VOTES  # the sign and four magnitude bits
NEAR_STEPS = 0.5  # a comparator model closer than this to its flip point gives the votes of a pattern

EVAL_LINE = re.compile(r"EVAL (\d+) trim ([01]{5}) dout ([01]) ready ([01])")
RESULT_LINE = re.compile(r"RESULT trim ([01]{5}) sat ([01]) ready ([01]) trim_p ([01]{4}) trim_n ([01]{4})")


# COMPARATOR MODELS
# An offset in trim steps, positive when input A wins at equal inputs. The trim of sign 1 and magnitude m takes m
# steps off A, that of sign 0 takes m steps off B, as in tests/test_ctrl.py.

def difference(offset, code):
    sign, magnitude = code
    return offset - (magnitude if sign else -magnitude)


def threshold(offset):
    return lambda code, index: int(difference(offset, code) > 0)


def near_pattern(offset, pattern):
    """Noise-free away from the flip point; within NEAR_STEPS of it the 7 votes of a decision follow pattern."""
    def decide(code, index):
        if abs(difference(offset, code)) < NEAR_STEPS:
            return int(pattern[index % sar.VOTES])
        return int(difference(offset, code) > 0)
    return decide


def noisy(offset, rng, flip_share):
    return lambda code, index: int(difference(offset, code) > 0) ^ int(rng.random() < flip_share)


def last_votes_inverted(offset, inverted):
    """Noise-free, with the last inverted votes of every decision inverted."""
    return lambda code, index: int(difference(offset, code) > 0) ^ int(index % sar.VOTES >= sar.VOTES - inverted)


def recorded(comparator):
    """The 35 votes that sar.search takes from a comparator model that sees the code under test."""
    state = {"code": None}
    votes = []

    def set_code(sign, magnitude):
        state["code"] = (sign, magnitude)

    def vote():
        decision = comparator(state["code"], len(votes))
        votes.append(decision)
        return decision

    sar.search(set_code, vote)
    return votes


def replayed(votes):
    """sar.search fed a fixed sequence of votes: its code and sat, and the code set at each vote."""
    state = {"code": None}
    remaining = list(votes)
    codes = []

    def set_code(sign, magnitude):
        state["code"] = (sign, magnitude)

    def vote():
        assert remaining, "sar.search asked for more votes than np_ctrl takes"
        codes.append(state["code"])
        return remaining.pop(0)

    sign, magnitude, saturated = sar.search(set_code, vote)
    assert not remaining, f"sar.search left {len(remaining)} votes untaken"
    assert state["code"] == (sign, magnitude), "sar.search did not leave its final code set"
    return (sign, magnitude, int(saturated)), codes


# SEQUENCES
# Each holds the 3 settle decisions and the 35 votes. The settle decisions oppose the first vote where the votes
# come from a model, so a controller that counted them would move.

def from_model(comparator):
    votes = recorded(comparator)
    return [1 - votes[0]] * SETTLE_DECISIONS + votes


def from_seed(seed, kind):
    rng = random.Random(seed)
    offset = round(rng.uniform(-18.0, 18.0), 2)
    settle = [rng.randint(0, 1) for _ in range(SETTLE_DECISIONS)]
    if kind == "noisy":
        comparator = noisy(offset, rng, flip_share=0.25)
    elif kind == "last_inverted":
        comparator = last_votes_inverted(offset, inverted=rng.randint(1, 3))
    else:
        return settle + [rng.randint(0, 1) for _ in range(SEARCH_VOTES)]
    return settle + recorded(comparator)


OFFSETS = [5.5, -5.5, 0.0, 0.5, -0.5, 7.25, -10.75, 14.5, -14.5, 15.5, -15.5, 20.5, -20.5, 40.0, -40.0]

SEQUENCES = {f"offset_{offset:+g}": from_model(threshold(offset)) for offset in OFFSETS}
SEQUENCES.update({
    f"near_{offset:+g}_{pattern}": from_model(near_pattern(offset, pattern))
    for offset in [0.0, 6.0, -6.0, 3.0, -11.0, 15.0, -15.0]
    for pattern in ["1010101", "0101010", "1111000", "0000111", "0001111", "1110000"]
})
SEQUENCES.update({
    f"last_{inverted}_inverted_{offset:+g}": from_model(last_votes_inverted(offset, inverted))
    for offset in [5.5, -5.5, 12.5, -3.5, 20.5, -20.5]
    for inverted in [1, 3]
})
SEQUENCES.update({f"noisy_seed_{seed}": from_seed(seed, "noisy") for seed in range(1, 21)})
SEQUENCES.update({f"last_inverted_seed_{seed}": from_seed(seed, "last_inverted") for seed in range(101, 111)})
SEQUENCES.update({f"random_seed_{seed}": from_seed(seed, "random") for seed in range(201, 206)})
SEQUENCES.update({
    "all_ones": [1] * (SETTLE_DECISIONS + SEARCH_VOTES),
    "all_zeros": [0] * (SETTLE_DECISIONS + SEARCH_VOTES),
    "alternating": [index % 2 for index in range(SETTLE_DECISIONS + SEARCH_VOTES)],
})


# ICARUS

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH", pytrace=False)
    return path


def run(command, cwd):
    return subprocess.run(
        [str(part) for part in command], cwd=cwd, env=ENVIRONMENT, capture_output=True, text=True, timeout=120
    )


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    build = tmp_path_factory.mktemp("sar_sequence_tb")
    image = build / "sar_sequence_tb.vvp"
    result = run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "sar_sequence_tb", "-o", image, TESTBENCH, CONTROLLER], build
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def controller(image, decisions):
    """np_ctrl fed the decisions: its code and sat at the end, the code under each evaluation, and ready's edges."""
    result = run([tool("vvp"), "-n", image, "+decisions=" + "".join(str(bit) for bit in decisions)], image.parent)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    evaluations = [match.groups() for match in EVAL_LINE.finditer(log)]
    assert [int(number) for number, _, _, _ in evaluations] == list(range(1, len(decisions) + 1)), log
    assert [int(taken) for _, _, taken, _ in evaluations] == list(decisions), log
    results = RESULT_LINE.findall(log)
    assert len(results) == 1, log
    trim, saturated, ready, trim_p, trim_n = results[0]
    codes = [(int(code[0]), int(code[1:], 2)) for _, code, _, _ in evaluations]
    ready_edges = [int(number) for number, _, _, high in evaluations if high == "1"]
    sign, magnitude = int(trim[0]), int(trim[1:], 2)
    assert ready == "1", log
    assert (int(trim_p, 2), int(trim_n, 2)) == ((magnitude, 0) if sign else (0, magnitude)), log
    return (sign, magnitude, int(saturated)), codes, ready_edges


# AGAINST NP_CTRL

@pytest.mark.parametrize("name", list(SEQUENCES))
def test_search_matches_controller(testbench, name):
    decisions = SEQUENCES[name]
    assert len(decisions) == SETTLE_DECISIONS + SEARCH_VOTES
    expected, vote_codes = replayed(decisions[SETTLE_DECISIONS:])
    found, evaluated_codes, ready_edges = controller(testbench, decisions)
    assert found == expected, f"np_ctrl ended on {found}, sar.search on {expected}"
    assert evaluated_codes[:SETTLE_DECISIONS] == [(0, 0)] * SETTLE_DECISIONS
    assert evaluated_codes[SETTLE_DECISIONS:] == vote_codes, "np_ctrl and sar.search put other codes to the vote"
    assert ready_edges == [SETTLE_DECISIONS + SEARCH_VOTES], f"ready high at evaluations {ready_edges}"


def test_sequences_cover_both_signs_and_full_scale():
    results = [replayed(decisions[SETTLE_DECISIONS:])[0] for decisions in SEQUENCES.values()]
    assert {sign for sign, _, _ in results} == {0, 1}
    assert {saturated for _, _, saturated in results} == {0, 1}
    assert len({(sign, magnitude) for sign, magnitude, _ in results}) >= 16


def test_sequences_hold_split_decisions():
    """Some decisions must be won by 4 votes to 3, or the controller's majority is not put to the test."""
    split = 0
    for decisions in SEQUENCES.values():
        votes = decisions[SETTLE_DECISIONS:]
        for start in range(0, SEARCH_VOTES, sar.VOTES):
            if sum(votes[start:start + sar.VOTES]) in (3, 4):
                split += 1
    assert split >= 50


def test_majority_outvotes_inverted_last_votes():
    for offset in [5.5, -5.5, 12.5, -3.5, 20.5, -20.5]:
        undisturbed = replayed(recorded(threshold(offset)))[0]
        for inverted in [1, 2, 3]:
            assert replayed(recorded(last_votes_inverted(offset, inverted)))[0] == undisturbed


# UNIT TESTS

@pytest.mark.parametrize("votes, expected", [
    ([1, 1, 1, 1, 0, 0, 0], 1),
    ([0, 0, 0, 1, 1, 1, 1], 1),
    ([1, 1, 1, 0, 0, 0, 0], 0),
    ([0, 1, 0, 1, 0, 1, 0], 0),
    ([1] * 7, 1),
    ([0] * 7, 0),
])
def test_majority(votes, expected):
    assert sar.majority(votes) == expected


@pytest.mark.parametrize("votes", [[], [1] * 6, [0] * 8, [1] * 14])
def test_majority_refuses_a_wrong_count(votes):
    with pytest.raises(ValueError):
        sar.majority(votes)


@pytest.mark.parametrize("odd", [2, -1, None, "1", 0.5, "x"])
def test_majority_refuses_a_value_other_than_0_or_1(odd):
    with pytest.raises(ValueError):
        sar.majority([1, 1, 1, odd, 0, 0, 0])


def search(offset):
    codes = []

    def set_code(sign, magnitude):
        codes.append((sign, magnitude))

    comparator = threshold(offset)
    result = sar.search(set_code, lambda: comparator(codes[-1], 0))
    return result, codes


@pytest.mark.parametrize("offset, code", [
    (5.5, (1, 5, False)),
    (-5.5, (0, 5, False)),
    (0.0, (0, 0, False)),
    (0.5, (1, 0, False)),
    (-0.5, (0, 0, False)),
    (10.25, (1, 10, False)),
    (-13.5, (0, 13, False)),
    (14.5, (1, 14, False)),
    (15.5, (1, 15, True)),
    (-20.5, (0, 15, True)),
])
def test_known_offset_gives_known_code(offset, code):
    assert search(offset)[0] == code


def test_codes_follow_the_search():
    result, codes = search(5.5)
    assert result == (1, 5, False)
    assert codes == [(0, 0), (1, 8), (1, 4), (1, 6), (1, 5), (1, 5)]


@pytest.mark.parametrize("offset", [0.5, 2.5, 5.5, 9.75, 14.5, 15.5, 30.0])
def test_swapped_sign(offset):
    (sign, magnitude, saturated), _ = search(offset)
    assert sign == 1
    assert search(-offset)[0] == (0, magnitude, saturated)


def test_search_takes_35_votes():
    count = [0]

    def vote():
        count[0] += 1
        return 1

    assert sar.search(lambda sign, magnitude: None, vote) == (1, 15, True)
    assert count[0] == SEARCH_VOTES
