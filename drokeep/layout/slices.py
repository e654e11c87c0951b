"""The central slices, drawn from the template and rules.py in the row frame (N orientation: y up from
the row's VSS edge).  Every slice is one kit row high and flat (no subcells); positions come from
drokeep.template (tracks, slots, bands) and clearances from rules.py (names in comments).

    dk_pd2        two AND2 legs on one diffusion sharing one DYN contact
    dk_end        the clock footer (two fingers), CLK feed-through, the join of the two FOOT tracks
    dk_head_conv  precharge PMOS (two fingers) and conventional keeper (gate on OUT)
    dk_inv        skewed output inverter DYN -> OUT (two PMOS fingers)
    dk_nand2      skewed output NAND2 (DYN0, DYN1) -> OUT of a two-half column
"""
import gdstk

from .. import rules as R
from .. import template as T
from .prims import Frame, M1_PAD, M2_PAD, POLY_HEAD, CNT, LAYER, PIN_DT, TEXT_DT, boundary, g

W = T.WIDTH
H = T.ROW_H
X = T.X
CC = R.r("Cnt.c")            # Activ enclosure of Cont
CF = R.r("Cnt.f")            # Cont on Activ to gate
GC = R.r("Gat.c")            # gate end cap
HP = M1_PAD / 2
HM2 = M2_PAD / 2
HH = POLY_HEAD / 2
HC = CNT / 2
STRIP_END = T.STRIP_END      # a Metal1 strip ends this far past its last Cont centre
HM3 = T.M3_W / 2
# lowest Cont centre of a strip that must clear the VSS rail (M1.b): drains in a cmos row's NMOS band
C_LO = g(T.RAIL_W / 2 + R.r("M1.b") + STRIP_END)                        # 0.53


def _snap(v: float) -> float:
    return round(round(v / R.GRID) * R.GRID, 6)


def _snap_down(v: float) -> float:
    import math
    return round(math.floor(v / R.GRID + 1e-6) * R.GRID, 6)


# ---------------------------------------------------------------------------------- row furniture
def row_common(f: Frame, kind: str):
    """Rails, the substrate tap under VSS, the power straps; a cmos row also its NWell, pSD band and
    NWell tap under VDD."""
    hr = T.RAIL_W / 2
    f.rect("Metal1", 0, -hr, W, hr)                    # VSS rail
    f.rect("Metal1", 0, H - hr, W, H + hr)             # VDD rail
    f.rect("Activ", 0, -T.TAP_ACT_HALF, W, T.TAP_ACT_HALF)
    f.rect("pSD", -T.PSD_SIDE, -T.TAP_PSD_HALF, W + T.PSD_SIDE, T.TAP_PSD_HALF)
    for k in range(T.SITES):
        f.square("Cont", T.TAP_CONT_PITCH * (k + 0.5), 0, CNT)
    if kind == "cmos":
        f.rect("Activ", 0, H - T.TAP_ACT_HALF, W, H + T.TAP_ACT_HALF)
        for k in range(T.SITES):
            f.square("Cont", T.TAP_CONT_PITCH * (k + 0.5), H, CNT)
        f.rect("NWell", -T.NW_SIDE, T.NW_BOT, W + T.NW_SIDE, T.NW_TOP)
        f.rect("pSD", -T.PSD_SIDE, T.PSD_P_BOT, W + T.PSD_SIDE, T.PSD_P_TOP)
    for net, yv in (("VSS", 0.0), ("VDD", H)):
        x = X[T.STRAP[net]]
        f.rect("Metal2", x - T.STRAP_W / 2, -hr, x + T.STRAP_W / 2, H + hr)
        f.via1(x, yv)
    hr = T.RAIL_W / 2
    f.pin("Metal1", "VSS", 0, -hr, W, hr, draw=False)
    f.pin("Metal1", "VDD", 0, H - hr, W, H + hr, draw=False)


