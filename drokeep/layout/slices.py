"""The four central slices, drawn from the template and rules.py in the row frame (N orientation).

Coordinates below are derived from rule values (names in comments); fixed x positions are the
template's tracks.  Every slice is flat (no subcells) so extraction sees one level.
"""
import gdstk

from .. import rules as R
from .. import template as T
from .prims import Frame, M1_PAD, M2_PAD, POLY_HEAD, CNT, boundary

W = T.WIDTH
H = T.ROW_H
CF = R.r("Cnt.f")            # Cont on Activ to gate
CC = R.r("Cnt.c")            # Activ enclosure of Cont
GC = R.r("Gat.c")            # gate end cap
GB = R.r("Gat.b")            # gate to gate
M1C1 = R.r("M1.c1")
SD = CC + CNT + CF           # source/drain length holding one Cont row: 0.34
HALF_PAD = M1_PAD / 2
HALF_M2 = M2_PAD / 2
# a poly head beside a horizontal gate sits this far from the Activ edge: the neighbouring gate's end
# cap (Gat.c) plus Gat.b clear it, and its Metal1 pad clears the diffusion lines by M1.b
HEAD_OFF = round(GC + GB + POLY_HEAD / 2, 6)          # 0.51
# gate-to-gate space of the two series leg devices (no contact between them)
LEG_GAP = GB
M1_LINE_HALF = CNT / 2         # Metal1 line over a Cont row (M1.c = 0 at the sides)
M3_HALF = R.r("M3.a") / 2      # Metal3 input line; Via2 inside by M3.c


def row_common(f: Frame, pmos_band: bool):
    """Rails, tap strips, wells and power straps of one row."""
    hr = T.RAIL_W / 2
    f.rect("Metal1", 0, -hr, W, hr)                    # VSS rail
    f.rect("Metal1", 0, H - hr, W, H + hr)             # VDD rail
    # substrate tap under VSS: Activ + pSD, one Cont per site
    f.rect("Activ", 0, -T.TAP_ACT_HALF, W, T.TAP_ACT_HALF)
    f.rect("pSD", -T.PSD_SIDE, -T.TAP_PSD_HALF, W + T.PSD_SIDE, T.TAP_PSD_HALF)
    # NWell tap under VDD: Activ without pSD inside NWell
    f.rect("Activ", 0, H - T.TAP_ACT_HALF, W, H + T.TAP_ACT_HALF)
    for k in range(T.SITES):
        x = T.SITE_W * (k + 0.5)
        f.square("Cont", x, 0, CNT)
        f.square("Cont", x, H, CNT)
    f.rect("NWell", -T.NW_SIDE, T.NW_BOT, W + T.NW_SIDE, T.NW_TOP)
    if pmos_band:
        f.rect("pSD", -T.PSD_SIDE, T.PSD_P_BOT, W + T.PSD_SIDE, T.PSD_P_TOP)
    # Metal2 straps joining the rails of a column, with a Via1 on their own rail
    for net, yv in (("VSS", 0.0), ("VDD", H)):
        x = T.X[net]
        f.rect("Metal2", x - T.STRAP_W / 2, -hr, x + T.STRAP_W / 2, H + hr)
        f.via1(x, yv)


def power_pins(f: Frame):
    hr = T.RAIL_W / 2
    f.pin("Metal1", "VSS", 0, -hr, W, hr, draw=False)      # the rails are drawn by row_common
    f.pin("Metal1", "VDD", 0, H - hr, W, H + hr, draw=False)


def track(f: Frame, net: str, y0: float, y1: float):
    x = T.X[net]
    f.rect("Metal2", x - T.TRACK_W / 2, y0, x + T.TRACK_W / 2, y1)


def via_to_track(f: Frame, net: str, y: float):
    """Metal1 pad + Via1 landing on a Metal2 track."""
    x = T.X[net]
    f.m1_pad(x, y)
    f.via1(x, y)


