"""The slice template (v2), fixed in numbers.  Every slice and the column tiler read these; a test checks
each slice against them.

Rows.  A column is a stack of one-row slices on the kit's placement grid: rows are 3.78 um high and
alternate N / FS as the kit's rows do (row k of a column is N, VSS rail at its bottom, for even k), so
each row lines up with a row of sg13g2_stdcell cells abutting the column's long sides.  Every row has the
kit's 0.44 um Metal1 rails centred on its edges and a substrate-tap strip (ptap) under VSS.
Two kinds of row:
  nmos  (dk_pd2, dk_end): NMOS only, no NWell, no pSD band; the devices use the whole height between
        the rails, which is what lets two 1.5 um legs share one row.  No well, so no well tap.
  cmos  (dk_head_*, dk_inv, dk_nand2): a kit row, NMOS band low, NWell/pSD band high, NWell tap
        (ntap) under VDD.
Tap policy: every slice carries its own substrate tap under its VSS rail (it costs nothing: the rail is
there anyway) and every NWell its own tap under VDD, so LU.a/LU.b hold for any N and any order.

Tracks.  Vertical nets run on Metal2 at fixed x (the same in every slice); a net crosses a row edge
only on its track.  In a slice a track stops TRACK_GAP short of the top and bottom edges; each slice
declares the nets its tracks bring to each edge (edges), and the tiler joins two neighbours' tracks
with a short Metal2 stitch where both bring the same column net (and refuses to tile two that bring
different nets to one track).  So no signal Metal2 reaches a column's outer edges.  Pitch: a 0.29 um via pad beside a 0.20 um track at M2.b.
    S0 VSS strap | T1 FOOT | P1 gate pads / CLK | T2 DYN | P2 gate pads / OUT | T3 FOOT | S1 VDD strap
DYN runs alone on T2, centred, its nearest neighbours the short gate-pad risers of P1/P2 one pitch away
and FOOT two pitches away; CLK never runs beside it through the legs (the footer sits beside the head,
so CLK only spans the rows of the footer, the head and the output stage).

Metal3.  Horizontal lines at four fixed heights per row (SLOTS, symmetric about the row's middle), so
pins of any two abutting columns either coincide or clear M3.b.  Data inputs enter at the left edge;
each B<i> (read select) runs on to the right edge (a feed-through that columns side by side share),
each A<i> stops at its gate.  CLK is a feed-through in the footer row.  OUT leaves at the left edge of
the output row.  In every head row the VBIAS / keeper-reference line (VBIAS_SLOT) is reserved: no
input line runs in a head row, so the two never meet.

Column forms (spec `halves`): 1: legs, footer, head, inverter (one dynamic node DYN); 2: two dynamic
nodes of N/2 legs each, mirrored about a skewed NAND2 (dk_nand2) that merges them.
"""
import math

from . import rules as R


def _g(x: float) -> float:
    return round(x, 6)


def _snap_up(x):
    return R.snap_up(x)


# ---- placement grid of the kit (CoreSite) ---------------------------------------------------------
SITE_W = 0.48
ROW_H = 3.78
SITES = 7
WIDTH = _g(SITES * SITE_W)               # 3.36

# ---- shared primitives' sizes (from the rules) ----------------------------------------------------
CNT = R.r("Cnt.a")                                                   # 0.16
M1_PAD = R.snap_up(max(R.r("V1.a") + 2 * R.r("V1.c1"), math.sqrt(R.r("M1.d"))))     # 0.29
M2_PAD = R.snap_up(R.r("V1.a") + 2 * R.r("M2.c1"))                  # 0.29
M2_PAD_LEN = R.snap_up(R.r("M2.d") / M2_PAD)   # a lone Metal2 pad this long meets M2.d: 0.5
POLY_HEAD = R.snap_up(CNT + 2 * R.r("Cnt.d"))                       # 0.30
SD_PITCH = _g(CNT + 2 * R.r("Cnt.f"))        # contact plus its gate clearances, without the gate: 0.38

