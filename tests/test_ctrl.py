import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL_SOURCES = [ROOT / "rtl" / "np_ctrl.sv", ROOT / "rtl" / "np_ctrl_cosim.sv"]
TESTBENCH = CASES / "ctrl_tb.sv"
SMOKE_DECK = CASES / "ctrl_cosim_smoke.sp"
VOTE_FAULT = ROOT / "tests" / "faults" / "vote_last_only.patch"
ENVIRONMENT = dict(os.environ, OMP_NUM_THREADS="1")

CODE_LINE = re.compile(r"CODE offset (\S+) trim ([01]{5}) sat ([01])")
MARGIN_LINE = re.compile(r"MARGIN request ([01]{2}) code (-?\d+) clip ([01]) read ([01])")
WAIT_LINE = re.compile(r"WAIT edge (\d+) code (-?\d+) clip ([01])")
STEPS_DEFAULT = re.compile(r"parameter int M = (\d+)")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH", pytrace=False)
    return path


def run(command, cwd, timeout=300):
    return subprocess.run(
        [str(part) for part in command],
        cwd=cwd,
        env=ENVIRONMENT,
        capture_output=True,
        text=True,
        timeout=timeout,
    )


def expected_code(offset):
    sign = 1 if offset > 0 else 0
    best = 0
    for magnitude in range(16):
        applied = magnitude if sign else -magnitude
        if (offset - applied > 0) == bool(sign):
            best = magnitude
    return sign, best


def margin_steps(source=RTL_SOURCES[0]):
    found = STEPS_DEFAULT.findall(Path(source).read_text())
    assert len(found) == 1, f"expected one default of M in {source}"
    return int(found[0])


def with_steps(folder, steps):
    """A copy of np_ctrl whose default M is steps."""
    text = RTL_SOURCES[0].read_text()
    copy = folder / "np_ctrl.sv"
    copy.write_text(STEPS_DEFAULT.sub(f"parameter int M = {steps}", text, count=1))
    return copy


def signed_code(offset):
    sign, magnitude = expected_code(offset)
    return magnitude if sign else -magnitude


def moved_code(code, request, steps):
    """The code of a read with margin request, and whether it clipped."""
    target = code + steps if request == "01" else code - steps if request == "10" else code
    return max(-15, min(15, target)), int(abs(target) > 15)


def codes(log):
    found = []
    for match in CODE_LINE.finditer(log):
        trim = int(match.group(2), 2)
        found.append((float(match.group(1)), trim >> 4, trim & 0xF, int(match.group(3))))
    return found


# TESTBENCH

def compile_testbench(build, controller):
    image = build / "ctrl_tb.vvp"
    result = run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "ctrl_tb", "-o", image, TESTBENCH,
         controller],
        cwd=build,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return image


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return compile_testbench(tmp_path_factory.mktemp("ctrl_tb"), RTL_SOURCES[0])


# np_ctrl with the planted fault that takes the last vote of each decision alone,
# patched in a copy.
@pytest.fixture(scope="module")
def last_vote_testbench(tmp_path_factory):
    build = tmp_path_factory.mktemp("ctrl_tb_last_vote")
    (build / "rtl").mkdir()
    shutil.copy(RTL_SOURCES[0], build / "rtl")
    result = run([tool("patch"), "-p1", "--fuzz=0", "-i", VOTE_FAULT], cwd=build)
    assert result.returncode == 0, result.stdout + result.stderr
    return compile_testbench(build, build / "rtl" / "np_ctrl.sv")


def simulate(image, scenario, *options):
    result = run([tool("vvp"), "-n", image, f"+scenario={scenario}", *options], cwd=image.parent)
    return result.returncode, result.stdout + result.stderr


def expect_pass(image, scenario, *options):
    returncode, log = simulate(image, scenario, *options)
    assert returncode == 0 and f"PASS {scenario}" in log, log
    return log


def expect_caught(image, scenario, marker, *options):
    returncode, log = simulate(image, scenario, *options)
    assert returncode != 0, log
    assert marker in log, log
    return log


