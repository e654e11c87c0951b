"""The multi-row abutment array (drokeep.layout.abut): the column DRC-clean beside itself and the kit's
cells in every legal orientation; the array holds every seam it claims; the checker fails a Metal2 one
grid step inside M2.b at a seam and passes it exactly at M2.b.

The damaged columns are small synthetic macros drawn here (a prBoundary and a Metal2 strip along each
side edge), not edits of the real column: they build in milliseconds and their DRC is ~20 s.
"""
from concurrent.futures import ThreadPoolExecutor

import gdstk
import klayout.db as db
import pytest

from drokeep import rules as R
from drokeep import template as T
from drokeep.layout import abut
from drokeep.signoff import drc

ROW_H, SITE = 3.78, 0.48   # the kit's CoreSite (abut reads it from the kit's LEF)
# klayout Trans.rot codes of the four orientations (m0: mirror about x, m90: mirror about y)
ORIENT = {0: "R0", 2: "R180", 4: "MX", 6: "MY"}
KIT_ROW = {"N": {"R0", "MY"}, "FS": {"MX", "R180"}}


@pytest.fixture(scope="module")
def work(build_root):
    d = build_root / "test" / "abutment"
    d.mkdir(parents=True, exist_ok=True)
    return d


def _synthetic(path, name, nrows, sites, m2_edge=None):
    """A column macro nrows x sites with its prBoundary; with m2_edge, a 0.20 um Metal2 strip that far
    inside each side edge, 0.5 um short of the top and bottom edges (so stacked copies never meet)."""
    w, h = round(sites * SITE, 6), round(nrows * ROW_H, 6)
    c = gdstk.Cell(name)
    c.add(gdstk.rectangle((0, 0), (w, h), layer=189, datatype=4))
    if m2_edge is not None:
        a = R.r("M2.a")
        for x0 in (m2_edge, round(w - m2_edge - a, 6)):
            c.add(gdstk.rectangle((x0, 0.5), (round(x0 + a, 6), round(h - 0.5, 6)), layer=10, datatype=0))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(c)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path), timestamp=abut.STAMP)
    return path, name


def _bottom(n, o):
    """Orientation of the placed macro's bottom row (the oracle, written out independently of abut.rows:
    an odd stack's top row is like its bottom one, so R0/MY start N and MX/R180 start FS; an even stack
    ends FS, which MX/R180 bring to the bottom flipped: N)."""
    return "N" if n % 2 == 0 or o in ("R0", "MY") else "FS"


def _top(n, o):
    b = _bottom(n, o)
    return b if n % 2 else {"N": "FS", "FS": "N"}[b]


