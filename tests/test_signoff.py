"""Kit DRC and LVS of every slice, the column and the abutment array, and the damaged copies they catch.

DRC: the kit's run_drc.py with --no_density only, zero items in the report; arrays also flat.
LVS: the kit's run_lvs.py (deep) against the hand CDL; pass only on the log's match line.
"""
from concurrent.futures import ThreadPoolExecutor

import pytest

from drokeep import netlist, rules as R, spec as S, template as T
from drokeep.layout import arrays, column, slices
from drokeep.signoff import damage, drc, lvs

JOBS = 4


@pytest.fixture(scope="module")
def work(build_root):
    d = build_root / "test" / "signoff"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="module")
def built(spec, work):
    """A fresh build of the default column (GDS + CDL) and its abutment array, in this test's folder."""
    gds = column.build(spec, work)
    cdl = netlist.write_cdls(spec, work)
    gds["abut"] = arrays.abutment(gds[spec.name], spec.name, work / "gds" / f"{spec.name}_abut.gds")
    return gds, cdl


def _head(spec):
    return f"dk_head_{spec.keeper}"


@pytest.fixture(scope="module")
def damaged(spec, work, built):
    """Damaged copies: (name, kind, gds, top, cdl)."""
    gds, cdl = built
    out = []
    # a Metal1 spacing cut below M1.b: the head drawn from a rule table whose M1.b is one step low
    m1b = R.RULES["M1.b"]
    try:
        R.RULES["M1.b"] = R.Rule(m1b.name, round(m1b.value - R.GRID, 6), m1b.key, m1b.kind, m1b.layers)
        c = slices.BUILDERS[_head(spec)](spec)
    finally:
        R.RULES["M1.b"] = m1b
    p = work / "damaged" / "m1b_low.gds"
    column.write(c, p)
    out.append(("m1b_low", "drc", p, _head(spec), None))
    col = gds[spec.name]
    ccdl = cdl[spec.name]
    # the only contact of the inverter's input node (its gate head) removed
    xh, ymid = _inv_head(spec)
    out.append(("inv_head_cont", "lvs",
                damage.remove_shape(col, "dk_inv", "Cont", xh, ymid, work / "damaged" / "inv_head_cont.gds"),
                spec.name, ccdl))
    # keeper feedback from OUT cut: the Via1 that lands the keeper's gate line on the OUT track
    xo, yo = T.X["OUT"], _head_out_via_y(spec)
    out.append(("keeper_fb_cut", "lvs",
                damage.remove_shape(col, _head(spec), "Via1", xo, yo, work / "damaged" / "keeper_fb_cut.gds"),
                spec.name, ccdl))
    # FOOT cut between the legs and the footer: the footer's Via1 onto the FOOT track
    out.append(("foot_cut", "lvs",
                damage.remove_shape(col, "dk_end", "Via1", T.X["FOOT"], _foot_via_y(spec),
                                    work / "damaged" / "foot_cut.gds"), spec.name, ccdl))
    # CLK and a data input swapped on a leg of dk_pd2 (the schematic side of the swap): MA0's gate is
    # CLK and A0 goes where CLK went (the slice's feed-through)
    text = netlist.column_cdl(spec)
    assert text.count("MA0 DYN A0 NL0") == 1
    sw = work / "damaged" / "pd2_clk_a0_swapped.cdl"
    sw.write_text(text.replace("MA0 DYN A0 NL0", "MA0 DYN CLK NL0"))
    out.append(("pd2_clk_a0_swapped", "lvs", col, spec.name, sw))
    return out


def _inv_head(spec):
    pn = spec.dev("inv_n")
    xdn = T.GATE_X + pn.l / 2 + R.r("Cnt.f") + R.r("Cnt.a") / 2
    xh = round(xdn - R.r("Cnt.a") / 2 - R.r("M1.b") - 0.15, 6)
    ymid = round(round(((T.N_TOP_EDGE + T.P_BOT) / 2) / R.GRID) * R.GRID, 6)
    return xh, ymid


