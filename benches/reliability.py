#!/usr/bin/env python3
"""Reliability bench (model): bit error rates with noise over 64 instances, and full-scale searches over 10,000.

The block curves, draw maps and trim table are the corner's committed model view, as the statistics bench takes
them, and each
instance draws its array and comparator the same way from its own seed. Each bit's margin is its difference
minus the flip point of the code its instance calibrates to. A read at a condition errs where noise of the .noise
figure of np_core at that condition carries it across the flip point, against the bit's noiseless value at
1.8 V and 27 C. The noise is an estimate, since ngspice's devices are silent in transient.

Screened reads keep a bit where its read with the code moved M steps toward the other sign agrees with its
noiseless value at 1.8 V and 27 C and did not clip, as a die enrols; the error rates of the kept bits follow.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from nanoprint import draws, fit, margin, measure, sizing, views  # noqa: E402
from nanoprint.spice import Spice, SpiceError  # noqa: E402
from nanoprint.trim import TrimBench, deck, environment, latch_prefix  # noqa: E402

INSTANCES = 64
FIRST_SEED = 1
SEARCH_INSTANCES = 10000
SEARCH_FIRST_SEED = 100001
REFERENCE = (1.8, 27.0)
CONDITIONS = [(1.62, -20.0), (1.62, 85.0), (1.98, -20.0), (1.98, 85.0)]
MAJORITY = 5


def noise_by_condition(folder, header_path, netlist, vdd):
    """Input noise of np_core at its trimmed flip point, at the reference and each condition, in mV."""
    core_path = folder / "noise_core.sp"
    core_path.write_text(deck("reliability: np_core on three columns, noise at the trimmed flip point",
                              header_path, netlist, whole_array=False))
    noise = {}
    with Spice(core_path, folder, "noise_core.log") as spice:
        bench = TrimBench(spice, vdd, bitline_count=3, latch=latch_prefix(netlist))
        for condition in [REFERENCE] + CONDITIONS:
            bench.set_condition(*condition)
            noise[condition] = bench.trimmed_read()[2]
    return noise


def flip_mv(table, offset_mv, code_line):
    """The model's flip point at the code of a 'code SIGN MAGNITUDE' line, as np_model takes it."""
    fields = code_line.split()
    if len(fields) != 3 or fields[0] != "code":
        raise fit.FitError(f"unreadable code line '{code_line}'")
    sign, magnitude = int(fields[1]), int(fields[2])
    return offset_mv + views.trim_point(table, sign, magnitude) - table[0, 0], magnitude


