"""Finds the SG13G2 kit and the tools' files in it.  Anything missing or unknown: NoKit ('nokit').

The kit is $PDK_ROOT/ihp-sg13g2 unless DROKEEP_KIT names another folder.  A folder is taken as the
SG13G2 kit only if the files Drokeep uses are there; anything else is refused by name, never guessed.
"""
import os
import shutil
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class NoKit(RuntimeError):
    """Raised by every entry point that needs the kit; its message starts with 'nokit:'."""

    def __init__(self, why: str):
        super().__init__(f"nokit: {why}")


# Files the project reads, relative to the kit root.
_FILES = {
    "drc": "libs.tech/klayout/tech/drc/run_drc.py",
    "drc_json": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "drc_maximal": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
    "lvs": "libs.tech/klayout/tech/lvs/run_lvs.py",
    "spiceinit": "libs.tech/ngspice/.spiceinit",
    "models": "libs.tech/ngspice/models",
    "magicrc": "libs.tech/magic/ihp-sg13g2.magicrc",
    "netgen_setup": "libs.tech/netgen/ihp-sg13g2_setup.tcl",
    "std_gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "std_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "std_cdl": "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
    "std_spice": "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    "std_lib_typ": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "std_lib_slow": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}


def root() -> Path:
    """The kit folder, checked; raises NoKit with the reason."""
    env = os.environ.get("DROKEEP_KIT")
    if env:
        p = Path(env)
    else:
        pr = os.environ.get("PDK_ROOT")
        if not pr:
            raise NoKit("PDK_ROOT is not set and DROKEEP_KIT names no kit")
        p = Path(pr) / KIT_NAME
    if not p.is_dir():
        raise NoKit(f"no kit folder at {p}")
    missing = [rel for rel in _FILES.values() if not (p / rel).exists()]
    if missing:
        raise NoKit(f"{p} is not the {KIT_NAME} kit (missing {missing[0]})")
    return p


def path(what: str) -> Path:
    """One of the kit files above, by its short name."""
    return root() / _FILES[what]


def kit_python() -> str:
    """A Python with the klayout module for run_drc.py/run_lvs.py ($PYTHON_EXE, else this one)."""
    import sys
    exe = os.environ.get("PYTHON_EXE")
    if exe and Path(exe).exists():
        return exe
    return sys.executable


def tool(name: str) -> str:
    """A program on PATH, or NoKit naming it (a tool the flow cannot do without)."""
    p = shutil.which(name)
    if not p:
        raise NoKit(f"tool {name} not on PATH")
    return p


def spice_env() -> dict:
    """Environment for every ngspice run: the kit's models, one thread."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(root().parent)
    env["PDK"] = KIT_NAME
    env["OMP_NUM_THREADS"] = "1"
    return env
