"""Deliberate test bugs: the damaged copies the tests make, and what the gates say about them.

Each damage of a text input is a patch under tests/cases/damages/ whose first line says it is a
deliberate test bug; `apply` applies it to a copy of the text it names (never to the file itself).  A
patch is a unified diff; each hunk's old lines must stand in the target exactly once, in a row, and are
replaced by its new lines (the line numbers in the @@ headers are those of the file the patch was made
from and are not used: a column patch applies to the CDL of every column).  A hunk that does not apply,
or applies in more than one place, is an error: a damage that was not made can never pass for one that
was caught.

Helpers of the tests only.
"""
import re
from dataclasses import dataclass
from pathlib import Path

DAMAGES = Path(__file__).resolve().parent / "cases" / "damages"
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
        p = DAMAGES / f"{name_or_path}.patch"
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
