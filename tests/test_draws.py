import math
from pathlib import Path

import numpy as np
import pytest

from nanoprint import draws, sizing

CELL = """.subckt np_cell bl pwl nwl vdd vss
Xpsw pmid pwl vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
Xpdio bl bl pmid vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ diode
Xnsw nmid nwl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch
Xndio bl bl nmid vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ diode
.ends np_cell
"""


class FakeSpice:
    """Answers @device[delvto] from a table, as ngspice prints it."""

    def __init__(self, values):
        self.values = values
        self.asked = []

    def value(self, expression):
        self.asked.append(expression)
        return self.values[expression]


def test_sigmas_known_answer():
    sigmas = draws.sigmas_v(CELL)
    # pfet: 5.856 mV um / sqrt(W L); nfet: 3.356 mV um / sqrt(W L) times the kit's geometry factor
    assert sigmas["p", "diode"] == pytest.approx(5.856e-3 / math.sqrt(0.075), rel=1e-6)
    assert sigmas["p", "switch"] == pytest.approx(5.856e-3 / math.sqrt(0.5), rel=1e-6)
    factor = (0.064 / 1 + 0.992) * (0.245 / 0.42 + 0.965) * (0.056 / 0.42 + 0.999)
    assert sigmas["n", "diode"] == pytest.approx(3.356e-3 / math.sqrt(0.42) * factor, rel=1e-6)
    assert sigmas["n", "diode"] == pytest.approx(9.587e-3, abs=1e-6)


def test_cell_sizes_refuse_a_missing_or_doubled_device():
    with pytest.raises(draws.DrawError, match="0 nfet_01v8 named Xndio"):
        draws.cell_sizes(CELL.replace("Xndio", "Xnd"))
    doubled = CELL.replace(".ends", CELL.splitlines()[2] + "\n.ends")
    with pytest.raises(draws.DrawError, match="2 pfet_01v8 named Xpdio"):
        draws.cell_sizes(doubled)


def test_instance_path_of_an_array_device():
    path = draws.instance_path(draws.array_cell(3, 11), "n", "switch")
    assert path == "m.xarr.xcol3.xcell11.xnsw.msky130_fd_pr__nfet_01v8"


def test_read_array_takes_the_nominal_delvto_away():
    nominal = {("p", "diode"): 0.010, ("p", "switch"): -0.002, ("n", "diode"): 0.004, ("n", "switch"): 0.0}
    values = {}
    for kind in draws.KINDS:
        for column in range(draws.COLUMNS):
            for row in range(draws.ROWS):
                for role in draws.ROLES:
                    own = 0.001 * column + 0.0001 * row + (0.05 if role == "switch" else 0.0)
                    values[f"@{draws.instance_path(draws.array_cell(column, row), kind, role)}[delvto]"] = \
                        nominal[kind, role] + own
    found = draws.read_array(FakeSpice(values), nominal)
    assert len(found) == 2 * draws.COLUMNS * draws.ROWS
    assert found["p", 2, 5] == pytest.approx((0.0025, 0.0525), abs=1e-12)
    assert found["n", 7, 0] == pytest.approx((0.007, 0.057), abs=1e-12)


def test_check_same_finds_a_moved_draw():
    first = {("p", 0, 0): (0.01, 0.002), ("n", 4, 9): (-0.02, 0.0)}
    draws.check_same(first, dict(first))
    moved = dict(first)
    moved["n", 4, 9] = (-0.02, 1e-6)
    with pytest.raises(draws.DrawError, match="nBlock at column 4, row 9 moved"):
        draws.check_same(first, moved)
    with pytest.raises(draws.DrawError, match="different devices"):
        draws.check_same(first, {("p", 0, 0): (0.01, 0.002)})


def test_draw_array_follows_the_sigmas_and_the_seed():
    sigmas = {("p", "diode"): 0.02, ("p", "switch"): 0.001, ("n", "diode"): 0.01, ("n", "switch"): 0.005}
    first = draws.draw_array(np.random.default_rng(3), sigmas)
    assert first == draws.draw_array(np.random.default_rng(3), sigmas)
    assert first != draws.draw_array(np.random.default_rng(4), sigmas)
    spread = draws.spread(first, sigmas)
    # 128 draws a kind and role: the sample sigma lies within a quarter of the formula's
    for key, (sigma, largest) in spread.items():
        assert sigma == pytest.approx(sigmas[key], rel=0.25)
        assert 1.0 < largest < 5.0


