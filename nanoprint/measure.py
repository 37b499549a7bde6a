import math
import re
from itertools import combinations
from pathlib import Path

import numpy as np

BITLINES = 8
PAIRS = BITLINES - 1
JUDGE_THRESHOLD_V = 0.005

# Differences computed from printed voltages near 0.9 V carry about 1e-16 V of
# rounding, so a pair that is exactly 5 mV apart on paper can land either side
# of the threshold. We widen the threshold by 1 pV to keep such pairs unjudged.
ROUNDING_V = 1e-12

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class TableError(ValueError):
    pass


# ARRAY CHECKS

def _bitline_array(bitlines):
    voltages = np.asarray(bitlines, dtype=float)
    if voltages.ndim not in (1, 2) or voltages.shape[-1] != BITLINES:
        raise ValueError(
            f"expected {BITLINES} bitline voltages per challenge, got shape {voltages.shape}"
        )
    if not np.all(np.isfinite(voltages)):
        raise ValueError("bitline voltages contain NaN or infinity")
    return voltages


def _bit_array(bits, what="bits"):
    values = np.asarray(bits)
    if values.size == 0:
        raise ValueError(f"{what} are empty")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{what} must hold only 0 and 1")
    return values.astype(int)


def _same_shape(first, second, what):
    if first.shape != second.shape:
        raise ValueError(f"{what}: shapes differ, {first.shape} and {second.shape}")


# RESPONSE BITS

def differences(bitlines):
    """Adjacent differences BL[k] - BL[k+1] for k = 0..6, in volts.

    Takes 8 voltages or a rows x 8 array (one row per challenge).
    """
    voltages = _bitline_array(bitlines)
    return voltages[..., :-1] - voltages[..., 1:]


def bits(bitlines, offset_v=0.0):
    """Response bits, 1 where BL[k] - BL[k+1] + offset_v is above zero.

    Takes 8 voltages or a rows x 8 array (one row per challenge). offset_v is
    the trimmed comparator offset in volts, either one value or one per pair.
    A pair that lands exactly on zero reads as 0.
    """
    offsets = np.asarray(offset_v, dtype=float)
    if offsets.ndim > 1 or (offsets.ndim == 1 and offsets.shape[0] != PAIRS):
        raise ValueError(f"offset_v must be a scalar or hold {PAIRS} values, got shape {offsets.shape}")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offset_v contains NaN or infinity")
    return (differences(bitlines) + offsets > 0).astype(int)


# RESPONSE STATISTICS

def hamming_distance(a, b):
    first = _bit_array(a)
    second = _bit_array(b)
    _same_shape(first, second, "hamming_distance")
    return int(np.count_nonzero(first != second))


def flip_rate_pct(reference_bits, bits):
    """Share of bits that differ from the reference, in percent."""
    reference = _bit_array(reference_bits, "reference bits")
    measured = _bit_array(bits)
    _same_shape(reference, measured, "flip_rate_pct")
    return 100.0 * np.count_nonzero(reference != measured) / reference.size


def drift_mv(reference_bitlines, bitlines, count):
    """Rms change of the first count adjacent differences from the reference to bitlines, in mV.

    The change is taken about zero, so a shift common to every pair counts as drift.
    """
    reference = differences(reference_bitlines).ravel()
    measured = differences(bitlines).ravel()
    _same_shape(reference, measured, "drift_mv")
    if not 0 < count <= reference.size:
        raise ValueError(f"drift_mv: {count} differences asked of {reference.size}")
    change = (measured - reference)[:count]
    return float(np.sqrt(np.mean(change ** 2)) * 1e3)


