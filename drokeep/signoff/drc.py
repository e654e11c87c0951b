"""Kit DRC sign-off: runs the kit's run_drc.py and reads the verdict from its .lyrdb items.

run_drc.py exits 1 on violations and 0 when clean, but also 1 when a deck crashes, and it passes an
empty top cell: the verdict here is the item count of every .lyrdb in a fresh run folder, cross-checked
with the exit code, and a top cell without shapes is never ok.

    python -m drokeep.signoff.drc GDS TOP [--flat] [--threads N] [--run_dir DIR]
"""
import argparse
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from drokeep import files, kit
from drokeep.rules import RULES, Rule

# Written into every run folder we make: only such a folder (or an empty one) is ever deleted.
_STAMP = ".drokeep_drc_run"
# Lines run_drc.py prints when a deck or table failed to run (the single-process runner raises
# CalledProcessError; the --mp runner only logs "generated an exception").
_CRASH = re.compile(r"Traceback \(most recent call last\)|generated an exception|CalledProcessError"
                    r"|KLayout did not generate any result database|^ERROR: ", re.M)
_XY = re.compile(r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?),(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)")


class DrcError(RuntimeError):
    """The DRC did not run to a verdict (a crash, no report, a missing top cell)."""


@dataclass
class Marker:
    rule: str
    cell: str
    bbox: tuple  # (x0, y0, x1, y1) in um, in the frame of `cell`


@dataclass
class DrcResult:
    gds: Path
    top: str
    run_dir: Path
    counts: dict                 # {rule: items}, rules with no item left out
    total: int
    shapes: int                  # polygons/boxes/paths under the top cell (texts not counted)
    lyrdbs: list
    markers: list = field(default_factory=list)
    seconds: float = 0.0
    flat: bool = False
    returncode: int = 0

    @property
    def reason(self) -> str:
        """Why the verdict is not ok ('' when ok)."""
        if self.shapes == 0:
            return f"top cell {self.top} has no shapes: nothing was checked"
        if self.total:
            top = sorted(self.counts.items(), key=lambda kv: (-kv[1], kv[0]))
            shown = ", ".join(f"{k} {v}" for k, v in top[:8])
            more = f", ... ({len(top)} rules)" if len(top) > 8 else ""
            return f"{self.total} DRC errors: {shown}{more}"
        return ""

    @property
    def ok(self) -> bool:
        return self.total == 0 and self.shapes > 0

    def near(self, box: tuple) -> list:
        """Markers touching the box (x0, y0, x1, y1), in um."""
        x0, y0, x1, y1 = box
        return [m for m in self.markers
                if m.bbox[0] <= x1 and m.bbox[2] >= x0 and m.bbox[1] <= y1 and m.bbox[3] >= y0]

    def at(self, rule: str, box: tuple) -> list:
        """Markers of `rule` touching the box."""
        return [m for m in self.near(box) if m.rule == rule]

    def verdict(self) -> str:
        mode = "flat" if self.flat else "deep"
        head = f"DRC {self.top} ({self.gds.name}, {mode}, {self.seconds:.1f} s): "
        return head + ("clean" if self.ok else f"FAIL: {self.reason}")


def parse_lyrdb(path: Path) -> list:
    """Every <item> of one report as a Marker; the <categories> list (all rules) is not counted."""
    root = ET.parse(path).getroot()
    items = root.find("items")
    out = []
    if items is None:
        return out
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'\"")
        cell = (it.findtext("cell") or "").strip()
        xs, ys = [], []
        for v in it.iter("value"):
            for x, y in _XY.findall(v.text or ""):
                xs.append(float(x))
                ys.append(float(y))
        box = (min(xs), min(ys), max(xs), max(ys)) if xs else (0.0, 0.0, 0.0, 0.0)
        out.append(Marker(cat, cell, box))
    return out


