#!/usr/bin/env python3
"""Offset bench: the controller's trim search on np_core, then the input-referred offset before and after it.

Both inputs come from np_column instances under challenge 0, so each side has the source impedance of its own
bitline and kickback into two unequal bitlines is part of the figure. The clock runs on through the whole run and
each read is the next evaluation, as the controller's are; the lines move 2 ns after each falling edge. The memory
figures put a forced decision before each read.

Beside the measured offset before trim, the model's is printed for the same sample: the corner's committed model
view gives the drawn core's systematic offset and the weight of each device pair, and the sample's own draws of
those devices, read from the deck, give the rest.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nanoprint import draws, margin, measure, views  # noqa: E402
from nanoprint.spice import Spice, SpiceError  # noqa: E402
from nanoprint.sar import FULL_SCALE  # noqa: E402
from nanoprint.trim import TrimBench, deck, environment, latch_prefix  # noqa: E402

# A single step is the difference of two flip points, so each is read to 0.005 mV. Read to 0.02 mV, a step is
# known to 0.02 mV either way: the largest step read 0.996 mV in the CI run of 2026-12-24 on commit 3a0da2c
# and 1.01 mV in the one of 2026-12-25 on commit 427ad0e, on other bisection grids of the same circuit.
STEP_RESOLUTION_MV = 0.005
# The trimmed flip point is read as finely as the pair-change reads, which are taken against it.
AFTER_RESOLUTION_MV = 0.02
GUESS_LSB_MV = 0.8
# Guesses and first strides of the step flip points. Each stride covers the spread of its guess's error over the
# corners, so the first stride brackets the flip point, and is the resolution times a power of two, so bisection
# ends on the resolution. The first step is about 1.15 times the mean and the last about 0.9 times; the two
# signs' arrays are drawn alike, so the full scales of the two signs sit about equally far from code 0.
FIRST_STEP_STRIDE_MV = 0.32
FIRST_STEP_RATIO = 1.15
BOTTOM_STRIDE_MV = 1.0
BOTTOM_RESOLUTION_MV = 0.25
TOP_STRIDE_MV = 0.32
LAST_STEP_RATIO = 0.9
LAST_STEP_STRIDE_MV = 0.16
PAST_MV = 0.1  # input beyond the trimmed flip point for the decision time
# A previous decision is forced 2 mV past the flip point. That input goes back to the read's 25 ns after the
# rising edge, once the latch has decided (the own row decision_time holds it under 25 ns), so the read finds the
# decision and not the settling of the step that forced it.
PRIOR_MV = 2.0
PRIOR_HOLD_NS = 25.0
# Resolution and first stride of the two flip points of a memory figure: the flip point after a forced 1 from the
# trimmed flip point, then the one after a forced 0 from there. A stride near the largest shift seen (0.05 mV at
# ss_cold) brackets the flip point on the first stride, so one bisection reaches the resolution.
MEMORY_SEARCH = (0.02, 0.04, 0.04)
# Pair changes into the read's pair (muxes A and B on bitlines 0 and 1) from an earlier pair whose bitlines sit at
# their real levels: mux B from bitline 2, and mux A from bitline 2 with mux B from bitline 0.
PAIR_CHANGES = ((0, 2), (2, 0))
# The shifts seen are 0.007 to 0.022 mV, so a first stride of 0.04 mV brackets them and one bisection ends the
# search; each read after a pair change costs three evaluations.
PAIR_CHANGE_SEARCH = (0.02, 0.04)
# The trimmed flip point lies within half a step of zero unless a vote went astray.
AFTER_STRIDE_MV = 0.64


def step_points(bench, zero_mv):
    """Flip points of sign 1 at magnitudes 0, 1, 14 and 15, and of sign 0 at 15, each bisected near its guess.

    The first step guesses the rest: the bottom point at 15 such steps less the first step's excess over the mean,
    the top point as the bottom one mirrored about code 0, and the last step as a share of the mean step.
    """
    points = {0: zero_mv}
    bench.set_code(1, 1)
    points[1] = bench.flip_point(zero_mv + GUESS_LSB_MV, FIRST_STEP_STRIDE_MV, STEP_RESOLUTION_MV)
    # the bottom point only sets LSB and range, so a coarse resolution serves
    bench.set_code(0, FULL_SCALE)
    bottom = bench.flip_point(zero_mv - FULL_SCALE * (points[1] - zero_mv) / FIRST_STEP_RATIO,
                              BOTTOM_STRIDE_MV, BOTTOM_RESOLUTION_MV)
    bench.set_code(1, FULL_SCALE)
    points[FULL_SCALE] = bench.flip_point(2 * zero_mv - bottom, TOP_STRIDE_MV, STEP_RESOLUTION_MV)
    bench.set_code(1, FULL_SCALE - 1)
    mean_mv = (points[FULL_SCALE] - zero_mv) / FULL_SCALE
    points[FULL_SCALE - 1] = bench.flip_point(points[FULL_SCALE] - LAST_STEP_RATIO * mean_mv, LAST_STEP_STRIDE_MV,
                                              STEP_RESOLUTION_MV)
    return points, bottom


def memory_shift_mv(bench, after, bitline, prior_mv, search, hold_ns=None):
    """Flip point after a forced decision of 1 minus the one after a forced decision of 0."""
    resolution_mv, one_stride_mv, zero_stride_mv = search
    bench.set_previous(bitline, after + prior_mv, hold_ns)
    one = bench.flip_point(after, one_stride_mv, resolution_mv)
    bench.set_previous(bitline, after - prior_mv, hold_ns)
    zero = bench.flip_point(one, zero_stride_mv, resolution_mv)
    bench.set_previous()
    return one - zero


def untrimmed_guess(after, sign, magnitude):
    """Flip point at code 0 as the trimmed one and the code predict it, with the first stride of its search.

    Sign 1 raises the flip point by a step for each unit of magnitude.
    """
    shift = (1 if sign else -1) * magnitude * GUESS_LSB_MV
    return after - shift, 0.3 + 0.1 * magnitude * GUESS_LSB_MV


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    netlist = environment("SIGNOFF_NETLIST")
    try:
        view = views.read_view(environment("SIGNOFF_CORNER"))
        devices, loads = draws.core_devices(Path(netlist).read_text())
    except (views.ViewError, draws.DrawError) as error:
        print(f"offset bench failed: {error}")
        return 1
    deck_path = folder / "offset.sp"
    deck_path.write_text(deck("offset: np_core on three columns, trim search and offset bisection",
                              environment("SIGNOFF_HEADER"), netlist,
                              whole_array=False, with_cell=True))
    try:
        with Spice(deck_path, folder) as spice:
            bench = TrimBench(spice, vdd, bitline_count=3, latch=latch_prefix(netlist))
            bench.set_challenge(0)
            # the model's offset before trim, from the draws that the operating point of set_challenge read in
            model_mv, shares = views.core_offset_mv(view, spice, devices, loads)
            sign, magnitude = bench.search()
            after = bench.flip_point(0.0, AFTER_STRIDE_MV, AFTER_RESOLUTION_MV)
            bench.set_code(0, 0)
            before = bench.flip_point(*untrimmed_guess(after, sign, magnitude), STEP_RESOLUTION_MV)
            bench.set_code(sign, magnitude)

            # DECISION TIME
            delays = []
            for past_mv in (PAST_MV, -PAST_MV):
                bench.set_inputs(calibrate=False, difference_mv=after + past_mv)
                delays.append(bench.decide(timing=True)[1])

            # MEMORY
            same_pair = memory_shift_mv(bench, after, 1, PRIOR_MV, MEMORY_SEARCH, PRIOR_HOLD_NS)

            # PAIR CHANGE
            pair_changes = {}
            for pair in PAIR_CHANGES:
                bench.set_previous_pair(pair)
                resolution_mv, stride_mv = PAIR_CHANGE_SEARCH
                pair_changes[pair] = bench.flip_point(after, stride_mv, resolution_mv) - after
            bench.set_previous_pair()

            # STEPS
            points, bottom = step_points(bench, before)
            top = points[FULL_SCALE]
    except (SpiceError, draws.DrawError) as error:
        print(f"offset bench failed: {error}")
        return 1
    steps = measure.trim_steps_mv(points)

    # RESULTS
    print(f"bitline_difference_mv = {bench.bitline_offset_mv:.3f}")
    print(f"trim_code = {sign * 16 + magnitude}")
    print(f"sat = {int(magnitude == FULL_SCALE)}")
    # a margin read away from the code's sign clips once the code lies within M of full scale
    print(f"margin_clips = {int(magnitude + margin.MARGIN_STEPS > FULL_SCALE)}")
    print(f"lsb_mv = {(top - bottom) / (2 * FULL_SCALE):.4f}")
    print(f"lsb_min_mv = {min(steps.values()):.4f}")
    print(f"lsb_max_mv = {max(steps.values()):.4f}")
    print("single steps in mV, from magnitude: " + ", ".join(f"{code} {step:.3f}" for code, step in sorted(steps.items())))
    range_mv = min(top - before, before - bottom)
    print(f"range_mv = {range_mv:.3f}")
    # the range must hold 1.5 times the raw offset
    print(f"range_margin_mv = {range_mv - 1.5 * abs(before):.3f}")
    if None in delays:
        print(f"note: the latch did not decide within the phase at {PAST_MV:g} mV from the trimmed flip point, "
              "so no decision time is printed")
    else:
        print(f"decision_ns = {max(delays):.2f}")
    print(f"memory_same_pair_mv = {same_pair:.3f}")
    for (a_bitline, b_bitline), shift in pair_changes.items():
        print(f"pair change from bitlines {a_bitline} and {b_bitline}: flip point moves {shift:.3f} mV")
    print(f"pair_change_mv = {max(abs(shift) for shift in pair_changes.values()):.3f}")
    print(f"memory_mv = {abs(same_pair):.3f}")
    print(f"decisions = {bench.decisions}")
    print(f"evaluations = {bench.evaluated}")
    print(f"undecided = {bench.undecided}")
    print(f"before_mv = {abs(before):.3f}")
    print("model's offset before trim by device pair, mV: systematic "
          f"{view['trim'][0, 0]:.3f}, " + ", ".join(f"{key} {value:.3f}" for key, value in sorted(shares.items())))
    print(f"before_signed_mv = {before:.3f}")
    print(f"model_before_mv = {model_mv:.3f}")
    print(f"model_before_error_mv = {model_mv - before:.3f}")
    print(f"after_mv = {abs(after):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
