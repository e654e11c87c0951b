"""doc/<column>.md: the one-page datasheet of a column.

Every figure on the page is read from a file or measured, never typed in:
- area from the template (drokeep.template: width x rows x row height);
- clk-to-out, transitions, setup/hold, internal energy and leakage from the committed Liberty files
  (lib/drokeep_typ_1p20V_25C.lib, lib/drokeep_slow_1p08V_125C.lib), each at the middle entry of its
  table (the spec's middle slew and middle load);
- the keeper ratio from a DC ngspice run of the schematic slices (keeper_ratio below);
- the papers' figures, as comparison only, parsed from the seed documents in shared/seeds/.

Keeper ratio, defined: I_keeper / I_leg, both at DYN = VDD/2 at the stated corner.  I_keeper is the
drain current of the keeper PMOS of dk_head_<keeper> with its gate at 0 V (OUT low, |Vgs| = VDD), source
and bulk at VDD, drain at VDD/2 (|Vds| = VDD/2), precharge PMOS off (CLK = VDD).  I_leg is the current
that one AND2 leg of dk_pd2 (A = B = VDD) in series with the clock footer of dk_end (CLK = VDD) draws
from DYN at VDD/2, every other leg off.

The text is deterministic (no date, no machine path) and written only when it changes.
"""
import os
import re
import sys
from pathlib import Path

from .. import kit
from .. import netlist as NL
from .. import entry
from .. import spec as S
from .. import template as T
from ..char import spice as SP
from . import verilog as VV

ROOT = Path(__file__).resolve().parent.parent.parent
LIB_DIR = ROOT / "lib"
DOC_DIR = ROOT / "doc"


def seeds_dir() -> Path:
    """The reference documents: $DROKEEP_SEEDS, else shared/seeds beside the repository."""
    env = os.environ.get("DROKEEP_SEEDS")
    p = Path(env) if env else ROOT.parent / "shared" / "seeds"
    if not p.is_dir():
        raise FileNotFoundError(f"no seed documents at {p} (set DROKEEP_SEEDS)")
    return p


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
    # setup / hold: the largest over the data pins, and the pin it belongs to
    data = [p for p in NL.column_pins(spec) if p[0] in "AB"]
    for kind in ("setup", "hold"):
        for d in ("rise", "fall"):
            best = None
            for p in data:
                cons, edges = VV.constraints(lib, spec.name, p)
                if (kind, d) not in cons:
                    continue
                v = float(cons[(kind, d)].mid()) * sc
                if best is None or v > best[0]:
                    best = (v, p, edges[kind])
            if best is not None:
                f[f"{kind}_{d}"] = best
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
    # leakage
    f["cell_leakage"] = float(c.attr("cell_leakage_power"))
    f["leakage"] = [(g.attr("when").strip('"'), float(g.attr("value"))) for g in c.sub("leakage_power")]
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
    r = SP.run(keeper_ratio_deck(spec, corner), Path(out or build_root()) / "datasheet" / f"keeper_{corner}")
    return {"i_keeper_ua": r["ik"] * 1e6, "i_leg_ua": r["il"] * 1e6, "ratio": r["ik"] / r["il"]}


# ---------------------------------------------------------------------------- the papers' tables

