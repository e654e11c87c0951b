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
    S0 VSS strap | T1 FOOT / CLK | P1 gate pads | T2 DYN | P2 gate pads | T3 FOOT / OUT | S1 VDD strap
DYN runs alone on T2, centred; its nearest neighbours are the legs' short gate-pad risers one pitch away.
CLK and OUT, which switch against DYN, keep two pitches from it (T1, T3), and CLK never runs through
the legs: the footer sits beside the head, so CLK spans only the footer's and the head's rows.
Every slice has a fixed neighbour on each edge: the legs below the footer's VSS edge, the head on its
VDD edge, the output stage on the head's VSS edge; a two-node column is two mirrored halves about a
two-row NAND2, so its upper half meets the same edges as its lower one.

Metal3.  Horizontal lines at four fixed heights per row (SLOTS, symmetric about the row's middle), so
pins of any two abutting columns either coincide or clear M3.b.  Data inputs enter at the left edge;
each B<i> (read select) runs on to the right edge (a feed-through that columns side by side share),
each A<i> stops at its gate.  CLK is a feed-through in the footer row.  OUT leaves at the left edge of
the output row.  In every head row the VBIAS / keeper-reference line (VBIAS_SLOT) is reserved: no
input line runs in a head row, so the two never meet.

Column forms (spec `halves`): 1: legs, footer, head, inverter (one dynamic node DYN); 2: two dynamic
nodes of N/2 legs each, mirrored about a skewed two-row NAND2 (dk_nand2) that merges them (N/4 must be
even, so the footer lands on an N row in both halves).
"""
import math

from . import rules as R


def _g(x: float) -> float:
    return round(x, 6)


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
# highest NMOS Activ edge of a cmos row: NW.d from the NWell, and (a vertical gate) pSD.j from the
# PMOS band's pSD
N_TOP = min(_g(NW_BOT - R.r("NW.d")), _g(PSD_P_BOT - R.r("pSD.j")))       # 1.46
N_TOP_EDGE = 1.28               # highest NMOS Activ within EDGE_KEEP of a side edge (kit NWell 1.595)
EDGE_KEEP = 0.60                # kit NWell overhang (0.25) + NW.d, rounded up: NMOS this far in
P_BOT = _g(NW_BOT + R.r("NW.c"))                 # 2.10: lowest PMOS Activ edge
P_TOP = _g(PSD_P_TOP - R.r("pSD.i"))             # 3.30: highest PMOS gate edge
# a cmos row's NWell reaches NW_TOP - ROW_H = 0.39 into the row beyond its VDD edge: an nmos row's
# Activ keeps NW.d from it
NMOS_ROW_TOP = _g(ROW_H - (NW_TOP - ROW_H) - R.r("NW.d"))          # 3.08
NMOS_ROW_BOT = N_BOT

# ---- Metal2 tracks --------------------------------------------------------------------------------
TRACK_W = 0.20                  # signal track (M2.a); T1/T3 hold no wider Metal2 (the straps are M2.b away)
TRACK_MIN = 0.72                # a lone track segment this long meets M2.d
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
# FOOT(T1) | gate(P1) | VSS(T2) | gate(P2) | FOOT(T3): two fingers hanging from the top of the NMOS
# row, gates joined by a poly bar above the diffusion, contacted on T1 for CLK (two pitches from DYN);
# CLK enters on a Metal3 feed-through right there.  The FOOT contacts reach their tracks low in the
# row, where a Metal3 jumper joins the two tracks.
FOOT_BAR_Y = _g(ROW_H - (RAIL_W / 2 + R.r("M1.b") + M1_PAD / 2))            # 3.23 (CLK contact)
FOOT_ACT_TOP = min(_g(FOOT_BAR_Y - POLY_HEAD / 2 - R.r("Gat.c")), NMOS_ROW_TOP)   # 2.90
FOOT_ACT_BOT = NMOS_ROW_BOT                                                  # 0.48
FOOT_FINGER_MAX = _g(FOOT_ACT_TOP - FOOT_ACT_BOT)                            # 2.42
FOOT_VIA_Y = 1.2                # FOOT contacts onto T1/T3 (their strips reach down to it)
CLK_SLOT = 3                    # the CLK feed-through line of dk_end, at the bar's contact
FOOT_JUMP_SLOT = 0              # the Metal3 jumper joining the two FOOT tracks in dk_end

# ---- the head (precharge + keeper) ----------------------------------------------------------------
# VDD(T1) | pre | DYN | pre | VDD | keeper | DYN in the PMOS band; below it the DYN bar (its via on T2)
# and the gate contacts: the precharge gates' on T1 (CLK, from the footer above), the keeper's on T3
# (OUT, from the output stage below).
# A Metal1 strip over a column of Conts ends this far past the lowest Cont's centre
STRIP_END = _g(CNT / 2 + R.r("M1.c1"))                                      # 0.13
# lowest end of a PMOS contact column's strip (its lowest Cont is Cnt.c inside the Activ's edge)
_P_STRIP_BOT = _g(P_BOT + R.r("Cnt.c") + CNT / 2 - STRIP_END)               # 2.12
HEAD_DYN_Y = _g(_P_STRIP_BOT - R.r("M1.b") - M1_PAD / 2)   # 1.79: the Metal1 bar joining the DYN contacts
HEAD_GATE_Y = _g(HEAD_DYN_Y - M1_PAD - R.r("M1.b"))         # 1.31: CLK and OUT contacts under it

# ---- the output stages ----------------------------------------------------------------------------
# dk_inv: NMOS VSS | g | OUT(P2), PMOS VDD | g | OUT(P2) | g | VDD; DYN's gate contact on T2 in the gap;
# OUT onto T3 low in the row, where its Metal3 line leaves for the left edge.
# dk_nand2: two such rows mirrored about their shared VDD edge, one a dynamic node: row 0 (N) takes
# DYN0 from its VSS edge, row 1 (FS) DYN1 from its; the NMOS stack VSS-[DYN0]-mid-[DYN1]-OUT has mid
# on P1 between the rows, OUT runs on T3 and CLK on T1 from edge to edge (both heads).
INV_DYN_Y = HEAD_DYN_Y          # the DYN contact (gate head) in the gap, clear of the PMOS strips
# OUT's (and the NAND2's middle node's) Metal1 stub onto T3 (T1) in the NMOS band: a line running
# beside the wide VSS rail, so M1.e from it
OUT_STUB_Y = _g(RAIL_W / 2 + R.r("M1.e") + M1_PAD / 2)     # 0.59
OUT_SLOT = 0                    # the OUT line (left edge), at the stub

# ---- slices ---------------------------------------------------------------------------------------
# kind: nmos/cmos row.  nets: the slice's pins labelled on Metal2 tracks (the others are Metal3 edge pins).
# devices: the spec's devices the slice draws (columns of one library draw a slice alike).  edges: the slice's nets crossing its
# bottom and top edge (row frame) on Metal2, by track; every slice has both straps on both edges.
_ST = {"S0": "VSS", "S1": "VDD"}
SLICES = {
    "dk_pd2": {"kind": "nmos", "rows": 1, "nets": ("DYN", "FOOTL", "FOOTR"), "devices": ("leg",),
               "edges": {"bot": {**_ST, "T1": "FOOTL", "T2": "DYN", "T3": "FOOTR"},
                         "top": {**_ST, "T1": "FOOTL", "T2": "DYN", "T3": "FOOTR"}}},
    "dk_end": {"kind": "nmos", "rows": 1, "nets": ("DYN", "FOOT"), "devices": ("foot",),
               "edges": {"bot": {**_ST, "T1": "FOOT", "T2": "DYN", "T3": "FOOT"},    # the legs
                         "top": {**_ST, "T1": "CLK", "T2": "DYN"}}},                   # the head
    "dk_head_conv": {"kind": "cmos", "rows": 1, "nets": ("DYN", "CLK", "OUT"), "devices": ("pre", "keep"),
                     "edges": {"top": {**_ST, "T1": "CLK", "T2": "DYN"},             # the footer
                               "bot": {**_ST, "T1": "CLK", "T2": "DYN", "T3": "OUT"}}},   # the output stage
    "dk_inv": {"kind": "cmos", "rows": 1, "nets": ("DYN",), "devices": ("inv_p", "inv_n"),
               "edges": {"bot": {**_ST, "T2": "DYN", "T3": "OUT"}, "top": dict(_ST)}},
    # CLK passes through (a two-node column's two footers and heads are one CLK net)
    "dk_nand2": {"kind": "cmos", "rows": 2, "nets": ("DYN0", "DYN1", "OUT", "CLK"), "devices": ("nand_p", "nand_n"),
                 "edges": {"bot": {**_ST, "T1": "CLK", "T2": "DYN0", "T3": "OUT"},
                           "top": {**_ST, "T1": "CLK", "T2": "DYN1", "T3": "OUT"}}},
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
    "nand_p": _g(2 * (P_TOP - P_BOT)),         # two fingers per input
    "nand_n": _g(N_TOP - N_BOT),               # one finger each, a stack of two
}
FINGERS = {"leg": 1, "foot": 2, "pre": 2, "keep": 1, "inv_p": 2, "inv_n": 1, "nand_p": 2, "nand_n": 1}
# longest gates the geometry holds
L_MAX = {"leg": LEG_L, "foot": 0.40, "pre": 0.15, "keep": 0.50, "inv_p": 0.30, "inv_n": 0.30,
         "nand_p": 0.30, "nand_n": 0.30}


def row_orient(k: int) -> str:
    """Orientation of column row k (kit rows alternate N, FS)."""
    return "N" if k % 2 == 0 else "FS"


def column_rows(legs: int, halves: int = 1, keeper: str = "conv") -> list:
    """(slice, first row, mirrored, role) from the bottom.  role names the slice's place: 'legs<h>' for
    a dk_pd2 of half h, 'foot<h>', 'head<h>', 'out'.  Legs are numbered bottom to top, two a dk_pd2 row.
    A slice is drawn from an N row and mirrored about X when its first row is FS.
      halves 1: dk_pd2 x N/2, dk_end, head, dk_inv
      halves 2: dk_pd2 x N/4, dk_end, head, dk_nand2 (two rows), head, dk_end, dk_pd2 x N/4"""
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
    out, k = [], 0
    for n, role in names:
        out.append((n, k, row_orient(k) == "FS", role))
        k += SLICES[n]["rows"]
    return out


def rows_of(legs: int, halves: int = 1) -> int:
    return legs // 2 + (3 if halves == 1 else 6)


def column_area(legs: int, halves: int = 1) -> float:
    """um2: the column's width x its rows x the row height (its prBoundary)."""
    return _g(WIDTH * ROW_H * rows_of(legs, halves))


def edge_nets(name: str, mirrored: bool) -> dict:
    """{'bot': {track: net}, 'top': {...}} of a slice as placed (mirrored swaps its edges; 'bot' is
    the edge of the slice's first row as drawn, 'top' that of its last)."""
    e = SLICES[name]["edges"]
    return {"bot": e["top"], "top": e["bot"]} if mirrored else {"bot": e["bot"], "top": e["top"]}


def check_numbers():
    """The template's own consistency (grid, site fit, track spacing); raises AssertionError."""
    vals = [WIDTH, ROW_H, RAIL_W, NW_BOT, NW_TOP, PSD_P_BOT, PSD_P_TOP, *X.values(), *SLOTS,
            *LEG_HEAD_Y.values(), LEG_ACT_BOT, LEG_ACT_TOP, FOOT_ACT_TOP, FOOT_BAR_Y, FOOT_VIA_Y,
            HEAD_GATE_Y, HEAD_DYN_Y, INV_DYN_Y, OUT_STUB_Y]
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