def track(f: Frame, key: str, y0: float, y1: float):
    """A Metal2 signal track on column key between y0 and y1, kept TRACK_GAP from the row edges (the
    tiler stitches it to its neighbour's)."""
    x = X[key]
    f.rect("Metal2", x - T.TRACK_W / 2, max(y0, T.TRACK_GAP), x + T.TRACK_W / 2, min(y1, H - T.TRACK_GAP))


def track_pin(c: gdstk.Cell, net: str, key: str, y: float):
    """A slice pin on a Metal2 track: pin-datatype rectangle and label at height y."""
    ln, _ = LAYER["Metal2"]
    x = X[key]
    c.add(gdstk.rectangle((g(x - T.TRACK_W / 2), g(y - 0.25)), (g(x + T.TRACK_W / 2), g(y + 0.25)),
                          layer=ln, datatype=PIN_DT))
    c.add(gdstk.Label(net, (g(x), g(y)), layer=ln, texttype=TEXT_DT))


def contact_column(f: Frame, x: float, y0: float, y1: float, lo: float | None = None) -> list:
    """Conts along x = const over the Activ span y0..y1 (optionally starting no lower than `lo`, a
    span edge), and the Metal1 strip over them; returns the Cont centres."""
    cs = f.contacts_along("y", max(y0, lo) if lo is not None else y0, y1, x)
    f.rect("Metal1", x - HC, cs[0] - STRIP_END, x + HC, cs[-1] + STRIP_END)
    return cs


def via_pad(f: Frame, x: float, y: float):
    """Metal1 pad and Via1 at (x, y), landing on a Metal2 track or pad."""
    f.m1_pad(x, y)
    f.via1(x, y)


def m3_line(f: Frame, y: float, x0: float, x1: float):
    f.rect("Metal3", x0, y - HM3, x1, y + HM3)


def edge_pin(f: Frame, name: str, y: float, side: str):
    """A Metal3 pin PIN_W x PIN_H at the left or right edge, centred on slot height y."""
    x0 = 0 if side == "left" else W - T.PIN_W
    f.pin("Metal3", name, x0, y - T.PIN_H / 2, x0 + T.PIN_W, y + T.PIN_H / 2)


def gate_head(f: Frame, xg: float, l: float, xh: float, yh: float, via: bool = True):
    """A poly head (one Cont, Metal1 pad, optionally a Via1) at (xh, yh), joined to the vertical gate
    at xg by a bar as tall as the head."""
    f.rect("GatPoly", min(xg - l / 2, xh - HH), yh - HH, max(xg + l / 2, xh + HH), yh + HH)
    f.poly_contact(xh, yh, via=via)


