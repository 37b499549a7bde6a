import sys
from pathlib import Path

import numpy as np
import pytest

# Put the checkout on the path so that a bare `pytest` finds the package
# without an install step.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nanoprint import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = [f"bl{k}" for k in range(8)]

# KNOWN RESPONSES
TIMES = [1e-9, 2e-9, 3e-9, 4e-9]
EXPECTED_BITS = [
    [0, 1, 0, 1, 0, 1, 0],
    [0, 0, 0, 0, 0, 0, 0],
    [1, 1, 1, 1, 1, 1, 1],
    [0, 1, 1, 1, 0, 1, 1],
]
EXPECTED_SWAP34_BITS = [
    [0, 1, 1, 0, 0, 1, 0],
    [0, 0, 0, 1, 0, 0, 0],
    [1, 1, 1, 0, 1, 1, 1],
    [0, 1, 1, 0, 0, 1, 1],
]


def bitline_rows(path):
    table = measure.read_table(path, NAMES)
    return table, np.column_stack([table[name] for name in NAMES])


# TABLE READING

def test_read_table_scale_and_values():
    table, rows = bitline_rows(CASES / "measure_bitlines.txt")
    assert sorted(table) == sorted(NAMES + ["time"])
    np.testing.assert_array_equal(table["time"], TIMES)
    np.testing.assert_array_equal(rows[0], [0.900, 0.912, 0.897, 0.905, 0.888, 0.930, 0.921, 0.921])
    np.testing.assert_array_equal(table["bl7"], [0.921, 1.5, 0.45, 0.9195])


def test_read_table_header_names():
    table = measure.read_table(CASES / "measure_bitlines_named.txt")
    assert list(table) == ["time"] + [f"v(bl{k})" for k in range(8)]
    plain = measure.read_table(CASES / "measure_bitlines_named.txt", NAMES)
    reference, _ = bitline_rows(CASES / "measure_bitlines.txt")
    for name in NAMES:
        np.testing.assert_array_equal(plain[name], reference[name])


def test_read_table_missing_file():
    path = CASES / "measure_missing.txt"
    with pytest.raises(measure.TableError, match=r"measure_missing\.txt: cannot read table"):
        measure.read_table(path, NAMES)


def test_read_table_empty_file():
    with pytest.raises(measure.TableError, match=r"measure_empty\.txt: file is empty"):
        measure.read_table(CASES / "measure_empty.txt", NAMES)


def test_read_table_wrong_column_count():
    with pytest.raises(
        measure.TableError, match=r"measure_bad_columns\.txt:3: found 15 columns, expected 16 for 8 vectors"
    ):
        measure.read_table(CASES / "measure_bad_columns.txt", NAMES)


def test_read_table_wrong_name_count():
    with pytest.raises(measure.TableError, match=r"measure_bitlines\.txt:1: found 16 columns, expected 14"):
        measure.read_table(CASES / "measure_bitlines.txt", NAMES[:7])


def test_read_table_non_numeric_token():
    with pytest.raises(measure.TableError, match=r"measure_bad_token\.txt:4: '9\.05000O00e-01' is not a number"):
        measure.read_table(CASES / "measure_bad_token.txt", NAMES)


def test_read_table_nan_is_rejected(tmp_path):
    path = tmp_path / "measure_nan.txt"
    path.write_text(" 0.0 0.9 0.0 nan\n 1.0 0.9 1.0 0.8\n")
    with pytest.raises(measure.TableError, match=r"measure_nan\.txt:1: 'nan' is not a number"):
        measure.read_table(path, ["a", "b"])


def test_read_table_scale_mismatch():
    with pytest.raises(
        measure.TableError, match=r"measure_bad_scale\.txt:2: scale of 'bl5' is 2\.1e-09, expected 2e-09"
    ):
        measure.read_table(CASES / "measure_bad_scale.txt", NAMES)


def test_read_table_header_only(tmp_path):
    path = tmp_path / "measure_header.txt"
    path.write_text(" time v(a) time v(b)\n")
    with pytest.raises(measure.TableError, match=r"measure_header\.txt: no data rows"):
        measure.read_table(path)


# RESPONSE BITS

def test_bits_from_table():
    _, rows = bitline_rows(CASES / "measure_bitlines.txt")
    assert measure.bits(rows).tolist() == EXPECTED_BITS
    for row, expected in zip(rows, EXPECTED_BITS):
        assert measure.bits(row).tolist() == expected


