import math
import re
from pathlib import Path

import pytest

from nanoprint import sizing

CELLS = Path(__file__).resolve().parent.parent / "cells"


def device(cell, name):
    text = (CELLS / f"{cell}.spice").read_text()
    found = re.search(rf"^{name}\s.*?\bW=([\d.]+)\s+L=([\d.]+)", text, re.MULTILINE | re.IGNORECASE)
    assert found, f"{name} is missing from {cell}"
    return float(found.group(1)), float(found.group(2))


@pytest.fixture(scope="module")
def computed():
    return sizing.sizes()[0]


def test_cell_carries_sizes(computed):
    assert device("np_cell", "Xpdio") == (computed["pdio_w"], computed["pdio_l"])
    assert device("np_cell", "Xndio") == (computed["ndio_w"], computed["ndio_l"])


def test_pair_carries_sizes(computed):
    for name in ("Xin1", "Xin2"):
        assert device("np_comparator", name) == (computed["in_w"], computed["in_l"])


def test_mux_switch_carries_size(computed):
    text = (CELLS / "np_mux8.spice").read_text()
    widths = re.findall(r"^Xtg_n\d .*sky130_fd_pr__nfet_01v8_lvt W=([\d.]+) L=0.15", text, re.MULTILINE)
    assert len(widths) == 8
    assert {float(width) for width in widths} == {computed["mux_w"]}


def test_front_end_carries_sizes(computed):
    for name in ("Xin1", "Xin2"):
        assert device("np_preamp", name) == (computed["fe_w"], computed["fe_l"])
    text = (CELLS / "np_preamp.spice").read_text()
    lengths = dict(re.findall(r"^(XR\w+) .*res_high_po_0p35 l=([\d.]+)", text, re.MULTILINE))
    assert float(lengths["XRb"]) == computed["bias_l"]
    assert float(lengths["XRl1"]) == float(lengths["XRl2"]) == computed["load_l"]


def test_front_end_gain_window():
    figures = sizing.size_preamp()[1]
    assert all(0.8 <= gain <= 2.5 for gain in figures["gain"].values())
    # 20 um2 of nfet_01v8_lvt: 5.456 mV um over sqrt(20), times sqrt(2) for the pair
    assert figures["sigma_mv"] == pytest.approx(1.725, abs=0.005)


def test_poly_resistance():
    # 325 ohm a square over 0.35 um at tt, 0.247 um of extra body and a 684 ohm head
    assert sizing.poly_ohms(56, "tt") == pytest.approx(52.9e3, rel=0.01)
    assert sizing.poly_length_um(sizing.poly_ohms(100, "tt")) == pytest.approx(100)
    assert sizing.poly_ohms(56, "ss_cold") > sizing.poly_ohms(56, "tt") > sizing.poly_ohms(56, "ff_hot")


def test_trim_base_count(computed):
    text = (CELLS / "np_trim.spice").read_text()
    base = re.findall(r"^XB\d+ node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1$", text, re.MULTILINE)
    assert len(base) == computed["base_units"]


def test_row_driver_cell(computed):
    text = (CELLS / "np_rowdrv.spice").read_text()
    cells = set(re.findall(r"(sky130_fd_sc_hd__\w+)", text))
    assert cells == {computed["row_cell"]}


def test_kit_mismatch_factor():
    # the kit's nfet_01v8 draw is 3.356 mV um, times 4.15 at the minimum device and about 1.1 at L = 0.5 um
    minimum = sizing.mismatch_mv("nfet_01v8", 0.42, 0.15) * math.sqrt(0.42 * 0.15) / 3.356
    assert minimum == pytest.approx(4.15, abs=0.01)
    long = sizing.mismatch_mv("nfet_01v8", 5.0, 0.5) * math.sqrt(5.0 * 0.5) / 3.356
    assert long == pytest.approx(1.16, abs=0.01)
    assert sizing.mismatch_mv("pfet_01v8", 1.0, 1.0) == pytest.approx(5.856)


def test_mim_unit():
    # 1 x 1 um is 2.65 fF at typical, 3.46 fF at high cap and 2.0 fF at low cap
    assert sizing.mim_unit_ff("tt") == pytest.approx(2.645, abs=0.01)
    assert sizing.mim_unit_ff("ss_cold") == pytest.approx(3.46, abs=0.01)
    assert sizing.mim_unit_ff("ff_hot") == pytest.approx(1.99, abs=0.01)


def test_latch_carries_sizes(computed):
    for name in ("Xln1", "Xln2"):
        assert device("np_comparator", name) == (computed["latch_n_w"], computed["latch_n_l"])