# ---------------------------------------------------------------------------------- dk_pd2
def dk_pd2(spec) -> gdstk.Cell:
    """Two legs on one horizontal diffusion, vertical gates:
        FOOTL(T1) | B0 | A0 | DYN(T2) | A1 | B1 | FOOTR(T3)
    DYN has one contact column for both legs.  B heads below the diffusion, A heads above, each on
    the pad column P1 (leg 0) or P2 (leg 1), whose Metal2 riser reaches the input's Metal3 slot.  The
    two foot ends join in dk_end (FOOTL and FOOTR are separate nets of the slice)."""
    d = spec.dev("leg")
    w, l = d.w, d.l
    c = gdstk.Cell("dk_pd2")
    f = Frame(c)
    row_common(f, "nmos")
    y0 = _snap_down(H / 2 - w / 2)
    y1 = g(y0 + w)
    assert T.LEG_ACT_BOT - 1e-9 <= y0 and y1 <= T.LEG_ACT_TOP + 1e-9, "leg wider than the template holds"
    xf0, xd, xf1 = X["T1"], X["T2"], X["T3"]
    off = T.SD_PITCH / 2 + l / 2                 # contact centre to gate centre
    gates = {"B0": xf0 + off, "A0": xd - off, "A1": xd + off, "B1": xf1 - off}
    assert gates["A0"] - gates["B0"] - l >= R.r("Gat.b") - 1e-9
    f.rect("Activ", xf0 - HC - CC, y0, xf1 + HC + CC, y1)
    ym = _snap((y0 + y1) / 2)
    for x in (xf0, xd, xf1):
        contact_column(f, x, y0, y1)
        via_pad(f, x, ym)                        # onto the FOOT / DYN / FOOT track
    for name, xg in gates.items():
        side = name[0]
        yh = T.LEG_HEAD_Y[side]
        xp = X[T.LEG_PAD[name]]
        if side == "B":
            f.rect("GatPoly", xg - l / 2, yh, xg + l / 2, y1 + GC)
        else:
            f.rect("GatPoly", xg - l / 2, y0 - GC, xg + l / 2, yh)
        gate_head(f, xg, l, xp, yh)
        ys = T.SLOTS[T.LEG_SLOT[name]]
        lo, hi = min(yh, ys) - HM2, max(yh, ys) + HM2
        if hi - lo < T.M2_PAD_LEN:                 # two vias close together: one pad, grown to M2.d
            grow = (T.M2_PAD_LEN - (hi - lo)) / 2
            f.rect("Metal2", xp - HM2, _snap_down(lo - grow), xp + HM2, R.snap_up(hi + grow))
        else:                                      # a riser, a track's width, away from DYN's track
            f.m2_pad(xp, yh)
            f.m2_pad(xp, ys)
            f.rect("Metal2", xp - T.TRACK_W / 2, lo, xp + T.TRACK_W / 2, hi)
        f.via2(xp, ys)
        # A enters at the left edge only; B runs on to the right edge (feed-through)
        m3_line(f, ys, 0, W if side == "B" else xp + HM2)
        edge_pin(f, name, ys, "left")
        if side == "B":
            edge_pin(f, name, ys, "right")
    for key in ("T1", "T2", "T3"):
        track(f, key, 0, H)
    track_pin(c, "DYN", "T2", ym)
    track_pin(c, "FOOTL", "T1", ym)
    track_pin(c, "FOOTR", "T3", ym)
    boundary(c, W, H)
    return c


# ---------------------------------------------------------------------------------- dk_end
def dk_end(spec) -> gdstk.Cell:
    """The clock footer, FOOT to VSS on CLK, two fingers on one diffusion hanging from the row's top:
        FOOT(T1) | gate(P1) | VSS(T2) | gate(P2) | FOOT(T3)
    The gates join in a poly bar above the diffusion, contacted on T1 under the CLK feed-through line;
    T1 carries CLK on to the head above.  The FOOT strips reach down to their vias low in the row, where
    a Metal3 jumper joins the two FOOT tracks coming up from the legs below.  DYN passes on T2."""
    d = spec.dev("foot")
    fw, l = d.w / 2, d.l
    c = gdstk.Cell("dk_end")
    f = Frame(c)
    row_common(f, "nmos")
    y1 = T.FOOT_ACT_TOP
    y0 = g(y1 - fw)
    assert y0 >= T.FOOT_ACT_BOT - 1e-9, "footer finger taller than the template holds"
    xf0, xs, xf1 = X["T1"], X["T2"], X["T3"]
    f.rect("Activ", xf0 - HC - CC, y0, xf1 + HC + CC, y1)
    yv = T.FOOT_VIA_Y
    for x in (xf0, xf1):
        cs = f.contacts_along("y", y0, y1, x)
        f.rect("Metal1", x - HC, min(cs[0] - STRIP_END, yv - HP), x + HC, cs[-1] + STRIP_END)
        via_pad(f, x, yv)
        track(f, "T1" if x == xf0 else "T3", 0, yv + HM2)
    cs = f.contacts_along("y", y0, y1, xs)
    f.rect("Metal1", xs - HC, 0, xs + HC, cs[-1] + STRIP_END)        # VSS into the rail
    yb = T.FOOT_BAR_Y
    for key in ("P1", "P2"):
        x = X[key]
        assert x - l / 2 - (xf0 + HC) >= CF - 1e-9
        f.rect("GatPoly", x - l / 2, y0 - GC, x + l / 2, yb)
    f.rect("GatPoly", xf0 - HH, yb - HH, X["P2"] + l / 2, yb + HH)
    f.poly_contact(xf0, yb, via=True)
    ys = T.SLOTS[T.CLK_SLOT]
    track(f, "T1", H - T.TRACK_GAP - T.TRACK_MIN, H)           # CLK up to the head
    f.via2(xf0, ys)
    m3_line(f, ys, 0, W)
    edge_pin(f, "CLK", ys, "left")
    edge_pin(f, "CLK", ys, "right")
    yj = T.SLOTS[T.FOOT_JUMP_SLOT]
    f.via2(xf0, yj)
    f.via2(xf1, yj)
    m3_line(f, yj, xf0 - HM2, xf1 + HM2)
    track(f, "T2", 0, H)
    track_pin(c, "FOOT", "T1", 0.7)
    track_pin(c, "DYN", "T2", 0.7)
    boundary(c, W, H)
    return c


