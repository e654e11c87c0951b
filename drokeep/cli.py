"""python -m drokeep <command>: one thin entry point over the project's steps.

Every command first validates the column specs (a bad one: one line naming the field, exit 2, nothing
written; --spec is given once per column, the columns of one library, default every column of
spec.LIBRARY) and the kit (none or an unknown one: 'nokit: ...', exit 3).  Every command takes every
column given: the slices two columns share are one cell, so one build folder holds the library, one
Liberty file per corner, one LEF and one Verilog file hold every column, and one block places them all.
abut builds the abutment array of all of them.  Each step's module is imported only when its command
runs, so a step whose module is missing stops only that command (exit 4).

Exit codes: 0 done and every gate passed; 1 a gate failed (DRC errors, LVS mismatch, a vector
mismatch, a cell equal to a kit cell); 2 bad spec or arguments; 3 nokit; 4 a step could not run (its
module or its inputs are missing, or a tool gave no verdict).

Outputs go under the build root (--out, default $DROKEEP_BUILD or build/ in the repository), one run
folder per step and cell: gds/, cdl/, drc/<cell>[_flat]/, lvs/<cell>/, pex/, vectors/, char/ (the
characterization runs and figures), lib/ (the regenerated Liberty), views/, block/, xor/.  Only `lib`
and `views` write the committed files (lib/, lef/, verilog/, doc/), and only when their text changes.
"""
import argparse
import importlib
import os
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
STEPS = ("build", "abut", "drc", "lvs", "pex", "vectors", "bench", "char", "lib", "views", "block", "xor",
         "figures")
ARRAY = "dk_abut"          # the library's abutment array (build/gds/dk_abut.gds)
COMMANDS = STEPS + ("all",)


class StepError(RuntimeError):
    """A step could not run to a verdict (exit 4)."""


def build_root() -> Path:
    env = os.environ.get("DROKEEP_BUILD")
    return Path(env) if env else REPO / "build"


def _module(name: str):
    """Import one step's module when its command runs; a missing one names its owner's file."""
    try:
        return importlib.import_module(name)
    except ModuleNotFoundError as e:
        if e.name and (e.name == name or name.startswith(e.name + ".")):
            raise StepError(f"missing module {name} ({name.replace('.', '/')}.py not written yet)")
        raise


def _need(path: Path, what: str) -> Path:
    if not path.exists():
        raise StepError(f"no {what} at {path} (run the step that makes it first)")
    return path


def _say(msg: str):
    print(msg, flush=True)


# ------------------------------------------------------------------------------------------- steps

def cell_names(specs) -> list[str]:
    """The slices (each once) in the order they first appear, then the columns."""
    from . import netlist
    out = []
    for sp in specs:
        out += [n for n in netlist.slice_names(sp) if n not in out]
    return out + [sp.name for sp in specs]


def do_build(specs, out: Path, a) -> int:
    """Slices and columns (gds/), their CDLs (cdl/)."""
    column = _module("drokeep.layout.column")
    from . import netlist
    for sp in specs:
        _say(f"build: {sp.name} ({sp.legs} legs, {sp.halves} dynamic node{'s' if sp.halves > 1 else ''})")
        gds = column.build(sp, out)
        cdl = netlist.write_cdls(sp, out)
        for n, p in list(gds.items()) + list(cdl.items()):
            _say(f"build:   {n}: {p}")
    return 0


def do_abut(specs, out: Path, a) -> int:
    """The abutment array of every column given (gds/dk_abut.gds): each beside and on top of each in
    every legal orientation, kit cells beside every row (drokeep.layout.abut)."""
    abut = _module("drokeep.layout.abut")
    cols = [(_need(out / "gds" / f"{sp.name}.gds", "GDS"), sp.name) for sp in specs]
    _say(f"abut: {abut.array(cols, out / 'gds' / f'{ARRAY}.gds')} ({', '.join(sp.name for sp in specs)})")
    return 0