def paper_conventional() -> list[dict]:
    """The papers' figures for a conventional keeper, parsed from the seed documents (comparison only).
    Each: file, title, where (table), rows [(parameter, value)]."""
    out = []
    d = seeds_dir()
    for f in sorted(d.glob("*.txt")):
        text = f.read_text()
        # the first non-empty line in mixed case (a journal's name in capitals may come first)
        title = next(ln.strip() for ln in text.splitlines() if ln.strip() and ln.strip() != ln.strip().upper())
        lines = text.splitlines()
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
                sec = next((lines[k].strip() for k in range(i, -1, -1)
                            if re.match(r"^[IVX]+\.\s", lines[k].strip())), "")
                out.append({"file": f.name, "title": title, "line": i + 1,
                            "where": f"table at line {i + 1}, column '{cols[j].strip()}'"
                                     + (f", in section '{sec}'" if sec else ""),
                            "rows": rows})
        # a table row named 'Standard keeper' under a header row, captioned 'Table N: ...'
        for i, ln in enumerate(lines):
            cols = ln.split("\t")
            if len(cols) > 2 and re.match(r"standard keeper$", cols[0].strip(), re.I):
                hdr = next(lines[k].split("\t") for k in range(i - 1, -1, -1)
                           if len(lines[k].split("\t")) == len(cols))
                cap = next((lines[k].strip() for k in range(i, min(i + 12, len(lines)))
                            if re.match(r"^Table\s+\d+", lines[k].strip())), "")
                out.append({"file": f.name, "title": title, "line": i + 1,
                            "where": f"{cap or 'table'} (line {i + 1}), row '{cols[0].strip()}'",
                            "rows": [(h.strip(), c.strip()) for h, c in zip(hdr[1:], cols[1:])]})
    if not out:
        raise ValueError(f"no conventional-keeper table found in {d}")
    return out


# ------------------------------------------------------------------------------------ the page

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


def figures(spec, out=None, lib_dir=None) -> dict:
    """Every figure of the page, by name (what `python -m drokeep figures` prints)."""
    f = {"area": area(spec), "pins": pin_places(spec)}
    for c in S.CORNERS:
        f[c] = liberty_figures(spec, c, lib_dir)
        f[f"keeper_{c}"] = keeper_ratio(spec, c, out)
    return f