def count_shapes(gds: Path, top: str) -> int:
    """Polygons, boxes and paths under `top` (all layers, through instances); DrcError if no such cell."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise DrcError(f"no cell {top} in {gds}")
    n = 0
    for li in ly.layer_indexes():
        it = cell.begin_shapes_rec(li)
        it.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        while not it.at_end():
            n += 1
            it.next()
    return n


def fresh_dir(run_dir: Path) -> Path:
    """Delete and recreate a run folder; refuses a folder we did not make (never wipes a stranger)."""
    try:
        return files.fresh_dir(run_dir, _STAMP)
    except FileExistsError as e:
        raise DrcError(str(e))


def command(gds: Path, top: str, run_dir: Path, flat: bool = False, threads: int = 1) -> list:
    """The run_drc.py call: --no_density is the only rule switch ever passed."""
    cmd = [kit.kit_python(), str(kit.path("drc")), f"--path={gds}", f"--topcell={top}",
           "--no_density", f"--density_thr={int(threads)}", f"--run_dir={run_dir}"]
    if flat:
        cmd.append("--run_mode=flat")
    return cmd


def run(gds, top: str, run_dir, flat: bool = False, threads: int = 1) -> DrcResult:
    """Kit DRC of one top cell in a fresh run folder; NoKit without the kit, DrcError without a verdict."""
    kit.path("drc")  # NoKit first: nothing else makes sense without the kit
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise DrcError(f"no GDS at {gds}")
    shapes = count_shapes(gds, top)
    run_dir = fresh_dir(Path(run_dir))
    t0 = time.monotonic()
    p = subprocess.run(command(gds, top, run_dir, flat, threads), cwd=run_dir,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - t0
    (run_dir / "run_drc.out").write_text(p.stdout)
    tail = "\n".join(p.stdout.splitlines()[-15:])
    if _CRASH.search(p.stdout):
        raise DrcError(f"run_drc.py did not finish its decks (see {run_dir}/run_drc.out):\n{tail}")
    lyrdbs = sorted(run_dir.glob("*.lyrdb"))
    if not lyrdbs:
        raise DrcError(f"run_drc.py wrote no .lyrdb in {run_dir} (exit {p.returncode}):\n{tail}")
    markers = [m for f in lyrdbs for m in parse_lyrdb(f)]
    counts = {}
    for m in markers:
        counts[m.rule] = counts.get(m.rule, 0) + 1
    total = len(markers)
    # The exit code must agree with the items (0 clean, 1 violations); anything else is no verdict.
    if p.returncode not in (0, 1) or (p.returncode == 0) != (total == 0):
        raise DrcError(f"run_drc.py exit {p.returncode} disagrees with {total} items in {run_dir}:\n{tail}")
    return DrcResult(gds=gds, top=top, run_dir=run_dir, counts=counts, total=total, shapes=shapes,
                     lyrdbs=lyrdbs, markers=markers, seconds=seconds, flat=flat,
                     returncode=p.returncode)


# ---- rule values: ours against the kit's -----------------------------------------------------------

def kit_json() -> dict:
    """drc_rules of the kit's sg13g2_tech_default.json."""
    import json
    return json.loads(kit.path("drc_json").read_text())["drc_rules"]


def maximal_value(deck_text: str, name: str) -> float:
    """The value the maximal deck hard-codes for rule `name`: the number its output line prints
    (`= 0.23`), which must also be a number of its check expression (`0.23.um`, `0.122.um2`, directly
    or in the derived layer it outputs with `.dup`); ValueError if either is missing."""
    esc = re.escape(name)
    m = re.search(r"->\s*(?:\([^)]*\)\s*)?do\n(?P<body>(?:(?!\n->).)*?)end\.\(\)\.output\(\"" + esc
                  + r"\",\s*\"[^\"]*=\s*(?P<msg>[\d.]+)\"\)", deck_text, re.S)
    if not m:  # the multi-result form: [ ... ].each { |result| result.output("X", "... = v") }
        m = re.search(r"->\s*(?:\([^)]*\)\s*)?do\n(?P<body>(?:(?!\n->).)*?)\.output\(\"" + esc
                      + r"\",\s*\"[^\"]*=\s*(?P<msg>[\d.]+)\"\)", deck_text, re.S)
    if not m:
        raise ValueError(f"{name}: no output line in the maximal deck")
    msg = float(m.group("msg"))
    body = m.group("body")
    nums = [float(x) for x in re.findall(r"(\d+\.\d+)\.um2?\b", body)]
    if not nums:  # `Layer_X.dup`: the number is in the derived layer's definition
        for d in re.findall(r"\b([A-Za-z_][A-Za-z0-9_]*)\.dup\b", body):
            dm = re.search(r"^" + re.escape(d) + r"\s*=\s*(.*)$", deck_text, re.M)
            if dm:
                nums += [float(x) for x in re.findall(r"(\d+\.\d+)\.um2?\b", dm.group(1))]
    if not nums:
        raise ValueError(f"{name}: no number in its check expression")
    if not any(abs(x - msg) < 1e-9 for x in nums):
        raise ValueError(f"{name}: the printed {msg} is not in its check expression {nums}")
    return msg


