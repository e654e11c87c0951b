"""doc/<column>.md: the one-page datasheet of each column, doc/<column>.png its layout, and doc/README.md
the index of the library's columns.

Every figure on the page is read from a file or measured, never typed in:
- area from the template (drokeep.template: width x rows x row height);
- the picture rasterised from the column's GDS (build/gds/<column>.gds) by `picture` below;
- the pins' places from the column's macro in the LEF (lef/drokeep.lef);
- clk-to-out, transitions, setup/hold, internal energy and leakage from the committed Liberty files
  (lib/drokeep_typ_1p20V_25C.lib, lib/drokeep_slow_1p08V_125C.lib), each at the middle entry of its
  table (the spec's middle slew and middle load);
- the keeper ratio from a DC ngspice run of the schematic slices (keeper_ratio below);
- the papers' figures, as comparison only, parsed from the seed documents in shared/seeds/ and cited by
  title, section and caption or column (never by a file name or a line): on every
  page the conventional keeper's figures; on the 20- and 32-leg pages the seed paper's whole delay and
  power table (every keeper it lists) beside this column's figures.

Keeper ratio, defined: I_keeper / I_leg, both at DYN = VDD/2 at the stated corner.  I_keeper is the
drain current of the keeper PMOS of dk_head_<keeper> with its gate at 0 V (OUT low, |Vgs| = VDD), source
and bulk at VDD, drain at VDD/2 (|Vds| = VDD/2), precharge PMOS off (CLK = VDD).  I_leg is the current
that one AND2 leg of dk_pd2 (A = B = VDD) in series with the clock footer of dk_end (CLK = VDD) draws
from DYN at VDD/2, every other leg off.

The index (write_index) holds one row per column: legs, area, clk-to-out typ/slow, energy per cycle,
leakage, the worst setup and hold with the pin, each taken from the same figures as the pages.

The text is deterministic (no date, no machine path) and written only when it changes; the picture is
written only when its pixels change.
"""
import os
import re
import struct
import sys
import zlib
from pathlib import Path

from .. import kit
from .. import netlist as NL
from .. import entry
from .. import spec as S
from .. import template as T
from ..char import arcs
from ..char import liberty as LIB
from ..char import spice as SP
from . import verilog as VV

ROOT = Path(__file__).resolve().parent.parent.parent
LIB_DIR = ROOT / "lib"
DOC_DIR = ROOT / "doc"
INDEX = "README.md"


# the committed copy of the seed documents (tests/fixtures/seeds/SOURCE.md; a test keeps it equal to
# shared/seeds wherever that is present): a clone with no shared/ beside it still makes its datasheets
SEEDS_COPY = ROOT / "tests" / "fixtures" / "seeds"


def seeds_dir() -> Path:
    """The reference documents: $DROKEEP_SEEDS when set; else shared/seeds beside the repository, else
    the committed copy."""
    env = os.environ.get("DROKEEP_SEEDS")
    if env:
        p = Path(env)
        if not p.is_dir():
            raise FileNotFoundError(f"no seed documents at {p} (DROKEEP_SEEDS)")
        return p
    for p in (ROOT.parent / "shared" / "seeds", SEEDS_COPY):
        if p.is_dir():
            return p
    raise FileNotFoundError(f"no seed documents at {ROOT.parent / 'shared' / 'seeds'} nor {SEEDS_COPY}")


# ------------------------------------------------------------------------------------ figures

def area(spec) -> dict:
    rows = T.rows_of(spec.legs, spec.halves)
    h = round(rows * T.ROW_H, 6)
    return {"width_um": T.WIDTH, "height_um": h, "rows": rows, "sites": T.SITES,
            "area_um2": T.column_area(spec.legs, spec.halves)}


def _lib(corner, lib_dir=None):
    p = Path(lib_dir or LIB_DIR) / f"{S.LIB_NAME[corner]}.lib"
    if not p.exists():
        raise FileNotFoundError(f"no {corner} Liberty at {p} (python -m drokeep lib writes it)")
    return p, VV.load_liberty(p)


def pin_label(pins) -> str:
    """Pins as the page names them: runs of one letter with consecutive numbers joined (A0..A31)."""
    runs = []
    for p in pins:
        x, i = p[0], int(p[1:])
        if runs and runs[-1][0] == x and runs[-1][2] == i - 1:
            runs[-1][2] = i
        else:
            runs.append([x, i, i])
    return ", ".join(f"{x}{a}" if a == b else f"{x}{a}..{x}{b}" for x, a, b in runs)


def _pin_timing(cell_g, pin, related, ttypes):
    return [t for t in cell_g.one("pin", pin).sub("timing")
            if t.get("related_pin", "").strip('"') == related
            and t.get("timing_type", "combinational") in ttypes]


