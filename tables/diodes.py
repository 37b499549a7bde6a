"""Weight table of the cell's devices: how far the bitline moves for a threshold shift of each device.

One np_cell for each pair of diode sizes, with mismatch off, at one process and at 1.8 V 27 C and the four ends of
the supply and temperature ranges. Each device's threshold is moved by SHIFT_V through a source at its gate, in
a copy of the cell of its own, so one operating point reads every weight: dVbl / dVt, where a threshold that
grows in magnitude weakens the device (a pBlock diode pulls the bitline down, an nBlock diode up).
"""

import re

from tables import sim

PROCESSES = ("tt", "ss", "ff")
# (vdd, temp): the reference first, then the four ends of the ranges
CONDITIONS = ((1.8, 27.0), (1.62, -20.0), (1.62, 85.0), (1.98, -20.0), (1.98, 85.0))
SHIFT_V = 0.005
# A copy with this current into its bitline gives the bitline's resistance, which sets the mux's share.
INJECT_A = 1e-9
# Candidate diode sizes, W and L in um. The pBlock pfet runs near 3.5 times the nBlock nfet's W/L for equal
# inversion coefficients (n_n beta_n = n_p beta_p), so the sweep widens the pfet and lengthens the nfet. A pfet of
# L = 0.15 um moves with the process corner where the longer bins do not, and one of L = 0.25 um carries too little
# current at ss_cold.
P_SIZES = ((0.42, 0.15), (0.84, 0.15), (1.26, 0.2), (1.68, 0.2), (0.84, 0.25), (1.26, 0.25), (1.68, 0.25))
N_SIZES = ((0.42, 0.35), (0.42, 0.45), (0.42, 0.5), (0.42, 0.6), (0.42, 0.7), (0.42, 1.0))
# the switches as np_cell holds them
P_SWITCH = (1.0, 0.5)
N_SWITCH = (1.0, 0.15)
DEVICES = ("pdio", "ndio", "psw", "nsw")
COLUMNS = ("process", "vdd", "temp", "p_w", "p_l", "n_w", "n_l", "bitline_v", "current_a", "bitline_ohm",
           "w_pdio", "w_ndio", "w_psw", "w_nsw")


def candidates():
    return [(p, n) for p in P_SIZES for n in N_SIZES]


def junctions(width):
    area = width * 0.29
    return f"ad={area:.4g} as={area:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def cell_lines(name, p_size, n_size, shifted):
    """One cell on its own supply and bitline; shifted names the device whose gate source is set, or "inject" for
    the copy with a current into its bitline."""
    shift = {device: (SHIFT_V if device == shifted else 0.0) for device in DEVICES}
    (p_w, p_l), (n_w, n_l) = p_size, n_size
    lines = [f"Iinject_{name} 0 bl_{name} {INJECT_A:g}"] if shifted == "inject" else []
    return lines + [
        f"Vs_{name} vdd_{name} 0 {{vdd}}",
        # a pfet's threshold grows with its gate raised, an nfet's with its gate lowered
        f"Vgpsw_{name} gpsw_{name} 0 {shift['psw']:g}",
        f"Xpsw_{name} pmid_{name} gpsw_{name} vdd_{name} vdd_{name} sky130_fd_pr__pfet_01v8 "
        f"W={P_SWITCH[0]:g} L={P_SWITCH[1]:g} {junctions(P_SWITCH[0])}",
        f"Vgpdio_{name} gpdio_{name} bl_{name} {shift['pdio']:g}",
        f"Xpdio_{name} bl_{name} gpdio_{name} pmid_{name} vdd_{name} sky130_fd_pr__pfet_01v8 "
        f"W={p_w:g} L={p_l:g} {junctions(p_w)}",
        f"Vgnsw_{name} gnsw_{name} vdd_{name} {-shift['nsw']:g}",
        f"Xnsw_{name} nmid_{name} gnsw_{name} 0 0 sky130_fd_pr__nfet_01v8 "
        f"W={N_SWITCH[0]:g} L={N_SWITCH[1]:g} {junctions(N_SWITCH[0])}",
        f"Vgndio_{name} gndio_{name} bl_{name} {-shift['ndio']:g}",
        f"Xndio_{name} bl_{name} gndio_{name} nmid_{name} 0 sky130_fd_pr__nfet_01v8 "
        f"W={n_w:g} L={n_l:g} {junctions(n_w)}",
    ]