# ---------------------------------------------------------------------------------- dk_head_conv
def dk_head_conv(spec) -> gdstk.Cell:
    """Precharge PMOS (gate CLK, two fingers) and the conventional keeper (gate OUT) in the PMOS band:
        VDD(T1) | pre | DYN | pre | VDD | keeper | DYN
    The keeper's diffusion narrows to its width past the shared VDD contact.  Below the band: a Metal1
    bar joins the two DYN contacts (Via1 onto T2); the precharge gates' poly bar has its contact on T1
    (CLK, from the footer on the VDD edge), the keeper's head is on T3 (OUT, from the output stage on
    the VSS edge), both two pitches from DYN."""
    pre, kp = spec.dev("pre"), spec.dev("keep")
    pw = pre.w / 2
    c = gdstk.Cell(f"dk_head_{spec.keeper}")
    f = Frame(c)
    row_common(f, "cmos")
    y0 = T.P_BOT
    pitch = T.SD_PITCH + pre.l                   # contact to contact across one gate
    c0 = X["T1"]
    c1 = g(c0 + pitch)
    c2 = g(c1 + pitch)
    jog = g(c2 + HC + CC)                        # the diffusion narrows to the keeper's width here
    xl = g(c2 + HC + CF)                         # keeper gate's left edge: Cnt.f from the VDD contact,
    if kp.w < pw - 1e-9:                         # and Gat.d (plus a grid step) past the jog
        xl = max(xl, R.snap_up(jog + R.r("Gat.d") + R.GRID))
    xk = g(xl + kp.l / 2)
    c3 = g(xk + kp.l / 2 + CF + HC)
    f.rect("Activ", c0 - HC - CC, y0, jog, y0 + pw)
    f.rect("Activ", c2 - HC - CC, y0, c3 + HC + CC, y0 + kp.w)
    for x, top in ((c0, pw), (c2, pw)):          # VDD columns up into the rail
        cs = f.contacts_along("y", y0, y0 + top, x)
        f.rect("Metal1", x - HC, cs[0] - STRIP_END, x + HC, H)
    yb = T.HEAD_DYN_Y
    for x, top in ((c1, pw), (c3, kp.w)):        # DYN columns down onto the bar
        cs = f.contacts_along("y", y0, y0 + top, x)
        f.rect("Metal1", x - HC, yb, x + HC, cs[-1] + STRIP_END)
    f.rect("Metal1", c1 - HC, yb - HP, c3 + HC, yb + HP)
    f.via1(X["T2"], yb)
    yg = T.HEAD_GATE_Y
    gp = [g(c0 + pitch / 2), g(c1 + pitch / 2)]
    for x in gp:
        f.rect("GatPoly", x - pre.l / 2, yg, x + pre.l / 2, y0 + pw + GC)
    f.rect("GatPoly", c0 - HH, yg - HH, gp[1] + pre.l / 2, yg + HH)
    f.poly_contact(c0, yg, via=True)
    f.rect("GatPoly", xk - kp.l / 2, yg, xk + kp.l / 2, y0 + kp.w + GC)
    gate_head(f, xk, kp.l, X["T3"], yg)
    track(f, "T1", 0, H)                         # CLK from the footer (on through a NAND2)
    track(f, "T2", 0, H)                         # DYN from the footer on to the output stage
    track(f, "T3", 0, yg + HM2)                  # OUT from the output stage
    track_pin(c, "CLK", "T1", 3.0)
    track_pin(c, "DYN", "T2", 3.0)
    track_pin(c, "OUT", "T3", 0.6)
    boundary(c, W, H)
    return c


