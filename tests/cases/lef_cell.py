"""A tiny cell drawn for the LEF tests, with every case the LEF writer must handle:
a Metal2 pin at the bottom edge and a Metal3 pin at the left edge (the label picks the shape), power
rails in a subcell with the labels at the top, an unlabelled pin-datatype strap joined to VDD by a Via1
(a VDD pin shape through the connection), an unlabelled pin-datatype shape of no net (metal, so OBS),
a subcell label that names no pin, overlapping Metal1 shapes (one merged OBS), and pins drawn inside
larger drawn shapes (the rest becomes OBS).  Coordinates in um; the expected LEF is in test_lef.py."""
from pathlib import Path

import gdstk

NAME = "dk_lefcase"
W, H = 5.76, 3.78
CDL = f"""* {NAME}: LEF test cell (no devices)
.SUBCKT {NAME} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
"""


def _r(cell, layer, dt, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dt))


def draw(path, name: str = NAME, pin_a=(0.50, 0.0, 0.90, 0.50), label_y=2.20) -> Path:
    rails = gdstk.Cell(name + "_rails")
    for dt in (0, 2):
        _r(rails, 8, dt, 0, -0.22, W, 0.22)          # VSS rail
        _r(rails, 8, dt, 0, 3.56, W, 4.00)           # VDD rail
    rails.add(gdstk.Label("INNER", (1.0, 0.0), layer=8, texttype=25))   # a subcell label: no pin

    top = gdstk.Cell(name)
    top.add(gdstk.Reference(rails))
    top.add(gdstk.Label("VSS", (2.88, 0.0), layer=8, texttype=25))
    top.add(gdstk.Label("VDD", (2.88, 3.78), layer=8, texttype=25))
    # A: Metal2 pin on the bottom edge inside a longer drawn track
    _r(top, 10, 0, 0.50, 0.0, 0.90, 1.20)
    _r(top, 10, 2, *pin_a)
    top.add(gdstk.Label("A", ((pin_a[0] + pin_a[2]) / 2, (pin_a[1] + pin_a[3]) / 2), layer=10, texttype=25))
    # Y: Metal3 pin on the left edge inside a longer drawn wire
    _r(top, 30, 0, 0.0, 2.00, 0.80, 2.40)
    _r(top, 30, 2, 0.0, 2.00, 0.30, 2.40)
    top.add(gdstk.Label("Y", (0.15, label_y), layer=30, texttype=25))
    # VDD strap on Metal2, a Via1 on the VDD rail, and an unlabelled pin-datatype part of it
    _r(top, 10, 0, 1.45, 1.00, 1.75, 4.00)
    _r(top, 19, 0, 1.505, 3.685, 1.695, 3.875)
    _r(top, 10, 2, 1.45, 1.00, 1.75, 1.50)
    # internal Metal1: two overlapping rectangles (one L after merging)
    _r(top, 8, 0, 1.00, 1.00, 2.00, 1.20)
    _r(top, 8, 0, 1.80, 1.00, 2.00, 2.00)
    # an unlabelled pin-datatype Metal1 shape of no net (a slice pin inside a column): metal, so OBS
    _r(top, 8, 0, 3.00, 1.00, 3.40, 1.40)
    _r(top, 8, 2, 3.00, 1.00, 3.40, 1.40)
    top.add(gdstk.rectangle((0, 0), (W, H), layer=189, datatype=4))

    lib = gdstk.Library("lefcase", unit=1e-6, precision=1e-9)
    lib.add(top, rails)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path
