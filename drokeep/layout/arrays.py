"""Abutment arrays for DRC: how the slices meet their neighbours in use.

- columns side by side (every slice beside itself), the third mirrored about Y;
- a second column stacked on the first, mirrored about X (the rows keep alternating);
- kit cells abutting both long sides in every row, N in even rows and FS in odd rows, as a placer puts
  them (the kit cells are read from the kit at build time, never stored in the repository).
Every slice carries its own taps (template tap policy), so no tapless slice needs tap slices around it.
"""
from pathlib import Path

import gdstk

from .. import kit
from .. import template as T
from .column import STAMP
from .prims import g

KIT_NEIGHBOURS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_1")


def _kit_cells(names):
    lib = gdstk.read_gds(str(kit.path("std_gds")))
    cells = {c.name: c for c in lib.cells}
    return {n: cells[n] for n in names}


def _width(cell: gdstk.Cell) -> float:
    for p in cell.polygons:
        if (p.layer, p.datatype) == (189, 4):
            (x0, _), (x1, _) = p.bounding_box()
            return round(x1 - x0, 6)
    raise ValueError(f"{cell.name} has no prBoundary")


def abutment(column_gds, top: str, out_gds) -> Path:
    lib = gdstk.read_gds(str(column_gds))
    col = next(c for c in lib.cells if c.name == top)
    nrows = 0
    for p in col.polygons:
        if (p.layer, p.datatype) == (189, 4):
            nrows = round(p.bounding_box()[1][1] / T.ROW_H)
    height = nrows * T.ROW_H
    arr = gdstk.Cell(f"{top}_abut")
    W = T.WIDTH
    # three columns side by side, the third mirrored about Y (x -> -x, then shifted)
    arr.add(gdstk.Reference(col, (0, 0)))
    arr.add(gdstk.Reference(col, (g(W), 0)))
    arr.add(gdstk.Reference(col, (g(3 * W), 0), rotation=3.141592653589793, x_reflection=True))
    # a column stacked above the first, mirrored about X: its top (VDD) meets ours
    arr.add(gdstk.Reference(col, (0, g(2 * height)), x_reflection=True))
    # kit cells on both long sides of the first three columns, row by row
    kc = _kit_cells(KIT_NEIGHBOURS)
    for k in range(nrows):
        name = KIT_NEIGHBOURS[k % len(KIT_NEIGHBOURS)]
        c = kc[name]
        w = _width(c)
        fs = k % 2 == 1
        y = (k + 1) * T.ROW_H if fs else k * T.ROW_H
        arr.add(gdstk.Reference(c, (g(-w), g(y)), x_reflection=fs))
        arr.add(gdstk.Reference(c, (g(3 * W), g(y)), x_reflection=fs))
    out = gdstk.Library("drokeep_abut", unit=1e-6, precision=1e-9)
    seen = set()
    for c in [arr] + list(arr.dependencies(True)):
        if c.name not in seen:
            out.add(c)
            seen.add(c.name)
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(out_gds), timestamp=STAMP)
    return Path(out_gds)