# ---------------------------------------------------------------------------------- output stages
def _out_stage_x(l: float):
    """x of the output stages' columns: OUT contact on P2, gates either side, outer contacts."""
    half = T.SD_PITCH / 2 + l / 2
    xo = X["P2"]
    g1, g2 = g(xo - half), g(xo + half)
    return xo, g1, g2, g(g1 - half), g(g2 + half)


def _out_row(f: Frame, pn, pp, low: str, high: str):
    """One row of an output stage, input DYN on T2 from its VSS edge:
        NMOS  <low>(cl) | g1 | <high>(P2)         PMOS  VDD | g1 | OUT(P2) | g2 | VDD
    low/high name the NMOS's two ends: 'VSS'/'OUT' (inverter), 'mid'/'VSS' and 'mid'/'OUT' (the two
    rows of the NAND2).  OUT reaches T3 on a stub in the NMOS band (if the NMOS drives it) or in the
    gap (the PMOS alone); 'mid' reaches P1 on a stub in the NMOS band.  Returns the stubs' (net, y)."""
    l = pp.l
    fp = pp.w / 2
    xo, g1, g2, cl, cr = _out_stage_x(l)
    ny0, ny1 = T.N_BOT, g(T.N_BOT + pn.w)
    py0, py1 = T.P_BOT, g(T.P_BOT + fp)
    f.rect("Activ", cl - HC - CC, ny0, xo + HC + CC, ny1)
    f.rect("Activ", cl - HC - CC, py0, cr + HC + CC, py1)
    for x in (cl, cr):
        cs = f.contacts_along("y", py0, py1, x)
        f.rect("Metal1", x - HC, cs[0] - STRIP_END, x + HC, H)           # VDD
    cp = f.contacts_along("y", py0, py1, xo)
    stubs = []
    for x, net in ((cl, low), (xo, high)):
        if net == "VSS":
            cs = f.contacts_along("y", ny0, ny1, x)
            f.rect("Metal1", x - HC, 0, x + HC, cs[-1] + STRIP_END)
            continue
        cs = f.contacts_along("y", max(ny0, C_LO - HC - CC), ny1, x)
        yn = T.OUT_STUB_Y
        top = cp[-1] + STRIP_END if net == "OUT" else cs[-1] + STRIP_END
        f.rect("Metal1", x - HC, min(cs[0] - STRIP_END, yn - HP), x + HC, top)
        key = "T3" if net == "OUT" else "P1"
        f.rect("Metal1", min(x, X[key]) - HP, yn - HP, max(x, X[key]) + HP, yn + HP)
        f.via1(X[key], yn)
        stubs.append((net, yn))
    if high != "OUT":                            # the PMOS drain alone: onto T3 in the gap
        yd = T.INV_DYN_Y
        f.rect("Metal1", xo - HC, yd - HP, xo + HC, cp[-1] + STRIP_END)
        f.rect("Metal1", xo - HC, yd - HP, X["T3"] + HP, yd + HP)
        f.via1(X["T3"], yd)
        stubs.append(("OUT", yd))
    yd = T.INV_DYN_Y
    f.rect("GatPoly", g1 - l / 2, ny0 - GC, g1 + l / 2, py1 + GC)
    f.rect("GatPoly", g2 - l / 2, yd, g2 + l / 2, py1 + GC)
    f.rect("GatPoly", X["T2"] - HH, yd - HH, g2 + l / 2, yd + HH)
    f.poly_contact(X["T2"], yd, via=True)
    track(f, "T2", 0, yd + HM2)
    return stubs


