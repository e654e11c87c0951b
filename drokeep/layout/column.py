"""Column tiler: stacks the slices by the template (one slice a row, rows alternate N/FS) into the
column macro, as netlist.column_instances composes the schematic.

Top-level pins: the slices' Metal3 edge pins renamed to column nets (A<i>/B<i> of each dk_pd2 row,
CLK of dk_end, OUT of the output stage; B<i> and CLK have a shape on both side edges) and one rail of
each supply (every rail joins the straps).  The internal nets DYN/FOOT (DYN0/DYN1, FOOT0/FOOT1 of a
two-half column) get a label without a pin shape, so extraction names them for the benches.
"""
import datetime
from pathlib import Path

import gdstk

from .. import netlist as NL
from .. import template as T
from .prims import LAYER, PIN_DT, TEXT_DT, boundary, g
from . import slices as S

# a fixed GDS timestamp: the same spec gives the same bytes
STAMP = datetime.datetime(2026, 1, 1)


class TileError(ValueError):
    """Two neighbouring slices disagree on the net of a track at their shared edge."""


def slice_cells(spec) -> dict[str, gdstk.Cell]:
    return {n: S.BUILDERS[n](spec) for n in NL.slice_names(spec)}


def _snap(v: float) -> float:
    return g(round(v / 0.005) * 0.005)


def check_edges(insts) -> None:
    """Each pair of neighbours puts the same column net on every track they both bring to their edge."""
    for lo, hi in zip(insts, insts[1:]):
        a = T.edge_nets(lo["slice"], lo["mirrored"])["top"]
        b = T.edge_nets(hi["slice"], hi["mirrored"])["bot"]
        for key in sorted(set(a) & set(b)):
            na = lo["nets"].get(a[key], a[key])
            nb = hi["nets"].get(b[key], b[key])
            if na != nb:
                raise TileError(f"row {lo['row']}/{hi['row']}: track {key} carries {na} in {lo['inst']} "
                                f"and {nb} in {hi['inst']}")


def stitches(insts) -> list:
    """(x, y) of a Metal2 stitch at every internal row edge on every track whose two neighbours bring
    the same net to it (check_edges has refused any other pair)."""
    out = []
    for lo, hi in zip(insts, insts[1:]):
        a = T.edge_nets(lo["slice"], lo["mirrored"])["top"]
        b = T.edge_nets(hi["slice"], hi["mirrored"])["bot"]
        for key in sorted(set(a) & set(b)):
            if key not in T.STRAP.values():
                out.append((T.X[key], g(hi["row"] * T.ROW_H)))     # hi's first row starts at the edge
    return out


def _pin_shapes(cell: gdstk.Cell):
    """(label text, layer, pin rectangle) of each labelled pin shape of a slice."""
    out = []
    for lab in cell.labels:
        if lab.texttype != TEXT_DT:
            continue
        x, y = lab.origin
        for poly in cell.polygons:
            if poly.datatype != PIN_DT or poly.layer != lab.layer:
                continue
            (bx0, by0), (bx1, by1) = poly.bounding_box()
            if bx0 - 1e-9 <= x <= bx1 + 1e-9 and by0 - 1e-9 <= y <= by1 + 1e-9:
                out.append((lab.text, lab.layer, (bx0, by0, bx1, by1)))
    return out


def column_cell(spec, cells: dict[str, gdstk.Cell]) -> gdstk.Cell:
    top = gdstk.Cell(spec.name)
    insts = NL.column_instances(spec)
    check_edges(insts)
    m3 = LAYER["Metal3"][0]
    pins = []                  # (layer, net, rect) re-declared at the top level
    named = {}                 # internal net -> (x, y) of its label
    for it in insts:
        cell = cells[it["slice"]]
        y0 = it["row"] * T.ROW_H
        h = T.SLICES[it["slice"]]["rows"] * T.ROW_H
        mir = it["mirrored"]
        if mir:
            top.add(gdstk.Reference(cell, (0, g(y0 + h)), x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (0, g(y0))))
        fy = (lambda y: y0 + h - y) if mir else (lambda y: y0 + y)
        for text, layer, (bx0, by0, bx1, by1) in _pin_shapes(cell):
            net = it["nets"].get(text)
            if layer == m3 and net is not None:
                ya, yb = sorted((fy(by0), fy(by1)))
                pins.append((layer, net, (bx0, ya, bx1, yb)))
        for kind, key in (("DYN", "T2"), ("FOOT", "T1")):
            for net in NL.internal_nets(spec)[kind]:
                if net in it["nets"].values() and net not in named and it["slice"] == "dk_end":
                    named[net] = (T.X[key], fy(0.7))
    hr = T.RAIL_W / 2
    pins.append((LAYER["Metal1"][0], "VSS", (0, -hr, T.WIDTH, hr)))
    pins.append((LAYER["Metal1"][0], "VDD", (0, T.ROW_H - hr, T.WIDTH, T.ROW_H + hr)))
    for layer, net, (x0, y0, x1, y1) in pins:
        top.add(gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), layer=layer, datatype=PIN_DT))
        top.add(gdstk.Label(net, (_snap((x0 + x1) / 2), _snap((y0 + y1) / 2)), layer=layer, texttype=TEXT_DT))
    m2 = LAYER["Metal2"][0]
    for x, yb in stitches(insts):
        top.add(gdstk.rectangle((g(x - T.TRACK_W / 2), g(yb - T.STITCH_HALF)),
                                (g(x + T.TRACK_W / 2), g(yb + T.STITCH_HALF)), layer=m2))
    for net, (x, y) in sorted(named.items()):
        top.add(gdstk.Label(net, (g(x), _snap(y)), layer=m2, texttype=TEXT_DT))
    boundary(top, T.WIDTH, T.rows_of(spec.legs, spec.halves) * T.ROW_H)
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
