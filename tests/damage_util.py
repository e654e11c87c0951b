"""Deliberate test bugs: the damaged copies the tests make, and what the gates say about them.

Each damage of a text input is a patch under tests/cases/damages/ whose first line says it is a
deliberate test bug; `apply` applies it to a copy of the text it names (never to the file itself).  A
patch is a unified diff; each hunk's old lines must stand in the target exactly once, in a row, and are
replaced by its new lines (the line numbers in the @@ headers are those of the file the patch was made
from and are not used: a column patch applies to the CDL of every column).  A hunk that does not apply,
or applies in more than one place, is an error: a damage that was not made can never pass for one that
was caught.

Damages of a GDS (a shape removed) are made by `remove_shape` on a copy.  Helpers of the tests only:
the product (drokeep/) has no option, switch or function whose purpose is to plant a fault
(tests/test_damages.py checks).
"""
import re
from dataclasses import dataclass
from pathlib import Path

PATCH_DIR = Path(__file__).resolve().parent / "cases" / "damages"
HEAD = re.compile(r"^# deliberate test bug: \S")


@dataclass
class Patch:
    path: Path
    target: str              # the file it was made against, as named on its `+++ b/...` line
    header: str              # the comment lines before the diff
    hunks: list              # [(old lines, new lines)]

    @property
    def name(self) -> str:
        return self.path.stem


def read(name_or_path) -> Patch:
    """A patch of tests/cases/damages by name (without .patch), or by path; ValueError if it does not
    open with the deliberate-test-bug line or holds no hunk."""
    p = Path(name_or_path)
    if not p.suffix:
        p = PATCH_DIR / f"{name_or_path}.patch"
    lines = p.read_text().splitlines()
    if not lines or not HEAD.match(lines[0]):
        raise ValueError(f"{p}: the first line must say '# deliberate test bug: ...'")
    i = next((k for k, ln in enumerate(lines) if ln.startswith("--- ")), None)
    if i is None or i + 1 >= len(lines) or not lines[i + 1].startswith("+++ "):
        raise ValueError(f"{p}: no '--- a/...' and '+++ b/...' lines")
    header = "\n".join(lines[:i])
    target = lines[i + 1][4:].strip()
    target = target[2:] if target.startswith("b/") else target
    hunks, cur = [], None
    for ln in lines[i + 2:]:
        if ln.startswith("@@"):
            cur = ([], [])
            hunks.append(cur)
        elif cur is None:
            raise ValueError(f"{p}: a line before the first @@: {ln!r}")
        elif ln.startswith(" "):
            cur[0].append(ln[1:])
            cur[1].append(ln[1:])
        elif ln.startswith("-"):
            cur[0].append(ln[1:])
        elif ln.startswith("+"):
            cur[1].append(ln[1:])
        elif ln == "":
            cur[0].append("")
            cur[1].append("")
        else:
            raise ValueError(f"{p}: not a diff line: {ln!r}")
    if not hunks or any(not old for old, _ in hunks):
        raise ValueError(f"{p}: no hunk with old lines to find")
    return Patch(p, target, header, [(tuple(o), tuple(n)) for o, n in hunks])


def _where(lines: list, block: tuple) -> list:
    n = len(block)
    return [k for k in range(len(lines) - n + 1) if tuple(lines[k:k + n]) == block]


def apply(patch, text: str) -> str:
    """text with every hunk of patch applied; ValueError unless each hunk's old lines stand exactly once
    and the result differs from text."""
    pt = patch if isinstance(patch, Patch) else read(patch)
    lines = text.split("\n")
    for k, (old, new) in enumerate(pt.hunks, 1):
        at = _where(lines, old)
        if len(at) != 1:
            raise ValueError(f"{pt.path.name}: hunk {k} stands {len(at)} times in the target, not once")
        lines[at[0]:at[0] + len(old)] = list(new)
    out = "\n".join(lines)
    if out == text:
        raise ValueError(f"{pt.path.name}: the patch changes nothing")
    return out


def apply_to_copy(patch, src_root: Path, copy_root: Path) -> Path:
    """Copy the patch's target file from src_root to copy_root (same relative path) and patch the copy;
    returns the copy's path.  src_root is only read."""
    pt = patch if isinstance(patch, Patch) else read(patch)
    src = Path(src_root) / pt.target
    dst = Path(copy_root) / pt.target
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(apply(pt, src.read_text()))
    return dst