def deck(process):
    lines = [f"diode weights, {process}", f'.lib "{sim.model_library()}" {process}', ".param vdd=1.8",
             ".option reltol=1e-6 vntol=1e-9"]
    names = []
    for index, (p_size, n_size) in enumerate(candidates()):
        for shifted in (None, "inject") + DEVICES:
            name = f"c{index}_{shifted or 'none'}"
            names.append(name)
            lines += cell_lines(name, p_size, n_size, shifted)
    lines += [".control", "set num_threads=1"]
    for vdd, temp in CONDITIONS:
        lines += [f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}", "op",
                  f"echo condition {vdd:g} {temp:g}"]
        for name in names:
            lines.append(f"print v(bl_{name}) i(vs_{name})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    """Bitline voltage, and supply current where printed, of every copy, for each condition in order."""
    values, condition = {}, None
    for line in log.splitlines():
        found = re.match(r"condition (\S+) (\S+)", line.strip())
        if found:
            condition = (float(found.group(1)), float(found.group(2)))
            continue
        found = re.match(r"(v\(bl_|i\(vs_)(c\d+_\w+)\)\s*=\s*(\S+)", line.strip())
        if found and condition is not None:
            kind = "v" if found.group(1).startswith("v") else "i"
            values.setdefault(condition, {}).setdefault(found.group(2), {})[kind] = float(found.group(3))
    return values


def run(process, folder):
    values = parse(sim.run(folder, deck(process), timeout=600))
    rows = []
    for vdd, temp in CONDITIONS:
        table = values.get((vdd, temp))
        if table is None:
            raise RuntimeError(f"no operating point at {vdd} V {temp} C for {process}, see {folder}/deck.log")
        for index, ((p_w, p_l), (n_w, n_l)) in enumerate(candidates()):
            base = table[f"c{index}_none"]
            weights = [(table[f"c{index}_{device}"]["v"] - base["v"]) / SHIFT_V for device in DEVICES]
            rows.append({"process": process, "vdd": vdd, "temp": temp, "p_w": p_w, "p_l": p_l, "n_w": n_w,
                         "n_l": n_l, "bitline_v": base["v"], "current_a": -base["i"],
                         "bitline_ohm": (table[f"c{index}_inject"]["v"] - base["v"]) / INJECT_A,
                         **{f"w_{device}": weight for device, weight in zip(DEVICES, weights)}})
    return rows


def format_row(row):
    return ",".join(f"{row[column]}" if isinstance(row[column], str) else f"{row[column]:.6g}"
                    for column in COLUMNS)


# DRIFT WITH MISMATCH ON
# The weights above are those of a cell at its nominal bias. A drawn cell sits up to two sigma of threshold away
# from it, with inversion levels and weights of its own, so the drift of a difference takes cells with the kit's
# mismatch on: CELLS_PER_PAIR cells of each pair of sizes, each on its own supply, with the draws kept from one
# condition to the next. Only the pairs whose nominal drift leaves a chance are run.
CELLS_PER_PAIR = 100
DRIFT_SEED = 1
DRIFT_COLUMNS = ("process", "vdd", "temp", "p_w", "p_l", "n_w", "n_l", "cell", "bitline_v")


def drift_deck(process, pairs, cells=CELLS_PER_PAIR, seed=DRIFT_SEED):
    lines = [f"cell drift with mismatch, {process}", f'.lib "{sim.model_library()}" {process}_mm',
             f".option seed={seed}", ".param vdd=1.8", ".option reltol=1e-6 vntol=1e-9"]
    names = []
    for index, (p_size, n_size) in enumerate(pairs):
        for cell in range(cells):
            name = f"c{index}_{cell}"
            names.append(name)
            lines += cell_lines(name, p_size, n_size, None)
    lines += [".control", "set num_threads=1"]
    for vdd, temp in CONDITIONS:
        lines += [f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}", "op", f"echo condition {vdd:g} {temp:g}"]
        lines += ["print " + " ".join(f"v(bl_{name})" for name in names[start:start + 50])
                  for start in range(0, len(names), 50)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_drift(process, folder, pairs, cells=CELLS_PER_PAIR):
    values = parse(sim.run(folder, drift_deck(process, pairs, cells), timeout=3600))
    rows = []
    for vdd, temp in CONDITIONS:
        table = values.get((vdd, temp))
        if table is None or len(table) != len(pairs) * cells:
            raise RuntimeError(f"bitlines missing at {vdd} V {temp} C for {process}, see {folder}/deck.log")
        for index, ((p_w, p_l), (n_w, n_l)) in enumerate(pairs):
            rows += [{"process": process, "vdd": vdd, "temp": temp, "p_w": p_w, "p_l": p_l, "n_w": n_w, "n_l": n_l,
                      "cell": cell, "bitline_v": table[f"c{index}_{cell}"]["v"]} for cell in range(cells)]
    return rows


def format_drift_row(row):
    return ",".join(f"{row[column]}" if isinstance(row[column], str) else f"{row[column]:.9g}"
                    for column in DRIFT_COLUMNS)
