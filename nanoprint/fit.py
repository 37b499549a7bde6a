"""Parameters of the real-number model (model/np_model.sv) from block simulations at one corner."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from nanoprint import draws, sizing
from nanoprint.spice import Spice, SpiceError
from nanoprint.trim import TrimBench, deck, latch_prefix

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "np_model_run.sv", ROOT / "model" / "np_model.sv"]
BOLTZMANN_OVER_Q = 8.617333262e-5
KINDS = ("p", "n")
COLUMNS = 8
ROWS = 16

SWEEP_STEP_V = 0.002
# The sweeps stop short of the supply: with the pBlock's switch off and the draws moved, the operating point failed
# to converge above 1.47 V at ss_cold and at 1.61 V at tt, both at 1.62 V and -20 C. The blocks' curves are fitted
# within 0.15 V of the bitline, at most 0.97 V, and the maps up to twice the nominal current.
SWEEP_TOP_MARGIN_V = 0.25
# The curves are fitted where the bitlines can settle: the nominal bitline plus or minus some six sigma of one
# bitline's mismatch. How well they fit is printed and left to the agreement row to judge.
FIT_WINDOW_V = 0.15
FIT_POINTS_MIN = 8
FIT_ITERATIONS = 400
# the model's bisection range, which the nominal bitline current must lie in
MODEL_CURRENT_A = (1e-21, 1e-3)
# The draw map is fitted on a grid of diode and switch draws, in sigmas of the kit's formula, wide enough for the
# largest draws of 64 instances. Its shifts are fitted to the blocks' voltages between half and twice the nominal
# current, where the bitlines of mismatched blocks settle.
MAP_GRID_SIGMAS = (-4, -2, 0, 2, 4)
MAP_CURRENT_SPAN = (0.5, 2.0)
MAP_POINTS = 25
MAP_ITERATIONS = 40
# Where a block runs in strong inversion its threshold, current-factor and series shifts move its voltage almost
# alike over the map's span of currents, and an unweighted fit at ff_hot, 1.98 V, -20 C traded them into
# coefficients of thousands that threw the model's bisection out of its bracket. Each step of the fit therefore
# weighs every coefficient by this share of its column's norm, pulling it toward zero.
MAP_RIDGE = 1e-3
MAP_SHIFTS = ("vt", "beta", "series")
TRIM_RESOLUTION_MV = 0.05
TRIM_GUESS_STEP_MV = 0.8
# Each code is guessed one step, as large as the last, past its neighbour; a first stride of four times the
# resolution brackets it and two bisections end on the resolution.
TRIM_HALF_WIDTH_MV = 0.2
# The offset weights of the drawn core: each side +1 device moved 5 mV either way, the loads 1 %, so a flip point
# read to 0.005 mV gives a transistor weight to 0.0005; the first stride of 0.04 mV brackets a guess's error.
OFFSET_MOVE_V = 0.005
LOAD_MOVE = 0.01
WEIGHT_RESOLUTION_MV = 0.005
WEIGHT_HALF_WIDTH_MV = 0.04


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
        "* The maps take differences of block voltages at equal currents, so the solver's tolerance sits well under",
        "* them. At an abstol of 1e-22 A the sweep with the nBlock's switch off failed to converge at ss, 1.8 V, 27 C,",
        "* where its floating source node carries femtoamperes.",
        ".option reltol=1e-7 abstol=1e-18",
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
    spice.analysis(f"dc vbl 0 {vdd - SWEEP_TOP_MARGIN_V:g} {SWEEP_STEP_V:g}")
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


def sweep_moved(spice, folder, vdd, temp, alters):
    """Currents of the pBlock and the nBlock against the bitline voltage, after the alter lines given.

    The lines follow the reset, which drops earlier ones. No leakage sweep: a map takes differences of these
    sweeps, and with both switches off the floating block nodes failed to converge near the rails at ss_cold.
    """
    spice.command(f"alterparam vdd={vdd:g}")
    spice.command("reset")
    spice.command(f"option temp={temp:g}")
    for line in alters:
        spice.command(line)
    spice.command("alter vpwl dc=0")
    spice.command("alter vnwl dc=0")
    volts, p_amps = _sweep(spice, folder, "map_p", vdd)
    spice.command(f"alter vpwl dc={vdd:g}")
    spice.command(f"alter vnwl dc={vdd:g}")
    _, n_amps = _sweep(spice, folder, "map_n", vdd)
    return volts, p_amps, -n_amps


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
    if len(amps) < FIT_POINTS_MIN:
        raise FitError(f"the {name} block carries current in the model's range at {len(amps)} points of its fit "
                       f"window, fewer than {FIT_POINTS_MIN}")
    log_amps = np.log(amps)
    ut = thermal_volts(temp)
    # The window's mean slope reads the slope factor in weak inversion and overstates it where a switch's drop
    # counts, and the window can lie in weak or in moderate inversion. So the fit starts from that slope and from
    # one held between 1 and 3, each with several specific currents and the threshold that puts the curve through
    # the window's middle point, and keeps the closest.
    mean_slope = float((block_v[-1] - block_v[0]) / (log_amps[-1] - log_amps[0]) / ut)
    middle = len(amps) // 2
    best = None
    for slope0 in sorted({float(np.clip(mean_slope, 1.0, 3.0)), mean_slope}):
        for specific0 in (amps[0], amps[middle], amps[-1], 10 * amps[-1]):
            vt0 = block_v[middle] - 2 * slope0 * ut * float(log_expm1(math.sqrt(amps[middle] / specific0)))
            found = _gauss_newton(block_v, amps, temp, [vt0, slope0, math.log(specific0), 0.0])
            if found is not None and (best is None or found[1] < best[1]):
                best = found
    if best is None:
        raise FitError(f"the {name} block's curve fit did not converge from any start")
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
            # least squares rather than a solve: a parameter the window does not move leaves the matrix singular
            step = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal)), jacobian.T @ error, rcond=None)[0]
            trial = x - step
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
    low, high = MODEL_CURRENT_A
    if not low <= amps <= high:
        raise FitError(f"the nominal bitline current at {vdd:g} V, {temp:g} C is {amps * 1e6:.4g} uA, "
                       f"outside {low * 1e6:g} to {high * 1e6:g} uA")
    window = np.abs(volts - bitline) <= FIT_WINDOW_V
    p_used = window & (p_amps >= low) & (p_amps <= high)
    n_used = window & (n_amps >= low) & (n_amps <= high)
    p_fit, p_error = fit_block(vdd - volts[p_used][::-1], p_amps[p_used][::-1], temp, "pBlock")
    n_fit, n_error = fit_block(volts[n_used], n_amps[n_used], temp, "nBlock")
    return {"vdd": vdd, "temp": temp, "bitline": bitline, "amps": amps, "p": p_fit, "n": n_fit,
            "fit_error": max(p_error, n_error)}


def block_curves(folder, header_path, netlist, conditions, sigmas=None):
    """Block curves and draw maps at each (vdd, temp) of conditions, from one np_cell under the header with the
    mismatch off, and the cell's nominal delvto by (kind, role)."""
    folder = Path(folder)
    sigmas = draws.sigmas_v() if sigmas is None else sigmas
    nominal_path = folder / "nominal.spice"
    nominal_path.write_text(nominal_header(Path(header_path).read_text()))
    cell_path = folder / "fit_cell.sp"
    cell_path.write_text(cell_deck(nominal_path, netlist))
    with Spice(cell_path, folder, "fit_cell.log") as spice:
        spice.analysis("op")
        nominal = draws.cell_delvto(spice)
        spice.command("destroy all")
        found = []
        for vdd, temp in conditions:
            curves = fit_condition(spice, folder, vdd, temp, condition_label(vdd, temp))
            curves["maps"], curves["map_error"] = condition_maps(spice, folder, curves, sigmas, nominal)
            found.append(curves)
    return found, nominal