def test_offset_budget(computed):
    shares, total = sizing.offset_budget(computed, "ss_cold")
    # 20 um2 of nfet_01v8_lvt at weight 1, and the 2 x 0.5 um cross-coupled nfets at their measured 0.1039
    assert shares["fe_pair"] == pytest.approx(1.725, abs=0.005)
    assert shares["latch_n"] == pytest.approx(math.sqrt(2) * 0.1039 * 3.356 * 1.12 * 1.0875 * 1.055, rel=1e-3)
    assert total == pytest.approx(math.sqrt(sum(share ** 2 for share in shares.values())))
    figures = sizing.offset_figures(computed)["ss_cold"]
    assert figures["range_asked_mv"] == pytest.approx(1.5 * 3.2 * total)


def test_offset_budget_needs_every_input(computed):
    values = dict(computed)
    del values["latch_n_w"]
    with pytest.raises(ValueError, match="latch_n_w"):
        sizing.offset_budget(values, "tt")
    with pytest.raises(ValueError, match="measured at"):
        sizing.offset_budget({**computed, "latch_n_w": 1.0}, "tt")
    with pytest.raises(ValueError, match="no measured weight"):
        sizing.offset_budget(computed, "ss_hot")


def test_budget_carries_cell_sizes():
    assert device("np_preamp", "Xc1") == (sizing.FE_CASCODE_W_UM, sizing.FE_CASCODE_L_UM)
    assert device("np_comparator", "Xlp1") == (sizing.LATCH_P_W_UM, sizing.LATCH_P_L_UM)
    assert device("np_comparator", "Xrp1") == (sizing.RESET_INT_W_UM, sizing.RESET_L_UM)
    assert device("np_comparator", "Xrp3") == (sizing.RESET_OUT_W_UM, sizing.RESET_L_UM)


# CELL WEIGHT TABLE

def weight_rows(weights_by_condition):
    """Rows of one candidate at every process and condition of the weight table."""
    from tables import diodes
    rows = []
    for process in diodes.PROCESSES:
        for vdd, temp in diodes.CONDITIONS:
            w_pdio, w_ndio = weights_by_condition(process, vdd, temp)
            rows.append({"process": process, "vdd": vdd, "temp": temp, "p_w": 0.42, "p_l": 0.15, "n_w": 0.42,
                         "n_l": 0.35, "bitline_v": 0.8, "current_a": 5e-6, "w_pdio": w_pdio, "w_ndio": w_ndio,
                         "w_psw": 0.0, "w_nsw": 0.0})
    return rows


def test_diode_table_sigma_and_drift():
    sigmas = sizing.cell_sigmas_mv((0.42, 0.15), (0.42, 0.35))
    [steady] = sizing.diode_table(weight_rows(lambda process, vdd, temp: (-0.33, 0.64)))
    expected = math.sqrt(2 * ((0.33 * sigmas["pdio"]) ** 2 + (0.64 * sigmas["ndio"]) ** 2))
    assert steady["sigma_mv"] == pytest.approx(expected)
    assert steady["drift_max_mv"] == pytest.approx(0.0)
    # a pBlock weight 0.03 larger at 1.62 V and -20 C of ss alone drifts by the root of 2 times its sigma share
    [cold] = sizing.diode_table(weight_rows(
        lambda process, vdd, temp: (-0.36 if (process, vdd, temp) == ("ss", 1.62, -20.0) else -0.33, 0.64)))
    assert cold["drift_mv"][("ss", 1.62, -20.0)] == pytest.approx(math.sqrt(2) * 0.03 * sigmas["pdio"])
    assert cold["drift_max_mv"] == pytest.approx(math.sqrt(2) * 0.03 * sigmas["pdio"])


def test_diode_table_parses_the_log():
    from tables import diodes
    log = ("condition 1.8 27\n v(bl_c0_none) = 8.0e-01\n i(vs_c0_none) = -5.0e-06\n"
           "condition 1.62 -20\n v(bl_c0_pdio) = 7.9e-01\n")
    values = diodes.parse(log)
    assert values[(1.8, 27.0)]["c0_none"] == {"v": 0.8, "i": -5e-6}
    assert values[(1.62, -20.0)]["c0_pdio"] == {"v": 0.79}


