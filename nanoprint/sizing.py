"""Device sizes of the analog blocks, from the gm/ID and delay tables and the budgets of the plan."""

import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tables import diodes, reader

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
GRID_UM = 0.05

# BUDGETS
CELL_CURRENT_MAX_A = 8e-6  # at tt
# At ss_cold a cell of 0.24 uA left 0.19 mV at a read after a pair change, against 0.007 mV at 0.53 uA, and the
# error falls about as exp(-12 I / uA), so 0.35 uA leaves it near a third of its 0.1 mV row.
CELL_CURRENT_MIN_A = 0.35e-6  # at ss_cold
DIFFERENCE_SIGMA_MIN_MV = 20.0
SIGMA_MARGIN = 1.1
LSB_MAX_MV = 1.0
LSB_TARGET_MV = 0.85  # the estimate reads about 15 % under the measured step
LSB_MIN_MV = 0.6
FULL_CODE_UNITS = 15
MUX_SHARE = 0.1
BITLINE_FF = 60.0  # 16 cells, footer, 16 mux junctions and wire
FRONT_END_INPUT_FF = 100.0
FE_AREA_UM2 = (15.0, 20.0)
FE_SIGMA_MAX_MV = 1.75  # with the latch's third the raw offset stays under 2 mV
FE_PAIR_W_UM = 10.0
FE_PAIR_L_UM = 2.0
FE_TAIL_A = 4e-6  # at tt; the bias branch takes as much again, 8 of the 10 uA budget
FE_MIRROR_W_UM = 4.0
FE_MIRROR_L_UM = 1.0
FE_GAIN_TARGET = 2.1
FE_GAIN_WINDOW = (0.8, 2.5)
LATCH_TAIL_W_UM = 0.42
LATCH_TAIL_L_UM = 0.5
LATCH_P_W_UM = 1.0
LATCH_P_L_UM = 0.15
RESET_INT_W_UM = 0.84
RESET_OUT_W_UM = 0.42
RESET_L_UM = 0.15
FE_CASCODE_W_UM = 10.0
FE_CASCODE_L_UM = 0.5
RAW_SIGMA_MAX_MV = 2.0  # front end and latch together, at the input
WORST_OF_40 = 3.2  # sigmas, worst of 40 seeds at 95 %
RANGE_FACTOR = 1.5
ROW_EDGE_MAX_NS = 2.0

# KIT
MIM_FF_PER_UM2 = {"tt": 2.0, "ss_cold": 2.23, "ff_hot": 1.78}  # combined models, typical, high and low cap
MIM_DW_UM = {"tt": 0.15, "ss_cold": 0.245, "ff_hot": 0.055}
MISMATCH_MV_UM = {"nfet_01v8": 3.356, "pfet_01v8": 5.856, "nfet_01v8_lvt": 5.456}
POLY_SHEET_OHM = {"tt": 325.0, "ss_cold": 370.0, "ff_hot": 277.0}  # res_high_po body, nominal, high and low res
POLY_WIDTH_UM = 0.35
POLY_LENGTH_OFFSET_UM = 0.247
POLY_HEAD_OHM = 684.0  # contact head of the kit's model at 0.35 um
POLY_BODY_MISMATCH = 0.0206  # relative, over the square root of the body's W L in um2
POLY_HEAD_MISMATCH = 0.063  # relative, over the square root of W in um
MIM_MISMATCH_UM = 0.0047  # relative, over the side plus dW in um

# OFFSET WEIGHTS
# Move of the flip point at the front end's input for a threshold shift of one device, by corner. Each was measured
# once on the schematic core with mismatch off and the sizes of cells/: a source in series with the device's gate
# was stepped by +-5 mV (input pairs) or +-10 mV, and the flip point at code 0 was bisected to 0.01 mV by TrimBench
# of nanoprint/trim.py on the three-column deck, challenge 0, so a weight is resolved to about 0.0004. The pairs'
# partners read the same weights with the other sign. The loads and the trim base are no gates: their weights
# follow from I/gm of the front end's pair and from the trim step.
OFFSET_WEIGHTS = {
    "fe_pair": {"tt": 1.0, "ss_cold": 1.0, "ff_hot": 1.0},
    "fe_cascode": {"tt": 0.0047, "ss_cold": 0.0078, "ff_hot": 0.0301},
    "latch_pair": {"tt": 0.4828, "ss_cold": 0.5383, "ff_hot": 0.4906},
    "latch_n": {"tt": 0.0891, "ss_cold": 0.1039, "ff_hot": 0.0871},
    "latch_p": {"tt": 0.0008, "ss_cold": 0.0008, "ff_hot": 0.0066},
    "reset_int": {"tt": 0.0, "ss_cold": 0.0, "ff_hot": 0.0},
    "reset_out": {"tt": 0.0016, "ss_cold": 0.0023, "ff_hot": 0.0008},
    "out_inverter_n": {"tt": 0.0, "ss_cold": 0.0, "ff_hot": 0.0},
    "out_inverter_p": {"tt": 0.0, "ss_cold": 0.0, "ff_hot": 0.0008},
}
OFFSET_WEIGHTS_LATCH_N_UM = (2.0, 0.5)  # the cross-coupled nfets' size at which their weights were measured
# Cross-coupled nfets tried at ss_cold, measured as above: W and L in um, weight, and the decision time on the
# schematic core 0.1 mV past the flip point. The cross-coupled pfets turn on after the decision, so they weigh
# under 0.01 at every corner.
LATCH_N_CANDIDATES = (
    (1.0, 0.15, 0.0754, 7.5),
    (1.0, 0.5, 0.0891, 8.9),
    (2.0, 0.5, 0.1039, 9.8),
    (1.0, 1.0, 0.1168, 11.5),
    (2.0, 1.0, 0.1391, 12.3),
)
# Gate capacitance as the charge of a 0 to vdd swing divided by vdd, at ff_hot (the largest corner), from ngspice
# on W = 1 um devices at two lengths. The area part stays well under the oxide's 8.2 to 8.3 fF/um2, because the
# channel is inverted over only part of the swing.
GATE_FF_PER_UM2 = {"pfet_01v8": 4.98, "nfet_01v8": 6.31}
GATE_EDGE_FF_PER_UM = {"pfet_01v8": 0.37, "nfet_01v8": 0.37}  # overlap and fringe, both sides