def condition_label(vdd, temp):
    return f"{vdd:g}v_{temp:g}c".replace(".", "p").replace("-", "m")


def write_condition(path, fit):
    lines = [f"condition {fit['vdd']:.6g} {fit['temp']:.6g}"]
    for kind in KINDS:
        vt, slope, specific, series = fit[kind]
        lines.append(f"block {kind} {vt:.12g} {slope:.12g} {specific:.12g} {series:.12g}")
    for kind in KINDS:
        for index, shift in enumerate(MAP_SHIFTS):
            lines.append(f"map {kind} {shift} " + " ".join(f"{value:.12g}" for value in fit["maps"][kind][:, index]))
    Path(path).write_text("\n".join(lines) + "\n")


# DRAW MAP

def draw_terms(diode, switch):
    """The map's polynomial terms of a diode draw and a switch draw, in np_model's order."""
    d, s = diode, switch
    return np.array([d, d * d, d ** 3, s, s * s, s ** 3, d * s, d * d * s, d * s * s])


def shifted_volts(parameters, amps, temp, dvt, log_beta, dr):
    """Block voltage with a device's shifts, as np_model has it: v(i) = dvt + v_nominal(i') + dr i', with the
    series resistance and dr together held at zero or above."""
    nominal_amps = np.asarray(amps, dtype=float) / math.exp(log_beta)
    series = parameters[3]
    return dvt + block_volts(parameters, nominal_amps, temp) + (max(series + dr, 0.0) - series) * nominal_amps