def _instances(gds):
    """[(name, orient, box in dbu)] of the top cell's instances; the box is the placed prBoundary."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(gds.stem)
    out = []
    for inst in top.each_inst():
        cell = ly.cell(inst.cell_index)
        bnd = db.Region(cell.shapes(ly.find_layer(189, 4))).bbox()
        out.append((cell.name, ORIENT[inst.trans.rot], inst.trans * bnd))
    return out, ly.dbu


def _seams(insts, names):
    """Side-by-side and stacked seams between instances of `names`: {(kind, a, oa, b, ob): count}."""
    cols = [i for i in insts if i[0] in names]
    out = {}
    for a, oa, ba in cols:
        for b, ob, bb in cols:
            if ba.right == bb.left and ba.bottom == bb.bottom:
                key = ("side", a, oa, b, ob)
            elif ba.top == bb.bottom and ba.left == bb.left:
                key = ("stack", a, oa, b, ob)
            else:
                continue
            out[key] = out.get(key, 0) + 1
    return out


# ---- the library's columns ----------------------------------------------------------------------------
# The array of every column of the library (make abut: build/gds/dk_abut.gds) is signed off by the kit
# DRC, deep and flat, in tests/test_signoff.py; here: it holds what it claims.

def test_the_library_array_holds_every_ordered_pair_of_columns_in_every_legal_orientation(built_gds,
                                                                                           library, work):
    cols = [(built_gds / f"{sp.name}.gds", sp.name) for sp in library]
    gds = abut.array(cols, work / "gds" / "dk_abut_check.gds")
    insts, _ = _instances(gds)
    seams = _seams(insts, {sp.name for sp in library})
    rows = {sp.name: T.rows_of(sp.legs, sp.halves) for sp in library}
    orients = ("R0", "MY", "MX", "R180")
    for a in library:
        for b in library:
            na, nb = rows[a.name], rows[b.name]
            for oa in orients:
                for ob in orients:
                    # side by side where both bottom rows can sit on one placement row
                    want = _bottom(na, oa) == _bottom(nb, ob)
                    assert bool(seams.get(("side", a.name, oa, b.name, ob))) == want, (a.name, oa, b.name, ob)
                    # stacked where b's bottom row continues the alternation above a's top row
                    want = _bottom(nb, ob) != _top(na, oa)
                    assert bool(seams.get(("stack", a.name, oa, b.name, ob))) == want, (a.name, oa, b.name, ob)


# ---- the checker can fail: Metal2 at the side edges, one step inside M2.b and exactly at it --------

@pytest.fixture(scope="module")
def edge_runs(work):
    """Flat DRC of the array of one synthetic 3-row column whose Metal2 strips sit d inside both side
    edges: d = M2.b/2 - one grid step (abutting strips 2d = M2.b - 2 steps apart: must fail) and
    d = M2.b/2 exactly (2d = M2.b: must pass).  The two runs go side by side, one thread each."""
    half = R.r("M2.b") / 2
    assert R.on_grid(half), "M2.b/2 must be on the grid for an exact at-the-limit case"
    cases = {"fail": round(half - R.GRID, 6), "pass": round(half, 6)}
    gds = {k: abut.array([_synthetic(work / "syn" / f"edge_{k}.gds", f"syn_edge_{k}", 3, 4, d)],
                         work / "gds" / f"abut_edge_{k}.gds") for k, d in cases.items()}
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(drc.run, g, g.stem, work / f"drc_edge_{k}", True, 1) for k, g in gds.items()}
        return {k: (gds[k], cases[k], f.result()) for k, f in futs.items()}


def test_metal2_one_step_inside_half_m2b_of_the_edge_fails_m2b_at_every_side_by_side_seam(edge_runs):
    gds, _, r = edge_runs["fail"]
    assert not r.ok and set(r.counts) == {"M2.b"}, r.verdict()
    # both edges carry a strip, so every side-by-side seam (R0|R0, R0|MY, MY|R0, MY|MY and the four
    # FS ones) puts two strips 2d < M2.b apart: one marker at each seam, none anywhere else
    insts, dbu = _instances(gds)
    seams = [bb.left * dbu for (a, _, ba) in insts for (b, _, bb) in insts
             if a == b == "syn_edge_fail" and ba.right == bb.left and ba.bottom == bb.bottom]
    assert len(seams) == 8
    for x in seams:
        at = [m for m in r.markers if m.bbox[0] <= x <= m.bbox[2]]
        assert len(at) == 1, f"seam at x={x}: {len(at)} M2.b markers"
    assert r.total == len(seams), r.verdict()


def test_metal2_exactly_half_m2b_from_the_edge_passes(edge_runs):
    _, _, r = edge_runs["pass"]
    assert r.ok, r.verdict()


# ---- the array holds what it claims ------------------------------------------------------------------

@pytest.mark.parametrize("shape", [((3, 4), (5, 6)), ((3, 4), (2, 5))], ids=["odd_odd", "odd_even"])
def test_the_array_holds_every_ordered_pair_in_every_legal_orientation(work, shape):
    (na, sa), (nb, sb) = shape
    tag = f"{na}{nb}"
    cols = [_synthetic(work / "syn" / f"s{tag}_a.gds", f"syn{tag}_a", na, sa),
            _synthetic(work / "syn" / f"s{tag}_b.gds", f"syn{tag}_b", nb, sb)]
    gds = abut.array(cols, work / "gds" / f"abut_struct_{tag}.gds")
    insts, dbu = _instances(gds)
    rows = {cols[0][1]: na, cols[1][1]: nb}
    O = abut.ORIENTS
    want = {}
    for a, n in rows.items():
        for b, m in rows.items():
            for oa in O:
                for ob in O:
                    if _bottom(n, oa) == _bottom(m, ob):
                        want[("side", a, oa, b, ob)] = 1
                    if _bottom(m, ob) != _top(n, oa):
                        want[("stack", a, oa, b, ob)] = 1
    assert _seams(insts, set(rows)) == want
    if shape == ((3, 4), (5, 6)):  # odd row counts: exactly the lists of the brief, 8 + 8 a pair
        side = {("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY"),
                ("MX", "MX"), ("MX", "R180"), ("R180", "MX"), ("R180", "R180")}
        stack = {(a, b) for a in ("R0", "MY") for b in ("MX", "R180")} | \
                {(a, b) for a in ("MX", "R180") for b in ("R0", "MY")}
        for a in rows:
            for b in rows:
                assert {(k[2], k[4]) for k in want if k[:2] == ("side", a) and k[3] == b} == side
                assert {(k[2], k[4]) for k in want if k[:2] == ("stack", a) and k[3] == b} == stack
    # every instance sits on a row of the orientation it expects, on one global grid (y = 0: N row)
    for name, o, box in insts:
        n = rows.get(name, 1)
        k = round(box.bottom * dbu / ROW_H)
        assert abs(k * ROW_H - box.bottom * dbu) < 1e-6
        assert ("N" if k % 2 == 0 else "FS") == _bottom(n, o), (name, o, box)
        assert box.left % 5 == 0 and box.bottom % 5 == 0  # 5 nm grid (dbu 1 nm)
    # kit cells: both sides of every row of each column (R0), every kit cell in both of the row's
    # orientations, each exactly once, abutting the column edge with the row's bottom edge
    for col, n in rows.items():
        got = {}
        for cb in [b for nm, o, b in insts if nm == col and o == "R0"]:
            for nm, o, kb in insts:
                if nm not in abut.KIT_NEIGHBOURS or not cb.bottom <= kb.bottom < cb.top:
                    continue
                side = "L" if kb.right == cb.left else "R" if kb.left == cb.right else None
                if side:
                    j = round((kb.bottom - cb.bottom) * dbu / ROW_H)
                    key = (side, j, nm, o)
                    got[key] = got.get(key, 0) + 1
        row = ["N" if j % 2 == 0 else "FS" for j in range(n)]  # a column in R0
        assert got == {(s, j, k, o): 1 for s in "LR" for j in range(n) for k in abut.KIT_NEIGHBOURS
                       for o in KIT_ROW[row[j]]}


def test_row_orientations_follow_the_row_count():
    for n in range(1, 7):
        for o in abut.ORIENTS:
            r = abut.rows(n, o)
            assert r[0] == _bottom(n, o) and r[-1] == _top(n, o)
            assert all(x != y for x, y in zip(r, r[1:]))  # rows alternate


def test_the_array_file_is_reproducible_with_unique_names_on_grid(work):
    cols = [_synthetic(work / "syn" / "rep_a.gds", "rep_a", 3, 4, 0.3),
            _synthetic(work / "syn" / "rep_b.gds", "rep_b", 2, 3)]
    one = abut.array(cols, work / "rep1" / "abut_rep.gds")
    two = abut.array(cols, work / "rep2" / "abut_rep.gds")
    assert one.read_bytes() == two.read_bytes()
    names = [c.name for c in gdstk.read_gds(str(one)).cells]
    assert len(names) == len(set(names)) and names[0] == "abut_rep"
    ly = db.Layout()
    ly.read(str(one))
    for inst in ly.cell("abut_rep").each_inst():
        assert inst.trans.disp.x % 5 == 0 and inst.trans.disp.y % 5 == 0


def test_two_different_cells_of_one_name_are_refused(work):
    a = _synthetic(work / "syn" / "clash1.gds", "clash", 3, 4)
    b = _synthetic(work / "syn" / "clash2.gds", "clash", 3, 5)
    with pytest.raises(ValueError, match="clash differs"):
        abut.array([a, b], work / "gds" / "abut_clash.gds")