# ESTIMATES
# pair drain junction and overlap, latch and reset devices, and the extracted wiring of the drawn core
NODE_PARASITIC_FF = 35.0 + 30.0
ROW_WIRE_FF = 8.0
ROW_SWITCHES = 8  # one cell a column
PWL_SWITCH = ("pfet_01v8", 1.0, 0.5)  # np_cell Xpsw
NWL_SWITCH = ("nfet_01v8", 1.0, 0.15)  # np_cell Xnsw


def mismatch_mv(device, width_um, length_um):
    """Threshold sigma of one device; the kit scales only the nfet_01v8 draw by its geometry factor."""
    sigma = MISMATCH_MV_UM[device] / math.sqrt(width_um * length_um)
    if device == "nfet_01v8":
        sigma *= ((0.064 / length_um + 0.992) * (0.245 / width_um + 0.965)
                  * (0.056 / (width_um * length_um) + 0.999))
    return sigma


def mim_unit_ff(corner, side_um=1.0):
    return MIM_FF_PER_UM2[corner] * (side_um + MIM_DW_UM[corner]) ** 2


def diode_current(device, corner, length_um, volts, width_um):
    return reader.lookup(device, corner, length_um, "id_per_w", at=volts, mode="diode") * width_um


def diode_conductance(device, corner, length_um, volts, width_um):
    gm = reader.lookup(device, corner, length_um, "gm", at=volts, mode="diode")
    gds = reader.lookup(device, corner, length_um, "gds", at=volts, mode="diode")
    return (gm + gds) * width_um


# NP_CELL

def divider(corner, n_length, n_width=0.42, p_length=0.15, p_width=0.42):
    """Bitline voltage and current where the nBlock and pBlock diodes carry the same current; switches ignored."""
    vdd = CORNERS[corner]
    low, high = 0.05, vdd - 0.05
    for _ in range(40):
        middle = (low + high) / 2
        if diode_current("nfet_01v8", corner, n_length, middle, n_width) > \
                diode_current("pfet_01v8", corner, p_length, vdd - middle, p_width):
            high = middle
        else:
            low = middle
    return middle, diode_current("nfet_01v8", corner, n_length, middle, n_width)


def bitline_mismatch(corner, n_length, n_width=0.42, p_length=0.15, p_width=0.42):
    """nBlock share of a bitline's mismatch and the sigma of an adjacent difference in mV."""
    vdd = CORNERS[corner]
    bitline, _ = divider(corner, n_length, n_width, p_length, p_width)
    g_n = diode_conductance("nfet_01v8", corner, n_length, bitline, n_width)
    g_p = diode_conductance("pfet_01v8", corner, p_length, vdd - bitline, p_width)
    n_part = g_n * mismatch_mv("nfet_01v8", n_width, n_length) / (g_n + g_p)
    p_part = g_p * mismatch_mv("pfet_01v8", p_width, p_length) / (g_n + g_p)
    return n_part / (n_part + p_part), math.sqrt(2 * (n_part ** 2 + p_part ** 2))


def size_cell(path=None):
    """Diode sizes from the cell drift table: of the pairs whose drift against the same process holds its
    budget at every process and end, and whose ss_cold current holds the settling floor, the one with the least
    drift against typical for its difference sigma."""
    entries = cell_drift(path)
    fitting = [entry for entry in entries
               if entry["drift_mv"] <= DRIFT_MAX_MV and entry["current_ss_cold_a"] >= CELL_CURRENT_MIN_A]
    if not fitting:
        raise ValueError(f"no pair of the cell drift table holds {DRIFT_MAX_MV} mV of drift with "
                         f"{CELL_CURRENT_MIN_A * 1e6:.2f} uA at ss_cold")
    best = min(fitting, key=lambda entry: entry["drift_typical_mv"] / entry["sigma_mv"])
    (p_width, p_length), (n_width, n_length) = best["pair"]
    if best["current_tt_a"] > CELL_CURRENT_MAX_A:
        raise ValueError(f"bitline current {best['current_tt_a'] * 1e6:.2f} uA at tt exceeds its budget")
    return {"pdio_w": p_width, "pdio_l": p_length, "ndio_w": n_width, "ndio_l": n_length}, best


