import re
from pathlib import Path

import pytest

from nanoprint import trim
from nanoprint.spice import SpiceError

CORNER_HEADER = """* ss_cold sample 3
.param MC_MM_SWITCH=1
.include /pdk/combined/continuous/parameters_fet_ss.spice
.include /pdk/combined/continuous/parameters_res_high.spice
.include /pdk/combined/continuous/parameters_cap_high.spice
.include /pdk/combined/continuous/models_fet.spice
.include /pdk/combined/corners/ss.spice
.include /pdk/combined/corners/ss/specialized_cells.spice
.include /pdk/combined/rescap/res_high__cap_high.spice
.include /pdk/combined/rescap/res_high__cap_high__lin.spice
.option seed=3
.temp -20
.param vdd=1.62
"""


# TYPICAL HEADER

def test_typical_header_known_answer():
    lines = trim.typical_header(CORNER_HEADER).splitlines()
    assert ".include /pdk/combined/continuous/parameters_fet_tt.spice" in lines
    assert ".include /pdk/combined/continuous/parameters_res_nom.spice" in lines
    assert ".include /pdk/combined/continuous/parameters_cap_nom.spice" in lines
    assert ".include /pdk/combined/corners/tt.spice" in lines
    assert ".include /pdk/combined/corners/tt/specialized_cells.spice" in lines
    assert ".include /pdk/combined/rescap/res_typical__cap_typical.spice" in lines
    assert ".include /pdk/combined/rescap/res_typical__cap_typical__lin.spice" in lines
    assert ".include /pdk/combined/continuous/models_fet.spice" in lines
    assert ".option seed=3" in lines
    assert ".temp 27" in lines and ".param vdd=1.8" in lines
    assert not re.search(r"_ss\b|ss\.spice|/ss/|high|-20|1\.62", "\n".join(lines[1:]))


def test_typical_header_of_typical_is_unchanged():
    typical = trim.typical_header(CORNER_HEADER)
    assert trim.typical_header(typical) == typical


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(".option seed=3\n", ""),
    lambda text: text.replace("corners/ss.spice", "corners.spice"),
    lambda text: text.replace(".include /pdk/combined/rescap/res_high__cap_high__lin.spice\n", ""),
    lambda text: text.replace(".temp -20\n", ""),
    lambda text: "",
])
def test_typical_header_rejects_other_forms(damage):
    with pytest.raises(ValueError):
        trim.typical_header(damage(CORNER_HEADER))


# FLIP POINT SEARCH

class Quiet:
    def command(self, line):
        return ""


class Comparator(trim.TrimBench):
    """Decides 1 above a fixed flip point, with no simulation."""

    def __init__(self, flip_mv):
        self.flip_mv = flip_mv
        super().__init__(Quiet(), 1.8, bitline_count=3)

    def decide(self, timing=False):
        self.decisions += 1
        return int(self.difference_mv > self.flip_mv)


@pytest.mark.parametrize("flip_mv, guess_mv, half_width_mv", [
    (0.73, 0.0, 1.0),
    (-0.73, 0.0, 1.0),
    (11.3, 0.0, 0.4),
    (-11.3, 2.0, 0.4),
    (-29.0, 0.0, 4.0),
])
def test_flip_point_finds_known_flip(flip_mv, guess_mv, half_width_mv):
    bench = Comparator(flip_mv)
    assert bench.flip_point(guess_mv, half_width_mv, 0.02) == pytest.approx(flip_mv, abs=0.01)


def test_flip_point_reads_few_when_guess_is_close():
    bench = Comparator(0.31)
    bench.flip_point(0.2, 0.4, 0.025)
    assert bench.decisions <= 7


def test_flip_point_beyond_bound_fails():
    with pytest.raises(SpiceError, match="no flip"):
        Comparator(45.0).flip_point(0.0, 1.0)


@pytest.mark.parametrize("arguments", [(0.0, 0.0, 0.05), (0.0, 1.0, 0.0), (float("nan"), 1.0, 0.05), (31.0, 1.0, 0.05)])
def test_flip_point_rejects_bad_search(arguments):
    with pytest.raises(SpiceError):
        Comparator(0.0).flip_point(*arguments)


