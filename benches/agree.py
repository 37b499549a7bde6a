#!/usr/bin/env python3
"""Agreement bench: adjacent bitline differences of np_model against the transistor array, same mismatch sample.

The model's block curves come from one np_cell swept at this corner with the mismatch off. Its device shifts come
from the sample's own array, each block read at two bitline voltages. The transistor bitlines are those of the
stable bench's challenges, from the same deck.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from nanoprint import fit, measure  # noqa: E402
from nanoprint.macro import challenge_rows  # noqa: E402
from nanoprint.spice import Spice, SpiceError  # noqa: E402
from nanoprint.trim import TrimBench, deck, environment  # noqa: E402

CHALLENGES = 29
BITS = 200


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    header_path, netlist = Path(environment("SIGNOFF_HEADER")), environment("SIGNOFF_NETLIST")
    try:
        curves = fit.block_curves(folder, header_path, netlist, [(vdd, temp)])[0]

        # TRANSISTOR ARRAY AND ITS DEVICES
        array_path = folder / "agree_array.sp"
        array_path.write_text(deck("agree: the transistor array with a forcing source on each bitline", header_path,
                                   netlist, forced=True))
        with Spice(array_path, folder, "array.log") as spice:
            bench = TrimBench(spice, vdd)
            transistor = []
            for challenge in range(CHALLENGES):
                bench.set_challenge(challenge, measure_offset=False)
                transistor.append(bench.bitlines())
            shifts = fit.array_shifts(spice, curves)

        # MODEL
        fit.write_condition(folder / "condition.txt", curves)
        fit.write_shifts(folder / "shifts.txt", shifts)
        jobs = [f"load {folder / 'condition.txt'}", f"load {folder / 'shifts.txt'}"]
        jobs += ["bitlines {} {}".format(*challenge_rows(challenge)) for challenge in range(CHALLENGES)]
        model = [fit.parse_bitlines(line)[2] for line in fit.run_model(folder, jobs)]
    except (SpiceError, fit.FitError) as error:
        print(f"agree bench failed: {error}")
        return 1
    if len(model) != CHALLENGES:
        print(f"agree bench failed: the model gave {len(model)} challenges, expected {CHALLENGES}")
        return 1

    # RESULTS
    model_differences = np.concatenate([measure.differences(row) for row in model])[:BITS]
    transistor_differences = np.concatenate([measure.differences(row) for row in transistor])[:BITS]
    errors_mv = (model_differences - transistor_differences) * 1e3
    bitline_errors_mv = (np.array(model) - np.array(transistor)) * 1e3
    dvt_mv = [abs(shift[0]) * 1e3 for shift in shifts.values()]
    dbeta_pct = [abs(shift[1]) * 100 for shift in shifts.values()]
    read_error_mv = [shift[2] * 1e3 for shift in shifts.values()]
    print(f"nominal_bitline_v = {curves['bitline']:.4f}")
    print(f"nominal_current_ua = {curves['amps'] * 1e6:.3f}")
    print(f"curve_fit_error_mv = {curves['fit_error'] * 1e3:.3f}")
    print(f"largest_dvt_mv = {max(dvt_mv):.2f}")
    print(f"largest_dbeta_pct = {max(dbeta_pct):.2f}")
    print(f"devices_without_factor = {sum(error > 0 for error in read_error_mv)}")
    print(f"device_read_error_mv = {max(read_error_mv):.3f}")
    print(f"bitline_error_mv = {np.max(np.abs(bitline_errors_mv)):.3f}")
    print(f"error_rms_mv = {np.sqrt(np.mean(errors_mv ** 2)):.3f}")
    print(f"error_mv = {np.max(np.abs(errors_mv)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
