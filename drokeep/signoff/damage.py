"""Damaged copies for the checks that must fail: one shape removed from one cell of a GDS."""
from pathlib import Path

import klayout.db as db

from ..layout.prims import LAYER


def remove_shape(gds, cell: str, layer: str, x: float, y: float, out) -> Path:
    """Copy gds to out without the one shape of `layer` in `cell` that covers (x, y) (cell frame)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    ln, dt = LAYER[layer]
    li = ly.find_layer(ln, dt)
    p = db.Point(round(x / ly.dbu), round(y / ly.dbu))
    hit = [s for s in c.shapes(li).each() if not s.is_text() and s.polygon.inside(p)]
    if len(hit) != 1:
        raise ValueError(f"{len(hit)} {layer} shapes of {cell} cover ({x}, {y}); want exactly one")
    c.shapes(li).erase(hit[0])
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
