"""Helpers of the characterization and Liberty tests: run a bench of tests/benches, read the committed
Liberty, make sure the regenerated one (build/lib, build/char) is there.  Plain functions, no fixtures."""
import fcntl
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

from drokeep import kit
from drokeep import spec as S
from drokeep.char import arcs
from drokeep.char import liberty as LB
from drokeep.char import spice as SP

REPO = Path(__file__).resolve().parent.parent
BENCHES = REPO / "tests" / "benches"
LIB_DIR = REPO / "lib"


def build_root() -> Path:
    env = os.environ.get("DROKEEP_BUILD")
    return Path(env) if env else REPO / "build"


def lib_path(corner: str) -> Path:
    return LIB_DIR / f"{S.LIB_NAME[corner]}.lib"


def committed(corner: str):
    return LB.read(lib_path(corner))


def netlist_kind(corner: str) -> str:
    """The netlist the committed Liberty states it was characterized on ('extracted' or 'schematic')."""
    m = re.search(r"from the (\S+) netlist", lib_path(corner).read_text())
    assert m, f"{lib_path(corner)} does not state its netlist"
    return m.group(1)


def dut_for(spec, corner: str) -> str:
    """The column netlist the committed Liberty was made from; fails when it is not there to rerun."""
    want = netlist_kind(corner)
    kind, text = arcs.netlist_source(spec)
    assert kind == want, (f"the committed {S.LIB_NAME[corner]}.lib was characterized on the {want} "
                          f"netlist, but only the {kind} one is here (run the extraction: make pex)")
    return text


def corner_subs(corner: str) -> dict:
    model, vdd, temp = S.CORNERS[corner]
    return {"MODEL": model, "TEMP": f"{temp:g}", "VDD": f"{vdd:g}"}


def run_bench(name: str, subs: dict, run_dir: Path, files: dict, measures) -> dict:
    """Fill {{KEY}} in tests/benches/<name> and run it with ngspice in a fresh run_dir (the kit's
    .spiceinit beside it with one thread); the named results, or an assertion naming the complaint."""
    text = (BENCHES / name).read_text()
    for k, v in subs.items():
        text = text.replace("{{" + k + "}}", str(v))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    assert not left, f"{name}: placeholders left: {left}"
    return run_text(name, text, run_dir, files, measures)


def run_text(name: str, text: str, run_dir: Path, files: dict, measures) -> dict:
    """Run a filled bench text as <name> with ngspice in a fresh run_dir (files beside it, the kit's
    .spiceinit with one thread); the named results, or an assertion naming the complaint."""
    d = Path(run_dir)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    (d / ".spiceinit").write_text(kit.path("spiceinit").read_text().rstrip() + "\nset num_threads=1\n")
    for fn, t in files.items():
        (d / fn).write_text(t)
    (d / name).write_text(text)
    p = subprocess.run([kit.tool("ngspice"), "-b", name], cwd=d, env=kit.spice_env(),
                       capture_output=True, text=True)
    (d / "stdout.txt").write_text(p.stdout)
    (d / "stderr.txt").write_text(p.stderr)
    try:
        return SP.parse_output(p.stdout, p.stderr, measures, p.returncode, where=str(d / name))
    except SP.SpiceError as e:
        raise AssertionError(str(e))