# ---- rails, taps, wells ---------------------------------------------------------------------------
RAIL_W = 0.44                   # Metal1 rails, centred on the row edges (kit)
TAP_ACT_HALF = 0.15             # tap Activ y in [-0.15, 0.15] around a rail centre (kit)
TAP_PSD_HALF = 0.18             # pSD over the substrate tap: TAP_ACT_HALF + pSD.c1 (kit)
TAP_CONT_PITCH = SITE_W         # one Cont per site, centred on the site
NW_BOT = 1.79                   # cmos rows: NWell lower edge (kit rows lie between 1.595 and 1.79)
NW_TOP = _g(ROW_H + 0.39)       # NWell upper edge, past the VDD edge (merges with the next row)
NW_SIDE = 0.24                  # NWell overhang past the left/right edges, as the kit's cells
PSD_SIDE = 0.07                 # pSD overhang past the left/right edges, as the kit's cells
PSD_P_BOT = 1.76                # pSD band over the PMOS devices (cmos rows)
PSD_P_TOP = 3.60
# device bands (row frame, N orientation: y up from the row's VSS edge)
# lowest NMOS Activ edge under a vertical gate (the gate keeps pSD.j from the substrate tap's pSD)
N_BOT = _g(TAP_PSD_HALF + R.r("pSD.j"))          # 0.48
N_TOP = _g(NW_BOT - R.r("NW.d"))                 # 1.48: highest NMOS Activ edge of a cmos row
N_TOP_EDGE = 1.28               # highest NMOS Activ within EDGE_KEEP of a side edge (kit NWell 1.595)
EDGE_KEEP = 0.60                # kit NWell overhang (0.25) + NW.d, rounded up: NMOS this far in
P_BOT = _g(NW_BOT + R.r("NW.c"))                 # 2.10: lowest PMOS Activ edge
P_TOP = _g(PSD_P_TOP - R.r("pSD.i"))             # 3.30: highest PMOS gate edge
# a cmos row's NWell reaches NW_TOP - ROW_H = 0.39 into the row beyond its VDD edge: an nmos row's
# Activ keeps NW.d from it
NMOS_ROW_TOP = _g(ROW_H - (NW_TOP - ROW_H) - R.r("NW.d"))          # 3.08
NMOS_ROW_BOT = N_BOT

# ---- Metal2 tracks --------------------------------------------------------------------------------
TRACK_W = 0.20                  # signal track (M2.a)
STRAP_W = 0.30                  # power strap joining a column's rails (a multi-row macro joins its own)
PITCH = _g(M2_PAD / 2 + R.r("M2.b") + TRACK_W / 2)                  # 0.455
STRAP_GAP = _g(STRAP_W / 2 + R.r("M2.b") + TRACK_W / 2)             # 0.46
_T2 = _g(WIDTH / 2)
X = {
    "S0": _g(_T2 - 2 * PITCH - STRAP_GAP),     # 0.31  VSS strap
    "T1": _g(_T2 - 2 * PITCH),                 # 0.77  FOOT (left end of the legs' diffusion)
    "P1": _g(_T2 - PITCH),                     # 1.225 gate pads; CLK in the footer/head/output rows
    "T2": _T2,                                 # 1.68  DYN
    "P2": _g(_T2 + PITCH),                     # 2.135 gate pads; OUT in the head/output rows
    "T3": _g(_T2 + 2 * PITCH),                 # 2.59  FOOT (right end)
    "S1": _g(_T2 + 2 * PITCH + STRAP_GAP),     # 3.05  VDD strap
}
STRAP = {"VSS": "S0", "VDD": "S1"}

