"""Column tiler: stacks the slices by the template (rows alternate N/FS) into the column macro."""
import datetime
from pathlib import Path

import gdstk

from .. import template as T
from .prims import Frame, LAYER, PIN_DT, TEXT_DT, boundary, g
from . import slices as S


# a fixed GDS timestamp: the same spec gives the same bytes
STAMP = datetime.datetime(2026, 1, 1)


def slice_cells(spec) -> dict[str, gdstk.Cell]:
    names = ["dk_end", "dk_pd2", f"dk_head_{spec.keeper}", "dk_inv"]
    return {n: S.BUILDERS[n](spec) for n in names}


def column_cell(spec, cells: dict[str, gdstk.Cell]) -> gdstk.Cell:
    top = gdstk.Cell(spec.name)
    rows = T.column_rows(spec.legs)
    leg = 0
    pins = []          # (layer, name, rect) re-declared at the top level
    for name, row, mirrored in rows:
        if name.startswith("dk_head"):
            name = f"dk_head_{spec.keeper}"
        cell = cells[name]
        h = T.SLICES[name]["rows"] * T.ROW_H
        y0 = row * T.ROW_H
        if mirrored:
            top.add(gdstk.Reference(cell, (0, g(y0 + h)), x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (0, g(y0))))
        # top-level pins: the slice's pin shapes that are column pins, renamed to column nets
        for lab in cell.labels:
            if lab.texttype != TEXT_DT:
                continue
            x, y = lab.origin
            y = (y0 + h - y) if mirrored else (y0 + y)
            net = lab.text
            if name == "dk_pd2" and net[0] in "AB":
                net = f"{net[0]}{leg + int(net[1:])}"
            elif net not in ("CLK", "OUT") or (net == "CLK" and name != "dk_end") or \
                    (net == "OUT" and name != "dk_inv"):
                continue
            for poly in cell.polygons:
                if poly.datatype != PIN_DT or poly.layer != lab.layer:
                    continue
                (bx0, by0), (bx1, by1) = poly.bounding_box()
                if bx0 - 1e-9 <= lab.origin[0] <= bx1 + 1e-9 and by0 - 1e-9 <= lab.origin[1] <= by1 + 1e-9:
                    ya, yb = ((y0 + h - by1, y0 + h - by0) if mirrored else (y0 + by0, y0 + by1))
                    pins.append((poly.layer, net, (bx0, ya, bx1, yb)))
        if name == "dk_pd2":
            leg += 2
    # power: one rail of each net (all rails join through the Metal2 straps)
    hr = T.RAIL_W / 2
    pins.append((LAYER["Metal1"][0], "VSS", (0, -hr, T.WIDTH, hr)))
    pins.append((LAYER["Metal1"][0], "VDD", (0, T.ROW_H - hr, T.WIDTH, T.ROW_H + hr)))
    for layer, net, (x0, y0, x1, y1) in pins:
        top.add(gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), layer=layer, datatype=PIN_DT))
        top.add(gdstk.Label(net, (g(round((x0 + x1) / 2 / 0.005) * 0.005), g(round((y0 + y1) / 2 / 0.005) * 0.005)),
                            layer=layer, texttype=TEXT_DT))
    nrows = rows[-1][1] + 1
    boundary(top, T.WIDTH, nrows * T.ROW_H)
    return top


def write(cell_or_cells, path: Path):
    lib = gdstk.Library("drokeep", unit=1e-6, precision=1e-9)
    cells = cell_or_cells if isinstance(cell_or_cells, list) else [cell_or_cells]
    seen = set()
    for c in cells:
        for d in [c] + list(c.dependencies(True)):
            if d.name not in seen:
                lib.add(d)
                seen.add(d.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path), timestamp=STAMP)


def build(spec, out_dir) -> dict[str, Path]:
    """Write one GDS per slice and the column GDS (slices as subcells) under out_dir/gds."""
    out = Path(out_dir) / "gds"
    cells = slice_cells(spec)
    paths = {}
    for n, c in cells.items():
        paths[n] = out / f"{n}.gds"
        write(c, paths[n])
    top = column_cell(spec, cells)
    paths[spec.name] = out / f"{spec.name}.gds"
    write(top, paths[spec.name])
    return paths
