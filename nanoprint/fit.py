"""Parameters of the real-number model (model/np_model.sv) from block simulations at one corner."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from nanoprint.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "np_model_run.sv", ROOT / "model" / "np_model.sv"]
BOLTZMANN_OVER_Q = 8.617333262e-5
KINDS = ("p", "n")
COLUMNS = 8
ROWS = 16

SWEEP_STEP_V = 0.002
# The curves are fitted where the bitlines can settle: the nominal bitline plus or minus some six sigma of one
# bitline's mismatch.
FIT_WINDOW_V = 0.15
FIT_TOLERANCE_V = 1e-3
FIT_ITERATIONS = 400
# The nominal bitline current must lie around the plan's cell budget (0.3 uA at ss_cold to 8 uA at tt), or the
# block is not the designed one.
NOMINAL_CURRENT_A = (0.1e-6, 30e-6)
# Each device is read at two bitline voltages, this far either side of the nominal bitline.
BIAS_STEP_V = 0.04
FORCE_OPEN_OHMS = 1e12
FORCE_SHORT_OHMS = 1e-3
LEAKAGE_SHARE_MAX = 0.2  # of a device's own current, past which the read is refused
BETA_LOG_BOUND = 1.5
TRIM_RESOLUTION_MV = 0.05
TRIM_GUESS_STEP_MV = 0.8
TRIM_HALF_WIDTH_MV = 0.3


class FitError(RuntimeError):
    pass


# HEADERS AND DECKS

def nominal_header(text):
    """The corner's header with the kit's mismatch switched off, for the block curves; a run without samples
    has it off already."""
    text, found = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", ".param MC_MM_SWITCH=0", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if found != 1:
        raise FitError(f"the header sets MC_MM_SWITCH {found} times, expected once")
    return text


def cell_deck(header, netlist):
    """One np_cell with its bitline held by a swept source."""
    return "\n".join([
        "* fit: one np_cell, its bitline swept",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vbl bl 0 0",
        "Vpwl pwl 0 {vdd}",
        "Vnwl nwl 0 0",
        "Xcell bl pwl nwl vdd vss np_cell",
        "",
        "* The device reads take differences of currents, so the solver's tolerance sits well under them.",
        ".option reltol=1e-7 abstol=1e-15",
        ".end",
    ]) + "\n"


# BLOCK CURVES

def thermal_volts(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def log_expm1(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 30.0, x, np.log(-np.expm1(-np.minimum(x, 30.0))) + np.minimum(x, 30.0))


def block_volts(parameters, amps, temp):
    """Voltage across a conducting block: vt + 2 slope ut ln(exp(sqrt(i / is)) - 1) + r i."""
    vt, slope, specific, series = parameters
    amps = np.asarray(amps, dtype=float)
    return vt + 2.0 * slope * thermal_volts(temp) * log_expm1(np.sqrt(amps / specific)) + series * amps


def _sweep(spice, folder, name, vdd):
    path = folder / f"{name}.txt"
    spice.analysis(f"dc vbl 0 {vdd:g} {SWEEP_STEP_V:g}")
    spice.command(f"wrdata {path.name} i(vbl)")
    spice.command("destroy all")
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise FitError(f"the sweep {name} could not be read: {error}") from error
    if data.ndim != 2 or data.shape[0] < 10:
        raise FitError(f"the sweep {name} holds {data.shape} values")
    return data[:, 0], data[:, 1]


def sweep_blocks(spice, folder, vdd, temp, label):
    """Currents of the pBlock and the nBlock against the bitline voltage, leakage of both switched off taken away.

    The pBlock's current flows into the bitline and the nBlock's out of it; both are returned positive.
    """
    spice.command(f"alterparam vdd={vdd:g}")
    spice.command("reset")
    spice.command(f"option temp={temp:g}")
    spice.command(f"alter vpwl dc=0")
    spice.command("alter vnwl dc=0")
    volts, p_amps = _sweep(spice, folder, f"sweep_{label}_p", vdd)
    spice.command(f"alter vpwl dc={vdd:g}")
    spice.command(f"alter vnwl dc={vdd:g}")
    _, n_amps = _sweep(spice, folder, f"sweep_{label}_n", vdd)
    spice.command("alter vnwl dc=0")
    _, off_amps = _sweep(spice, folder, f"sweep_{label}_off", vdd)
    return volts, p_amps - off_amps, off_amps - n_amps


def crossing(volts, p_amps, n_amps):
    """Bitline voltage and current where the two blocks carry the same current, from the sweep itself."""
    excess = p_amps - n_amps
    above = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if len(above) != 1:
        raise FitError(f"the pBlock and nBlock currents cross {len(above)} times in the sweep, expected once")
    k = above[0]
    share = excess[k] / (excess[k] - excess[k + 1])
    bitline = volts[k] + share * (volts[k + 1] - volts[k])
    amps = n_amps[k] + share * (n_amps[k + 1] - n_amps[k])
    return bitline, amps


def fit_block(block_v, amps, temp, name):
    """vt, slope, is and r of one block by damped Gauss-Newton on the voltage error."""
    if np.any(amps <= 0) or len(amps) < 8:
        raise FitError(f"the {name} block carries no current in part of its fit window")
    log_amps = np.log(amps)
    ut = thermal_volts(temp)
    # the window's mean slope reads the slope factor in weak inversion and overstates it where a switch's drop counts
    slope0 = float(np.clip((block_v[-1] - block_v[0]) / (log_amps[-1] - log_amps[0]) / ut, 1.0, 3.0))
    # The window can lie in weak or in moderate inversion, so the fit starts from several specific currents, each
    # with the threshold that puts the curve through the window's middle point, and keeps the closest.
    middle = len(amps) // 2
    best = None
    for specific0 in (amps[0], amps[middle], amps[-1], 10 * amps[-1]):
        vt0 = block_v[middle] - 2 * slope0 * ut * float(log_expm1(math.sqrt(amps[middle] / specific0)))
        found = _gauss_newton(block_v, amps, temp, [vt0, slope0, math.log(specific0), 0.0])
        if found is not None and (best is None or found[1] < best[1]):
            best = found
    if best is None or best[1] > FIT_TOLERANCE_V:
        worst = "no" if best is None else f"{best[1] * 1e3:.2f} mV"
        raise FitError(f"the {name} block's curve did not fit: {worst} off in its window")
    return best


def _gauss_newton(block_v, amps, temp, start):
    """Damped Gauss-Newton from one start; the fitted parameters and the largest error, or None."""
    def residual(x):
        parameters = (x[0], x[1], math.exp(x[2]), x[3])
        return block_volts(parameters, amps, temp) - block_v

    # a start far off can send is to overflow; such a step gives no finite error and is refused
    with np.errstate(all="ignore"):
        x = np.array(start, dtype=float)
        damping = 1e-3
        error = residual(x)
        for _ in range(FIT_ITERATIONS):
            jacobian = np.empty((len(amps), 4))
            for k in range(4):
                step = 1e-6 * max(1.0, abs(x[k]))
                shifted = x.copy()
                shifted[k] += step
                jacobian[:, k] = (residual(shifted) - error) / step
            normal = jacobian.T @ jacobian
            try:
                trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ error)
            except np.linalg.LinAlgError:
                return None
            trial_error = residual(trial)
            if trial[1] > 0 and trial[3] >= 0 and np.sum(trial_error ** 2) < np.sum(error ** 2):
                converged = np.sum(error ** 2) - np.sum(trial_error ** 2) < 1e-16
                x, error, damping = trial, trial_error, damping / 3
                if converged:
                    break
                continue
            damping *= 4
            if damping > 1e8:
                break
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(error)):
        return None
    return (float(x[0]), float(x[1]), float(math.exp(x[2])), float(x[3])), float(np.max(np.abs(error)))


def fit_condition(spice, folder, vdd, temp, label):
    """Both block curves at one supply and temperature, with the nominal bitline they give."""
    volts, p_amps, n_amps = sweep_blocks(spice, folder, vdd, temp, label)
    bitline, amps = crossing(volts, p_amps, n_amps)
    low, high = NOMINAL_CURRENT_A
    if not low <= amps <= high:
        raise FitError(f"the nominal bitline current at {vdd:g} V, {temp:g} C is {amps * 1e6:.4g} uA, "
                       f"outside {low * 1e6:g} to {high * 1e6:g} uA")
    window = np.abs(volts - bitline) <= FIT_WINDOW_V
    p_fit, p_error = fit_block(vdd - volts[window][::-1], p_amps[window][::-1], temp, "pBlock")
    n_fit, n_error = fit_block(volts[window], n_amps[window], temp, "nBlock")
    return {"vdd": vdd, "temp": temp, "bitline": bitline, "amps": amps, "p": p_fit, "n": n_fit,
            "fit_error": max(p_error, n_error)}


def write_condition(path, fit):
    lines = [f"condition {fit['vdd']:.6g} {fit['temp']:.6g}"]
    for kind in KINDS:
        vt, slope, specific, series = fit[kind]
        lines.append(f"block {kind} {vt:.12g} {slope:.12g} {specific:.12g} {series:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


# DEVICE SHIFTS

def device_shift(parameters, temp, points):
    """Threshold and current-factor shift of one block from its current at two block voltages.

    The block's current scales by b = 1 + dbeta at a voltage moved by dvt, so v(i) = dvt + v_nominal(i / b). The
    difference of the two points fixes b alone; b is bisected on a log scale and dvt follows.
    """
    (va, ia), (vb, ib) = points
    if ia <= 0 or ib <= 0 or ia == ib:
        raise FitError(f"currents {ia:.4g} and {ib:.4g} A do not make two bias points")

    def gap(log_b):
        b = math.exp(log_b)
        return float(block_volts(parameters, ia / b, temp) - block_volts(parameters, ib / b, temp)) - (va - vb)

    low, high = -BETA_LOG_BOUND, BETA_LOG_BOUND
    if gap(low) * gap(high) > 0:
        raise FitError(f"the device's two points ({va:.4f} V, {ia:.4g} A) and ({vb:.4f} V, {ib:.4g} A) fit no "
                       f"current factor within a factor of {math.exp(BETA_LOG_BOUND):.2f}")
    for _ in range(60):
        middle = (low + high) / 2
        if gap(low) * gap(middle) <= 0:
            high = middle
        else:
            low = middle
    b = math.exp((low + high) / 2)
    dvt = va - float(block_volts(parameters, ia / b, temp))
    return dvt, b - 1.0


def set_rows(spice, vdd, p_row=None, n_row=None):
    """One pBlock row or one nBlock row on, every other row off."""
    for row in range(ROWS):
        spice.command(f"alter vpwl{row} dc={0 if row == p_row else vdd:g}")
        spice.command(f"alter vnwl{row} dc={vdd if row == n_row else 0:g}")


def forced_currents(spice, volts):
    """Currents into the forcing sources with every bitline held at volts."""
    for column in range(COLUMNS):
        spice.command(f"alter vforce{column} dc={volts:.9g}")
    spice.analysis("op")
    amps = [spice.value(f"i(vforce{column})") for column in range(COLUMNS)]
    spice.command("destroy all")
    return np.array(amps)


def array_shifts(spice, fit):
    """Every array device's shifts, each read from its own current at two bitline voltages.

    The deck's forcing sources sit behind open resistors while the bitlines settle; here they hold every bitline.
    The current with every row off is the leakage of the idle cells and footer, and is taken away.
    """
    vdd, temp = fit["vdd"], fit["temp"]
    bias = (fit["bitline"] - BIAS_STEP_V, fit["bitline"] + BIAS_STEP_V)
    for column in range(COLUMNS):
        spice.command(f"alter rforce{column} r={FORCE_SHORT_OHMS:g}")
    set_rows(spice, vdd)
    leakage = [forced_currents(spice, volts) for volts in bias]
    shifts = {}
    for kind in KINDS:
        for row in range(ROWS):
            set_rows(spice, vdd, p_row=row if kind == "p" else None, n_row=row if kind == "n" else None)
            amps = [forced_currents(spice, volts) - leak for volts, leak in zip(bias, leakage)]
            for column in range(COLUMNS):
                # pBlock current flows into the source, nBlock current out of it
                own = [a[column] if kind == "p" else -a[column] for a in amps]
                leak = [abs(value[column]) for value in leakage]
                if min(own) <= 0 or max(leak[i] / own[i] for i in range(2)) > LEAKAGE_SHARE_MAX:
                    raise FitError(f"the {kind}Block at column {column}, row {row} carries {own[0]:.4g} and "
                                   f"{own[1]:.4g} A beside {leak[0]:.4g} and {leak[1]:.4g} A of leakage")
                block_v = [vdd - v if kind == "p" else v for v in bias]
                shifts[kind, column, row] = device_shift(fit[kind], temp, list(zip(block_v, own)))
    for column in range(COLUMNS):
        spice.command(f"alter rforce{column} r={FORCE_OPEN_OHMS:g}")
    return shifts


def write_shifts(path, shifts):
    lines = [f"shift {kind} {column} {row} {dvt:.12g} {dbeta:.12g}"
             for (kind, column, row), (dvt, dbeta) in sorted(shifts.items())]
    Path(path).write_text("\n".join(lines) + "\n")


# TRIM TABLE

def trim_table(bench, resolution_mv=TRIM_RESOLUTION_MV):
    """Flip points of np_core at every code, in mV, on the three-column deck under challenge 0.

    Each one is bisected from the point its neighbours predict, so a code costs a few reads.
    """
    bench.set_challenge(0)
    bench.set_code(0, 0)
    table = {(0, 0): bench.flip_point(0.0, 1.0, resolution_mv)}
    for sign in (1, 0):
        step_mv = TRIM_GUESS_STEP_MV if sign else -TRIM_GUESS_STEP_MV
        previous = table[0, 0]
        for magnitude in range(1, 16):
            bench.set_code(sign, magnitude)
            point = bench.flip_point(previous + step_mv, TRIM_HALF_WIDTH_MV, resolution_mv)
            step_mv, previous = point - previous, point
            table[sign, magnitude] = point
    return table


def write_comparator(path, table, offset_mv):
    """The comparator's lines: an offset and the table's shifts of the flip point from code 0."""
    lines = [f"offset {offset_mv:.6f}"]
    for sign, side in ((1, "p"), (0, "n")):
        for magnitude in range(16):
            shift = 0.0 if magnitude == 0 else table[sign, magnitude] - table[0, 0]
            lines.append(f"trim {side} {magnitude} {shift:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUNS

def compile_model(folder):
    image = Path(folder) / "np_model_run.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "np_model_run", "-o", str(image),
                             *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"the model did not compile: {result.stdout}{result.stderr}")
    return image


def run_model(folder, jobs, name="model"):
    """Runs the job lines through np_model and returns the output lines, checked for completeness."""
    folder = Path(folder)
    image = compile_model(folder)
    jobs_path, out_path = folder / f"{name}_jobs.txt", folder / f"{name}_out.txt"
    jobs_path.write_text("\n".join(jobs) + "\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+jobs={jobs_path}", f"+out={out_path}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "ERROR" in result.stdout:
        raise FitError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    lines = out_path.read_text().splitlines() if out_path.exists() else []
    if not lines or lines[-1] != "end":
        raise FitError(f"the model run left {out_path} unfinished")
    return lines[:-1]


def parse_bitlines(line):
    """(p-row, n-row, eight bitlines in V, seven bits or None) of one output line."""
    fields = line.split()
    if len(fields) not in (11, 13) or fields[0] != "bitlines" or (len(fields) == 13 and fields[11] != "bits"):
        raise FitError(f"unreadable model line '{line}'")
    bits = None
    if len(fields) == 13:
        if not re.fullmatch(r"[01]{7}", fields[12]):
            raise FitError(f"unreadable bits in '{line}'")
        bits = [int(bit) for bit in fields[12]]
    return int(fields[1]), int(fields[2]), [float(value) for value in fields[3:11]], bits
