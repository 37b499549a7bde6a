"""np_core on the transistor array: the controller's trim search and offset bisection, as command benches run them."""

import os
import re
from pathlib import Path

from nanoprint import sar
from nanoprint.macro import READ_PERIODS, challenge_rows
from nanoprint.spice import PAUSED, SpiceError

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 100.0
# The circuit starts settled in reset, so the first evaluation needs no lead-in.
FIRST_RISE_NS = 10.0
STEP_DELAY_NS = 2.0  # host and controller lines move this long after their clock edge
READ_BEFORE_END_NS = 5.0  # dout is read this long before the evaluation ends, held by the SR latch
# Largest time step. At 4 ns the offset bench's figures of seeds 1 and 2 at ss_cold stayed within one 0.02 mV
# step of a run at 2 ns, and the run took a quarter less time.
TRAN_STEP_NS = 4.0
# One transient runs the clock on while the reads follow each other, as the controller's are: it pauses after each
# evaluation, the lines move, and it resumes. A run longer than this many evaluations is refused.
MOST_EVALUATIONS = 1000
CORE_CHALLENGE = 0  # the one challenge of the three-column deck
MOVING_SELECTS = (0, 1, 2)  # the bitlines either mux is ever put on: calibration, a read, an earlier pair
INPUT_SOURCES = ("vdiff", "vprev")
SEARCH_BOUND_MV = 30.0
READ_WAIT = READ_PERIODS - 1  # evaluations between a pair change and its read, as the host reads
RESOLUTION_MV = 0.05
NOISE_OUTPUTS = ("xcore.fep", "xcore.fen")
NOISE_BAND_HZ = (1e3, 10e9)
NOISE_POINTS_PER_DECADE = 20


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"{name} is not set; this bench runs under signoff")
    return value


