"""One ngspice run, and a pool of them.

Every deck runs in a fresh folder of its own (the deck, the kit's .spiceinit with `set num_threads=1`
added, and any files the deck names), in batch mode, with the kit's models at one corner, a fixed
temperature and fixed options.  Results are the deck's `.measure` values and the lines a `.control`
block prints as `echo "DKM name = $&vec"`.  Any ngspice error, a failed measure, a missing result or a
non-zero exit raises SpiceError: a figure is never read from a run that complained.

The pool runs N decks at once (one ngspice process each, one thread each).  Each deck's folder is named
by the deck, and the results come back in the order the decks were given, so they do not depend on N.

run_jobs drives many jobs through one such pool: a job is a generator that yields one deck at a time
and is sent that deck's results, so a search can choose its next probe from the last one; a job may
wait for other jobs' values (its starting guess).  A job's decks depend only on its own results and on
the values of the jobs it waits for, never on N or on which deck finished first.
"""
import heapq
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import kit
from .. import spec as S

# Fixed for every deck: Gear integration (no trapezoidal ringing on the fast edges), tight relative
# tolerance, no random anything.  abstol is the current tolerance of Newton's convergence test, on each
# voltage source's branch current too, so it must lie well above the resolution with which ngspice can
# compute such a current.  In a transient that current is a difference of companion terms C*V/dt of
# every capacitance on the source's node: a bench's OFF net on 38 gates of dk_col20_conv (~0.1 pF, at
# 1.2 V) at the first time step (20 fs) sums terms of ~6 A, resolved in double precision to ~1e-15 A.
# At abstol=1e-15 Newton's verdict then hung on the order of those sums, i.e. on the line order of an
# unchanged extraction ("Timestep too small ... voff#branch" on one order, converged on another), and a
# shorter step only coarsens the resolution.  1e-12 A (SPICE's default) lies three decades above it;
# the leakage figures (~100 pA, at the DC operating point, where no C/dt term exists) and the
# clk-to-out of that bench read the same to every digit ngspice prints at both values.
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-17 gmin=1e-15"
# stderr lines that are no complaint: convergence notes ("Note: Starting dynamic gmin stepping");
# anything else on stderr (warnings, errors) fails the run
_BENIGN = ("Note:",)
_MEAS = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_DKM = re.compile(r"^DKM\s+([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    """A deck body (devices, sources, analysis, measures) for one corner.

    name: the run folder's name (unique within a pool).  measures: the result names the body must
    produce.  files: {file name: text} written beside the deck (a netlist the body .includes).
    """
    name: str
    corner: str
    body: str
    measures: tuple
    files: dict = field(default_factory=dict, compare=False)


def header(corner: str, title: str) -> str:
    model, _vdd, temp = S.CORNERS[corner]
    lib = kit.path("models") / "cornerMOSlv.lib"
    return (f"* {title}\n"
            f".lib \"{lib}\" {model}\n"
            f".temp {temp:g}\n"
            f"{OPTIONS}\n")


def deck_text(deck: Deck) -> str:
    return header(deck.corner, deck.name) + deck.body.rstrip() + "\n.end\n"


def _spiceinit() -> str:
    return kit.path("spiceinit").read_text().rstrip() + "\nset num_threads=1\n"


def parse_output(stdout: str, stderr: str, measures, rc: int = 0, where: str = "") -> dict:
    """Results by name from one run's output; raises SpiceError on any complaint."""
    bad = [ln for ln in stderr.splitlines() if ln.strip() and not ln.strip().startswith(_BENIGN)]
    for ln in stdout.splitlines():
        low = ln.lower()
        if "error" in low or "failed" in low or "timestep too small" in low or "singular" in low:
            bad.append(ln)
    if rc != 0:
        bad.insert(0, f"ngspice exit code {rc}")
    if bad:
        raise SpiceError(f"ngspice {where}: " + " | ".join(b.strip() for b in bad[:6]))
    out = {}
    in_meas = False
    for ln in stdout.splitlines():
        m = _DKM.match(ln)
        if m:
            if not m.group(2):
                raise SpiceError(f"ngspice {where}: empty result {m.group(1)}")
            out[m.group(1)] = float(m.group(2))
            continue
        if "Measurements for" in ln:
            in_meas = True
            continue
        if in_meas:
            m = _MEAS.match(ln)
            if m:
                try:
                    out[m.group(1).lower()] = float(m.group(2))
                except ValueError:
                    raise SpiceError(f"ngspice {where}: measure {m.group(1)} = {m.group(2)}")
            elif ln.strip():
                in_meas = False
    missing = [n for n in measures if n.lower() not in out and n not in out]
    if missing:
        raise SpiceError(f"ngspice {where}: no result for {', '.join(missing[:6])}")
    return {n: out[n.lower()] if n.lower() in out else out[n] for n in measures}


def run(deck: Deck, run_dir) -> dict:
    """Run one deck in run_dir (made fresh); its measures by name."""
    d = Path(run_dir)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    (d / ".spiceinit").write_text(_spiceinit())
    for fn, text in sorted(deck.files.items()):
        (d / fn).write_text(text)
    (d / "deck.sp").write_text(deck_text(deck))
    exe = kit.tool("ngspice")
    p = subprocess.run([exe, "-b", "deck.sp"], cwd=d, env=kit.spice_env(), capture_output=True,
                       text=True)
    (d / "stdout.txt").write_text(p.stdout)
    (d / "stderr.txt").write_text(p.stderr)
    return parse_output(p.stdout, p.stderr, deck.measures, p.returncode, where=str(d / "deck.sp"))


def run_many(decks, run_root, jobs: int = 2) -> list:
    """Run decks, at most `jobs` ngspice processes at once, each in run_root/<deck.name>."""
    decks = list(decks)
    names = [dk.name for dk in decks]
    if len(set(names)) != len(names):
        raise ValueError("deck names must be unique within a pool")
    if jobs < 1:
        raise ValueError("jobs must be at least 1")
    root = Path(run_root)
    root.mkdir(parents=True, exist_ok=True)
    kit.root()  # nokit before any work
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(run, dk, root / dk.name) for dk in decks]
        return [f.result() for f in futs]


