"""At-value / one-step-past GDS pairs for every drawable row of drokeep/rules.py.

For each row a small structure is drawn exactly at the row's value into one PASS layout, and the same
structure one 0.005 um grid step past the value (below a minimum, above an 'max' row) into one FAIL
layout: two DRC runs cover every row.  Every structure is otherwise DRC-clean: Metal1 over every Cont,
metal on both sides of every via, a ptap beside every slot (LU.b: N+ Activ needs a ptap within 20 um),
an ntap in every NWell that holds P+ Activ (LU.a), and no nSD (7/0) anywhere.

Coordinates are integer nanometres on the 5 nm grid (asserted), written in um.

    python tests/cases/rule_pairs.py OUT_DIR    # writes OUT_DIR/rule_pairs_{pass,fail}.gds
"""
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from drokeep.rules import GRID, RULES, r  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "pSD": (14, 0)}
STEP = round(GRID * 1000)        # 5 nm
PAIR_KINDS = ("width", "space", "space2", "enc", "endcap", "ext", "area", "space_wide")
TOP_PASS, TOP_FAIL = "RULES_PASS", "RULES_FAIL"
PITCH = 10_000                   # slot pitch (nm): structures 10 um apart, far beyond every rule here
ORIGIN = (3_000, 3_000)          # structure origin inside its slot; the slot's ptap sits at (500, 500)

# Rules a row's FAIL structure trips besides its own, at its own location (kit behaviour, measured):
# the test asserts the row's rule fires there and tolerates only these others.  None today: every
# FAIL structure trips its own rule once and nothing else (square vias below V1.a/V2.a were flagged
# twice, by the min and the max bbox check, hence the one-sided via; a shorter Activ beside an NWell
# gave two extra NW.d corner markers, hence equal heights).
EXTRA_ON_FAIL: dict = {}


def nm(um: float) -> int:
    v = round(um * 1000)
    assert abs(v - um * 1000) < 1e-6 and v % STEP == 0, f"{um} um is not on the {GRID} um grid"
    return v


def val(name: str) -> int:
    return nm(r(name))


Box = tuple  # (layer name, x0, y0, x1, y1) in nm


def rect(layer, x0, y0, x1, y1) -> Box:
    assert layer in LAYERS, f"layer {layer} is not drawn here"  # nSD never
    assert x0 < x1 and y0 < y1, (layer, x0, y0, x1, y1)
    for c in (x0, y0, x1, y1):
        assert isinstance(c, int) and c % STEP == 0, f"{layer} coordinate {c} nm is off the 5 nm grid"
    return (layer, x0, y0, x1, y1)


# ---- clean building blocks -------------------------------------------------------------------------
CNT = val("Cnt.a")                      # 160
ENC = 100                               # generous enclosure around a cut (> Cnt.c, M1 endcap, ...)
PAD = CNT + 2 * ENC                     # 360: Activ 0.1296 um2 > Act.d, Metal1 > M1.d
VIA = val("V1.a")                       # 190
VPAD = VIA + 2 * ENC                    # 390: Metal2 0.152 um2 > M2.d


def contact(x, y, below="Activ") -> list:
    """A Cont at (x, y) with `below` and Metal1 pads ENC around it."""
    return [rect(below, x - ENC, y - ENC, x + CNT + ENC, y + CNT + ENC),
            rect("Cont", x, y, x + CNT, y + CNT),
            rect("Metal1", x - ENC, y - ENC, x + CNT + ENC, y + CNT + ENC)]


def ptap(x, y) -> list:
    """Substrate tie: Activ+Cont+Metal1 PAD square at (x, y), pSD 0.12 um around (pSD.k area)."""
    e = 120
    return contact(x + ENC, y + ENC) + [rect("pSD", x - e, y - e, x + PAD + e, y + PAD + e)]


def ntap(x, y) -> list:
    """NWell tie Activ+Cont+Metal1 PAD square at (x, y); the caller's NWell encloses it (NW.e)."""
    return contact(x + ENC, y + ENC)


