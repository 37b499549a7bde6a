#!/usr/bin/env python3
"""Logic bench: np_ctrl around the array and comparator model, then its reset from unknown registers."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "np_ctrl.sv", ROOT / "model" / "np_model.sv"]
MODEL_PARAMETERS = ROOT / "tests" / "cases" / "ctrl_model.txt"

CASE_LINE = re.compile(r"case (\w+): (pass|FAIL \(.*\))")
# The testbench declares how many cases its run holds, and checks it against the cases it ends.
DECLARED_CASES = re.compile(r"^\s*localparam\s+int\s+CASES\s*=\s*(\d+)\s*;", re.MULTILINE)


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder):
    # the benches stop themselves after a count of clock edges
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} returned {result.returncode}:\n{tail}")
    return log


def simulate(folder, top, *options):
    image = folder / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-s", top, "-o", image, ROOT / "benches" / f"{top}.sv", *SOURCES], folder)
    log = run([tool("vvp"), "-n", image, *options], folder)
    (folder / f"{top}.log").write_text(log)
    return log


# PARSING

def figure(name, log):
    found = re.findall(rf"^{name} = (.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def declared_cases(source):
    found = DECLARED_CASES.findall(source)
    if len(found) != 1:
        raise BenchError(f"expected one 'localparam int CASES = N;' in the controller testbench, found {len(found)}")
    return int(found[0])


def parse_ctrl(log, declared=None):
    """The failures figure and the case lines; with declared, a run that printed another number of cases is refused."""
    failures = figure("failures", log)
    cases = []
    names = []
    for line in log.splitlines():
        if not line.startswith("case "):
            continue
        found = CASE_LINE.fullmatch(line)
        if not found:
            raise BenchError(f"unreadable case line '{line}'")
        cases.append(line)
        names.append(found.group(1))
    if not cases:
        raise BenchError("the controller bench reported no cases")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchError(f"case lines repeated: {', '.join(repeated)}")
    failed = [line for line in cases if not line.endswith(": pass")]
    if failed and failures == 0:
        raise BenchError(f"{len(failed)} cases failed but the bench counted no failures")
    if declared is not None and len(cases) != declared:
        raise BenchError(f"{len(cases)} case lines printed, the testbench declares {declared} cases")
    return failures, cases


def parse_reset(log):
    unknown = figure("unknown_outputs", log)
    names = [line for line in log.splitlines() if line.startswith("unknown with the clock")]
    if len(names) != unknown:
        raise BenchError(f"unknown_outputs = {unknown} but {len(names)} bits are listed")
    return unknown, names


# MAIN

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("ctrl bench failed: SIGNOFF_DIR must name an existing folder")
        return 1
    folder = Path(folder).resolve()
    try:
        declared = declared_cases((ROOT / "benches" / "ctrl_tb.sv").read_text())
        failures, cases = parse_ctrl(simulate(folder, "ctrl_tb", f"+model={MODEL_PARAMETERS}"), declared)
        unknown, names = parse_reset(simulate(folder, "reset_tb"))
    except BenchError as error:
        print(f"ctrl bench failed: {error}")
        return 1

    for line in cases + names:
        print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