@dataclass
class Job:
    """key: unique, hashable.  deps: keys of the jobs whose values start() takes, in that order.
    start(*dep_values) returns a generator that yields (Deck, run_dir) and is sent each deck's results;
    its return value is the job's value.  cost: larger runs first (the pool ends on small decks)."""
    key: object
    start: Callable
    deps: tuple = ()
    cost: float = 0.0


def _timed(deck, run_dir):
    t0 = time.perf_counter()
    res = run(deck, run_dir)
    return res, time.perf_counter() - t0


def run_jobs(jobs, workers: int = 2, stats: dict = None) -> dict:
    """Run every job, at most `workers` ngspice processes at once; {key: value}.  The first error (a
    SpiceError, or whatever a job raises) stops new decks, lets the running ones end, and is raised.
    stats, when given, gets {key: (decks, seconds)} per job: the wall time of its ngspice runs (one
    thread each, so about their CPU time while no more runs than cores share the machine)."""
    jobs = list(jobs)
    if workers < 1:
        raise ValueError("jobs must be at least 1")
    order = {}
    for n, j in enumerate(jobs):
        if j.key in order:
            raise ValueError(f"two jobs named {j.key!r}")
        order[j.key] = n
    for j in jobs:
        for d in j.deps:
            if d not in order:
                raise ValueError(f"job {j.key!r} waits for {d!r}, which is no job")
    kit.root()  # nokit before any work
    values, waiting, dependents = {}, {}, {}
    for j in jobs:
        waiting[j.key] = set(j.deps)
        for d in j.deps:
            dependents.setdefault(d, []).append(j)
    ready = []          # (-cost, job order, deck number, deck, run dir, job, generator)
    seq = [0]

    def advance(job, gen, res):
        try:
            deck, run_dir = gen.send(res)
        except StopIteration as stop:
            values[job.key] = stop.value
            for dj in dependents.get(job.key, ()):
                waiting[dj.key].discard(job.key)
                if not waiting[dj.key]:
                    begin(dj)
            return
        seq[0] += 1
        heapq.heappush(ready, (-job.cost, order[job.key], seq[0], deck, run_dir, job, gen))

    def begin(job):
        advance(job, job.start(*[values[d] for d in job.deps]), None)

    for j in jobs:
        if not j.deps:
            begin(j)
    with ThreadPoolExecutor(max_workers=workers) as ex:
        running = {}
        while ready or running:
            while ready and len(running) < workers:
                *_, deck, run_dir, job, gen = heapq.heappop(ready)
                running[ex.submit(_timed, deck, run_dir)] = (job, gen)
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for f in sorted(done, key=lambda f: order[running[f][0].key]):
                job, gen = running.pop(f)
                try:
                    res, sec = f.result()
                    if stats is not None:
                        n, t = stats.get(job.key, (0, 0.0))
                        stats[job.key] = (n + 1, t + sec)
                    advance(job, gen, res)
                except BaseException:
                    ready.clear()
                    wait(running)
                    raise
    missing = [j.key for j in jobs if j.key not in values]
    if missing:
        raise ValueError(f"jobs never started (circular waits): {missing[:3]}")
    return values


def default_jobs() -> int:
    return int(os.environ.get("DROKEEP_SPICE_JOBS", "2"))
