#!/usr/bin/env python3
"""Stable-response bench: 200 column-pair bits of one sample at this condition against the same die at typical.

The reference is the same mismatch sample (same seed) at tt, 1.8 V and 27 C, simulated here with the kit's typical
models. The array's settled bitlines come from one deck and the comparator's trimmed offset from a second, smaller
one. Each deck keeps its own mismatch draws while the supply and temperature move, which gives the same process
at 1.8 V and 27 C as a second reference.

Beside the noiseless figures, the core's input noise from .noise at each end gives an estimate of how often a read
at this condition differs from the reference read, from each bit's distance to its flip point.

The model runs the same sample: the array's draws and the core's, read from the decks, through the committed model
view of this corner at the condition and at 1.8 V and 27 C, and through the typical view for the typical
reference. Its comparator is the view's systematic offset and trim table with the core's draws weighted by the
view's weights; a view's weights and trim table are those of its corner's own condition.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nanoprint import draws, fit, margin, measure, views  # noqa: E402
from nanoprint.macro import challenge_rows  # noqa: E402
from nanoprint.spice import Spice, SpiceError  # noqa: E402
from nanoprint.trim import TrimBench, deck, environment, latch_prefix, typical_header  # noqa: E402

CHALLENGES = 29
BITS = 200
REFERENCE = (1.8, 27.0)
# same-size nBlock diodes of column 0; their delvto differences are the mismatch draw alone
SIGNATURE = [f"@m.xarr.xcol0.xcell{row}.xndio.msky130_fd_pr__nfet_01v8[delvto]" for row in range(4)]
SIGNATURE_TOLERANCE_V = 1e-9
# A margin read's flip point lies about M steps from the trimmed one; a first stride of 1 mV brackets the steps'
# spread over the corners.
ENROL_GUESS_STEP_MV = 0.8
ENROL_HALF_WIDTH_MV = 1.0


def responses(bench):
    bits = []
    for challenge in range(CHALLENGES):
        bench.set_challenge(challenge, measure_offset=False)
        bits.append(bench.bitlines())
    return bits


def signature(spice):
    values = [spice.value(name) for name in SIGNATURE]
    return [value - values[0] for value in values[1:]]


def margins_mv(rows, flip_mv):
    return [value * 1e3 - flip_mv for row in rows for value in measure.differences(row)][:BITS]


def flat_bits(rows, flip_mv=None):
    # a read gives 1 where the difference exceeds the flip point, so the offset added is its negative
    offset = 0.0 if flip_mv is None else -flip_mv * 1e-3
    return [bit for row in rows for bit in measure.bits(row, offset)][:BITS]


def enrol(bench, flip_mv):
    """Flip points of the margin reads at the trimmed code, up and down, and whether each clipped.

    Each moved code is set and read as np_ctrl reads it: the first evaluation after the move is discarded.
    """
    code = bench.code
    points = {}
    for direction in (1, -1):
        sign, magnitude, clipped = margin.moved(*code, direction)
        bench.set_code(sign, magnitude)
        guess = flip_mv + (margin.signed(sign, magnitude) - margin.signed(*code)) * ENROL_GUESS_STEP_MV
        points[direction] = (bench.flip_point(guess, ENROL_HALF_WIDTH_MV), clipped)
    bench.set_code(*code)
    return points


def kept_bits(rows, flip_mv, points):
    """Plain bits of an enrolment and which of them a die keeps."""
    plain = flat_bits(rows, flip_mv)
    (up_mv, up_clipped), (down_mv, down_clipped) = points[1], points[-1]
    return plain, margin.kept(plain, flat_bits(rows, up_mv), flat_bits(rows, down_mv), up_clipped, down_clipped)


def core_model_offset_mv(spice, netlist, view):
    """The model's raw offset of the sample's core: the view's systematic offset and its weights on the draws."""
    spice.analysis("op")
    offset_mv = views.core_offset_mv(view, spice, *draws.core_devices(Path(netlist).read_text()))[0]
    spice.command("destroy all")
    return offset_mv


