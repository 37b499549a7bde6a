"""One interactive ngspice process, driven line by line through its pipe mode."""

import re
import subprocess
from pathlib import Path

SENTINEL = "__nanoprint_done__"
ITERATIONS = r"iteration limit|too many iterations"
FAILURES = r"timestep too small|singular matrix|simulation\(s\) aborted|" + ITERATIONS
PAUSED = "condition met: stop"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


class Spice:
    """Loads a deck once, so the mismatch drawn at load stays for every later analysis."""

    def __init__(self, deck, folder, log_name="ngspice.log"):
        self.folder = Path(folder)
        self.log = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        for line in ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"]:
            self.command(line)
        output = self.command(f"source {Path(deck).name}")
        if re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE) or "circuit not parsed" in output:
            raise SpiceError(f"ngspice could not load {deck}; see {self.folder / log_name}")

    def command(self, line):
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice ended with code {self.process.returncode} before '{line}'")
        self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {SENTINEL}\n")
        self.process.stdin.flush()
        self.log.write(f"> {line}\n")
        lines = []
        while True:
            text = self.process.stdout.readline()
            if text == "":
                raise SpiceError(f"ngspice stopped during '{line}'; see {self.log.name}")
            if text.strip() == SENTINEL:
                break
            lines.append(text)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        return output

    def analysis(self, line):
        """Runs tran, resume or op, and fails when ngspice reports a convergence problem.

        A transient that pauses at a stop condition prints the last message its solver left behind, which can be
        an iteration limit met and passed during the operating point's gmin steps; with the pause, that is no
        failure.
        """
        output = self.command(line)
        paused = PAUSED in output
        for found in re.finditer(FAILURES, output, re.IGNORECASE):
            if not (paused and re.fullmatch(ITERATIONS, found.group(0), re.IGNORECASE)):
                raise SpiceError(f"'{line}' failed; see {self.log.name}")
        return output

    def measure(self, name, definition):
        """Result of one .meas, or None when ngspice could not find it."""
        output = self.command(f"meas {definition}")
        found = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", output, re.MULTILINE)
        if found is None or "failed" in output.lower():
            return None
        return float(found.group(1))

    def value(self, expression):
        output = self.command(f"print {expression}")
        found = re.search(rf"=\s*({NUMBER})\s*$", output.strip(), re.MULTILINE)
        if found is None:
            raise SpiceError(f"no value for '{expression}': {output.strip()[-200:]}")
        return float(found.group(1))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# MULTIPLIED INSTANCES

def own_subcircuits(text, cells=Path(__file__).resolve().parent.parent / "cells"):
    """Names of the subcircuits defined in cells/ and in the deck itself, in lower case."""
    sources = [text] + [path.read_text() for path in sorted(Path(cells).glob("*.spice"))]
    return {name.lower() for source in sources
            for name in re.findall(r"^\.subckt\s+(\S+)", source, re.MULTILINE | re.IGNORECASE)}


def multiplied_instances(text, cells=Path(__file__).resolve().parent.parent / "cells"):
    """Instances of our own subcircuits that carry m=, which ngspice drops without a word in the kit's mode."""
    own = own_subcircuits(text, cells)
    logical = re.sub(r"\n\+", " ", text)
    found = []
    for line in logical.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        names = [word for word in words[1:] if "=" not in word]
        if names and names[-1].lower() in own and any(re.match(r"m\s*=", word, re.IGNORECASE)
                                                      for word in words[len(names):]):
            found.append(line)
    return found