def do_drc(specs, out: Path, a) -> int:
    """Each cell deep, each column and the abutment array also flat (deep mode misses some array
    faults); --cell X [--flat] for one run."""
    drc = _module("drokeep.signoff.drc")
    if a.cell:
        runs = [(c, a.flat) for c in a.cell]
    else:
        runs = [(c, False) for c in cell_names(specs) + [ARRAY]]
        runs += [(c, True) for c in [sp.name for sp in specs] + [ARRAY]]
    rc = 0
    for cell, flat in runs:
        gds = _need(out / "gds" / f"{cell}.gds", "GDS")
        run_dir = out / "drc" / f"{cell}{'_flat' if flat else ''}"
        try:
            res = drc.run(gds, cell, run_dir, flat=flat, threads=a.jobs)
        except drc.DrcError as e:
            raise StepError(f"DRC {cell}: {e}")
        _say(res.verdict())
        rc |= 0 if res.ok else 1
    return rc


def do_lvs(specs, out: Path, a) -> int:
    lvs = _module("drokeep.signoff.lvs")
    rc = 0
    for cell in a.cell or cell_names(specs):
        gds = _need(out / "gds" / f"{cell}.gds", "GDS")
        cdl = _need(out / "cdl" / f"{cell}.cdl", "CDL")
        try:
            res = lvs.run(gds, cdl, cell, out / "lvs" / cell)
        except lvs.LvsError as e:
            raise StepError(f"LVS {cell}: {e}")
        _say(f"LVS {cell}: {'MATCH' if res.match else 'FAIL'} ({res.reason}) {res.log}")
        rc |= 0 if res.match else 1
    return rc


def do_pex(specs, out: Path, a) -> int:
    """Each column, flattened and extracted by Magic (C only): pex/<column>.spice, and by klayout-pex
    2.5D: pex/<column>_kpex.spice; pins in the schematic's order, DYN/FOOT named."""
    pex = _module("drokeep.signoff.pex")
    from . import netlist
    for sp in specs:
        gds = _need(out / "gds" / f"{sp.name}.gds", "GDS")
        internal = [n for ns in netlist.internal_nets(sp).values() for n in ns]
        _say(f"pex: {sp.name}: Magic, C only, flattened ...")
        path = pex.extract(gds, sp.name, netlist.column_pins(sp), out / "pex" / f"{sp.name}.spice",
                           out / "pex" / f"run_{sp.name}", internal)
        _say(f"pex: {sp.name}: {path} (Magic)")
        # klayout-pex 2.5D: the lower bound of the same parasitics
        cdl = _need(out / "cdl" / f"{sp.name}.cdl", "CDL")
        _say(f"pex: {sp.name}: klayout-pex 2.5D ...")
        path = pex.extract_kpex(gds, sp.name, netlist.column_pins(sp), cdl,
                                out / "pex" / f"{sp.name}_kpex.spice", out / "pex" / f"kpex_{sp.name}",
                                internal)
        _say(f"pex: {sp.name}: {path} (klayout-pex 2.5D)")
    return 0


def do_vectors(specs, out: Path, a) -> int:
    vectors = _module("drokeep.char.vectors")
    rc = 0
    for sp in specs:
        args = ["--spec", str(sp.source), "--out", str(out)]
        for c in a.corner or []:
            args += ["--corner", c]
        rc |= 1 if vectors.main(args) else 0
    return rc


def do_bench(specs, out: Path, a) -> int:
    """Each column's figures beside its targets (drokeep.char.bench; doc/performance.md)."""
    bench = _module("drokeep.char.bench")
    args = [x for sp in specs for x in ("--spec", str(sp.source))] + ["--out", str(out), "--jobs", str(a.jobs)]
    return bench.main(args)


