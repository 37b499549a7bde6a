import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ctrl.py"
FAULTS = ROOT / "tests" / "faults"
CONTROLLER_FAULTS = ["sar_keeps_bits.patch", "vote_last_only.patch", "margin_move_late.patch"]
MARGIN_CASES = ["margin_plain", "margin_up", "margin_down", "margin_clip_top", "margin_clip_bottom",
                "margin_full_scale_boundary", "margin_during_calibration", "margin_eval_restart",
                "margin_en_restart", "margin_reset"]
COPIED = ["rtl", "model", "benches", "tests/cases"]


def run_bench(root, folder):
    folder.mkdir(exist_ok=True)
    return subprocess.run(
        [sys.executable, str(root / "benches" / "ctrl.py")],
        cwd=root,
        env=dict(os.environ, SIGNOFF_DIR=str(folder)),
        capture_output=True,
        text=True,
        timeout=300,
    )


def figure(name, text):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return int(found[0])


def copy_tree(target):
    for part in COPIED:
        shutil.copytree(ROOT / part, target / part)
    return target


def load_bench():
    spec = importlib.util.spec_from_file_location("ctrl_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# BENCH RUNS

def test_bench_passes(tmp_path):
    result = run_bench(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure("failures", result.stdout) == 0, result.stdout
    assert figure("unknown_outputs", result.stdout) == 0, result.stdout
    assert "case pair_slip_detected: pass" in result.stdout
    for name in MARGIN_CASES:
        assert f"case {name}: pass" in result.stdout, result.stdout


def patched_tree(target, fault):
    copy = copy_tree(target)
    with (FAULTS / fault).open() as patch:
        applied = subprocess.run(["patch", "-p1", "--fuzz=0"], cwd=copy, stdin=patch, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


@pytest.mark.parametrize("fault", CONTROLLER_FAULTS)
def test_controller_fault_is_caught(tmp_path, fault):
    result = run_bench(patched_tree(tmp_path / "tree", fault), tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure("failures", result.stdout) > 0, result.stdout


# The late move leaves plain reads and the search alone, so only the margin cases may fail, and each case
# that moves the code must.
def test_late_margin_move_fails_the_margin_cases(tmp_path):
    result = run_bench(patched_tree(tmp_path / "tree", "margin_move_late.patch"), tmp_path / "run")
    failed = re.findall(r"^case (\w+): FAIL", result.stdout, re.MULTILINE)
    assert set(failed) == set(MARGIN_CASES) - {"margin_plain"}, result.stdout


def test_garbled_figure_exits_nonzero(tmp_path):
    copy = copy_tree(tmp_path / "tree")
    (copy / "benches" / "reset_tb.sv").write_text(
        "module reset_tb;\n  initial begin\n    $display(\"unknown_outputs = none\");\n    $finish;\n  end\n"
        "endmodule\n")
    result = run_bench(copy, tmp_path / "run")
    assert result.returncode != 0, result.stdout
    assert not re.search(r"^unknown_outputs = ", result.stdout, re.MULTILINE), result.stdout


# PARSING

@pytest.mark.parametrize("log", [
    "",
    "case offset_zero: pass\n",
    "case offset_zero: pass\nfailures = \n",
    "case offset_zero: pass\nfailures = 1.5\n",
    "case offset_zero: pass\nfailures = 0\nfailures = 0\n",
    "failures = 0\n",
    "case offset_zero: FAIL (trim 01111, expected 00000)\nfailures = 0\n",
    "case offset_zero: maybe\nfailures = 0\n",
])
def test_bad_controller_log_is_refused(log):
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.parse_ctrl(log)


@pytest.mark.parametrize("log", [
    "",
    "unknown_outputs = x\n",
    "unknown_outputs = 1\n",
    "unknown with the clock stopped: sat\nunknown_outputs = 0\n",
])
def test_bad_reset_log_is_refused(log):
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.parse_reset(log)


def test_good_logs_are_read():
    bench = load_bench()
    failures, cases = bench.parse_ctrl("case offset_zero: FAIL (trim 01111)\ncase read_ascending: pass\nfailures = 2\n")
    assert (failures, len(cases)) == (2, 2)
    unknown, names = bench.parse_reset("unknown with the clock stopped: sat\nunknown_outputs = 1\n")
    assert (unknown, names) == (1, ["unknown with the clock stopped: sat"])


# CASE COUNT

def test_fewer_cases_than_declared_is_refused():
    bench = load_bench()
    log = "case offset_zero: pass\ncase read_ascending: pass\nfailures = 0\n"
    assert bench.parse_ctrl(log, 2)[0] == 0
    for declared in (1, 3):
        with pytest.raises(bench.BenchError, match="declares"):
            bench.parse_ctrl(log, declared)


def test_repeated_case_is_refused():
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="repeated"):
        bench.parse_ctrl("case offset_zero: pass\ncase offset_zero: pass\nfailures = 0\n", 2)


@pytest.mark.parametrize("source", ["", "localparam int CASES = ;", "localparam int CASES = 3;\nlocalparam int CASES = 4;"])
def test_declared_count_must_be_one_number(source):
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.declared_cases(source)


def test_dropped_case_fails_the_bench(tmp_path):
    copy = copy_tree(tmp_path / "tree")
    testbench = copy / "benches" / "ctrl_tb.sv"
    text = testbench.read_text()
    testbench.write_text(text.replace('    run_offset("offset_zero", 0.0);\n', "", 1))
    assert testbench.read_text() != text
    result = run_bench(copy, tmp_path / "run")
    assert result.returncode != 0, result.stdout
    assert "declares" in result.stdout, result.stdout