def _head_out_via_y(spec):
    import gdstk
    c = slices.BUILDERS[_head(spec)](spec)
    ys = [p.bounding_box() for p in c.polygons if (p.layer, p.datatype) == (19, 0)]
    ys = [((a[1] + b[1]) / 2) for a, b in ys if abs((a[0] + b[0]) / 2 - T.X["OUT"]) < 1e-6]
    assert len(ys) == 1
    return ys[0]


def _foot_via_y(spec):
    c = slices.dk_end(spec)
    ys = [p.bounding_box() for p in c.polygons if (p.layer, p.datatype) == (19, 0)]
    ys = [((a[1] + b[1]) / 2) for a, b in ys if abs((a[0] + b[0]) / 2 - T.X["FOOT"]) < 1e-6]
    assert len(ys) == 1
    return ys[0]


@pytest.fixture(scope="module")
def results(spec, work, built, damaged):
    """All DRC and LVS runs of this module, side by side (one run folder each)."""
    gds, cdl = built
    jobs = {}
    for name in netlist.slice_names(spec) + [spec.name]:
        jobs[("drc", name)] = (drc.run, gds[name], name, work / "drc" / name, False)
        jobs[("lvs", name)] = (lvs.run, gds[name], cdl[name], name, work / "lvs" / name)
    jobs[("drcflat", spec.name)] = (drc.run, gds[spec.name], spec.name, work / "drcflat" / spec.name, True)
    ab = f"{spec.name}_abut"
    jobs[("drc", "abut")] = (drc.run, gds["abut"], ab, work / "drc" / ab, False)
    jobs[("drcflat", "abut")] = (drc.run, gds["abut"], ab, work / "drcflat" / ab, True)
    for name, kind, g, top, c in damaged:
        if kind == "drc":
            jobs[("damage", name)] = (drc.run, g, top, work / "drc_damaged" / name, False)
        else:
            jobs[("damage", name)] = (lvs.run, g, c, top, work / "lvs_damaged" / name)
    with ThreadPoolExecutor(JOBS) as ex:
        futs = {k: ex.submit(f, *a) for k, (f, *a) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


CELLS = ["dk_end", "dk_pd2", "dk_head_conv", "dk_inv"]


@pytest.mark.parametrize("cell", CELLS + ["dk_col4_conv"])
def test_kit_drc_reports_zero_errors_on_each_cell(results, cell):
    r = results[("drc", cell)]
    assert r.ok, r.verdict()


def test_kit_drc_flat_reports_zero_errors_on_the_column(results, spec):
    r = results[("drcflat", spec.name)]
    assert r.ok, r.verdict()


@pytest.mark.parametrize("mode", ["drc", "drcflat"])
def test_kit_drc_reports_zero_errors_on_the_abutment_array(results, mode):
    r = results[(mode, "abut")]
    assert r.ok, r.verdict()


@pytest.mark.parametrize("cell", CELLS + ["dk_col4_conv"])
def test_kit_lvs_matches_each_cell_against_its_hand_cdl(results, cell):
    r = results[("lvs", cell)]
    assert r.match, f"{cell}: {r.reason} ({r.log})"


def test_a_metal1_spacing_cut_below_m1b_is_caught_by_drc(results):
    r = results[("damage", "m1b_low")]
    assert not r.ok and r.counts.get("M1.b", 0) >= 1, r.verdict()


@pytest.mark.parametrize("name", ["inv_head_cont", "keeper_fb_cut", "foot_cut", "pd2_clk_a0_swapped"])
def test_each_damaged_copy_is_caught_by_lvs(results, name):
    r = results[("damage", name)]
    assert not r.match and "don't match" in r.reason, f"{name}: {r.reason}"


def test_the_abutment_array_holds_kit_cells_on_both_long_sides(built, spec):
    import klayout.db as db
    gds, _ = built
    ly = db.Layout()
    ly.read(str(gds["abut"]))
    top = ly.cell(f"{spec.name}_abut")
    names = {ly.cell(i.cell_index).name for i in top.each_inst()}
    assert set(arrays.KIT_NEIGHBOURS) <= names and spec.name in names
    xs = sorted({i.trans.disp.x for i in top.each_inst() if ly.cell(i.cell_index).name in arrays.KIT_NEIGHBOURS})
    assert xs[0] < 0 and xs[-1] >= round(3 * T.WIDTH / ly.dbu)
