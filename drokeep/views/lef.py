"""LEF 5.8 macros of the slices and the column, read from their GDS files.

Conventions of build/gds/<cell>.gds (drokeep.layout):
  pins     Metal1 8/2, Metal2 10/2, Metal3 30/2 rectangles; a text on the same layer, datatype 25,
           names the pin and its position picks the shape it sits on.  Only the texts of the cell
           itself count (a slice's labels inside the column name slice nets, not column pins).
  power    VDD/VSS take every pin-datatype shape connected to a labelled one (rails, straps), traced
           through Metal1/Via1/Metal2/Via2/Metal3.
  size     the prBoundary 189/4 rectangle.
One file holds the library: every slice of every column (each once, in the order the columns first
use them, bottom-up) and then every column (in the library's order).
The LEF holds, per macro: CLASS BLOCK, ORIGIN 0 0, FOREIGN name 0 0, SIZE, pins (DIRECTION from the
CDL's *.PININFO), and OBS: every other shape on Metal1..Metal3, Via1, Via2 (merged, exact
rectangles, pin rectangles cut out so the pins stay reachable), plus Metal3 over the reserved VBIAS
line of every head row, full width, so no router ever uses it.

    python -m drokeep.views.lef [--spec FILE ...] [--gds build/gds] [--out lef/drokeep.lef] [--check]

`specs` below is the list of the library's column specs; a single spec is taken as a list of one.
"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist
from .. import spec as S
from .. import template as T
from ..files import write_if_changed

REPO = Path(__file__).resolve().parent.parent.parent
LEF_PATH = REPO / "lef" / "drokeep.lef"

# LEF layer -> (GDS layer, drawn datatype, pin datatype, text datatype)
METALS = {"Metal1": (8, 0, 2, 25), "Metal2": (10, 0, 2, 25), "Metal3": (30, 0, 2, 25)}
CUTS = {"Via1": (19, 0), "Via2": (29, 0)}
# conductor stack, bottom up, for tracing power nets
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
BOUNDARY = (189, 4)
POWER = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
NM = 1000  # database units (nm) per um


class LefError(ValueError):
    """The GDS or CDL does not follow the pin conventions; the message names the cell and pin."""


@dataclass
class Macro:
    name: str
    size: tuple                                  # (w, h) nm
    pins: dict = field(default_factory=dict)     # name -> {layer: [rect nm]}, in CDL order
    direction: dict = field(default_factory=dict)
    obs: dict = field(default_factory=dict)      # layer -> [rect nm]


# ---- geometry ---------------------------------------------------------------------------------

def _db():
    import klayout.db as db
    return db


def rects(region) -> list:
    """A merged Manhattan region as exact rectangles: horizontal slabs, then slabs with the same x
    span that touch vertically joined; sorted, so the text never depends on shape order."""
    db = _db()
    slabs = []
    for poly in region.merged().each():
        if not poly.is_box() and any(
                e.dx() != 0 and e.dy() != 0 for e in poly.each_edge()):
            raise LefError(f"non-Manhattan shape {poly}")
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = t.bbox()
            slabs.append((b.left, b.bottom, b.right, b.top))
    slabs.sort(key=lambda r: (r[0], r[2], r[1]))
    out = []
    for r in slabs:
        if out and out[-1][0] == r[0] and out[-1][2] == r[2] and out[-1][3] == r[1]:
            out[-1] = (r[0], out[-1][1], r[2], r[3])
        else:
            out.append(r)
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def _region(rs):
    db = _db()
    reg = db.Region()
    for x0, y0, x1, y1 in rs:
        reg.insert(db.Box(x0, y0, x1, y1))
    return reg


class CellGeom:
    """The flattened layers, the boundary and the cell's own pin labels of one GDS cell (nm); labels
    naming the cell's internal nets (`internal`: DYN, FOOT, ...) are not pins."""

    def __init__(self, gds, cell: str, internal=()):
        db = _db()
        self.gds, self.name = Path(gds), cell
        if not self.gds.is_file():
            raise LefError(f"{cell}: no GDS at {self.gds}")
        ly = db.Layout()
        ly.read(str(self.gds))
        self._layout = ly   # regions read from the layout lazily: keep it alive
        if abs(ly.dbu - 0.001) > 1e-12:
            raise LefError(f"{cell}: database unit {ly.dbu} um, expected 0.001")
        top = ly.cell(cell)
        if top is None:
            raise LefError(f"{cell}: no such cell in {self.gds}")

        def flat(layer, dt):
            li = ly.find_layer(layer, dt)
            return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))

        self.drawn = {m: flat(l, d) + flat(l, p) for m, (l, d, p, _) in METALS.items()}
        self.pin = {m: flat(l, p).merged() for m, (l, _, p, _) in METALS.items()}
        self.cut = {v: flat(l, d).merged() for v, (l, d) in CUTS.items()}
        bnd = rects(flat(*BOUNDARY))
        if len(bnd) != 1 or bnd[0][:2] != (0, 0):
            raise LefError(f"{cell}: prBoundary {BOUNDARY[0]}/{BOUNDARY[1]} must be one rectangle at the "
                           f"origin, found {bnd}")
        self.size = (bnd[0][2], bnd[0][3])
        self.labels = []          # (name, metal, x, y): texts of this cell only
        for m, (l, _, _, t) in METALS.items():
            li = ly.find_layer(l, t)
            if li is None:
                continue
            for s in top.shapes(li).each():
                if s.is_text() and s.text.string not in internal:
                    tr = s.text.trans.disp
                    self.labels.append((s.text.string, m, tr.x, tr.y))
        self.labels.sort()

    def picked(self, name, metal, x, y):
        """The pin-datatype polygon under a label (on its edge counts), or LefError."""
        db = _db()
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        hit = self.pin[metal].interacting(probe)
        if hit.is_empty():
            raise LefError(f"{self.name}: label {name} on {metal} at ({x / NM}, {y / NM}) sits on no "
                           f"{metal} pin shape")
        return hit

    def net(self, seeds: dict) -> dict:
        """Conductor polygons connected to the seed regions {layer: Region}, per layer."""
        db = _db()
        cond = {**{m: self.drawn[m].merged() for m in METALS}, **self.cut}
        cur = {k: cond[k].interacting(seeds[k]) if k in seeds else db.Region() for k in STACK}
        while True:
            nxt = {}
            for i, k in enumerate(STACK):
                r = cur[k].dup()
                for j in (i - 1, i + 1):
                    if 0 <= j < len(STACK):
                        r = r + cond[k].interacting(cur[STACK[j]])
                nxt[k] = r.merged()
            if all(nxt[k].count() == cur[k].count() and (nxt[k] ^ cur[k]).is_empty() for k in STACK):
                return cur
            cur = nxt

    def pins(self) -> dict:
        """{pin: {metal: merged pin Region}} from the labels; power nets through their connections."""
        db = _db()
        out = {}
        for name, metal, x, y in self.labels:
            out.setdefault(name, {}).setdefault(metal, db.Region())
            out[name][metal] = (out[name][metal] + self.picked(name, metal, x, y)).merged()
        for name in POWER:
            if name in out:
                conn = self.net(out[name])
                for m in METALS:
                    r = self.pin[m].interacting(conn[m])
                    if not r.is_empty():
                        out[name][m] = (out[name].get(m, db.Region()) + r).merged()
        # a pin shape claimed by two nets is a short in the layout
        names = sorted(out)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                for m in METALS:
                    if m in out[a] and m in out[b] and not (out[a][m] & out[b][m]).is_empty():
                        raise LefError(f"{self.name}: pins {a} and {b} share a {m} pin shape")
        return out