def render(spec, fig: dict, papers: list) -> str:
    a = fig["area"]
    corners = list(S.CORNERS)
    cond = {c: f"{S.CORNERS[c][0]} {S.CORNERS[c][1]:.2f} V {S.CORNERS[c][2]:g} C" for c in corners}
    ty = fig["typ"]
    legs = " | ".join(f"(A{i} & B{i})" for i in range(spec.legs))
    L = [f"# {spec.name}: {spec.legs}-leg domino read column, {spec.keeper} keeper",
         "",
         f"Generated by `drokeep.views.datasheet` from `specs/{Path(spec.source).name}`, "
         f"`lib/{fig['typ']['lib']}`, `lib/{fig['slow']['lib']}` and DC ngspice runs; do not edit. "
         "Timing and power figures are the Liberty's middle table entries: "
         f"CLK transition {ty['slew_ns'] * 1000:g} ps (20-80 %), OUT load {ty['load_pf'] * 1000:g} fF.",
         "",
         "## Function",
         "",
         f"CLK low precharges the dynamic node: OUT = 0. CLK high evaluates: OUT = {legs}. "
         "Once OUT has risen it stays 1 until CLK falls. Data inputs must be stable from setup before "
         "CLK rises until hold after CLK falls.",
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
          "## Timing",
          "",
          "| figure | " + " | ".join(f"{c} ({cond[c]})" for c in corners) + " |",
          "|---|" + "---|" * len(corners)]

    def row(name, fn):
        L.append(f"| {name} | " + " | ".join(fn(fig[c]) for c in corners) + " |")

    row("clk-to-out, OUT rise (CLK rise, evaluate, one leg on)", lambda f: _t(f["cell_rise"]))
    row("clk-to-out, OUT fall (CLK fall, precharge)", lambda f: _t(f["cell_fall"]))
    row("OUT rise transition (20-80 %)", lambda f: _t(f["rise_transition"]))
    row("OUT fall transition (20-80 %)", lambda f: _t(f["fall_transition"]))
    names = {("setup", "rise"): "setup, rising data to CLK {e}", ("setup", "fall"): "setup, falling data to CLK {e}",
             ("hold", "rise"): "hold, rising data after CLK {e}", ("hold", "fall"): "hold, falling data after CLK {e}"}
    for (kind, d), nm in names.items():
        key = f"{kind}_{d}"
        if key in ty:
            e = "rise" if ty[key][2] == "rising" else "fall"
            row(nm.format(e=e) + " (largest over A/B)", lambda f, k=key: f"{_t(f[k][0])} ({f[k][1]})")
    L += ["",
          "## Power",
          "",
          "Internal energy (supply energy less the energy that charges the OUT load), per edge and per cycle.",
          "",
          "| figure | " + " | ".join(corners) + " |",
          "|---|" + "---|" * len(corners)]
    fj = lambda pj: f"{pj * 1000:.2f} fJ"  # noqa: E731
    row("evaluate edge, OUT rising (CLK->OUT rise_power)", lambda f: fj(f["energy_rise"]))
    row("precharge edge, OUT falling (CLK->OUT fall_power)", lambda f: fj(f["energy_fall"]))
    row("cycle with OUT switching (sum of the two)", lambda f: fj(f["energy_rise"] + f["energy_fall"]))
    far = f"CLK {spec.slews_ns[-1] * 1000:.0f} ps, load {spec.loads_pf[-1] * 1000:.0f} fF"
    row(f"evaluate edge at {far}", lambda f: fj(f["energy_rise_far"]))
    row(f"precharge edge at {far}", lambda f: fj(f["energy_fall_far"]))
    row("cycle with OUT staying low (pin CLK rise + fall)", lambda f: fj(f["clk_energy_rise"] + f["clk_energy_fall"]))
    whens = [w for w, _ in ty["leakage"]]
    for k, w in enumerate(whens):
        row(f"leakage when `{w}`".replace("|", "\\|"), lambda f, k=k: f"{f['leakage'][k][1]:.1f} pW")
    row("leakage, cell_leakage_power", lambda f: f"{f['cell_leakage']:.1f} pW")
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
    L += ["",
          "## The papers' conventional keeper (comparison only)",
          "",
          "Other processes, circuits and conditions: printed beside ours as comparison only, not as targets.",
          ""]
    kr = fig["keeper_typ"]["ratio"]
    ours = [(r"^number of legs", f"{spec.legs}"),
            (r"delay", f"{_t(ty['cell_rise'])} (clk-to-out rise, {spec.legs} legs, typ)"),
            (r"keeper ratio", f"{kr:.3f} (typ, defined above)"),
            (r"^power", f"{fj(ty['energy_rise'] + ty['energy_fall'])} per switching cycle (typ; an energy, "
                        "not a power)"),
            (r"area", f"{a['area_um2']:.2f} um2 ({spec.legs} legs)")]
    for p in papers:
        L.append(f"From `shared/seeds/{p['file']}` ({p['title']}), {p['where']}:")
        L.append("")
        L.append("| parameter | paper (comparison only) | ours, for comparison only |")
        L.append("|---|---|---|")
        for k, v in p["rows"]:
            o = next((x for pat, x in ours if re.search(pat, k, re.I)), "-")
            L.append(f"| {k} | {v} | {o} |")
        L.append("")
    return "\n".join(L) + "\n"


def write(spec, out=None, lib_dir=None, dest=None) -> Path:
    """Write doc/<column>.md (or dest), only on change."""
    text = render(spec, figures(spec, out, lib_dir), paper_conventional())
    dest = Path(dest) if dest else DOC_DIR / f"{spec.name}.md"
    VV.write_if_changed(dest, text)
    return dest


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="write the column's datasheet")
    ap.add_argument("--spec", default=str(S.DEFAULT))
    ap.add_argument("--lib-dir")
    ap.add_argument("--dest")
    a = ap.parse_args(argv)

    def body():
        spec = S.load(a.spec)
        kit.root()  # nokit before anything: the keeper ratio is an ngspice run
        print(write(spec, lib_dir=a.lib_dir, dest=a.dest))
        return 0
    return entry.run(body, (FileNotFoundError, VV.LibertyError))


if __name__ == "__main__":
    sys.exit(main())
