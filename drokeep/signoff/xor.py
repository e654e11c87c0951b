"""Not a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 between each of our cells and every cell
of the kit's sg13g2_stdcell library.

A cell of ours 'equals' a kit cell when all three layers XOR to nothing.  A renamed copy may also have
been moved or turned, so each kit cell is tried in its 8 orientations, each aligned two ways: at the
origin as drawn, and with the lower-left corner of its Activ/GatPoly/Metal1 box on ours.  Cells are
flattened before the XOR, so a copy hidden one level down in a hierarchy is found too.

    python -m drokeep.signoff.xor [--spec specs/col4_conv.yaml] [--gds-dir build/gds] [--out build/xor]

checks the spec's cells (build/gds/<slice>.gds and <column>.gds, every cell in them); other files in
the folder (abutment arrays that place real kit cells beside ours) are not ours and are not read.

exits 1 if any cell equals a kit cell, 3 (nokit) if the kit is missing.
"""
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
# the 8 orientations: rotation by 0/90/180/270 degrees, without and with a mirror about x
ORIENTS = [(rot, mir) for mir in (False, True) for rot in range(4)]
ORIENT_NAME = {(0, False): "R0", (1, False): "R90", (2, False): "R180", (3, False): "R270",
               (0, True): "MX", (1, True): "MX.R90", (2, True): "MY", (3, True): "MX.R270"}


def cell_layers(layout: db.Layout, cell: db.Cell) -> dict:
    """The cell's Activ/GatPoly/Metal1, flattened and merged, in database units of 1 nm."""
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"{cell.name}: dbu {layout.dbu}, expected 0.001 um")
    out = {}
    for name, (ln, dt) in LAYERS.items():
        idx = layout.find_layer(ln, dt)
        reg = db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx))
        reg.merge()
        out[name] = reg
    return out


def _bbox(regs: dict) -> db.Box:
    box = db.Box()
    for reg in regs.values():
        box += reg.bbox()
    return box


def read_cells(gds: Path) -> dict:
    """name -> layers for every cell in one GDS file (subcells too)."""
    ly = db.Layout()
    ly.read(str(gds))
    return {c.name: cell_layers(ly, c) for c in ly.each_cell()}


@dataclass
class Match:
    kit_cell: str
    orient: str
    align: str          # 'origin' or 'bbox'
    xor_area: dict      # layer -> XOR area in um2

    @property
    def total(self) -> float:
        return sum(self.xor_area.values())

    @property
    def equal(self) -> bool:
        return all(a == 0 for a in self.xor_area.values())


@dataclass
class CellResult:
    cell: str
    source: str
    equal_to: list = field(default_factory=list)   # Matches with an empty XOR on all three layers
    nearest: Match | None = None                    # smallest total XOR area over all kit cells

    @property
    def equal(self) -> bool:
        return bool(self.equal_to)


class KitCells:
    """Each kit cell's three layers in the 8 orientations, computed once."""

    def __init__(self, gds: Path):
        self.gds = gds
        self.variants = {}   # kit cell -> [(orient name, layers, bbox)]
        for name, regs in read_cells(gds).items():
            vs = []
            for rot, mir in ORIENTS:
                t = db.Trans(rot, mir, 0, 0)
                tr = {k: r.transformed(t) for k, r in regs.items()}
                vs.append((ORIENT_NAME[(rot, mir)], tr, _bbox(tr)))
            self.variants[name] = vs

    def compare(self, cell: str, ours: dict, source: str = "") -> CellResult:
        res = CellResult(cell, source)
        obox = _bbox(ours)
        for kname, vs in self.variants.items():
            for oname, kregs, kbox in vs:
                shifts = [("origin", db.Vector(0, 0))]
                if not obox.empty() and not kbox.empty():
                    v = obox.p1 - kbox.p1
                    if v != db.Vector(0, 0):
                        shifts.append(("bbox", v))
                for align, v in shifts:
                    area = {}
                    for lay in LAYERS:
                        k = kregs[lay].moved(v) if (v.x or v.y) else kregs[lay]
                        area[lay] = round((ours[lay] ^ k).area() * 1e-6, 6)
                    m = Match(kname, oname, align, area)
                    if m.equal:
                        res.equal_to.append(m)
                    if res.nearest is None or m.total < res.nearest.total:
                        res.nearest = m
        return res