def hline_m1(f: Frame, x0: float, x1: float, y: float):
    f.rect("Metal1", x0, y - M1_LINE_HALF, x1, y + M1_LINE_HALF)



# ----------------------------------------------------------------------------------------------
def leg(f: Frame, w: float, l: float, a: str, b: str):
    """One AND2 pulldown leg in the NMOS band: a vertical Activ strip, two horizontal gates.

    Bottom to top: FOOT Cont row, gate b, gate a, DYN Cont row.  Gate b's head sits left of the Activ,
    gate a's right; FOOT leaves to the right on Metal1, DYN to the left.  The heads go up to Metal3
    input lines that end in pins at the left edge."""
    xa = T.GATE_X + HEAD_OFF                       # gate b's head sits on GATE_X
    xb = xa + w
    y0 = T.N_BOT
    yfc = y0 + CC + CNT / 2                       # FOOT Cont row centre
    gb0 = y0 + SD                                 # gate b
    ga0 = gb0 + l + LEG_GAP                       # gate a
    ydc = ga0 + l + CF + CNT / 2                  # DYN Cont row centre
    ytop = ydc + CNT / 2 + CC
    assert ytop <= T.N_TOP + 1e-9, "leg does not fit the NMOS band"
    f.rect("Activ", xa, y0, xb, ytop)
    cf = f.contacts_along("x", xa, xb, yfc)
    cd = f.contacts_along("x", xa, xb, ydc)
    # gates and heads
    xhb, xha = xa - HEAD_OFF, xb + HEAD_OFF
    yb, ya = gb0 + l / 2, ga0 + l / 2
    f.rect("GatPoly", xhb, gb0, xb + GC, gb0 + l)
    f.rect("GatPoly", xa - GC, ga0, xha, ga0 + l)
    f.poly_contact(xhb, yb, via=True)
    f.poly_contact(xha, ya, via=True)
    # FOOT: Metal1 over the Cont row, right to the FOOT track
    xf = T.X["FOOT"]
    yfv = max(yfc, T.RAIL_W / 2 + R.r("M1.b") + HALF_PAD)      # via pad clears the VSS rail
    # over the Cont row (shorter than M1.e_cr), then a line kept M1.e from the wide rail
    hline_m1(f, cf[0] - CNT / 2 - M1C1, cf[-1] + CNT / 2 + M1C1, yfc)
    ylo = T.RAIL_W / 2 + R.r("M1.e")
    f.rect("Metal1", cf[-1] - CNT / 2, ylo, xf, ylo + CNT)
    f.rect("Metal1", xf - HALF_PAD, yfv - HALF_PAD, xf + HALF_PAD, yfv + HALF_PAD)
    f.via1(xf, yfv)
    # DYN: Metal1 over the Cont row, left to the DYN track
    xd = T.X["DYN"]
    hline_m1(f, xd, cd[-1] + CNT / 2 + M1C1, ydc)
    via_to_track(f, "DYN", ydc)
    # inputs: Metal2 riser from each head to its Metal3 line, the line to a pin at the left edge
    for name, xh, yh in ((b, xhb, yb), (a, xha, ya)):
        ym = T.PIN_Y[name[0]]
        assert abs(xh - T.X["VSS"]) >= HALF_M2 + R.r("M2.b") + T.STRAP_W / 2 - 1e-9, "riser meets the VSS strap"
        f.rect("Metal2", xh - HALF_M2, yh - HALF_M2, xh + HALF_M2, ym + HALF_M2)
        f.via2(xh, ym)
        f.rect("Metal3", 0, ym - M3_HALF, xh + HALF_M2, ym + M3_HALF)
        f.pin("Metal3", name, 0, ym - T.PIN_H / 2, T.PIN_W, ym + T.PIN_H / 2)