def liberty_figures(spec, corner, lib_dir=None) -> dict:
    """The datasheet's Liberty figures at one corner, each the middle entry of its table (ns, pJ, pW)."""
    path, lib = _lib(corner, lib_dir)
    sc = VV.time_scale(lib)
    c = VV.cell(lib, spec.name)
    co = VV.clk_to_out(lib, spec.name)
    f = {"lib": path.name, "library": lib.args[0]}
    f["slew_ns"] = float(co["cell_rise"].index_1[len(co["cell_rise"].index_1) // 2]) * sc
    f["load_pf"] = float(co["cell_rise"].index_2[len(co["cell_rise"].index_2) // 2])
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        f[k] = float(co[k].mid()) * sc
    # setup / hold: the largest over the data pins, and every pin whose entry it is (a Liberty that
    # gives every A pin the worst of its probed legs names them all)
    data = [p for p in NL.column_pins(spec) if p[0] in "AB"]
    for kind in ("setup", "hold"):
        for d in ("rise", "fall"):
            vals, edge = {}, None
            for p in data:
                cons, edges = VV.constraints(lib, spec.name, p)
                if (kind, d) in cons:
                    vals[p] = float(cons[(kind, d)].mid()) * sc
                    edge = edges[kind]
            if vals:
                top = max(vals.values())
                pins = [p for p in data if vals.get(p) == top]
                f[f"{kind}_{d}"] = (top, pin_label(pins), edge, pins)
    # pin CLK's shortest pulses (the middle CLK slew's entry, as every timing row) and its period
    clk = c.one("pin", "CLK")
    mpw = [t for t in clk.sub("timing") if t.get("timing_type", "").strip('"') == "min_pulse_width"]
    if len(mpw) != 1:
        raise VV.LibertyError(f"{spec.name} CLK: {len(mpw)} min_pulse_width groups, want 1")
    f["mpw_high"] = float(VV.table(lib, mpw[0].one("rise_constraint")).mid()) * sc
    f["mpw_low"] = float(VV.table(lib, mpw[0].one("fall_constraint")).mid()) * sc
    f["min_period"] = float(clk.attr("min_period")) * sc
    # internal energy: CLK->OUT arc (OUT switches) and pin CLK (OUT stays low)
    ip = [g for g in c.one("pin", "OUT").sub("internal_power")
          if g.get("related_pin", "").strip('"') == "CLK"]
    if len(ip) != 1:
        raise VV.LibertyError(f"{spec.name} OUT: {len(ip)} internal_power groups related to CLK, want 1")
    f["energy_rise"] = float(VV.table(lib, ip[0].one("rise_power")).mid())
    f["energy_fall"] = float(VV.table(lib, ip[0].one("fall_power")).mid())
    # the same edges at the table's far corner (slowest CLK, largest load), where they part
    f["energy_rise_far"] = float(VV.table(lib, ip[0].one("rise_power")).values[-1][-1])
    f["energy_fall_far"] = float(VV.table(lib, ip[0].one("fall_power")).values[-1][-1])
    ipc = c.one("pin", "CLK").sub("internal_power")
    if len(ipc) != 1:
        raise VV.LibertyError(f"{spec.name} CLK: {len(ipc)} internal_power groups, want 1")
    f["clk_energy_rise"] = float(VV.table(lib, ipc[0].one("rise_power")).mid())
    f["clk_energy_fall"] = float(VV.table(lib, ipc[0].one("fall_power")).mid())
    # leakage: each state's worst over its data states, in the data state the Liberty header names
    f["cell_leakage"] = float(c.attr("cell_leakage_power"))
    f["leakage"] = [(g.attr("when").strip('"'), float(g.attr("value"))) for g in c.sub("leakage_power")]
    states = LIB.leak_states(path.read_text()).get(spec.name, {})
    missing = [w for w, _ in f["leakage"] if w not in states]
    if missing:
        raise VV.LibertyError(f"{spec.name}: the Liberty header names no data state of leakage when {missing[0]}")
    f["leakage_state"] = {w: states[w] for w, _ in f["leakage"]}
    f["energy_unit"] = lib.get("leakage_power_unit", "").strip('"')
    return f


def keeper_ratio_deck(spec, corner) -> SP.Deck:
    """DC: the head slice with OUT low and DYN at VDD/2; one leg + footer with DYN at VDD/2."""
    vdd = S.CORNERS[corner][1]
    sl = "".join(NL.spice_from_cdl(NL.slice_cdl(n, spec)) for n in
                 ("dk_end", "dk_pd2", f"dk_head_{spec.keeper}"))
    body = "\n".join([
        ".include slices.spice",
        f"VVDD vdd 0 {vdd:g}",
        "VVSS vss 0 0",
        f"VON on 0 {vdd:g}",
        f"VDYNK dynk 0 {vdd / 2:g}",
        f"VDYNL dynl 0 {vdd / 2:g}",
        "* keeper: CLK high (precharge off), OUT low (keeper gate at 0 V)",
        f"XH dynk on vss vdd vss dk_head_{spec.keeper}",
        "* one leg on (A0 = B0 = 1, leg 1 off) through the footer (CLK high)",
        "XP dynl foot foot on on vss vss vdd vss dk_pd2",
        "XE foot on dyne vdd vss dk_end",
        ".control",
        "op",
        "let ik = i(VDYNK)",
        "let il = -i(VDYNL)",
        'echo "DKM ik = $&ik"',
        'echo "DKM il = $&il"',
        ".endc"])
    return SP.Deck(name=f"keeper_ratio_{corner}", corner=corner, body=body, measures=("ik", "il"),
                   files={"slices.spice": sl})


def build_root() -> Path:
    env = os.environ.get("DROKEEP_BUILD")
    return Path(env) if env else ROOT / "build"


def keeper_ratio(spec, corner, out=None) -> dict:
    r = SP.run(keeper_ratio_deck(spec, corner),
               Path(out or build_root()) / "datasheet" / spec.name / f"keeper_{corner}")
    return {"i_keeper_ua": r["ik"] * 1e6, "i_leg_ua": r["il"] * 1e6, "ratio": r["ik"] / r["il"]}


# ---------------------------------------------------------------------------- the papers' tables

# A section heading of a seed document: a Roman or dotted Arabic number, then a short title with no full
# stop ('VI. SIMULATION RESULTS SUMMARY', '3. Simulation Result and Performance Analysis'); a numbered
# sentence of a list ('1. It should track the process corner, ...') is not one.
SECTION = re.compile(r"^(?:[IVX]+|\d+(?:\.\d+)*)\.\s+[A-Z][^.]{0,80}$")


def _title(text: str) -> str:
    """The first non-empty line in mixed case (a journal's name in capitals may come first)."""
    return next(ln.strip() for ln in text.splitlines() if ln.strip() and ln.strip() != ln.strip().upper())


def _section(lines: list, i: int) -> str:
    """The nearest section heading at or above line i (0-based), or ''."""
    return next((lines[k].strip() for k in range(i, -1, -1) if SECTION.match(lines[k].strip())), "")


def seed_documents() -> list:
    """[(title, lines)] of the reference documents, in the order of their titles: a document is known by
    its title, never by its file name (the folder may name and rename its copies as it likes)."""
    d = seeds_dir()
    docs = [(_title(f.read_text()), f.read_text().splitlines()) for f in d.glob("*.txt")]
    titles = [t for t, _ in docs]
    dup = sorted({t for t in titles if titles.count(t) > 1})
    if dup:
        raise ValueError(f"two seed documents in {d} have the title {dup[0]!r}")
    return sorted(docs)


def paper_conventional() -> list[dict]:
    """The papers' figures for a conventional keeper, parsed from the seed documents (comparison only).
    Each: title, section, line (inside the document, for ordering only), where (how the page cites the
    table: section and caption or column, never a file name or line), rows [(parameter, value)]."""
    out = []
    for title, lines in seed_documents():
        # a tab-separated table whose header row has a 'Conventional Keeper' column
        for i, ln in enumerate(lines):
            cols = ln.split("\t")
            hit = [j for j, c in enumerate(cols) if re.match(r"conventional keeper", c.strip(), re.I)]
            if hit and len(cols) > 2:
                j = hit[0]
                rows = []
                for r in lines[i + 1:]:
                    rc = r.split("\t")
                    if len(rc) != len(cols):
                        break
                    rows.append((rc[0].strip(), rc[j].strip()))
                sec = _section(lines, i)
                out.append({"title": title, "section": sec, "line": i + 1,
                            "where": (f"section '{sec}', " if sec else "")
                                     + f"the table with the column '{cols[j].strip()}'",
                            "rows": rows})
        # a table row named 'Standard keeper' under a header row, captioned 'Table N: ...'
        for i, ln in enumerate(lines):
            cols = ln.split("\t")
            if len(cols) > 2 and re.match(r"standard keeper$", cols[0].strip(), re.I):
                top = next((k for k in range(i - 1, -1, -1) if len(lines[k].split("\t")) != len(cols)), -1) + 1
                hdr = lines[top].split("\t")
                cap = next((lines[k].strip() for k in range(i, min(i + 12, len(lines)))
                            if re.match(r"^Table\s+\d+", lines[k].strip())), "")
                if not cap:
                    raise ValueError(f"{title}: the table with the row {cols[0].strip()!r} has no caption "
                                     "to cite it by")
                sec = _section(lines, top)
                out.append({"title": title, "section": sec, "line": i + 1,
                            "where": (f"section '{sec}', " if sec else "") + f"the table '{cap}', row '{cols[0].strip()}'",
                            "rows": [(h.strip(), c.strip()) for h, c in zip(hdr[1:], cols[1:])]})
    if not out:
        raise ValueError(f"no conventional-keeper table found in {seeds_dir()}")
    return out


def paper_keeper_table() -> list[dict]:
    """The seed paper's delay and power table, whole: every tab-separated table of the seed documents
    whose header row has a 'Conventional Keeper' column (comparison only).  Each: title, section, line
    (for ordering only), where (section and the column that names the table), header (the header row's
    cells), rows (lists of cells, as many as the header)."""
    out = []
    for title, lines in seed_documents():
        for i, ln in enumerate(lines):
            cols = [c.strip() for c in ln.split("\t")]
            hit = [c for c in cols if re.match(r"conventional keeper", c, re.I)]
            if len(cols) > 2 and hit:
                rows = []
                for r in lines[i + 1:]:
                    rc = r.split("\t")
                    if len(rc) != len(cols):
                        break
                    rows.append([c.strip() for c in rc])
                sec = _section(lines, i)
                out.append({"title": title, "section": sec, "line": i + 1,
                            "where": (f"section '{sec}', " if sec else "") + f"the table with the column '{hit[0]}'",
                            "header": cols, "rows": rows})
    if not out:
        raise ValueError(f"no keeper table with a 'Conventional Keeper' column found in {seeds_dir()}")
    return out


# ------------------------------------------------------------------------------------ pins, text

def _t(ns: float) -> str:
    return f"{ns * 1000:.1f} ps"


def pin_places(spec, lef_text=None) -> list:
    """[(pins, direction, where)] of the column from its LEF macro (lef/drokeep.lef): each signal pin's
    layer and the edges its shapes touch; neighbouring pins that sit alike are one row (A0..A3)."""
    from . import lef as LEF
    text = lef_text if lef_text is not None else LEF.LEF_PATH.read_text()
    m = LEF.parse(text).get(spec.name)
    if m is None:
        raise FileNotFoundError(f"no macro {spec.name} in {LEF.LEF_PATH} (python -m drokeep views writes it)")
    w, h = m["size"]
    dirs = {p: d for p, d in re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;",
                                         text.split(f"MACRO {spec.name}\n")[1], re.M)}
    rows = []
    for p in NL.column_pins(spec):
        if p in ("VDD", "VSS"):
            continue
        where = []
        for layer, rs in m["pins"][p].items():
            edges = [e for e, hit in (("left", any(r[0] <= 0 for r in rs)), ("right", any(r[2] >= w for r in rs)),
                                      ("bottom", any(r[1] <= 0 for r in rs)), ("top", any(r[3] >= h for r in rs)))
                     if hit]
            where.append(f"{layer}, {' and '.join(edges)} edge{'s' if len(edges) > 1 else ''}"
                         + (" (runs through)" if {"left", "right"} <= set(edges) else ""))
        rows.append([p, dirs[p].lower(), "; ".join(where)])
    out = []
    for p, d, wh in rows:
        if out and out[-1][1:] == [d, wh] and p[0] == out[-1][0][0] and p[0] in "AB":
            out[-1][0] = out[-1][0].split("..")[0] + f"..{p}"
        else:
            out.append([p, d, wh])
    return [tuple(r) for r in out]


# --------------------------------------------------------------------------------- the picture
# The column's layout rasterised from its GDS: each layer's merged shapes as exact rectangles (the LEF
# writer's), a pixel taking a layer's colour when its centre lies inside, the layers blended in this
# order over white with integer arithmetic (so the pixels never depend on the machine), written as an
# 8-bit RGB PNG with zlib alone (no imaging library).  The committed doc/<column>.png is compared pixel
# by pixel.

PX_NM = 30                     # one pixel = 0.03 um (the site width and the row height are whole pixels)
# (name, GDS layer, datatype, RGB, opacity of 255), drawn bottom up
LAYERS = (("NWell", 31, 0, (235, 215, 120), 120),
          ("Activ", 1, 0, (30, 150, 30), 150),
          ("GatPoly", 5, 0, (215, 30, 30), 170),
          ("Metal1", 8, 0, (30, 80, 220), 110),
          ("Metal2", 10, 0, (190, 40, 190), 100),
          ("Metal3", 30, 0, (240, 140, 0), 100))
COLOUR_NAMES = {"NWell": "yellow", "Activ": "green", "GatPoly": "red", "Metal1": "blue", "Metal2": "magenta",
                "Metal3": "orange"}


def picture_size(spec) -> tuple:
    """(width, height) in pixels of the column's picture: its prBoundary at PX_NM."""
    a = area(spec)
    return round(a["width_um"] * 1000) // PX_NM, round(a["height_um"] * 1000) // PX_NM


def _first_centre(x: int) -> int:
    """The first pixel index whose centre (i + 1/2) * PX_NM lies at or past x (nm)."""
    return -(-(2 * x - PX_NM) // (2 * PX_NM))


def blend(below, colour, alpha):
    """One channel (or an array of them) of `colour` at opacity alpha/255 over `below`, rounded."""
    return (below * (255 - alpha) + colour * alpha + 127) // 255


def picture(gds, cell: str):
    """The layout of `cell` in `gds` as a (height, width, 3) uint8 array, top row first."""
    import numpy as np
    from . import lef as LEF
    g = LEF.CellGeom(gds, cell)
    w, h = g.size[0] // PX_NM, g.size[1] // PX_NM
    img = np.full((h, w, 3), 255, dtype=np.int32)
    ly = g._layout
    top = ly.cell(cell)
    import klayout.db as db
    for _name, layer, dt, rgb, alpha in LAYERS:
        li = ly.find_layer(layer, dt)
        if li is None:
            continue
        mask = np.zeros((h, w), dtype=bool)
        for x0, y0, x1, y1 in LEF.rects(db.Region(top.begin_shapes_rec(li))):
            # pixel columns i with x0 <= (i + 1/2) P < x1, rows counted from the bottom likewise
            i0, i1 = max(0, _first_centre(x0)), min(w, _first_centre(x1))
            j0, j1 = max(0, _first_centre(y0)), min(h, _first_centre(y1))
            if i0 < i1 and j0 < j1:
                mask[h - j1:h - j0, i0:i1] = True
        for k in range(3):
            ch = img[:, :, k]
            ch[mask] = blend(ch[mask], rgb[k], alpha)
    return img.astype(np.uint8)


def png_bytes(img) -> bytes:
    """An 8-bit RGB PNG of the array, no filter, zlib level 9."""
    h, w, _ = img.shape
    raw = b"".join(b"\x00" + img[r].tobytes() for r in range(h))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0))
            + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def png_pixels(data: bytes):
    """(width, height, RGB bytes row by row) of a PNG written by png_bytes (filter 0 only)."""
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError("not a PNG")
    pos, idat = 8, b""
    w = h = None
    while pos < len(data):
        n, kind = struct.unpack(">I4s", data[pos:pos + 8])
        body = data[pos + 8:pos + 8 + n]
        if kind == b"IHDR":
            w, h, depth, ctype = struct.unpack(">IIBB", body[:10])
            if (depth, ctype) != (8, 2):
                raise ValueError("not an 8-bit RGB PNG")
        elif kind == b"IDAT":
            idat += body
        pos += 12 + n
    raw = zlib.decompress(idat)
    stride = 3 * w + 1
    if len(raw) != stride * h or any(raw[r * stride] != 0 for r in range(h)):
        raise ValueError("PNG rows not unfiltered")
    return w, h, b"".join(raw[r * stride + 1:(r + 1) * stride] for r in range(h))


def write_picture(spec, gds_dir, dest) -> bool:
    """Write the column's picture to dest unless dest already holds the same pixels; True when written."""
    img = picture(Path(gds_dir) / f"{spec.name}.gds", spec.name)
    dest = Path(dest)
    h, w, _ = img.shape
    if dest.is_file():
        try:
            if png_pixels(dest.read_bytes()) == (w, h, img.tobytes()):
                return False
        except (ValueError, zlib.error, struct.error):
            pass
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_suffix(".png.tmp")
    tmp.write_bytes(png_bytes(img))
    tmp.replace(dest)
    return True


# ------------------------------------------------------------------------------------ the page

def figures(spec, out=None, lib_dir=None) -> dict:
    """Every figure of the page, by name (what `python -m drokeep figures` prints)."""
    f = {"area": area(spec), "pins": pin_places(spec)}
    for c in S.CORNERS:
        f[c] = liberty_figures(spec, c, lib_dir)
        f[f"keeper_{c}"] = keeper_ratio(spec, c, out)
    return f


def table_legs(table: dict) -> list:
    """The leg counts the paper's table gives a delay for ('Delay (20 legs)' ...)."""
    return [int(m.group(1)) for r in table["rows"] for m in [re.match(r"delay \((\d+) legs\)", r[0], re.I)] if m]


def _ours(spec, fig, others) -> list:
    """(pattern on the paper's parameter, our figure) for the comparison tables; first match wins."""
    ty, sl, a = fig["typ"], fig["slow"], fig["area"]
    kr = fig["keeper_typ"]["ratio"]

    def delay(m):
        n = int(m.group(1))
        if n == spec.legs:
            return f"{_t(ty['cell_rise'])} typ, {_t(sl['cell_rise'])} slow (clk-to-out rise, slowest probed leg)"
        if n in (others or {}):
            return f"- ({n} legs: [{others[n]}]({others[n]}.md))"
        return "-"
    return [(r"^number of legs", lambda m: f"{spec.legs}"),
            (r"^delay \((\d+) legs\)", delay),
            (r"delay", lambda m: f"{_t(ty['cell_rise'])} (clk-to-out rise, {spec.legs} legs, typ)"),
            (r"keeper ratio", lambda m: f"{kr:.3f} (typ, defined above)"),
            (r"^power", lambda m: f"{_fj(ty['energy_rise'] + ty['energy_fall'])} per switching cycle (typ; an "
                                  "energy per cycle, not a power)"),
            (r"area", lambda m: f"{a['area_um2']:.2f} um2 ({spec.legs} legs)")]


def _our(ours, k) -> str:
    for pat, fn in ours:
        m = re.search(pat, k, re.I)
        if m:
            return fn(m)
    return "-"


def _fj(pj: float) -> str:
    return f"{pj * 1000:.2f} fJ"


def probed_sentence(spec) -> str:
    """The page's sentence naming the legs its CLK->OUT figures, CLK high pulse and period are the worst of."""
    legs = arcs.arc_legs(spec)
    names = ", ".join(str(x) for x in legs[:-1]) + f" and {legs[-1]}"
    return ("Probed legs: every CLK->OUT figure (clk-to-out, transitions, the edges' energies), the shortest CLK "
            f"high and the shortest period are the worst over legs {names}, each alone on (the legs nearest "
            "and farthest from each dynamic node's footer and head, and a middle one); the Liberty header names "
            "the leg that sets each table and the most it lies over leg 0.")


def render(spec, fig: dict, papers: list, tables=(), others=None) -> str:
    """The page.  papers: paper_conventional(); tables: paper_keeper_table(), printed whole (every keeper
    beside this column) when they give a delay for this column's leg count, in place of their
    conventional column; others: {legs: column name} of the library, for the cross references."""
    a = fig["area"]
    corners = list(S.CORNERS)
    cond = {c: f"{S.CORNERS[c][0]} {S.CORNERS[c][1]:.2f} V {S.CORNERS[c][2]:g} C" for c in corners}
    ty = fig["typ"]
    legs = " | ".join(f"(A{i} & B{i})" for i in range(spec.legs)) if spec.legs <= 4 else \
        f"(A0 & B0) | (A1 & B1) | ... | (A{spec.legs - 1} & B{spec.legs - 1})"
    nodes = "one dynamic node" if spec.halves == 1 else f"{spec.halves} dynamic nodes of {spec.legs // spec.halves} legs"
    pw, ph = picture_size(spec)
    L = [f"# {spec.name}: {spec.legs}-leg domino read column, {spec.keeper} keeper",
         "",
         f"Generated by `drokeep.views.datasheet` from `specs/{Path(spec.source).name}`, "
         f"`lib/{fig['typ']['lib']}`, `lib/{fig['slow']['lib']}`, `lef/drokeep.lef`, the column's GDS and "
         "DC ngspice runs; do not edit. Timing and power figures are the Liberty's middle table entries: "
         f"CLK transition {ty['slew_ns'] * 1000:g} ps (20-80 %), OUT load {ty['load_pf'] * 1000:g} fF. "
         f"Index of the library: [README.md]({INDEX}).",
         "",
         "## Function",
         "",
         f"CLK low precharges the dynamic node{'s' if spec.halves > 1 else ''}: OUT = 0. CLK high evaluates: "
         f"OUT = {legs}. Once OUT has risen it stays 1 until CLK falls. Data inputs must be stable from setup "
         f"before CLK rises until hold after CLK falls. Structure: {nodes}"
         + (f", merged by a NAND2." if spec.halves > 1 else ", output inverter."),
         "",
         "## Pins",
         "",
         "| pin | direction | where |",
         "|---|---|---|"]
    for p, d, wh in fig["pins"]:
        L.append(f"| {p} | {d} | {wh} |")
    L += ["| VDD, VSS | supply | Metal1 rails on row edges, Metal2 straps |",
          "",
          "## Size",
          "",
          f"{a['width_um']:g} um x {a['height_um']:g} um = {a['area_um2']:.2f} um2 "
          f"({a['sites']} sites of {T.SITE_W:g} um x {a['rows']} rows of {T.ROW_H:g} um).",
          "",
          f"![layout of {spec.name}]({spec.name}.png)",
          "",
          f"The layout from its GDS ({pw} x {ph} pixels of {PX_NM / 1000:g} um, VSS rail at the bottom): "
          + ", ".join(f"{n} {COLOUR_NAMES[n]}" for n, *_ in LAYERS) + ".",
          "",
          "## Timing",
          "",
          "| figure | " + " | ".join(f"{c} ({cond[c]})" for c in corners) + " |",
          "|---|" + "---|" * len(corners)]

    def row(name, fn):
        L.append(f"| {name} | " + " | ".join(fn(fig[c]) for c in corners) + " |")

    row("clk-to-out, OUT rise (CLK rise, evaluate, slowest probed leg)", lambda f: _t(f["cell_rise"]))
    row("clk-to-out, OUT fall (CLK fall, precharge)", lambda f: _t(f["cell_fall"]))
    row("OUT rise transition (20-80 %)", lambda f: _t(f["rise_transition"]))
    row("OUT fall transition (20-80 %)", lambda f: _t(f["fall_transition"]))
    for (kind, d), nm in CONSTRAINT_ROWS.items():
        key = f"{kind}_{d}"
        if key in ty:
            e = "rise" if ty[key][2] == "rising" else "fall"
            row(nm.format(e=e) + " (largest over A/B)", lambda f, k=key: f"{_t(f[k][0])} ({f[k][1]})")
    row("CLK high, shortest (min_pulse_width, each probed leg evaluates)", lambda f: _t(f["mpw_high"]))
    row("CLK low, shortest (min_pulse_width, every leg on, precharge)", lambda f: _t(f["mpw_low"]))
    row("clock period, shortest (min_period, any CLK slew)", lambda f: _t(f["min_period"]))
    L += ["",
          "Setup and hold: the largest middle entry of the Liberty's constraint tables over the data pins, "
          "with every pin whose entry it is.",
          "",
          "Shortest CLK pulses, OUT at the tables' largest load: high, until each probed leg alone brings OUT to "
          "90 % of VDD; low, until every dynamic node regains 90 % of VDD after every leg was on. Shortest "
          "period: a 50 % duty clock at the slowest CLK slew over three evaluations (every leg on, each probed "
          "leg alone, none).",
          "",
          probed_sentence(spec),
          "",
          "## Power",
          "",
          "Internal energy (supply energy less the energy that charges the OUT load), per edge and per cycle.",
          "",
          "| figure | " + " | ".join(corners) + " |",
          "|---|" + "---|" * len(corners)]
    row("evaluate edge, OUT rising (CLK->OUT rise_power)", lambda f: _fj(f["energy_rise"]))
    row("precharge edge, OUT falling (CLK->OUT fall_power)", lambda f: _fj(f["energy_fall"]))
    row("cycle with OUT switching (sum of the two)", lambda f: _fj(f["energy_rise"] + f["energy_fall"]))
    far = f"CLK {spec.slews_ns[-1] * 1000:.0f} ps, load {spec.loads_pf[-1] * 1000:.0f} fF"
    row(f"evaluate edge at {far}", lambda f: _fj(f["energy_rise_far"]))
    row(f"precharge edge at {far}", lambda f: _fj(f["energy_fall_far"]))
    row("cycle with OUT staying low (pin CLK rise + fall)", lambda f: _fj(f["clk_energy_rise"] + f["clk_energy_fall"]))
    whens = [w for w, _ in ty["leakage"]]
    for k, w in enumerate(whens):
        row(f"leakage when `{_short_when(w, spec)}`, worst data state".replace("|", "\\|"),
            lambda f, k=k: f"{f['leakage'][k][1]:.1f} pW")
    row("leakage, cell_leakage_power (the largest state)", lambda f: f"{f['cell_leakage']:.1f} pW")
    L += ["",
          "Leakage: VDD x I(VDD) at the DC operating point, in three states named by CLK and OUT (the Liberty's "
          "`when`). Each figure is the worst (largest) over every state of the data inputs its `when` covers: "
          "any in precharge (`!CLK`); no leg with A and B high when every leg is off (`CLK&!OUT`); at least one "
          "such leg with OUT high (`CLK&OUT`). cell_leakage_power is the largest of the three.",
          "",
          "## Leakage data states",
          "",
          "The state of the data inputs in which each leakage figure above is found, as the Liberty header names "
          "it (A and B of each leg, legs numbered from the bottom):",
          "",
          "| leakage when | " + " | ".join(corners) + " |",
          "|---|" + "---|" * len(corners)]
    for w in whens:
        L.append(f"| `{_short_when(w, spec)}` | " + " | ".join(fig[c]["leakage_state"][w] for c in corners) + " |")
    L += ["",
          "## Keeper ratio",
          "",
          "I_keeper / I_leg, both at DYN = VDD/2. I_keeper: the keeper PMOS with its gate at 0 V (OUT low, "
          "|Vgs| = VDD), |Vds| = VDD/2, precharge off. I_leg: one AND2 leg (A = B = VDD) in series with the "
          "clock footer (CLK = VDD), every other leg off. DC ngspice run of the schematic slices.",
          "",
          "| corner | I_keeper | I_leg | keeper ratio |",
          "|---|---|---|---|"]
    for c in corners:
        k = fig[f"keeper_{c}"]
        L.append(f"| {c} ({cond[c]}) | {k['i_keeper_ua']:.2f} uA | {k['i_leg_ua']:.2f} uA | {k['ratio']:.3f} |")
    ours = _ours(spec, fig, others)
    whole = [tb for tb in tables if spec.legs in table_legs(tb)]
    if whole:
        L += ["",
              "## The seed paper's delay and power table beside ours (comparison only)",
              "",
              "Other processes, circuits and conditions: printed beside this column's figures as comparison "
              "only, not as targets."]
        for tb in whole:
            L += ["",
                  f"From *{tb['title']}*, {tb['where']}, every column as the paper "
                  "prints it:",
                  "",
                  "| " + " | ".join(tb["header"]) + f" | ours: {spec.name} (conventional keeper, this kit; "
                  "comparison only) |",
                  "|---|" + "---|" * len(tb["header"])]
            for r in tb["rows"]:
                L.append("| " + " | ".join(r) + f" | {_our(ours, r[0])} |")
    done = {(tb["title"], tb["line"]) for tb in whole}
    rest = [p for p in papers if (p["title"], p["line"]) not in done]
    if rest:
        L += ["",
              "## The papers' conventional keeper (comparison only)",
              "",
              "Other processes, circuits and conditions: printed beside ours as comparison only, not as targets."]
        for p in rest:
            L += ["",
                  f"From *{p['title']}*, {p['where']}:",
                  "",
                  "| parameter | paper (comparison only) | ours, for comparison only |",
                  "|---|---|---|"]
            for k, v in p["rows"]:
                L.append(f"| {k} | {v} | {_our(ours, k)} |")
    return "\n".join(L) + "\n"


CONSTRAINT_ROWS = {("setup", "rise"): "setup, rising data to CLK {e}", ("setup", "fall"): "setup, falling data to CLK {e}",
                   ("hold", "rise"): "hold, rising data after CLK {e}", ("hold", "fall"): "hold, falling data after CLK {e}"}


def _short_when(w: str, spec) -> str:
    """A leakage state's `when` for the page: the OR of every leg written out up to 4 legs, else as
    `OR(Ai&Bi)`."""
    legs = "(" + "|".join(f"(A{i}&B{i})" for i in range(spec.legs)) + ")"
    if spec.legs <= 4 or legs not in w:
        return w
    return w.replace(legs, f"(OR of (Ai&Bi), i = 0..{spec.legs - 1})")


def library_columns(specs=None) -> dict:
    """{legs: column name} of the library (the cross references between pages)."""
    return {sp.legs: sp.name for sp in (specs or S.load_library())}


def page(spec, fig: dict, specs=None) -> str:
    """The page of one column from its figures, with the papers' tables parsed from the seed files."""
    return render(spec, fig, paper_conventional(), paper_keeper_table(), library_columns(specs))


def write(spec, out=None, lib_dir=None, dest=None) -> Path:
    """Write doc/<column>.md (or dest) and its picture doc/<column>.png (beside dest), each only on
    change; the picture is drawn from out/gds (out: the build root)."""
    gds = Path(out or build_root()) / "gds"
    text = page(spec, figures(spec, out, lib_dir))
    dest = Path(dest) if dest else DOC_DIR / f"{spec.name}.md"
    write_picture(spec, gds, dest.parent / f"{spec.name}.png")
    VV.write_if_changed(dest, text)
    return dest


# ------------------------------------------------------------------------------------- the index

def index_figures(spec, lib_dir=None) -> dict:
    """One index row's figures: those of the page, from the same Liberty readings."""
    f = {"area": area(spec)}
    for c in S.CORNERS:
        f[c] = liberty_figures(spec, c, lib_dir)
    return f


def worst(fig: dict, kind: str):
    """(value ns, pins, data edge, corner) of the largest `kind` ('setup' or 'hold') over both corners
    and both data edges; ties go to the first corner, then the rising edge."""
    best = None
    for c in S.CORNERS:
        for d in ("rise", "fall"):
            k = f"{kind}_{d}"
            if k in fig[c]:
                v, pins = fig[c][k][0], fig[c][k][1]
                if best is None or v > best[0]:
                    best = (v, pins, d, c)
    return best


def render_index(specs, figs: dict) -> str:
    """doc/README.md: one row per column, each linking its page."""
    corners = list(S.CORNERS)
    ty = figs[specs[0].name]["typ"]
    L = ["# Drokeep datasheets",
         "",
         "Generated by `drokeep.views.datasheet` from the column specs, "
         + ", ".join(f"`lib/{figs[specs[0].name][c]['lib']}`" for c in corners)
         + " and the template; do not edit. One page per column of the library; every figure is the page's "
           "(the Liberty's middle table entries: CLK transition "
         f"{ty['slew_ns'] * 1000:g} ps, OUT load {ty['load_pf'] * 1000:g} fF). Clk-to-out: CLK rise to OUT "
         "rise with the slowest probed leg alone on (each page names its probed legs). Energy per cycle: "
         "internal energy of an evaluate and a precharge edge with "
         "OUT switching. Leakage: cell_leakage_power (the largest of the Liberty's three states, each the worst "
         "over the data inputs its `when` covers). Worst setup and "
         "hold: the largest over the data pins, both data edges and both corners, with the pin, the data "
         "edge and the corner. Conditions: "
         + ", ".join(f"{c} = {S.CORNERS[c][0]} {S.CORNERS[c][1]:.2f} V {S.CORNERS[c][2]:g} C" for c in corners) + ".",
         "",
         "| column | legs | dynamic nodes | area | clk-to-out typ | clk-to-out slow | energy per cycle typ "
         "| energy per cycle slow | leakage typ | leakage slow | worst setup | worst hold |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for sp in specs:
        f = figs[sp.name]
        cells = [f"[{sp.name}]({sp.name}.md)", f"{sp.legs}", f"{sp.halves}", f"{f['area']['area_um2']:.2f} um2"]
        cells += [_t(f[c]["cell_rise"]) for c in corners]
        cells += [_fj(f[c]["energy_rise"] + f[c]["energy_fall"]) for c in corners]
        cells += [f"{f[c]['cell_leakage']:.1f} pW" for c in corners]
        for kind in ("setup", "hold"):
            w = worst(f, kind)
            cells.append("-" if w is None else f"{_t(w[0])} ({w[1]}, {'rising' if w[2] == 'rise' else 'falling'} "
                                               f"data, {w[3]})")
        L.append("| " + " | ".join(cells) + " |")
    L += ["",
          "The 20- and 32-leg pages print the seed paper's delay and power table beside their figures "
          "(comparison only). Speed, area and energy against the targets and the yardstick: "
          "[performance.md](performance.md), [yardstick.md](yardstick.md)."]
    return "\n".join(L) + "\n"


def write_index(specs, out=None, lib_dir=None, dest=None) -> Path:
    """Write doc/README.md (or dest), the index of the columns `specs`, only on change."""
    specs = list(specs) if isinstance(specs, (list, tuple)) else [specs]
    figs = {sp.name: index_figures(sp, lib_dir) for sp in specs}
    dest = Path(dest) if dest else DOC_DIR / INDEX
    VV.write_if_changed(dest, render_index(specs, figs))
    return dest


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="write the columns' datasheets and their index (doc/)")
    ap.add_argument("--spec", action="append", help="column spec, once per column (default: the library)")
    ap.add_argument("--out", help="build root with gds/ (default $DROKEEP_BUILD or build/)")
    ap.add_argument("--lib-dir")
    ap.add_argument("--dest", help="write one column's page here (with one --spec; default the default column)")
    a = ap.parse_args(argv)

    def body():
        specs = S.load_library(a.spec or ([S.DEFAULT] if a.dest else None))
        kit.root()  # nokit before anything: the keeper ratio is an ngspice run
        if a.dest:
            if len(specs) != 1:
                raise S.SpecError("spec", "--dest takes one column")
            print(write(specs[0], a.out, lib_dir=a.lib_dir, dest=a.dest))
            return 0
        for sp in specs:
            print(write(sp, a.out, lib_dir=a.lib_dir))
        print(write_index(specs, a.out, lib_dir=a.lib_dir))
        return 0
    return entry.run(body, (FileNotFoundError, VV.LibertyError))


if __name__ == "__main__":
    sys.exit(main())