# ---- CDL pin info ------------------------------------------------------------------------------

def pininfo(cdl_text: str, cell: str) -> list:
    """[(pin, direction)] of .SUBCKT `cell` in its port order, directions from *.PININFO."""
    lines = cdl_text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].upper() == ".SUBCKT" and tok[1] == cell:
            ports = tok[2:]
            info = {}
            for nxt in lines[i + 1:]:
                if nxt.upper().startswith("*.PININFO"):
                    for item in nxt.split()[1:]:
                        p, _, d = item.partition(":")
                        info[p] = d.upper()
                elif nxt.startswith("+"):
                    ports += nxt[1:].split()
                else:
                    break
            missing = [p for p in ports if p not in info]
            if missing:
                raise LefError(f"{cell}: no *.PININFO direction for {missing[0]}")
            bad = [p for p in ports if info[p] not in DIRECTION]
            if bad:
                raise LefError(f"{cell}: *.PININFO direction {info[bad[0]]!r} of {bad[0]} is not I/O/B")
            extra = sorted(set(info) - set(ports))
            if extra:
                raise LefError(f"{cell}: *.PININFO names {extra[0]}, not a port")
            return [(p, DIRECTION[info[p]]) for p in ports]
    raise LefError(f"no .SUBCKT {cell} in the CDL")


