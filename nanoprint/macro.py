"""Host timeline, deck writer and figures of the transistor macro benches."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nanoprint import measure, views
from nanoprint.margin import moved as margin_code

PERIOD_NS = 100.0
RISE_NS = 50.0  # first rising edge; falling edges sit on multiples of the period
HOST_DELAY_NS = 5.0  # host sources move this long after their clock edge
EDGE_NS = 1.0
SOURCE_OHMS = 1000
# Largest time step. The figures are bits of differences above 5 mV and the end of calibration; seed 1 at tt gave
# the same bits, code and calibration time at 0.5 and 2 ns, with 30 % fewer iterations at 2 ns.
TRAN_STEP_NS = 2.0
CAL_EDGES = 38
# A read holds its pair for two periods and takes the second decision: after a pair change the bitlines and the
# front end need more than the 48 ns before the next rising edge at ss_cold (settle_pairs bench).
READ_PERIODS = 2
READ_CYCLES = 3 + 7 * READ_PERIODS  # discharge, challenge, settle, seven pairs
PAIR_HOLD = 7


def challenge_rows(index):
    """Rows of challenge c: p-row c mod 16, n-row (3c + c div 16 + 1) mod 16."""
    return index % 16, (3 * index + index // 16 + 1) % 16


@dataclass
class Scenario:
    name: str
    title: str
    rst_rise: float
    en_rise: float
    # eval and the challenge rows during calibration: (start, stop, challenge) with start and stop falling edges
    cal_windows: list
    read_start: float  # falling edge at which the first read cycle starts
    read_challenges: list = field(default_factory=lambda: [0, 1, 2, 3])
    # margin of each read: 0 plain, 1 up, 2 down, as the two margin lines carry it
    read_margins: list = field(default_factory=lambda: [0, 0, 0, 0])

    @property
    def margin_reads(self):
        return any(self.read_margins)

    @property
    def stop_ns(self):
        return self.read_start + READ_CYCLES * PERIOD_NS * len(self.read_challenges) + 50.0

    def read_base(self, number):
        return self.read_start + READ_CYCLES * PERIOD_NS * number

    def eval_rise(self, number):
        return self.read_base(number) + PERIOD_NS + HOST_DELAY_NS

    def pair_presented(self, number, pair):
        return self.read_base(number) + 250.0 + READ_PERIODS * PERIOD_NS * pair

    def decision_edge(self, number, pair):
        return self.pair_presented(number, pair) + (READ_PERIODS + 0.5) * PERIOD_NS

    def settled_time(self, number):
        """Just before the first evaluation of a challenge, 240 ns after its rows rise."""
        return self.read_base(number) + 345.0


SCENARIOS = {
    "macro": Scenario(
        name="macro",
        title="macro: calibration, four challenges and the first again with both margins, on the transistor macro "
              "with np_ctrl in d_cosim",
        rst_rise=150.0,
        en_rise=450.0,
        cal_windows=[(200.0, 4400.0, 0)],
        read_start=4400.0,
        read_challenges=[0, 1, 2, 3, 0, 0],
        read_margins=[0, 0, 0, 0, 1, 2],
    ),
    "macro_late": Scenario(
        name="macro_late",
        title="macro_late: en before eval, a challenge removed during the search and applied again late",
        rst_rise=150.0,
        en_rise=450.0,
        cal_windows=[(1200.0, 2500.0, 5), (2700.0, 7000.0, 0)],
        read_start=7000.0,
    ),
}


# DECK

def _host_lines(scenario):
    lines = []

    def source(name, node, steps, start_high=False):
        if start_high:
            steps = [(0.0, 1)] + steps
            pwl = _pwl_from(steps, start=1)
        else:
            pwl = _pwl_from(steps, start=0)
        lines.append(f"V{name} {name}_src 0 {pwl}")
        lines.append(f"R{name} {name}_src {node} {SOURCE_OHMS}")

    # clock and reset
    lines.append(f"Vclk clk_src 0 pulse(0 {{vdd}} {RISE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
                 f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)")
    lines.append(f"Rclk clk_src clk {SOURCE_OHMS}")
    source("rst_n", "rst_n", [(scenario.rst_rise + HOST_DELAY_NS, 1)])
    source("en", "en", [(scenario.en_rise + HOST_DELAY_NS, 1)])

    # eval and rows
    eval_steps = []
    row_steps = {}
    windows = [(start, stop, challenge) for start, stop, challenge in scenario.cal_windows]
    for number, challenge in enumerate(scenario.read_challenges):
        base = scenario.read_base(number)
        windows.append((base + PERIOD_NS, base + READ_CYCLES * PERIOD_NS, challenge))
    for start, stop, challenge in windows:
        eval_steps += [(start + HOST_DELAY_NS, 1), (stop + HOST_DELAY_NS, 0)]
        p_row, n_row = challenge_rows(challenge)
        row_steps.setdefault(("psel", p_row), []).extend([(start + HOST_DELAY_NS, 1), (stop + HOST_DELAY_NS, 0)])
        row_steps.setdefault(("nsel_n", n_row), []).extend([(start + HOST_DELAY_NS, 1), (stop + HOST_DELAY_NS, 0)])
    source("eval", "eval", eval_steps)
    for (kind, row), steps in sorted(row_steps.items()):
        merged = _merge(steps)
        name = f"{kind}{row}"
        if kind == "psel":
            source(name, name, merged)
        else:
            source(name, name, [(time_ns, 1 - level) for time_ns, level in merged], start_high=True)

    # pair, three lines
    pair_steps = [(0.0, PAIR_HOLD)]
    for number, _ in enumerate(scenario.read_challenges):
        for pair in range(7):
            pair_steps.append((scenario.pair_presented(number, pair) + HOST_DELAY_NS, pair))
        pair_steps.append((scenario.pair_presented(number, 7) + HOST_DELAY_NS, PAIR_HOLD))
    for bit in range(3):
        steps = [(time_ns, (value >> bit) & 1) for time_ns, value in pair_steps[1:]]
        source(f"pair{bit}", f"pair{bit}", steps, start_high=True)

    # margin, two lines that move with pair
    if scenario.margin_reads:
        margin_steps = []
        for number, margin in enumerate(scenario.read_margins):
            margin_steps += [(scenario.pair_presented(number, 0) + HOST_DELAY_NS, margin),
                             (scenario.pair_presented(number, 7) + HOST_DELAY_NS, 0)]
        for bit in range(2):
            source(f"margin{bit}", f"margin{bit}", [(time_ns, (value >> bit) & 1) for time_ns, value in margin_steps])
    return lines


def _merge(steps):
    """Drops a fall and a rise at the same instant, so back-to-back windows keep a row on."""
    steps = sorted(steps)
    merged = []
    for time_ns, level in steps:
        if merged and abs(merged[-1][0] - time_ns) < 1e-9 and merged[-1][1] != level:
            merged.pop()
            continue
        merged.append((time_ns, level))
    return merged


def _pwl_from(steps, start):
    text = ["0", "{vdd}" if start else "0"]
    level = start
    for time_ns, new_level in sorted(steps):
        if new_level == level:
            continue
        text += [f"{time_ns:g}n", "{vdd}" if level else "0",
                 f"{time_ns + EDGE_NS:g}n", "{vdd}" if new_level else "0"]
        level = new_level
    return "pwl(" + " ".join(text) + ")"


def deck(scenario):
    used_p = {challenge_rows(c)[0] for _, _, c in scenario.cal_windows} | \
        {challenge_rows(c)[0] for c in scenario.read_challenges}
    used_n = {challenge_rows(c)[1] for _, _, c in scenario.cal_windows} | \
        {challenge_rows(c)[1] for c in scenario.read_challenges}
    psel = " ".join(f"psel{row}" if row in used_p else "vss" for row in range(16))
    nsel = " ".join(f"nsel_n{row}" if row in used_n else "vdd" for row in range(16))
    sel_a = " ".join(f"sel_a{k}" for k in range(8))
    sel_b = " ".join(f"sel_b{k}" for k in range(8))
    trim_p = " ".join(f"trim_p{k}" for k in range(4))
    trim_n = " ".join(f"trim_n{k}" for k in range(4))
    digital_out = ["ready", "sat"] + [f"trim{k}" for k in range(4, -1, -1)] + \
        [f"sel_a{k}" for k in range(7, -1, -1)] + [f"sel_b{k}" for k in range(7, -1, -1)] + \
        [f"trim_p{k}" for k in range(3, -1, -1)] + [f"trim_n{k}" for k in range(3, -1, -1)] + ["clip"]
    margin_nodes = "margin1 margin0" if scenario.margin_reads else "vss vss"
    driven = [f"sel_a{k}" for k in range(8)] + [f"sel_b{k}" for k in range(8)] + \
        [f"trim_p{k}" for k in range(4)] + [f"trim_n{k}" for k in range(4)]

    lines = [
        f"* {scenario.title}",
        "* Written by nanoprint/macro.py (python3 -m nanoprint.macro decks); edit the generator, not this file.",
        ".include cells/np_analog.spice",
        ".include cells/np_rowdrv.spice",
        ".include cells/np_array.spice",
        ".include cells/np_column.spice",
        ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "",
        "* SUPPLY",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* HOST",
        f"* Every host line passes {SOURCE_OHMS} ohm with {EDGE_NS:g} ns edges, {HOST_DELAY_NS:g} ns after its clock edge.",
    ]
    lines += _host_lines(scenario)
    lines += [
        "",
        "* CONTROLLER",
        "* Both thresholds sit at vdd/2, 2 mV apart, because a wider band of unknown makes a",
        "* falling-edge process fire twice on one clock edge.",
        ".model to_digital adc_bridge in_low={vdd/2-0.001} in_high={vdd/2+0.001}",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n",
        ".model np_ctrl d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/rtl/np_ctrl_cosim.vvp\"]",
        f"Ain [clk rst_n en eval pair2 pair1 pair0 dout {margin_nodes}]",
        "+ [d_clk d_rst_n d_en d_eval d_pair2 d_pair1 d_pair0 d_dout d_margin1 d_margin0] to_digital",
        "Actrl [d_clk d_rst_n d_en d_eval d_pair2 d_pair1 d_pair0 d_dout d_margin1 d_margin0]",
        "+ [" + " ".join(f"d_{name}" for name in digital_out) + "] np_ctrl",
        "Aout [" + " ".join(f"d_{name}" for name in digital_out) + "]",
        "+ [" + " ".join(f"c_{name}" for name in digital_out) + "] to_analog",
        "",
        "* CONTROLLER OUTPUT CELLS",
    ]
    for name in driven:
        lines.append(f"Xbuf_{name} c_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1")
    lines += [
        "",
        "* DUT",
        f"Xdut {psel}",
        f"+ {nsel}",
        f"+ eval {sel_a} {sel_b}",
        f"+ {trim_p} {trim_n} clk dout vdd vss np_analog",
        "Cdout dout vss 5f   $ controller input and wire",
        "",
        "* The output latch starts from a decision, as it does after any earlier use.",
        ".ic v(dout)=0",
        "",
        "* Bypass skips a device's model where its terminal voltages have not moved. Seed 1 at tt gave the same bits,",
        "* code and calibration time with it, and took a fifth less time.",
        ".option bypass=1",
        "",
        ".control",
        "set num_threads=1",
        "save v(clk) v(en) v(eval) v(dout) v(c_ready) v(c_sat) v(c_clip) " +
        " ".join(f"v(c_trim{k})" for k in range(5)) + " " +
        " ".join(f"v(xdut.bl{k})" for k in range(8)),
        f"tran {TRAN_STEP_NS:g}n {scenario.stop_ns:g}n",
        "set wr_vecnames",
        "wrdata macro.dat v(clk) v(en) v(eval) v(dout) v(c_ready) v(c_sat) v(c_clip) " +
        " ".join(f"v(c_trim{k})" for k in range(5)) + " " +
        " ".join(f"v(xdut.bl{k})" for k in range(8)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# FIGURES

def _crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def _at(time, signal, when):
    return float(np.interp(when, time, signal))


def figures(scenario, table, vdd, margin_table=None):
    """Figures of one run, or the reasons why none may be printed.

    A margin read is judged against the settled difference less the move of the flip point that the model view's
    trim table gives between the calibrated code and the moved one (margin_table, flip points in mV by sign and
    magnitude), with the same 5 mV band as a plain read; clip is read half a period before each decision.
    """
    time = table["time"]
    half = vdd / 2
    problems = []
    result = {}

    # CALIBRATION
    en_rise = _crossings(time, table["v(en)"], half, True)
    ready_rise = _crossings(time, table["v(c_ready)"], half, True)
    falls = _crossings(time, table["v(clk)"], half, False)
    if len(en_rise) != 1 or len(ready_rise) != 1:
        problems.append(f"en rose {len(en_rise)} times and ready {len(ready_rise)} times, expected once each")
    else:
        t_en, t_ready = en_rise[0], ready_rise[0]
        eval_high = table["v(eval)"]
        start = t_en
        if scenario.name != "macro":
            # calibration restarts with the last rise of eval before ready
            eval_rise = _crossings(time, eval_high, half, True)
            start = float(eval_rise[eval_rise < t_ready][-1])
        edges = int(np.count_nonzero((falls > start) & (falls <= t_ready)))
        # en is captured on the first falling edge after it and ready rises 38 edges later; a late eval
        # is captured on a rising edge, so only the 38 edges count
        expected = CAL_EDGES + 1 if scenario.name == "macro" else CAL_EDGES
        if edges != expected:
            problems.append(f"{edges} falling edges from the start of calibration to ready, designed {expected}")
        result["cal_us"] = (t_ready - start) * 1e6
        result["ready_edges"] = edges
        code = [int(_at(time, table[f"v(c_trim{k})"], t_ready + 10e-9) > half) for k in range(5)]
        result["trim_code"] = code[4] * 16 + code[3] * 8 + code[2] * 4 + code[1] * 2 + code[0]
        result["sat"] = int(_at(time, table["v(c_sat)"], t_ready + 10e-9) > half)

    # RESPONSES
    wrong = []
    judged = 0
    largest = 0.0
    responses = []
    margin_wrong, margin_judged, clip_errors = 0, 0, 0
    for number, margin in enumerate(scenario.read_margins):
        settled = scenario.settled_time(number) * 1e-9
        bitlines = [_at(time, table[f"v(xdut.bl{k})"], settled) for k in range(8)]
        diffs = measure.differences(bitlines)
        decided = [int(_at(time, table["v(dout)"], (scenario.decision_edge(number, pair) + 20.0) * 1e-9) > half)
                   for pair in range(7)]
        responses.append(decided)
        if not margin:
            largest = max([largest] + [abs(value) for value in diffs])
            judged += measure.judged_pairs(diffs)
            wrong.append(measure.wrong_bits(decided, diffs))
            continue
        if "trim_code" not in result or margin_table is None:
            problems.append("a margin read with no calibrated code or trim table to judge it by")
            continue
        # the read's flip point sits the move of the view's flip point from the code away
        code = result["trim_code"]
        sign, magnitude, clipped = margin_code(code // 16, code % 16, 1 if margin == 1 else -1)
        move_v = (views.trim_point(margin_table, sign, magnitude)
                  - views.trim_point(margin_table, code // 16, code % 16)) * 1e-3
        shifted = [value - move_v for value in diffs]
        margin_judged += measure.judged_pairs(shifted)
        margin_wrong += measure.wrong_bits(decided, shifted)
        clip_seen = [int(_at(time, table["v(c_clip)"], (scenario.decision_edge(number, pair) - 30.0) * 1e-9) > half)
                     for pair in range(7)]
        clip_errors += sum(seen != int(clipped) for seen in clip_seen)
    if judged == 0:
        problems.append("no pair differs by more than 5 mV")
    result["first_wrong_bits"] = wrong[0]
    result["wrong_bits"] = sum(wrong)
    result["judged_pairs"] = judged
    result["largest_difference_mv"] = largest * 1e3
    result["responses"] = ["".join(str(bit) for bit in response) for response in responses]
    if scenario.margin_reads:
        result["margin_wrong_bits"] = margin_wrong + clip_errors
        result["margin_judged_pairs"] = margin_judged
        result["clip_errors"] = clip_errors
    return result, problems


def post(name, directory):
    scenario = SCENARIOS[name]
    path = Path(directory) / "macro.dat"
    table = measure.read_table(path)
    vdd = float(_environment("SIGNOFF_VDD"))
    margin_table = None
    if scenario.margin_reads:
        margin_table = views.read_view(_environment("SIGNOFF_CORNER"))["trim"]
    result, problems = figures(scenario, table, vdd, margin_table)
    for problem in problems:
        print(f"note: {problem}; no figure is printed")
    print(f"response bits: {' '.join(result['responses'])}")
    if "trim_code" in result:
        print(f"trim_code = {result['trim_code']}")
        print(f"sat = {result['sat']}")
    print(f"judged_pairs = {result['judged_pairs']}")
    # an analog figure beside the counts shows that each sample draws its own mismatch
    print(f"largest_difference_mv = {result['largest_difference_mv']:.3f}")
    if problems:
        return 1
    print(f"cal_us = {result['cal_us']:.4f}")
    print(f"first_wrong_bits = {result['first_wrong_bits']}")
    print(f"wrong_bits = {result['wrong_bits']}")
    if scenario.margin_reads:
        print(f"margin_judged_pairs = {result['margin_judged_pairs']}")
        print(f"clip_errors = {result['clip_errors']}")
        print(f"margin_wrong_bits = {result['margin_wrong_bits']}")
    return 0


def _environment(name):
    import os
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"{name} is not set; the post step runs under signoff")
    return value


def write_decks(directory="benches"):
    for name, scenario in SCENARIOS.items():
        Path(directory, f"{name}.sp").write_text(deck(scenario))


def main(argv):
    if len(argv) == 2 and argv[1] == "decks":
        write_decks()
        return 0
    if len(argv) == 3 and argv[1] == "post":
        import os
        return post(argv[2], os.environ.get("SIGNOFF_DIR", "."))
    raise SystemExit("usage: python3 -m nanoprint.macro decks | post macro|macro_late")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