# ---- Metal3 ---------------------------------------------------------------------------------------
M3_W = R.r("M3.a")
PIN_W = 0.30                    # x extent of an edge pin from its edge
PIN_H = 0.70                    # taller than one Metal3 track pitch (0.48) + width: always on a track
# four line heights per row, symmetric about the row's middle so a row's slots map onto themselves
# under MX; pins PIN_H tall clear M3.b from each other and across the row edges
SLOTS = (0.475, 1.415, 2.365, 3.305)
VBIAS_SLOT = 1                  # head rows: the reserved VBIAS / keeper-reference line (SLOTS[1])
EDGE_CLEAR = _g(R.r("M2.b") / 2)   # Metal2/Metal3 not on a track or pin keeps this from the side edges
# signal tracks stop this short of a slice's top and bottom edges; the tiler stitches them across an
# edge inside a column where both neighbours carry the same net, so no signal Metal2 reaches a
# column's own outer edges (a column stacked on another never joins its nets to the other's)
TRACK_GAP = EDGE_CLEAR
STITCH_HALF = _g(TRACK_GAP + 0.095)

# ---- the legs of dk_pd2 ---------------------------------------------------------------------------
# One diffusion across the row:  FOOT(T1) | B0 | A0 | DYN(T2) | A1 | B1 | FOOT(T3), vertical gates.
# The A gates sit SD_PITCH/2 + L/2 from the DYN contact; the B gates SD_PITCH/2 + L/2 from the FOOT
# contacts; the A-B gap (no contact) is what is left, >= Gat.b.  Gate heads: B below the diffusion,
# A above, each jogged onto its pad column P1/P2 so its Metal2 riser clears T1, T2 and T3.
LEG_L = 0.13
LEG_HEAD_Y = {"B": _g(RAIL_W / 2 + R.r("M1.b") + M1_PAD / 2),              # 0.545
              "A": _g(ROW_H - (RAIL_W / 2 + R.r("M1.b") + M1_PAD / 2))}     # 3.235
# a head's poly clears the other gate's end cap (Gat.c) by Gat.b
_HEAD_CLEAR = _g(POLY_HEAD / 2 + R.r("Gat.b") + R.r("Gat.c"))                # 0.51
LEG_ACT_BOT = _g(LEG_HEAD_Y["B"] + _HEAD_CLEAR)                              # 1.055
LEG_ACT_TOP = _g(LEG_HEAD_Y["A"] - _HEAD_CLEAR)                              # 2.725
LEG_W_MAX = _g(LEG_ACT_TOP - LEG_ACT_BOT)                                    # 1.67
# the Metal3 slot of each leg input (row frame): B0, B1 low, A0, A1 high
LEG_SLOT = {"B0": 0, "B1": 1, "A0": 2, "A1": 3}
LEG_PAD = {"B0": "P1", "A0": "P1", "A1": "P2", "B1": "P2"}

# ---- the footer of dk_end -------------------------------------------------------------------------
# FOOT(T1) | gate(P1) | VSS(T2) | gate(P2) | FOOT(T3): two fingers, gates joined by a poly bar above
# the diffusion, contacted once at P1 onto the CLK track.
FOOT_ACT_BOT = NMOS_ROW_BOT                                                  # 0.48
FOOT_BAR_Y = _g(ROW_H - (RAIL_W / 2 + R.r("M1.b") + M1_PAD / 2))            # 3.235 (CLK contact)
FOOT_ACT_TOP = min(_g(FOOT_BAR_Y - POLY_HEAD / 2 - R.r("Gat.c")), NMOS_ROW_TOP)   # 2.905
FOOT_FINGER_MAX = _g(FOOT_ACT_TOP - FOOT_ACT_BOT)                            # 2.425
CLK_SLOT = 0                    # the CLK feed-through line of dk_end
FOOT_JUMP_SLOT = 2              # the Metal3 jumper joining the two FOOT tracks in dk_end

# ---- the head (precharge + keeper) ----------------------------------------------------------------
# VDD(T1) | pre | DYN | pre | VDD | keeper | DYN in the PMOS band; the gate heads and the DYN bar below
# it: CLK contact on P1, OUT contact on P2, DYN via on T2.
HEAD_GATE_Y = 1.31              # CLK and OUT contacts (row frame)
HEAD_DYN_Y = 1.79               # the Metal1 bar joining the DYN contacts, its via onto T2

