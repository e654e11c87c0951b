"""The kit's KLayout LVS (run_lvs.py, deep mode) against a hand-written CDL.

run_lvs.py exits 0 on a mismatch: the verdict is read from the log's match line only.
"""
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit

# The kit's deck gives MOS devices no tolerance of its own: KLayout's built-in compare applies, which
# takes W (and L) as equal when they differ by at most this fraction of their mean: the keeper's W or L
# 0.9e-6 off either way matches, 1.1e-6 off does not (tests/test_signoff.py, on every column, with the
# patches under tests/cases/damages/).
MOS_REL_TOL = 1e-6

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


@dataclass
class LvsResult:
    cell: str
    match: bool
    log: Path
    run_dir: Path
    reason: str


def run(gds, cdl, top: str, run_dir, net_only: bool = False) -> LvsResult:
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    deck = kit.path("lvs")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           "--run_mode=deep", f"--run_dir={run_dir}"]
    if net_only:
        cmd.append("--net_only")
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    (run_dir / "run_lvs.out").write_text(p.stdout + p.stderr)
    log = run_dir / f"{gds.stem}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    if MATCH in text:
        return LvsResult(top, True, log, run_dir, "match")
    if MISMATCH in text:
        return LvsResult(top, False, log, run_dir, "netlists don't match")
    return LvsResult(top, False, log, run_dir, f"no verdict in the log (exit {p.returncode})")


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="kit LVS of one cell against a CDL")
    ap.add_argument("gds")
    ap.add_argument("cdl")
    ap.add_argument("top")
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args(argv)
    try:
        r = run(a.gds, a.cdl, a.top, a.run_dir or f"build/lvs/{a.top}")
    except kit.NoKit as e:
        print(e)
        return 3
    print(f"LVS {a.top}: {'MATCH' if r.match else 'MISMATCH'} ({r.reason}) {r.log}")
    return 0 if r.match else 1


if __name__ == "__main__":
    sys.exit(main())