# ---- macros ------------------------------------------------------------------------------------

def as_specs(specs) -> list:
    """A list of column specs from a list or from one spec."""
    if specs is None:
        return []
    return list(specs) if isinstance(specs, (list, tuple)) else [specs]


def spec_of(cell: str, specs):
    """The spec of the column named `cell`, or None (a slice, or a cell of no given column)."""
    return next((sp for sp in as_specs(specs) if sp.name == cell), None)


def vbias_rects(cell: str, specs) -> list:
    """The reserved Metal3 VBIAS line of every head row of `cell` (a head slice, or one of the columns
    `specs`), full width, as LEF rectangles (nm)."""
    ys = []
    sp = spec_of(cell, specs)
    if cell in T.HEADS:
        ys.append(T.SLOTS[T.VBIAS_SLOT])
    elif sp is not None:
        for it in netlist.column_instances(sp):
            if it["slice"] in T.HEADS:
                y = T.SLOTS[T.VBIAS_SLOT]
                ys.append(it["row"] * T.ROW_H + (T.ROW_H - y if it["mirrored"] else y))
    h = T.M3_W / 2
    return [(0, round((y - h) * NM), round(T.WIDTH * NM), round((y + h) * NM)) for y in ys]


def macro(gds, cell: str, cdl_text: str, reserve=(), internal=()) -> Macro:
    """One macro from its GDS and its CDL; `reserve`: Metal3 rectangles kept off limits (OBS);
    `internal`: labels that name internal nets, not pins."""
    g = CellGeom(gds, cell, internal)
    ports = pininfo(cdl_text, cell)
    shapes = g.pins()
    names = [p for p, _ in ports]
    for p in shapes:
        if p not in names:
            raise LefError(f"{cell}: GDS pin {p} is not a port of the CDL ({' '.join(names)})")
    for p in names:
        if p not in shapes:
            raise LefError(f"{cell}: CDL port {p} has no labelled pin shape in the GDS")
    m = Macro(cell, g.size)
    for p, d in ports:
        m.direction[p] = d
        m.pins[p] = {lay: rects(shapes[p][lay]) for lay in METALS if lay in shapes[p]}
    # OBS: all other metal (pins cut out), all vias, and the VBIAS track
    for lay in METALS:
        reg = g.drawn[lay].merged()
        if lay == "Metal3" and reserve:
            reg = (reg + _region(list(reserve))).merged()
        for p in names:
            if lay in shapes[p]:
                reg = reg - shapes[p][lay]
        rs = rects(reg)
        if rs:
            m.obs[lay] = rs
    for v in CUTS:
        rs = rects(g.cut[v])
        if rs:
            m.obs[v] = rs
    return m


def _um(nm: int) -> str:
    s = f"{nm / NM:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rect(r) -> str:
    return "RECT " + " ".join(_um(v) for v in r) + " ;"


