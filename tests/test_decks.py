from pathlib import Path

import pytest

from nanoprint import fit, macro, trim
from nanoprint.spice import multiplied_instances
from tables import delay, gmid, sim

ROOT = Path(__file__).resolve().parent.parent


def written_decks(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    decks = {
        "trim whole array": trim.deck("t", "h.spice", "n.spice"),
        "trim forced": trim.deck("t", "h.spice", "n.spice", forced=True),
        "trim three columns": trim.deck("t", "h.spice", "n.spice", whole_array=False),
        "trim three columns with cell": trim.deck("t", "h.spice", "n.spice", whole_array=False, with_cell=True),
        "fit cell": fit.cell_deck("h.spice", "n.spice"),
    }
    for name, scenario in macro.SCENARIOS.items():
        decks[f"macro {name}"] = macro.deck(scenario)
    for path in sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "tests" / "cases").glob("*.sp")):
        decks[str(path.relative_to(ROOT))] = path.read_text()
    return decks


def test_no_deck_multiplies_an_own_subcircuit(monkeypatch):
    offending = {name: found for name, text in written_decks(monkeypatch).items()
                 if (found := multiplied_instances(text))}
    assert offending == {}


def test_table_decks_multiply_nothing(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    for corner in sim.CORNERS:
        for text in [gmid.deck(device, corner) for device in gmid.DEVICES] + [delay.deck(corner)]:
            assert multiplied_instances(text) == []


@pytest.mark.parametrize("line", [
    "Xidle bl pwl3 nwl3 vdd vss np_cell m=14",
    "XIDLE bl pwl3 nwl3 vdd vss NP_CELL M=2",
    "Xidle bl pwl3 nwl3\n+ vdd vss np_cell m=14",
    "Xsub a b own_block w=1 m=3\n.subckt own_block a b\n.ends",
])
def test_a_multiplied_own_instance_is_found(line):
    assert len(multiplied_instances(line)) == 1


@pytest.mark.parametrize("line", [
    "Xcell0 bl pwl0 nwl0 vdd vss np_cell",
    "Xm1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2",  # the kit's own device
    "* Xidle bl pwl3 nwl3 vdd vss np_cell m=14",
])
def test_other_lines_pass(line):
    assert multiplied_instances(line) == []
