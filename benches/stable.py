#!/usr/bin/env python3
"""Stable-response bench: 200 column-pair bits of one sample at this condition against 1.8 V and 27 C.

The array's settled bitlines come from one deck and the comparator's trimmed offset from a second, smaller
one. Each keeps its own mismatch draws while the supply and temperature move, so both conditions are the
same die of the same process.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nanoprint import measure  # noqa: E402
from nanoprint.spice import Spice, SpiceError  # noqa: E402
from nanoprint.trim import TrimBench, deck, environment  # noqa: E402

CHALLENGES = 29
BITS = 200
REFERENCE = (1.8, 27.0)


def responses(bench):
    bits = []
    for challenge in range(CHALLENGES):
        bench.set_challenge(challenge, measure_offset=False)
        bits.append(bench.bitlines())
    return bits


def trimmed_offset_mv(bench):
    """Input difference at which a trimmed read changes, taken as the comparator's offset."""
    bench.set_challenge(0)
    sign, magnitude = bench.search()
    return bench.flip_point(half_width_mv=6.0), sign * 16 + magnitude


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    array_deck = folder / "stable_array.sp"
    array_deck.write_text(deck("stable: settled bitlines of the transistor array", header, netlist))
    core_deck = folder / "stable_core.sp"
    core_deck.write_text(deck("stable: trim search of np_core on three columns", header, netlist, whole_array=False))

    try:
        with Spice(array_deck, folder, "array.log") as spice:
            array = TrimBench(spice, vdd)
            bitlines = responses(array)
            array.set_condition(*REFERENCE)
            reference_bitlines = responses(array)
        with Spice(core_deck, folder, "core.log") as spice:
            core = TrimBench(spice, vdd, bitline_count=3)
            flip_mv, code = trimmed_offset_mv(core)
            core.set_condition(*REFERENCE)
            reference_flip_mv, reference_code = trimmed_offset_mv(core)
    except SpiceError as error:
        print(f"stable bench failed: {error}")
        return 1

    # BITS
    # a read gives 1 where the difference exceeds the flip point, so the offset added is its negative
    bits = [bit for row in bitlines for bit in measure.bits(row, -flip_mv * 1e-3)][:BITS]
    reference = [bit for row in reference_bitlines for bit in measure.bits(row, -reference_flip_mv * 1e-3)][:BITS]
    untrimmed = [bit for row in bitlines for bit in measure.bits(row)][:BITS]
    untrimmed_reference = [bit for row in reference_bitlines for bit in measure.bits(row)][:BITS]
    smallest = min(abs(value) for row in reference_bitlines for value in measure.differences(row)[:7])

    print(f"trim_code = {code}")
    print(f"reference_trim_code = {reference_code}")
    print(f"residual_mv = {flip_mv:.3f}")
    print(f"reference_residual_mv = {reference_flip_mv:.3f}")
    print(f"smallest_difference_mv = {smallest * 1e3:.3f}")
    print(f"ones_pct = {measure.uniformity_pct(reference):.1f}")
    print(f"flip_bitlines_pct = {measure.flip_rate_pct(untrimmed_reference, untrimmed):.2f}")
    print(f"flip_pct = {measure.flip_rate_pct(reference, bits):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
