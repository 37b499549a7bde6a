"""Writes the datasheet's plots doc/differences.png, doc/flips.png and doc/trim_transfer.png from one recorded
signoff run (build/signoff after `signoff run` of signoff/nanoprint.toml, and `signoff sim` of its fit bench).
Each plot names the run given by --label.

    python3 doc/datasheet_plots.py --run build/signoff --label "CI run of 2026-12-24 on commit 1234abc"
"""

import argparse
import csv
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
CONDITIONS = ((1.62, -20), (1.62, 85), (1.98, -20), (1.98, 85))
WHERE = re.compile(r"^(\w+) temp=(-?\d+) vdd=([\d.]+) sample (\d+)$")
FLIP_POINTS = re.compile(r"^flip points in mV by code, sign 1 then sign 0: (.*)$", re.MULTILINE)
SIZE_IN = (5.0, 3.2)
DPI = 110
NOTE_MARGIN = 0.01  # of the figure


class PlotError(RuntimeError):
    pass


def read(path):
    if not path.exists():
        raise PlotError(f"{path} is missing; the run must hold both configurations' benches")
    return path.read_text()


def figure_of(text, name):
    found = re.findall(rf"^{re.escape(name)} = ([-+\d.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"expected one '{name}' line, found {len(found)}")
    return float(found[0])


def data_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("#")]


def finish(axes, label, what, path):
    figure = axes.figure
    axes.grid(True, linewidth=0.4, alpha=0.5)
    text = f"{what}; {label}"
    note = figure.text(NOTE_MARGIN, NOTE_MARGIN, text, fontsize=6, color="0.35", va="bottom")

    # Measure at the saved resolution, because small text does not scale exactly with it.
    figure.set_dpi(DPI)
    renderer = figure.canvas.get_renderer()
    characters = len(text)
    while note.get_window_extent(renderer).width > figure.bbox.width * (1 - 2 * NOTE_MARGIN):
        characters -= 4
        note.set_text(textwrap.fill(text, characters))
    height = note.get_window_extent(renderer).height / figure.bbox.height
    figure.tight_layout(rect=(0, height + 2 * NOTE_MARGIN, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ADJACENT DIFFERENCES

def plot_differences(run, label, out):
    values = np.loadtxt(data_lines(read(run / "nanoprint/spec/stats/tt/differences_mv.txt")))
    if values.size < 1000:
        raise PlotError(f"only {values.size} differences in the stats run")
    _, axes = plt.subplots(figsize=SIZE_IN)
    axes.hist(values, bins=np.arange(-100, 101, 2.5), color="#4a7ab5")
    axes.axvspan(-5, 5, color="#d95f02", alpha=0.25, label="under 5 mV")
    axes.set_xlabel("adjacent bitline difference (mV)")
    axes.set_ylabel("count")
    axes.set_title(f"{values.size} differences, 64 instances x 256 challenges x 7 pairs", fontsize=9)
    axes.legend(fontsize=7)
    finish(axes, label, "model at tt, 1.8 V, 27 C", out / "differences.png")


# FLIP SHARE

def transistor_flips(run):
    """Flip share of each stable run, by corner and condition, from the run's values table."""
    flips = {}
    with open(run / "nanoprint/spec/values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "stable_response":
                continue
            found = WHERE.match(row["where"])
            if found is None:
                raise PlotError(f"unreadable stable row '{row['where']}'")
            corner, temp, vdd = found.group(1), int(found.group(2)), float(found.group(3))
            flips.setdefault((corner, vdd, temp), []).append(float(row["value"]))
    for corner in CORNERS:
        for vdd, temp in CONDITIONS:
            if len(flips.get((corner, vdd, temp), [])) != 3:
                raise PlotError(f"the run has no three stable samples at {corner}, {vdd} V, {temp} C")
    return flips


def stable_figures(run, name):
    """One figure of the stable bench's log, by corner and condition, for each of its three samples."""
    return {(corner, vdd, temp): [figure_of(read(run / f"nanoprint/spec/stable/{corner}_temp_{temp}_vdd_{vdd:g}"
                                                   f"_sample_{sample}/command.log"), name)
                                  for sample in (1, 2, 3)]
            for corner in CORNERS for vdd, temp in CONDITIONS}


def plot_flips(run, label, out):
    flips = transistor_flips(run)
    noisy = stable_figures(run, "noisy_flip_pct")
    model = stable_figures(run, "model_flip_pct")
    _, axes = plt.subplots(figsize=SIZE_IN)
    positions = np.arange(len(CONDITIONS))
    for offset, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        worst = [max(flips[corner, vdd, temp]) for vdd, temp in CONDITIONS]
        mean = [np.mean(flips[corner, vdd, temp]) for vdd, temp in CONDITIONS]
        axes.bar(positions + offset, worst, width=0.2, alpha=0.35, label=f"{corner}, worst of 3 seeds")
        axes.plot(positions + offset, mean, "k.", markersize=4)
        axes.plot(positions + offset, [np.mean(noisy[corner, vdd, temp]) for vdd, temp in CONDITIONS], "x",
                  color="0.3", markersize=4, label="with the noise estimate, mean" if corner == "tt" else None)
        axes.plot(positions + offset, [np.mean(model[corner, vdd, temp]) for vdd, temp in CONDITIONS], "D",
                  color="#d95f02", markersize=4, fillstyle="none",
                  label="model on the same seeds, mean" if corner == "tt" else None)
    axes.axhline(10, color="r", linewidth=0.8)
    axes.axhline(5, color="r", linewidth=0.8, linestyle="--")
    axes.set_xticks(positions, [f"{vdd:g} V, {temp} C" for vdd, temp in CONDITIONS], fontsize=7)
    axes.set_ylabel("bits differing from tt, 1.8 V, 27 C (%)")
    axes.legend(fontsize=6)
    finish(axes, label, "transistors with np_core extracted (bars, dots the mean; crosses with the .noise "
           "estimate); model on the same draws (diamonds)",
           out / "flips.png")


# TRIM TRANSFER

def transfer(text):
    found = FLIP_POINTS.search(text)
    if found is None:
        raise PlotError("the fit run printed no flip points")
    points = {}
    for item in found.group(1).split(","):
        code, value = item.split()
        sign, magnitude = divmod(int(code), 16)
        points[magnitude if sign else -magnitude] = float(value)
    if len(points) != 31:
        raise PlotError(f"{len(points)} flip points, expected 31")
    return sorted(points.items())


def plot_trim(run, label, out):
    _, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        codes, points = zip(*transfer(read(run / f"nanoprint.sim.fit/spec/fit/{corner}/command.log")))
        axes.plot(codes, points, ".-", markersize=3, linewidth=0.8, label=corner)
    axes.set_xlabel("trim code (magnitude, negative for sign 0)")
    axes.set_ylabel("flip point at the input (mV)")
    axes.legend(fontsize=7)
    finish(axes, label, "np_core extracted, mismatch off, signoff sim of the fit bench", out / "trim_transfer.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--label", required=True, help="the run that made the figures, printed on each plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    try:
        plot_differences(arguments.run, arguments.label, arguments.out)
        plot_flips(arguments.run, arguments.label, arguments.out)
        plot_trim(arguments.run, arguments.label, arguments.out)
    except (PlotError, OSError, ValueError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