def model_reads(folder, sample, runs):
    """np_model's bitlines and bits of the stable challenges for each (name, view, condition, offset) of runs."""
    draws_path = folder / "model_draws.txt"
    draws.write_draws(draws_path, sample)
    jobs = []
    for name, view, condition, offset_mv in runs:
        condition_path = folder / f"model_{name}_condition.txt"
        fit.write_condition(condition_path, views.curves_at(view["curves"], condition))
        comparator_path = folder / f"model_{name}_comparator.txt"
        fit.write_comparator(comparator_path, view["trim"], offset_mv)
        jobs += [f"label {name}", f"load {draws_path}", f"load {condition_path}", f"load {comparator_path}",
                 "calibrate"]
        jobs += ["response {} {}".format(*challenge_rows(challenge)) for challenge in range(CHALLENGES)]
    lines = fit.run_model(folder, jobs)
    if len(lines) != len(runs) * (CHALLENGES + 2):
        raise fit.FitError(f"the model wrote {len(lines)} lines, expected {len(runs) * (CHALLENGES + 2)}")
    reads = {}
    for index, (name, _, _, _) in enumerate(runs):
        block = lines[index * (CHALLENGES + 2):(index + 1) * (CHALLENGES + 2)]
        if block[0] != f"label {name}" or not block[1].startswith("code "):
            raise fit.FitError(f"the model's output for {name} starts with '{block[0]}', '{block[1]}'")
        parsed = [fit.parse_bitlines(line) for line in block[2:]]
        reads[name] = ([bitlines for _, _, bitlines, _ in parsed],
                       [bit for _, _, _, bits in parsed for bit in bits][:BITS])
    return reads


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    header_path, netlist = Path(environment("SIGNOFF_HEADER")), environment("SIGNOFF_NETLIST")
    typical_path = folder / "typical.spice"
    try:
        typical_path.write_text(typical_header(header_path.read_text()))
    except ValueError as error:
        print(f"stable bench failed: {error}")
        return 1

    decks = {}
    for name, header in (("", header_path), ("typical_", typical_path)):
        decks[name + "array"] = folder / f"stable_{name}array.sp"
        decks[name + "array"].write_text(deck("stable: settled bitlines of the transistor array", header, netlist))
        decks[name + "core"] = folder / f"stable_{name}core.sp"
        decks[name + "core"].write_text(deck("stable: trim search of np_core on three columns", header, netlist,
                                             whole_array=False))

    try:
        view = views.read_view(environment("SIGNOFF_CORNER"))
        typical_view = views.read_view("tt")

        # ARRAY
        with Spice(decks["array"], folder, "array.log") as spice:
            array = TrimBench(spice, vdd)
            bitlines = responses(array)
            spice.analysis("op")
            sample = draws.read_array(spice, view["nominal"])
            spice.command("destroy all")
            own_draws = signature(spice)
            array.set_condition(*REFERENCE)
            same_bitlines = responses(array)
        with Spice(decks["typical_array"], folder, "typical_array.log") as spice:
            typical_bitlines = responses(TrimBench(spice, REFERENCE[0]))
            typical_draws = signature(spice)

        # CORE
        latch = latch_prefix(netlist)
        with Spice(decks["core"], folder, "core.log") as spice:
            core = TrimBench(spice, vdd, bitline_count=3, latch=latch)
            model_offset_mv = core_model_offset_mv(spice, netlist, view)
            flip_mv, code, noise_mv = core.trimmed_read()
            core.set_condition(*REFERENCE)
            same_flip_mv, same_code, same_noise_mv = core.trimmed_read()
            same_points = enrol(core, same_flip_mv)
        with Spice(decks["typical_core"], folder, "typical_core.log") as spice:
            typical_core = TrimBench(spice, REFERENCE[0], bitline_count=3, latch=latch)
            typical_model_offset_mv = core_model_offset_mv(spice, netlist, typical_view)
            typical_flip_mv, typical_code, typical_noise_mv = typical_core.trimmed_read()
            typical_points = enrol(typical_core, typical_flip_mv)

        # MODEL
        model = model_reads(folder, sample, [("condition", view, (vdd, temp), model_offset_mv),
                                             ("same_process", view, REFERENCE, model_offset_mv),
                                             ("typical", typical_view, REFERENCE, typical_model_offset_mv)])
    except (SpiceError, views.ViewError, draws.DrawError, fit.FitError) as error:
        print(f"stable bench failed: {error}")
        return 1

    # The typical run is the same die only if the seed drew the same mismatch under both model sets.
    if any(abs(a - b) > SIGNATURE_TOLERANCE_V for a, b in zip(own_draws, typical_draws)):
        print(f"stable bench failed: the typical models drew other mismatch, delvto differences "
              f"{own_draws} V against {typical_draws} V")
        return 1

    # BITS
    bits = flat_bits(bitlines, flip_mv)
    typical = flat_bits(typical_bitlines, typical_flip_mv)
    same = flat_bits(same_bitlines, same_flip_mv)
    smallest = min(abs(value) for row in typical_bitlines for value in measure.differences(row))

    print(f"trim_code = {code}")
    print(f"typical_trim_code = {typical_code}")
    print(f"same_process_trim_code = {same_code}")
    print(f"residual_mv = {flip_mv:.3f}")
    print(f"typical_residual_mv = {typical_flip_mv:.3f}")
    print(f"same_process_residual_mv = {same_flip_mv:.3f}")
    print(f"smallest_difference_mv = {smallest * 1e3:.3f}")
    print(f"ones_pct = {measure.uniformity_pct(typical):.1f}")
    print(f"drift_mv = {measure.drift_mv(same_bitlines, bitlines, BITS):.3f}")
    print(f"drift_typical_mv = {measure.drift_mv(typical_bitlines, bitlines, BITS):.3f}")
    print(f"flip_bitlines_pct = {measure.flip_rate_pct(flat_bits(same_bitlines), flat_bits(bitlines)):.2f}")
    print(f"flip_same_process_pct = {measure.flip_rate_pct(same, bits):.2f}")
    print(f"flip_pct = {measure.flip_rate_pct(typical, bits):.2f}")

    # SCREENED READS
    # A die enrols at its own process, 1.8 V and 27 C, and later reads its kept bits plain.
    margins = margins_mv(bitlines, flip_mv)
    print(f"margin_steps = {margin.MARGIN_STEPS}")
    for name, rows, enrolled_mv, points, enrolled_noise_mv in (
            ("", same_bitlines, same_flip_mv, same_points, same_noise_mv),
            ("typical_", typical_bitlines, typical_flip_mv, typical_points, typical_noise_mv)):
        plain, kept = kept_bits(rows, enrolled_mv, points)
        flips = sum(1 for keep, enrolled, bit in zip(kept, plain, bits) if keep and enrolled != bit)
        enrolled_margins = margins_mv(rows, enrolled_mv)
        print(f"{name}margin_up_mv = {points[1][0] - enrolled_mv:.3f}")
        print(f"{name}margin_down_mv = {enrolled_mv - points[-1][0]:.3f}")
        print(f"{name}clipped_reads = {int(points[1][1]) + int(points[-1][1])}")
        print(f"{name}kept_pct = {100.0 * sum(kept) / len(kept):.1f}")
        print(f"{name}kept_flips = {flips}")
        chosen = [index for index, keep in enumerate(kept) if keep]
        if chosen:
            noisy = measure.noisy_flip_pct([enrolled_margins[k] for k in chosen], enrolled_noise_mv,
                                           [margins[k] for k in chosen], noise_mv)
            print(f"{name}kept_noisy_flip_pct = {noisy:.4f}")

    # MODEL ON THE SAME SAMPLE
    model_bitlines, model_bits = model["condition"]
    same_model_bitlines, same_model_bits = model["same_process"]
    print(f"model_offset_mv = {model_offset_mv:.3f}")
    print(f"model_drift_mv = {measure.drift_mv(same_model_bitlines, model_bitlines, BITS):.3f}")
    print(f"model_flip_bitlines_pct = "
          f"{measure.flip_rate_pct(flat_bits(same_model_bitlines), flat_bits(model_bitlines)):.2f}")
    print(f"model_flip_same_process_pct = {measure.flip_rate_pct(same_model_bits, model_bits):.2f}")
    print(f"model_flip_pct = {measure.flip_rate_pct(model['typical'][1], model_bits):.2f}")

    # NOISE ESTIMATE
    same_margins = margins_mv(same_bitlines, same_flip_mv)
    typical_margins = margins_mv(typical_bitlines, typical_flip_mv)
    print(f"noise_mv = {noise_mv:.3f}")
    print(f"same_process_noise_mv = {same_noise_mv:.3f}")
    print(f"typical_noise_mv = {typical_noise_mv:.3f}")
    print(f"noisy_flip_same_process_pct = "
          f"{measure.noisy_flip_pct(same_margins, same_noise_mv, margins, noise_mv):.2f}")
    print(f"noisy_flip_pct = {measure.noisy_flip_pct(typical_margins, typical_noise_mv, margins, noise_mv):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