def changed_lines(patch) -> list:
    """[(old line, new line)] of each hunk's lines that differ, in order (the same count on both sides)."""
    pt = patch if isinstance(patch, Patch) else read(patch)
    out = []
    for old, new in pt.hunks:
        a = [x for x in old if x not in new]
        b = [x for x in new if x not in old]
        if len(a) != len(b):
            raise ValueError(f"{pt.path.name}: {len(a)} lines removed against {len(b)} added")
        out += list(zip(a, b))
    return out


def remove_shape(gds, cell: str, layer: str, x: float, y: float, out) -> Path:
    """Copy gds to out without the one shape of `layer` in `cell` that covers (x, y) (cell frame, um);
    ValueError unless exactly one shape covers it."""
    import klayout.db as db
    from drokeep.layout.prims import LAYER
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    ln, dt = LAYER[layer]
    li = ly.find_layer(ln, dt)
    p = db.Point(round(x / ly.dbu), round(y / ly.dbu))
    hit = [s for s in c.shapes(li).each() if not s.is_text() and s.polygon.inside(p)]
    if len(hit) != 1:
        raise ValueError(f"{len(hit)} {layer} shapes of {cell} cover ({x}, {y}); want exactly one")
    c.shapes(li).erase(hit[0])
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


# ---- what the kit's LVS names in its report -------------------------------------------------------

_MSG = re.compile(r"M\((\w) B\('((?:[^'\\]|\\.)*)'\)\)")


def lvs_names(lvsdb) -> list:
    """What a run of the kit's LVS names as not matching, read from its .lvsdb (KLayout's cross
    reference): 'circuit C' for each circuit pair that does not match, 'device C/D' for each device pair
    of it that does not match exactly (D is the schematic's device name without its M), 'net C/N' and
    'pin C/P' likewise, and each message of the comparison (e.g. "Port mismatch 'A0' vs. 'B0'")."""
    import klayout.db as db
    l = db.LayoutVsSchematic()
    l.read(str(lvsdb))
    x = l.xref()
    ok = db.NetlistCrossReference.Match
    out = []
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a or b).name
        if cp.status() != ok:
            out.append(f"circuit {name}")
        for kind, pairs in (("device", x.each_device_pair(cp)), ("net", x.each_net_pair(cp)),
                            ("pin", x.each_pin_pair(cp))):
            for pr in pairs:
                if pr.status() != ok:
                    s, f = pr.second(), pr.first()
                    nm = (s.expanded_name() if kind != "pin" else s.name()) if s else \
                        (f.expanded_name() if kind != "pin" else f.name())
                    out.append(f"{kind} {name}/{nm}")
    text = Path(lvsdb).read_text(errors="replace")
    out += [m.group(2).replace("\\'", "'") for m in _MSG.finditer(text)]
    return out


# ---- case c-lvs-only-damages: shared/cases beside the clone, else the committed copy ----------------

REPO = Path(__file__).resolve().parent.parent
LVS_CASE = "c-lvs-only-damages"
SHARED_LVS_CASE = REPO.parent / "shared" / "cases" / LVS_CASE
FIXTURE_LVS_CASE = REPO / "tests" / "fixtures" / "cases" / LVS_CASE


def lvs_case_dir() -> Path:
    """The case's folder as CI lays it out (shared/ beside the clone), else the committed copy."""
    return SHARED_LVS_CASE if SHARED_LVS_CASE.is_dir() else FIXTURE_LVS_CASE


# ---- removed and garbled inputs of the LVS gate (cells' and block's) --------------------------------

def _cut(src: Path, dst: Path, at: float = 0.5) -> Path:
    dst.write_bytes(src.read_bytes()[:int(src.stat().st_size * at)])
    return dst


LVS_GARBLED = ["no GDS", "empty GDS", "GDS cut in the middle", "no CDL", "empty CDL", "CDL cut in the middle",
               "CDL without the top cell's subcircuit", "top cell not in the GDS"]


