import re

from tables import sim

CELLS = ("inv_1", "inv_2", "inv_4", "buf_1", "buf_2")
LOADS = (20, 50, 100, 200, 400)  # fF
INPUT_SLEW = 0.5e-9  # s, 10 to 90 percent
EDGE_START = 1e-9
EDGE_SPACING = 30e-9  # the slowest corner settles in about 12 ns
TIME_STEP = 5e-12

COLUMNS = ("cell", "load_ff", "edge", "delay_ns", "slew_ns")


def inverting(cell):
    return cell.startswith("inv")


def node(cell, load):
    return f"y_{cell}_{load}"


def deck(corner):
    vdd = corner.vdd
    ramp = INPUT_SLEW / 0.8
    fall_start = EDGE_START + EDGE_SPACING
    stop = fall_start + EDGE_SPACING
    lines = [
        f"inverter and buffer delay {corner.name}",
        f'.lib "{sim.model_library()}" {corner.process}',
        f'.include "{sim.cell_library()}"',
        f".temp {corner.temp}",
        f"vpwr vpwr 0 {vdd}",
        f"vin a 0 pwl(0 0 {EDGE_START:.4g} 0 {EDGE_START + ramp:.4g} {vdd} "
        f"{fall_start:.4g} {vdd} {fall_start + ramp:.4g} 0)",
    ]
    for cell in CELLS:
        for load in LOADS:
            lines.append(f"x_{cell}_{load} a 0 0 vpwr vpwr {node(cell, load)} sky130_fd_sc_hd__{cell}")
            lines.append(f"c_{cell}_{load} {node(cell, load)} 0 {load}f")

    # Edge names the output transition
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
    lines += [".control", "set num_threads=1", f"tran {TIME_STEP:.3g} {stop:.4g} 0 {TIME_STEP:.3g}"]
    for cell in CELLS:
        for load in LOADS:
            out = f"v({node(cell, load)})"
            for edge in ("rise", "fall"):
                input_edge = ("fall" if edge == "rise" else "rise") if inverting(cell) else edge
                key = f"{cell}_{load}_{edge}"
                lines.append(f"meas tran delay_{key} trig v(a) val={half:.4g} {input_edge}=1 "
                             f"targ {out} val={half:.4g} {edge}=1")
                first, second = (low, high) if edge == "rise" else (high, low)
                lines.append(f"meas tran slew_{key} trig {out} val={first:.4g} {edge}=1 "
                             f"targ {out} val={second:.4g} {edge}=1")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    values = {}
    for match in re.finditer(r"^(delay|slew)_(\w+?)\s*=\s*(\S+)", log, re.MULTILINE):
        values[(match.group(1), match.group(2))] = float(match.group(3))

    rows = []
    for cell in CELLS:
        for load in LOADS:
            for edge in ("rise", "fall"):
                key = f"{cell}_{load}_{edge}"
                if ("delay", key) not in values or ("slew", key) not in values:
                    raise RuntimeError(f"measurement missing for {key}")
                rows.append({
                    "cell": f"sky130_fd_sc_hd__{cell}",
                    "load_ff": load,
                    "edge": edge,
                    "delay_ns": values[("delay", key)] * 1e9,
                    "slew_ns": values[("slew", key)] * 1e9,
                })
    return rows


def format_row(row):
    return (f"{row['cell']},{row['load_ff']},{row['edge']},"
            f"{row['delay_ns']:.5g},{row['slew_ns']:.5g}")


def run(corner, work):
    return parse(sim.run(work, deck(corner)))
