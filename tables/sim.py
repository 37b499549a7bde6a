import os
import subprocess
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# Resistor and capacitor devices take their high/low parameters only in the
# hh/ll sections, which pair them with tt FETs. No resistor or capacitor
# device is instantiated here, so the FET process section is loaded alone.
CORNERS = (
    Corner("tt", "tt", 1.8, 27.0),
    Corner("ss_cold", "ss", 1.62, -20.0),
    Corner("ff_hot", "ff", 1.98, 85.0),
)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def corner(name):
    for item in CORNERS:
        if item.name == name:
            return item
    raise KeyError(f"unknown corner {name}")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_library():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def cell_library():
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def run(folder, deck, timeout=300):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    with open(folder / "deck.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {folder}, see deck.log")
    return (folder / "deck.log").read_text(errors="replace")
