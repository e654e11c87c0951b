"""A slice read back from its GDS and held against the template: size, rails, taps, wells, bands,
tracks and what reaches its edges, pins, the reserved VBIAS line.  Returns the list of problems (empty:
the slice keeps the template)."""
import klayout.db as db

from .. import rules as R
from .. import template as T
from . import inspect as I


def _box(x0, y0, x1, y1) -> db.Region:
    return db.Region(db.Box(round(x0 / I.DBU), round(min(y0, y1) / I.DBU), round(x1 / I.DBU),
                            round(max(y0, y1) / I.DBU)))


def _rows(rs):
    return [tuple(round(v * I.DBU, 6) for v in (b.left, b.bottom, b.right, b.top)) for b in
            (p.bbox() for p in rs.each())]


def problems(gds, name: str) -> list[str]:
    ly, c = I.load(gds, name)
    out = []
    W, X = T.WIDTH, T.X
    kind = T.SLICES[name]["kind"]
    nrows = T.SLICES[name]["rows"]
    H = round(nrows * T.ROW_H, 6)
    if I.boxes(I.region(ly, c, "prBoundary")) != [(0.0, 0.0, W, H)]:
        out.append(f"prBoundary is not 0 0 {W} {H}")
    m1, m2, m3 = (I.region(ly, c, n) for n in ("Metal1", "Metal2", "Metal3"))
    act, nw, psd = (I.region(ly, c, n) for n in ("Activ", "NWell", "pSD"))
    hr = T.RAIL_W / 2
    RH = T.ROW_H
    for k in range(nrows):
        # row k of the slice as drawn: N for even k (VSS at its bottom), FS for odd k
        yb = k * RH
        fs = k % 2 == 1

        def box(x0, ya, x1, yb_):
            f = (lambda y: yb + RH - y) if fs else (lambda y: yb + y)
            return _box(x0, f(ya), x1, f(yb_))
        for yc, rail in ((0.0, "VSS"), (RH, "VDD")):
            if not (box(0, yc - hr, W, yc + hr) - m1).is_empty():
                out.append(f"row {k}: {rail} rail is not {T.RAIL_W} um of Metal1 over the full width")
        vss_tap = box(0, -T.TAP_ACT_HALF, W, T.TAP_ACT_HALF)
        if not (vss_tap - act).is_empty() or not (vss_tap - psd).is_empty():
            out.append(f"row {k}: substrate tap under VSS is not full width under pSD")
        vdd_tap = box(0, RH - T.TAP_ACT_HALF, W, RH + T.TAP_ACT_HALF)
        if not (vdd_tap & psd).is_empty():
            out.append(f"row {k}: pSD over the VDD edge")
        inrow = box(-1, T.TAP_ACT_HALF, W + 1, RH - T.TAP_ACT_HALF)
        dev = act & inrow
        edges = box(0, 0, T.EDGE_KEEP, RH) + box(W - T.EDGE_KEEP, 0, W, RH)
        if kind == "cmos":
            if not (vdd_tap - act).is_empty():
                out.append(f"row {k}: NWell tap under VDD is not full width")
            if not (box(-T.NW_SIDE, T.NW_BOT, W + T.NW_SIDE, T.NW_TOP) - nw).is_empty():
                out.append(f"row {k}: NWell band {T.NW_BOT}..{T.NW_TOP} not covered")
            if not (box(-T.NW_SIDE, 0, W + T.NW_SIDE, T.NW_BOT - R.GRID) & nw).is_empty():
                out.append(f"row {k}: NWell below {T.NW_BOT} in the NMOS band")
            n = dev & box(0, 0, W, T.NW_BOT)
            if not (n - box(0, T.N_BOT, W, T.N_TOP)).is_empty():
                out.append(f"row {k}: NMOS Activ outside {T.N_BOT}..{T.N_TOP}")
            if not ((n & box(0, T.N_TOP_EDGE + R.GRID, W, T.NW_BOT)) & edges).is_empty():
                out.append(f"row {k}: NMOS Activ above {T.N_TOP_EDGE} within {T.EDGE_KEEP} um of a side")
        else:
            if not (nw & box(-1, -1, W + 1, RH)).is_empty():
                out.append(f"row {k}: NWell in an nmos row")
            if not (vdd_tap & act).is_empty():
                out.append(f"row {k}: Activ under VDD in an nmos row (no well to tap)")
            if not ((psd & inrow) - box(-1, -T.TAP_PSD_HALF, W + 1, T.TAP_PSD_HALF)).is_empty():
                out.append(f"row {k}: pSD outside the substrate tap in an nmos row")
            if not (dev - box(0, T.NMOS_ROW_BOT, W, T.NMOS_ROW_TOP)).is_empty():
                out.append(f"row {k}: NMOS Activ outside {T.NMOS_ROW_BOT}..{T.NMOS_ROW_TOP}")
            if not (dev & edges).is_empty():
                out.append(f"row {k}: NMOS Activ within {T.EDGE_KEEP} um of a side")
    # straps, and what Metal2 brings to the top and bottom edges
    straps = db.Region()
    for net, key in T.STRAP.items():
        s = _box(X[key] - T.STRAP_W / 2, 0, X[key] + T.STRAP_W / 2, H)
        straps += s
        if not (s - m2).is_empty():
            out.append(f"{net} Metal2 strap not at x={X[key]} over the full height")
    sig2 = m2 - straps.sized(round(R.r("M2.b") / I.DBU) - 1)
    for edge, ye in (("bot", 0.0), ("top", H)):
        near = sig2 & _box(-1, ye - T.TRACK_GAP, W + 1, ye + T.TRACK_GAP)
        if not near.is_empty():
            out.append(f"signal Metal2 within {T.TRACK_GAP} um of the {edge} edge at {_rows(near)[0]}")
        yin = T.TRACK_GAP if edge == "bot" else H - T.TRACK_GAP
        for key in T.SLICES[name]["edges"][edge]:
            if key in T.STRAP.values():
                continue
            x = X[key]
            if not (_box(x - T.TRACK_W / 2, yin - R.GRID if edge == "top" else yin,
                         x + T.TRACK_W / 2, yin + R.GRID if edge == "bot" else yin) - m2).is_empty():
                out.append(f"track {key} (x={x}) does not reach {T.TRACK_GAP} um from the {edge} edge")
    # side edges: Metal2 keeps EDGE_CLEAR; Metal3 reaches them only as slot pins
    sides = _box(-1, -1, T.EDGE_CLEAR, H + 1) + _box(W - T.EDGE_CLEAR, -1, W + 1, H + 1)
    if not (m2 & sides).is_empty():
        out.append(f"Metal2 within {T.EDGE_CLEAR} um of a side edge")
    slots = db.Region()
    slot_y = []
    for k in range(nrows):
        for ys in T.SLOTS:
            y = k * RH + (RH - ys if k % 2 else ys)
            slot_y.append(y)
            slots += _box(-1, y - T.PIN_H / 2, W + 1, y + T.PIN_H / 2)
    if not (m3 - slots).is_empty():
        out.append("Metal3 outside the slot bands")
    pins3 = I.region(ly, c, "Metal3", dt=2)
    for b in _rows(m3 & sides):
        if not any(abs((b[1] + b[3]) / 2 - ys) < 1e-6 for ys in slot_y) or \
                (_box(*b) - pins3).count():
            out.append(f"Metal3 at a side edge that is not a slot pin: {b}")
    if name in T.HEADS:
        yv = T.SLOTS[T.VBIAS_SLOT]
        keep = _box(-1, yv - T.M3_W / 2 - R.r("M3.b"), W + 1, yv + T.M3_W / 2 + R.r("M3.b"))
        if not (keep & m3).is_empty():
            out.append(f"Metal3 within M3.b of the reserved VBIAS line at y={yv}")
    # the slice's track nets: labelled on their tracks, on a pin shape
    labs = I.labels(ly, c, "Metal2")
    pins2 = I.region(ly, c, "Metal2", dt=2)
    keys = {}
    for e in T.SLICES[name]["edges"].values():
        for key, net in e.items():
            keys.setdefault(net, set()).add(X[key])
    for net in T.SLICES[name]["nets"]:
        if net not in labs:
            out.append(f"no {net} label on Metal2")
            continue
        for (lx, ly_) in labs[net]:
            x = lx if any(abs(lx - k) < 1e-6 for k in keys.get(net, ())) else None
            if x is None or not (_box(x - T.TRACK_W / 2, ly_ - 0.05, x + T.TRACK_W / 2,
                                      ly_ + 0.05) - m2).is_empty():
                out.append(f"{net}: label at x={lx} not on its {T.TRACK_W} um Metal2 track "
                           f"(x in {sorted(keys.get(net, ()))})")
            if not pins2.interacting(_box(lx - R.GRID, ly_ - R.GRID, lx + R.GRID, ly_ + R.GRID)).count():
                out.append(f"{net}: label not on a pin shape")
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
