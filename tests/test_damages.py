"""The deliberate test bugs themselves: every patch under tests/cases/damages/ says in its first line
that it is one, applies once to what it names, and changes what its comment says it changes; the
patches of a device's W or L lie just past or just inside the LVS tolerance as their names say; the
committed copy of case c-lvs-only-damages equals shared/cases wherever that is present."""
import hashlib
import re

import pytest

from drokeep import netlist as NL
from drokeep.signoff import lvs

import damage_util as DU

PATCHES = sorted(DU.PATCH_DIR.glob("*.patch"))


def test_there_are_damage_patches():
    assert PATCHES, f"no patch in {DU.PATCH_DIR}"


@pytest.mark.parametrize("path", PATCHES, ids=[p.stem for p in PATCHES])
def test_every_patch_opens_with_a_line_saying_it_is_a_deliberate_test_bug(path):
    first = path.read_text().splitlines()[0]
    assert DU.HEAD.match(first), first
    DU.read(path)


@pytest.mark.parametrize("path", PATCHES, ids=[p.stem for p in PATCHES])
def test_every_patch_applies_once_to_what_it_names(path, spec, repo_root):
    """column.cdl: the CDL drokeep.netlist composes for the default column; else the repository's file."""
    pt = DU.read(path)
    text = NL.column_cdl(spec) if pt.target == "column.cdl" else (repo_root / pt.target).read_text()
    assert DU.apply(pt, text) != text


FAULT = re.compile(r"--damage|DAMAGES|def damaged_|def remove_shape|def (mutate|inject)_")


def test_the_product_has_no_option_switch_or_function_that_plants_a_fault(repo_root):
    hits = []
    for p in sorted((repo_root / "drokeep").rglob("*")):
        if p.is_file() and "__pycache__" not in p.parts:
            for k, ln in enumerate(p.read_text(errors="replace").splitlines(), 1):
                if FAULT.search(ln):
                    hits.append(f"{p.relative_to(repo_root)}:{k}: {ln.strip()}")
    assert not hits, "\n".join(hits)
    assert not (repo_root / "drokeep" / "signoff" / "damage.py").exists()


def test_the_damages_are_made_by_the_tests_not_by_the_vector_command(repo_root):
    import subprocess
    import sys
    p = subprocess.run([sys.executable, "-m", "drokeep.char.vectors", "--help"], cwd=repo_root,
                       capture_output=True, text=True)
    assert p.returncode == 0 and "--schematic" in p.stdout and "damage" not in p.stdout, p.stdout + p.stderr


# ---- the applier refuses what it cannot do exactly once --------------------------------------------

def _patch(tmp_path, body, head="# deliberate test bug: a test of the applier\n"):
    p = tmp_path / "x.patch"
    p.write_text(head + "--- a/t.txt\n+++ b/t.txt\n" + body)
    return p


def test_a_hunk_applies_where_its_old_lines_stand_once(tmp_path):
    p = _patch(tmp_path, "@@ -2 +2 @@\n-b\n+B\n")
    assert DU.apply(p, "a\nb\nc\n") == "a\nB\nc\n"


@pytest.mark.parametrize("text, times", [("a\nc\n", 0), ("b\nb\n", 2)])
def test_a_hunk_whose_old_lines_stand_not_once_is_an_error(tmp_path, text, times):
    with pytest.raises(ValueError, match=f"stands {times} times"):
        DU.apply(_patch(tmp_path, "@@ -1 +1 @@\n-b\n+B\n"), text)


def test_a_patch_without_the_deliberate_test_bug_line_or_without_a_hunk_is_refused(tmp_path):
    with pytest.raises(ValueError, match="deliberate test bug"):
        DU.read(_patch(tmp_path, "@@ -1 +1 @@\n-b\n+B\n", head="# a patch\n"))
    with pytest.raises(ValueError, match="no hunk"):
        DU.read(_patch(tmp_path, ""))


