"""Parasitic extraction of a cell with Magic (C only, flattened), for ngspice.

KLayout flattens first (subcell labels dropped, so names do not join); Magic extracts device and
coupling capacitance (R is a few ohms at cell size and Magic's R+C mode double-counts coupling).
The .subckt header is rewritten to the schematic's pin order so benches instantiate it positionally.
Magic writes the same coupling capacitors in another order, with other names and terminals swapped, from
one extraction to the next: its capacitors are written in one fixed order (canonical_caps), so the same
layout always gives the same netlist text, and the same figures to the last digit.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import kit

TCL = """\
gds read {gds}
load {top}
select top cell
extract do capacitance
extract do coupling
extract do resistance off
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -o {out}
quit -noprompt
"""


def flatten(gds, top: str, out) -> Path:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    if t is None:
        raise ValueError(f"no cell {top} in {gds}")
    # drop every subcell label and pin shape: only the top cell's pins name ports (the top cell's
    # internal-net labels then name plain nodes, DYN, FOOT, ...)
    for ci in t.called_cells():
        c = ly.cell(ci)
        for li in ly.layer_indexes():
            if ly.get_info(li).datatype in (2, 25):
                c.shapes(li).clear()
    t.flatten(True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def extract(gds, top: str, pins: list[str], out_spice, run_dir, internal=()) -> Path:
    """Flatten, extract with Magic, and write out_spice with `.subckt top <pins>`."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    rc = kit.path("magicrc")
    magic = kit.tool("magic")
    flat = flatten(gds, top, run_dir / f"{top}_flat.gds")
    raw = run_dir / f"{top}.spice"
    (run_dir / "extract.tcl").write_text(TCL.format(gds=flat, top=top, out=raw))
    p = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(run_dir / "extract.tcl")],
                       cwd=run_dir, capture_output=True, text=True, env=kit.spice_env())
    (run_dir / "magic.out").write_text(p.stdout + p.stderr)
    if not raw.exists():
        raise RuntimeError(f"Magic wrote no netlist (see {run_dir / 'magic.out'})")
    text = canonical_caps(raw.read_text())
    out = Path(out_spice)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(reorder_pins(text, top, pins, internal))
    return out


_CAP = re.compile(r"^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)(.*)$")
_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _farad(value: str, n: int) -> float:
    m = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", value)
    if not m:
        raise RuntimeError(f"netlist line {n}: capacitor value {value!r} is not a number with an optional "
                           "a/f/p/n/u/m scale")
    return float(m.group(1)) * _SCALE[m.group(2)]


def canonical_caps(text: str) -> str:
    """The netlist with the capacitors of each .subckt in one fixed order: terminals in name order,
    sorted by terminals, then value, renamed C0, C1, ... in that order and written where the subckt's
    first capacitor stood.  Every other line keeps its place and text."""
    lines = text.splitlines()
    out, caps, at = [], [], None
    for n, ln in enumerate(lines, 1):
        if ln[:1] in "Cc" and ln.strip():
            m = _CAP.match(ln)
            if not m or (n < len(lines) and lines[n].startswith("+")):
                raise RuntimeError(f"netlist line {n}: not a capacitor on one line: {ln.strip()}")
            a, b, value, rest = m.groups()
            a, b = sorted((a, b))
            caps.append((a, b, _farad(value, n), value, rest.strip()))
            if at is None:
                at = len(out)
                out.append(None)
            continue
        if re.match(r"\.ends\b", ln, re.I) and at is not None:
            out[at:at + 1] = [f"C{k} {a} {b} {v}" + (f" {r}" if r else "")
                              for k, (a, b, _f, v, r) in enumerate(sorted(caps))]
            caps, at = [], None
        out.append(ln)
    if at is not None:
        raise RuntimeError("netlist: capacitors after the last .ends")
    return "\n".join(out) + "\n"


REPO = Path(__file__).resolve().parent.parent.parent


def kpex_program() -> str:
    """klayout-pex's kpex: $DROKEEP_KPEX, else the project's own venv .kpex (make setup)."""
    p = Path(os.environ.get("DROKEEP_KPEX") or REPO / ".kpex" / "bin" / "kpex")
    if not p.exists():
        raise RuntimeError(f"klayout-pex not installed at {p} (make setup installs it)")
    return str(p)


def extract_kpex(gds, top: str, pins: list[str], schematic, out_spice, run_dir, internal=()) -> Path:
    """klayout-pex 2.5D (C only) of the flattened cell: the lower bound of the parasitics, beside
    Magic's upper bound.  Its own device extraction is not a sign-off LVS (the kit's LVS is)."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    kit.root()
    flat = flatten(gds, top, run_dir / f"{top}_flat.gds")
    p = subprocess.run([kpex_program(), "--pdk", "ihp-sg13g2", "--gds", str(flat), "--cell", top,
                        "--schematic", str(Path(schematic).resolve()), "--2.5D", "--out-dir",
                        str(run_dir / "out")], cwd=run_dir, capture_output=True, text=True,
                       env=dict(os.environ, PDK_ROOT=str(kit.root().parent), PDK="ihp-sg13g2"))
    (run_dir / "kpex.out").write_text(p.stdout + p.stderr)
    raw = run_dir / "out" / f"{flat.stem}__{top}" / f"{top}_k25d_pex_netlist.spice"
    if p.returncode != 0 or not raw.exists():
        raise RuntimeError(f"klayout-pex wrote no netlist (exit {p.returncode}, see {run_dir / 'kpex.out'})")
    out = Path(out_spice)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(reorder_pins(raw.read_text(), top, pins, internal))
    return out


def reorder_pins(text: str, top: str, pins: list[str], internal=()) -> str:
    """Rewrite the top .subckt line (with + continuations) to the given pin order; every pin must be
    a port of the extracted cell (a missing label is an error, not a floating net).

    The extractors make a port of every top-level label, also of the labels that only name internal
    nets (DYN, FOOT): those, and only those, may be extra ports.  The cell then becomes <top>_core and
    a wrapper <top> with the schematic's pins keeps them as nodes of its own, so a bench still reaches
    v(X<dut>.DYN)."""
    lines = text.splitlines()
    out, i, kept = [], 0, []
    while i < len(lines):
        ln = lines[i]
        if re.match(rf"\.subckt\s+{re.escape(top)}\b", ln, re.I):
            toks = ln.split()[2:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                toks += lines[i][1:].split()
            ports = [t for t in toks if "=" not in t]
            missing = [p for p in pins if p not in ports]
            extra = [p for p in ports if p not in pins and p not in internal]
            if missing or extra:
                raise RuntimeError(f"extracted ports {ports} differ from the schematic's: "
                                   f"missing {missing}, extra {extra}")
            kept = [p for p in internal if p in ports]
            name = f"{top}_core" if kept else top
            out.append(f".subckt {name} " + " ".join(pins + kept))
        else:
            out.append(ln)
        i += 1
    if kept:
        out += [f".subckt {top} " + " ".join(pins),
                f"Xcore {' '.join(pins + kept)} {top}_core",
                ".ends"]
    return "\n".join(out) + "\n"