def test_deck_includes_cell_only_when_asked(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    alone = trim.deck("t", "h.spice", "n.spice", whole_array=False, with_cell=True)
    shared = trim.deck("t", "h.spice", "n.spice", whole_array=False)
    assert "np_cell.spice" in alone and "np_cell.spice" not in shared
    assert re.search(r"^Xcore .*\n\+ .* trim_n3 vdd clk dout vdd vss np_core$", shared, re.MULTILINE)


# THREE-COLUMN DECK

def test_three_column_deck_repeats_whole_columns(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = trim.deck("t", "h.spice", "n.spice", whole_array=False)
    columns = re.findall(r"^Xcol(\d) bl(\d) (.*) np_column$", text, re.MULTILINE)
    assert [(int(k), int(line)) for k, line, _ in columns] == [(0, 0), (1, 1), (2, 2)]
    assert re.search(r"^\.include .*cells/np_column\.spice$", text, re.MULTILINE)
    assert " m=" not in text


def test_three_column_deck_refuses_another_challenge():
    with pytest.raises(SpiceError, match="challenge 0 only"):
        Comparator(0.0).set_challenge(1)


# SEQUENCE OF EVALUATIONS

class Paused:
    """Stands for ngspice: every tran and resume pauses at its stop, and the latch always sets dout."""

    def __init__(self):
        self.lines = []

    def command(self, line):
        self.lines.append(line)
        if line.startswith(("tran", "resume")):
            return "1 : condition met: stop  when time > 1e-07\ndoAnalyses: pause requested\n"
        return ""

    def analysis(self, line):
        return self.command(line)

    def measure(self, name, definition):
        return 0.0 if name == "qn" else 1.8

    def runs(self):
        return [line.split()[0] for line in self.lines if line.startswith(("tran", "resume", "reset"))]

    def inputs(self, starts=("tran", "resume")):
        """The input difference that stands as each transient starts or resumes."""
        standing, found = None, []
        for line in self.lines:
            if line.startswith("alter vdiff"):
                standing = line
            if line.startswith(starts):
                found.append(standing)
        return found


def test_reads_follow_each_other_in_one_transient():
    spice = Paused()
    bench = trim.TrimBench(spice, 1.8, bitline_count=3)
    assert bench.decide() == 1 and bench.decide() == 1
    # the first read of a run gets an earlier evaluation, the next read is the next evaluation
    assert spice.runs() == ["tran", "resume", "resume"]
    assert bench.evaluations == 3


def test_read_after_a_code_or_mux_move_gets_a_settling_evaluation():
    spice = Paused()
    bench = trim.TrimBench(spice, 1.8, bitline_count=3)
    bench.decide()
    bench.set_code(1, 3)
    bench.decide()
    bench.decide()
    bench.set_inputs(calibrate=False, difference_mv=0.5)  # mux B from bitline 0 to bitline 1
    bench.decide()
    bench.set_inputs(calibrate=False, difference_mv=0.7)  # the input alone
    bench.decide()
    assert bench.evaluations == 2 + 2 + 1 + 2 + 1


def test_search_decides_right_after_each_code_move():
    spice = Paused()
    bench = trim.TrimBench(spice, 1.8, bitline_count=3)
    bench.search()
    # the start of the run, then 7 votes for the sign and for each magnitude bit, with no evaluation left out
    assert bench.evaluations == 1 + 5 * 7


def test_read_after_a_forced_decision_takes_two_evaluations():
    spice = Paused()
    bench = trim.TrimBench(spice, 1.8, bitline_count=3)
    bench.decide()
    bench.set_inputs(calibrate=False, difference_mv=0.5)
    bench.set_previous(1, 2.5)
    bench.decide()
    assert spice.runs() == ["tran", "resume", "resume", "resume"]
    # the forced decision's input stands in the evaluation ahead of the read, the read's in the read
    assert spice.inputs(("resume",))[-2:] == ["alter vdiff dc=-0.0025", "alter vdiff dc=-0.0005"]


def test_forcing_input_held_into_the_evaluation_only():
    spice = Paused()
    bench = trim.TrimBench(spice, 1.8, bitline_count=3)
    bench.set_inputs(calibrate=False, difference_mv=0.5)
    bench.set_previous(1, 2.5, hold_ns=25.0)
    bench.decide()
    # a pause 25 ns after the forced evaluation's rising edge, where the input goes back to the read's
    stops = [line for line in spice.lines if line.startswith("stop")]
    assert stops == ["stop when time > 35n", "stop when time > 62n", "stop when time > 162n"]
    assert spice.inputs() == ["alter vdiff dc=-0.0025", "alter vdiff dc=-0.0005", "alter vdiff dc=-0.0005"]


def test_forced_decision_that_did_not_come_out_fails():
    spice = Paused()
    bench = trim.TrimBench(spice, 1.8, bitline_count=3)
    bench.set_inputs(calibrate=False, difference_mv=0.5)
    bench.set_previous(1, -1.5)  # asks for a 0, and the stand-in always gives 1
    with pytest.raises(SpiceError, match="forced decision"):
        bench.decide()


def test_new_condition_starts_a_new_transient():
    spice = Paused()
    bench = trim.TrimBench(spice, 1.8, bitline_count=3)
    bench.decide()
    bench.set_condition(1.62, -20.0)
    bench.decide()
    assert spice.runs() == ["tran", "resume", "reset", "tran", "resume"]


def test_transient_that_does_not_pause_fails():
    class Ended(Paused):
        def command(self, line):
            self.lines.append(line)
            return ""

    with pytest.raises(SpiceError, match="did not pause"):
        trim.TrimBench(Ended(), 1.8, bitline_count=3).decide()


# OTHER NETLISTS

def test_latch_prefix(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt np_comparator inp inn\n.ends\n")
    assert trim.latch_prefix(schematic) == "xcore.xcomp."
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("X12 xcomp_setp xcomp_outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    assert trim.latch_prefix(extracted) == "xcore.xcomp_"
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SpiceError):
        trim.latch_prefix(empty)