def _same(a: dict, b: dict) -> bool:
    return all((a[k] ^ b[k]).is_empty() for k in LAYERS)


def check(gds_files, kit_gds: Path) -> list:
    """One CellResult per cell of ours, against every kit cell.  A cell found in several files (a
    slice's own GDS and the column's copy) is checked once if its three layers are the same in all of
    them, and once per file (named cell@file) where they differ."""
    kit = KitCells(Path(kit_gds))
    seen = {}   # name -> [(layers, result)]
    out = []
    for f in sorted(Path(g) for g in gds_files):
        for name, regs in read_cells(f).items():
            if any(_same(regs, other) for other in seen.get(name, [])):
                continue
            label = name if name not in seen else f"{name}@{f.name}"
            seen.setdefault(name, []).append(regs)
            out.append(kit.compare(label, regs, str(f)))
    return sorted(out, key=lambda r: r.cell)


def report(results: list) -> str:
    lines = ["# XOR of Activ/GatPoly/Metal1: each cell of ours against every sg13g2_stdcell cell",
             "# (8 orientations x origin/bbox alignment); 'equal' = all three layers XOR to nothing",
             f"{'cell':24s} {'verdict':10s} nearest kit cell (orientation, alignment): XOR area um2"]
    for r in results:
        verdict = "EQUAL" if r.equal else "differs"
        n = r.nearest
        near = "-" if n is None else (f"{n.kit_cell} ({n.orient}, {n.align}): "
                                     + ", ".join(f"{k} {v:.4f}" for k, v in n.xor_area.items()))
        lines.append(f"{r.cell:24s} {verdict:10s} {near}")
        for m in r.equal_to:
            lines.append(f"{'':24s} equals {m.kit_cell} ({m.orient}, {m.align})")
    n_eq = sum(r.equal for r in results)
    lines.append(f"{len(results)} cells checked, {n_eq} equal to a kit cell")
    return "\n".join(lines) + "\n"


def run(gds_files, out_dir) -> list:
    """Check, write out_dir/report.txt, return the results."""
    from .. import kit
    results = check(gds_files, kit.path("std_gds"))
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(report(results))
    return results


def cell_files(specs, gds_dir) -> list:
    """Our GDS files for the columns given (one spec or several): each slice once and each column; a
    missing one is an error."""
    from .. import netlist
    specs = specs if isinstance(specs, (list, tuple)) else [specs]
    names = []
    for sp in specs:
        names += [n for n in netlist.slice_names(sp) + [sp.name] if n not in names]
    files = [Path(gds_dir) / f"{c}.gds" for c in names]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise FileNotFoundError(f"no GDS {', '.join(missing)} (run: python -m drokeep build)")
    return files


def _build_root() -> Path:
    # the CLI's default build root (imports point down the floors, so not taken from cli.py)
    import os
    env = os.environ.get("DROKEEP_BUILD")
    return Path(env) if env else Path(__file__).resolve().parents[2] / "build"


def main(argv=None) -> int:
    from .. import kit
    from .. import spec as S
    ap = argparse.ArgumentParser(prog="python -m drokeep.signoff.xor", description=__doc__.split("\n")[0])
    ap.add_argument("--spec", default=str(S.DEFAULT))
    ap.add_argument("--gds-dir", help="folder of our GDS files (default BUILD/gds)")
    ap.add_argument("--out", help="report folder (default BUILD/xor)")
    a = ap.parse_args(argv)
    try:
        spec = S.load(a.spec)
        kit.root()
        files = cell_files(spec, Path(a.gds_dir) if a.gds_dir else _build_root() / "gds")
    except S.SpecError as e:
        print(f"spec {a.spec}: {e}", file=sys.stderr)
        return 2
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 3
    except FileNotFoundError as e:
        print(f"xor: {e}", file=sys.stderr)
        return 4
    results = run(files, Path(a.out) if a.out else _build_root() / "xor")
    print(report(results), end="")
    return 1 if any(r.equal for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
