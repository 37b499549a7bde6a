#!/usr/bin/env python3
"""Fit bench: the model's view at this corner, from one np_cell and np_core with the mismatch off.

It fits the block curves and draw maps at 1.8 V and 27 C, at the four ends of the supply and temperature ranges and
at the corner's own condition, and bisects the core's flip point at every trim code. It writes them as view.json,
which `make model-views` copies into tables/model for the benches that run np_model, and prints the parameters of
the corner's own condition with the trim table.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nanoprint import draws, fit, measure, views  # noqa: E402
from nanoprint.spice import SpiceError  # noqa: E402
from nanoprint.trim import environment  # noqa: E402


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    header_path, netlist = Path(environment("SIGNOFF_HEADER")), environment("SIGNOFF_NETLIST")
    conditions = views.conditions((vdd, temp))
    try:
        found, nominal = fit.block_curves(folder, header_path, netlist, conditions)
        table, weights = fit.core_trim_table(folder, header_path, netlist, vdd, corner)
    except (SpiceError, fit.FitError, draws.DrawError) as error:
        print(f"fit bench failed: {error}")
        return 1
    views.write_view(folder / "view.json", views.view_data(corner, found, nominal, table, weights,
                                                                    Path(netlist).read_text()))
    curves = views.curves_at({(entry["vdd"], entry["temp"]): entry for entry in found}, (vdd, temp))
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
    print("offset weights of the drawn core, mV of flip point a mV of threshold (loads: a unit of relative "
          "difference): " + ", ".join(f"{key} {value:.4f}" for key, value in sorted(weights.items())))
    print(f"systematic_offset_mv = {table[0, 0]:.3f}")
    print(f"map_fit_error_worst_mv = {max(entry['map_error'] for entry in found) * 1e3:.3f}")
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