def lvs_garbled_inputs(gds: Path, cdl: Path, top: str, tmp: Path) -> dict:
    """{name: (gds, cdl, top, a pattern of what the gate must say)} made from the inputs of one LVS run,
    in tmp."""
    (tmp / "empty.gds").write_bytes(b"")
    (tmp / "empty.cdl").write_text("")
    lines = cdl.read_text().splitlines(keepends=True)
    at = [i for i, ln in enumerate(lines) if re.match(rf"\s*\.SUBCKT\s+{re.escape(top)}\s", ln, re.I)]
    assert len(at) == 1, f"{cdl}: {len(at)} .SUBCKT {top} lines"
    ends = next(i for i in range(at[0], len(lines)) if re.match(r"\s*\.ENDS\b", lines[i], re.I))
    (tmp / "no_top.cdl").write_text("".join(lines[:at[0]] + lines[ends + 1:]))
    e = re.escape
    return {
        "no GDS": (tmp / "none.gds", cdl, top, e("no GDS at")),
        "empty GDS": (tmp / "empty.gds", cdl, top, e("is empty")),
        "GDS cut in the middle": (_cut(gds, tmp / "cut.gds"), cdl, top, e("cannot be read")),
        "no CDL": (gds, tmp / "none.cdl", top, e("no CDL at")),
        "empty CDL": (gds, tmp / "empty.cdl", top, e("is empty")),
        # inside a subcircuit, or between two with the ones after it lost
        "CDL cut in the middle": (gds, _cut(cdl, tmp / "cut.cdl"), top,
                                  r"has no \.ENDS|which the CDL does not define"),
        "CDL without the top cell's subcircuit": (gds, tmp / "no_top.cdl", top, e(f"no .SUBCKT {top}")),
        "top cell not in the GDS": (gds, cdl, f"{top}_x", e(f"no cell {top}_x in")),
    }


def fake_kit_python(tmp: Path, log_name: str, log_text, rc: int = 0) -> str:
    """A stand-in for $PYTHON_EXE that ignores run_lvs.py, writes log_text as the layout log log_name in
    the run folder it is started in (None: writes none) and exits rc."""
    src = tmp / "log.txt"
    exe = tmp / "fake_python"
    body = ""
    if log_text is not None:
        src.write_text(log_text)
        body = f"cp '{src}' '{log_name}'\n"
    exe.write_text(f"#!/bin/sh\n{body}exit {rc}\n")
    exe.chmod(0o755)
    return str(exe)


def verdict_line(log: str, words: str) -> str:
    """The one line of a real layout log that ends with the verdict words."""
    got = [ln for ln in log.splitlines() if ln.endswith(words)]
    assert len(got) == 1, f"{len(got)} lines end with {words!r}"
    return got[0]


LVS_LOG_GARBLES = ["log that ends before the verdict", "log cut in the middle", "empty log", "no log",
                   "log with neither verdict line", "log with both verdict lines", "log with two match lines",
                   "match words inside another line", "match log from a run that exited 1",
                   "mismatch log from a run that exited 1"]


def lvs_log_garbles(match_log: str, mismatch_log: str) -> dict:
    """{name: (log text or None, exit code, what the gate must say)} from the logs of a real match and a
    real mismatch."""
    from drokeep.signoff import lvs
    ok = verdict_line(match_log, lvs.MATCH)
    no = verdict_line(mismatch_log, lvs.MISMATCH)
    before = match_log[:match_log.index(ok)]
    return {
        "log that ends before the verdict": (before, 0, "no verdict line"),
        "log cut in the middle": (match_log[:len(match_log) // 2], 0, "no verdict line"),
        "empty log": ("", 0, "no verdict line"),
        "no log": (None, 0, "wrote no log"),
        "log with neither verdict line": (match_log.replace(ok + "\n", ""), 0, "no verdict line"),
        "log with both verdict lines": (match_log.replace(ok, ok + "\n" + no), 0, "1 match and 1 mismatch"),
        "log with two match lines": (match_log.replace(ok, ok + "\n" + ok), 0, "2 match and 0 mismatch"),
        "match words inside another line": (before + f"Netlist file: /x/{lvs.MATCH}cdl\n", 0,
                                            "no verdict line"),
        "match log from a run that exited 1": (match_log, 1, "exit 1"),
        "mismatch log from a run that exited 1": (mismatch_log, 1, "exit 1"),
    }
