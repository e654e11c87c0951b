"""The kit's KLayout LVS (run_lvs.py, deep mode) of one top cell against a CDL.

run_lvs.py exits 0 on a mismatch as on a match, so the verdict is read from the layout log: exactly
one verdict line must stand there, the deck's match line or its mismatch line, in a run that exited 0.
Anything else is LvsError, no verdict and never a match: a GDS or CDL that is missing or empty, a GDS
that cannot be read or lacks the top cell, a CDL with no .SUBCKT of the top cell, or with a subcircuit
it leaves open or calls but does not define (a file cut short), no klayout program, a run that exits
non-zero, a log that is missing, ends before its verdict, or holds both verdict lines or neither.  (A
CDL cut where it loses only subcircuits the top cell does not call, or trailing comments, still holds a
whole schematic of the top cell: such a cut is not seen, and the verdict is that schematic's.)

    python -m drokeep.signoff.lvs GDS CDL TOP [--run-dir DIR]
"""
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..files import fresh_dir

# The kit's deck gives MOS devices no tolerance of its own: KLayout's built-in compare applies, which
# takes W (and L) as equal when they differ by at most this fraction of their mean: the keeper's W or L
# 0.9e-6 off either way matches, 1.1e-6 off does not (tests/test_signoff.py, on every column, with the
# patches under tests/cases/damages/).
MOS_REL_TOL = 1e-6

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
# the deck's verdict lines, each whole, after the logger's time and memory prefix
_MATCH_LINE = re.compile(r"^.* : INFO : Congratulations! Netlists match\.$", re.M)
_MISMATCH_LINE = re.compile(r"^.* : ERROR : Netlists don't match$", re.M)
# written into every run folder made here: only such a folder (or an empty one, or one holding the
# run_lvs.out every run here writes) is ever deleted
_STAMP = ".drokeep_lvs_run"
_SUBCKT = re.compile(r"^\s*\.SUBCKT\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ENDS\b", re.I)


class LvsError(RuntimeError):
    """The LVS did not run to a verdict (a missing or garbled input, a crash, a log without its verdict)."""


@dataclass
class LvsResult:
    cell: str
    match: bool
    log: Path
    run_dir: Path
    reason: str


def _logical_lines(text: str) -> list:
    """(first line number, text) of each SPICE line, its '+' continuation lines joined to it."""
    out = []
    for k, ln in enumerate(text.splitlines(), 1):
        if ln.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + ln[1:])
        else:
            out.append((k, ln))
    return out


def cdl_problems(text: str, top: str) -> list:
    """What keeps a CDL from being the schematic of `top`: empty (or only comments), no .SUBCKT of top
    (names compare without case, as the kit's reader does), a .SUBCKT opened inside another, an .ENDS
    with none open, a subcircuit still open at the end of the file, an instance of a subcircuit the file
    does not define (the last two: a file cut short)."""
    lines = [(k, ln) for k, ln in _logical_lines(text) if ln.strip() and not ln.lstrip().startswith("*")]
    if not lines:
        return ["the CDL is empty (nothing but blank and comment lines)"]
    bad, names, cur, calls = [], [], None, []
    for k, ln in lines:
        m = _SUBCKT.match(ln)
        if m:
            if cur:
                bad.append(f"line {k}: .SUBCKT {m.group(1)} opens inside {cur}")
            cur = m.group(1)
            names.append(cur.upper())
        elif _ENDS.match(ln):
            if not cur:
                bad.append(f"line {k}: .ENDS with no subcircuit open")
            cur = None
        elif ln[:1] in ("X", "x"):
            # X<name> <nets> [/] <subcircuit> [param=value ...]
            tok = [t for t in ln.split()[1:] if "=" not in t and t != "/"]
            calls.append((k, ln.split()[0], tok[-1] if tok else ""))
    if cur:
        bad.append(f"subcircuit {cur} has no .ENDS (the file ends inside it)")
    if top.upper() not in names:
        bad.append(f"no .SUBCKT {top}")
    defined = set(names)
    bad += [f"line {k}: {inst} calls {sub or 'no subcircuit'}, which the CDL does not define"
            for k, inst, sub in calls if sub.upper() not in defined]
    return bad