def test_drift_table_from_cells(tmp_path):
    """Two cells whose bitlines part by 2 mV more at one end give a drift of a difference of 2 mV there."""
    from tables import diodes
    rows = []
    for process in diodes.PROCESSES:
        for vdd, temp in diodes.CONDITIONS:
            moved = (process, vdd, temp) == ("ss", 1.62, -20.0)
            for cell, level in enumerate((0.80, 0.82)):
                shift = (0.001 if cell else -0.001) if moved else 0.0
                rows.append({"process": process, "vdd": vdd, "temp": temp, "p_w": 0.5, "p_l": 0.15, "n_w": 0.42,
                             "n_l": 0.5, "cell": cell, "bitline_v": level + shift})
    path = tmp_path / "drift.csv"
    path.write_text(",".join(diodes.DRIFT_COLUMNS) + "\n"
                    + "".join(diodes.format_drift_row(row) + "\n" for row in rows))
    [entry] = sizing.drift_table(path)
    # two cells 20 mV apart: sample sigma 14.1 mV, times the root of 2 for a difference
    assert entry["sigma_mv"]["tt"] == pytest.approx(20.0)
    assert entry["drift_mv"][("ss", 1.62, -20.0)] == pytest.approx(2.0)
    assert entry["drift_mv"][("tt", 1.62, -20.0)] == pytest.approx(0.0)
    # against tt at 1.8 V 27 C only ss at 1.62 V -20 C moves
    assert entry["drift_typical_by_process_mv"] == pytest.approx({"tt": 0.0, "ss": 2.0, "ff": 0.0})
    assert entry["drift_by_process_mv"] == pytest.approx({"tt": 0.0, "ss": 2.0, "ff": 0.0})


# CELL DRIFT TABLE

def write_cell_drift(path, pairs, processes=("tt", "ss", "ff")):
    """pairs: (p size, n size, sigma, drift, drift against tt, ss_cold current), the same at every process."""
    lines = ["# a test table", ",".join(sizing.CELL_DRIFT_COLUMNS)]
    for (p_w, p_l), (n_w, n_l), sigma, drift, typical, current in pairs:
        for process in processes:
            lines.append(f"{p_w},{p_l},{n_w},{n_l},{process},{sigma},{drift},{typical},4e-06,{current}")
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD = ((1.26, 0.2), (0.42, 0.5), 12.0, 0.5, 0.6, 0.4e-6)  # 5 % of sigma against tt
BETTER = ((1.68, 0.2), (0.42, 0.5), 12.0, 0.5, 0.48, 0.4e-6)  # 4 %
DRIFTING = ((0.42, 0.15), (0.42, 0.35), 20.0, 2.4, 0.2, 0.5e-6)  # least ratio, drift over its budget
STARVED = ((0.84, 0.25), (0.42, 0.7), 12.0, 0.3, 0.3, 0.24e-6)  # least ratio, current under its floor


def test_cell_choice_takes_least_drift_per_sigma(tmp_path):
    for order in ((GOOD, BETTER, DRIFTING, STARVED), (STARVED, DRIFTING, BETTER, GOOD)):
        cell, figures = sizing.size_cell(write_cell_drift(tmp_path / "table.csv", order))
        assert (cell["pdio_w"], cell["pdio_l"], cell["ndio_w"], cell["ndio_l"]) == (1.68, 0.2, 0.42, 0.5)
        assert figures["drift_typical_mv"] == pytest.approx(0.48)


def test_cell_choice_takes_worst_process(tmp_path):
    path = write_cell_drift(tmp_path / "table.csv", [GOOD, BETTER])
    text = path.read_text().replace("1.68,0.2,0.42,0.5,ff,12.0,0.5,0.48", "1.68,0.2,0.42,0.5,ff,12.0,0.8,0.48")
    path.write_text(text)
    [better] = [entry for entry in sizing.cell_drift(path) if entry["pair"][0] == (1.68, 0.2)]
    assert better["drift_mv"] == pytest.approx(0.8)
    cell, _ = sizing.size_cell(path)
    assert cell["pdio_w"] == 1.26


def test_cell_choice_fails_without_a_fitting_pair(tmp_path):
    with pytest.raises(ValueError):
        sizing.size_cell(write_cell_drift(tmp_path / "table.csv", [DRIFTING, STARVED]))


def test_cell_drift_rejects_bad_tables(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.cell_drift(tmp_path / "missing.csv")
    with pytest.raises(ValueError):
        sizing.cell_drift(write_cell_drift(tmp_path / "short.csv", [GOOD], processes=("tt", "ss")))
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("p_w,p_l,sigma\n0.42,0.15,20\n")
    with pytest.raises(ValueError):
        sizing.cell_drift(garbled)


def test_drift_deck_draws_mismatch():
    from tables import diodes
    text = diodes.drift_deck("ss", [((0.5, 0.15), (0.42, 0.5))], cells=2)
    assert "ss_mm" in text and ".option seed=" in text
    assert text.count("sky130_fd_pr__pfet_01v8 W=0.5 L=0.15") == 2
