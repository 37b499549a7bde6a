"""np_core on the transistor array: the controller's trim search and offset bisection, as command benches run them."""

import os
from pathlib import Path

from nanoprint.macro import challenge_rows
from nanoprint.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 100.0
READ_NS = 195.0  # dout after the second evaluation, held by the SR latch
SEARCH_BOUND_MV = 30.0
RESOLUTION_MV = 0.05
FULL_SCALE = 15


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"{name} is not set; this bench runs under signoff")
    return value


def deck(title, header, netlist, whole_array=True):
    """The whole array, or three columns where only bitlines 0 and 1 are read and bitline 2 stands for the rest."""
    sel_a = " ".join(f"sel_a{k}" for k in range(8))
    sel_b = " ".join(f"sel_b{k}" for k in range(8))
    pwl = " ".join(f"pwl{row}" for row in range(16))
    nwl = " ".join(f"nwl{row}" for row in range(16))
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'np_array.spice'}" if whole_array else "",
        f".include {ROOT / 'cells' / 'np_column.spice'}",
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
        core_bitlines = "bl0 core_bl1 bl2 bl3 bl4 bl5 bl6 bl7"
    else:
        # bitline 2 carries the switches of bitlines 2 to 7, and bitlines 0 and 1 exactly their own two
        lines += [f"Xcol{k} bl{k} {pwl} {nwl} vss vdd vss np_column" for k in range(3)]
        core_bitlines = "bl0 core_bl1 bl2 bl2 bl2 bl2 bl2 bl2"
    for row in range(16):
        lines.append(f"Vpwl{row} pwl{row} 0 dc {{vdd}}")
        lines.append(f"Vnwl{row} nwl{row} 0 dc 0")
    lines += [
        "",
        "* INPUT DIFFERENCE",
        "* The only stimulus: a series source between bitline 1 and the core, 0 V in a plain read.",
        "Vdiff core_bl1 bl1 dc 0",
        "",
        "* CORE",
        f"Xcore {core_bitlines} {sel_a} {sel_b}",
        "+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 vdd clk dout vdd vss np_core",
        "Cdout dout vss 5f   $ controller input and wire",
        "",
        "* CONTROL LINES",
    ]
    for k in range(8):
        lines.append(f"Vsel_a{k} sel_a{k} 0 dc 0")
        lines.append(f"Vsel_b{k} sel_b{k} 0 dc 0")
    for k in range(4):
        lines.append(f"Vtrim_p{k} trim_p{k} 0 dc 0")
        lines.append(f"Vtrim_n{k} trim_n{k} 0 dc 0")
    lines += [
        "",
        "* CLOCK",
        f"Vclk clk_src 0 pulse(0 {{vdd}} 50n 1n 1n 49n {PERIOD_NS:g}n)",
        "Rclk clk_src clk 1k",
        "",
        "* A 1 ns step keeps a run near 30 s. The flip point moves about 0.15 mV against a 0.1 ns step,",
        "* and a tighter reltol did not reduce that.",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class TrimBench:
    """State of the control lines, applied again after every reset of the circuit."""

    def __init__(self, spice, vdd, bitline_count=8):
        self.spice = spice
        self.bitline_count = bitline_count
        self.vdd = vdd
        self.decisions = 0
        self.undecided = 0
        self.challenge = 0
        self.code = (0, 0)
        self.calibrate = True
        self.difference_mv = 0.0
        self.bitline_offset_mv = 0.0
        self._apply()

    # CONTROL LINES

    def _alter(self, source, volts):
        self.spice.command(f"alter {source} dc={volts:.9g}")

    def _apply(self):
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
        for k in range(8):
            self._alter(f"vsel_a{k}", self.vdd if k == 0 else 0)
            self._alter(f"vsel_b{k}", self.vdd if k == (0 if self.calibrate else 1) else 0)
        self._alter("vdiff", (self.bitline_offset_mv - self.difference_mv) * 1e-3)

    def set_challenge(self, challenge, measure_offset=True):
        self.challenge = challenge
        self._apply()
        if not measure_offset:
            return None
        self.bitline_offset_mv = 0.0
        bitlines = self.bitlines()
        # bl0 minus bl1 of this challenge, so Vdiff can set the core's input difference exactly
        self.bitline_offset_mv = (bitlines[0] - bitlines[1]) * 1e3
        self._apply()
        return bitlines

    def set_code(self, sign, magnitude):
        self.code = (sign, magnitude)
        self._apply()

    def set_inputs(self, calibrate, difference_mv=0.0):
        self.calibrate = calibrate
        self.difference_mv = difference_mv
        self._apply()

    def set_condition(self, vdd, temp):
        """Same sample at another supply and temperature: the deck is parsed again with its draws kept."""
        self.spice.command(f"alterparam vdd={vdd:g}")
        self.spice.command("reset")
        self.spice.command(f"option temp={temp:g}")
        self.vdd = vdd
        self._apply()

    # ANALYSES

    def bitlines(self):
        self.spice.analysis("op")
        values = [self.spice.value(f"v(bl{k})") for k in range(self.bitline_count)]
        self.spice.command("destroy all")
        return values

    def decide(self, timing=False):
        self.decisions += 1
        spice = self.spice
        spice.command("save v(dout) v(clk) v(xcore.xcomp.setp) v(xcore.xcomp.setn)")
        spice.analysis(f"tran 1n {2 * PERIOD_NS:g}n")
        level = spice.measure("dq", f"tran dq find v(dout) at={READ_NS:g}n")
        sides = [spice.measure(name, f"tran {name} find v(xcore.xcomp.{node}) at={READ_NS:g}n")
                 for name, node in (("qp", "setp"), ("qn", "setn"))]
        if level is None or None in sides:
            raise SpiceError("dout or the latch outputs could not be read")
        delay = None
        if timing:
            half = self.vdd / 2
            clock = spice.measure("tclk", f"tran tclk when v(clk)={half:g} rise=2")
            ends = [spice.measure(name, f"tran {name} when v(xcore.xcomp.{node})={half:g} rise=1 "
                                        f"from={PERIOD_NS + 50:g}n")
                    for name, node in (("tsetp", "setp"), ("tsetn", "setn"))]
            ends = [end for end in ends if end is not None]
            if clock is not None and ends:
                delay = (min(ends) - clock) * 1e9
        spice.command("destroy all")
        # Neither side set at the end of the phase: the latch is still undecided and dout holds the
        # first evaluation's result. The input is then close to the flip point, so the level is used
        # as it is and the case is counted.
        if max(sides) < self.vdd / 2:
            self.undecided += 1
        decision = int(level > self.vdd / 2)
        return (decision, delay) if timing else decision

    def search(self):
        """Sign from code 0, then each magnitude bit from the top, kept unless the decision changes sign."""
        self.set_inputs(calibrate=True)
        self.set_code(0, 0)
        sign = self.decide()
        magnitude = 0
        for bit in (8, 4, 2, 1):
            self.set_code(sign, magnitude | bit)
            if self.decide() == sign:
                magnitude |= bit
        self.set_code(sign, magnitude)
        return sign, magnitude

    def flip_point(self, guess_mv=0.0, half_width_mv=SEARCH_BOUND_MV, resolution_mv=RESOLUTION_MV):
        """Input difference in mV at which dout changes at the present code, by bisection."""
        low, high = guess_mv - half_width_mv, guess_mv + half_width_mv
        if not self._brackets(low, high):
            low, high = -SEARCH_BOUND_MV, SEARCH_BOUND_MV
            if not self._brackets(low, high):
                raise SpiceError(f"no flip within +-{SEARCH_BOUND_MV:g} mV at code {self.code}")
        while high - low > resolution_mv:
            middle = (low + high) / 2
            self.set_inputs(calibrate=False, difference_mv=middle)
            if self.decide():
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def _brackets(self, low, high):
        self.set_inputs(calibrate=False, difference_mv=low)
        if self.decide() != 0:
            return False
        self.set_inputs(calibrate=False, difference_mv=high)
        return self.decide() == 1