def do_char(specs, out: Path, a) -> int:
    """Every column characterized at every corner with ngspice on its extracted netlist (char/, one
    pool over all columns and corners), and the Liberty files regenerated from it under lib/ of the
    build root (never the committed ones: the tests compare the two)."""
    liberty = _module("drokeep.char.liberty")
    from . import spec as S
    corners = a.corner or list(S.CORNERS)
    for sp in specs:
        _need(out / "pex" / f"{sp.name}.spice", "extracted column (python -m drokeep pex)")
    _say(f"char: {len(specs)} columns x {len(corners)} corners with {a.jobs} ngspice runs at once ...")
    res = liberty.build(specs, corners, out / "lib", out / "char", jobs=a.jobs, log=_say)
    for c, (path, written) in res.items():
        _say(f"char: {path}: {'written' if written else 'unchanged'}")
    return 0


def do_lib(specs, out: Path, a) -> int:
    """The committed Liberty of each corner (lib/), every column in one file per corner, rendered from
    the figures the char step left under char/ (rewritten only on change)."""
    liberty = _module("drokeep.char.liberty")
    from . import spec as S
    try:
        res = liberty.write_from_runs(specs, a.corner or list(S.CORNERS), out / "char", REPO / "lib")
    except FileNotFoundError as e:
        raise StepError(f"{e} (run: python -m drokeep char)")
    for c, (path, written) in res.items():
        _say(f"lib: {path}: {'written' if written else 'unchanged'}")
    return 0


def do_views(specs, out: Path, a) -> int:
    """The committed views, rewritten only when their text changes: lef/ (every slice and column),
    verilog/ (every column), doc/ (one datasheet per column and the index doc/README.md)."""
    lef = _module("drokeep.views.lef")
    verilog = _module("drokeep.views.verilog")
    datasheet = _module("drokeep.views.datasheet")
    for sp in specs:
        _need(out / "gds" / f"{sp.name}.gds", "GDS")
    # the build copy (the block reads it) and the committed one
    _say(f"views: {lef.write(specs, out)}")
    _say(f"views: {lef.write(specs, out, lef.LEF_PATH)}")
    bad = lef.check(lef.LEF_PATH.read_text(), out / "gds", [c for c, _ in lef.cells(specs)], specs)
    for b in bad:
        _say(f"views: LEF: {b}")
    try:
        _say(f"views: {verilog.write(specs)}")
        for sp in specs:
            _say(f"views: {sp.name}: datasheet ...")
            _say(f"views: {datasheet.write(sp, out)}")
        _say(f"views: {datasheet.write_index(specs, out)}")
    except FileNotFoundError as e:
        raise StepError(str(e))
    return 1 if bad else 0


def do_block(specs, out: Path, a) -> int:
    block = _module("drokeep.flow.block")
    res = block.run(specs, out, jobs=a.jobs)
    _say(res.verdict())
    return 0 if res.ok else 1


def do_xor(specs, out: Path, a) -> int:
    xor = _module("drokeep.signoff.xor")
    try:
        files = xor.cell_files(specs, out / "gds")
    except FileNotFoundError as e:
        raise StepError(str(e))
    results = xor.run(files, out / "xor")
    _say(xor.report(results).rstrip())
    return 1 if any(r.equal for r in results) else 0


def verdicts(specs, out: Path) -> list[str]:
    """What the DRC, LVS and XOR runs under out/ concluded (from their reports, not re-run)."""
    lines = []
    drc_root = out / "drc"
    if drc_root.is_dir():
        drc = _module("drokeep.signoff.drc")
        for d in sorted(p for p in drc_root.iterdir() if p.is_dir()):
            dbs = sorted(d.glob("*.lyrdb"))
            n = sum(len(drc.parse_lyrdb(f)) for f in dbs)
            lines.append(f"DRC {d.name}: " + ("no report" if not dbs else "clean" if n == 0 else f"{n} errors"))
    lvs = _module("drokeep.signoff.lvs")
    for cell in cell_names(specs):
        log = out / "lvs" / cell / f"{cell}.log"
        if log.is_file():
            try:
                said = "match" if lvs.read_verdict(log.read_text(errors="replace")) else "MISMATCH"
            except lvs.LvsError as e:
                said = f"no verdict: {e}"
            lines.append(f"LVS {cell}: {said}")
    rep = out / "xor" / "report.txt"
    if rep.is_file():
        lines.append("XOR: " + rep.read_text().strip().splitlines()[-1])
    return lines