# ---- the output stages ----------------------------------------------------------------------------
OUT_SLOT = 1                    # the OUT line of dk_inv / dk_nand2 (left edge)
INV_DYN_Y = 1.79                # dk_inv: the DYN contact (gate head) in the gap between the bands
NAND_OUT_Y = 0.55               # dk_nand2: the NMOS drain's Metal1 line onto the OUT track
NAND_DYN_Y = (1.27, 1.77)       # dk_nand2: gate heads of DYN0 (from below) and DYN1 (from above)
NAND_N_TOP = 0.96               # dk_nand2: NMOS Activ top (the DYN0 head clears its Metal1)

# ---- slices ---------------------------------------------------------------------------------------
# kind: nmos/cmos row.  nets: the slice's pins labelled on Metal2 tracks (the others are Metal3 edge pins).
# devices: the spec's devices the slice draws (columns of one library draw a slice alike).  edges: the slice's nets crossing its
# bottom and top edge (row frame) on Metal2, by track; every slice has both straps on both edges.
_ST = {"S0": "VSS", "S1": "VDD"}
SLICES = {
    "dk_pd2": {"kind": "nmos", "nets": ("DYN", "FOOTL", "FOOTR"), "devices": ("leg",),
               "edges": {"bot": {**_ST, "T1": "FOOTL", "T2": "DYN", "T3": "FOOTR"},
                         "top": {**_ST, "T1": "FOOTL", "T2": "DYN", "T3": "FOOTR"}}},
    "dk_end": {"kind": "nmos", "nets": ("DYN", "FOOT"), "devices": ("foot",),
               "edges": {"bot": {**_ST, "T1": "FOOT", "P1": "CLK", "T2": "DYN", "T3": "FOOT"},
                         "top": {**_ST, "T1": "FOOT", "P1": "CLK", "T2": "DYN", "T3": "FOOT"}}},
    "dk_head_conv": {"kind": "cmos", "nets": ("DYN", "CLK", "OUT"), "devices": ("pre", "keep"),
                     "edges": {"bot": {**_ST, "P1": "CLK", "T2": "DYN", "P2": "OUT"},
                               "top": {**_ST, "P1": "CLK", "T2": "DYN", "P2": "OUT"}}},
    "dk_inv": {"kind": "cmos", "nets": ("DYN",), "devices": ("inv_p", "inv_n"),
               "edges": {"bot": {**_ST, "T2": "DYN", "P2": "OUT"}, "top": dict(_ST)}},
    "dk_nand2": {"kind": "cmos", "nets": ("DYN0", "DYN1", "CLK"), "devices": ("nand_p", "nand_n"),
                 "edges": {"bot": {**_ST, "P1": "CLK", "T2": "DYN0", "P2": "OUT"},
                           "top": {**_ST, "P1": "CLK", "T2": "DYN1", "P2": "OUT"}}},
}
HEADS = ("dk_head_conv",)

# ---- device limits the slices hold (um) -----------------------------------------------------------
W_MAX = {
    "leg": LEG_W_MAX,                          # one finger
    "foot": _g(2 * FOOT_FINGER_MAX),           # two fingers
    "pre": _g(2 * (P_TOP - P_BOT)),            # two fingers
    "keep": _g(P_TOP - P_BOT),                 # one finger, no wider than a precharge finger
    "inv_p": _g(2 * (P_TOP - P_BOT)),          # two fingers
    "inv_n": _g(N_TOP - N_BOT),                # one finger
    "nand_p": _g(P_TOP - P_BOT),               # one finger per input
    "nand_n": _g(NAND_N_TOP - N_BOT),          # one finger (a stack of two)
}
FINGERS = {"leg": 1, "foot": 2, "pre": 2, "keep": 1, "inv_p": 2, "inv_n": 1, "nand_p": 1, "nand_n": 1}
# longest gates the geometry holds
L_MAX = {"leg": LEG_L, "foot": 0.40, "pre": 0.15, "keep": 0.50, "inv_p": 0.30, "inv_n": 0.30,
         "nand_p": 0.13, "nand_n": 0.13}


def row_orient(k: int) -> str:
    """Orientation of column row k (kit rows alternate N, FS)."""
    return "N" if k % 2 == 0 else "FS"


