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
M1C1 = R.r("M1.c1")          # Metal1 end cap over Cont
HP = M1_PAD / 2
HM2 = M2_PAD / 2
HH = POLY_HEAD / 2
HC = CNT / 2
STRIP_END = HC + M1C1        # a Metal1 strip ends this far past its last Cont centre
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
        grow = max(0.0, T.M2_PAD_LEN - (hi - lo)) / 2          # a short pad grows to M2.d's area
        f.rect("Metal2", xp - HM2, _snap_down(lo - grow), xp + HM2, R.snap_up(hi + grow))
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
    """The clock footer, FOOT to VSS on CLK, two fingers on one diffusion:
        FOOT(T1) | gate(P1) | VSS(T2) | gate(P2) | FOOT(T3)
    The gates join in a poly bar above the diffusion, contacted at P1 onto the CLK track; CLK enters
    on a Metal3 feed-through.  A Metal3 jumper joins the two FOOT tracks.  DYN passes through on T2."""
    d = spec.dev("foot")
    fw, l = d.w / 2, d.l
    c = gdstk.Cell("dk_end")
    f = Frame(c)
    row_common(f, "nmos")
    y0 = T.FOOT_ACT_BOT
    y1 = g(y0 + fw)
    assert y1 <= T.FOOT_ACT_TOP + 1e-9, "footer finger taller than the template holds"
    xf0, xs, xf1 = X["T1"], X["T2"], X["T3"]
    f.rect("Activ", xf0 - HC - CC, y0, xf1 + HC + CC, y1)
    ym = _snap((y0 + y1) / 2)
    for x in (xf0, xf1):
        contact_column(f, x, y0, y1)
        via_pad(f, x, ym)
    cs = f.contacts_along("y", y0, y1, xs)
    f.rect("Metal1", xs - HC, 0, xs + HC, cs[-1] + STRIP_END)        # VSS into the rail
    yb = g(y1 + GC + HH)                         # the bar's centre: its lower edge is the gates' end cap
    for key in ("P1", "P2"):
        x = X[key]
        assert x - l / 2 - (xf0 + HC) >= CF - 1e-9
        f.rect("GatPoly", x - l / 2, y0 - GC, x + l / 2, yb)
    f.rect("GatPoly", X["P1"] - HH, yb - HH, X["P2"] + l / 2, yb + HH)
    f.poly_contact(X["P1"], yb, via=True)
    for key in ("T1", "P1", "T2", "T3"):
        track(f, key, 0, H)
    ys = T.SLOTS[T.CLK_SLOT]
    f.via2(X["P1"], ys)
    m3_line(f, ys, 0, W)
    edge_pin(f, "CLK", ys, "left")
    edge_pin(f, "CLK", ys, "right")
    yj = T.SLOTS[T.FOOT_JUMP_SLOT]
    f.via2(xf0, yj)
    f.via2(xf1, yj)
    m3_line(f, yj, xf0 - HM2, xf1 + HM2)
    track_pin(c, "FOOT", "T1", ym)
    track_pin(c, "DYN", "T2", ym)
    boundary(c, W, H)
    return c


# ---------------------------------------------------------------------------------- dk_head_conv
def dk_head_conv(spec) -> gdstk.Cell:
    """Precharge PMOS (gate CLK, two fingers) and the conventional keeper (gate OUT) in the PMOS band:
        VDD(T1) | pre | DYN | pre | VDD | keeper | DYN
    The keeper's diffusion narrows to its width past the shared VDD contact.  Below the band: a Metal1
    bar joins the two DYN contacts (Via1 onto T2), the precharge gates' poly bar has its contact on P1
    (CLK track), the keeper's head on P2 (OUT track)."""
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
    f.rect("GatPoly", min(gp[0] - pre.l / 2, X["P1"] - HH), yg - HH, max(gp[1] + pre.l / 2, X["P1"] + HH),
           yg + HH)
    f.poly_contact(X["P1"], yg, via=True)
    f.rect("GatPoly", xk - kp.l / 2, yg, xk + kp.l / 2, y0 + kp.w + GC)
    gate_head(f, xk, kp.l, X["P2"], yg)
    for key in ("P1", "T2", "P2"):
        track(f, key, 0, H)
    track_pin(c, "CLK", "P1", 3.0)
    track_pin(c, "DYN", "T2", 3.0)
    track_pin(c, "OUT", "P2", 3.0)
    boundary(c, W, H)
    return c


# ---------------------------------------------------------------------------------- dk_inv
def _out_stage_x(l: float):
    """x of the output stages' columns: OUT contact on P2, gates either side, outer contacts."""
    half = T.SD_PITCH / 2 + l / 2
    xo = X["P2"]
    g1, g2 = g(xo - half), g(xo + half)
    return xo, g1, g2, g(g1 - half), g(g2 + half)