def macro_text(m: Macro) -> str:
    out = [f"MACRO {m.name}",
           "  CLASS BLOCK ;",
           "  ORIGIN 0 0 ;",
           f"  FOREIGN {m.name} 0 0 ;",
           f"  SIZE {_um(m.size[0])} BY {_um(m.size[1])} ;",
           "  SYMMETRY X Y ;"]
    for p, layers in m.pins.items():
        out += [f"  PIN {p}",
                f"    DIRECTION {m.direction[p]} ;",
                f"    USE {POWER.get(p, 'SIGNAL')} ;",
                "    PORT"]
        for lay in METALS:
            if lay in layers:
                out.append(f"      LAYER {lay} ;")
                out += [f"        {_rect(r)}" for r in layers[lay]]
        out += ["    END", f"  END {p}"]
    out.append("  OBS")
    for lay in STACK:
        if lay in m.obs:
            out.append(f"    LAYER {lay} ;")
            out += [f"      {_rect(r)}" for r in m.obs[lay]]
    out += ["  END", f"END {m.name}", ""]
    return "\n".join(out)


def lef_text(macros) -> str:
    head = ["# Drokeep macros, generated by drokeep.views.lef from the GDS and the CDLs: do not edit.",
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            "", ""]
    return "\n".join(head) + "\n".join(macro_text(m) for m in macros) + "\nEND LIBRARY\n"


def cells(specs) -> list:
    """(cell, CDL text) of every macro in the file: the slices of every column, each once, in the order
    the columns (bottom-up) first use them, then every column in the given order."""
    specs = as_specs(specs)
    out, seen = [], set()
    for sp in specs:
        for sl in netlist.slice_names(sp):
            if sl not in seen:
                seen.add(sl)
                out.append((sl, netlist.slice_cdl(sl, sp)))
    return out + [(sp.name, netlist.column_cdl(sp)) for sp in specs]


def generate(specs, gds_dir) -> str:
    gds_dir = Path(gds_dir)
    specs = as_specs(specs)
    return lef_text([macro(gds_dir / f"{c}.gds", c, cdl, vbias_rects(c, specs), internal(c, specs))
                     for c, cdl in cells(specs)])


def internal(cell: str, specs) -> tuple:
    """The labels of a column that name its internal nets (not pins); none for a slice."""
    sp = spec_of(cell, specs)
    return tuple(n for ns in netlist.internal_nets(sp).values() for n in ns) if sp is not None else ()


def write(specs, out, dest=None) -> Path:
    """Regenerate the library's LEF from out/gds into `dest` (default out/lef/drokeep.lef, the copy the
    tests compare with the committed lef/drokeep.lef and the block reads); written only on change."""
    out = Path(out)
    dest = Path(dest) if dest else out / "lef" / "drokeep.lef"
    write_if_changed(dest, generate(specs, out / "gds"))
    return dest


# ---- check: LEF pins against GDS pin shapes ----------------------------------------------------

def parse(text: str) -> dict:
    """{macro: {'size': (w, h) nm, 'pins': {pin: {layer: [rect]}}, 'obs': {layer: [rect]}}}."""
    out = {}
    cur = pin = where = layer = None
    for raw in text.splitlines():
        ln = raw.split("#", 1)[0].strip()
        if not ln:
            continue
        tok = ln.replace(";", " ").split()
        k = tok[0]
        if k == "MACRO":
            cur = out.setdefault(tok[1], {"size": None, "pins": {}, "obs": {}})
            where = None
        elif cur is None:
            continue
        elif k == "SIZE":
            cur["size"] = (round(float(tok[1]) * NM), round(float(tok[3]) * NM))
        elif k == "PIN":
            pin = tok[1]
            cur["pins"].setdefault(pin, {})
            where = "pin"
        elif k == "OBS":
            where = "obs"
        elif k == "LAYER":
            layer = tok[1]
        elif k == "RECT":
            r = tuple(round(float(v) * NM) for v in tok[1:5])
            if len(r) != 4 or r[0] >= r[2] or r[1] >= r[3]:
                raise LefError(f"bad RECT line: {raw.strip()}")
            tgt = cur["pins"][pin] if where == "pin" else cur["obs"] if where == "obs" else None
            if tgt is None:
                raise LefError(f"RECT outside a PIN or OBS: {raw.strip()}")
            tgt.setdefault(layer, []).append(r)
        elif k == "END" and len(tok) > 1 and tok[1] == pin and where == "pin":
            where = None
        elif k == "END" and len(tok) > 1 and cur is not None and tok[1] in out and out[tok[1]] is cur:
            cur = None
    return out


