"""Every slice keeps the template: size on the kit's placement grid, rails, wells, taps, tracks, pins."""
import klayout.db as db
import pytest

from drokeep import rules as R
from drokeep import template as T
from drokeep.layout import inspect as I

SLICES = list(T.SLICES)


def row_frames(name):
    """(y of the row's VSS edge, mirrored) for each row of a slice as drawn."""
    first = T.SLICES[name]["first"]
    out = []
    for k in range(T.SLICES[name]["rows"]):
        o = first if k % 2 == 0 else ("FS" if first == "N" else "N")
        out.append((k * T.ROW_H + (T.ROW_H if o == "FS" else 0.0), o == "FS"))
    return out


def yr(y0, mir, y):
    return round(y0 - y if mir else y0 + y, 6)


def test_template_numbers_are_on_grid_and_fit_the_kit_rows():
    T.check_numbers()
    assert T.ROW_H == 3.78 and T.SITE_W == 0.48 and T.RAIL_W == 0.44
    assert abs(T.WIDTH / T.SITE_W - round(T.WIDTH / T.SITE_W)) < 1e-9


@pytest.mark.parametrize("name", SLICES)
def test_slice_size_is_whole_sites_by_whole_rows(built_gds, name):
    ly, c = I.load(built_gds / f"{name}.gds", name)
    b = I.boxes(I.region(ly, c, "prBoundary"))
    assert b == [(0.0, 0.0, T.WIDTH, round(T.SLICES[name]["rows"] * T.ROW_H, 6))]


@pytest.mark.parametrize("name", SLICES)
def test_rails_wells_and_taps_are_where_the_template_puts_them(built_gds, name):
    ly, c = I.load(built_gds / f"{name}.gds", name)
    m1 = I.region(ly, c, "Metal1")
    act = I.region(ly, c, "Activ")
    nw = I.region(ly, c, "NWell")
    psd = I.region(ly, c, "pSD")
    hr = T.RAIL_W / 2
    for y0, mir in row_frames(name):
        def box(x0, ya, x1, yb):
            a, b = sorted((yr(y0, mir, ya), yr(y0, mir, yb)))
            return db.Region(db.Box(round(x0 / I.DBU), round(a / I.DBU), round(x1 / I.DBU), round(b / I.DBU)))
        # full-width Metal1 rails of the kit's width on both row edges
        for yc in (0.0, T.ROW_H):
            assert (box(0, yc - hr, T.WIDTH, yc + hr) - m1).is_empty()
        # tap strips under both rails, full width; pSD over the substrate tap only
        for yc in (0.0, T.ROW_H):
            assert (box(0, yc - T.TAP_ACT_HALF, T.WIDTH, yc + T.TAP_ACT_HALF) - act).is_empty()
        assert (box(0, -T.TAP_ACT_HALF, T.WIDTH, T.TAP_ACT_HALF) - psd).is_empty()
        assert (box(0, T.ROW_H - T.TAP_ACT_HALF, T.WIDTH, T.ROW_H + T.TAP_ACT_HALF) & psd).is_empty()
        # the NWell band of a kit row, over the full width and past both sides
        band = box(-T.NW_SIDE, T.NW_BOT, T.WIDTH + T.NW_SIDE, T.NW_TOP)
        assert (band - nw).is_empty()
        # no NWell in the NMOS band
        assert (box(-T.NW_SIDE, T.TAP_ACT_HALF, T.WIDTH + T.NW_SIDE, T.NW_BOT - 0.005) & nw).is_empty()
        # NMOS Activ inside its band, and off the side edges by EDGE_KEEP where above N_TOP_EDGE
        nband = box(0, T.N_BOT, T.WIDTH, T.N_TOP)
        dev = act & box(0, T.TAP_ACT_HALF + 0.005, T.WIDTH, T.NW_BOT)
        assert (dev - nband).is_empty()
        high = dev & box(0, T.N_TOP_EDGE + 0.005, T.WIDTH, T.NW_BOT)
        edges = box(0, 0, T.EDGE_KEEP, T.ROW_H) + box(T.WIDTH - T.EDGE_KEEP, 0, T.WIDTH, T.ROW_H)
        assert (high & edges).is_empty()


@pytest.mark.parametrize("name", SLICES)
def test_vertical_nets_run_on_their_metal2_tracks(built_gds, name):
    ly, c = I.load(built_gds / f"{name}.gds", name)
    m2 = I.region(ly, c, "Metal2")
    h = T.SLICES[name]["rows"] * T.ROW_H
    for net in ("VSS", "VDD"):
        x = T.X[net]
        strap = db.Region(db.Box(round((x - T.STRAP_W / 2) / I.DBU), 0, round((x + T.STRAP_W / 2) / I.DBU),
                                 round(h / I.DBU)))
        assert (strap - m2).is_empty(), f"{net} strap"
    labs = I.labels(ly, c, "Metal2")
    for net in T.SLICES[name]["nets"]:
        assert net in labs, f"{net} label"
        for (x, y) in labs[net]:
            assert abs(x - T.X[net]) < T.EDGE_PIN_W, f"{net} label off its track"


@pytest.mark.parametrize("name", SLICES)
def test_the_vbias_metal3_track_is_kept_free(built_gds, name):
    ly, c = I.load(built_gds / f"{name}.gds", name)
    m3 = I.region(ly, c, "Metal3")
    h = T.SLICES[name]["rows"] * T.ROW_H
    track = db.Region(db.Box(round((T.VBIAS_X - T.VBIAS_W / 2 - R.r("M3.b")) / I.DBU), 0,
                             round((T.VBIAS_X + T.VBIAS_W / 2 + R.r("M3.b")) / I.DBU), round(h / I.DBU)))
    assert (track & m3).is_empty()


@pytest.mark.parametrize("name", SLICES)
def test_no_nsd_is_drawn_and_every_shape_is_on_the_grid(built_gds, name):
    ly, c = I.load(built_gds / f"{name}.gds", name)
    assert ly.find_layer(7, 0) is None
    g = round(R.GRID / I.DBU)
    for li in ly.layer_indexes():
        for it in c.begin_shapes_rec(li):
            s = it.shape()
            if s.is_text():
                continue
            for p in s.polygon.each_point_hull():
                assert p.x % g == 0 and p.y % g == 0, (ly.get_info(li), p)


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
    insts = sorted(((i.trans.disp.y * I.DBU, ly.cell(i.cell_index).name, i.trans.is_mirror())
                    for i in c.each_inst()))
    want = []
    for name, row, mir in rows:
        h = T.SLICES[name]["rows"] * T.ROW_H
        want.append((round((row * T.ROW_H + (h if mir else 0)), 6), name, mir))
    assert [(round(y, 6), n, m) for y, n, m in insts] == sorted(want)
    # every row's orientation: the slice's own first-row orientation, flipped when mirrored
    for name, row, mir in rows:
        first = T.SLICES[name]["first"]
        o = first if not mir else ("FS" if first == "N" else "N")
        assert o == T.row_orient(row), (name, row)
    b = I.boxes(I.region(ly, c, "prBoundary"))
    assert b == [(0.0, 0.0, T.WIDTH, round((rows[-1][1] + 1) * T.ROW_H, 6))]
