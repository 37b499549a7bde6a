import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet_plots as plots  # noqa: E402


def flip_line(count=31):
    codes = [16 + magnitude for magnitude in range(1, 16)] + list(range(16))
    items = [f"{code} {0.8 * (code - 16 if code > 16 else -code) + 0.3:.3f}" for code in codes[:count]]
    return "flip points in mV by code, sign 1 then sign 0: " + ", ".join(items) + "\n"


def test_transfer_orders_codes_with_sign_one_positive():
    points = plots.transfer("trim_step_mv = 0.8\n" + flip_line())
    assert points[0] == (-15, pytest.approx(-11.7)) and points[-1] == (15, pytest.approx(12.3))
    assert [code for code, _ in points] == list(range(-15, 16))


def test_transfer_refuses_a_short_or_missing_line():
    with pytest.raises(plots.PlotError, match="30 flip points"):
        plots.transfer(flip_line(30))
    with pytest.raises(plots.PlotError, match="no flip points"):
        plots.transfer("error_mv = 0.1\n")


def test_figure_of_needs_exactly_one_line():
    assert plots.figure_of("a = 1\nflip_1p62v_m20c_pct = 1.72\n", "flip_1p62v_m20c_pct") == 1.72
    with pytest.raises(plots.PlotError):
        plots.figure_of("x = 1\nx = 2\n", "x")
    with pytest.raises(plots.PlotError):
        plots.figure_of("y = 1\n", "x")


def test_transistor_flips_need_three_samples_everywhere(tmp_path):
    spec = tmp_path / "nanoprint" / "spec"
    spec.mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for corner in plots.CORNERS:
        for vdd, temp in plots.CONDITIONS:
            for sample in (1, 2, 3):
                rows.append(f"stable_response,{corner} temp={temp} vdd={vdd} sample {sample},{sample}.5,%,schematic")
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    flips = plots.transistor_flips(tmp_path)
    assert flips["ss_cold", 1.62, -20] == [1.5, 2.5, 3.5]
    (spec / "values.csv").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(plots.PlotError, match="no three stable samples at ff_hot, 1.98 V, 85 C"):
        plots.transistor_flips(tmp_path)
