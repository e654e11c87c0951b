"""gdstk primitives: layers, on-grid rectangles in a row frame, contacts and via stacks from rules.py."""
import math

import gdstk

from .. import rules as R
from .. import template as T

# kit layer/datatype (KIT.md); never nSD 7/0
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "prBoundary": (189, 4),
}
PIN_DT = 2
TEXT_DT = 25

CNT = R.r("Cnt.a")
V1 = R.r("V1.a")
V2 = R.r("V2.a")
# Metal1 pad that holds one Cont and one Via1 on the same spot (V1.c1 on all sides; M1.d area)
M1_PAD = T.M1_PAD
# Metal2 pad around a via: V1/V2 endcap on all sides
M2_PAD = T.M2_PAD
# Metal1 line over a row of Cont: Cont width, no side enclosure (M1.c = 0), endcaps M1.c1
M1_LINE = CNT
POLY_HEAD = T.POLY_HEAD


def g(x: float) -> float:
    v = round(x, 6)
    if not R.on_grid(v):
        raise ValueError(f"off-grid coordinate {x}")
    return v


class Frame:
    """Maps row-frame coordinates (N orientation, y up from the row's VSS edge) into a cell."""

    def __init__(self, cell: gdstk.Cell, y0: float = 0.0, mirror: bool = False):
        self.cell, self.y0, self.mirror = cell, y0, mirror

    def y(self, y: float) -> float:
        return self.y0 + (T.ROW_H - y if self.mirror else y)

    def rect(self, layer: str, x0, y0, x1, y1, dt: int | None = None):
        ln, d = LAYER[layer]
        ya, yb = sorted((self.y(y0), self.y(y1)))
        xa, xb = sorted((x0, x1))
        pts = [g(xa), g(ya), g(xb), g(yb)]
        if pts[0] >= pts[2] or pts[1] >= pts[3]:
            raise ValueError(f"empty {layer} rectangle {pts}")
        self.cell.add(gdstk.rectangle((pts[0], pts[1]), (pts[2], pts[3]), layer=ln,
                                      datatype=d if dt is None else dt))

    def square(self, layer, x, y, size):
        h = size / 2
        self.rect(layer, x - h, y - h, x + h, y + h)

    def pin(self, layer: str, name: str, x0, y0, x1, y1, draw: bool = True):
        """Pin: the drawn shape (unless drawn already), the same rectangle on the pin datatype, and the
        label on it."""
        if draw:
            self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, x0, y0, x1, y1, dt=PIN_DT)
        ln, _ = LAYER[layer]
        cx, cy = (x0 + x1) / 2, self.y((y0 + y1) / 2)
        self.cell.add(gdstk.Label(name, (g(round(cx / R.GRID) * R.GRID), g(round(cy / R.GRID) * R.GRID)),
                                  layer=ln, texttype=TEXT_DT))

    # -- composed primitives -------------------------------------------------------------------
    def contacts_along(self, axis: str, lo: float, hi: float, at: float):
        """Cont centres along [lo, hi] (an Activ edge span, enclosure Cnt.c kept), across at `at`.

        Returns the list of centres.  As many as fit at the Cnt.b pitch, centred."""
        span = hi - lo - 2 * R.r("Cnt.c")
        pitch = CNT + R.r("Cnt.b")
        n = max(1, int(math.floor((span - CNT) / pitch + 1e-9)) + 1)
        if span < CNT - 1e-9:
            raise ValueError("device too narrow for a contact")
        mid = (lo + hi) / 2
        first = mid - (n - 1) * pitch / 2
        cs = [round(first + i * pitch, 6) for i in range(n)]
        for c in cs:
            if axis == "x":
                self.square("Cont", c, at, CNT)
            else:
                self.square("Cont", at, c, CNT)
        return cs

    def via1(self, x, y):
        self.square("Via1", x, y, V1)

    def via2(self, x, y):
        self.square("Via2", x, y, V2)

    def m1_pad(self, x, y):
        self.square("Metal1", x, y, M1_PAD)

    def m2_pad(self, x, y):
        self.square("Metal2", x, y, M2_PAD)

    def poly_contact(self, x, y, via: bool):
        """GatPoly head with one Cont and a Metal1 pad; with via, a Via1 stacked on it."""
        self.square("GatPoly", x, y, POLY_HEAD)
        self.square("Cont", x, y, CNT)
        self.m1_pad(x, y)
        if via:
            self.via1(x, y)


def boundary(cell: gdstk.Cell, w: float, h: float):
    ln, d = LAYER["prBoundary"]
    cell.add(gdstk.rectangle((0, 0), (g(w), g(h)), layer=ln, datatype=d))
