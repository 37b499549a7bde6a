from types import SimpleNamespace

import pytest

from nanoprint.spice import Spice, SpiceError


class Canned(Spice):
    """Spice with a fixed answer in place of the ngspice process."""

    def __init__(self, output):
        self.output = output
        self.log = SimpleNamespace(name="canned.log")

    def command(self, line):
        return self.output


PAUSE = "1 : condition met: stop  when time > 6.2e-08\n"


@pytest.mark.parametrize("output", [
    "No. of Data Rows : 351\n",
    PAUSE + "doAnalyses: pause requested\n",
    # a pause prints the message its operating point's gmin steps left behind
    PAUSE + "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n",
])
def test_analysis_passes(output):
    assert Canned(output).analysis("tran 2n 1u") == output


@pytest.mark.parametrize("output", [
    "doAnalyses: Too many iterations without convergence\n",
    "doAnalyses: iteration limit reached\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"x\"\n",
    PAUSE + "doAnalyses: TRAN:  Timestep too small\n",
    "Error: singular matrix\n",
    "simulation(s) aborted\n",
])
def test_analysis_fails(output):
    with pytest.raises(SpiceError):
        Canned(output).analysis("tran 2n 1u")