def test_differences_sign_and_scale():
    _, rows = bitline_rows(CASES / "measure_bitlines.txt")
    np.testing.assert_allclose(
        measure.differences(rows[0]), [-0.012, 0.015, -0.008, 0.017, -0.042, 0.009, 0.0], atol=1e-12
    )
    np.testing.assert_allclose(measure.differences(rows[1]), [-0.15] * 7, atol=1e-12)


def test_swapped_columns_in_table():
    _, rows = bitline_rows(CASES / "measure_bitlines.txt")
    _, swapped = bitline_rows(CASES / "measure_bitlines_swap34.txt")
    original = measure.bits(rows)
    changed = measure.bits(swapped)
    assert changed.tolist() == EXPECTED_SWAP34_BITS
    assert np.all(changed[:, 3] != original[:, 3])
    np.testing.assert_array_equal(changed[:, [0, 1, 5, 6]], original[:, [0, 1, 5, 6]])


@pytest.mark.parametrize("pair", range(7))
def test_swapping_adjacent_bitlines_flips_only_that_bit(pair):
    _, rows = bitline_rows(CASES / "measure_bitlines.txt")
    for row in rows:
        if row[pair] == row[pair + 1]:
            continue
        swapped = row.copy()
        swapped[[pair, pair + 1]] = swapped[[pair + 1, pair]]
        before = measure.bits(row)
        after = measure.bits(swapped)
        assert after[pair] != before[pair]
        untouched = [k for k in range(7) if abs(k - pair) > 1]
        np.testing.assert_array_equal(after[untouched], before[untouched])


def test_bits_tie_reads_zero():
    assert measure.bits([0.9] * 8).tolist() == [0] * 7


def test_offset_changes_bit_at_exact_value():
    # Binary fractions keep the sum exact, so the bit must change right at 62.5 mV.
    bitlines = [0.5, 0.5625, 0.5, 0.4375, 0.5, 0.5, 0.5, 0.5]
    assert measure.bits(bitlines).tolist() == [0, 1, 1, 0, 0, 0, 0]
    assert measure.bits(bitlines, 0.0625)[0] == 0
    assert measure.bits(bitlines, np.nextafter(0.0625, 1.0))[0] == 1
    assert measure.bits(bitlines, 0.03125)[0] == 0
    assert measure.bits(bitlines, -0.0625)[0] == 0
    assert measure.bits(bitlines, -0.0625)[2] == 0
    assert measure.bits(bitlines, np.nextafter(-0.0625, 0.0))[2] == 1


def test_offset_per_comparator():
    offsets = [0.0, 0.0, 0.0, 0.0, 0.001, -0.001, 0.0]
    assert measure.bits([0.9] * 8, offsets).tolist() == [0, 0, 0, 0, 1, 0, 0]
    with pytest.raises(ValueError, match="offset_v"):
        measure.bits([0.9] * 8, [0.0] * 8)


def test_bits_rejects_wrong_width():
    with pytest.raises(ValueError, match="expected 8 bitline voltages"):
        measure.bits([0.9] * 7)


# RESPONSE STATISTICS

def test_flip_rate_known_value():
    assert measure.flip_rate_pct(EXPECTED_BITS[0], EXPECTED_BITS[3]) == pytest.approx(100 * 2 / 7)
    assert measure.flip_rate_pct(EXPECTED_BITS, EXPECTED_BITS) == 0.0
    assert measure.flip_rate_pct(EXPECTED_BITS[1], EXPECTED_BITS[2]) == 100.0


def test_flip_rate_shape_mismatch():
    with pytest.raises(ValueError, match="shapes differ"):
        measure.flip_rate_pct([0, 1, 0], [0, 1])


def test_drift_known_value():
    reference = np.zeros((2, 8))
    moved = reference.copy()
    moved[0, 0] = 0.002  # first difference up 2 mV
    moved[1, 7] = 0.001  # last difference up 1 mV
    assert measure.drift_mv(reference, moved, 14) == pytest.approx(np.sqrt(5 / 14))
    assert measure.drift_mv(moved, reference, 14) == pytest.approx(np.sqrt(5 / 14))
    assert measure.drift_mv(reference, moved, 7) == pytest.approx(np.sqrt(4 / 7))
    assert measure.drift_mv(reference, reference, 14) == 0.0


def test_drift_counts_a_common_shift():
    reference = np.zeros((1, 8))
    assert measure.drift_mv(reference, reference + [0.001 * k for k in range(8)], 7) == pytest.approx(1.0)


@pytest.mark.parametrize("count", [0, 15])
def test_drift_rejects_count(count):
    with pytest.raises(ValueError):
        measure.drift_mv(np.zeros((2, 8)), np.zeros((2, 8)), count)


