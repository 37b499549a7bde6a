#!/usr/bin/env python3
"""Agreement bench: adjacent bitline differences of np_model against the transistor array, same mismatch sample.

The model takes the sample's own threshold draws, read from each transistor of the array. Its block curves and
the map from draws to device shifts are the corner's committed model view (tables/model), fitted on one np_cell
swept with the mismatch off, at the corner's condition, at the ends of the supply and temperature ranges and at
1.8 V and 27 C; nothing else comes from the sample, and nothing is fitted to the netlist under judgement.
The transistor bitlines are those of the stable bench's challenges, at each condition with the same draws. Beside
the errors, the drift of the differences from 1.8 V and 27 C and the share that change sign are printed for the
transistors and for the model, so the model's prediction of the bitlines' flips is seen on the same seeds.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from nanoprint import draws, fit, measure, views  # noqa: E402
from nanoprint.macro import challenge_rows  # noqa: E402
from nanoprint.spice import Spice, SpiceError  # noqa: E402
from nanoprint.trim import TrimBench, deck, environment  # noqa: E402

CHALLENGES = 29
BITS = 200
RANGE_ENDS = [(1.62, -20.0), (1.98, 85.0)]
REFERENCE = (1.8, 27.0)


def conditions(vdd, temp):
    """The corner's own condition, then the ends of the ranges and the reference that differ from it."""
    found = [(vdd, temp)]
    for end in RANGE_ENDS + [REFERENCE]:
        if all(abs(end[0] - other[0]) > 1e-9 or abs(end[1] - other[1]) > 1e-9 for other in found):
            found.append(end)
    return found


def judge(model, transistor):
    """Largest and rms error of the first BITS adjacent differences in mV, and how many differ in sign."""
    model_differences = np.concatenate([measure.differences(row) for row in model])[:BITS]
    transistor_differences = np.concatenate([measure.differences(row) for row in transistor])[:BITS]
    if len(model_differences) != BITS or len(transistor_differences) != BITS:
        raise fit.FitError(f"{len(model_differences)} model and {len(transistor_differences)} transistor "
                           f"differences, expected {BITS} each")
    errors_mv = (model_differences - transistor_differences) * 1e3
    wrong_sign = int(np.sum(np.sign(model_differences) != np.sign(transistor_differences)))
    return float(np.max(np.abs(errors_mv))), float(np.sqrt(np.mean(errors_mv ** 2))), wrong_sign


def drift(reference, rows):
    """Rms change of the first BITS differences from the reference in mV, and the share that change sign (%)."""
    before = np.concatenate([measure.differences(row) for row in reference])[:BITS]
    after = np.concatenate([measure.differences(row) for row in rows])[:BITS]
    return (measure.drift_mv(reference, rows, BITS),
            100.0 * float(np.mean(np.sign(before) != np.sign(after))))


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    header_path, netlist = Path(environment("SIGNOFF_HEADER")), environment("SIGNOFF_NETLIST")
    judged = conditions(vdd, temp)
    sigmas = draws.sigmas_v()
    try:
        view = views.read_view(environment("SIGNOFF_CORNER"))
        nominal = view["nominal"]
        curves = [views.curves_at(view["curves"], condition) for condition in judged]

        # TRANSISTOR ARRAY AND ITS DRAWS
        array_path = folder / "agree_array.sp"
        array_path.write_text(deck("agree: the transistor array", header_path, netlist))
        transistor = {}
        with Spice(array_path, folder, "array.log") as spice:
            bench = TrimBench(spice, vdd)
            sample = None
            for condition in judged:
                bench.set_condition(*condition)
                spice.analysis("op")
                read = draws.read_array(spice, nominal)
                spice.command("destroy all")
                if sample is None:
                    sample = read
                draws.check_same(sample, read)
                transistor[condition] = []
                for challenge in range(CHALLENGES):
                    bench.set_challenge(challenge, measure_offset=False)
                    transistor[condition].append(bench.bitlines())

        # MODEL
        draws_path = folder / "draws.txt"
        draws.write_draws(draws_path, sample)
        jobs = []
        for condition, fitted_curves in zip(judged, curves):
            condition_path = folder / f"condition_{fit.condition_label(*condition)}.txt"
            fit.write_condition(condition_path, fitted_curves)
            jobs += [f"label {fit.condition_label(*condition)}", f"load {condition_path}", f"load {draws_path}"]
            jobs += ["bitlines {} {}".format(*challenge_rows(challenge)) for challenge in range(CHALLENGES)]
        lines = fit.run_model(folder, jobs)
        if len(lines) != len(judged) * (CHALLENGES + 1):
            raise fit.FitError(f"the model wrote {len(lines)} lines, expected {len(judged) * (CHALLENGES + 1)}")
        model = {}
        for index, condition in enumerate(judged):
            block = lines[index * (CHALLENGES + 1):(index + 1) * (CHALLENGES + 1)]
            if block[0] != f"label {fit.condition_label(*condition)}":
                raise fit.FitError(f"the model's output for {condition} starts with '{block[0]}'")
            model[condition] = [fit.parse_bitlines(line)[2] for line in block[1:]]
        figures = {condition: judge(model[condition], transistor[condition]) for condition in judged}
    except (SpiceError, fit.FitError, draws.DrawError, views.ViewError) as error:
        print(f"agree bench failed: {error}")
        return 1

    # RESULTS
    for (kind, role), (sigma, largest) in sorted(draws.spread(sample, sigmas).items()):
        print(f"{kind}Block {role} draws: sigma {sigma * 1e3:.2f} mV in the sample, {sigmas[kind, role] * 1e3:.2f} mV "
              f"by the kit's formula, largest {largest:.2f} sigma")
    for condition, fitted_curves in zip(judged, curves):
        label = fit.condition_label(*condition)
        largest, rms, wrong_sign = figures[condition]
        bitline_mv = np.max(np.abs(np.array(model[condition]) - np.array(transistor[condition]))) * 1e3
        print(f"nominal_bitline_{label}_v = {fitted_curves['bitline']:.4f}")
        print(f"nominal_current_{label}_ua = {fitted_curves['amps'] * 1e6:.3f}")
        print(f"curve_fit_error_{label}_mv = {fitted_curves['fit_error'] * 1e3:.3f}")
        print(f"map_fit_error_{label}_mv = {fitted_curves['map_error'] * 1e3:.3f}")
        shifts = np.array(list(fit.map_shifts(fitted_curves["maps"], sample).values()))
        print(f"largest_dvt_{label}_mv = {np.max(np.abs(shifts[:, 0])) * 1e3:.2f}")
        print(f"largest_dbeta_{label}_pct = {np.max(np.abs(np.expm1(shifts[:, 1]))) * 100:.2f}")
        print(f"largest_dr_{label}_ohm = {np.max(np.abs(shifts[:, 2])):.0f}")
        print(f"bitline_error_{label}_mv = {bitline_mv:.3f}")
        print(f"error_rms_{label}_mv = {rms:.3f}")
        print(f"wrong_sign_{label} = {wrong_sign}")
        print(f"error_{label}_mv = {largest:.3f}")
    for condition in judged:
        if condition != REFERENCE:
            label = fit.condition_label(*condition)
            for name, rows in (("", transistor), ("model_", model)):
                moved_mv, flipped_pct = drift(rows[REFERENCE], rows[condition])
                print(f"{name}drift_{label}_mv = {moved_mv:.3f}")
                print(f"{name}flip_bitlines_{label}_pct = {flipped_pct:.2f}")
    print(f"wrong_sign = {sum(figure[2] for figure in figures.values())}")
    print(f"error_mv = {max(figure[0] for figure in figures.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