def dk_inv(spec) -> gdstk.Cell:
    """Skewed inverter DYN -> OUT:
        NMOS  VSS | g1 | OUT(P2)              PMOS  VDD | g1 | OUT(P2) | g2 | VDD
    g1 and g2 join in the gap between the bands, where the DYN head sits on T2 (DYN comes from the head
    on the VSS edge); OUT leaves on T3 (down to the keeper) and on a Metal3 line to the left edge."""
    c = gdstk.Cell("dk_inv")
    f = Frame(c)
    row_common(f, "cmos")
    (_, yn), = _out_row(f, spec.dev("inv_n"), spec.dev("inv_p"), "VSS", "OUT")
    track(f, "T3", 0, max(yn + HM2, T.TRACK_GAP + T.TRACK_MIN))
    ys = T.SLOTS[T.OUT_SLOT]
    f.via2(X["T3"], ys)
    m3_line(f, ys, 0, X["T3"] + HM2)
    edge_pin(f, "OUT", ys, "left")
    track_pin(c, "DYN", "T2", 1.0)
    boundary(c, W, H)
    return c


def dk_nand2(spec) -> gdstk.Cell:
    """Skewed NAND2 (DYN0, DYN1) -> OUT merging the two dynamic nodes of a two-half column: two rows
    mirrored about their shared VDD edge, each like dk_inv with one input (DYN0 in the lower row,
    DYN1 in the upper, each from its own VSS edge where its head sits).  PMOS in parallel (one per
    row); the NMOS stack VSS-[DYN0]-mid-[DYN1]-OUT has its middle node on T1 between the rows.  OUT
    runs on T3 from edge to edge (both heads' keepers) and on a Metal3 line to the left edge."""
    pn, pp = spec.dev("nand_n"), spec.dev("nand_p")
    c = gdstk.Cell("dk_nand2")
    rows = [Frame(c, 0.0, False), Frame(c, H, True)]
    for f in rows:
        row_common(f, "cmos")
    s0 = dict((n, y) for n, y in _out_row(rows[0], pn, pp, "mid", "VSS"))
    s1 = dict((n, y) for n, y in _out_row(rows[1], pn, pp, "mid", "OUT"))
    rows[0].rect("Metal2", X["P1"] - T.TRACK_W / 2, s0["mid"] - HM2, X["P1"] + T.TRACK_W / 2,
                 2 * H - s1["mid"] + HM2)
    for key in ("T1", "T3"):                     # CLK and OUT, edge to edge
        rows[0].rect("Metal2", X[key] - T.TRACK_W / 2, T.TRACK_GAP, X[key] + T.TRACK_W / 2, 2 * H - T.TRACK_GAP)
    ys = T.SLOTS[T.OUT_SLOT]
    rows[0].via2(X["T3"], ys)
    m3_line(rows[0], ys, 0, X["T3"] + HM2)
    edge_pin(rows[0], "OUT", ys, "left")
    track_pin(c, "DYN0", "T2", 1.0)
    track_pin(c, "DYN1", "T2", 2 * H - 1.0)
    track_pin(c, "OUT", "T3", H)
    track_pin(c, "CLK", "T1", H)
    boundary(c, W, 2 * H)
    return c


BUILDERS = {"dk_end": dk_end, "dk_pd2": dk_pd2, "dk_head_conv": dk_head_conv, "dk_inv": dk_inv,
            "dk_nand2": dk_nand2}