def probed_legs(spec) -> list:
    """The legs the Liberty's CLK->OUT tables, CLK's high pulse and min_period take the worst of (its
    header's probed legs), by the tests' own rule from the column's leg count and dynamic nodes: one
    node of N legs: the farthest from its footer and head (0), the middle one (N/2) and the nearest
    (N-1); two nodes of H = N/2 legs each: 0 and H-1 (farthest and nearest of the lower one), H/2 (its
    middle), H and N-1 (nearest and farthest of the upper one)."""
    y = yaml.safe_load(Path(spec.source).read_text())
    n, halves = int(y["legs"]), int(y.get("halves", 1))
    if halves == 1:
        return sorted({0, n // 2, n - 1})
    h = n // 2
    return sorted({0, h // 2, h - 1, h, n - 1})


def worst_over_legs(per_leg: dict, larger_is_worse: bool = True) -> tuple:
    """(leg, value) of the worst leg of {leg: value}: the largest value (a delay, a transition, an energy)
    or, with larger_is_worse False, the smallest (a level a pulse must reach); the lowest leg on a tie."""
    pick = max if larger_is_worse else min
    leg = pick(sorted(per_leg, key=int), key=lambda k: per_leg[k])
    return leg, per_leg[leg]


def close(a: float, b: float, rel: float, absolute: float) -> bool:
    """|a - b| <= max(rel * |b|, absolute)."""
    return abs(a - b) <= max(rel * abs(b), absolute)


def apart(a: float, b: float, rel: float, absolute: float) -> bool:
    """Neither passes for the other under the tolerance (a test can tell them apart)."""
    return not close(a, b, rel, absolute) and not close(b, a, rel, absolute)


def subckt_pins(text: str, cell: str) -> list:
    """The pins of .subckt cell in the netlist text itself (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.M | re.I)
    assert m, f"no .subckt {cell} in the netlist"
    return [p for p in m.group(1).split() if "=" not in p]


def pins(text: str, cell: str, nodes: dict, default: str = "off") -> str:
    """A bench's node list for one column instance: each pin in the netlist's .subckt order on
    nodes[pin], every other input on `default`; OUT, VDD and VSS must be given."""
    order = subckt_pins(text, cell)
    for must in ("OUT", "VDD", "VSS"):
        assert must in nodes, f"no node for {must}"
    unknown = set(nodes) - set(order)
    assert not unknown, f"{cell} has no pins {sorted(unknown)}"
    return " ".join(nodes.get(p, default) for p in order)


# ------------------------------------------------------------------ the regenerated characterization

def char_root() -> Path:
    return build_root() / "char"


def regen_lib_dir() -> Path:
    return build_root() / "lib"


def _regen_fresh(specs) -> bool:
    """build/lib holds, for every corner, the Liberty the build/char figures render to, and those
    figures were made from the present netlists, specs and method."""
    try:
        for c in S.CORNERS:
            figs = [arcs.load_figures(sp, c, char_root()) for sp in specs]
            p = regen_lib_dir() / f"{S.LIB_NAME[c]}.lib"
            if not p.is_file() or p.read_text() != LB.render_library(figs, specs, c):
                return False
    except FileNotFoundError:
        return False
    return True


def ensure_regenerated(specs) -> Path:
    """build/lib and build/char from `python -m drokeep char` (make char runs it before pytest); when
    they are missing or stale, run it here, once across parallel test workers (a file lock).  Never
    writes lib/."""
    root = build_root()
    root.mkdir(parents=True, exist_ok=True)
    with open(root / ".char.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not _regen_fresh(specs):
            cmd = [sys.executable, "-m", "drokeep", "char", "--out", str(root),
                   "--jobs", str(SP.default_jobs())]
            for sp in specs:
                cmd += ["--spec", sp.source]
            r = subprocess.run(cmd, cwd=REPO, capture_output=True, text=True)
            assert r.returncode == 0, f"{' '.join(cmd)} failed:\n{r.stdout}{r.stderr}"
            assert _regen_fresh(specs), "python -m drokeep char left build/lib or build/char stale"
    return regen_lib_dir()


def figures(spec, corner: str) -> dict:
    """One column-corner's figures from build/char (per probed leg as well as per pin)."""
    return arcs.load_figures(spec, corner, char_root())


_LIBRARY = []


def library() -> list:
    """The library's columns (drokeep.spec.LIBRARY), loaded once per test process."""
    if not _LIBRARY:
        _LIBRARY.extend(S.load_library())
    return _LIBRARY


def every_column_top(library) -> str:
    """A Verilog module `top` holding one instance u_<cell> of every column, each pin on a port of its own
    (<cell>_<pin>, OUT on <cell>_q), CLK on the shared port clk: for OpenSTA checks of the Liberty."""
    from drokeep import netlist as NL
    ports, insts = ["clk"], []
    for sp in library:
        n = sp.name
        data = [p for p in NL.column_pins(sp) if p[0] in "AB"]
        ports += [f"{n}_{p}" for p in data] + [f"{n}_q"]
        conns = [".CLK(clk)"] + [f".{p}({n}_{p})" for p in data] + [f".OUT({n}_q)"]
        insts.append(f"  {n} u_{n} ({', '.join(conns)});")
    return (f"module top ({', '.join(ports)});\n"
            f"  input {', '.join(p for p in ports if not p.endswith('_q'))};\n"
            f"  output {', '.join(p for p in ports if p.endswith('_q'))};\n"
            + "\n".join(insts) + "\nendmodule\n")
