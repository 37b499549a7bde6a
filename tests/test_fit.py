import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nanoprint import fit

ROOT = Path(__file__).resolve().parent.parent
MODEL_TESTBENCH = ROOT / "tests" / "cases" / "model_tb.sv"
# block curves of a tt fit at 1.8 V and 27 C, rounded
P_BLOCK = (0.7485, 2.041, 1.80e-6, 17600.0)
N_BLOCK = (0.6623, 1.472, 1.80e-6, 5530.0)
TEMP = 27.0


def condition_text(vdd=1.8):
    return (f"condition {vdd} {TEMP}\n"
            f"block p {' '.join(map(str, P_BLOCK))}\n"
            f"block n {' '.join(map(str, N_BLOCK))}\n")


def block_lines(word, values=None, skip=None):
    """One line a block of the array: the word, its place and its two values, 0 where none is given."""
    values = values or {}
    lines = []
    for kind in fit.KINDS:
        for column in range(fit.COLUMNS):
            for row in range(fit.ROWS):
                if (kind, column, row) != skip:
                    first, second = values.get((kind, column, row), (0.0, 0.0))
                    lines.append(f"{word} {kind} {column} {row} {first} {second}")
    return "\n".join(lines) + "\n"


def shift_lines(shifts=None, skip=None):
    return block_lines("shift", shifts, skip)


def python_bitline(vdd, p_shift, n_shift):
    """The bitline by bisection in Python, with the same block equations as the model; a shift is (dvt, dbeta)
    or (dvt, ln(1 + dbeta), dr) as a map gives it."""
    def volts(parameters, shift, amps):
        if len(shift) == 3:
            return float(fit.shifted_volts(parameters, amps, TEMP, *shift))
        dvt, dbeta = shift
        return dvt + float(fit.block_volts(parameters, amps / (1 + dbeta), TEMP))

    low, high = math.log(1e-21), math.log(1e-3)
    for _ in range(200):
        middle = (low + high) / 2
        if volts(P_BLOCK, p_shift, math.exp(middle)) + volts(N_BLOCK, n_shift, math.exp(middle)) > vdd:
            high = middle
        else:
            low = middle
    return volts(N_BLOCK, n_shift, math.exp(low))


@pytest.fixture()
def parameters(tmp_path):
    path = tmp_path / "parameters.txt"
    shifts = {("p", 1, 0): (0.020, 0.0), ("n", 2, 0): (0.0, 0.10), ("p", 3, 4): (-0.030, -0.05)}
    path.write_text(condition_text() + shift_lines(shifts))
    return path, shifts


# BLOCK CURVE FIT

def test_fit_block_recovers_a_known_curve():
    amps = np.logspace(-7, -5, 120)
    volts = fit.block_volts(N_BLOCK, amps, TEMP)
    found, worst = fit.fit_block(volts, amps, TEMP, "nBlock")
    assert worst < 1e-5
    assert np.max(np.abs(fit.block_volts(found, amps, TEMP) - volts)) < 1e-5


def test_fit_block_reports_a_curve_it_cannot_follow():
    amps = np.logspace(-7, -5, 120)
    volts = fit.block_volts(N_BLOCK, amps, TEMP) + 0.01 * np.sin(np.linspace(0, 12, 120))
    _, worst = fit.fit_block(volts, amps, TEMP, "nBlock")
    assert 0.003 < worst < 0.02


def test_fit_block_refuses_a_block_without_current():
    with pytest.raises(fit.FitError, match="at 5 points"):
        fit.fit_block(np.linspace(0.5, 0.7, 5), np.linspace(1e-7, 1e-6, 5), TEMP, "nBlock")


def test_crossing_of_two_lines():
    volts = np.linspace(0, 1.8, 901)
    p_amps = 10e-6 * (1 - volts / 1.8)
    n_amps = 10e-6 * volts / 0.9
    bitline, amps = fit.crossing(volts, p_amps, n_amps)
    assert bitline == pytest.approx(0.6, abs=1e-9)
    assert amps == pytest.approx(10e-6 * 0.6 / 0.9, rel=1e-9)


def test_crossing_refuses_two_crossings():
    volts = np.linspace(0, 1.8, 901)
    with pytest.raises(fit.FitError, match="2 times"):
        fit.crossing(volts, np.cos(6 * volts) + 0.2, np.zeros_like(volts))


