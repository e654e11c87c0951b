"""A slice read back from its GDS and held against the template: size, rails, taps, wells, bands,
tracks, pins.  Returns the list of problems (empty: the slice keeps the template)."""
import klayout.db as db

from .. import rules as R
from .. import template as T
from . import inspect as I


def row_frames(name):
    """(y of the row's VSS edge, mirrored) for each row of a slice as drawn."""
    first = T.SLICES[name]["first"]
    out = []
    for k in range(T.SLICES[name]["rows"]):
        o = first if k % 2 == 0 else ("FS" if first == "N" else "N")
        out.append((k * T.ROW_H + (T.ROW_H if o == "FS" else 0.0), o == "FS"))
    return out


def _box(x0, y0, x1, y1) -> db.Region:
    return db.Region(db.Box(round(x0 / I.DBU), round(min(y0, y1) / I.DBU), round(x1 / I.DBU),
                            round(max(y0, y1) / I.DBU)))


def problems(gds, name: str) -> list[str]:
    ly, c = I.load(gds, name)
    out = []
    h = round(T.SLICES[name]["rows"] * T.ROW_H, 6)
    W = T.WIDTH
    if I.boxes(I.region(ly, c, "prBoundary")) != [(0.0, 0.0, W, h)]:
        out.append(f"prBoundary is not 0 0 {W} {h}")
    m1, m2, m3 = (I.region(ly, c, n) for n in ("Metal1", "Metal2", "Metal3"))
    act, nw, psd = (I.region(ly, c, n) for n in ("Activ", "NWell", "pSD"))
    hr = T.RAIL_W / 2
    for k, (y0, mir) in enumerate(row_frames(name)):
        def box(x0, ya, x1, yb):
            return _box(x0, y0 - ya if mir else y0 + ya, x1, y0 - yb if mir else y0 + yb)
        for yc, rail in ((0.0, "VSS"), (T.ROW_H, "VDD")):
            if not (box(0, yc - hr, W, yc + hr) - m1).is_empty():
                out.append(f"row {k}: {rail} rail is not {T.RAIL_W} um of Metal1 over the full width")
            if not (box(0, yc - T.TAP_ACT_HALF, W, yc + T.TAP_ACT_HALF) - act).is_empty():
                out.append(f"row {k}: tap strip under {rail} is not full width")
        if not (box(0, -T.TAP_ACT_HALF, W, T.TAP_ACT_HALF) - psd).is_empty():
            out.append(f"row {k}: substrate tap not under pSD")
        if not (box(0, T.ROW_H - T.TAP_ACT_HALF, W, T.ROW_H + T.TAP_ACT_HALF) & psd).is_empty():
            out.append(f"row {k}: pSD over the NWell tap")
        if not (box(-T.NW_SIDE, T.NW_BOT, W + T.NW_SIDE, T.NW_TOP) - nw).is_empty():
            out.append(f"row {k}: NWell band {T.NW_BOT}..{T.NW_TOP} not covered")
        if not (box(-T.NW_SIDE, T.TAP_ACT_HALF, W + T.NW_SIDE, T.NW_BOT - R.GRID) & nw).is_empty():
            out.append(f"row {k}: NWell below {T.NW_BOT} in the NMOS band")
        dev = act & box(0, T.TAP_ACT_HALF + R.GRID, W, T.NW_BOT)
        if not (dev - box(0, T.N_BOT, W, T.N_TOP)).is_empty():
            out.append(f"row {k}: NMOS Activ outside {T.N_BOT}..{T.N_TOP}")
        high = dev & box(0, T.N_TOP_EDGE + R.GRID, W, T.NW_BOT)
        edges = box(0, 0, T.EDGE_KEEP, T.ROW_H) + box(W - T.EDGE_KEEP, 0, W, T.ROW_H)
        if not (high & edges).is_empty():
            out.append(f"row {k}: NMOS Activ above {T.N_TOP_EDGE} within {T.EDGE_KEEP} um of a side")
    for net in ("VSS", "VDD"):
        x = T.X[net]
        if not (_box(x - T.STRAP_W / 2, 0, x + T.STRAP_W / 2, h) - m2).is_empty():
            out.append(f"{net} Metal2 strap not at x={x} over the full height")
    labs = I.labels(ly, c, "Metal2")
    pins2 = I.region(ly, c, "Metal2", dt=2)
    for net in T.SLICES[name]["nets"]:
        if net not in labs:
            out.append(f"no {net} label on Metal2")
            continue
        x = T.X[net]
        for (lx, ly_) in labs[net]:
            if not (_box(x - T.TRACK_W / 2, ly_ - 0.05, x + T.TRACK_W / 2, ly_ + 0.05) - m2).is_empty():
                out.append(f"{net}: no {T.TRACK_W} um Metal2 track at x={x} where its label is")
            if not pins2.interacting(_box(lx - R.GRID, ly_ - R.GRID, lx + R.GRID, ly_ + R.GRID)).count():
                out.append(f"{net}: label not on a pin shape")
    track = _box(T.VBIAS_X - T.VBIAS_W / 2 - R.r("M3.b"), 0, T.VBIAS_X + T.VBIAS_W / 2 + R.r("M3.b"), h)
    if not (track & m3).is_empty():
        out.append(f"Metal3 within M3.b of the reserved VBIAS track at x={T.VBIAS_X}")
    if ly.find_layer(7, 0) is not None:
        out.append("nSD drawn")
    g = round(R.GRID / I.DBU)
    for li in ly.layer_indexes():
        for it in c.begin_shapes_rec(li):
            s = it.shape()
            if not s.is_text() and any(p.x % g or p.y % g for p in s.polygon.each_point_hull()):
                out.append(f"off-grid shape on {ly.get_info(li)}")
                break
    return out