def volts_at(volts, amps, at_amps):
    """Block voltage at the currents at_amps, interpolated on a log scale in a sweep of one block.

    Only the sweep's points within a factor of two of the wanted currents are used, where the current must rise
    along the sweep.
    """
    volts, amps = np.asarray(volts, dtype=float), np.asarray(amps, dtype=float)
    low, high = float(np.min(at_amps)), float(np.max(at_amps))
    near = (amps >= low / 2) & (amps <= 2 * high)
    order = np.argsort(volts[near])
    log_amps = np.log(amps[near][order])
    if len(log_amps) < 2 or np.any(np.diff(log_amps) <= 0):
        raise FitError(f"the block's current does not rise along its sweep between {low / 2:.4g} and "
                       f"{2 * high:.4g} A")
    if log_amps[0] > math.log(low) or log_amps[-1] < math.log(high):
        raise FitError(f"the block's sweep does not reach from {low:.4g} to {high:.4g} A")
    return np.interp(np.log(np.asarray(at_amps, dtype=float)), log_amps, volts[near][order])


def fit_map(parameters, temp, amps, terms, targets):
    """Coefficients of dvt, ln(1 + dbeta) and dr in the draw terms, one column each, and the largest error (V).

    Each row of terms belongs to one draw of the grid, and the same row of targets holds that block's voltages at
    amps. The coefficients are fitted to the voltages together by Gauss-Newton, since the three shifts trade off
    against each other and only the voltage they give is well defined.
    """
    terms, targets = np.asarray(terms, dtype=float), np.asarray(targets, dtype=float)
    if terms.ndim != 2 or targets.shape != (terms.shape[0], len(amps)):
        raise FitError(f"a map fit needs one row of voltages a draw, got {terms.shape} and {targets.shape}")
    steps = (1e-6, 1e-6, 1e-2)  # finite-difference steps of dvt (V), ln(1 + dbeta) and dr (ohm)
    coefficients = np.zeros((terms.shape[1], 3))

    def voltages(shifts):
        return np.array([shifted_volts(parameters, amps, temp, *row) for row in shifts])

    for _ in range(MAP_ITERATIONS):
        shifts = terms @ coefficients
        present = voltages(shifts)
        jacobian = np.empty((targets.size, coefficients.size))
        for k, step in enumerate(steps):
            moved = shifts.copy()
            moved[:, k] += step
            slope = (voltages(moved) - present) / step
            for term in range(terms.shape[1]):
                jacobian[:, term * 3 + k] = (slope * terms[:, term:term + 1]).ravel()
        damping = MAP_RIDGE * np.linalg.norm(jacobian, axis=0)
        system = np.vstack([jacobian, np.diag(damping)])
        goal = np.concatenate([(targets - present).ravel(), -damping * coefficients.ravel()])
        change = np.linalg.lstsq(system, goal, rcond=None)[0].reshape(coefficients.shape)
        coefficients += change
        if np.max(np.abs(jacobian @ change.ravel())) < 1e-9:
            break
    error = voltages(terms @ coefficients) - targets
    if not np.all(np.isfinite(error)):
        raise FitError("the draw map's fit did not converge")
    return coefficients, float(np.max(np.abs(error)))


def condition_maps(spice, folder, curves, sigmas, nominal):
    """Draw maps of both blocks at the fit's condition, from the cell with its transistors' delvto moved.

    Each point of the grid moves the diode and the switch of both blocks at once, since the pBlock's sweep holds
    the nBlock off and the other way round. The shifts are fitted to what the draw adds to the swept voltage, so
    the curve's own fit error stays out of the map. Returns the coefficients by kind and the largest error (V).
    """
    vdd, temp = curves["vdd"], curves["temp"]
    low, high = MAP_CURRENT_SPAN
    amps = curves["amps"] * np.exp(np.linspace(math.log(low), math.log(high), MAP_POINTS))
    grid = [(a, b) for a in MAP_GRID_SIGMAS for b in MAP_GRID_SIGMAS]
    swept = {}
    for diode, switch in grid:
        moves = {(kind, "diode"): diode * sigmas[kind, "diode"] for kind in KINDS}
        moves.update({(kind, "switch"): switch * sigmas[kind, "switch"] for kind in KINDS})
        alters = [f"alter {draws.instance_path(draws.CELL_PATH, kind, role)} delvto={nominal[kind, role] + move:.12g}"
                  for (kind, role), move in moves.items()]
        volts, p_amps, n_amps = sweep_moved(spice, folder, vdd, temp, alters)
        swept[diode, switch] = {"p": volts_at(vdd - volts, p_amps, amps), "n": volts_at(volts, n_amps, amps)}
    maps, worst = {}, 0.0
    for kind in KINDS:
        rows, targets = [], []
        for diode, switch in grid:
            if (diode, switch) == (0, 0):
                continue
            rows.append(draw_terms(diode * sigmas[kind, "diode"], switch * sigmas[kind, "switch"]))
            added = swept[diode, switch][kind] - swept[0, 0][kind]
            targets.append(block_volts(curves[kind], amps, temp) + added)
        maps[kind], error = fit_map(curves[kind], temp, amps, rows, targets)
        worst = max(worst, error)
    return maps, worst