def test_a_patch_that_changes_nothing_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="changes nothing"):
        DU.apply(_patch(tmp_path, "@@ -1 +1 @@\n-b\n+b\n"), "b\n")


# ---- the LVS-only damages ---------------------------------------------------------------------------

LVS_PATCHES = [p for p in PATCHES if p.stem.startswith("lvs_")]
TOL_PATCHES = [p for p in LVS_PATCHES if re.match(r"lvs_keeper_[wl]_", p.stem)]
_PARAM = re.compile(r"\b([wl])=([\d.]+)u\b")


@pytest.mark.parametrize("path", LVS_PATCHES, ids=[p.stem for p in LVS_PATCHES])
def test_each_lvs_patch_applies_to_the_cdl_of_every_column(path, library):
    for sp in library:
        text = NL.column_cdl(sp)
        assert DU.apply(path, text) != text, sp.name


@pytest.mark.parametrize("path", TOL_PATCHES, ids=[p.stem for p in TOL_PATCHES])
def test_a_w_or_l_patch_lies_just_past_or_just_inside_the_lvs_tolerance_as_its_name_says(path):
    """past: more than the tolerance of the two values' mean, by at most a fifth of it; inside: less,
    by at most a fifth; wide/long: larger, narrow/short: smaller; only that one parameter changes."""
    m = re.match(r"lvs_keeper_([wl])_(wide|narrow|long|short)_(past|inside)$", path.stem)
    assert m, path.stem
    par, way, side = m.groups()
    (old, new), = DU.changed_lines(path)
    assert old.startswith("MKEEP ") and new.startswith("MKEEP ")
    a, b = dict(_PARAM.findall(old)), dict(_PARAM.findall(new))
    assert {k for k in a if a[k] != b[k]} == {par}
    x, y = float(a[par]), float(b[par])
    assert (y > x) == (way in ("wide", "long"))
    ratio = abs(y - x) / (lvs.MOS_REL_TOL * (x + y) / 2)
    if side == "past":
        assert 1.0 < ratio <= 1.2, ratio
    else:
        assert 0.8 <= ratio < 1.0, ratio
    assert f"{par.upper()} {x:g} um -> {y:.9g} um" in DU.read(path).header


def test_the_port_swap_patch_swaps_a0_and_b0_in_the_subckt_line_of_dk_pd2_only():
    (old, new), = DU.changed_lines("lvs_pd2_ports_a0_b0_swapped")
    assert old.split()[:2] == [".SUBCKT", "dk_pd2"] and old.split()[2:] == NL.slice_pins("dk_pd2")
    pins = NL.slice_pins("dk_pd2")
    i, j = pins.index("A0"), pins.index("B0")
    pins[i], pins[j] = pins[j], pins[i]
    assert new.split() == [".SUBCKT", "dk_pd2", *pins]


# ---- case c-lvs-only-damages: the committed copy ----------------------------------------------------

def test_the_committed_copy_of_case_c_lvs_only_damages_equals_shared_cases_where_present():
    files = sorted(p.name for p in DU.FIXTURE_LVS_CASE.iterdir() if p.name != "SOURCE.md")
    assert files == ["README.md", "keeper_l_one_step_long.cdl", "keeper_w_one_step_wide.cdl",
                     "pd2_ports_a0_b0_swapped.cdl"]
    ours = {f: (DU.FIXTURE_LVS_CASE / f).read_bytes() for f in files}
    if DU.SHARED_LVS_CASE.is_dir():
        assert ours == {p.name: p.read_bytes() for p in DU.SHARED_LVS_CASE.iterdir() if p.is_file()}
    sums = {}
    for ln in (DU.FIXTURE_LVS_CASE / "SOURCE.md").read_text().splitlines():
        tok = ln.split()
        if len(tok) == 2 and re.fullmatch(r"[0-9a-f]{64}", tok[0]):
            sums[tok[1]] = tok[0]
    assert sums == {f: hashlib.sha256(b).hexdigest() for f, b in ours.items()}