def test_outputs_known_after_reset(testbench):
    expect_pass(testbench, "reset")


@pytest.mark.parametrize("offset", [5.5, -5.5, 0.5, -0.5, 10.5, -13.5])
def test_calibration(testbench, offset):
    log = expect_pass(testbench, "calibrate", f"+offset={offset}")
    found = codes(log)
    assert found, log
    for measured, sign, magnitude, sat in found:
        assert (sign, magnitude) == expected_code(measured)
        assert sat == 0


@pytest.mark.parametrize("offset", [15.5, 20.5, -20.5])
def test_saturation(testbench, offset):
    log = expect_pass(testbench, "calibrate", f"+offset={offset}")
    for measured, sign, magnitude, sat in codes(log):
        assert (magnitude, sat) == (15, 1)
        assert sign == (1 if measured > 0 else 0)


def test_offset_sweep(testbench):
    log = expect_pass(testbench, "sweep")
    found = codes(log)
    assert len(found) == 42, log
    for measured, sign, magnitude, sat in found:
        assert (sign, magnitude) == expected_code(measured)
        assert sat == (1 if magnitude == 15 else 0)


# Votes 1 to 3 of every window are inverted, so a controller that counts one
# vote from the neighbouring code loses the majority at offset 5.5, where the
# decisions alternate from one step to the next.
@pytest.mark.parametrize("offset", [5.5, -5.5, 10.5])
def test_votes_see_code_under_test(testbench, offset):
    expect_pass(testbench, "calibrate", f"+offset={offset}", "+stress")


def test_stale_vote_is_caught(testbench):
    expect_caught(testbench, "calibrate", "expected", "+offset=5.5", "+stress", "+late_vote")


# Votes 4 to 6, the last three of every window, are inverted. The majority of
# the 7 still gives the undisturbed code, while a controller that takes the last
# vote alone gets every decision wrong. Each run calibrates the offset and then
# its negative, so both signs are covered.
@pytest.mark.parametrize("offset", [5.5, 0.5, 10.5, 20.5])
def test_majority_outvotes_last_votes(testbench, offset):
    log = expect_pass(testbench, "calibrate", f"+offset={offset}", "+invert_last")
    found = codes(log)
    assert {sign for _, sign, _, _ in found} == {0, 1}, log
    for measured, sign, magnitude, sat in found:
        assert (sign, magnitude) == expected_code(measured)
        assert sat == (1 if magnitude == 15 else 0)


@pytest.mark.parametrize("offset", [5.5, 0.5])
def test_last_vote_controller_is_caught(last_vote_testbench, offset):
    expect_caught(last_vote_testbench, "calibrate", "expected", f"+offset={offset}", "+invert_last")


def test_en_before_eval_waits(testbench):
    expect_pass(testbench, "late_eval")


def test_eval_drop_restarts(testbench):
    log = expect_pass(testbench, "restart")
    assert "RESTART" in log


def test_read_pairs(testbench):
    log = expect_pass(testbench, "read")
    assert "READ 0 mismatches" in log


def test_pair_slip_is_caught(testbench):
    expect_caught(testbench, "read", "read mismatch", "+slip")


# MARGIN READS

def check_margin_reads(log, offset, steps):
    assert f"M {steps}" in log, log
    code = signed_code(offset)
    reads = MARGIN_LINE.findall(log)
    assert [request for request, _, _, _ in reads] == ["01", "10", "11", "00"], log
    for request, seen, clip, read in reads:
        expected, clipped = moved_code(code, request, steps)
        assert (int(seen), int(clip)) == (expected, clipped), (request, log)
        # with every bitline level at 0 the testbench comparator gives 1 when the offset is above the code
        assert int(read) == int(offset - expected > 0), (request, log)


@pytest.mark.parametrize("offset", [5.5, -5.5, 0.5, -0.5, 12.5, -12.5, 20.5, -20.5])
def test_margin_reads(testbench, offset):
    log = expect_pass(testbench, "margin", f"+offset={offset}")
    check_margin_reads(log, offset, margin_steps())