# ------------------------------------------------------------------------- make's closing summary

FIGURE_HEAD = ("figure", "typ", "slow", "unit")
PERF_DOC = REPO / "doc" / "performance.md"
# the bench's targets in doc/performance.md: (its row, our row, the corner column it goes in, unit)
BENCH_ROWS = (("clk-to-out typ (worst leg)", "bench clk-to-out, worst leg", "typ", "ps"),
              ("clk-to-out slow (worst leg)", "bench clk-to-out, worst leg", "slow", "ps"),
              ("precharge slow (CLK fall to DYN 90 %)", "bench precharge, CLK fall to DYN 90 %", "slow", "ps"),
              ("area", "bench area", "typ", "um2"))


def _clk_limits(lib, name: str) -> dict:
    """min_period and the min_pulse_width tables (CLK high: rise_constraint, CLK low: fall_constraint;
    their middle entries) of pin CLK, in ns, where the Liberty holds them ({} where it does not)."""
    from .views import verilog as VV
    sc = VV.time_scale(lib)
    clk = VV.cell(lib, name).one("pin", "CLK")
    out = {}
    if clk.get("min_period") is not None:
        out["min_period"] = float(clk.attr("min_period")) * sc
    for t in clk.sub("timing"):
        if t.get("timing_type") == "min_pulse_width":
            for kind, key in (("rise_constraint", "mpw_high"), ("fall_constraint", "mpw_low")):
                for g in t.sub(kind):
                    out[key] = float(VV.table(lib, g).mid()) * sc
    return out


def _pin_caps(lib, spec) -> dict:
    """Pin capacitance (pF): CLK's, and the largest of the A pins and of the B pins."""
    from .views import verilog as VV
    from . import netlist
    if lib.cplx("capacitive_load_unit") not in (["1", "pf"], ["1", "pF"]):
        raise StepError(f"{lib.args}: capacitive_load_unit {lib.cplx('capacitive_load_unit')} is not 1 pf")
    c = VV.cell(lib, spec.name)
    cap = lambda p: float(c.one("pin", p).attr("capacitance"))        # noqa: E731
    pins = netlist.column_pins(spec)
    return {"CLK": cap("CLK"), **{k: max(cap(p) for p in pins if p[0] == k) for k in "AB"}}


def bench_targets(spec, doc_text: str) -> list:
    """(row, corner, measured, target or None, verdict, unit) of the bench's figures that may have a
    target, numbers as printed, from the column's section of doc/performance.md (none when the bench has
    not written one)."""
    from .char import bench as B
    sec = B.read_sections(doc_text).get(spec.name)
    if sec is None:
        return []
    cells = {}
    for ln in sec.splitlines():
        m = re.match(r"^\|\s*(.*?)\s*\|\s*(.*?)\s*\|\s*(.*?)\s*\|\s*(.*?)\s*\|$", ln)
        if m:
            cells[m.group(1)] = m.groups()[1:]
    out = []
    for theirs, ours, corner, unit in BENCH_ROWS:
        if theirs not in cells:
            continue
        measured, target, verdict = cells[theirs]
        num = lambda s: re.match(r"[-+]?[0-9.]+", s).group()           # noqa: E731  (as the page prints it)
        out.append((ours, corner, num(measured), None if target == "-" else num(target), verdict, unit))
    return out