# NP_MUX8

def switch_resistance(corner, width_um, bitline_v):
    """Triode resistance of an nfet_01v8_lvt switch near zero VDS, from its saturation current at the same VGS."""
    overdrive = CORNERS[corner] - bitline_v - reader.threshold("nfet_01v8_lvt", corner, 0.15)
    saturation = reader.lookup("nfet_01v8_lvt", corner, 0.15, "id_per_w", at=CORNERS[corner] - bitline_v) * width_um
    return overdrive / (2 * saturation)


def bitline_resistance(cell, rows=None):
    """Resistance and voltage of a bitline at ss, 1.62 V and -20 C, simulated in the cell's weight table."""
    rows = reader.cell_weights() if rows is None else rows
    for row in rows:
        if ((row["process"], row["vdd"], row["temp"]) == ("ss", 1.62, -20.0)
                and (row["p_w"], row["p_l"], row["n_w"], row["n_l"])
                == (cell["pdio_w"], cell["pdio_l"], cell["ndio_w"], cell["ndio_l"])):
            return row["bitline_ohm"], row["bitline_v"]
    raise ValueError(f"the cell's weight table holds no ss_cold row for {cell}")


def size_mux(cell):
    # the bitline's own resistance at ss_cold nearly fills the time constant, so the switch gets a tenth of it
    source, bitline = bitline_resistance(cell)
    allowed = source * MUX_SHARE
    width = 0.42
    while switch_resistance("ss_cold", width, bitline) > allowed:
        width += GRID_UM
    width = math.ceil(width - 1e-9)  # whole microns keep the lvt bin and the layout simple
    tau = (source + switch_resistance("ss_cold", width, bitline)) * (BITLINE_FF + FRONT_END_INPUT_FF) * 1e-6
    return {"mux_w": float(width)}, {"switch_ohm": switch_resistance("ss_cold", width, bitline),
                                     "bitline_ohm": source, "allowed_ohm": allowed, "bitline_v": bitline,
                                     "tau_ns": tau}


# NP_PREAMP

def poly_length_um(ohms, corner="tt"):
    """Body length of a res_high_po_0p35 for a resistance, head included."""
    return (ohms - POLY_HEAD_OHM) * POLY_WIDTH_UM / POLY_SHEET_OHM[corner] - POLY_LENGTH_OFFSET_UM


def poly_ohms(length_um, corner):
    return POLY_SHEET_OHM[corner] * (length_um + POLY_LENGTH_OFFSET_UM) / POLY_WIDTH_UM + POLY_HEAD_OHM


def poly_mismatch(length_um, corner="tt"):
    """Relative sigma of a res_high_po_0p35, whose body and contact head draw apart."""
    body = POLY_SHEET_OHM[corner] * (length_um + POLY_LENGTH_OFFSET_UM) / POLY_WIDTH_UM
    total = body + POLY_HEAD_OHM
    return math.hypot(body / total * POLY_BODY_MISMATCH / math.sqrt(POLY_WIDTH_UM * length_um),
                      POLY_HEAD_OHM / total * POLY_HEAD_MISMATCH / math.sqrt(POLY_WIDTH_UM))


def front_end_pair(corner, bias_length):
    """gm/ID of one input device and the tail current."""
    vdd = CORNERS[corner]
    diode = reader.lookup("nfet_01v8", corner, FE_MIRROR_L_UM, "vgs", at=FE_TAIL_A / FE_MIRROR_W_UM,
                          by="id_per_w", mode="diode")
    tail = (vdd - diode) / poly_ohms(bias_length, corner)
    gm_id = reader.lookup("nfet_01v8_lvt", corner, FE_PAIR_L_UM, "gm_id", at=tail / 2 / FE_PAIR_W_UM,
                          by="id_per_w")
    return gm_id, tail


def front_end_gain(corner, bias_length, load_length):
    gm_id, tail = front_end_pair(corner, bias_length)
    return gm_id * tail / 2 * poly_ohms(load_length, corner), tail


def size_preamp():
    area = FE_PAIR_L_UM * FE_PAIR_W_UM
    sigma = math.sqrt(2) * mismatch_mv("nfet_01v8_lvt", FE_PAIR_W_UM, FE_PAIR_L_UM)
    if not FE_AREA_UM2[0] <= area <= FE_AREA_UM2[1] or sigma > FE_SIGMA_MAX_MV:
        raise ValueError(f"front end pair of {area:g} um2 gives {sigma:.2f} mV")

    # bias resistor for the tail current at tt, loads for the gain at tt
    diode = reader.lookup("nfet_01v8", "tt", FE_MIRROR_L_UM, "vgs", at=FE_TAIL_A / FE_MIRROR_W_UM,
                          by="id_per_w", mode="diode")
    bias_length = round(poly_length_um((CORNERS["tt"] - diode) / FE_TAIL_A))
    gm_id = reader.lookup("nfet_01v8_lvt", "tt", FE_PAIR_L_UM, "gm_id", at=FE_TAIL_A / 2 / FE_PAIR_W_UM,
                          by="id_per_w")
    load_length = round(poly_length_um(FE_GAIN_TARGET / (gm_id * FE_TAIL_A / 2)))
    gains = {corner: front_end_gain(corner, bias_length, load_length)[0] for corner in CORNERS}
    if not FE_GAIN_WINDOW[0] <= min(gains.values()) <= max(gains.values()) <= FE_GAIN_WINDOW[1]:
        raise ValueError(f"front end gain {gains} leaves its window")
    return {"fe_w": FE_PAIR_W_UM, "fe_l": FE_PAIR_L_UM, "bias_l": float(bias_length),
            "load_l": float(load_length)}, {"sigma_mv": sigma, "gain": gains}