def test_drift_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.drift_mv(np.zeros((2, 8)), np.zeros((1, 8)), 7)
    with pytest.raises(ValueError):
        measure.drift_mv(np.zeros((1, 8)), [[0.0] * 7 + [float("nan")]], 7)


def test_noisy_flip_known_values():
    # a bit on its flip point reads either way; one far from it never differs
    assert measure.noisy_flip_pct([0.0], 0.5, [0.0], 0.5) == pytest.approx(50.0)
    assert measure.noisy_flip_pct([20.0], 0.5, [20.0], 0.5) == pytest.approx(0.0, abs=1e-9)
    assert measure.noisy_flip_pct([20.0], 0.5, [-20.0], 0.5) == pytest.approx(100.0)
    # one sigma from the flip point at both ends: 2 x 0.8413 x 0.1587
    assert measure.noisy_flip_pct([1.0], 1.0, [0.5], 0.5) == pytest.approx(26.70, abs=0.01)
    # the mean over bits, in both orders
    assert measure.noisy_flip_pct([0.0, 20.0], 0.5, [0.0, 20.0], 0.5) == pytest.approx(25.0)
    assert measure.noisy_flip_pct([1.0, 0.0], 1.0, [0.5, 0.0], 0.5) == \
        measure.noisy_flip_pct([0.5, 0.0], 0.5, [1.0, 0.0], 1.0)


def test_noisy_flip_scales_with_noise():
    assert measure.noisy_flip_pct([1.0], 0.5, [1.0], 0.5) < measure.noisy_flip_pct([1.0], 1.0, [1.0], 1.0)


@pytest.mark.parametrize("arguments", [([1.0], 0.0, [1.0], 0.5), ([1.0], 0.5, [1.0, 2.0], 0.5),
                                       ([], 0.5, [], 0.5), ([float("nan")], 0.5, [1.0], 0.5)])
def test_noisy_flip_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.noisy_flip_pct(*arguments)


def test_read_error_rate_known_values():
    # one sigma past the flip point on the enrolled side: Phi(-1); on the other side: Phi(1)
    assert measure.read_error_rate([5.0], [1.0], 1.0) == pytest.approx(0.158655, abs=1e-6)
    assert measure.read_error_rate([5.0], [-1.0], 1.0) == pytest.approx(0.841345, abs=1e-6)
    assert measure.read_error_rate([-5.0], [-1.0], 1.0) == pytest.approx(0.158655, abs=1e-6)
    # majority of 5 at p = Phi(-1): 10 p^3 q^2 + 5 p^4 q + p^5
    p = 0.158655254
    expected = 10 * p ** 3 * (1 - p) ** 2 + 5 * p ** 4 * (1 - p) + p ** 5
    assert measure.read_error_rate([5.0], [1.0], 1.0, reads=5) == pytest.approx(expected, rel=1e-6)
    # the mean over bits, in both orders
    assert measure.read_error_rate([5.0, 5.0], [1.0, 40.0], 1.0) == pytest.approx(0.158655 / 2, abs=1e-6)
    assert measure.read_error_rate([5.0, 5.0], [40.0, 1.0], 1.0) == pytest.approx(0.158655 / 2, abs=1e-6)


def test_read_error_rate_majority_helps():
    assert measure.read_error_rate([5.0], [0.5], 1.0, reads=5) < measure.read_error_rate([5.0], [0.5], 1.0)


@pytest.mark.parametrize("arguments", [([1.0], [1.0], 0.0, 1), ([1.0], [1.0], 1.0, 4), ([1.0], [1.0, 2.0], 1.0, 1),
                                       ([], [], 1.0, 1), ([float("nan")], [1.0], 1.0, 1)])
def test_read_error_rate_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.read_error_rate(*arguments[:3], reads=arguments[3])


def test_hamming_distance():
    assert measure.hamming_distance(EXPECTED_BITS[0], EXPECTED_BITS[3]) == 2
    assert measure.hamming_distance(EXPECTED_BITS[1], EXPECTED_BITS[2]) == 7
    with pytest.raises(ValueError, match="shapes differ"):
        measure.hamming_distance([0, 1], [0, 1, 1])


def test_uniformity_known_value():
    assert measure.uniformity_pct(EXPECTED_BITS[0]) == pytest.approx(100 * 3 / 7)
    assert measure.uniformity_pct(EXPECTED_BITS) == pytest.approx(100 * 15 / 28)