def noisy_flip_pct(reference_margins_mv, reference_noise_mv, margins_mv, noise_mv):
    """Mean probability, in percent, that a noisy read differs from a noisy reference read of the same bit.

    A margin is the bit's distance above its flip point; a read gives 1 with probability Phi(margin / noise),
    and two reads differ with Pr (1 - P) + (1 - Pr) P.
    """
    reference = np.asarray(reference_margins_mv, dtype=float)
    measured = np.asarray(margins_mv, dtype=float)
    _same_shape(reference, measured, "noisy_flip_pct")
    if reference.size == 0 or not np.all(np.isfinite(reference)) or not np.all(np.isfinite(measured)):
        raise ValueError("noisy_flip_pct: margins are empty or not finite")
    if not (reference_noise_mv > 0 and noise_mv > 0):
        raise ValueError(f"noisy_flip_pct: noise {reference_noise_mv} and {noise_mv} mV must be positive")

    def ones(margins, noise):
        return 0.5 * (1.0 + np.vectorize(math.erf)(margins / (noise * math.sqrt(2.0))))

    first, second = ones(reference, reference_noise_mv), ones(measured, noise_mv)
    return float(100.0 * np.mean(first * (1 - second) + (1 - first) * second))


def read_error_rate(enrolled_margins_mv, margins_mv, noise_mv, reads=1):
    """Mean probability that a bit read at a condition differs from its noiseless enrolled value.

    Margins are distances above the flip point. A single read errs with p = Phi(-m / noise), where m is the
    margin taken toward the enrolled sign; a majority of an odd count of reads errs when more than half do.
    """
    enrolled = np.asarray(enrolled_margins_mv, dtype=float)
    measured = np.asarray(margins_mv, dtype=float)
    _same_shape(enrolled, measured, "read_error_rate")
    if enrolled.size == 0 or not np.all(np.isfinite(enrolled)) or not np.all(np.isfinite(measured)):
        raise ValueError("read_error_rate: margins are empty or not finite")
    if not noise_mv > 0 or reads < 1 or reads % 2 == 0:
        raise ValueError(f"read_error_rate: noise {noise_mv} mV and {reads} reads, an odd count, are needed")
    toward = np.where(enrolled > 0, measured, -measured)
    single = 0.5 * np.vectorize(math.erfc)(toward / (noise_mv * math.sqrt(2.0)))
    wrong = sum(math.comb(reads, count) * single ** count * (1 - single) ** (reads - count)
                for count in range(reads // 2 + 1, reads + 1))
    return float(np.mean(wrong))


def uniformity_pct(bits):
    """Share of ones, in percent."""
    return 100.0 * float(np.mean(_bit_array(bits)))


def uniqueness_pct(responses):
    """Mean pairwise Hamming distance between instances, in percent.

    responses holds one row per instance. Every unordered pair of instances is
    counted once and the distance is taken relative to the row length.
    """
    rows = _bit_array(responses, "responses")
    if rows.ndim != 2 or rows.shape[0] < 2:
        raise ValueError(f"responses must be instances x bits with at least 2 instances, got shape {rows.shape}")
    distances = [np.count_nonzero(rows[i] != rows[j]) for i, j in combinations(range(rows.shape[0]), 2)]
    return 100.0 * float(np.mean(distances)) / rows.shape[1]


# JUDGED PAIRS

def _judged_mask(differences_v, threshold_v):
    values = np.asarray(differences_v, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("differences contain NaN or infinity")
    if threshold_v < 0:
        raise ValueError(f"threshold_v must not be negative, got {threshold_v}")
    return values, np.abs(values) > threshold_v + ROUNDING_V


def judged_pairs(differences_v, threshold_v=JUDGE_THRESHOLD_V):
    """Number of pairs whose difference magnitude exceeds threshold_v.

    A caller should not report wrong_bits when this is zero.
    """
    _, judged = _judged_mask(differences_v, threshold_v)
    return int(np.count_nonzero(judged))


def wrong_bits(decided_bits, differences_v, threshold_v=JUDGE_THRESHOLD_V):
    """Decided bits that disagree with the sign of their pair difference.

    Pairs at or under threshold_v are not judged.
    """
    decided = _bit_array(decided_bits, "decided bits")
    values, judged = _judged_mask(differences_v, threshold_v)
    _same_shape(decided, values, "wrong_bits")
    expected = (values > 0).astype(int)
    return int(np.count_nonzero(judged & (decided != expected)))


def worst_abs(values):
    """Value of largest magnitude, sign kept, and its index.

    The first of equal magnitudes wins.
    """
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"worst_abs needs a non-empty 1-D sequence, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError("worst_abs: values contain NaN or infinity")
    index = int(np.argmax(np.abs(array)))
    return float(array[index]), index


# TRIM STEPS

def trim_steps_mv(flip_points_mv):
    """Single trim steps, keyed by the lower magnitude, from flip points keyed by code magnitude.

    Only neighbouring magnitudes give a step. A step keeps its sign, so a trim that moves the flip point the
    wrong way reads negative.
    """
    points = {}
    for magnitude, value in dict(flip_points_mv).items():
        if isinstance(magnitude, bool) or not isinstance(magnitude, (int, np.integer)) or magnitude < 0:
            raise ValueError(f"trim_steps_mv: magnitude {magnitude!r} is not a code")
        try:
            value = float(value)
        except (TypeError, ValueError):
            value = float("nan")
        if not np.isfinite(value):
            raise ValueError(f"trim_steps_mv: flip point at magnitude {magnitude} is not a number")
        points[int(magnitude)] = value
    steps = {magnitude: points[magnitude + 1] - value for magnitude, value in points.items() if magnitude + 1 in points}
    if not steps:
        raise ValueError(f"trim_steps_mv: no two neighbouring magnitudes among {sorted(points)}")
    return steps


# WRDATA TABLES

def _is_number(token):
    return _NUMBER.fullmatch(token) is not None


def read_table(path, names=None, scale_name="time"):
    """Read a table written by ngspice wrdata into a dict of numpy arrays.

    wrdata writes each vector as a scale column and a value column, so N
    vectors give 2N columns. A first line of names (set wr_vecnames) is
    skipped. When names is None the vector names are taken from that line.
    The shared scale is returned under scale_name.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as err:
        raise TableError(f"{path}: cannot read table ({err.strerror or err})") from err

    # Header line
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise TableError(f"{path}: file is empty")
    header = None
    first_number, first_tokens = lines[0]
    if not any(_is_number(token) for token in first_tokens):
        header = first_tokens
        lines = lines[1:]

    # Vector names
    if names is None:
        if header is None:
            raise TableError(f"{path}: no names given and the table has no header line")
        if len(header) % 2:
            raise TableError(f"{path}:{first_number}: header has {len(header)} names, expected scale and value pairs")
        names = header[1::2]
    names = list(names)
    if not names:
        raise TableError(f"{path}: no vector names given")
    if len(set(names)) != len(names) or scale_name in names:
        raise TableError(f"{path}: vector names must be unique and differ from '{scale_name}': {names}")
    columns = 2 * len(names)
    if header is not None and len(header) != columns:
        raise TableError(
            f"{path}:{first_number}: header has {len(header)} columns, expected {columns} for {len(names)} vectors"
        )
    if not lines:
        raise TableError(f"{path}: no data rows")

    # Data rows
    rows = []
    for number, tokens in lines:
        if len(tokens) != columns:
            raise TableError(
                f"{path}:{number}: found {len(tokens)} columns, expected {columns} for {len(names)} vectors"
            )
        for token in tokens:
            if not _is_number(token):
                raise TableError(f"{path}:{number}: '{token}' is not a number")
        rows.append([float(token) for token in tokens])
    data = np.array(rows)
    scales = data[:, 0::2]
    values = data[:, 1::2]

    # Scale agreement
    mismatch = np.nonzero(np.any(scales != scales[:, :1], axis=1))[0]
    if mismatch.size:
        row = int(mismatch[0])
        vector = int(np.nonzero(scales[row] != scales[row, 0])[0][0])
        raise TableError(
            f"{path}:{lines[row][0]}: scale of '{names[vector]}' is {scales[row, vector]:g}, "
            f"expected {scales[row, 0]:g} as for '{names[0]}'"
        )

    table = {scale_name: scales[:, 0].copy()}
    for index, name in enumerate(names):
        table[name] = values[:, index].copy()
    return table