def dk_pd2(spec) -> gdstk.Cell:
    d = spec.dev("leg")
    c = gdstk.Cell("dk_pd2")
    rows = [Frame(c, 0.0, True), Frame(c, H, False)]          # FS then N
    for i, f in enumerate(rows):
        row_common(f, pmos_band=False)
        power_pins(f)
        leg(f, d.w, d.l, f"A{i}", f"B{i}")
    hh = 2 * H
    n = Frame(c, 0.0, False)
    for net in ("DYN", "FOOT", "CLK"):
        # full-height tracks, labelled once
        x = T.X[net]
        n.rect("Metal2", x - T.TRACK_W / 2, 0, x + T.TRACK_W / 2, hh)
    _labels(c, {"DYN": H, "FOOT": H, "CLK": H})
    boundary(c, W, hh)
    return c


def _labels(c: gdstk.Cell, at: dict):
    """Pin datatype rectangles and labels on full-height Metal2 tracks at height y."""
    from .prims import LAYER, PIN_DT, TEXT_DT, g
    ln, _ = LAYER["Metal2"]
    for net, y in at.items():
        x = T.X[net]
        c.add(gdstk.rectangle((g(x - T.TRACK_W / 2), g(y - 0.5)), (g(x + T.TRACK_W / 2), g(y + 0.5)),
                              layer=ln, datatype=PIN_DT))
        c.add(gdstk.Label(net, (g(x), g(y)), layer=ln, texttype=TEXT_DT))


# ----------------------------------------------------------------------------------------------
def dk_end(spec) -> gdstk.Cell:
    """Clock footer FOOT -> VSS on CLK (vertical Activ, horizontal gate), CLK pin at the bottom edge."""
    d = spec.dev("foot")
    c = gdstk.Cell("dk_end")
    f = Frame(c, 0.0, False)
    row_common(f, pmos_band=False)
    power_pins(f)
    xf, xc = T.X["FOOT"], T.X["CLK"]
    x1 = round(xf - M1_PAD, 6)                    # the FOOT Cont row ends left of the FOOT via pad
    x0 = round(x1 - d.w, 6)
    assert x0 >= T.EDGE_KEEP - 1e-9
    y0 = T.N_BOT
    ysc = y0 + CC + CNT / 2
    g0 = y0 + SD
    yfc = g0 + d.l + CF + CNT / 2
    ytop = yfc + CNT / 2 + CC
    f.rect("Activ", x0, y0, x1, ytop)
    cs = f.contacts_along("x", x0, x1, ysc)
    cf = f.contacts_along("x", x0, x1, yfc)
    # VSS: Metal1 from the Cont row down into the rail
    f.rect("Metal1", cs[0] - CNT / 2 - M1C1, 0, cs[-1] + CNT / 2 + M1C1, ysc + CNT / 2)
    # gate, head under the CLK track
    f.rect("GatPoly", x0 - GC, g0, xc, g0 + d.l)
    f.poly_contact(xc, g0 + d.l / 2, via=True)
    # FOOT: Metal1 right to the FOOT track
    hline_m1(f, cf[0] - CNT / 2 - M1C1, xf, yfc)
    via_to_track(f, "FOOT", yfc)
    track(f, "FOOT", yfc - HALF_M2, H)
    track(f, "CLK", 0, H)
    f.pin("Metal2", "CLK", xc - T.TRACK_W / 2, 0, xc - T.TRACK_W / 2 + T.EDGE_PIN_W, T.EDGE_PIN_H)
    _labels(c, {"FOOT": 2.5})
    boundary(c, W, H)
    return c


