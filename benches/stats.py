#!/usr/bin/env python3
"""Statistics bench: uniformity and uniqueness of 64 np_model instances over every challenge.

The block curves, draw maps and trim table are the corner's committed model view (tables/model): one np_cell swept
with the mismatch off, at 1.8 V and 27 C and at the stable bench's four conditions of supply and temperature, and
np_core on three columns at every trim code. Each
instance draws the threshold of every diode and switch with a fixed seed from the kit's mismatch formula, and the
model maps the same draws at every condition. Each also draws every front-end and latch device from the kit's
formula, weighted by its measured move of the flip point at the bench's corner, so its trimmed code and residual
are its own. The bench refuses a view made from another np_cell or np_core than the netlist it is given.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from nanoprint import draws, fit, measure, sizing, views  # noqa: E402
from nanoprint.macro import challenge_rows  # noqa: E402
from nanoprint.trim import environment  # noqa: E402

INSTANCES = 64
FIRST_SEED = 1
REFERENCE = (1.8, 27.0)
CONDITIONS = [(1.62, -20.0), (1.62, 85.0), (1.98, -20.0), (1.98, 85.0)]
STABLE_CHALLENGES = 29
STABLE_BITS = 200
SMALL_DIFFERENCE_V = 0.005


def write_instance(folder, instance, sigmas, table, spreads):
    """Draw and comparator files of one instance, drawn from its own seed."""
    generator = np.random.default_rng(FIRST_SEED + instance)
    draw_path = folder / f"instance{instance}_draws.txt"
    draws.write_draws(draw_path, draws.draw_array(generator, sigmas))
    comparator_path = folder / f"instance{instance}_comparator.txt"
    fit.write_comparator(comparator_path, table, draws.comparator_offset_mv(generator, spreads))
    return draw_path, comparator_path


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        sigmas = draws.sigmas_v()
        condition_paths = {}
        view = views.read_view(environment("SIGNOFF_CORNER"))
        views.check_netlist(view, environment("SIGNOFF_NETLIST"))
        table = view["trim"]
        fits = [views.curves_at(view["curves"], condition) for condition in [REFERENCE] + CONDITIONS]
        for condition, curves in zip([REFERENCE] + CONDITIONS, fits):
            condition_paths[condition] = folder / f"condition_{fit.condition_label(*condition)}.txt"
            fit.write_condition(condition_paths[condition], curves)
        spreads = draws.comparator_spreads(sizing.sizes()[0], environment("SIGNOFF_CORNER"), view["weights"])

        # INSTANCES
        every = [(p_row, n_row) for p_row in range(fit.ROWS) for n_row in range(fit.ROWS)]
        stable = [challenge_rows(challenge) for challenge in range(STABLE_CHALLENGES)]
        jobs = []
        for instance in range(INSTANCES):
            draw_path, comparator_path = write_instance(folder, instance, sigmas, table, spreads)
            jobs += [f"label {instance}", f"load {condition_paths[REFERENCE]}", f"load {draw_path}",
                     f"load {comparator_path}", "calibrate"]
            jobs += ["response {} {}".format(*rows) for rows in every]
            for condition in CONDITIONS:
                jobs += [f"load {condition_paths[condition]}", "calibrate"]
                jobs += ["response {} {}".format(*rows) for rows in stable]
        lines = fit.run_model(folder, jobs)
    except (views.ViewError, fit.FitError, draws.DrawError, ValueError) as error:
        print(f"stats bench failed: {error}")
        return 1

    # RESPONSES
    per_instance = len(every) + len(CONDITIONS) * len(stable) + 1 + 1 + len(CONDITIONS)
    if len(lines) != INSTANCES * per_instance:
        print(f"stats bench failed: the model wrote {len(lines)} lines, expected {INSTANCES * per_instance}")
        return 1
    responses, differences, codes = [], [], []
    flips = {condition: [] for condition in CONDITIONS}
    try:
        for instance in range(INSTANCES):
            block = lines[instance * per_instance:(instance + 1) * per_instance]
            if block[0] != f"label {instance}" or not block[1].startswith("code "):
                raise fit.FitError(f"instance {instance} starts with '{block[0]}', '{block[1]}'")
            codes.append(block[1])
            reads = [fit.parse_bitlines(line) for line in block[2:2 + len(every)]]
            responses.append([bit for _, _, _, bits in reads for bit in bits])
            differences += [value for _, _, bitlines, _ in reads for value in measure.differences(bitlines)]
            by_rows = {(p_row, n_row): bits for p_row, n_row, _, bits in reads}
            reference = [bit for rows in stable for bit in by_rows[rows]][:STABLE_BITS]
            start = 2 + len(every)
            for condition in CONDITIONS:
                chunk = block[start + 1:start + 1 + len(stable)]
                bits = [bit for line in chunk for bit in fit.parse_bitlines(line)[3]][:STABLE_BITS]
                flips[condition].append(measure.flip_rate_pct(reference, bits))
                start += 1 + len(stable)
    except (fit.FitError, ValueError) as error:
        print(f"stats bench failed: {error}")
        return 1

    # RESULTS
    differences_mv = np.abs(np.array(differences)) * 1e3
    np.savetxt(folder / "differences_mv.txt", np.array(differences) * 1e3, fmt="%.4f",
               header="adjacent bitline differences of every instance and challenge, mV (model)")
    uniformity = [measure.uniformity_pct(response) for response in responses]
    for kind in fit.KINDS:
        for role in draws.ROLES:
            print(f"{role}_sigma_{kind}_mv = {sigmas[kind, role] * 1e3:.2f}")
    print(f"map_fit_error_mv = {max(curves['map_error'] for curves in fits) * 1e3:.3f}")
    print(f"difference_sigma_mv = {np.std(np.array(differences)) * 1e3:.2f}")
    print(f"under_5mv_pct = {100.0 * np.mean(differences_mv < SMALL_DIFFERENCE_V * 1e3):.2f}")
    print(f"trim_step_mv = {(table[1, 15] - table[0, 15]) / 30:.4f}")
    print(f"comparator_sigma_mv = {np.sqrt(sum(2 * (weight * sigma) ** 2 for weight, sigma in spreads)):.3f}")
    print(f"saturated_codes = {sum(code.endswith(' 15') for code in codes)}")
    for condition in CONDITIONS:
        values = flips[condition]
        print(f"flip_{fit.condition_label(*condition)}_pct = {np.mean(values):.2f}")
        print(f"flip_{fit.condition_label(*condition)}_worst_pct = {np.max(values):.2f}")
    print(f"uniformity_worst_pct = {max(uniformity, key=lambda value: abs(value - 50.0)):.2f}")
    print(f"uniformity_pct = {np.mean(uniformity):.2f}")
    print(f"uniqueness_pct = {measure.uniqueness_pct(responses):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
