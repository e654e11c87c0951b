"""Abutment array of multi-row column macros: the kit's check_abutment.py, for macros several rows tall.

The kit's libs.qa/stdcells/check_abutment.py abuts one-row cells (R0 row, then an MX/R180 row) so the
DRC sees every seam a placer can make.  Our column macros are stacks of kit rows (3.78 um, alternating
N / FS from the bottom like the placement rows, width a whole number of 0.48 um sites; the size is the
prBoundary 189/4 rectangle, lower-left corner at the cell origin).  `array()` writes ONE top cell, named
after the output file's stem, that holds, for the columns given:

1. Side by side, for every ordered pair (a, b), a == b included: every orientation pair a placer can
   put next to each other on the same row band.  A macro sits on a band whose bottom row matches its
   own bottom row, derived from its row count and orientation (`rows`): R0 gives N, FS, N, ... from the
   bottom, MY keeps that, MX and R180 flip it upside down and swap N/FS.  For an odd row count this is
   R0|R0, R0|MY, MY|R0, MY|MY on an N band and MX|MX, MX|R180, R180|MX, R180|R180 on an FS band (8 a
   pair): R0|MY and MX|R180 put right edge against right edge, MY|R0 and R180|MX left against left,
   the rest a right edge against a left edge.  An even-row macro starts N in all four orientations, so
   it only ever meets its neighbours on N bands (16 a pair of even columns, none on FS bands).
   Columns of different heights share their bottom row.
2. Stacked, a below b, in every orientation pair that keeps the rows alternating: b's bottom row is the
   opposite of a's top row (8 a pair of odd columns), with the left edges aligned.  This is the seam of
   a's top rail against b's bottom rail, the only one a placer makes between macros in one column.
3. For every column (R0), kit standard cells abutting its left and right sides in every row, in that
   row's orientation: R0 or MY on N rows (origin at the row's bottom), MX or R180 on FS rows (origin
   at the row's top), as the placer puts them beside a macro.  One group per kit cell and per flip
   (2 x len(kit_neighbours) groups), so every kit cell meets both column edges in both of its
   orientations in every row.  The other column orientations need no group of their own: a column
   turned MY/MX/R180 with kit cells beside it is a mirror image of one of these groups, and DRC is
   mirror-blind.  The kit cells are read from the kit GDS at build time, never stored here.

Groups are kept GAP_MIN (5 um, far beyond any spacing rule but the latch-up tap distance, which every
group meets on its own) apart, measured between drawn shapes (cells draw past their prBoundary), and are
placed on one global row grid (y = 0 starts an N row) so that every instance sits on a row of the
orientation it expects, as a placer would put it.  The file is reproducible: fixed timestamp, cells in
input order, every placement on the 5 nm grid, each cell name written once.
"""
import datetime
import math
import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import kit
from ..rules import GRID, on_grid

KIT_NEIGHBOURS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_1")
ORIENTS = ("R0", "MY", "MX", "R180")
GAP_MIN = 5.0  # um between groups' drawn shapes
STAMP = datetime.datetime(2026, 1, 1)
# gdstk (rotation, x_reflection) of each orientation, and where the origin goes in the W x H box
# the placed cell occupies (mirroring moves the cell to the other side of its origin)
_XFORM = {"R0": (0.0, False, 0, 0), "MY": (math.pi, True, 1, 0),
          "MX": (0.0, True, 0, 1), "R180": (math.pi, False, 1, 1)}
_FLIP = {"N": "FS", "FS": "N"}


@dataclass
class Macro:
    cell: gdstk.Cell
    w: float
    h: float
    n: int          # rows
    over: float     # how far its shapes reach past its prBoundary (gap budget)


def rows(n: int, orient: str) -> tuple:
    """Row orientations from the bottom of an n-row macro placed in `orient` (R0: N, FS, N, ...)."""
    base = ["N" if k % 2 == 0 else "FS" for k in range(n)]
    if orient in ("MX", "R180"):  # upside down: the top row comes to the bottom, each row flipped
        base = [_FLIP[base[n - 1 - j]] for j in range(n)]
    return tuple(base)


def _macro(cell: gdstk.Cell, site: float, row_h: float) -> Macro:
    """Size from the top-level prBoundary; refuses a macro that is off the site/row grid."""
    bnd = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (189, 4)]
    if not bnd:
        raise ValueError(f"{cell.name} has no prBoundary 189/4 at its top level")
    (x0, y0), (x1, y1) = bnd[0]
    w, h = round(x1 - x0, 6), round(y1 - y0, 6)
    n = round(h / row_h)
    if abs(x0) > 1e-9 or abs(y0) > 1e-9 or n < 1 or abs(n * row_h - h) > 1e-6 \
            or abs(round(w / site) * site - w) > 1e-6:
        raise ValueError(f"{cell.name}: prBoundary {bnd[0]} is not at the origin or not "
                         f"{site} x {row_h} um sites")
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    return Macro(cell, w, h, n, max(0.0, -bx0, -by0, bx1 - w, by1 - h))