def dk_inv(spec) -> gdstk.Cell:
    """Skewed inverter DYN -> OUT:
        NMOS  VSS | g1 | OUT(P2)              PMOS  VDD | g1 | OUT(P2) | g2 | VDD
    g1 and g2 join in the gap between the bands, where the DYN head sits on T2; OUT leaves on P2
    (down to the keeper) and on a Metal3 line to the left edge."""
    pn, pp = spec.dev("inv_n"), spec.dev("inv_p")
    l = pp.l
    fp = pp.w / 2
    c = gdstk.Cell("dk_inv")
    f = Frame(c)
    row_common(f, "cmos")
    xo, g1, g2, cl, cr = _out_stage_x(l)
    ny0, ny1 = T.N_BOT, g(T.N_BOT + pn.w)
    py0, py1 = T.P_BOT, g(T.P_BOT + fp)
    f.rect("Activ", cl - HC - CC, ny0, xo + HC + CC, ny1)
    f.rect("Activ", cl - HC - CC, py0, cr + HC + CC, py1)
    cs = f.contacts_along("y", ny0, ny1, cl)
    f.rect("Metal1", cl - HC, 0, cl + HC, cs[-1] + STRIP_END)            # VSS
    for x in (cl, cr):
        cs = f.contacts_along("y", py0, py1, x)
        f.rect("Metal1", x - HC, cs[0] - STRIP_END, x + HC, H)           # VDD
    cn = f.contacts_along("y", max(ny0, C_LO - HC - CC), ny1, xo)
    cp = f.contacts_along("y", py0, py1, xo)
    f.rect("Metal1", xo - HC, cn[0] - STRIP_END, xo + HC, cp[-1] + STRIP_END)   # OUT
    yo = _snap((py0 + py1) / 2)
    via_pad(f, xo, yo)
    yd = T.INV_DYN_Y
    f.rect("GatPoly", g1 - l / 2, ny0 - GC, g1 + l / 2, py1 + GC)
    f.rect("GatPoly", g2 - l / 2, yd, g2 + l / 2, py1 + GC)
    f.rect("GatPoly", X["T2"] - HH, yd - HH, g2 + l / 2, yd + HH)
    f.poly_contact(X["T2"], yd, via=True)
    track(f, "T2", 0, yd + HM2)
    track(f, "P2", 0, yo + HM2)
    ys = T.SLOTS[T.OUT_SLOT]
    f.via2(xo, ys)
    m3_line(f, ys, 0, xo + HM2)
    edge_pin(f, "OUT", ys, "left")
    track_pin(c, "DYN", "T2", 0.6)
    boundary(c, W, H)
    return c


# ---------------------------------------------------------------------------------- dk_nand2
def dk_nand2(spec) -> gdstk.Cell:
    """Skewed NAND2 (DYN0, DYN1) -> OUT merging the two dynamic nodes of a two-half column:
        NMOS  VSS | g1 | g2 | OUT                 PMOS  VDD | g1 | OUT(P2) | g2 | VDD
    g1 = DYN0 arrives on T2 from the bottom edge, g2 = DYN1 on T2 from the top edge; their heads sit
    one above the other in the gap.  OUT runs on P2 edge to edge (both heads' keepers) and on a Metal3
    line to the left edge; CLK passes through on P1."""
    pn, pp = spec.dev("nand_n"), spec.dev("nand_p")
    l = pp.l
    c = gdstk.Cell("dk_nand2")
    f = Frame(c)
    row_common(f, "cmos")
    xo, g1, g2, cl, cr = _out_stage_x(l)
    ny0, ny1 = T.N_BOT, g(T.N_BOT + pn.w)
    py0, py1 = T.P_BOT, g(T.P_BOT + pp.w)
    assert ny1 <= T.NAND_N_TOP + 1e-9
    f.rect("Activ", cl - HC - CC, ny0, cr + HC + CC, ny1)
    f.rect("Activ", cl - HC - CC, py0, cr + HC + CC, py1)
    cs = f.contacts_along("y", ny0, ny1, cl)
    f.rect("Metal1", cl - HC, 0, cl + HC, cs[-1] + STRIP_END)            # VSS
    for x in (cl, cr):
        cs = f.contacts_along("y", py0, py1, x)
        f.rect("Metal1", x - HC, cs[0] - STRIP_END, x + HC, H)           # VDD
    # NMOS drain (OUT) at cr: its strip down to a bar that carries it onto the OUT track
    yn = T.NAND_OUT_Y
    cn = f.contacts_along("y", max(ny0, C_LO - HC - CC), ny1, cr)
    f.rect("Metal1", cr - HC, min(yn, cn[0] - STRIP_END), cr + HC, cn[-1] + STRIP_END)
    f.rect("Metal1", xo - HP, yn - HP, cr + HC, yn + HP)
    f.via1(xo, yn)
    # PMOS drain (OUT) at P2
    cp = f.contacts_along("y", py0, py1, xo)
    f.rect("Metal1", xo - HC, cp[0] - STRIP_END, xo + HC, cp[-1] + STRIP_END)
    yo = _snap((py0 + py1) / 2)
    via_pad(f, xo, yo)
    # gates: g1 (DYN0) head on T2 low, g2 (DYN1) head on g2 high, its Metal1 back to T2
    y_0, y_1 = T.NAND_DYN_Y
    for x in (g1, g2):
        f.rect("GatPoly", x - l / 2, ny0 - GC, x + l / 2, py1 + GC)
    gate_head(f, g1, l, X["T2"], y_0)
    gate_head(f, g2, l, g2, y_1, via=False)
    f.rect("Metal1", X["T2"] - HP, y_1 - HP, g2 + HP, y_1 + HP)
    f.via1(X["T2"], y_1)
    track(f, "T2", 0, y_0 + HM2)                 # DYN0 from below
    track(f, "T2", y_1 - HM2, H)                 # DYN1 from above
    track(f, "P1", 0, H)                         # CLK passes through
    track(f, "P2", 0, H)                         # OUT to both heads
    ys = T.SLOTS[T.OUT_SLOT]
    f.via2(xo, ys)
    m3_line(f, ys, 0, xo + HM2)
    edge_pin(f, "OUT", ys, "left")
    track_pin(c, "DYN0", "T2", 0.6)
    track_pin(c, "DYN1", "T2", 3.0)
    track_pin(c, "CLK", "P1", 3.0)
    boundary(c, W, H)
    return c


BUILDERS = {"dk_end": dk_end, "dk_pd2": dk_pd2, "dk_head_conv": dk_head_conv, "dk_inv": dk_inv,
            "dk_nand2": dk_nand2}
