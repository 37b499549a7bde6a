import csv
import math
from functools import lru_cache
from pathlib import Path

DEFAULT_DIRECTORY = Path(__file__).resolve().parent.parent / "build" / "tables"
LOGARITHMIC = {"id", "id_per_w", "gm", "gds"}
QUANTITIES = ("vgs", "vds", "id", "gm", "gds", "gm_id", "id_per_w", "cgg")


def _directory(directory):
    return Path(directory) if directory else DEFAULT_DIRECTORY


@lru_cache(maxsize=None)
def _gmid_table(device, corner, directory):
    path = directory / f"gmid_{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing, run make tables")
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            key = (float(row["l_um"]), row["mode"])
            table.setdefault(key, []).append({name: float(row[name]) for name in QUANTITIES})
    return table


def curve(device, corner, l_um, mode="sat", directory=None):
    """Rows of one sweep, ordered by VGS. PMOS values are magnitudes."""
    table = _gmid_table(device, corner, _directory(directory))
    key = (float(l_um), mode)
    if key not in table:
        raise KeyError(f"no {mode} sweep for {device} {corner} at L = {l_um} um")
    return table[key]


def lengths(device, corner, directory=None):
    table = _gmid_table(device, corner, _directory(directory))
    return sorted({length for length, _ in table})


def _blend(low, high, fraction, logarithmic):
    if logarithmic and low > 0 and high > 0:
        return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
    return low + fraction * (high - low)


def _at(rows, quantity, at, by):
    # The gm/ID curve is not monotonic near VGS = 0, so the crossing at the
    # highest VGS is taken, which is the branch used for sizing.
    pairs = list(zip(rows, rows[1:]))
    if by == "gm_id":
        pairs.reverse()
    for low, high in pairs:
        x_low, x_high = low[by], high[by]
        if min(x_low, x_high) <= at <= max(x_low, x_high) and x_low != x_high:
            if by in LOGARITHMIC and x_low > 0 and x_high > 0:
                fraction = (math.log(at) - math.log(x_low)) / (math.log(x_high) - math.log(x_low))
            else:
                fraction = (at - x_low) / (x_high - x_low)
            return _blend(low[quantity], high[quantity], fraction, quantity in LOGARITHMIC)
    raise ValueError(f"{by} = {at} is outside the table")


def lookup(device, corner, l_um, quantity, at, by="vgs", mode="sat", directory=None):
    """Interpolate one quantity of a gm/ID table.

    lookup("nfet_01v8", "tt", 0.5, "id_per_w", at=15, by="gm_id") gives the
    current density in A/um at gm/ID = 15 1/V, VDS = VDD/2. Between table
    lengths the result is interpolated in L, on a log scale for currents and
    conductances.
    """
    if quantity not in QUANTITIES or by not in QUANTITIES:
        raise KeyError(f"quantity must be one of {', '.join(QUANTITIES)}")
    available = lengths(device, corner, directory)
    l_um = float(l_um)
    if l_um in available:
        return _at(curve(device, corner, l_um, mode, directory), quantity, at, by)
    if not available[0] < l_um < available[-1]:
        raise ValueError(f"L = {l_um} um is outside {available[0]} to {available[-1]} um")
    short = max(length for length in available if length < l_um)
    long = min(length for length in available if length > l_um)
    fraction = (l_um - short) / (long - short)
    return _blend(_at(curve(device, corner, short, mode, directory), quantity, at, by),
                  _at(curve(device, corner, long, mode, directory), quantity, at, by),
                  fraction, quantity in LOGARITHMIC)


@lru_cache(maxsize=None)
def _thresholds(directory):
    with open(directory / "vth.csv", newline="") as handle:
        return {(row["device"], row["corner"], float(row["l_um"])): float(row["vth"])
                for row in csv.DictReader(handle)}


def threshold(device, corner, l_um, directory=None):
    """Constant-current threshold |VGS| at ID = 100 nA * W/L, |VDS| = VDD/2."""
    return _thresholds(_directory(directory))[(device, corner, float(l_um))]


@lru_cache(maxsize=None)
def _delays(corner, directory):
    table = {}
    with open(directory / f"delay_{corner}.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            table.setdefault((row["cell"], row["edge"]), []).append(
                (float(row["load_ff"]), float(row["delay_ns"]), float(row["slew_ns"])))
    return table


def delay(cell, corner, load_ff, edge, directory=None):
    """(delay_ns, slew_ns) of a cell output edge, interpolated linearly in load."""
    if not cell.startswith("sky130_"):
        cell = f"sky130_fd_sc_hd__{cell}"
    points = sorted(_delays(corner, _directory(directory))[(cell, edge)])
    for low, high in zip(points, points[1:]):
        if low[0] <= load_ff <= high[0]:
            fraction = (load_ff - low[0]) / (high[0] - low[0])
            return (_blend(low[1], high[1], fraction, False), _blend(low[2], high[2], fraction, False))
    raise ValueError(f"load {load_ff} fF is outside {points[0][0]} to {points[-1][0]} fF")


@lru_cache(maxsize=None)
def _cell_weights(directory):
    with open(directory / "diodes.csv", newline="") as handle:
        return [{key: (value if key == "process" else float(value)) for key, value in row.items()}
                for row in csv.DictReader(handle)]


def cell_weights(directory=None):
    """Rows of the cell's weight table: process, condition, diode sizes, bitline, current and each dVbl / dVt."""
    return _cell_weights(_directory(directory))