# NP_COMPARATOR

def size_pair(front_end_sigma_mv, front_end_gain_min, length_um=1.0):
    """Latch pair whose offset, referred through the front end's smallest gain, is a third of the front end's."""
    allowed = front_end_sigma_mv * front_end_gain_min / 3
    width = 1.0
    while math.sqrt(2) * mismatch_mv("nfet_01v8", width, length_um) > allowed:
        width += 1.0
    return {"in_w": width, "in_l": length_um}, math.sqrt(2) * mismatch_mv("nfet_01v8", width, length_um)


def size_latch(values):
    """Cross-coupled nfets: the fastest candidate that keeps the raw offset's sigma at ss_cold within its budget."""
    for width, length, weight, _ in sorted(LATCH_N_CANDIDATES, key=lambda candidate: candidate[3]):
        trial = {**values, "latch_n_w": width, "latch_n_l": length}
        if offset_budget(trial, "ss_cold", {"latch_n": weight})[1] <= RAW_SIGMA_MAX_MV:
            return {"latch_n_w": width, "latch_n_l": length}
    raise ValueError(f"no cross-coupled nfet keeps the raw offset under {RAW_SIGMA_MAX_MV} mV at ss_cold")


# NP_TRIM

def trim_lsb_mv(corner, base_units, pair_width, gain, pair_length=1.0):
    """Step at the front end's input: the unit's share of the node, times I/gm of the latch pair carrying half of
    the tail's current, over the front end's gain."""
    tail = reader.lookup("nfet_01v8", corner, LATCH_TAIL_L_UM, "id_per_w", at=CORNERS[corner]) * LATCH_TAIL_W_UM
    gm_id = reader.lookup("nfet_01v8", corner, pair_length, "gm_id", at=tail / 2 / pair_width, by="id_per_w")
    unit = mim_unit_ff(corner)
    return unit / (base_units * unit + NODE_PARASITIC_FF) * 1e3 / gm_id / gain


def size_trim(pair_width, gains):
    """Smallest base whose estimated step meets its target and whose node is three times the full code."""
    base = 1
    while max(trim_lsb_mv(corner, base, pair_width, gains[corner]) for corner in CORNERS) > LSB_TARGET_MV or \
            min(base + NODE_PARASITIC_FF / mim_unit_ff(corner) for corner in CORNERS) < 3 * FULL_CODE_UNITS:
        base += 1
    steps = {corner: trim_lsb_mv(corner, base, pair_width, gains[corner]) for corner in CORNERS}
    if min(steps.values()) < LSB_MIN_MV:
        raise ValueError("no base count keeps the trim step inside its window at every corner")
    return {"base_units": base}, steps


# OFFSET BUDGET

BUDGET_SIZES = ("fe_w", "fe_l", "bias_l", "load_l", "in_w", "in_l", "latch_n_w", "latch_n_l", "base_units")
FRONT_END_SHARES = ("fe_pair", "fe_cascode", "fe_loads")


def budget_devices(values):
    """Weight key, model, W and L of every device pair of the front end and the latch with a measured weight.

    The front end's tail, bias resistor and diode, the latch's tail and its clock buffer move both sides alike, and
    the mux switches carry no DC current, so none of them is here.
    """
    return (
        ("fe_pair", "nfet_01v8_lvt", values["fe_w"], values["fe_l"]),
        ("fe_cascode", "nfet_01v8_lvt", FE_CASCODE_W_UM, FE_CASCODE_L_UM),
        ("latch_pair", "nfet_01v8", values["in_w"], values["in_l"]),
        ("latch_n", "nfet_01v8", values["latch_n_w"], values["latch_n_l"]),
        ("latch_p", "pfet_01v8", LATCH_P_W_UM, LATCH_P_L_UM),
        ("reset_int", "pfet_01v8", RESET_INT_W_UM, RESET_L_UM),
        ("reset_out", "pfet_01v8", RESET_OUT_W_UM, RESET_L_UM),
        ("out_inverter_n", "nfet_01v8", 0.42, 0.15),
        ("out_inverter_p", "pfet_01v8", 0.42, 0.15),
    )