def maximal_checks(deck_text: str, name: str) -> bool:
    """Whether the maximal deck outputs rule `name` itself."""
    return f'output("{name}"' in deck_text


def kit_values(rule: Rule, js: dict, deck_text: str) -> dict:
    """The kit's values for one row, by source: {'json Key': v} when the row names a key, and
    {'maximal': v} when the maximal deck checks the rule (its hard-coded number, which is what the
    DRC applies there); KeyError/ValueError when a row's source is missing."""
    out = {}
    if rule.key is not None:
        if rule.key not in js:
            raise KeyError(f"{rule.name}: key {rule.key} not in the kit's json")
        out[f"json {rule.key}"] = float(js[rule.key])
    if rule.key is None or maximal_checks(deck_text, rule.name):
        out["maximal"] = maximal_value(deck_text, rule.name)
    return out


def kit_value(rule: Rule, js: dict = None, deck_text: str = None) -> float:
    """The kit's value for one row: its json key, or the maximal deck when the key is None."""
    js = kit_json() if js is None else js
    deck_text = kit.path("drc_maximal").read_text() if deck_text is None else deck_text
    vals = kit_values(rule, js, deck_text)
    return vals[f"json {rule.key}"] if rule.key is not None else vals["maximal"]


def compare(rules=None, js: dict = None, deck_text: str = None) -> list:
    """Rows whose value differs from the kit's: [(name, ours, source, kit's)]; [] when all agree.
    `rules` is a {name: Rule} table or a list of rows (default: drokeep.rules); `js`/`deck_text`
    default to the kit's json and maximal deck (NoKit without the kit)."""
    rules = RULES if rules is None else rules
    rows = list(rules.values()) if isinstance(rules, dict) else list(rules)
    js = kit_json() if js is None else js
    deck_text = kit.path("drc_maximal").read_text() if deck_text is None else deck_text
    bad = []
    for r in rows:
        for src, k in kit_values(r, js, deck_text).items():
            if abs(k - r.value) > 1e-9:
                bad.append((r.name, r.value, src, k))
    return bad


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m drokeep.signoff.drc",
        description="Kit DRC (run_drc.py --no_density) with the verdict from the .lyrdb items")
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("--flat", action="store_true", help="--run_mode=flat (arrays, blocks)")
    ap.add_argument("--threads", type=int, default=1, help="--density_thr: threads of each deck")
    ap.add_argument("--run_dir", help="default build/drc/<gds>_<top>[_flat]")
    a = ap.parse_args(argv)
    rd = a.run_dir or Path("build/drc") / f"{Path(a.gds).stem}_{a.top}{'_flat' if a.flat else ''}"
    try:
        res = run(a.gds, a.top, rd, flat=a.flat, threads=a.threads)
    except kit.NoKit as e:
        print(e)
        return 2
    except DrcError as e:
        print(f"DRC error: {e}")
        return 3
    print(res.verdict())
    for rule, n in sorted(res.counts.items()):
        print(f"  {rule}: {n}")
    print(f"  reports: {' '.join(str(p) for p in res.lyrdbs)}")
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