def deck(title, header, netlist, whole_array=True, with_cell=False, forced=False):
    """The whole array, or three columns where only bitlines 0 and 1 are read and bitline 2 stands for the rest.

    The three columns are whole np_column instances; the bench applies challenge CORE_CHALLENGE alone.
    with_cell includes np_cell from cells/, for a configuration whose netlist holds np_core alone. forced puts a
    source behind an open resistor on each bitline of the whole array, for reading single devices.
    """
    sel_a = " ".join(f"sel_a{k}" for k in range(8))
    sel_b = " ".join(f"sel_b{k}" for k in range(8))
    pwl = " ".join(f"pwl{row}" for row in range(16))
    nwl = " ".join(f"nwl{row}" for row in range(16))
    cells = ROOT / "cells"
    library = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {cells / 'np_cell.spice'}" if with_cell else "",
        f".include {cells / 'np_array.spice'}" if whole_array else "",
        f".include {cells / 'np_column.spice'}",
        f".include {library}",
        "",
        "* SUPPLY",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* ARRAY",
        "* Row lines stay put through each analysis, so they come from DC sources.",
    ]
    if whole_array:
        lines.append(f"Xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 {pwl} {nwl} vss vdd vss np_array")
        core_bitlines = "bl0 core_bl1 core_bl2 bl3 bl4 bl5 bl6 bl7"
    else:
        # bitline 2 carries the switches of bitlines 2 to 7, and bitlines 0 and 1 exactly their own two
        lines += [f"Xcol{k} bl{k} {pwl} {nwl} vss vdd vss np_column" for k in range(3)]
        core_bitlines = "bl0 core_bl1 core_bl2 bl2 bl2 bl2 bl2 bl2"
    if forced and not whole_array:
        raise SpiceError("the three-column deck has no forcing sources")
    if forced:
        lines.append("* 1 pA at most through each open resistor, against microamperes in the blocks")
        for k in range(8):
            lines += [f"Rforce{k} bl{k} force{k} 1e12", f"Vforce{k} force{k} 0 dc 0"]
    for row in range(16):
        lines.append(f"Vpwl{row} pwl{row} 0 dc {{vdd}}")
        lines.append(f"Vnwl{row} nwl{row} 0 dc 0")
    lines += [
        "",
        "* INPUT DIFFERENCE",
        "* The only stimulus: series sources between bitlines 1 and 2 and the core. The bench moves them between",
        "* evaluations, 2 ns after a falling clock edge; Vprev sets the input of an earlier pair.",
        "Vdiff core_bl1 bl1 dc 0",
        "Vprev core_bl2 bl2 dc 0",
        "",
        "* CORE",
        f"Xcore {core_bitlines} {sel_a} {sel_b}",
        "+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 vdd clk dout vdd vss np_core",
        "Cdout dout vss 5f   $ controller input and wire",
        "",
        "* MUX SELECTS AND TRIM CODE",
        "* A read puts mux A on bitline 0 and mux B on bitline 1. Both muxes move among bitlines 0 to 2 between",
        "* evaluations, so those selects pass the kit buffers that stand for the controller's output cells; the",
        "* others stay low. The trim code moves only while the clock is low, with the integrating nodes held at vdd.",
    ]
    for side in "ab":
        for k in range(8):
            if k in MOVING_SELECTS:
                lines += [f"Vsel_{side}{k} sel_{side}{k}_src 0 dc 0",
                          f"Rsel_{side}{k} sel_{side}{k}_src sel_{side}{k}_in 1k",
                          f"Xbuf_{side}{k} sel_{side}{k}_in vss vss vdd vdd sel_{side}{k} sky130_fd_sc_hd__buf_1"]
            else:
                lines.append(f"Vsel_{side}{k} sel_{side}{k} 0 dc 0")
    for k in range(4):
        lines.append(f"Vtrim_p{k} trim_p{k} 0 dc 0")
        lines.append(f"Vtrim_n{k} trim_n{k} 0 dc 0")
    lines += [
        "",
        "* ACCURACY",
        "* With the default reltol the flip point moved by up to 1 mV with the time step at ss_cold and ff_hot,",
        "* and single trim steps came out with the wrong sign. At 1e-5 it stays within 0.05 mV of a run at",
        "* 0.1 ns and reltol 1e-5, for a step of 1 to 4 ns. KLU gives the same flip points about 20 % faster.",
        "* The operating point's first Newton run from zero never converged on these decks, so noopiter goes",
        "* straight to gmin stepping; the bitlines of 29 challenges came out the same with a quarter fewer",
        "* iterations. Bypass skips a device's model where its terminal voltages have not moved: a fifth faster,",
        "* and the flip points of seeds 1 and 2 moved by at most 0.012 mV at the three corners.",
        ".option reltol=1e-5 klu noopiter bypass=1",
        "",
        "* CLOCK",
        f"Vclk clk_src 0 pulse(0 {{vdd}} {FIRST_RISE_NS:g}n 1n 1n {PERIOD_NS / 2 - 1:g}n {PERIOD_NS:g}n)",
        "Rclk clk_src clk 1k",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The kit's tt_mm section in place of the corner's model and passive files. Each pattern must be found as often
# as given, so a header of another form fails rather than giving a reference at the wrong corner.
TYPICAL_MODELS = (
    (r"continuous/parameters_fet_\w+?\.spice", "continuous/parameters_fet_tt.spice", 1),
    (r"continuous/parameters_res_\w+?\.spice", "continuous/parameters_res_nom.spice", 1),
    (r"continuous/parameters_cap_\w+?\.spice", "continuous/parameters_cap_nom.spice", 1),
    (r"corners/\w+\.spice", "corners/tt.spice", 1),
    (r"corners/\w+/specialized_cells\.spice", "corners/tt/specialized_cells.spice", 1),
    (r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice", r"rescap/res_typical__cap_typical\1.spice", 2),
    (r"^\.temp\s+\S+\s*$", ".temp 27", 1),
    (r"^\.param\s+vdd\s*=\s*\S+\s*$", ".param vdd=1.8", 1),
)


def typical_header(text):
    """The same header with the kit's typical models at 1.8 V and 27 C; the seed line stays as it is."""
    if not re.search(r"^\.option\s+seed\s*=\s*\d+", text, re.MULTILINE):
        raise ValueError("the header sets no mismatch seed")
    for pattern, replacement, count in TYPICAL_MODELS:
        text, found = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if found != count:
            raise ValueError(f"the header holds '{pattern}' {found} times, expected {count}")
    return text


def latch_prefix(netlist):
    """Path of the latch's nodes: the extracted core is flat, so xcomp/setp becomes xcomp_setp."""
    text = Path(netlist).read_text()
    if "xcomp_setp" in text:
        return "xcore.xcomp_"
    if ".subckt np_comparator" in text.lower():
        return "xcore.xcomp."
    raise SpiceError(f"{netlist} holds neither the comparator's subcircuit nor its extracted nodes")


class TrimBench:
    """State of the control lines, applied again after every reset of the circuit."""

    def __init__(self, spice, vdd, bitline_count=8, latch="xcore.xcomp."):
        self.spice = spice
        self.latch = latch
        self.bitline_count = bitline_count
        self.vdd = vdd
        self.decisions = 0
        self.undecided = 0
        self.challenge = 0
        self.code = (0, 0)
        self.calibrate = True
        self.difference_mv = 0.0
        self.previous = None  # (mux A's bitline, mux B's bitline, forced difference in mV or None) before a read
        self.previous_hold_ns = None
        self.bitline_volts = [0.0] * bitline_count
        self.bitline_offset_mv = 0.0
        self.running = False  # a transient is paused, ready to resume
        self.evaluations = 0  # evaluations done in it
        self.evaluated = 0  # evaluations of the whole run
        self.levels = {}  # what each source was last set to, so only the lines that move are altered
        self.moved = False  # a line other than the input difference moved since the last evaluation
        self._apply()

    # CONTROL LINES

    def _alter(self, source, volts):
        if self.levels.get(source) != volts:
            self.spice.command(f"alter {source} dc={volts:.9g}")
            self.levels[source] = volts
            if source not in INPUT_SOURCES:
                self.moved = True

    def _apply(self, earlier=False):
        """Sets every line for the next evaluation: the read, or with earlier the evaluation before it."""
        p_row, n_row = challenge_rows(self.challenge)
        for row in range(16):
            self._alter(f"vpwl{row}", 0 if row == p_row else self.vdd)
            self._alter(f"vnwl{row}", self.vdd if row == n_row else 0)
        sign, magnitude = self.code
        for k in range(4):
            bit = (magnitude >> k) & 1
            self._alter(f"vtrim_p{k}", self.vdd * bit if sign else 0)
            self._alter(f"vtrim_n{k}", 0 if sign else self.vdd * bit)

        # calibration points both muxes at bitline 0, a read puts mux B on bitline 1
        read_pair = (0, 0) if self.calibrate else (0, 1)
        first_pair, forced_mv = read_pair, None
        if self.previous is not None and not self.calibrate:
            first_pair, forced_mv = self.previous[:2], self.previous[2]
        pair = first_pair if earlier else read_pair
        if not set(pair) <= set(MOVING_SELECTS):
            raise SpiceError(f"muxes on bitlines {pair}, which the deck does not move")
        for k in range(8):
            self._alter(f"vsel_a{k}", self.vdd * (k == pair[0]))
            self._alter(f"vsel_b{k}", self.vdd * (k == pair[1]))

        # bl0 - core_bl1 and bl0 - core_bl2 are the differences asked for; an earlier pair at its real level
        # leaves Vprev at 0
        after_mv = self.bitline_offset_mv - self.difference_mv
        before_mv = after_mv
        earlier_mv = 0.0
        if forced_mv is not None and first_pair[1] == 1:
            before_mv = self.bitline_offset_mv - forced_mv
        if forced_mv is not None and first_pair[1] == 2:
            earlier_mv = (self.bitline_volts[0] - self.bitline_volts[2]) * 1e3 - forced_mv
        self._alter("vdiff", (before_mv if earlier else after_mv) * 1e-3)
        self._alter("vprev", earlier_mv * 1e-3)

    def set_challenge(self, challenge, measure_offset=True):
        if self.bitline_count == 3 and challenge != CORE_CHALLENGE:
            raise SpiceError(f"the three-column deck holds challenge {CORE_CHALLENGE} only, not {challenge}")
        self.challenge = challenge
        self._apply()
        if not measure_offset:
            return None
        self.bitline_offset_mv = 0.0
        bitlines = self.bitlines()
        # bl0 minus bl1 of this challenge, so Vdiff can set the core's input difference exactly
        self.bitline_offset_mv = (bitlines[0] - bitlines[1]) * 1e3
        self.bitline_volts = bitlines
        self._apply()
        return bitlines

    def set_code(self, sign, magnitude):
        self.code = (sign, magnitude)
        self._apply()

    def set_inputs(self, calibrate, difference_mv=0.0):
        self.calibrate = calibrate
        self.difference_mv = difference_mv
        self._apply()

    def set_previous(self, bitline=None, difference_mv=0.0, hold_ns=None):
        """A forced decision before each read: mux B's bitline and the input difference of the evaluation ahead.

        With hold_ns the lines go back to the read's that long after that evaluation's rising edge, once the latch
        has decided, so the read finds the decision and not the settling of the step that forced it. Without it
        they move at the falling edge. No bitline: no forced decision.
        """
        self.previous = None if bitline is None else (0, bitline, difference_mv)
        self.previous_hold_ns = hold_ns
        self._apply()

    def set_previous_pair(self, pair=None):
        """A pair change before each read, from an earlier pair of muxes on bitlines at their real levels.

        The read follows it as a host reads: the muxes move at the falling edge, and READ_WAIT evaluations pass
        on the read's lines before the one that is read.
        """
        self.previous = None if pair is None else (pair[0], pair[1], None)
        self.previous_hold_ns = None
        self._apply()

    def set_condition(self, vdd, temp):
        """Same sample at another supply and temperature: the deck is parsed again with its draws kept."""
        self._stop()
        self.spice.command(f"alterparam vdd={vdd:g}")
        self.spice.command("reset")
        self.spice.command(f"option temp={temp:g}")
        self.vdd = vdd
        self.levels = {}  # the parse dropped every alter
        self._apply()

    def alter_devices(self, lines):
        """Alter lines for device parameters: the paused transient ends, so the next read starts settled with them."""
        self._stop()
        for line in lines:
            self.spice.command(line)

    # ANALYSES

    def _stop(self):
        """Ends the paused transient, so the next analysis starts from a settled circuit."""
        if self.running:
            self.spice.command("delete all")
            self.spice.command("destroy all")
            self.running = False
            self.evaluations = 0

    def _evaluate(self, hold_ns=None):
        """Runs the clock through one more evaluation and on to 2 ns after its falling edge, where it pauses.

        With hold_ns it pauses that long after the rising edge too, and the lines are set for the read there.
        """
        if self.evaluations >= MOST_EVALUATIONS:
            raise SpiceError(f"more than {MOST_EVALUATIONS} evaluations in one transient")
        rise_ns = FIRST_RISE_NS + PERIOD_NS * self.evaluations
        if hold_ns is not None:
            self._run_to(rise_ns + hold_ns)
            self._apply()
        self._run_to(rise_ns + PERIOD_NS / 2 + STEP_DELAY_NS)
        self.evaluations += 1
        self.evaluated += 1
        self.moved = False

    def _run_to(self, pause_ns):
        """Starts the transient, or resumes it, up to a pause at pause_ns."""
        spice = self.spice
        spice.command("delete all")
        spice.command(f"stop when time > {pause_ns:g}n")
        if self.running:
            output = spice.analysis("resume")
        else:
            spice.command(f"save v(dout) v(clk) v({self.latch}setp) v({self.latch}setn)")
            output = spice.analysis(f"tran {TRAN_STEP_NS:g}n {PERIOD_NS * (MOST_EVALUATIONS + 1):g}n")
            self.running = True
        if PAUSED not in output:
            raise SpiceError(f"the transient did not pause at {pause_ns:g} ns")

    def input_noise_mv(self):
        """Rms noise at the front end's input with the read's lines and code, latch in reset, from .noise.

        The output noise between the front end's outputs is integrated over 1 kHz to 10 GHz, the band the latch
        integrates in, and divided by the gain at 1 kHz. ngspice's devices are silent in transient, so this is
        an estimate. KLU leaves .noise without results in ngspice 45, so the solver is switched for it.
        """
        self._stop()
        self._apply()
        spice = self.spice
        spice.command("alter @vdiff[acmag]=1")
        spice.command("option sparse")
        try:
            spice.analysis(f"ac dec {NOISE_POINTS_PER_DECADE} {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}")
            gain = spice.value(f"mag(v({NOISE_OUTPUTS[0]})-v({NOISE_OUTPUTS[1]}))[0]")
            spice.command("destroy all")
            spice.analysis(f"noise v({NOISE_OUTPUTS[0]}, {NOISE_OUTPUTS[1]}) vdiff dec {NOISE_POINTS_PER_DECADE} "
                           f"{NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g} 1")
            output = spice.value("onoise_total")
        finally:
            spice.command("destroy all")
            spice.command("option klu")
            spice.command("alter @vdiff[acmag]=0")
        if not gain > 0 or not output > 0:
            raise SpiceError(f"no noise figure: gain {gain:g}, output noise {output:g} V")
        return output / gain * 1e3

    def bitlines(self):
        self._stop()
        self.spice.command("delete all")
        self.spice.analysis("op")
        values = [self.spice.value(f"v(bl{k})") for k in range(self.bitline_count)]
        self.spice.command("destroy all")
        return values

    def decide(self, timing=False, settle=True):
        """One read. A run starts with an evaluation as the read's earlier one, and every read with an earlier
        decision set by set_previous gets that evaluation first. A pair change set by set_previous_pair gets the
        earlier pair's evaluation, then READ_WAIT evaluations on the read's lines, as the host reads.

        When the code or a mux moved since the last evaluation, settle puts one evaluation with the read's lines
        ahead of the read, as the host's two-cycle read does: a select's edge throws the inputs by tens of mV,
        which take more than a period to settle at ss_cold, and a trim unit just turned off starts its evaluation
        with its bottom plate at 0 V. The search decides right after each move, as the controller does.
        """
        self.decisions += 1
        spice = self.spice
        forcing = self.previous is not None and not self.calibrate
        if not self.running or forcing or (settle and self.moved):
            self._apply(earlier=True)
            if not forcing:
                self._evaluate()
            elif self.previous[2] is None:
                self._evaluate()
                self._apply()
                for _ in range(READ_WAIT):
                    self._evaluate()
            else:
                self._evaluate(self.previous_hold_ns)
                forced = int(self.previous[2] > self.difference_mv)
                if self._level() != forced:
                    raise SpiceError(f"the forced decision before a read came out {1 - forced}, not {forced}")
        self._apply()
        self._evaluate()
        rise_ns = FIRST_RISE_NS + PERIOD_NS * (self.evaluations - 1)
        read_ns = self._read_ns()
        decision = self._level()
        sides = [spice.measure(name, f"tran {name} find v({self.latch}{node}) at={read_ns:g}n")
                 for name, node in (("qp", "setp"), ("qn", "setn"))]
        if None in sides:
            raise SpiceError("the latch outputs could not be read")
        delay = None
        if timing:
            half = self.vdd / 2
            clock = spice.measure("tclk", f"tran tclk when v(clk)={half:g} rise=1 from={rise_ns - STEP_DELAY_NS:g}n")
            ends = [spice.measure(name, f"tran {name} when v({self.latch}{node})={half:g} rise=1 "
                                        f"from={rise_ns:g}n")
                    for name, node in (("tsetp", "setp"), ("tsetn", "setn"))]
            ends = [end for end in ends if end is not None and end < read_ns * 1e-9]
            if clock is not None and ends:
                delay = (min(ends) - clock) * 1e9
        # Neither side set at the end of the phase: the latch is still undecided and dout holds the
        # earlier evaluation's result. The input is then close to the flip point, so the level is used
        # as it is and the case is counted.
        if max(sides) < self.vdd / 2:
            self.undecided += 1
        return (decision, delay) if timing else decision

    def _read_ns(self):
        """When dout is read: shortly before the end of the last evaluation."""
        return FIRST_RISE_NS + PERIOD_NS * (self.evaluations - 1) + PERIOD_NS / 2 - READ_BEFORE_END_NS

    def _level(self):
        """dout at the end of the last evaluation, as 0 or 1."""
        level = self.spice.measure("dq", f"tran dq find v(dout) at={self._read_ns():g}n")
        if level is None:
            raise SpiceError("dout could not be read")
        return int(level > self.vdd / 2)

    def search(self):
        """np_ctrl's search on this comparator: 7 votes a decision, each vote the next evaluation."""
        self.set_inputs(calibrate=True)
        sign, magnitude, _ = sar.search(self.set_code, lambda: self.decide(settle=False))
        return sign, magnitude

    def trimmed_read(self):
        """The controller's search under challenge 0, then the input difference at which a read changes (the
        trimmed offset, mV), the code as sign * 16 + magnitude, and the input noise there (an estimate, mV)."""
        self.set_challenge(0)
        sign, magnitude = self.search()
        flip_mv = self.flip_point(0.0, 1.0)
        self.set_inputs(calibrate=False, difference_mv=flip_mv)
        return flip_mv, sign * 16 + magnitude, self.input_noise_mv()

    def flip_point(self, guess_mv=0.0, half_width_mv=SEARCH_BOUND_MV, resolution_mv=RESOLUTION_MV):
        """Input difference in mV at which dout changes at the present code.

        The first read is at the guess and the second half_width_mv away toward the flip. The stride doubles
        until the decision changes, then bisection closes in to resolution_mv.
        """
        if not abs(guess_mv) < SEARCH_BOUND_MV or half_width_mv <= 0 or resolution_mv <= 0:
            raise SpiceError(f"flip point search from {guess_mv} mV, half width {half_width_mv}, "
                             f"resolution {resolution_mv} mV")
        point, decision = guess_mv, self._decide_at(guess_mv)
        stride = half_width_mv
        while True:
            other = point + stride if decision == 0 else point - stride
            other = max(-SEARCH_BOUND_MV, min(SEARCH_BOUND_MV, other))
            if self._decide_at(other) != decision:
                break
            if abs(other) >= SEARCH_BOUND_MV:
                raise SpiceError(f"no flip within +-{SEARCH_BOUND_MV:g} mV at code {self.code}")
            point, stride = other, 2 * stride
        low, high = sorted((point, other))
        # a stride of a power of two times the resolution ends on it, not on a rounding error above it
        while high - low > resolution_mv * (1 + 1e-9):
            middle = (low + high) / 2
            if self._decide_at(middle):
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def _decide_at(self, difference_mv):
        self.set_inputs(calibrate=False, difference_mv=difference_mv)
        return self.decide()
