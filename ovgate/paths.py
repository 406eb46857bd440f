"""Where every stage reads and writes. Everything generated lives under build/."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("OVGATE_BUILD", ROOT / "build"))
KIT = "sky130A"      # the kit the rule table (rules.py) and every stage are written for
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK_NAME = os.environ.get("PDK", KIT)
PDK = PDK_ROOT / PDK_NAME
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = PDK / "libs.tech/netgen/sky130A_setup.tcl"
SPICE_LIB = PDK / "libs.tech/combined/sky130.lib.spice"
TECH_LEF = PDK / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
KIT_GDS = [PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
           PDK_ROOT / "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds"]
SCHEMATICS = ROOT / "schematics"
LIB = ROOT / "lib"
REPORTS = ROOT / "reports"


def gds(cell):
    return BUILD / "gds" / f"{cell}.gds"


def stage_dir(stage, *parts):
    d = BUILD / stage
    for p in parts:
        d = d / p
    d.mkdir(parents=True, exist_ok=True)
    return d