def offset_budget(values, corner, weights=None):
    """Sigma of each pair's share of the raw offset at the front end's input in mV, and of their sum.

    weights replaces measured weights by name, for a size that was not measured at every corner.
    """
    missing = [key for key in BUDGET_SIZES if key not in values]
    if missing:
        raise ValueError(f"offset budget without {', '.join(missing)}")
    weights = weights or {}
    if "latch_n" not in weights and (values["latch_n_w"], values["latch_n_l"]) != OFFSET_WEIGHTS_LATCH_N_UM:
        raise ValueError(f"latch nfet weights were measured at {OFFSET_WEIGHTS_LATCH_N_UM}, "
                         f"not at {(values['latch_n_w'], values['latch_n_l'])}")
    shares = {}
    for name, model, width, length in budget_devices(values):
        weight = weights.get(name, OFFSET_WEIGHTS[name].get(corner))
        if weight is None:
            raise ValueError(f"no measured weight of {name} at {corner}")
        shares[name] = math.sqrt(2) * abs(weight) * mismatch_mv(model, width, length)

    # loads through I/gm of the pair, base units through the trim step
    gm_id = front_end_pair(corner, values["bias_l"])[0]
    shares["fe_loads"] = math.sqrt(2) * poly_mismatch(values["load_l"], corner) * 1e3 / gm_id
    gain = front_end_gain(corner, values["bias_l"], values["load_l"])[0]
    step = trim_lsb_mv(corner, values["base_units"], values["in_w"], gain, values["in_l"])
    unit_spread = MIM_MISMATCH_UM / (1 + MIM_DW_UM[corner])
    shares["trim_base"] = math.sqrt(2) * step * math.sqrt(values["base_units"]) * unit_spread
    return shares, math.sqrt(sum(share ** 2 for share in shares.values()))


def offset_figures(values):
    """Budget at each corner, with the worst of 40 seeds, the range it asks and the latch's part of it."""
    figures = {}
    for corner in CORNERS:
        shares, total = offset_budget(values, corner)
        front_end = math.sqrt(sum(shares[name] ** 2 for name in FRONT_END_SHARES))
        latch = math.sqrt(sum(share ** 2 for name, share in shares.items() if name not in FRONT_END_SHARES))
        worst = WORST_OF_40 * total
        figures[corner] = {"shares": shares, "sigma_mv": total, "worst_mv": worst,
                           "range_asked_mv": RANGE_FACTOR * worst, "latch_ratio": latch / front_end}
    return figures


# NP_ROWDRV

def gate_ff(device, width_um, length_um):
    return GATE_FF_PER_UM2[device] * width_um * length_um + GATE_EDGE_FF_PER_UM[device] * width_um


def row_line_ff(switch):
    return ROW_SWITCHES * gate_ff(*switch) + ROW_WIRE_FF


def size_row_driver():
    """Smallest kit inverter whose edge on the heavier row line meets its limit at every corner."""
    loads = {"pwl": row_line_ff(PWL_SWITCH), "nwl": row_line_ff(NWL_SWITCH)}
    load = max(max(loads.values()), 20.0)  # the delay table starts at 20 fF
    for cell in ("inv_1", "inv_2", "inv_4"):
        edges = [reader.delay(cell, corner, load, edge)[1] for corner in CORNERS for edge in ("rise", "fall")]
        if max(edges) < ROW_EDGE_MAX_NS:
            return {"row_cell": f"sky130_fd_sc_hd__{cell}"}, {"edge_ns": max(edges), "load_ff": loads}
    raise ValueError("no inverter meets the row-line edge")


# CELL DRIFT

CELL_DEVICES = {"pdio": "pfet_01v8", "ndio": "nfet_01v8", "psw": "pfet_01v8", "nsw": "nfet_01v8"}
REFERENCE_CONDITION = (1.8, 27.0)


def cell_sigmas_mv(p_size, n_size):
    sizes_um = {"pdio": p_size, "ndio": n_size, "psw": diodes.P_SWITCH, "nsw": diodes.N_SWITCH}
    return {device: mismatch_mv(CELL_DEVICES[device], *sizes_um[device]) for device in CELL_DEVICES}


def diode_table(rows=None):
    """For each pair of diode sizes: difference sigma, currents, weights and the drift they give.

    An adjacent difference holds two cells, so each sigma is the root of twice the sum of each device's weight
    times its threshold sigma squared. The drift of a difference between a condition and the same process at
    1.8 V and 27 C takes the change of each weight in place of the weight.
    """
    rows = reader.cell_weights() if rows is None else rows
    table = {}
    for row in rows:
        size = ((row["p_w"], row["p_l"]), (row["n_w"], row["n_l"]))
        table.setdefault(size, {})[(row["process"], row["vdd"], row["temp"])] = row
    result = []
    for (p_size, n_size), points in table.items():
        sigmas = cell_sigmas_mv(p_size, n_size)

        def spread(weights):
            return math.sqrt(2 * sum((weights[device] * sigmas[device]) ** 2 for device in CELL_DEVICES))

        reference = {process: points[(process, *REFERENCE_CONDITION)] for process in diodes.PROCESSES}
        drift = {}
        for (process, vdd, temp), row in points.items():
            if (vdd, temp) != REFERENCE_CONDITION:
                drift[(process, vdd, temp)] = spread({device: row[f"w_{device}"] - reference[process][f"w_{device}"]
                                                      for device in CELL_DEVICES})
        result.append({
            "p_size": p_size, "n_size": n_size,
            "sigma_mv": spread({device: reference["tt"][f"w_{device}"] for device in CELL_DEVICES}),
            "sigma_min_mv": min(spread({device: row[f"w_{device}"] for device in CELL_DEVICES})
                                for row in points.values()),
            "current_tt_a": reference["tt"]["current_a"],
            "current_ss_cold_a": points[("ss", 1.62, -20.0)]["current_a"],
            "weights": {key: (row["w_pdio"], row["w_ndio"]) for key, row in points.items()},
            "drift_mv": drift, "drift_max_mv": max(drift.values()),
        })
    return result