def check(lef: str, gds_dir, names, specs=None) -> list:
    """Problems (empty when the LEF matches the GDS): the LEF's macros are exactly `names` (a macro of
    no cell, or one given twice, is a problem), and per macro the SIZE equals the prBoundary, each LEF
    pin rectangle lies on the GDS pin shapes of that pin on its layer, the LEF rectangles cover them,
    each GDS pin has its LEF pin, and no OBS rectangle overlaps a pin on the same layer."""
    got = parse(lef)
    bad = [f"{m}: MACRO of no cell of the library" for m in got if m not in names]
    bad += [f"{m}: MACRO given {n} times" for m, n in _macro_counts(lef).items() if n > 1]
    for cell in names:
        if cell not in got:
            bad.append(f"{cell}: no MACRO in the LEF")
            continue
        lm = got[cell]
        g = CellGeom(Path(gds_dir) / f"{cell}.gds", cell, internal(cell, specs))
        if lm["size"] != g.size:
            bad.append(f"{cell}: SIZE {lm['size']} nm, prBoundary {g.size} nm")
        shapes = g.pins()
        for p in sorted(shapes):
            if p not in lm["pins"]:
                bad.append(f"{cell}: GDS pin {p} has no LEF pin")
        for p in sorted(lm["pins"]):
            if p not in shapes:
                bad.append(f"{cell}: LEF pin {p} has no GDS pin shape")
                continue
            for lay in sorted(set(lm["pins"][p]) | set(shapes[p])):
                lr = _region(lm["pins"][p].get(lay, []))
                gr = shapes[p].get(lay, _region([]))
                off = lr - gr
                if not off.is_empty():
                    b = off.bbox()
                    bad.append(f"{cell}: LEF pin {p} on {lay} lies off its GDS pin shape by "
                               f"{off.area() / NM / NM:.6g} um2 near ({_um(b.left)}, {_um(b.bottom)})")
                miss = gr - lr
                if not miss.is_empty():
                    b = miss.bbox()
                    bad.append(f"{cell}: GDS pin {p} on {lay} not covered by its LEF pin near "
                               f"({_um(b.left)}, {_um(b.bottom)})")
        for r in vbias_rects(cell, specs):
            if not (_region([r]) - _region(lm["obs"].get("Metal3", []))).is_empty():
                bad.append(f"{cell}: the VBIAS line at y {_um((r[1] + r[3]) // 2)} is not blocked on Metal3")
        for lay, rs in sorted(lm["obs"].items()):
            allpins = _region([r for p in lm["pins"].values() for r in p.get(lay, [])])
            ov = _region(rs) & allpins
            if not ov.is_empty():
                bad.append(f"{cell}: OBS on {lay} overlaps a pin")
    return bad


def _macro_counts(text: str) -> dict:
    n = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)", text, re.M):
        n[m.group(1)] = n.get(m.group(1), 0) + 1
    return n


def main(argv=None) -> int:
    from ..kit import NoKit
    ap = argparse.ArgumentParser(prog="python -m drokeep.views.lef", description=__doc__.split("\n")[0])
    ap.add_argument("--spec", action="append", help="column spec, once per column (default: the library)")
    ap.add_argument("--gds", default="build/gds", help="folder of <cell>.gds")
    ap.add_argument("--out", default=str(LEF_PATH), help="LEF to write (default: the committed lef/drokeep.lef)")
    ap.add_argument("--check", action="store_true", help="only compare --out with the GDS pin shapes")
    a = ap.parse_args(argv)
    try:
        sp = S.load_library(a.spec)
        from .. import kit
        kit.root()          # a LEF of cells drawn for a kit that is not here says nokit
        names = [c for c, _ in cells(sp)]
        if not a.check:
            changed = write_if_changed(a.out, generate(sp, a.gds))
            print(f"{a.out}: {'written' if changed else 'unchanged'}")
        bad = check(Path(a.out).read_text(), a.gds, names, sp)
    except (S.SpecError, LefError) as e:
        print(f"error: {e}")
        return 1
    except NoKit as e:
        print(e)
        return 2
    for b in bad:
        print(b)
    print(f"LEF check: {'ok' if not bad else f'{len(bad)} problems'}")
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