# DRAW MAP

# a map of the kind that tt gives at 1.8 V and 27 C, rounded: columns dvt, ln(1 + dbeta), dr
KNOWN_MAP = np.array([
    [-1.0, -2.0, -42000.0],
    [0.0, -0.6, 39000.0],
    [-0.05, 0.3, -17000.0],
    [-0.07, -1.0, -39000.0],
    [0.2, 3.0, 120000.0],
    [0.6, 7.6, -14000.0],
    [0.07, 1.4, 110000.0],
    [0.13, 1.7, -89000.0],
    [0.5, 6.5, -150000.0],
])
SIGMAS = {"diode": 0.0214, "switch": 0.0083}


def map_grid():
    grid = [(a * SIGMAS["diode"], b * SIGMAS["switch"]) for a in fit.MAP_GRID_SIGMAS for b in fit.MAP_GRID_SIGMAS]
    return np.array([fit.draw_terms(*pair) for pair in grid if pair != (0, 0)])


def test_draw_terms_order():
    assert fit.draw_terms(2.0, 3.0) == pytest.approx([2, 4, 8, 3, 9, 27, 6, 12, 18])


def test_shifted_volts_known_answer():
    amps = np.array([2e-6, 4e-6])
    nominal = fit.block_volts(P_BLOCK, amps / 1.1, TEMP)
    expected = 0.02 + nominal + 500.0 * amps / 1.1
    assert fit.shifted_volts(P_BLOCK, amps, TEMP, 0.02, math.log(1.1), 500.0) == pytest.approx(expected, abs=1e-12)


def test_fit_map_recovers_a_known_map():
    amps = 4e-6 * np.exp(np.linspace(math.log(0.5), math.log(2.0), fit.MAP_POINTS))
    terms = map_grid()
    targets = np.array([fit.shifted_volts(P_BLOCK, amps, TEMP, *row) for row in terms @ KNOWN_MAP])
    coefficients, error = fit.fit_map(P_BLOCK, TEMP, amps, terms, targets)
    # the ridge that keeps the shifts from trading costs a little of the exact answer
    assert error < 1e-4
    # the voltages, which are what the map must give, at draws off the grid
    for pair in [(0.031, -0.012), (-0.05, 0.02), (0.0, 0.0)]:
        found = fit.shifted_volts(P_BLOCK, amps, TEMP, *(fit.draw_terms(*pair) @ coefficients))
        wanted = fit.shifted_volts(P_BLOCK, amps, TEMP, *(fit.draw_terms(*pair) @ KNOWN_MAP))
        assert np.max(np.abs(found - wanted)) < 1e-4
    # the threshold's first-order term: a sign or a factor of two would show
    assert coefficients[0, 0] == pytest.approx(-1.0, abs=0.05)


def test_fit_map_reports_voltages_it_cannot_follow():
    amps = 4e-6 * np.exp(np.linspace(math.log(0.5), math.log(2.0), fit.MAP_POINTS))
    terms = map_grid()
    targets = np.array([fit.shifted_volts(P_BLOCK, amps, TEMP, *row) for row in terms @ KNOWN_MAP])
    targets[5] += 0.002 * np.sin(np.linspace(0, 9, len(amps)))
    _, error = fit.fit_map(P_BLOCK, TEMP, amps, terms, targets)
    assert 0.0005 < error < 0.003


def test_fit_map_refuses_mismatched_rows():
    amps = np.array([1e-6, 2e-6, 3e-6])
    with pytest.raises(fit.FitError, match="one row of voltages a draw"):
        fit.fit_map(P_BLOCK, TEMP, amps, map_grid(), np.zeros((3, 3)))


def test_volts_at_known_answer_in_either_sweep_direction():
    volts = np.linspace(0.3, 0.9, 301)
    amps = 1e-6 * np.exp((volts - 0.6) / 0.05)
    wanted = np.array([5e-7, 1e-6, 2e-6])
    expected = 0.6 + 0.05 * np.log(wanted / 1e-6)
    assert fit.volts_at(volts, amps, wanted) == pytest.approx(expected, abs=1e-4)
    # a pBlock's voltage falls as the bitline rises
    assert fit.volts_at(volts[::-1], amps[::-1], wanted) == pytest.approx(expected, abs=1e-4)