def figure_rows(spec, lib_dir=None, perf_doc=None) -> list:
    """The summary's rows of one column: (figure, typ, slow, unit), from the committed Liberty (the
    datasheet's readings: the middle entry of each table) and the bench's section of doc/performance.md."""
    datasheet = _module("drokeep.views.datasheet")
    from . import netlist
    from . import spec as S
    try:
        fig = datasheet.index_figures(spec, lib_dir)
    except FileNotFoundError as e:
        raise StepError(str(e))
    from .views import verilog as VV
    corners = list(S.CORNERS)
    libs = {c: VV.load_liberty(Path(lib_dir or REPO / "lib") / f"{S.LIB_NAME[c]}.lib") for c in corners}
    caps = {c: _pin_caps(libs[c], spec) for c in corners}
    lims = {c: _clk_limits(libs[c], spec.name) for c in corners}
    ps = lambda ns: f"{ns * 1000:.1f}"                                  # noqa: E731
    fj = lambda pj: f"{pj * 1000:.2f}"                                   # noqa: E731
    ff = lambda pf: f"{pf * 1000:.2f}"                                   # noqa: E731

    def both(fn):
        return [fn(c) for c in corners]

    def worst(c, kind):
        got = [fig[c][f"{kind}_{d}"] + (d,) for d in ("rise", "fall") if f"{kind}_{d}" in fig[c]]
        if not got:
            return "-"
        v, pins, _edge, _all, d = max(got, key=lambda g: g[0])
        return f"{ps(v)} ({pins}, {'rising' if d == 'rise' else 'falling'} data)"

    rows = [("clk-to-out rise (CLK rise, evaluate)", *both(lambda c: ps(fig[c]["cell_rise"])), "ps"),
            ("clk-to-out fall (CLK fall, precharge)", *both(lambda c: ps(fig[c]["cell_fall"])), "ps"),
            ("OUT rise transition", *both(lambda c: ps(fig[c]["rise_transition"])), "ps"),
            ("OUT fall transition", *both(lambda c: ps(fig[c]["fall_transition"])), "ps"),
            ("internal energy, evaluate edge", *both(lambda c: fj(fig[c]["energy_rise"])), "fJ"),
            ("internal energy, precharge edge", *both(lambda c: fj(fig[c]["energy_fall"])), "fJ"),
            ("internal energy per cycle, CLK only", *both(lambda c: fj(fig[c]["clk_energy_rise"]
                                                                      + fig[c]["clk_energy_fall"])), "fJ"),
            ("leakage (cell_leakage_power, the worst state)", *both(lambda c: f"{fig[c]['cell_leakage']:.1f}"), "pW"),
            ("worst setup", *both(lambda c: worst(c, "setup")), "ps"),
            ("worst hold", *both(lambda c: worst(c, "hold")), "ps"),
            ("CLK capacitance", *both(lambda c: ff(caps[c]["CLK"])), "fF")]
    for k in "AB":
        label = datasheet.pin_label([p for p in netlist.column_pins(spec) if p[0] == k])
        rows.append((f"{k} pin capacitance, largest of {label}", *both(lambda c: ff(caps[c][k])), "fF"))
    for key, name in (("min_period", "min period (CLK)"), ("mpw_high", "min pulse width, CLK high"),
                      ("mpw_low", "min pulse width, CLK low")):
        if any(key in lims[c] for c in corners):
            rows.append((name, *both(lambda c: ps(lims[c][key]) if key in lims[c] else "-"), "ps"))
    rows.append(("area", *both(lambda c: f"{fig['area']['area_um2']:.2f}"), "um2"))
    doc = Path(perf_doc) if perf_doc else PERF_DOC
    if doc.is_file():
        got = {}
        for name, corner, measured, target, verdict, unit in bench_targets(spec, doc.read_text()):
            text = measured + (f" (target {target}, {verdict})" if target is not None else " (no target)")
            got.setdefault((name, unit), {})[corner] = text
        for (name, unit), by in got.items():
            rows.append((name, *[by.get(c, "-") for c in corners], unit))
    return rows


