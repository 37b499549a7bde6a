#!/usr/bin/env python3
"""Fit bench: the model's parameters at this corner, printed, from one np_cell and np_core with the mismatch off.

The agreement and statistics benches make their own fits the same way; this one shows the parameters and the trim
table at every corner.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nanoprint import draws, fit, measure  # noqa: E402
from nanoprint.spice import SpiceError  # noqa: E402
from nanoprint.trim import environment  # noqa: E402


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    header_path, netlist = Path(environment("SIGNOFF_HEADER")), environment("SIGNOFF_NETLIST")
    try:
        curves = fit.block_curves(folder, header_path, netlist, [(vdd, temp)])[0][0]
        table = fit.core_trim_table(folder, header_path, netlist, vdd)
    except (SpiceError, fit.FitError, draws.DrawError) as error:
        print(f"fit bench failed: {error}")
        return 1
    fit.write_condition(folder / "condition.txt", curves)
    fit.write_comparator(folder / "comparator.txt", table, table[0, 0])

    # RESULTS
    for kind in fit.KINDS:
        vt, slope, specific, series = curves[kind]
        print(f"{kind}block: vt {vt:.4f} V, slope {slope:.3f}, is {specific:.4g} A, r {series:.4g} ohm")
        for index, shift in enumerate(fit.MAP_SHIFTS):
            values = " ".join(f"{value:.5g}" for value in curves["maps"][kind][:, index])
            print(f"{kind}block map of {shift}: {values}")
    print("flip points in mV by code, sign 1 then sign 0: " + ", ".join(
        f"{sign * 16 + magnitude} {table[sign, magnitude]:.3f}" for sign in (1, 0) for magnitude in range(16)
        if (sign, magnitude) in table))
    points = {magnitude: table[1, magnitude] for magnitude in range(1, 16)}
    points[0] = table[0, 0]
    steps = measure.trim_steps_mv(points)
    print(f"nominal_bitline_v = {curves['bitline']:.4f}")
    print(f"nominal_current_ua = {curves['amps'] * 1e6:.3f}")
    print(f"curve_fit_error_mv = {curves['fit_error'] * 1e3:.3f}")
    print(f"map_fit_error_mv = {curves['map_error'] * 1e3:.3f}")
    print(f"trim_step_mv = {(table[1, 15] - table[0, 15]) / 30:.4f}")
    print(f"trim_step_min_mv = {min(steps.values()):.4f}")
    print(f"trim_step_max_mv = {max(steps.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