def test_volts_at_refuses_currents_outside_the_sweep_or_not_rising():
    volts = np.linspace(0.3, 0.9, 301)
    amps = 1e-6 * np.exp((volts - 0.6) / 0.05)
    with pytest.raises(fit.FitError, match="does not reach"):
        fit.volts_at(volts, amps, [1e-6, 1e-3])
    bumpy = amps.copy()
    bumpy[150] = bumpy[152]
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.volts_at(volts, bumpy, [5e-7, 2e-6])


def test_map_shifts_follow_each_device_draws():
    maps = {"p": KNOWN_MAP, "n": -KNOWN_MAP}
    shifts = fit.map_shifts(maps, {("p", 0, 1): (0.01, 0.0), ("n", 3, 2): (0.01, 0.0)})
    assert shifts["p", 0, 1][0] == pytest.approx(-0.01 - 0.05e-6, abs=1e-12)
    assert shifts["n", 3, 2][0] == pytest.approx(0.01 + 0.05e-6, abs=1e-12)


def test_write_condition_holds_the_maps(tmp_path):
    curves = {"vdd": 1.8, "temp": 27.0, "p": P_BLOCK, "n": N_BLOCK, "maps": {"p": KNOWN_MAP, "n": -KNOWN_MAP}}
    path = tmp_path / "condition.txt"
    fit.write_condition(path, curves)
    lines = path.read_text().splitlines()
    assert lines[0] == "condition 1.8 27"
    assert lines[3].split()[:3] == ["map", "p", "vt"] and float(lines[3].split()[3]) == -1.0
    assert lines[8].split()[:3] == ["map", "n", "series"] and float(lines[8].split()[3]) == 42000.0
    assert len(lines) == 9 and all(len(line.split()) == 3 + fit.draw_terms(0, 0).size for line in lines[3:])


# TRIM TABLE

class LinearComparator:
    """Flip point of a comparator with a 0.5 mV offset and a 0.8 mV step, sign 1 raising it."""

    def __init__(self):
        self.code = (0, 0)

    def set_challenge(self, challenge):
        assert challenge == 0

    def set_code(self, sign, magnitude):
        self.code = (sign, magnitude)

    def flip_point(self, guess_mv, half_width_mv, resolution_mv):
        sign, magnitude = self.code
        point = 0.5 + (0.8 if sign else -0.8) * magnitude
        assert abs(guess_mv - point) < 1.0
        return point


def test_trim_table_and_comparator_lines(tmp_path):
    table = fit.trim_table(LinearComparator())
    assert table[1, 15] == pytest.approx(12.5) and table[0, 15] == pytest.approx(-11.5)
    path = tmp_path / "comparator.txt"
    fit.write_comparator(path, table, -2.0)
    lines = path.read_text().splitlines()
    assert lines[0] == "offset -2.000000"
    assert "trim p 15 12.000000" in lines and "trim n 15 -12.000000" in lines
    assert "trim p 0 0.000000" in lines and "trim n 0 0.000000" in lines
    assert len(lines) == 33


# HEADERS AND MODEL LINES

def test_nominal_header_switches_mismatch_off():
    text = "* tt sample 2\n.param MC_MM_SWITCH=1\n.option seed=2\n"
    assert ".param MC_MM_SWITCH=0" in fit.nominal_header(text).splitlines()
    with pytest.raises(fit.FitError, match="0 times"):
        fit.nominal_header("* tt\n.option seed=2\n")
    with pytest.raises(fit.FitError, match="2 times"):
        fit.nominal_header(text + ".param MC_MM_SWITCH=1\n")


def test_parse_bitlines_line():
    line = "bitlines 3 5 0.8 0.81 0.82 0.83 0.84 0.85 0.86 0.87 bits 0110100"
    p_row, n_row, bitlines, bits = fit.parse_bitlines(line)
    assert (p_row, n_row) == (3, 5) and bitlines[7] == 0.87 and bits == [0, 1, 1, 0, 1, 0, 0]
    assert fit.parse_bitlines(line.split(" bits")[0])[3] is None
    for garbled in ("bitlines 3 5 0.8", line.replace("bits", "bats"), line.replace("0110100", "01x0100"), ""):
        with pytest.raises(fit.FitError):
            fit.parse_bitlines(garbled)


# MODEL

