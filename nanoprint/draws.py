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

def comparator_spreads(values, corner, weights=None):
    """Weight and draw sigma of each device pair of the front end and the latch at a corner.

    Each pair moves the flip point at the front end's input by its weight times the difference of its two draws,
    in mV. The front end's loads move it by their weight times their relative difference, and the trim base units
    through the step. weights are the model view's, measured on the drawn core; without them the gm/ID budget's
    serve, with I/gm of the pair for the loads.
    """
    if corner not in sizing.CORNERS:
        raise DrawError(f"no offset weights at corner {corner}")
    if weights is None:
        weights = {name: sizing.OFFSET_WEIGHTS[name][corner] for name in sizing.OFFSET_WEIGHTS}
        weights["fe_loads"] = 1e3 / sizing.front_end_pair(corner, values["bias_l"])[0]
    spreads = [(weights[name], sizing.mismatch_mv(device, width, length))
               for name, device, width, length in sizing.budget_devices(values)]
    spreads.append((weights["fe_loads"], sizing.poly_mismatch(values["load_l"], corner)))
    gain = sizing.front_end_gain(corner, values["bias_l"], values["load_l"])[0]
    step = sizing.trim_lsb_mv(corner, values["base_units"], values["in_w"], gain, values["in_l"])
    spreads.append((1.0, step * math.sqrt(values["base_units"]) * sizing.MIM_MISMATCH_UM
                    / (1 + sizing.MIM_DW_UM[corner])))
    return spreads


def comparator_offset_mv(generator, spreads):
    """Raw offset in mV of one comparator, two draws a device pair."""
    return float(sum(weight * (generator.normal(0.0, sigma) - generator.normal(0.0, sigma))
                     for weight, sigma in spreads))


# THE DRAWN CORE'S OWN DRAWS
# Each device of the extracted np_core is known by its kit device, gate net and the two nets of its channel. Side
# +1 is the path of the core's input ina (mux A): a device there with a higher threshold, or a load with a lower
# resistance, raises the flip point. The cross-coupled and reset devices sit on the comparator's fep side, which
# the front end drives high when ina is the higher input.
CORE_DEVICES = (
    ("fe_pair", "nfet_01v8_lvt", "ina", ("xpre_dn", "xpre_tail"), 1),
    ("fe_pair", "nfet_01v8_lvt", "inb", ("xpre_dp", "xpre_tail"), -1),
    ("fe_cascode", "nfet_01v8_lvt", "vdd", ("fen", "xpre_dn"), 1),
    ("fe_cascode", "nfet_01v8_lvt", "vdd", ("fep", "xpre_dp"), -1),
    ("latch_pair", "nfet_01v8", "fep", ("intp", "xcomp_tail"), 1),
    ("latch_pair", "nfet_01v8", "fen", ("intn", "xcomp_tail"), -1),
    ("latch_n", "nfet_01v8", "xcomp_outn", ("xcomp_outp", "intp"), 1),
    ("latch_n", "nfet_01v8", "xcomp_outp", ("xcomp_outn", "intn"), -1),
    ("latch_p", "pfet_01v8", "xcomp_outn", ("xcomp_outp", "vdd"), 1),
    ("latch_p", "pfet_01v8", "xcomp_outp", ("xcomp_outn", "vdd"), -1),
    ("reset_int", "pfet_01v8", "xcomp_clki", ("intp", "vdd"), 1),
    ("reset_int", "pfet_01v8", "xcomp_clki", ("intn", "vdd"), -1),
    ("reset_out", "pfet_01v8", "xcomp_clki", ("xcomp_outp", "vdd"), 1),
    ("reset_out", "pfet_01v8", "xcomp_clki", ("xcomp_outn", "vdd"), -1),
    ("out_inverter_n", "nfet_01v8", "xcomp_outp", ("xcomp_setp", "vss"), 1),
    ("out_inverter_n", "nfet_01v8", "xcomp_outn", ("xcomp_setn", "vss"), -1),
    ("out_inverter_p", "pfet_01v8", "xcomp_outp", ("xcomp_setp", "vdd"), 1),
    ("out_inverter_p", "pfet_01v8", "xcomp_outn", ("xcomp_setn", "vdd"), -1),
)
# the front end's loads: a chain of poly segments from vdd to each output
LOAD_RESISTOR = "res_high_po_0p35"
LOAD_OUTPUTS = (("fen", -1), ("fep", 1))