def via_stack(x, y, cut, w, h) -> list:
    """A w x h via with ENC-wide Metal pads above and below (sized for the full VIA)."""
    below, above = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}[cut]
    return [rect(below, x - ENC, y - ENC, x + VIA + ENC, y + VIA + ENC),
            rect(cut, x, y, x + w, y + h),
            rect(above, x - ENC, y - ENC, x + VIA + ENC, y + VIA + ENC)]


def nmos(x, y, w=500, l=None, ext=None, endcap=None) -> list:
    """An NMOS-like gate: Activ W tall, GatPoly L wide crossing it (Act.c / Gat.c margins)."""
    l = val("Gat.a") if l is None else l
    ext = val("Act.c") if ext is None else ext
    endcap = val("Gat.c") if endcap is None else endcap
    return [rect("Activ", x, y, x + 2 * ext + l, y + w),
            rect("GatPoly", x + ext, y - endcap, x + ext + l, y + w + endcap)]


# ---- one structure per row kind --------------------------------------------------------------------
_LONG = 1000
_OTHER_W = {"Activ": 300, "GatPoly": 200, "Metal1": 200, "Metal2": 250, "Metal3": 250,
            "NWell": 1000, "pSD": 500}


def draw_width(rule, v) -> list:
    (L,) = rule.layers
    if L == "Cont":
        return [rect("Activ", 0, 0, PAD, PAD), rect("Cont", ENC, ENC, ENC + v, ENC + v),
                rect("Metal1", 0, 0, PAD, PAD)]
    if L in ("Via1", "Via2"):
        # vias are one size (min = max): the narrow side carries the value, the other stays at it, so
        # the via is flagged once (a square below the size is flagged by both the min and max bbox)
        return via_stack(ENC, ENC, L, v, VIA)
    return [rect(L, 0, 0, v, 2 * _LONG if L == "NWell" else _LONG)]