def test_model_bitlines_match_the_equations(tmp_path, parameters):
    path, shifts = parameters
    lines = fit.run_model(tmp_path, [f"load {path}", "bitlines 0 0", "bitlines 4 7"])
    first = fit.parse_bitlines(lines[0])[2]
    second = fit.parse_bitlines(lines[1])[2]
    for column in range(fit.COLUMNS):
        p_shift = shifts.get(("p", column, 0), (0.0, 0.0))
        n_shift = shifts.get(("n", column, 0), (0.0, 0.0))
        assert first[column] == pytest.approx(python_bitline(1.8, p_shift, n_shift), abs=2e-6)
    # a pBlock with a higher threshold lowers its bitline, a stronger nBlock pulls its own down
    assert first[1] < first[0] and first[2] < first[0]
    assert second[3] > second[0]
    assert first[0] == pytest.approx(second[0], abs=1e-9)


def draw_lines(pairs, skip=None):
    return block_lines("draw", pairs, skip)


def map_text(maps):
    lines = []
    for kind in fit.KINDS:
        for index, shift in enumerate(fit.MAP_SHIFTS):
            lines.append(f"map {kind} {shift} " + " ".join(repr(float(value)) for value in maps[kind][:, index]))
    return "\n".join(lines) + "\n"


DRAWS = {("p", 0, 0): (0.04, -0.01), ("n", 1, 0): (-0.02, 0.03), ("p", 2, 0): (-0.06, 0.015),
         ("n", 2, 0): (0.01, -0.02)}


def test_model_maps_draws_as_the_fit_does(tmp_path):
    maps = {"p": KNOWN_MAP, "n": -0.5 * KNOWN_MAP}
    condition = tmp_path / "condition.txt"
    condition.write_text(condition_text() + map_text(maps))
    draw_path = tmp_path / "draws.txt"
    draw_path.write_text(draw_lines(DRAWS))
    lines = fit.run_model(tmp_path, [f"load {condition}", f"load {draw_path}", "bitlines 0 0"])
    bitlines = fit.parse_bitlines(lines[0])[2]
    shifts = fit.map_shifts(maps, {key: DRAWS.get(key, (0.0, 0.0)) for key in
                                   [(kind, column, 0) for kind in fit.KINDS for column in range(fit.COLUMNS)]})
    for column in range(fit.COLUMNS):
        expected = python_bitline(1.8, shifts["p", column, 0], shifts["n", column, 0])
        assert bitlines[column] == pytest.approx(expected, abs=2e-6)
    # a pBlock draw up lowers its block voltage and raises its bitline; column 3 has no draw
    assert bitlines[0] > bitlines[3] + 0.01 and bitlines[2] < bitlines[3] - 0.01


def test_model_maps_again_at_another_condition(tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    first.write_text(condition_text() + map_text({"p": KNOWN_MAP, "n": -KNOWN_MAP}))
    second.write_text(condition_text() + map_text({"p": 2 * KNOWN_MAP, "n": -KNOWN_MAP}))
    draw_path = tmp_path / "draws.txt"
    draw_path.write_text(draw_lines(DRAWS))
    lines = fit.run_model(tmp_path, [f"load {first}", f"load {draw_path}", "bitlines 0 0", f"load {second}",
                                     "bitlines 0 0"])
    before, after = (fit.parse_bitlines(line)[2] for line in lines)
    shifts = fit.map_shifts({"p": 2 * KNOWN_MAP, "n": -KNOWN_MAP}, {("p", 0, 0): DRAWS["p", 0, 0],
                                                                  ("n", 0, 0): (0.0, 0.0)})
    assert after[0] == pytest.approx(python_bitline(1.8, shifts["p", 0, 0], shifts["n", 0, 0]), abs=2e-6)
    assert abs(after[0] - before[0]) > 0.01 and after[3] == pytest.approx(before[3], abs=1e-9)


def test_model_shift_replaces_a_draw(tmp_path):
    condition = tmp_path / "condition.txt"
    condition.write_text(condition_text() + map_text({"p": KNOWN_MAP, "n": -KNOWN_MAP}))
    draw_path, shift_path = tmp_path / "draws.txt", tmp_path / "shift.txt"
    draw_path.write_text(draw_lines(DRAWS))
    shift_path.write_text("shift p 0 0 0.0 0.0\n")
    lines = fit.run_model(tmp_path, [f"load {condition}", f"load {draw_path}", "bitlines 0 0", f"load {shift_path}",
                                     "bitlines 0 0"])
    before, after = (fit.parse_bitlines(line)[2] for line in lines)
    assert after[0] == pytest.approx(after[3], abs=1e-9) and abs(before[0] - after[0]) > 0.01


def test_model_refuses_draws_without_a_map(tmp_path):
    path = tmp_path / "parameters.txt"
    text = condition_text() + map_text({"p": KNOWN_MAP, "n": -KNOWN_MAP})
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("map n beta")) + "\n"
                    + draw_lines(DRAWS))
    with pytest.raises(fit.FitError, match="the n block's map of beta is missing"):
        fit.run_model(tmp_path, [f"load {path}", "bitlines 0 0"])