def _add_tree(cell: gdstk.Cell, cells: dict, src: str) -> gdstk.Cell:
    """Keep one cell a name: the same name must mean the same shapes, else we refuse (a silent pick
    would check the wrong layout)."""
    def sig(c):
        polys = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(6).tolist())))
                       for p in c.get_polygons(depth=0))
        refs = sorted((r.cell.name, tuple(r.origin), r.rotation, r.x_reflection, r.magnification)
                      for r in c.references)
        texts = sorted((t.text, t.layer, t.texttype, tuple(t.origin)) for t in c.labels)
        return polys, refs, texts
    for c in [cell] + sorted(cell.dependencies(True), key=lambda c: c.name):
        have = cells.get(c.name)
        if have is None:
            cells[c.name] = (c, src)
        elif have[0] is not c and sig(have[0]) != sig(c):
            raise ValueError(f"cell {c.name} differs between {have[1]} and {src}")
    return cells[cell.name][0]


def array(columns: list, out_gds: Path, kit_neighbours: tuple = KIT_NEIGHBOURS) -> Path:
    """Write the abutment array of `columns` [(gds, top cell), ...] to out_gds; its top cell is
    out_gds's stem.  Returns out_gds."""
    out_gds = Path(out_gds)
    lef = kit.path("std_lef").read_text()  # its SITE CoreSite gives the row grid
    m = re.search(r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S)
    site, row_h = float(m.group(1)), float(m.group(2))
    cells = {}   # name -> (cell, source), insertion order = file order
    cols = []
    for gds, name in dict.fromkeys((str(p), n) for p, n in columns):  # repeats dropped, order kept
        c = {c.name: c for c in gdstk.read_gds(gds).cells}.get(name)
        if c is None:
            raise ValueError(f"no cell {name} in {gds}")
        cols.append(_macro(_add_tree(c, cells, gds), site, row_h))
    kitlib = {c.name: c for c in gdstk.read_gds(str(kit.path("std_gds"))).cells}
    kits = [_macro(_add_tree(kitlib[k], cells, "the kit"), site, row_h) for k in kit_neighbours]
    if any(k.n != 1 for k in kits):
        raise ValueError("kit neighbours must be one row tall")
    top = gdstk.Cell(out_gds.stem)
    if top.name in cells:
        raise ValueError(f"top cell name {top.name} is taken by a placed cell")

    # Groups: (bottom row orientation, [(macro, x, y, orient)]) with the placed boxes' lower-left
    # corners relative to the group's.
    lines = []
    for a in cols:
        for b in cols:
            line = []
            for band in ("N", "FS"):
                for oa in ORIENTS:
                    for ob in ORIENTS:
                        if rows(a.n, oa)[0] == band == rows(b.n, ob)[0]:
                            line.append((band, [(a, 0.0, 0.0, oa), (b, a.w, 0.0, ob)]))
            for oa in ORIENTS:
                for ob in ORIENTS:
                    if rows(b.n, ob)[0] != rows(a.n, oa)[-1]:
                        line.append((rows(a.n, oa)[0], [(a, 0.0, 0.0, oa), (b, 0.0, a.h, ob)]))
            lines.append(line)
    for c in cols:
        line = []
        for k in kits:
            for flip in (False, True):
                items = [(c, 0.0, 0.0, "R0")]
                for j, r in enumerate(rows(c.n, "R0")):
                    o = {("N", False): "R0", ("N", True): "MY",
                         ("FS", False): "MX", ("FS", True): "R180"}[r, flip]
                    items += [(k, -k.w, j * row_h, o), (k, c.w, j * row_h, o)]
                line.append(("N", items))
        lines.append(line)

    # Place the groups: lines bottom to top, groups left to right; a line starts on an N row and an
    # FS-band group is lifted one row so its bottom row lands on an FS row of the global grid.
    over = max(m.over for m in cols + kits)
    gap = math.ceil((GAP_MIN + 2 * over) / site - 1e-9) * site
    y_line = 0.0
    for line in lines:
        x, top_y = 0.0, 0.0
        for band, items in line:
            lo = min(dx for _, dx, _, _ in items)
            hi = max(dx + mc.w for mc, dx, _, _ in items)
            lift = row_h if band == "FS" else 0.0
            for mc, dx, dy, o in items:
                rot, refl, fx, fy = _XFORM[o]
                ox = round(x - lo + dx + fx * mc.w, 6)
                oy = round(y_line + lift + dy + fy * mc.h, 6)
                if not (on_grid(ox) and on_grid(oy)):
                    raise ValueError(f"{mc.cell.name} {o} at ({ox}, {oy}) is off the {GRID} um grid")
                top.add(gdstk.Reference(mc.cell, (ox, oy), rotation=rot, x_reflection=refl))
                top_y = max(top_y, lift + dy + mc.h)
            x += hi - lo + gap
        y_line += math.ceil((top_y + gap) / (2 * row_h) - 1e-9) * 2 * row_h

    lib = gdstk.Library("drokeep_abut", unit=1e-6, precision=1e-9)
    lib.add(top, *[c for c, _ in cells.values()])  # each name once (never new_cell + add)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out_gds), timestamp=STAMP)
    return out_gds