def table_lines(rows, head=FIGURE_HEAD) -> list:
    """Rows as an aligned table, columns two spaces apart (a cell holds single spaces only)."""
    rows = [tuple(head)] + [tuple(r) for r in rows]
    w = [max(len(r[k]) for r in rows) for k in range(len(head))]
    return ["  " + "  ".join(x.ljust(w[k]) for k, x in enumerate(r)).rstrip() for r in rows]


def summary_lines(specs, lib_dir=None, perf_doc=None) -> list:
    """make's closing summary: per column a line naming it and where its figures come from, its table."""
    from . import spec as S
    libs = " and ".join(f"{S.LIB_NAME[c]}.lib" for c in S.CORNERS)
    doc = Path(perf_doc) if perf_doc else PERF_DOC
    out = []
    for sp in specs:
        rows = figure_rows(sp, lib_dir, perf_doc)
        nodes = f"{sp.halves} dynamic node{'s' if sp.halves > 1 else ''}"
        cond = (f"CLK slew {sp.slews_ns[len(sp.slews_ns) // 2] * 1000:g} ps, "
                f"OUT load {sp.loads_pf[len(sp.loads_pf) // 2] * 1000:g} fF")
        out.append(f"{sp.name}: {sp.legs} legs, {nodes} ({Path(sp.source).name})")
        out.append(f"  from {libs}, the middle table entries ({cond}); bench rows from {doc.name}")
        out += table_lines(rows)
        out.append("")
    return out


def do_figures(specs, out: Path, a) -> int:
    """One table per column (figure, typ, slow, unit) from the committed Liberty and the bench's
    doc/performance.md, then the sign-off verdicts the steps left."""
    for ln in summary_lines(specs):
        _say(ln)
    for ln in verdicts(specs, out):
        _say(f"  {ln}")
    return 0


def do_all(specs, out: Path, a) -> int:
    rc = 0
    for step in STEPS:
        _say(f"== {step}")
        rc |= DO[step](specs, out, a)
    return rc


DO = {s: globals()[f"do_{s}"] for s in COMMANDS}


# --------------------------------------------------------------------------------------------- main

def parser() -> argparse.ArgumentParser:
    from . import spec as S
    ap = argparse.ArgumentParser(prog="python -m drokeep", description=__doc__.split("\n")[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter,
                                 epilog="commands: " + ", ".join(COMMANDS))
    ap.add_argument("command", choices=COMMANDS)
    ap.add_argument("--spec", action="append",
                    help="column spec, once per column (default: every column of the library)")
    ap.add_argument("--out", help="build root (default $DROKEEP_BUILD or build/)")
    ap.add_argument("--jobs", type=int, default=1, help="cores this step may use (default 1)")
    ap.add_argument("--cell", action="append", help="drc/lvs: only this cell (repeatable)")
    ap.add_argument("--flat", action="store_true", help="drc: --run_mode=flat")
    ap.add_argument("--corner", action="append", choices=sorted(S.CORNERS),
                    help="vectors/char/lib: only this corner (repeatable)")
    return ap


def main(argv=None) -> int:
    from . import kit
    from . import spec as S
    a = parser().parse_args(argv)
    if a.jobs < 1:
        print("--jobs must be 1 or more", file=sys.stderr)
        return 2
    # nothing is written before both checks pass
    paths = a.spec or [str(p) for p in S.LIBRARY]
    specs = []
    try:
        for path in paths:
            specs.append(S.load(path))
        S.library(specs)
    except S.SpecError as e:
        print(f"spec {path if len(specs) < len(paths) else ', '.join(paths)}: {e}", file=sys.stderr)
        return 2
    try:
        kit.root()
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 3
    out = Path(a.out) if a.out else build_root()
    try:
        return DO[a.command](specs, out.resolve(), a)
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 3
    except S.SpecError as e:          # a second spec a step reads (the block spec)
        print(f"{a.command}: {e}", file=sys.stderr)
        return 2
    except (StepError, FileNotFoundError) as e:
        print(f"{a.command}: {e}", file=sys.stderr)
        return 4