def test_write_draws_lines_and_refusal(tmp_path):
    path = tmp_path / "draws.txt"
    draws.write_draws(path, {("p", 1, 2): (0.01, -0.002), ("n", 0, 0): (-0.03, 0.0)})
    assert path.read_text().splitlines() == ["draw n 0 0 -0.03 0", "draw p 1 2 0.01 -0.002"]
    with pytest.raises(draws.DrawError, match="column 1, row 2"):
        draws.write_draws(path, {("p", 1, 2): (float("nan"), 0.0)})
    with pytest.raises(draws.DrawError, match="column 1, row 2"):
        draws.write_draws(path, {("p", 1, 2): (0.01,)})


# COMPARATOR

@pytest.fixture(scope="module")
def values():
    return sizing.sizes()[0]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_comparator_offset_follows_the_budget(values, corner):
    generator = np.random.default_rng(3)
    spreads = draws.comparator_spreads(values, corner)
    offsets = [draws.comparator_offset_mv(generator, spreads) for _ in range(20000)]
    assert abs(np.mean(offsets)) < 0.05
    assert np.std(offsets) == pytest.approx(sizing.offset_budget(values, corner)[1], rel=0.03)


def test_comparator_offset_needs_a_corner(values):
    with pytest.raises(draws.DrawError):
        draws.comparator_spreads(values, "nokit_corner")


# THE DRAWN CORE

CORE = Path(__file__).resolve().parent / "cases" / "core_extracted.spice"


def test_core_devices_sort_fingers_and_load_chains():
    devices, loads = draws.core_devices(CORE.read_text())
    assert sorted((name, side, width) for name, _, side, width in devices["fe_pair"]) == [
        ("X1", 1, 5.0), ("X2", 1, 5.0), ("X3", -1, 5.0), ("X4", -1, 5.0)]
    assert [(name, side) for name, _, side, _ in devices["latch_n"]] == [("X9", 1), ("X10", -1)]
    assert [(name, side) for name, _, side, _ in devices["reset_out"]] == [("X15", 1), ("X16", -1)]
    assert loads == {-1: ["X22", "X21"], 1: ["X23", "X24"]}


def test_core_devices_refuse_a_lopsided_pair():
    text = CORE.read_text().replace("X8 intn fen xcomp_tail vss sky130_fd_pr__nfet_01v8 w=20",
                                    "X8 intn fen xcomp_tail vss sky130_fd_pr__nfet_01v8 w=10")
    with pytest.raises(draws.DrawError, match="latch_pair devices have widths 20 and 10"):
        draws.core_devices(text)


def test_core_devices_refuse_a_broken_load():
    text = CORE.read_text().replace("X24 net_b vdd", "X24 net_b net_c")
    with pytest.raises(draws.DrawError, match="0 load segments meet net net_c on the way from fep to vdd"):
        draws.core_devices(text)


def test_core_offset_known_answer():
    devices, loads = draws.core_devices(CORE.read_text())
    values = {}
    for key, fingers in devices.items():
        for name, kind, side, _ in fingers:
            values[f"@m.xcore.{name.lower()}.msky130_fd_pr__{kind}[delvto]"] = 0.0
    # side +1 of the front-end pair 2 mV high on one finger of two, 1 mV high on average
    values["@m.xcore.x1.msky130_fd_pr__nfet_01v8_lvt[delvto]"] = 0.002
    # the latch's side -1 1 mV high
    values["@m.xcore.x8.msky130_fd_pr__nfet_01v8[delvto]"] = 0.001
    for name in ("x21", "x22", "x23", "x24"):
        values[f"@r.xcore.{name}.x0.rhead[resistance]"] = 500.0
        values[f"@r.xcore.{name}.x0.rbody[resistance]"] = 24500.0
    values["@r.xcore.x23.x0.rbody[resistance]"] = 25000.0  # fep's load 1 % high
    weights = {key: 0.0 for key in devices}
    weights.update({"fe_pair": 1.0, "latch_pair": 0.5, "fe_loads": 100.0})
    total, shares = draws.core_offset_mv(FakeSpice(values), devices, loads, weights)
    assert shares["fe_pair"] == pytest.approx(1.0)
    assert shares["latch_pair"] == pytest.approx(-0.5)
    assert shares["fe_loads"] == pytest.approx(100.0 * 500.0 / 50250.0)
    assert total == pytest.approx(1.0 - 0.5 + 100.0 * 500.0 / 50250.0)
