"""Every slice keeps the template: size on the kit's placement grid, rails, wells, taps, tracks, pins;
the column is the slices stacked in alternating rows.  The template check fails a slice one grid step
off the template and passes one exactly on it."""
import klayout.db as db
import pytest

from drokeep import rules as R
from drokeep import template as T
from drokeep.layout import check, inspect as I
from drokeep.layout.prims import LAYER

SLICES = list(T.SLICES)
STEP = R.GRID


def test_template_numbers_are_on_grid_and_fit_the_kit_rows():
    T.check_numbers()
    assert T.ROW_H == 3.78 and T.SITE_W == 0.48 and T.RAIL_W == 0.44
    assert abs(T.WIDTH / T.SITE_W - round(T.WIDTH / T.SITE_W)) < 1e-9


@pytest.mark.parametrize("name", SLICES)
def test_each_slice_keeps_the_template(built_gds, name):
    assert check.problems(built_gds / f"{name}.gds", name) == []


# ---- the check can fail: edited copies one grid step off the template, and exactly on it --------
def _edit(src, name, out, fn):
    ly, c = I.load(src, name)
    fn(ly, c)
    ly.write(str(out))
    return out


def _um(v):
    return round(v / I.DBU)


def _replace_box(ly, c, layer, at, new):
    """Replace the one shape of `layer` covering point `at` by the box `new` (um)."""
    li = ly.find_layer(*LAYER[layer])
    p = db.Point(_um(at[0]), _um(at[1]))
    hit = [s for s in c.shapes(li).each() if not s.is_text() and s.polygon.inside(p)]
    assert len(hit) == 1, (layer, at, len(hit))
    c.shapes(li).erase(hit[0])
    c.shapes(li).insert(db.Box(*(_um(v) for v in new)))


def _add_box(ly, c, layer, box):
    c.shapes(ly.layer(*LAYER[layer])).insert(db.Box(*(_um(v) for v in box)))


W, H, X = T.WIDTH, T.ROW_H, T.X


CASES = {
    # (slice, edit, expected problem fragment or None when the edit keeps the template)
    "dyn_track_one_step_right": ("dk_pd2", lambda ly, c: _replace_box(
        ly, c, "Metal2", (X["DYN"], 5.0), (X["DYN"] - 0.1 + STEP, 0, X["DYN"] + 0.1 + STEP, 2 * H)),
        "DYN: no 0.2 um Metal2 track"),
    "vss_rail_one_step_narrow": ("dk_end", lambda ly, c: _replace_box(
        ly, c, "Metal1", (W - 0.1, 0.0), (0, -T.RAIL_W / 2, W, T.RAIL_W / 2 - STEP)), "VSS rail"),
    "nwell_one_step_high": ("dk_inv", lambda ly, c: _replace_box(
        ly, c, "NWell", (W / 2, 3.0), (-T.NW_SIDE, T.NW_BOT + STEP, W + T.NW_SIDE, T.NW_TOP)), "NWell band"),
    "nmos_one_step_into_the_edge_keepout": ("dk_end", lambda ly, c: _add_box(
        ly, c, "Activ", (T.EDGE_KEEP - STEP, T.N_TOP_EDGE, T.EDGE_KEEP + 0.3, T.N_TOP)), "within 0.6"),
    "nmos_exactly_at_the_edge_keepout": ("dk_end", lambda ly, c: _add_box(
        ly, c, "Activ", (T.EDGE_KEEP, T.N_TOP_EDGE, T.EDGE_KEEP + 0.3, T.N_TOP)), None),
    "metal3_one_step_into_the_vbias_track": ("dk_pd2", lambda ly, c: _add_box(
        ly, c, "Metal3", (T.VBIAS_X - T.VBIAS_W / 2 - R.r("M3.b") - 0.3, 1.0,
                          T.VBIAS_X - T.VBIAS_W / 2 - R.r("M3.b") + STEP, 1.5)), "VBIAS track"),
    "metal3_exactly_m3b_from_the_vbias_track": ("dk_pd2", lambda ly, c: _add_box(
        ly, c, "Metal3", (T.VBIAS_X - T.VBIAS_W / 2 - R.r("M3.b") - 0.3, 1.0,
                          T.VBIAS_X - T.VBIAS_W / 2 - R.r("M3.b"), 1.5)), None),
    "off_grid_shape": ("dk_head_conv", lambda ly, c: _add_box(ly, c, "Metal3", (1.0, 1.0, 1.301, 1.5)),
                       "off-grid"),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_the_template_check_fails_one_step_off_and_passes_exactly_on(built_gds, tmp_path, case):
    name, fn, want = CASES[case]
    gds = _edit(built_gds / f"{name}.gds", name, tmp_path / f"{case}.gds", fn)
    probs = check.problems(gds, name)
    if want is None:
        assert probs == []
    else:
        assert any(want in p for p in probs), probs


def test_leg_inputs_are_metal3_pins_on_the_left_edge_taller_than_a_track_pitch(built_gds):
    ly, c = I.load(built_gds / "dk_pd2.gds", "dk_pd2")
    pins = I.boxes(I.region(ly, c, "Metal3", dt=2))
    labs = I.labels(ly, c, "Metal3")
    assert sorted(labs) == ["A0", "A1", "B0", "B1"]
    for name, pts in labs.items():
        (x, y), = pts
        b = [p for p in pins if p[0] <= x <= p[2] and p[1] <= y <= p[3]]
        assert len(b) == 1, name
        x0, y0, x1, y1 = b[0]
        assert x0 == 0.0 and x1 - x0 >= R.r("M3.a") and y1 - y0 >= 0.48 + R.r("M3.a")


def test_column_is_the_slices_stacked_in_alternating_rows(built_gds, spec):
    ly, c = I.load(built_gds / f"{spec.name}.gds", spec.name)
    rows = T.column_rows(spec.legs)
    insts = sorted(((round(i.trans.disp.y * I.DBU, 6), ly.cell(i.cell_index).name, i.trans.is_mirror())
                    for i in c.each_inst()))
    want = []
    for name, row, mir in rows:
        h = T.SLICES[name]["rows"] * T.ROW_H
        want.append((round((row * T.ROW_H + (h if mir else 0)), 6), name, mir))
    assert insts == sorted(want)
    # every row's orientation: the slice's own first-row orientation, flipped when mirrored
    for name, row, mir in rows:
        first = T.SLICES[name]["first"]
        o = first if not mir else ("FS" if first == "N" else "N")
        assert o == T.row_orient(row), (name, row)
    b = I.boxes(I.region(ly, c, "prBoundary"))
    assert b == [(0.0, 0.0, T.WIDTH, round((rows[-1][1] + 1) * T.ROW_H, 6))]