def moved_mv(table, offset_mv, code_line, direction):
    """Flip point of a margin read from the calibrated code of a 'code SIGN MAGNITUDE' line, and its clip."""
    fields = code_line.split()
    sign, magnitude, clipped = margin.moved(int(fields[1]), int(fields[2]), direction)
    return offset_mv + views.trim_point(table, sign, magnitude) - table[0, 0], clipped


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    header_path, netlist = Path(environment("SIGNOFF_HEADER")), environment("SIGNOFF_NETLIST")
    conditions = [REFERENCE] + CONDITIONS
    every = [(p_row, n_row) for p_row in range(fit.ROWS) for n_row in range(fit.ROWS)]
    try:
        sigmas = draws.sigmas_v()
        condition_paths = {}
        view = views.read_view(corner)
        views.check_netlist(view, netlist)
        table = view["trim"]
        for condition in conditions:
            condition_paths[condition] = folder / f"condition_{fit.condition_label(*condition)}.txt"
            fit.write_condition(condition_paths[condition], views.curves_at(view["curves"], condition))
        noise = noise_by_condition(folder, header_path, netlist, vdd)
        spreads = draws.comparator_spreads(sizing.sizes()[0], corner, view["weights"])

        # INSTANCES
        offsets, jobs = [], []
        for instance in range(INSTANCES):
            generator = np.random.default_rng(FIRST_SEED + instance)
            draw_path = folder / f"instance{instance}_draws.txt"
            draws.write_draws(draw_path, draws.draw_array(generator, sigmas))
            offsets.append(draws.comparator_offset_mv(generator, spreads))
            comparator_path = folder / f"instance{instance}_comparator.txt"
            fit.write_comparator(comparator_path, table, offsets[-1])
            jobs += [f"label {instance}", f"load {draw_path}", f"load {comparator_path}"]
            for condition in conditions:
                jobs += [f"load {condition_paths[condition]}", "calibrate"]
                jobs += ["bitlines {} {}".format(*rows) for rows in every]

        # SEARCHES ALONE
        # calibration compares equal inputs, so a comparator file is all that a search needs
        search_folder = folder / "searches"
        search_folder.mkdir(exist_ok=True)
        search_offsets = []
        for instance in range(SEARCH_INSTANCES):
            search_offsets.append(draws.comparator_offset_mv(np.random.default_rng(SEARCH_FIRST_SEED + instance),
                                                             spreads))
            path = search_folder / f"comparator{instance}.txt"
            fit.write_comparator(path, table, search_offsets[-1])
            jobs += [f"load {path}", "calibrate"]
        lines = fit.run_model(folder, jobs)
    except (SpiceError, views.ViewError, fit.FitError, draws.DrawError, ValueError) as error:
        print(f"reliability bench failed: {error}")
        return 1

    # MARGINS
    per_instance = 1 + len(conditions) * (1 + len(every))
    if len(lines) != INSTANCES * per_instance + SEARCH_INSTANCES:
        print(f"reliability bench failed: the model wrote {len(lines)} lines, "
              f"expected {INSTANCES * per_instance + SEARCH_INSTANCES}")
        return 1
    margins = {condition: [] for condition in conditions}
    kept = []
    try:
        for instance in range(INSTANCES):
            block = lines[instance * per_instance:(instance + 1) * per_instance]
            if block[0] != f"label {instance}":
                raise fit.FitError(f"instance {instance} starts with '{block[0]}'")
            start = 1
            for condition in conditions:
                point_mv, _ = flip_mv(table, offsets[instance], block[start])
                reads = [fit.parse_bitlines(line) for line in block[start + 1:start + 1 + len(every)]]
                differences_mv = [value * 1e3 for _, _, bitlines, _ in reads for value in measure.differences(bitlines)]
                margins[condition] += [value - point_mv for value in differences_mv]
                if condition == REFERENCE:
                    (up_mv, up_clipped), (down_mv, down_clipped) = (
                        moved_mv(table, offsets[instance], block[start], direction) for direction in (1, -1))
                    plain = [int(value > point_mv) for value in differences_mv]
                    kept += margin.kept(plain, [int(value > up_mv) for value in differences_mv],
                                        [int(value > down_mv) for value in differences_mv], up_clipped, down_clipped)
                start += 1 + len(every)
        magnitudes = [flip_mv(table, offset, line)[1]
                      for offset, line in zip(search_offsets, lines[INSTANCES * per_instance:])]
        full_scale = sum(magnitude == 15 for magnitude in magnitudes)
        margin_clips = sum(magnitude + margin.MARGIN_STEPS > 15 for magnitude in magnitudes)
        errors = {condition: [measure.read_error_rate(margins[REFERENCE], margins[condition], noise[condition],
                                                      reads) for reads in (1, MAJORITY)]
                  for condition in conditions}
        chosen = [index for index, keep in enumerate(kept) if keep]
        screened = {condition: [measure.read_error_rate([margins[REFERENCE][k] for k in chosen],
                                                        [margins[condition][k] for k in chosen], noise[condition],
                                                        reads) for reads in (1, MAJORITY)]
                    for condition in conditions}
    except (fit.FitError, ValueError) as error:
        print(f"reliability bench failed: {error}")
        return 1

    # RESULTS
    print(f"bits = {len(margins[REFERENCE])}")
    for condition in conditions:
        label = fit.condition_label(*condition)
        print(f"noise_{label}_mv = {noise[condition]:.3f}")
        print(f"ber_{label} = {errors[condition][0]:.3e}")
        print(f"ber_majority_{label} = {errors[condition][1]:.3e}")
        print(f"screened_ber_{label} = {screened[condition][0]:.3e}")
        print(f"screened_ber_majority_{label} = {screened[condition][1]:.3e}")
    print(f"margin_steps = {margin.MARGIN_STEPS}")
    print(f"kept_pct = {100.0 * len(chosen) / len(kept):.2f}")
    print(f"screened_ber_worst = {max(error[0] for error in screened.values()):.3e}")
    print(f"screened_ber_majority_worst = {max(error[1] for error in screened.values()):.3e}")
    print(f"ber_worst = {max(error[0] for error in errors.values()):.3e}")
    print(f"ber_majority_worst = {max(error[1] for error in errors.values()):.3e}")
    print(f"comparator_sigma_mv = {np.std(search_offsets):.3f}")
    print(f"full_scale_searches = {full_scale}")
    print(f"full_scale_pct = {100.0 * full_scale / SEARCH_INSTANCES:.3f}")
    print(f"margin_clip_pct = {100.0 * margin_clips / SEARCH_INSTANCES:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
