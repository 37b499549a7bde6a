#!/usr/bin/env python3
"""Offset bench: the controller's trim search on np_core, then the input-referred offset before and after it.

Both inputs come from real np_column instances under challenge 0, so each side has the source impedance of its
own bitline and kickback into two unequal bitlines is part of the figure.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nanoprint.spice import Spice, SpiceError  # noqa: E402
from nanoprint.trim import FULL_SCALE, TrimBench, deck, environment  # noqa: E402


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    deck_path = folder / "offset.sp"
    deck_path.write_text(deck("offset: np_core on three columns, trim search and offset bisection",
                              environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), whole_array=False))
    try:
        with Spice(deck_path, folder) as spice:
            bench = TrimBench(spice, vdd, bitline_count=3)
            bench.set_challenge(0)
            before = bench.flip_point(half_width_mv=12.0, resolution_mv=0.1)
            sign, magnitude = bench.search()
            after = bench.flip_point(half_width_mv=6.0)

            # the full-scale points only set LSB and range, so 0.25 mV serves
            bench.set_code(1, FULL_SCALE)
            top = bench.flip_point(before + 15.0, 4.0, 0.25)
            bench.set_code(0, FULL_SCALE)
            bottom = bench.flip_point(before - 15.0, 4.0, 0.25)

            bench.set_code(sign, magnitude)
            bench.set_inputs(calibrate=False, difference_mv=after + 1.0)
            _, delay = bench.decide(timing=True)
    except SpiceError as error:
        print(f"offset bench failed: {error}")
        return 1
    # RESULTS
    print(f"bitline_difference_mv = {bench.bitline_offset_mv:.3f}")
    print(f"trim_code = {sign * 16 + magnitude}")
    print(f"lsb_mv = {(top - bottom) / (2 * FULL_SCALE):.4f}")
    print(f"range_mv = {min(top - before, before - bottom):.3f}")
    if delay is None:
        print("note: the latch did not decide within the phase at 1 mV past the trimmed offset, "
              "so no decision time is printed")
    else:
        print(f"decision_ns = {delay:.2f}")
    print(f"decisions = {bench.decisions}")
    print(f"undecided = {bench.undecided}")
    print(f"before_mv = {abs(before):.3f}")
    print(f"after_mv = {abs(after):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