def worst_by_process(drift_mv):
    """Worst drift of each process over its conditions."""
    return {process: max(value for (name, _, _), value in drift_mv.items() if name == process)
            for process in diodes.PROCESSES}


def print_diode_table():
    table = diode_table()
    print("np_cell diodes: difference sigma, currents and drift of an adjacent difference against the same process"
          " at 1.8 V 27 C (weight table, mismatch off)")
    print(f"  {'pfet W x L':>12}{'nfet W x L':>12}{'sigma tt':>10}{'least':>8}{'I tt uA':>9}{'I ss_cold':>10}"
          f"{'drift tt':>10}{'drift ss':>10}{'drift ff':>10}")
    for entry in table:
        worst = worst_by_process(entry["drift_mv"])
        print(f"  {'%g x %g' % entry['p_size']:>12}{'%g x %g' % entry['n_size']:>12}{entry['sigma_mv']:10.1f}"
              f"{entry['sigma_min_mv']:8.1f}{entry['current_tt_a'] * 1e6:9.2f}{entry['current_ss_cold_a'] * 1e6:10.2f}"
              + "".join(f"{worst[process]:10.2f}" for process in diodes.PROCESSES))
    print("  weights dVbl/dVt of the pBlock and nBlock diodes, at 1.8 V 27 C and the four ends (V, C):")
    for entry in table:
        cells = []
        for process in diodes.PROCESSES:
            for (name, vdd, temp), (w_p, w_n) in sorted(entry["weights"].items()):
                if name == process:
                    cells.append(f"{process} {vdd:g}/{temp:g} {w_p:+.3f} {w_n:+.3f}")
        print(f"  {'%g x %g' % entry['p_size']} / {'%g x %g' % entry['n_size']}: " + "; ".join(cells))


# Pairs whose nominal drift leaves a chance of meeting the budget with mismatch on, which reads higher, whose
# difference sigma is not far under the plan's 20 mV, and whose ss_cold current is near the settling floor
DRIFT_NOMINAL_MAX_MV = 1.0
DRIFT_SIGMA_FLOOR_MV = 11.0
DRIFT_CURRENT_FLOOR_A = 0.25e-6
DRIFT_JOBS = 5
DRIFT_MAX_MV = 0.7
CELL_DRIFT = Path(__file__).resolve().parent.parent / "tables" / "cell_drift.csv"
CELL_DRIFT_COLUMNS = ("p_w", "p_l", "n_w", "n_l", "process", "sigma_mv", "drift_mv", "drift_typical_mv",
                      "current_tt_a", "current_ss_cold_a")


def drift_pairs(table=None):
    table = diode_table() if table is None else table
    return [entry for entry in table
            if entry["drift_max_mv"] <= DRIFT_NOMINAL_MAX_MV and entry["sigma_mv"] >= DRIFT_SIGMA_FLOOR_MV
            and entry["current_ss_cold_a"] >= DRIFT_CURRENT_FLOOR_A]


def run_drift(out=Path("build/tables"), summary=CELL_DRIFT):
    """Cells with the kit's mismatch on for each chosen pair at the three processes; writes drift.csv and the
    committed cell drift table."""
    # One deck a pair and process: with the kit's mismatch each device takes about 0.7 MB in ngspice, and one deck
    # of every pair (2200 cells) took 6.5 GB and was stopped for lack of memory.
    entries = drift_pairs()
    with ThreadPoolExecutor(max_workers=DRIFT_JOBS) as pool:
        jobs = [pool.submit(diodes.run_drift, process, out / "run" / f"drift_{process}_{index}",
                            [(entry["p_size"], entry["n_size"])])
                for process in diodes.PROCESSES for index, entry in enumerate(entries)]
    lines = [diodes.format_drift_row(row) for job in jobs for row in job.result()]
    (out / "drift.csv").write_text(",".join(diodes.DRIFT_COLUMNS) + "\n" + "".join(line + "\n" for line in lines))
    currents = {(entry["p_size"], entry["n_size"]): entry for entry in entries}
    rows = []
    for entry in drift_table(out / "drift.csv"):
        nominal = currents[entry["pair"]]
        for process in diodes.PROCESSES:
            rows.append([*entry["pair"][0], *entry["pair"][1], process, f"{entry['sigma_mv'][process]:.3f}",
                         f"{entry['drift_by_process_mv'][process]:.3f}",
                         f"{entry['drift_typical_by_process_mv'][process]:.3f}",
                         f"{nominal['current_tt_a']:.4g}", f"{nominal['current_ss_cold_a']:.4g}"])
    summary.write_text(
        f"# generated by make drift (python -m nanoprint.sizing --drift): {diodes.CELLS_PER_PAIR} cells a pair, "
        f"seed {diodes.DRIFT_SEED}, schematic cell; mV of a difference, worst of the four ends\n"
        + ",".join(CELL_DRIFT_COLUMNS) + "\n" + "".join(",".join(f"{value:g}" if isinstance(value, float) else value
                                                               for value in row) + "\n" for row in rows))


