"""Device sizes of the analog blocks, from the gm/ID and delay tables and the budgets of the plan."""

import math
import sys

from tables import reader

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
GRID_UM = 0.05

# BUDGETS
CELL_CURRENT_MAX_A = 8e-6  # at tt
CELL_CURRENT_MIN_A = 0.3e-6  # at ss_cold
CELL_CURRENT_MARGIN = 1.5
DIFFERENCE_SIGMA_MIN_MV = 20.0
SIGMA_MARGIN = 1.1
PAIR_SIGMA_MAX_MV = 1.25  # half of the 2.5 mV raw offset budget, the latch takes the rest
PAIR_WIDTH_STEP_UM = 10.0
LSB_MAX_MV = 1.0  # with up to 1 mV of kickback the residual stays within 2 mV
LSB_MIN_MV = 0.6
ROW_EDGE_MAX_NS = 2.0

# KIT
MIM_FF_PER_UM2 = {"tt": 2.0, "ss_cold": 2.23, "ff_hot": 1.78}  # combined models, typical, high and low cap
MIM_DW_UM = {"tt": 0.15, "ss_cold": 0.245, "ff_hot": 0.055}
MISMATCH_MV_UM = {"nfet_01v8": 3.356, "pfet_01v8": 5.856, "nfet_01v8_lvt": 5.456}

# ESTIMATES
# pair drain junction (11.6 um2, 80.6 um), its overlap capacitance, latch and reset devices
NODE_PARASITIC_FF = 35.0
ROW_LINE_FF = 16 * 1.5 + 8.0  # eight cells of two switch gates each side, and the wire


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


def size_cell():
    # pBlock diode at minimum width: the longest table length that still feeds the ss_cold bitline,
    # checked against the longest nBlock candidate, which draws the least current
    p_length = max(length for length in reader.lengths("pfet_01v8", "ss_cold")
                   if divider("ss_cold", 0.5, p_length=length)[1] >= CELL_CURRENT_MIN_A * CELL_CURRENT_MARGIN)

    # nBlock diode: closest to half of the mismatch, keeping the difference sigma above its budget
    candidates = []
    length = 0.15
    while length <= 0.5 + 1e-9:
        shares = [bitline_mismatch(corner, length, p_length=p_length) for corner in CORNERS]
        if min(sigma for _, sigma in shares) >= DIFFERENCE_SIGMA_MIN_MV * SIGMA_MARGIN:
            candidates.append((abs(shares[0][0] - 0.5), round(length, 2)))
        length += GRID_UM
    n_length = min(candidates)[1]
    figures = {corner: divider(corner, n_length, p_length=p_length) for corner in CORNERS}
    if figures["tt"][1] > CELL_CURRENT_MAX_A:
        raise ValueError(f"bitline current {figures['tt'][1] * 1e6:.2f} uA at tt exceeds its budget")
    return {"pdio_w": 0.42, "pdio_l": p_length, "ndio_w": 0.42, "ndio_l": n_length}, figures


# NP_COMPARATOR

def size_pair(length_um=0.5):
    width = PAIR_WIDTH_STEP_UM
    while math.sqrt(2) * mismatch_mv("nfet_01v8", width, length_um) > PAIR_SIGMA_MAX_MV:
        width += PAIR_WIDTH_STEP_UM
    return {"in_w": width, "in_l": length_um}, math.sqrt(2) * mismatch_mv("nfet_01v8", width, length_um)


# NP_TRIM

def trim_lsb_mv(corner, base_units, pair_length=0.5):
    """Step of one unit: its share of the node times ID/gm of the pair, taken at the weak-inversion plateau."""
    plateau = max(row["gm_id"] for row in reader.curve("nfet_01v8", corner, pair_length) if row["vgs"] > 0.2)
    unit = mim_unit_ff(corner)
    return unit / (base_units * unit + NODE_PARASITIC_FF) * 1e3 / plateau


def size_trim():
    base = 1
    while max(trim_lsb_mv(corner, base) for corner in CORNERS) > LSB_MAX_MV:
        base += 1
    steps = {corner: trim_lsb_mv(corner, base) for corner in CORNERS}
    if min(steps.values()) < LSB_MIN_MV:
        raise ValueError("no base count keeps the trim step inside its window at every corner")
    return {"base_units": base}, steps


# NP_ROWDRV

def size_row_driver():
    for cell in ("inv_1", "inv_2", "inv_4"):
        edges = [reader.delay(cell, corner, max(ROW_LINE_FF, 20.0), edge)[1]
                 for corner in CORNERS for edge in ("rise", "fall")]
        if max(edges) < ROW_EDGE_MAX_NS:
            return {"row_cell": f"sky130_fd_sc_hd__{cell}"}, max(edges)
    raise ValueError("no inverter meets the row-line edge")


def sizes():
    cell, divider_figures = size_cell()
    pair, pair_sigma = size_pair()
    trim, steps = size_trim()
    driver, edge = size_row_driver()
    return {**cell, **pair, **trim, **driver}, {
        "divider": divider_figures, "pair_sigma_mv": pair_sigma, "lsb_mv": steps, "row_edge_ns": edge,
        "difference_sigma_mv": {corner: bitline_mismatch(corner, cell["ndio_l"], p_length=cell["pdio_l"])[1]
                                for corner in CORNERS},
    }


def main():
    values, figures = sizes()
    print("np_cell")
    print(f"  pBlock diode pfet_01v8 W={values['pdio_w']} L={values['pdio_l']}, "
          f"the longest table length with {CELL_CURRENT_MIN_A * CELL_CURRENT_MARGIN * 1e6:.2f} uA at ss_cold")
    print(f"  nBlock diode nfet_01v8 W={values['ndio_w']} L={values['ndio_l']}, nBlock share nearest half")
    for corner, (bitline, current) in figures["divider"].items():
        print(f"    {corner}: bitline {bitline:.3f} V, {current * 1e6:.2f} uA, "
              f"difference sigma {figures['difference_sigma_mv'][corner]:.1f} mV")
    print("np_comparator")
    print(f"  input pair nfet_01v8 W={values['in_w']:g} L={values['in_l']}, "
          f"pair offset sigma {figures['pair_sigma_mv']:.2f} mV")
    print("np_trim")
    print(f"  base of {values['base_units']} units, smallest count with every step at most {LSB_MAX_MV} mV")
    for corner, step in figures["lsb_mv"].items():
        print(f"    {corner}: estimated step {step:.2f} mV, range {15 * step:.1f} mV")
    print("np_rowdrv")
    print(f"  {values['row_cell']}, slowest row-line edge {figures['row_edge_ns']:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