# ----------------------------------------------------------------------------------------------
def dk_head_conv(spec) -> gdstk.Cell:
    """Precharge PMOS (gate CLK) and keeper PMOS (gate OUT) sharing the DYN diffusion, vertical gates in
    the PMOS band; heads below the band on Metal1 lines to the CLK and OUT tracks.  Drawn N, placed FS:
    DYN and CLK arrive from the top (the legs), OUT from the bottom (the inverter)."""
    pre, kp = spec.dev("pre"), spec.dev("keep")
    c = gdstk.Cell("dk_head_conv")
    f = Frame(c, 0.0, False)
    row_common(f, pmos_band=True)
    power_pins(f)
    y0 = T.P_BOT
    xg1 = T.GATE_X                                 # precharge gate centre
    xv1 = xg1 - pre.l / 2 - CF - CNT / 2           # VDD Cont column
    xdy = xg1 + pre.l / 2 + CF + CNT / 2           # DYN Cont column
    jog = xdy + CNT / 2 + CC                       # the Activ narrows to the keeper width here
    # keeper gate: clears the wide Activ by Gat.d (plus a grid step) and the DYN Cont by Cnt.f
    xl2 = R.snap_up(max(jog + R.r("Gat.d") + 0.01, xdy + CNT / 2 + CF))
    xg2 = xl2 + kp.l / 2
    xv2 = xg2 + kp.l / 2 + CF + CNT / 2
    f.rect("Activ", xv1 - CNT / 2 - CC, y0, jog, y0 + pre.w)
    f.rect("Activ", xdy - CNT / 2 - CC, y0, xv2 + CNT / 2 + CC, y0 + kp.w)
    cv1 = f.contacts_along("y", y0, y0 + pre.w, xv1)
    cdy = f.contacts_along("y", y0, y0 + pre.w, xdy)
    cv2 = f.contacts_along("y", y0, y0 + kp.w, xv2)
    # VDD columns up into the rail
    for x, cs in ((xv1, cv1), (xv2, cv2)):
        f.rect("Metal1", x - CNT / 2, cs[0] - CNT / 2 - M1C1, x + CNT / 2, H)
    # DYN column, Via1 to a Metal2 jog onto the DYN track
    f.rect("Metal1", xdy - CNT / 2, cdy[0] - CNT / 2 - M1C1, xdy + CNT / 2, cdy[-1] + CNT / 2 + M1C1)
    yj = (cdy[0] + cdy[-1]) / 2
    yj = round(round(yj / R.GRID) * R.GRID, 6)
    f.m1_pad(xdy, yj)
    f.via1(xdy, yj)
    assert xdy + HALF_M2 + R.r("M2.b") <= T.X["VSS"] - T.STRAP_W / 2 + 1e-9, "DYN jog meets the VSS strap"
    f.rect("Metal2", T.X["DYN"] - T.TRACK_W / 2, yj - HALF_M2, xdy + HALF_M2, yj + HALF_M2)
    # gates and heads: CLK head high, keeper (OUT) head low, so their Metal1 lines pass each other
    m1_floor = min(cs[0] for cs in (cv1, cdy, cv2)) - CNT / 2 - M1C1     # lowest Metal1 column edge
    yh1 = round(m1_floor - R.r("M1.b") - HALF_PAD, 6)
    yh2 = round(yh1 - HALF_PAD - R.r("M1.b") - M1_LINE_HALF, 6)
    f.rect("GatPoly", xg1 - pre.l / 2, yh1, xg1 + pre.l / 2, y0 + pre.w + GC)
    f.rect("GatPoly", xg2 - kp.l / 2, yh2, xg2 + kp.l / 2, y0 + kp.w + GC)
    f.poly_contact(xg1, yh1, via=False)
    f.poly_contact(xg2, yh2, via=False)
    hline_m1(f, xg1, T.X["CLK"], yh1)
    via_to_track(f, "CLK", yh1)
    hline_m1(f, xg2, T.X["OUT"], yh2)
    via_to_track(f, "OUT", yh2)
    track(f, "DYN", 0, H)
    track(f, "CLK", yh1 - HALF_M2, H)
    track(f, "OUT", 0, yh2 + HALF_M2)
    _labels(c, {"DYN": 1.0, "CLK": 3.0, "OUT": 0.6})
    boundary(c, W, H)
    return c