def column_rows(legs: int, halves: int = 1, keeper: str = "conv") -> list:
    """(slice, row, mirrored, role) from the bottom.  role names the slice's place: 'legs<h>' for a
    dk_pd2 of half h, 'foot<h>', 'head<h>', 'out'.  Legs are numbered bottom to top, two a dk_pd2 row.
    A slice is drawn N and mirrored about X in an FS row.
      halves 1: dk_pd2 x N/2, dk_end, head, dk_inv
      halves 2: dk_pd2 x N/4, dk_end, head, dk_nand2, head, dk_end, dk_pd2 x N/4 (half 0 below)"""
    head = f"dk_head_{keeper}"
    if halves == 1:
        names = [("dk_pd2", "legs0")] * (legs // 2)
        names += [("dk_end", "foot0"), (head, "head0"), ("dk_inv", "out")]
    elif halves == 2:
        q = legs // 4
        names = [("dk_pd2", "legs0")] * q
        names += [("dk_end", "foot0"), (head, "head0"), ("dk_nand2", "out"), (head, "head1"),
                  ("dk_end", "foot1")]
        names += [("dk_pd2", "legs1")] * q
    else:
        raise ValueError(f"halves must be 1 or 2, not {halves}")
    return [(n, k, row_orient(k) == "FS", role) for k, (n, role) in enumerate(names)]


def rows_of(legs: int, halves: int = 1) -> int:
    return legs // 2 + (3 if halves == 1 else 5)


def edge_nets(name: str, mirrored: bool) -> dict:
    """{'bot': {track: net}, 'top': {...}} of a slice as placed (mirrored swaps its edges)."""
    e = SLICES[name]["edges"]
    return {"bot": e["top"], "top": e["bot"]} if mirrored else {"bot": e["bot"], "top": e["top"]}


def check_numbers():
    """The template's own consistency (grid, site fit, track spacing); raises AssertionError."""
    vals = [WIDTH, ROW_H, RAIL_W, NW_BOT, NW_TOP, PSD_P_BOT, PSD_P_TOP, *X.values(), *SLOTS,
            *LEG_HEAD_Y.values(), LEG_ACT_BOT, LEG_ACT_TOP, FOOT_ACT_TOP, FOOT_BAR_Y, HEAD_GATE_Y,
            HEAD_DYN_Y, INV_DYN_Y, NAND_OUT_Y, *NAND_DYN_Y, NAND_N_TOP]
    for v in vals:
        assert R.on_grid(v), v
    assert abs(WIDTH / SITE_W - round(WIDTH / SITE_W)) < 1e-9
    xs = [X[k] for k in ("S0", "T1", "P1", "T2", "P2", "T3", "S1")]
    assert xs == sorted(xs)
    # a via pad on a pad column clears the tracks either side; straps clear the tracks and the edges
    for a, b in zip(xs[1:-2], xs[2:-1]):
        assert b - a >= M2_PAD / 2 + R.r("M2.b") + TRACK_W / 2 - 1e-9
    assert X["S0"] - STRAP_W / 2 >= EDGE_CLEAR - 1e-9
    assert WIDTH - (X["S1"] + STRAP_W / 2) >= EDGE_CLEAR - 1e-9
    # the legs' diffusion keeps EDGE_KEEP from both side edges
    assert X["T1"] - CNT / 2 - R.r("Cnt.c") >= EDGE_KEEP - 1e-9
    assert WIDTH - (X["T3"] + CNT / 2 + R.r("Cnt.c")) >= EDGE_KEEP - 1e-9
    # edge pins clear M3.b from each other within a row and across a row edge (the next row mirrored)
    for a, b in zip(SLOTS, SLOTS[1:]):
        assert b - a - PIN_H >= R.r("M3.b") - 1e-9
    assert 2 * (SLOTS[0] - PIN_H / 2) >= R.r("M3.b") - 1e-9
    assert 2 * (ROW_H - SLOTS[-1] - PIN_H / 2) >= R.r("M3.b") - 1e-9
    assert all(abs(a + b - ROW_H) < 1e-9 for a, b in zip(SLOTS, reversed(SLOTS)))
