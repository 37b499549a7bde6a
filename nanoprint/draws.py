"""Threshold draws of the array's transistors, read from a mismatch sample or drawn from the kit's formula."""

import math
import re
from pathlib import Path

from nanoprint import sizing

ROOT = Path(__file__).resolve().parent.parent
KINDS = ("p", "n")
ROLES = ("diode", "switch")
COLUMNS = 8
ROWS = 16
# np_cell's instance of each transistor and its kit device
INSTANCES = {
    ("p", "diode"): ("Xpdio", "pfet_01v8"),
    ("p", "switch"): ("Xpsw", "pfet_01v8"),
    ("n", "diode"): ("Xndio", "nfet_01v8"),
    ("n", "switch"): ("Xnsw", "nfet_01v8"),
}
CELL_PATH = "xcell."  # the cell in the fit's deck
# A sample keeps its draws through every change of condition; a read that moved by more than this is refused.
SAME_DRAW_V = 1e-9


class DrawError(RuntimeError):
    pass


def array_cell(column, row):
    return f"xarr.xcol{column}.xcell{row}."


# SIZES AND SIGMAS

def cell_sizes(text=None):
    """Width and length in um of each np_cell transistor, by (kind, role)."""
    text = (ROOT / "cells" / "np_cell.spice").read_text() if text is None else text
    sizes = {}
    for key, (name, device) in INSTANCES.items():
        found = re.findall(rf"^{name}\s+(?:\S+\s+){{4}}sky130_fd_pr__{device}\s+W=(\S+)\s+L=(\S+)", text,
                           re.MULTILINE)
        if len(found) != 1:
            raise DrawError(f"np_cell holds {len(found)} {device} named {name}, expected one")
        sizes[key] = (float(found[0][0]), float(found[0][1]))
    return sizes


def sigmas_v(text=None):
    """Sigma of each transistor's threshold draw in V, from its size and the kit's formula."""
    return {key: sizing.mismatch_mv(INSTANCES[key][1], width, length) * 1e-3
            for key, (width, length) in cell_sizes(text).items()}


# SAMPLE

def instance_path(prefix, kind, role):
    name, device = INSTANCES[kind, role]
    return f"m.{prefix}{name.lower()}.msky130_fd_pr__{device}"


def delvto(spice, prefix, kind, role):
    """The threshold term that the kit adds to one transistor, read after an operating point."""
    return spice.value(f"@{instance_path(prefix, kind, role)}[delvto]")


def cell_delvto(spice, prefix=CELL_PATH):
    """Each transistor's delvto in one cell, by (kind, role); with the mismatch off, the corner's own value."""
    return {(kind, role): delvto(spice, prefix, kind, role) for kind in KINDS for role in ROLES}


def read_array(spice, nominal):
    """(diode, switch) draw of every block in the array, by (kind, column, row): its delvto less the nominal one.

    The caller has run an operating point.
    """
    draws = {}
    for kind in KINDS:
        for column in range(COLUMNS):
            for row in range(ROWS):
                draws[kind, column, row] = tuple(
                    delvto(spice, array_cell(column, row), kind, role) - nominal[kind, role] for role in ROLES)
    return draws


def check_same(first, second):
    """Fails when a sample's draws moved between two reads."""
    if first.keys() != second.keys():
        raise DrawError("the two reads of the draws hold different devices")
    for key, values in first.items():
        moved = max(abs(a - b) for a, b in zip(values, second[key]))
        if not moved <= SAME_DRAW_V:
            raise DrawError(f"the draws of the {key[0]}Block at column {key[1]}, row {key[2]} moved by "
                            f"{moved * 1e3:.4g} mV between conditions")


# DRAWN FROM THE FORMULA

def draw_array(generator, sigmas):
    """Draws of every block from the kit's formula, one normal draw a transistor, diodes first."""
    draws = {}
    values = {(kind, role): generator.normal(0.0, sigmas[kind, role], size=(COLUMNS, ROWS))
              for role in ROLES for kind in KINDS}
    for kind in KINDS:
        for column in range(COLUMNS):
            for row in range(ROWS):
                draws[kind, column, row] = tuple(float(values[kind, role][column, row]) for role in ROLES)
    return draws


def write_draws(path, draws):
    lines = []
    for (kind, column, row), values in sorted(draws.items()):
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise DrawError(f"the {kind}Block at column {column}, row {row} has draws {values}")
        lines.append(f"draw {kind} {column} {row} {values[0]:.12g} {values[1]:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def spread(draws, sigmas):
    """Sample sigma of each (kind, role) and the largest draw in sigmas of the formula."""
    result = {}
    for kind in KINDS:
        for index, role in enumerate(ROLES):
            values = [value[index] for key, value in draws.items() if key[0] == kind]
            mean = sum(values) / len(values)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
            result[kind, role] = (sigma, max(abs(value) for value in values) / sigmas[kind, role])
    return result


# COMPARATOR

def comparator_spreads(values, corner):
    """Weight and draw sigma of each device pair of the front end and the latch at a corner.

    Each pair moves the flip point at the front end's input by its weight times the difference of its two draws,
    in mV. The front end's loads move it through I/gm of its pair, and the trim base units through the step.
    """
    if corner not in sizing.CORNERS:
        raise DrawError(f"no offset weights at corner {corner}")
    spreads = [(sizing.OFFSET_WEIGHTS[name][corner], sizing.mismatch_mv(device, width, length))
               for name, device, width, length in sizing.budget_devices(values)]
    gm_id = sizing.front_end_pair(corner, values["bias_l"])[0]
    spreads.append((1e3 / gm_id, sizing.poly_mismatch(values["load_l"], corner)))
    gain = sizing.front_end_gain(corner, values["bias_l"], values["load_l"])[0]
    step = sizing.trim_lsb_mv(corner, values["base_units"], values["in_w"], gain, values["in_l"])
    spreads.append((1.0, step * math.sqrt(values["base_units"]) * sizing.MIM_MISMATCH_UM
                    / (1 + sizing.MIM_DW_UM[corner])))
    return spreads


def comparator_offset_mv(generator, spreads):
    """Raw offset in mV of one comparator, two draws a device pair."""
    return float(sum(weight * (generator.normal(0.0, sigma) - generator.normal(0.0, sigma))
                     for weight, sigma in spreads))