def map_shifts(maps, draw_pairs):
    """dvt, ln(1 + dbeta) and dr of each device from its (diode, switch) draws, as np_model maps them."""
    return {key: draw_terms(*pair) @ maps[key[0]] for key, pair in draw_pairs.items()}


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


def core_trim_table(folder, header_path, netlist, vdd, corner):
    """The trim table of the sample's np_core on three columns under challenge 0, and the offset weights of its
    devices at the corner, as offset_weights measures them on the same deck."""
    core_path = Path(folder) / "trim_core.sp"
    core_path.write_text(deck("fit: np_core on three columns, flip point at every code", header_path, netlist,
                              whole_array=False))
    with Spice(core_path, folder, "trim_core.log") as spice:
        bench = TrimBench(spice, vdd, bitline_count=3, latch=latch_prefix(netlist))
        table = trim_table(bench)
        return table, offset_weights(bench, *draws.core_devices(Path(netlist).read_text()), corner)


def offset_weights(bench, devices, loads, corner, prefix="xcore."):
    """Move of the flip point at code 0 for each weight key of the drawn core, in mV.

    A transistor key's weight is the move per mV of threshold on its side +1 fingers, all moved together by
    OFFSET_MOVE_V either way; the loads' weight is the move per unit of relative difference between the two
    loads, from the side +1 segments' body resistance moved by LOAD_MOVE either way. Side -1 is taken as the
    mirror image. Both ends are bisected to WEIGHT_RESOLUTION_MV, each from the move that the gm/ID budget's
    weight at the corner predicts.
    """
    spice = bench.spice
    bench.set_challenge(0)
    bench.set_code(0, 0)
    base = bench.flip_point(0.0, 1.0, WEIGHT_RESOLUTION_MV)
    weights = {}
    for key, fingers in sorted(devices.items()):
        moved = [draws.device_path(prefix, name, kind) for name, kind, side, _ in fingers if side == 1]
        nominal = {path: spice.value(f"@{path}[delvto]") for path in moved}
        guess = sizing.OFFSET_WEIGHTS[key][corner]
        points = []
        for move in (OFFSET_MOVE_V, -OFFSET_MOVE_V):
            bench.alter_devices([f"alter {path} delvto={nominal[path] + move:.12g}" for path in moved])
            points.append(bench.flip_point(base + guess * move * 1e3, WEIGHT_HALF_WIDTH_MV, WEIGHT_RESOLUTION_MV))
        bench.alter_devices([f"alter {path} delvto={nominal[path]:.12g}" for path in moved])
        weights[key] = (points[0] - points[1]) / (2 * OFFSET_MOVE_V * 1e3)
    segments = [name for chain in loads.values() for name in chain]
    body = {name: spice.value(f"@{draws.segment_path(prefix, name, 'rbody')}[resistance]") for name in segments}
    head = {name: spice.value(f"@{draws.segment_path(prefix, name, 'rhead')}[resistance]") for name in segments}

    def scale_loads(factor):
        bench.alter_devices([f"alter @{draws.segment_path(prefix, name, 'rbody')}[resistance]="
                             f"{body[name] * factor:.12g}" for name in loads[1]])

    points, relatives = [], []
    for move in (LOAD_MOVE, -LOAD_MOVE):
        scale_loads(1 + move)
        totals = {side: sum(head[name] + body[name] * (1 + move if side == 1 else 1.0) for name in chain)
                  for side, chain in loads.items()}
        relatives.append(draws.load_difference(totals))
        points.append(bench.flip_point(base, WEIGHT_HALF_WIDTH_MV * 8, WEIGHT_RESOLUTION_MV))
    scale_loads(1.0)
    weights["fe_loads"] = (points[0] - points[1]) / (relatives[0] - relatives[1])
    return weights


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
