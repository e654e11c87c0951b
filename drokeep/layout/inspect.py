"""Reading a slice back (klayout.db) to check it against the template."""
import klayout.db as db

from .prims import LAYER

DBU = 0.001


def load(gds, top: str):
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    if c is None:
        raise ValueError(f"no cell {top} in {gds}")
    return ly, c


def region(ly, cell, layer: str, dt: int | None = None) -> db.Region:
    ln, d = LAYER[layer]
    li = ly.find_layer(ln, d if dt is None else dt)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def boxes(reg: db.Region) -> list[tuple]:
    return [tuple(round(v * DBU, 6) for v in (b.left, b.bottom, b.right, b.top)) for b in reg.each_merged()
            for b in [b.bbox()]]


def labels(ly, cell, layer: str) -> dict[str, tuple]:
    ln, _ = LAYER[layer]
    li = ly.find_layer(ln, 25)
    out = {}
    if li is None:
        return out
    for it in cell.begin_shapes_rec(li):
        s = it.shape()
        if s.is_text():
            p = it.trans() * s.text.trans.disp
            out.setdefault(s.text.string, []).append((p.x * DBU, p.y * DBU))
    return out
