"""The slice template, fixed in numbers.  Every slice and the column tiler read these; a test checks
each slice against them.

The column is a stack of slices one kit row (3.78 um) high per leg, so that each leg lines up with a row
of sg13g2_stdcell latches abutting the column's long (left/right) sides.  Rows alternate as the kit's
placement rows do: row k of the column is N (VSS rail at its bottom) for even k and FS (VDD at its
bottom) for odd k.  Each row carries the kit's 0.44 um Metal1 rails centred on its edges, a substrate-tap
strip under VSS and an NWell-tap strip under VDD (tap policy: every slice is self-tapped, so any stack
meets LU.a/LU.b and no tapless slice exists), and the NWell/pSD bands of a kit row.

Row frame (an N row, y up from its VSS edge); an FS row is the mirror image.
Vertical nets run on Metal2 tracks at fixed x; data inputs come in on Metal3 from the left edge; the
Metal3 track at VBIAS_X is reserved for VBIAS and the keeper reference and is never a shared rail.
"""
from . import rules as R


def _g(x: float) -> float:
    return round(x, 6)


# placement grid of the kit (CoreSite)
SITE_W = 0.48
ROW_H = 3.78

# column width: 12 sites
SITES = 12
WIDTH = _g(SITES * SITE_W)         # 5.76

# Metal1 rails, centred on the row edges (kit: 0.44 wide)
RAIL_W = 0.44
# tap strips under the rails (Activ), full width, abutting
TAP_ACT_HALF = 0.15             # Activ y in [-0.15, 0.15] around each rail centre
TAP_PSD_HALF = 0.18             # pSD over the substrate tap: TAP_ACT_HALF + pSD.c1 (rounded up)
TAP_CONT_PITCH = 0.48           # one Cont per site, centred on the site
# wells and implants in the row frame
NW_BOT = 1.79                   # NWell lower edge; NMOS Activ stays <= NW_BOT - NW.d
NW_TOP = _g(ROW_H + 0.39)           # NWell upper edge, past the VDD edge (merges with the next row)
NW_SIDE = 0.24                  # NWell overhang past the left/right edges, as the kit's cells
PSD_SIDE = 0.07                 # pSD overhang past the left/right edges, as the kit's cells
PSD_P_BOT = 1.76                # pSD band over the PMOS devices
PSD_P_TOP = 3.60
# device bands (row frame)
N_BOT = _g(TAP_ACT_HALF + R.r("Act.b"))          # 0.36: lowest NMOS Activ edge
N_TOP = _g(NW_BOT - R.r("NW.d"))                 # 1.48: highest NMOS Activ edge
N_TOP_EDGE = 1.28               # highest NMOS Activ edge within EDGE_KEEP of a side edge
EDGE_KEEP = 0.60                # device Activ this far from left/right edges (kit NWell overhang)
P_BOT = _g(NW_BOT + R.r("NW.c"))                 # 2.10: lowest PMOS Activ edge
P_TOP = _g(PSD_P_TOP - R.r("pSD.i"))             # 3.30: highest PMOS gate edge

# Metal2 vertical tracks (centre x) and widths
TRACK_W = 0.20
STRAP_W = 0.30
X = {
    "DYN": 0.88,
    "VSS": 2.15,   # strap joining the VSS rails (a multi-row macro joins its own rails); kept off DYN's
                   # side so the dynamic node's long track has no wide neighbour (coupling)
    "FOOT": 3.64,
    "CLK": 4.12,
    "OUT": 4.60,
    "VDD": 5.08,   # strap joining the VDD rails
}
# x of the first gate column right of the DYN track (one Metal2 pitch on, so a Metal2 riser there
# clears the DYN track): the leg's left gate head, the precharge gate, the inverter gate
GATE_X = 1.36
# Metal3 track reserved for VBIAS / keeper reference (vertical, whole column)
VBIAS_X = 5.40
VBIAS_W = 0.20
# Metal3 input pins at the left edge (row frame, N orientation): one per input of the row's leg
PIN_W = 0.30                    # x extent from the edge
PIN_H = 0.70                    # taller than one Metal3 track pitch (0.48) + width: always on a track
PIN_Y = {"B": 1.85, "A": 2.76}  # centres
# Metal2 pins on the bottom/top edges (CLK at the bottom of dk_end, OUT at the top of dk_inv)
EDGE_PIN_W = 0.64               # wider than one Metal2 track pitch (0.42) + width
EDGE_PIN_H = 0.50

# slices: height in rows and the orientation of their first row as drawn
SLICES = {
    "dk_end": {"rows": 1, "first": "N", "nets": ("FOOT", "CLK")},
    "dk_pd2": {"rows": 2, "first": "FS", "nets": ("DYN", "FOOT", "CLK")},
    "dk_head_conv": {"rows": 1, "first": "N", "nets": ("DYN", "CLK", "OUT")},
    "dk_inv": {"rows": 1, "first": "N", "nets": ("DYN", "OUT")},
}
LEG_W_MAX = 0.80                # widest leg device the pd2 geometry holds
# longest gates the bands hold: a leg stacks two gates in the NMOS band, the footer one
# the precharge gate sets where DYN's Metal2 jog in the head ends, which must clear the VSS strap
L_MAX = {"leg": 0.13, "foot": 0.40, "pre": 0.15, "keep": 0.50, "inv_p": 0.50, "inv_n": 0.50}
FOOT_W_MAX = 2.30
P_W_MAX = _g(P_TOP - P_BOT)        # 1.20
N_INV_W_MAX = _g(N_TOP_EDGE - N_BOT)


def row_orient(k: int) -> str:
    """Orientation of column row k (kit rows alternate N, FS)."""
    return "N" if k % 2 == 0 else "FS"


def column_rows(legs: int) -> list[tuple[str, int, bool]]:
    """(slice, first row, mirrored) from the bottom: dk_end, legs/2 x dk_pd2, head, dk_inv."""
    out = [("dk_end", 0, False)]
    k = 1
    for _ in range(legs // 2):
        out.append(("dk_pd2", k, False))
        k += 2
    out.append(("dk_head_conv", k, True))
    out.append(("dk_inv", k + 1, False))
    return out


def check_numbers():
    """The template's own consistency (grid, site fit); raises AssertionError."""
    vals = [WIDTH, ROW_H, RAIL_W, NW_BOT, NW_TOP, PSD_P_BOT, PSD_P_TOP, VBIAS_X, *X.values(),
            *PIN_Y.values()]
    for v in vals:
        assert R.on_grid(v), v
    assert abs(WIDTH / SITE_W - round(WIDTH / SITE_W)) < 1e-9
    xs = sorted(X.values())
    for a, b in zip(xs, xs[1:]):
        assert b - a >= STRAP_W / 2 + TRACK_W / 2 + R.r("M2.b") - 1e-9