def drift_table(path=Path("build/tables/drift.csv")):
    """For each pair: difference sigma at 1.8 V 27 C and the drift sigma of a difference at every condition, against
    the same process at 1.8 V 27 C and against tt there (the same seed draws the same mismatch at every process).

    A difference holds two independent cells, so both sigmas are the root of 2 times the cells' own.
    """
    cells = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            pair = ((float(row["p_w"]), float(row["p_l"])), (float(row["n_w"]), float(row["n_l"])))
            key = (row["process"], float(row["vdd"]), float(row["temp"]))
            cells.setdefault(pair, {}).setdefault(key, {})[int(row["cell"])] = float(row["bitline_v"])
    result = []
    for pair, points in cells.items():
        sigma, drift, typical = {}, {}, {}
        for process in diodes.PROCESSES:
            reference = points[(process, *REFERENCE_CONDITION)]
            sigma[process] = _spread(list(reference.values()))
            for (name, vdd, temp), bitlines in points.items():
                if name == process and (vdd, temp) != REFERENCE_CONDITION:
                    drift[(name, vdd, temp)] = _spread([bitlines[cell] - reference[cell] for cell in reference])
        base = points[("tt", *REFERENCE_CONDITION)]
        for key, bitlines in points.items():
            if key != ("tt", *REFERENCE_CONDITION):
                typical[key] = _spread([bitlines[cell] - base[cell] for cell in base])
        result.append({"pair": pair, "sigma_mv": sigma, "drift_mv": drift, "drift_max_mv": max(drift.values()),
                       "drift_by_process_mv": worst_by_process(drift),
                       "drift_typical_by_process_mv": worst_by_process(typical)})
    return result


def _spread(values_v):
    mean = sum(values_v) / len(values_v)
    return math.sqrt(2 * sum((value - mean) ** 2 for value in values_v) / (len(values_v) - 1)) * 1e3


def cell_drift(path=None):
    """The committed cell drift table: for each pair its least sigma and worst drifts over the processes."""
    path = CELL_DRIFT if path is None else Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or set(rows[0]) != set(CELL_DRIFT_COLUMNS):
        raise ValueError(f"{path} holds no cell drift table with columns {', '.join(CELL_DRIFT_COLUMNS)}")
    pairs = {}
    for row in rows:
        pair = ((float(row["p_w"]), float(row["p_l"])), (float(row["n_w"]), float(row["n_l"])))
        pairs.setdefault(pair, {})[row["process"]] = {column: float(row[column]) for column in CELL_DRIFT_COLUMNS[5:]}
    entries = []
    for pair, processes in pairs.items():
        if set(processes) != set(diodes.PROCESSES):
            raise ValueError(f"{path} holds {sorted(processes)} for {pair}, not {', '.join(diodes.PROCESSES)}")
        values = list(processes.values())
        entries.append({
            "pair": pair, "by_process": processes,
            "sigma_mv": min(value["sigma_mv"] for value in values),
            "drift_mv": max(value["drift_mv"] for value in values),
            "drift_typical_mv": max(value["drift_typical_mv"] for value in values),
            "current_tt_a": values[0]["current_tt_a"], "current_ss_cold_a": values[0]["current_ss_cold_a"],
        })
    return entries


def print_cell_drift(path=None):
    entries = cell_drift(path)
    print("np_cell drift with mismatch on (cell drift table): least sigma of a difference at 1.8 V 27 C, worst drift"
          " against the same process and against tt there, mV, and the nominal currents")
    print(f"  {'pfet W x L':>12}{'nfet W x L':>12}{'sigma':>8}{'drift':>8}{'vs tt':>8}{'ratio %':>9}"
          f"{'I tt uA':>9}{'I ss_cold':>10}")
    for entry in sorted(entries, key=lambda entry: entry["drift_typical_mv"] / entry["sigma_mv"]):
        notes = []
        if entry["drift_mv"] > DRIFT_MAX_MV:
            notes.append(f"drift over {DRIFT_MAX_MV:g}")
        if entry["current_ss_cold_a"] < CELL_CURRENT_MIN_A:
            notes.append(f"under {CELL_CURRENT_MIN_A * 1e6:g} uA")
        print(f"  {'%g x %g' % entry['pair'][0]:>12}{'%g x %g' % entry['pair'][1]:>12}{entry['sigma_mv']:8.1f}"
              f"{entry['drift_mv']:8.2f}{entry['drift_typical_mv']:8.2f}"
              f"{100 * entry['drift_typical_mv'] / entry['sigma_mv']:9.1f}{entry['current_tt_a'] * 1e6:9.2f}"
              f"{entry['current_ss_cold_a'] * 1e6:10.3f}  " + ", ".join(notes))