def _subckt_lines(text, name):
    """Logical lines of one subcircuit, continuation lines joined."""
    logical = re.sub(r"\n\+", " ", text)
    inside, lines = False, []
    for line in logical.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return lines
        elif inside and words:
            lines.append(words)
    raise DrawError(f"the netlist holds no subcircuit {name}")


def _value(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            return float(word.split("=", 1)[1])
    raise DrawError(f"'{' '.join(words)}' gives no {key}")


def core_devices(text):
    """Budget devices of the extracted np_core by weight key: (instance, kit device, side, width) of each finger,
    and the poly segments of each front-end load as (instance, side)."""
    devices, segments = {}, []
    for words in _subckt_lines(text, "np_core"):
        if not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        kind = model[len("sky130_fd_pr__"):]
        if kind == LOAD_RESISTOR:
            segments.append((words[0], words[1].lower(), words[2].lower()))
            continue
        if len(words) < 6 or words[5] != model:
            continue
        drain, gate, source = (net.lower() for net in words[1:4])
        for key, device, gate_net, channel, side in CORE_DEVICES:
            if kind == device and gate == gate_net and {drain, source} == set(channel):
                devices.setdefault(key, []).append((words[0], kind, side, _value(words, "w")))
    for key in sorted({entry[0] for entry in CORE_DEVICES}):
        widths = [sum(width for _, _, side, width in devices.get(key, []) if side == s) for s in (1, -1)]
        if not widths[0] > 0 or abs(widths[0] - widths[1]) > 1e-9:
            raise DrawError(f"the core's {key} devices have widths {widths[0]:g} and {widths[1]:g} um on the two sides")
    loads = {}
    for output, side in LOAD_OUTPUTS:
        loads[side] = _chain(segments, output)
    return devices, loads


def _chain(segments, output):
    """The poly segments in series from a front-end output to vdd."""
    found, net, left = [], output, list(segments)
    while net != "vdd":
        touching = [segment for segment in left if net in segment[1:]]
        if len(touching) != 1:
            raise DrawError(f"{len(touching)} load segments meet net {net} on the way from {output} to vdd")
        segment = touching[0]
        left.remove(segment)
        found.append(segment[0])
        net = segment[2] if segment[1] == net else segment[1]
    return found


def device_path(prefix, name, kind):
    """ngspice's path of an extracted transistor's model instance, for @path[...] and alter."""
    return f"m.{prefix}{name.lower()}.msky130_fd_pr__{kind}"


def segment_path(prefix, name, part):
    """ngspice's path of the head or body resistor of one extracted poly segment."""
    return f"r.{prefix}{name.lower()}.x0.{part}"


def load_difference(totals):
    """Relative difference of the side +1 load from the side -1 load, against their mean."""
    return (totals[1] - totals[-1]) / (0.5 * (totals[1] + totals[-1]))


def core_offset_mv(spice, devices, loads, weights, prefix="xcore."):
    """The model's raw offset of a drawn np_core sample from its own draws, in mV at the front end's input, with
    each key's share.

    Each key moves the flip point by its weight times the width-weighted mean delvto of its side +1 less that of
    side -1, and the loads by theirs times the relative difference of the two loads' resistance; the weights are
    the model view's, measured on the drawn core with the mismatch off. The trim arrays' base units are left out
    (0.02 mV of sigma in the gm/ID budget). The caller has run an operating point.
    """
    shares = {}
    for key, fingers in devices.items():
        means = {}
        for side in (1, -1):
            used = [(name, kind, width) for name, kind, s, width in fingers if s == side]
            total = sum(width for _, _, width in used)
            means[side] = sum(width * spice.value(f"@{device_path(prefix, name, kind)}[delvto]")
                              for name, kind, width in used) / total
        shares[key] = weights[key] * (means[1] - means[-1]) * 1e3
    resistance = {side: sum(spice.value(f"@{segment_path(prefix, name, part)}[resistance]")
                            for name in chain for part in ("rhead", "rbody"))
                  for side, chain in loads.items()}
    shares["fe_loads"] = weights["fe_loads"] * load_difference(resistance)
    return sum(shares.values()), shares
