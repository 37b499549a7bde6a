import math
from pathlib import Path

from tables import sim

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
LENGTHS = (0.15, 0.5, 1.0, 2.0)  # um, 0.15 is the kit minimum for all three
WIDTH = 1.0  # um
STEP = 0.01  # V, grid pitch in both VGS and VDS
VTH_CURRENT = 100e-9  # A per square, constant-current threshold

COLUMNS = ("l_um", "mode", "vgs", "vds", "id", "gm", "gds", "gm_id", "id_per_w", "cgg")


def is_pmos(device):
    return device.startswith("pfet")


def instance_name(index, device):
    return f"@m.x{index}.msky130_fd_pr__{device}"


def grid_points(vdd):
    count_vgs = round((vdd + 2 * STEP) / STEP) + 1  # one step beyond each end for derivatives
    count_vds = round((vdd + STEP) / STEP) + 1
    return count_vgs, count_vds


def deck(device, corner):
    ad = WIDTH * 0.29
    pd = 2 * (WIDTH + 0.29)
    count_vgs, count_vds = grid_points(corner.vdd)
    vgs_stop = -STEP + (count_vgs - 1) * STEP
    vds_stop = (count_vds - 1) * STEP

    # The sources are reversed for the PMOS, so both sweeps run over |VGS| and |VDS|.
    if is_pmos(device):
        sources = ["vg 0 g 0", "vd 0 d 0"]
    else:
        sources = ["vg g 0 0", "vd d 0 0"]

    lines = [
        f"gm/ID grid {device} {corner.name}",
        f'.lib "{sim.model_library()}" {corner.process}',
        f".temp {corner.temp}",
        ".option reltol=1e-6 vntol=1e-9",
        *sources,
    ]
    for index, length in enumerate(LENGTHS, start=1):
        lines.append(f"x{index} d g 0 0 sky130_fd_pr__{device} W={WIDTH} L={length} nf=1 "
                     f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")

    vectors = []
    for index in range(1, len(LENGTHS) + 1):
        name = instance_name(index, device)
        vectors += [f"{name}[id]", f"{name}[cgg]"]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"dc vg {-STEP:.2f} {vgs_stop:.2f} {STEP:.2f} vd 0 {vds_stop:.2f} {STEP:.2f}",
        "set wr_singlescale",
        "wrdata grid.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_grid(path, corner):
    count_vgs, count_vds = grid_points(corner.vdd)
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) != count_vgs * count_vds:
        raise RuntimeError(f"{path}: {len(rows)} rows, expected {count_vgs * count_vds}")

    current = []
    capacitance = []
    for index in range(len(LENGTHS)):
        current.append([[abs(float(rows[j * count_vgs + k][1 + 2 * index]))
                         for k in range(count_vgs)] for j in range(count_vds)])
        capacitance.append([[abs(float(rows[j * count_vgs + k][2 + 2 * index]))
                             for k in range(count_vgs)] for j in range(count_vds)])
    return current, capacitance


def log_slope(low, high):
    if low > 0 and high > 0:
        return (math.log(high) - math.log(low)) / (2 * STEP)
    return float("nan")


def point(current, capacitance, j, k, length, mode):
    # Index k = 0 is VGS = -STEP, index j = 0 is VDS = 0.
    drain = current[j][k]
    gm_id = log_slope(current[j][k - 1], current[j][k + 1])
    gds = (current[j + 1][k] - current[j - 1][k]) / (2 * STEP)
    return {
        "l_um": length,
        "mode": mode,
        "vgs": round((k - 1) * STEP, 4),
        "vds": round(j * STEP, 4),
        "id": drain,
        "gm": gm_id * drain,
        "gds": gds,
        "gm_id": gm_id,
        "id_per_w": drain / WIDTH,
        "cgg": capacitance[j][k],
    }


def threshold(points, length):
    target = VTH_CURRENT * WIDTH / length
    for low, high in zip(points, points[1:]):
        if low["id"] < target <= high["id"]:
            fraction = (math.log(target) - math.log(low["id"])) / (math.log(high["id"]) - math.log(low["id"]))
            return low["vgs"] + fraction * (high["vgs"] - low["vgs"])
    return float("nan")


def tabulate(grid_file, corner):
    current, capacitance = read_grid(grid_file, corner)
    count_vgs, count_vds = grid_points(corner.vdd)
    saturation_index = round(corner.vdd / 2 / STEP)
    points = []
    thresholds = {}
    for index, length in enumerate(LENGTHS):
        saturation = [point(current[index], capacitance[index], saturation_index, k, length, "sat")
                      for k in range(1, count_vgs - 1)]
        diode = [point(current[index], capacitance[index], k - 1, k, length, "diode")
                 for k in range(2, count_vgs - 1)]
        points += saturation + diode
        thresholds[length] = threshold(saturation, length)
    return points, thresholds


def format_row(row):
    fields = []
    for name in COLUMNS:
        value = row[name]
        fields.append(value if isinstance(value, str) else f"{value:.6g}")
    return ",".join(fields)


def run(device, corner, work):
    sim.run(work, deck(device, corner))
    return tabulate(Path(work) / "grid.txt", corner)