def check_inputs(gds: Path, cdl: Path, top: str):
    """LvsError naming the first thing wrong with the inputs, before anything runs."""
    for what, p in (("GDS", gds), ("CDL", cdl)):
        if not p.is_file():
            raise LvsError(f"no {what} at {p}")
        if p.stat().st_size == 0:
            raise LvsError(f"{what} {p} is empty")
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise LvsError(f"GDS {gds} cannot be read: {str(e).splitlines()[0]}")
    if not ly.has_cell(top):
        raise LvsError(f"no cell {top} in {gds}")
    bad = cdl_problems(cdl.read_text(errors="replace"), top)
    if bad:
        raise LvsError(f"CDL {cdl}: {bad[0]}")


def read_verdict(text: str) -> bool:
    """True on the deck's match line, False on its mismatch line; LvsError unless exactly one of the two
    stands in the log."""
    n_match, n_mismatch = len(_MATCH_LINE.findall(text)), len(_MISMATCH_LINE.findall(text))
    if n_match + n_mismatch == 1:
        return n_match == 1
    if n_match + n_mismatch == 0:
        raise LvsError("the log holds no verdict line (it ends before the comparison's verdict)")
    raise LvsError(f"the log holds {n_match} match and {n_mismatch} mismatch lines, not one verdict")


def log_path(gds: Path, run_dir: Path) -> Path:
    """The layout log run_lvs.py writes: named by the GDS file's name up to its first dot."""
    return run_dir / f"{gds.name.split('.')[0]}.log"


def run(gds, cdl, top: str, run_dir) -> LvsResult:
    """Kit LVS of `top` in a fresh run folder: a match or a mismatch; NoKit without the kit or the klayout
    program, LvsError without a verdict."""
    deck = kit.path("lvs")
    kit.tool("klayout")          # run_lvs.py calls it; without it no run can give a verdict
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    check_inputs(gds, cdl, top)
    try:
        run_dir = fresh_dir(run_dir, _STAMP, ours=("run_lvs.out",))
    except FileExistsError as e:
        raise LvsError(str(e))
    cmd = [kit.kit_python(), str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           "--run_mode=deep", f"--run_dir={run_dir}"]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    (run_dir / "run_lvs.out").write_text(p.stdout + p.stderr)
    log = log_path(gds, run_dir)
    if p.returncode != 0:
        raise LvsError(f"run_lvs.py exit {p.returncode}: no verdict (see {run_dir / 'run_lvs.out'})")
    if not log.is_file():
        raise LvsError(f"run_lvs.py wrote no log {log}")
    try:
        match = read_verdict(log.read_text(errors="replace"))
    except LvsError as e:
        raise LvsError(f"{log}: {e}")
    return LvsResult(top, match, log, run_dir, "match" if match else "netlists don't match")


def main(argv=None):
    import argparse
    from .. import entry
    ap = argparse.ArgumentParser(prog="python -m drokeep.signoff.lvs",
                                 description="kit LVS of one cell against a CDL")
    ap.add_argument("gds")
    ap.add_argument("cdl")
    ap.add_argument("top")
    ap.add_argument("--run-dir", default=None, help="run folder (default build/lvs/TOP)")
    a = ap.parse_args(argv)

    def body():
        r = run(a.gds, a.cdl, a.top, a.run_dir or f"build/lvs/{a.top}")
        print(f"LVS {a.top}: {'MATCH' if r.match else 'MISMATCH'} ({r.reason}) {r.log}")
        return 0 if r.match else 1
    return entry.run(body, errors=(LvsError,))


if __name__ == "__main__":
    sys.exit(main())