def sizes():
    cell, drift_figures = size_cell()
    mux, mux_figures = size_mux(cell)
    preamp, preamp_figures = size_preamp()
    pair, pair_sigma = size_pair(preamp_figures["sigma_mv"], min(preamp_figures["gain"].values()))
    trim, steps = size_trim(pair["in_w"], preamp_figures["gain"])
    latch = size_latch({**preamp, **pair, **trim})
    driver, row = size_row_driver()
    values = {**cell, **mux, **preamp, **pair, **latch, **trim, **driver}
    return values, {
        "cell": drift_figures, "mux": mux_figures, "preamp": preamp_figures, "pair_sigma_mv": pair_sigma,
        "lsb_mv": steps, "row": row, "offset": offset_figures(values),
        "difference_sigma_mv": {corner: bitline_mismatch(corner, cell["ndio_l"], cell["ndio_w"], cell["pdio_l"],
                                                         cell["pdio_w"])[1] for corner in CORNERS},
    }


def main():
    values, figures = sizes()
    print("np_cell")
    cell = figures["cell"]
    print(f"  pBlock diode pfet_01v8 W={values['pdio_w']:g} L={values['pdio_l']:g}, nBlock diode nfet_01v8 "
          f"W={values['ndio_w']:g} L={values['ndio_l']:g}: least drift against tt per sigma of the cell drift table "
          f"with at most {DRIFT_MAX_MV:g} mV against the same process and {CELL_CURRENT_MIN_A * 1e6:g} uA at ss_cold")
    print(f"    sigma {cell['sigma_mv']:.1f} mV, drift {cell['drift_mv']:.2f} mV, against tt "
          f"{cell['drift_typical_mv']:.2f} mV, {cell['current_tt_a'] * 1e6:.2f} uA at tt and "
          f"{cell['current_ss_cold_a'] * 1e6:.3f} uA at ss_cold (mismatch on, schematic)")
    for corner in CORNERS:
        print(f"    {corner}: difference sigma {figures['difference_sigma_mv'][corner]:.1f} mV from the gm/ID tables")
    mux = figures["mux"]
    print("np_mux8")
    print(f"  switch nfet_01v8_lvt W={values['mux_w']:g} L=0.15, {mux['switch_ohm'] / 1e3:.1f} kohm at ss_cold "
          f"({mux['bitline_v']:.3f} V bitline), {mux['allowed_ohm'] / 1e3:.1f} kohm allowed beside the "
          f"bitline's {mux['bitline_ohm'] / 1e3:.1f} kohm; time constant {mux['tau_ns']:.1f} ns with "
          f"{BITLINE_FF + FRONT_END_INPUT_FF:g} fF")
    preamp = figures["preamp"]
    print("np_preamp")
    print(f"  pair nfet_01v8_lvt W={values['fe_w']:g} L={values['fe_l']:g}, sigma {preamp['sigma_mv']:.2f} mV")
    print(f"  bias res_high_po_0p35 l={values['bias_l']:g}, loads l={values['load_l']:g}")
    for corner, gain in preamp["gain"].items():
        print(f"    {corner}: gain {gain:.2f}")
    print("np_comparator")
    print(f"  input pair nfet_01v8 W={values['in_w']:g} L={values['in_l']:g}, "
          f"pair offset sigma {figures['pair_sigma_mv']:.2f} mV")
    print(f"  cross-coupled nfets nfet_01v8 W={values['latch_n_w']:g} L={values['latch_n_l']:g}, the fastest of "
          f"{len(LATCH_N_CANDIDATES)} measured sizes with the raw sigma at most {RAW_SIGMA_MAX_MV} mV at ss_cold")
    print("np_trim")
    print(f"  base of {values['base_units']} units, smallest count with every estimated step at most "
          f"{LSB_TARGET_MV} mV")
    for corner, step in figures["lsb_mv"].items():
        print(f"    {corner}: estimated step {step:.2f} mV, range {15 * step:.1f} mV")
    offset = figures["offset"]
    print("offset budget: sigma of each pair at the front end's input in mV, weights measured on the schematic core")
    print(f"  {'':16}{'W x L um':>12}" + "".join(f"{corner:>10}" for corner in CORNERS))
    sizes_um = {name: f"{width:g} x {length:g}" for name, _, width, length in budget_devices(values)}
    sizes_um["fe_loads"] = f"0.35 x {values['load_l']:g}"
    sizes_um["trim_base"] = f"{values['base_units']} x 1 x 1"
    for name in offset["tt"]["shares"]:
        print(f"  {name:16}{sizes_um[name]:>12}" + "".join(f"{offset[c]['shares'][name]:10.3f}" for c in CORNERS))
    rows = (("total sigma", "sigma_mv"), (f"worst of 40, {WORST_OF_40:g} sigma", "worst_mv"),
            (f"range asked, {RANGE_FACTOR:g} x worst", "range_asked_mv"), ("latch / front end", "latch_ratio"))
    for label, key in rows:
        print(f"  {label:28}" + "".join(f"{offset[c][key]:10.3f}" for c in CORNERS))
    print(f"  {'estimated range, 15 steps':28}" + "".join(f"{15 * figures['lsb_mv'][c]:10.3f}" for c in CORNERS))
    print("np_rowdrv")
    row = figures["row"]
    print(f"  {values['row_cell']}, PWL {row['load_ff']['pwl']:.1f} fF, NWL {row['load_ff']['nwl']:.1f} fF, "
          f"slowest row-line edge {row['edge_ns']:.2f} ns")
    print_diode_table()
    print_cell_drift()
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--drift"]:
        run_drift()
    sys.exit(main())