def test_uniqueness_known_value():
    # Pair distances are 2, 4 and 2 of 4 bits, so the mean is 8 / 3 of 4 bits.
    responses = [[0, 0, 0, 0], [1, 1, 0, 0], [1, 1, 1, 1]]
    assert measure.uniqueness_pct(responses) == pytest.approx(100 * 2 / 3)
    assert measure.uniqueness_pct([[0, 1, 0, 1], [1, 0, 1, 0]]) == 100.0
    assert measure.uniqueness_pct(EXPECTED_BITS) == pytest.approx(100 * (3 + 4 + 2 + 7 + 5 + 2) / 6 / 7)


def test_uniqueness_needs_two_instances():
    with pytest.raises(ValueError, match="at least 2 instances"):
        measure.uniqueness_pct([[0, 1, 1]])


def test_statistics_reject_non_binary():
    with pytest.raises(ValueError, match="only 0 and 1"):
        measure.uniformity_pct([0, 2, 1])


# JUDGED PAIRS

def test_wrong_bits_threshold_edges():
    differences = [0.005, -0.005, 0.004999, -0.004999, 0.005001, -0.005001]
    right = [1, 0, 1, 0, 1, 0]
    wrong = [0, 1, 0, 1, 0, 1]
    assert measure.judged_pairs(differences) == 2
    assert measure.wrong_bits(right, differences) == 0
    assert measure.wrong_bits(wrong, differences) == 2
    assert measure.wrong_bits([0, 1, 0, 1, 1, 1], differences) == 1


def test_wrong_bits_from_rounded_bitlines():
    # 0.905 - 0.900 evaluates just above 0.005 in binary.
    differences = measure.differences([0.905, 0.900, 0.900, 0.9051, 0.9051, 0.9, 0.9, 0.8949])
    assert differences[0] > 0.005
    assert measure.judged_pairs(differences) == 3
    assert measure.wrong_bits([0, 0, 0, 0, 1, 0, 1], differences) == 0
    assert measure.wrong_bits([0, 0, 1, 0, 0, 0, 0], differences) == 3


def test_wrong_bits_on_table():
    _, rows = bitline_rows(CASES / "measure_bitlines.txt")
    differences = measure.differences(rows)
    decided = np.array(EXPECTED_BITS)
    assert measure.judged_pairs(differences) == 6 + 7 + 7 + 5
    assert measure.wrong_bits(decided, differences) == 0
    assert measure.wrong_bits(1 - decided, differences) == 25
    assert measure.wrong_bits(decided[[0, 0, 0, 0]], differences) == 3 + 4


def test_wrong_bits_none_judged():
    assert measure.judged_pairs([0.001, -0.002, 0.005]) == 0
    assert measure.wrong_bits([0, 1, 0], [0.001, -0.002, 0.005]) == 0


def test_wrong_bits_shape_mismatch():
    with pytest.raises(ValueError, match="shapes differ"):
        measure.wrong_bits([0, 1], [0.01, 0.02, 0.03])


# WORST VALUE

@pytest.mark.parametrize(
    "values, expected",
    [
        ([1, -3, 2], (-3.0, 1)),
        ([2, -3, 1], (-3.0, 1)),
        ([1, -3, 2][::-1], (-3.0, 1)),
        ([-1, 3, -2], (3.0, 1)),
        ([0.5, -0.25, -4.0], (-4.0, 2)),
        ([-7.0, 0.1, 6.9], (-7.0, 0)),
    ],
)
def test_worst_abs(values, expected):
    assert measure.worst_abs(values) == expected


def test_worst_abs_rejects_empty():
    with pytest.raises(ValueError, match="non-empty"):
        measure.worst_abs([])


# TRIM STEPS

def test_trim_steps_known_value():
    steps = measure.trim_steps_mv({0: -1.2, 1: -0.4, 14: 9.9, 15: 10.5})
    assert steps == pytest.approx({0: 0.8, 14: 0.6})


def test_trim_steps_order_of_entry():
    forward = measure.trim_steps_mv({0: 0.0, 1: 0.9, 2: 1.6})
    backward = measure.trim_steps_mv({2: 1.6, 1: 0.9, 0: 0.0})
    assert forward == backward == pytest.approx({0: 0.9, 1: 0.7})
    assert min(forward.values()) == pytest.approx(0.7)
    assert max(forward.values()) == pytest.approx(0.9)


def test_trim_steps_keep_sign():
    assert measure.trim_steps_mv({3: 2.0, 4: 1.3}) == pytest.approx({3: -0.7})


@pytest.mark.parametrize("points", [
    {},
    {0: 0.0, 2: 1.5},
    {0: 0.0, 1: float("nan")},
    {0: 0.0, 1: None},
    {0: 0.0, "1": 0.8},
    {-1: 0.0, 0: 0.8},
])
def test_trim_steps_reject_bad_input(points):
    with pytest.raises(ValueError):
        measure.trim_steps_mv(points)