# The request is held from before en, so the search must run as without it and the move must come at the
# first falling edge after ready.
@pytest.mark.parametrize("offset", [-3.5, 14.5])
def test_margin_waits_for_ready(testbench, offset):
    log = expect_pass(testbench, "margin_wait", f"+offset={offset}")
    code = signed_code(offset)
    moved, clipped = moved_code(code, "01", margin_steps())
    assert [tuple(int(value) for value in line) for line in WAIT_LINE.findall(log)] == [
        (38, code, 0), (39, moved, clipped)], log


@pytest.mark.parametrize("steps", [1, 15])
def test_margin_follows_the_parameter(tmp_path, steps):
    image = compile_testbench(tmp_path, with_steps(tmp_path, steps))
    for offset in [5.5, -12.5, 14.5]:
        check_margin_reads(expect_pass(image, "margin", f"+offset={offset}"), offset, steps)


@pytest.mark.parametrize("steps", [0, 16])
def test_margin_parameter_outside_range_is_refused(tmp_path, steps):
    copy = with_steps(tmp_path, steps)
    result = run([tool("iverilog"), "-g2012", "-o", tmp_path / "refused.vvp", copy], cwd=tmp_path)
    assert result.returncode != 0, result.stdout + result.stderr
    assert "M must lie between 1 and 15" in result.stdout + result.stderr
    result = run([tool("yosys"), "-q", "-p", f"read_slang {copy} --top np_ctrl"], cwd=tmp_path)
    assert result.returncode != 0, result.stdout + result.stderr


# SYNTHESIS

def test_rtl_synthesizes_without_latches(tmp_path):
    script = (
        # the product alone: the d_cosim wrapper holds simulation-only input filtering
        "read_slang " + str(RTL_SOURCES[0]) + " --top np_ctrl; "
        "proc; check -assert; select -assert-none t:$dlatch t:$adlatch t:$sr; "
        "synth -top np_ctrl; check -assert"
    )
    result = run([tool("yosys"), "-q", "-m", "slang", "-p", script], cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


# COSIMULATION

@pytest.fixture(scope="module")
def cosim_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ctrl_cosim")
    tool("iverilog")
    result = run(
        [tool("make"), "-f", "mk/rtl.mk", "rtl", f"RTL_BUILD={folder / 'build' / 'rtl'}"],
        cwd=ROOT,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "build" / "rtl" / "np_ctrl_cosim.vvp").is_file()
    shutil.copy(SMOKE_DECK, folder)
    return folder


def test_cosim_smoke(cosim_folder):
    result = run([tool("ngspice"), "-b", SMOKE_DECK.name], cwd=cosim_folder)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log

    measured = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.MULTILINE):
        measured[name] = float(value)
    assert "t_ready" in measured, log

    # en is captured at the falling edge at 250.5 ns, so ready follows the
    # 38th falling edge after it (4050.5 ns) plus the bridge delays.
    assert 4050.5e-9 < measured["t_ready"] < 4070e-9, log

    high = {name: measured[f"{name}_end"] > 0.9 for name in
            ["sat", "trim4", "trim3", "trim2", "trim1", "trim0", "sel_a2", "sel_b3"]}
    assert high == {
        "sat": False,
        "trim4": True,
        "trim3": True,
        "trim2": True,
        "trim1": False,
        "trim0": True,
        "sel_a2": True,
        "sel_b3": True,
    }, log

    # code 13 plain, moved up, moved down and plain again
    for label, request in [("end", "00"), ("up", "01"), ("down", "10"), ("back", "00")]:
        code, clipped = moved_code(13, request, margin_steps())
        lines = {f"trim_p{k}": code > 0 and code >> k & 1 == 1 for k in range(4)}
        lines.update({f"trim_n{k}": code < 0 and -code >> k & 1 == 1 for k in range(4)})
        lines["clip"] = clipped == 1
        seen = {name: measured[f"{name}_{label}"] > 0.9 for name in lines}
        assert seen == lines, (label, log)


def test_margin_parameter_follows_the_budget():
    from nanoprint import margin
    assert margin_steps() == margin.MARGIN_STEPS