def draw_space(rule, v) -> list:
    (L,) = rule.layers
    if L == "Cont":
        w = ENC + CNT + v + CNT + ENC
        return [rect("Activ", 0, 0, w, PAD), rect("Metal1", 0, 0, w, PAD),
                rect("Cont", ENC, ENC, ENC + CNT, ENC + CNT),
                rect("Cont", ENC + CNT + v, ENC, ENC + 2 * CNT + v, ENC + CNT)]
    if L in ("Via1", "Via2"):
        below, above = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}[L]
        w = ENC + VIA + v + VIA + ENC
        return [rect(below, 0, 0, w, VPAD), rect(above, 0, 0, w, VPAD),
                rect(L, ENC, ENC, ENC + VIA, ENC + VIA),
                rect(L, ENC + VIA + v, ENC, ENC + 2 * VIA + v, ENC + VIA)]
    w = _OTHER_W[L]
    out = [rect(L, 0, 0, w, _LONG * 3 // 2 if L == "NWell" else _LONG),
           rect(L, w + v, 0, 2 * w + v, _LONG * 3 // 2 if L == "NWell" else _LONG)]
    if L == "NWell":
        # NW.b is the same-net space: tie both wells and join the ties in Metal1 (else NW.b1, 1.8 um)
        tx, ty = (w - PAD) // 2, (_LONG * 3 // 2 - PAD) // 2
        tx -= tx % STEP
        ty -= ty % STEP
        out += ntap(tx, ty) + ntap(w + v + tx, ty)
        out.append(rect("Metal1", tx, ty, w + v + tx + PAD, ty + PAD))
    return out


def draw_space_wide(rule, v) -> list:
    """A line wider than the wide-metal width beside a minimum line, parallel over 2 um."""
    (L,) = rule.layers
    wide, narrow, run = 500, _OTHER_W[L], 2 * _LONG
    return [rect(L, 0, 0, wide, run), rect(L, wide + v, 0, wide + v + narrow, run)]


def draw_space2(rule, v) -> list:
    A, B = rule.layers
    if (A, B) == ("GatPoly", "Activ"):
        return [rect("GatPoly", 0, 0, 200, _LONG), rect("Activ", 200 + v, 0, 600 + v, _LONG)]
    if (A, B) == ("Cont", "Activ"):
        # Cont on a gate's poly head v above the Activ; the poly is as wide as the head where it
        # crosses the Activ (L = 0.30), so no poly edge faces the Activ across a gap (Gat.d).
        gl = CNT + 2 * val("Cnt.d")
        ext = val("Act.c")
        cx = ext + val("Cnt.d")
        w = 500
        return [rect("Activ", 0, 0, 2 * ext + gl, w),
                rect("GatPoly", ext, -val("Gat.c"), ext + gl, w + v + CNT + val("Cnt.d")),
                rect("Cont", cx, w + v, cx + CNT, w + v + CNT),
                rect("Metal1", cx - ENC, w + v - ENC, cx + CNT + ENC, w + v + CNT + ENC)]
    if (A, B) == ("Cont", "GatPoly"):
        # Cont on the source Activ, v from the gate; the Activ edge stays where the value puts it
        g = val("Gat.a")
        ext = val("Act.c")
        right = ext + g + val("Cnt.f") + CNT + val("Cnt.c")
        cx = ext + g + v
        return [rect("Activ", 0, 0, right, 500),
                rect("GatPoly", ext, -val("Gat.c"), ext + g, 500 + val("Gat.c")),
                rect("Cont", cx, 170, cx + CNT, 170 + CNT),
                rect("Metal1", cx - ENC, 70, cx + CNT + ENC, 70 + PAD)]
    if (A, B) == ("NWell", "Activ"):
        # equal heights: NW.d checks at all angles, so a shorter Activ adds two corner markers
        return [rect("NWell", 0, 0, 1000, _LONG), rect("Activ", 1000 + v, 0, 1400 + v, _LONG)]
    if (A, B) == ("NWell", "Activ+pSD"):
        return [rect("NWell", 0, 0, 1000, 2000)] + ptap(1000 + v, 820)
    if (A, B) == ("pSD", "Activ"):
        return [rect("pSD", 0, 0, 600, _LONG), rect("Activ", 600 + v, 0, 1000 + v, _LONG)]
    if (A, B) == ("pSD", "ngate"):
        out = nmos(0, 0)
        x1 = out[0][3]
        return out + [rect("pSD", -200, 500 + v, x1 + 200, 500 + v + 500)]
    raise NotImplementedError(f"{rule.name}: no space2 drawing for {rule.layers}")


def _pdiff_in_nwell(x0, y0, x1, y1, psd_margin, nw_margin, ntap_x) -> list:
    """P+ Activ box with pSD around it (margins: left, bottom, right, top) in an NWell (margins
    likewise) that also holds an ntap at ntap_x (LU.a)."""
    pl, pb, pr, pt = psd_margin
    nl, nb, nr, nt = nw_margin
    ty = (y0 + y1) // 2 - PAD // 2
    ty -= ty % STEP
    return ([rect("Activ", x0, y0, x1, y1), rect("pSD", x0 - pl, y0 - pb, x1 + pr, y1 + pt),
             rect("NWell", x0 - nl, y0 - nb, ntap_x + PAD + nr, y1 + nt)] + ntap(ntap_x, ty))


def draw_enc(rule, v) -> list:
    O, I = rule.layers
    if (O, I) in (("Activ", "Cont"), ("GatPoly", "Cont")):
        # margin v on the left side only; the others are wide enough for Act.d / Gat.e
        w, h = v + CNT + 200, PAD
        return [rect(O, 0, 0, w, h), rect("Cont", v, ENC, v + CNT, ENC + CNT),
                rect("Metal1", v - ENC, 0, v + CNT + ENC, h)]
    if (O, I) == ("NWell", "Activ+pSD"):
        s = val("pSD.c")
        return _pdiff_in_nwell(0, 0, 400, 1000, (s, s, s, s), (v, 500, 340, 500), 1000)
    if (O, I) == ("NWell", "Activ"):
        return [rect("NWell", -v, -500, PAD + 500, PAD + 500)] + ntap(0, 0)
    if (O, I) == ("pSD", "Activ@NWell"):
        return _pdiff_in_nwell(0, 0, 400, 1000, (v, 250, 250, 250), (500, 500, 340, 500), 1000)
    if (O, I) == ("pSD", "Activ"):
        e = 120
        return contact(ENC, ENC) + [rect("pSD", -v, -e, PAD + e, PAD + e)]
    if (O, I) == ("pSD", "pgate"):
        out = nmos(0, 0)
        x1 = out[0][3]
        s = val("pSD.c")
        ty = 70
        tx = x1 + 500
        return out + [rect("pSD", -s, -v, x1 + s, 500 + v + 50),
                      rect("NWell", -500, -500, tx + PAD + 340, 1000)] + ntap(tx, ty)
    raise NotImplementedError(f"{rule.name}: no enc drawing for {rule.layers}")


# Side enclosure of a cut in its metal where the endcap is not taken (kit minimum rules M1.c, V1.c,
# M2.c, V2.c, M3.c: 0, 0.01, 0.005, 0.005, 0.005 um).
_SIDE = {("Metal1", "Cont"): 0, ("Metal1", "Via1"): 10, ("Metal2", "Via1"): 5,
         ("Metal2", "Via2"): 5, ("Metal3", "Via2"): 5}


def draw_endcap(rule, v) -> list:
    """Cut in the metal with the side minimum on two opposite sides, v on the end, a long tail on the
    other end: below v the cut has three short sides, which the endcap rule refuses."""
    O, I = rule.layers
    side = _SIDE[(O, I)]
    if I == "Cont":
        s, out = CNT, [rect("Activ", -ENC, -ENC, CNT + ENC, CNT + ENC), rect("Cont", 0, 0, CNT, CNT)]
    else:
        s = VIA
        other = {("Metal1", "Via1"): "Metal2", ("Metal2", "Via1"): "Metal1",
                 ("Metal2", "Via2"): "Metal3", ("Metal3", "Via2"): "Metal2"}[(O, I)]
        out = [rect(I, 0, 0, VIA, VIA), rect(other, -ENC, -ENC, VIA + ENC, VIA + ENC)]
    return out + [rect(O, -side, -700, s + side, s + v)]


def draw_ext(rule, v) -> list:
    O, I = rule.layers
    if (O, I) == ("Activ", "GatPoly"):
        g = val("Gat.a")
        return [rect("Activ", 0, 0, v + g + 400, 500), rect("GatPoly", v, -val("Gat.c"), v + g, 680)]
    if (O, I) == ("GatPoly", "Activ"):
        return nmos(0, 0, endcap=250)[:1] + [
            rect("GatPoly", val("Act.c"), -250, val("Act.c") + val("Gat.a"), 500 + v)]
    raise NotImplementedError(f"{rule.name}: no ext drawing for {rule.layers}")


_MIN_W = {"Activ": "Act.a", "GatPoly": "Gat.a", "Metal1": "M1.a", "Metal2": "M2.a", "Metal3": "M3.a",
          "pSD": "pSD.a"}


def area_sides(area_nm2: int, min_w: int) -> tuple:
    """(a, b) on the grid with a*b == area exactly, min_w <= a <= b, a as small as possible."""
    a = min_w + (-min_w) % STEP
    while a * a <= area_nm2:
        if area_nm2 % a == 0 and (area_nm2 // a) % STEP == 0:
            return a, area_nm2 // a
        a += STEP
    raise ValueError(f"no on-grid rectangle of {area_nm2} nm2")


def draw_area(rule, v_area, step) -> list:
    (L,) = rule.layers
    a, b = area_sides(v_area, val(_MIN_W[L]))
    return [rect(L, 0, 0, a, b - step)]


def draw(rule, fail: bool) -> list:
    """The row's structure at its value (fail=False) or one grid step past it (fail=True)."""
    if rule.kind == "area":
        area = round(rule.value * 1e6)
        assert abs(area - rule.value * 1e6) < 1e-3, rule
        return draw_area(rule, area, STEP if fail else 0)
    v = nm(rule.value) - (STEP if fail else 0)
    fn = {"width": draw_width, "space": draw_space, "space2": draw_space2, "enc": draw_enc,
          "endcap": draw_endcap, "ext": draw_ext, "space_wide": draw_space_wide}.get(rule.kind)
    if fn is None:
        raise NotImplementedError(f"{rule.name}: kind {rule.kind} has no drawing")
    return fn(rule, v)


# ---- the maxima (LU.a, LU.b): a tie exactly the value away, and one step further --------------------
def draw_max(rule, fail: bool) -> list:
    d = nm(rule.value) + (STEP if fail else 0)
    if rule.name == "LU.b":
        # N+ Activ whose near edge is d from the only ptap's Activ
        return ptap(0, 0) + [rect("Activ", PAD + d, 0, PAD + d + 400, PAD)]
    if rule.name == "LU.a":
        # NWell strip: ntap at the left, P+ Activ whose far edge is d from the ntap's Activ
        s, nwm = val("pSD.c"), 500
        x1 = PAD + d
        return ([rect("NWell", -nwm, -nwm, x1 + nwm, PAD + nwm)] + ntap(0, 0) +
                [rect("Activ", x1 - 400, 0, x1, PAD), rect("pSD", x1 - 400 - s, -s, x1 + s, PAD + s)])
    raise NotImplementedError(f"{rule.name}: no drawing for a maximum")


# ---- both layouts ----------------------------------------------------------------------------------
@dataclass
class Pairs:
    pass_gds: Path
    fail_gds: Path
    slots: dict        # rule name -> (x0, y0, x1, y1) um: where its structure and its markers are
    rows: list         # rule names drawn, in order


def paired_rows() -> list:
    return [x for x in RULES.values() if x.kind in PAIR_KINDS]


def max_rows() -> list:
    return [x for x in RULES.values() if x.kind == "max"]


def _place(cell, boxes, dx, dy) -> tuple:
    xs, ys = [], []
    for layer, x0, y0, x1, y1 in boxes:
        ln, dt = LAYERS[layer]
        X0, Y0, X1, Y1 = x0 + dx, y0 + dy, x1 + dx, y1 + dy
        for c in (X0, Y0, X1, Y1):
            assert c % STEP == 0, f"{layer} at {c} nm is off the grid"
        cell.add(gdstk.rectangle((X0 / 1000, Y0 / 1000), (X1 / 1000, Y1 / 1000), layer=ln, datatype=dt))
        xs += [X0, X1]
        ys += [Y0, Y1]
    return (min(xs), min(ys), max(xs), max(ys))


def build(out_dir) -> Pairs:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rows = paired_rows()
    cols = 8
    slots = {}
    cells = {}
    for fail, top in ((False, TOP_PASS), (True, TOP_FAIL)):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = gdstk.Cell(top)
        for i, rule in enumerate(rows):
            sx, sy = (i % cols) * PITCH, (i // cols) * PITCH
            _place(cell, ptap(500, 500), sx, sy)  # LU.b for whatever N+ Activ the slot holds
            bb = _place(cell, draw(rule, fail), sx + ORIGIN[0], sy + ORIGIN[1])
            slots[rule.name] = tuple(c / 1000 for c in bb)
        # maxima: islands 40 um below the grid, 40 um apart, with no other tie within reach
        for j, rule in enumerate(max_rows()):
            bb = _place(cell, draw_max(rule, fail), j * 40_000, -40_000 - j * 10_000)
            slots[rule.name] = tuple(c / 1000 for c in bb)
        lib.add(cell)
        path = out_dir / f"rule_pairs_{'fail' if fail else 'pass'}.gds"
        lib.write_gds(path)
        cells[fail] = path
    for p in cells.values():
        assert_on_grid(p)
    return Pairs(cells[False], cells[True], slots, [x.name for x in rows] + [x.name for x in max_rows()])


def assert_on_grid(gds: Path) -> None:
    """Every vertex of every polygon on the 5 nm grid (gdstk rounds to 1 nm without a word)."""
    lib = gdstk.read_gds(str(gds))
    for cell in lib.cells:
        for poly in cell.polygons:
            for x, y in poly.points:
                for c in (x, y):
                    n = round(c * 1000)
                    assert abs(n - c * 1000) < 1e-6 and n % STEP == 0, f"{gds}: {c} um off the grid"
        for lyr, dt in {(p.layer, p.datatype) for p in cell.polygons}:
            assert (lyr, dt) != (7, 0), f"{gds}: nSD drawn"


if __name__ == "__main__":
    p = build(sys.argv[1] if len(sys.argv) > 1 else REPO / "build/test/rules")
    print(p.pass_gds, p.fail_gds, len(p.rows), "rows")