@pytest.mark.parametrize("line, message", [
    ("map p vt 1 2 3\n", "map needs a kind, a shift and 9 numbers"),
    ("map p slope 1 0 0 0 0 0 0 0 0\n", "map of 'slope'"),
    ("draw p 8 0 0.01 0.0\n", "no device at column 8, row 0"),
    ("draw n 0 0 0.01\n", "draw needs a kind, column, row and two numbers"),
])
def test_model_refuses_garbled_draw_lines(tmp_path, line, message):
    path = tmp_path / "parameters.txt"
    path.write_text(condition_text() + line)
    with pytest.raises(fit.FitError, match=message):
        fit.run_model(tmp_path, [f"load {path}"])


def test_model_refuses_missing_shift(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(condition_text() + shift_lines(skip=("n", 5, 9)))
    with pytest.raises(fit.FitError, match="no shift or draw for the n block at column 5, row 9"):
        fit.run_model(tmp_path, [f"load {path}", "bitlines 0 0"])


def test_model_refuses_a_bitline_that_does_not_bracket(tmp_path):
    path = tmp_path / "parameters.txt"
    # a threshold 4 V up fills more than the supply at the lowest current
    path.write_text(condition_text() + shift_lines({("p", 6, 2): (4.0, 0.0)}))
    with pytest.raises(fit.FitError, match="bitline 6 does not bracket"):
        fit.run_model(tmp_path, [f"load {path}", "bitlines 2 0"])


def test_model_refuses_an_unknown_key(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(condition_text() + "slope p 1.5\n")
    with pytest.raises(fit.FitError, match="unknown key 'slope'"):
        fit.run_model(tmp_path, [f"load {path}"])


def model_case(tmp_path, name, parameters):
    image = tmp_path / "model_tb.vvp"
    build = subprocess.run([shutil.which("iverilog"), "-g2012", "-s", "model_tb", "-o", str(image),
                            str(MODEL_TESTBENCH), str(fit.MODEL_SOURCES[1])], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run(["vvp", "-n", str(image), f"+case={name}", f"+parameters={parameters}"],
                            capture_output=True, text=True, cwd=tmp_path)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture()
def full_parameters(tmp_path, parameters):
    path, _ = parameters
    comparator = tmp_path / "comparator.txt"
    fit.write_comparator(comparator, fit.trim_table(LinearComparator()), 0.0)
    path.write_text(path.read_text() + comparator.read_text())
    return path


def test_model_pins_read_the_challenge(tmp_path, full_parameters):
    code, log = model_case(tmp_path, "pins", full_parameters)
    assert code == 0 and "dout 1" in log, log


@pytest.mark.parametrize("name", ["two_rows", "no_row"])
def test_model_refuses_a_challenge_without_one_row(tmp_path, full_parameters, name):
    code, log = model_case(tmp_path, name, full_parameters)
    assert "challenge refused" in log and "dout x" in log, log


def test_model_refuses_pair_eight(tmp_path, full_parameters):
    code, log = model_case(tmp_path, "pair8", full_parameters)
    assert code != 0 and "pair 8 is outside 0 to 7" in log, log


def test_model_pair_seven_needs_an_earlier_pair_and_holds_it(tmp_path, full_parameters):
    code, log = model_case(tmp_path, "pair7_first", full_parameters)
    assert code != 0 and "pair 7 with no earlier pair" in log, log
    code, log = model_case(tmp_path, "pair7_holds", full_parameters)
    assert code == 0 and ("bits 0 0" in log or "bits 1 1" in log), log
