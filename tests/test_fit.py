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


def shift_lines(shifts=None, skip=None):
    shifts = shifts or {}
    lines = []
    for kind in fit.KINDS:
        for column in range(fit.COLUMNS):
            for row in range(fit.ROWS):
                if (kind, column, row) != skip:
                    dvt, dbeta = shifts.get((kind, column, row), (0.0, 0.0, 0.0))[:2]
                    lines.append(f"shift {kind} {column} {row} {dvt} {dbeta}")
    return "\n".join(lines) + "\n"


def python_bitline(vdd, p_shift, n_shift):
    """The bitline by bisection in Python, with the same block equations as the model."""
    def volts(parameters, shift, amps):
        dvt, dbeta = shift[:2]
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
    shifts = {("p", 1, 0): (0.020, 0.0, 0.0), ("n", 2, 0): (0.0, 0.10, 0.0), ("p", 3, 4): (-0.030, -0.05, 0.0)}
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


# DEVICE SHIFTS

@pytest.mark.parametrize("dvt, dbeta", [(0.035, 0.0), (-0.050, 0.08), (0.012, -0.12)])
def test_device_shift_known_answer(dvt, dbeta):
    points = []
    for amps in (3e-6, 6e-6):
        points.append((dvt + float(fit.block_volts(P_BLOCK, amps / (1 + dbeta), TEMP)), amps))
    found_dvt, found_dbeta, distance = fit.device_shift(P_BLOCK, TEMP, points)
    assert found_dvt == pytest.approx(dvt, abs=1e-7)
    assert found_dbeta == pytest.approx(dbeta, abs=1e-6)
    assert distance == 0.0
    # the two points in the other order give the same device
    assert fit.device_shift(P_BLOCK, TEMP, points[::-1]) == pytest.approx((found_dvt, found_dbeta, 0.0), abs=1e-7)


def test_device_shift_keeps_the_factor_where_no_factor_fits():
    # 100 mV between two almost equal currents: no current factor gives that slope
    points = [(0.80, 5e-6), (0.70, 5.001e-6)]
    nominal = [float(fit.block_volts(P_BLOCK, amps, TEMP)) for _, amps in points]
    dvt, dbeta, distance = fit.device_shift(P_BLOCK, TEMP, points)
    assert dbeta == 0.0
    assert dvt == pytest.approx((0.80 - nominal[0] + 0.70 - nominal[1]) / 2, abs=1e-9)
    assert distance == pytest.approx(abs((0.80 - nominal[0]) - (0.70 - nominal[1])) / 2, abs=1e-9)
    assert distance > 0.04


def test_device_shift_refuses_one_point_twice():
    with pytest.raises(fit.FitError, match="two bias points"):
        fit.device_shift(P_BLOCK, TEMP, [(0.8, 5e-6), (0.9, 5e-6)])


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


def test_model_refuses_missing_shift(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(condition_text() + shift_lines(skip=("n", 5, 9)))
    with pytest.raises(fit.FitError, match="no shift for the n block at column 5, row 9"):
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