# ----------------------------------------------------------------------------------------------
def dk_inv(spec) -> gdstk.Cell:
    """Skewed inverter DYN -> OUT: one vertical gate through the NMOS and PMOS bands, its head in the
    gap between them (offset left of the drain column), OUT to the OUT track and a pin at the top edge."""
    pn, pp = spec.dev("inv_n"), spec.dev("inv_p")
    c = gdstk.Cell("dk_inv")
    f = Frame(c, 0.0, False)
    row_common(f, pmos_band=True)
    power_pins(f)
    xg = T.GATE_X
    ny1 = T.N_TOP_EDGE
    ny0 = ny1 - pn.w
    py0 = T.P_BOT
    py1 = py0 + pp.w
    for (l, ya, yb) in ((pn.l, ny0, ny1), (pp.l, py0, py1)):
        xs = xg - l / 2 - CF - CNT / 2
        xd = xg + l / 2 + CF + CNT / 2
        f.rect("Activ", xs - CNT / 2 - CC, ya, xd + CNT / 2 + CC, yb)
    xsn = xg - pn.l / 2 - CF - CNT / 2
    xdn = xg + pn.l / 2 + CF + CNT / 2
    xsp = xg - pp.l / 2 - CF - CNT / 2
    xdp = xg + pp.l / 2 + CF + CNT / 2
    csn = f.contacts_along("y", ny0, ny1, xsn)
    cdn = f.contacts_along("y", ny0, ny1, xdn)
    csp = f.contacts_along("y", py0, py1, xsp)
    cdp = f.contacts_along("y", py0, py1, xdp)
    ymid = round(round(((ny1 + py0) / 2) / R.GRID) * R.GRID, 6)
    f.rect("GatPoly", xg - pn.l / 2, ny0 - GC, xg + pn.l / 2, ymid)
    f.rect("GatPoly", xg - pp.l / 2, ymid, xg + pp.l / 2, py1 + GC)
    # head left of the gate so its Metal1 pad clears the drain column by M1.b
    xh = round(xdn - CNT / 2 - R.r("M1.b") - HALF_PAD, 6)
    f.rect("GatPoly", xh, ymid - POLY_HEAD / 2, xg, ymid + POLY_HEAD / 2)
    f.poly_contact(xh, ymid, via=False)
    # sources into the rails
    f.rect("Metal1", xsn - CNT / 2, 0, xsn + CNT / 2, csn[-1] + CNT / 2 + M1C1)
    f.rect("Metal1", xsp - CNT / 2, csp[0] - CNT / 2 - M1C1, xsp + CNT / 2, H)
    # drain column joins both drains, then right to the OUT track
    xdc = max(xdn, xdp)
    assert abs(xdn - xdp) < 1e-9, "inverter drains must share a column (equal L)"
    f.rect("Metal1", xdc - CNT / 2, cdn[0] - CNT / 2 - M1C1, xdc + CNT / 2, cdp[-1] + CNT / 2 + M1C1)
    hline_m1(f, xdc, T.X["OUT"], ymid)
    via_to_track(f, "OUT", ymid)
    # DYN from the head left to the DYN track
    f.rect("Metal1", T.X["DYN"], ymid - HALF_PAD, xh, ymid + HALF_PAD)   # no notch between the pads
    via_to_track(f, "DYN", ymid)
    track(f, "DYN", 0, ymid + HALF_M2)
    track(f, "OUT", 0, H)
    xo = T.X["OUT"]
    f.pin("Metal2", "OUT", xo + T.TRACK_W / 2 - T.EDGE_PIN_W, H - T.EDGE_PIN_H, xo + T.TRACK_W / 2, H)
    _labels(c, {"DYN": 0.8})
    boundary(c, W, H)
    return c


BUILDERS = {"dk_end": dk_end, "dk_pd2": dk_pd2, "dk_head_conv": dk_head_conv, "dk_inv": dk_inv}
