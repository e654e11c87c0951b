"""The OpenROAD block: every column of the library between kit flip-flops and kit latches, placed,
routed, signed off.

    python -m drokeep.flow.block [--spec COLUMN.yaml ...] [--block specs/block.yaml] [--out build]
                                 [--jobs 2] [--stage-only] [--or-seed N]

Circuit (drokeep.flow.block.verilog_text), per column <i> of the block spec with ports prefix <p>:
  clk -> sg13g2_inv_1 u_clkinv -> clk_n.  The kit has no falling-edge flip-flop, so the A/B launch
  flops (sg13g2_dfrbpq_1 <i>_fa<k>/<i>_fb<k>, reset tied off) run on the inverted clock: they launch on
  the falling clk edge, when the column starts to precharge, and A/B are stable through the whole
  evaluation (clk high), the column's setup to CLK rise and hold to CLK fall.
  The column's CLK is the block clock.  OUT is captured by a kit latch (sg13g2_dlhq_1 <i>_lat, GATE =
  clk, transparent while clk is high, closing on the falling edge before the precharge pulls OUT low),
  and a rising-edge flop (<i>_fq) takes the latch to the output port <p>_q.
Everything the flow reads is generated here from the block spec (specs/block.yaml) into build/block/
and written only on change, so a rerun redoes only what changed; ORFS runs from build/block (never
inside $FLOW_HOME).  The flow reads one LEF with every column macro, one GDS with every column (the
slices they share once) and the Liberty of every column.  After the flow: kit DRC of 6_final.gds
(--no_density, flat), kit LVS of 6_final.gds against 6_final_concat.cdl (every column's CDL),
and OpenSTA at every corner of the spec.
The detailed router's seed: the block spec's or_seed (-1: OR_SEED unset, the router's own net order),
or --or-seed N (run(or_seed=N)) for one run.  It is written to config.mk with OR_K = 1.0 (ORFS's
detail_route.tcl passes both to detailed_route; without OR_K the router ignores the seed), so a new seed
reruns the flow from synthesis; an OR_SEED or OR_K in the caller's environment is dropped.
"""
import argparse
import contextlib
import dataclasses
import datetime
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path


from .. import kit
from .. import netlist
from .. import spec as S
from .. import template as T
from ..spec import SpecError
from ..files import write_if_changed

REPO = Path(__file__).resolve().parent.parent.parent
BLOCK_SPEC = REPO / "specs" / "block.yaml"
TEMPLATES = Path(__file__).resolve().parent / "templates"
PLATFORM = "ihp-sg13g2"
STD_LIB = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
# kit cells of the block (names fixed: the tests and the LVS netlist refer to them)
FLOP = "sg13g2_dfrbpq_1"
LATCH = "sg13g2_dlhq_1"
INV = "sg13g2_inv_1"
# the files the flow reads for the macros (every column in each)
COLUMNS_LEF = "drokeep_columns.lef"
COLUMNS_GDS = "drokeep_columns.gds"
COLUMNS_CDL = "drokeep_columns.cdl"


# ---- block spec ---------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    liberty: str
    rules: str
    model_index: int
    res_factor: float
    cap_factor: float


@dataclass(frozen=True)
class Column:
    """One column macro of the block: its slice spec, instance, ports prefix and place."""
    path: Path
    spec: object              # spec.Spec
    instance: str
    ports: str
    site: int                 # core site of its left edge
    row: int                  # core row of its row 0 (even: an N row)

    @property
    def rows(self) -> int:
        return T.rows_of(self.spec.legs, self.spec.halves)


@dataclass(frozen=True)
class BlockSpec:
    name: str
    clock_port: str
    period: float
    uncertainty: float
    input_delay: float
    output_delay: float
    input_transition: float
    output_load: float
    derate_early: float
    derate_late: float
    max_transition: float
    max_capacitance: float
    max_fanout: int
    corners: tuple            # of Corner, in spec order
    columns: tuple            # of Column, in spec order
    die: tuple
    core: tuple
    place_density: float
    num_cores: int
    source: str = ""
    or_seed: int = -1          # OR_SEED of the detailed router; -1: unset (the router's own net order)

    @property
    def specs(self) -> list:
        return [c.spec for c in self.columns]


def _get(d, path):
    cur = d
    for k in path.split("."):
        if isinstance(cur, list) and k.isdigit() and int(k) < len(cur):
            cur = cur[int(k)]
            continue
        if not isinstance(cur, dict) or k not in cur:
            raise SpecError(_label(path), "missing")
        cur = cur[k]
    return cur


def _label(path: str) -> str:
    """columns.2.row -> columns[2].row (how an error names a list entry)."""
    return re.sub(r"\.(\d+)(?=\.|$)", r"[\1]", path)


def _pos(d, path, lo=0.0, hi=None, strict=True):
    v = _get(d, path)
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(_label(path), f"not a number: {v!r}")
    v = float(v)
    if (v <= lo if strict else v < lo) or (hi is not None and v > hi):
        raise SpecError(_label(path), f"{v} outside {'(' if strict else '['}{lo}, {hi if hi is not None else 'inf'}]")
    return v


def _int(d, path, lo=0):
    """An integer of the spec at least lo."""
    v = _get(d, path)
    if isinstance(v, bool) or not isinstance(v, int) or v < lo:
        raise SpecError(_label(path), f"needs an integer >= {lo}, got {v!r}")
    return v


def _on(x, step):
    return abs(round(x / step) * step - x) < 1e-6


_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _name(d, path, what):
    v = _get(d, path)
    if not isinstance(v, str) or not _NAME.fullmatch(v):
        raise SpecError(_label(path), f"not {what}: {v!r}")
    return v


def _columns(data, source, core) -> tuple:
    """The columns entry: each a library column spec, a unique instance and ports prefix, an even
    core row, inside the core, overlapping no other column."""
    cols = _get(data, "columns")
    if not isinstance(cols, list) or not cols:
        raise SpecError("columns", "needs a list of one or more columns")
    base = Path(source).parent if source else REPO / "specs"
    nsites = round((core[2] - core[0]) / T.SITE_W)
    nrows = round((core[3] - core[1]) / T.ROW_H)
    out = []
    for i, c in enumerate(cols):
        at = f"columns.{i}"
        if not isinstance(c, dict):
            raise SpecError(_label(at), "not a mapping")
        f = _get(data, f"{at}.spec")
        p = (base / f) if isinstance(f, str) else None
        if p is None or not p.is_file():
            raise SpecError(_label(f"{at}.spec"), f"no column spec {f!r} next to the block spec")
        try:
            sp = S.load(p)
        except SpecError as e:
            raise SpecError(_label(f"{at}.spec"), str(e))
        col = Column(p, sp, _name(data, f"{at}.instance", "an instance name"),
                     _name(data, f"{at}.ports", "a port name prefix"),
                     _int(data, f"{at}.site", 0), _int(data, f"{at}.row", 0))
        if col.row % 2:
            raise SpecError(_label(f"{at}.row"), f"row {col.row} is an FS row; the column's row 0 is N (even rows)")
        if col.site + T.SITES > nsites:
            raise SpecError(_label(f"{at}.site"), f"sites {col.site}..{col.site + T.SITES - 1} run past the "
                                                  f"core's {nsites}")
        if col.row + col.rows > nrows:
            raise SpecError(_label(f"{at}.row"), f"rows {col.row}..{col.row + col.rows - 1} run past the "
                                                 f"core's {nrows}")
        for j, o in enumerate(out):
            for fld, a, b in (("spec", sp.name, o.spec.name), ("instance", col.instance, o.instance),
                              ("ports", col.ports, o.ports)):
                if a == b:
                    raise SpecError(_label(f"{at}.{fld}"), f"{a} given twice (columns[{j}] too)")
            if (col.site < o.site + T.SITES and o.site < col.site + T.SITES
                    and col.row < o.row + o.rows and o.row < col.row + col.rows):
                raise SpecError(_label(at), f"{col.instance} (sites {col.site}.., rows {col.row}..) overlaps "
                                            f"{o.instance} of columns[{j}] (sites {o.site}.., rows {o.row}..)")
        out.append(col)
    try:
        S.library([c.spec for c in out])
    except SpecError as e:
        raise SpecError("columns", str(e))
    return tuple(out)


def parse_block(data: dict, source: str = "") -> BlockSpec:
    if not isinstance(data, dict):
        raise SpecError("(top)", "not a mapping")
    name = _name(data, "name", "a design name")
    port = _get(data, "clock.port")
    if not isinstance(port, str) or not port:
        raise SpecError("clock.port", "missing")
    period = _pos(data, "clock.period_ns", 0, 1000)
    unc = _pos(data, "clock.uncertainty_ns", 0, period / 2, strict=False)
    idl = _pos(data, "io.input_delay_ns", 0, period, strict=False)
    odl = _pos(data, "io.output_delay_ns", 0, period, strict=False)
    itr = _pos(data, "io.input_transition_ns", 0, 10)
    load = _pos(data, "io.output_load_pf", 0, 10, strict=False)
    early = _pos(data, "derates.early", 0, 1.0)
    late = _pos(data, "derates.late", 1.0 - 1e-12, 10)
    mtr = _pos(data, "limits.max_transition_ns", 0, 10)
    mcap = _pos(data, "limits.max_capacitance_pf", 0, 10)
    mfo = _int(data, "limits.max_fanout", 1)
    cs = _get(data, "corners")
    if not isinstance(cs, dict) or not cs:
        raise SpecError("corners", "needs one or more corners")
    corners = []
    for c, v in cs.items():
        if c not in S.CORNERS:
            raise SpecError(f"corners.{c}", f"unknown corner (known: {', '.join(S.CORNERS)})")
        lib = _get(data, f"corners.{c}.liberty")
        if lib not in S.CORNERS:
            raise SpecError(f"corners.{c}.liberty", f"unknown Liberty corner {lib!r}")
        rules = _get(data, f"corners.{c}.rc.rules")
        if not isinstance(rules, str) or "/" in rules:
            raise SpecError(f"corners.{c}.rc.rules", "a file name of the platform folder")
        corners.append(Corner(c, lib, rules, _int(data, f"corners.{c}.rc.model_index", 0),
                              _pos(data, f"corners.{c}.rc.res_factor", 0, 10),
                              _pos(data, f"corners.{c}.rc.cap_factor", 0, 10)))
    die = _get(data, "floorplan.die")
    core = _get(data, "floorplan.core")
    for k, v in (("floorplan.die", die), ("floorplan.core", core)):
        if not (isinstance(v, list) and len(v) == 4 and all(
                isinstance(x, (int, float)) and not isinstance(x, bool) for x in v)):
            raise SpecError(k, "needs [x0, y0, x1, y1]")
    if not (die[0] <= core[0] < core[2] <= die[2] and die[1] <= core[1] < core[3] <= die[3]):
        raise SpecError("floorplan.core", "not inside the die")
    if not (_on(core[2] - core[0], T.SITE_W) and _on(core[3] - core[1], T.ROW_H)):
        raise SpecError("floorplan.core", f"not a whole number of {T.SITE_W} um sites by {T.ROW_H} um rows")
    dens = _pos(data, "floorplan.place_density", 0, 1)
    columns = _columns(data, source, core)
    cores = _int(data, "num_cores", 1)
    seed = _int(data, "or_seed", -1)
    return BlockSpec(name, port, period, unc, idl, odl, itr, load, early, late, mtr, mcap, mfo,
                     tuple(corners), columns, tuple(float(x) for x in die), tuple(float(x) for x in core),
                     dens, cores, source, seed)


def load_block(path=BLOCK_SPEC) -> BlockSpec:
    return parse_block(S.read_yaml(path, "block spec"), str(Path(path)))


def check_specs(bs: BlockSpec, specs) -> None:
    """The column specs a caller gives must be exactly the block spec's columns (the same names, each
    drawn alike), else a SpecError naming the field."""
    given = {sp.name: sp for sp in specs}
    if len(given) != len(list(specs)):
        raise SpecError("columns", "a column spec given twice")
    want = [c.spec.name for c in bs.columns]
    if sorted(given) != sorted(want):
        raise SpecError("columns", f"the block places {', '.join(want)}; the specs given are "
                                   f"{', '.join(sorted(given)) or 'none'}")
    for i, c in enumerate(bs.columns):
        if given[c.spec.name] != c.spec:
            raise SpecError(f"columns[{i}].spec", f"{c.path.name} differs from the {c.spec.name} given "
                                                  f"({given[c.spec.name].source})")


# ---- generated files ----------------------------------------------------------------------------

def _n(x: float) -> str:
    """A number as the files print it (shortest exact form, no exponent)."""
    s = f"{x:.6f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def inputs(spec) -> list:
    return [p for p in netlist.column_pins(spec) if p[0] in "AB"]


def port_names(bs: BlockSpec) -> dict:
    """{'in': [data input port patterns], 'out': [output ports]} of the block, column by column."""
    return {"in": [f"{c.ports}_{v}_in[*]" for c in bs.columns for v in "ab"],
            "out": [f"{c.ports}_q" for c in bs.columns]}


def verilog_text(bs: BlockSpec) -> str:
    ck = bs.clock_port
    ports = [ck] + [f"{c.ports}_{v}" for c in bs.columns for v in ("a_in", "b_in", "q")]
    lines = [f"// Generated by drokeep.flow.block from {Path(bs.source).name}: do not edit.",
             f"// {bs.name}: columns {', '.join(c.spec.name for c in bs.columns)} between kit flip-flops "
             "and kit latches.",
             "// A/B launch on the falling clk edge (the flops run on the inverted clock: the kit has no",
             "// falling-edge flop), so they are stable through evaluation (clk high); each column's latch",
             "// is transparent while clk is high and holds OUT from the falling edge; a flop takes it to q.",
             f"module {bs.name} ({', '.join(ports)});",
             f"  input {ck};",
             "  wire clk_n;",
             f"  {INV} u_clkinv (.A({ck}), .Y(clk_n));"]
    for c in bs.columns:
        n, p, u = c.spec.legs, c.ports, c.instance
        lines += [f"  // {c.spec.name} ({u})",
                  f"  input [{n - 1}:0] {p}_a_in;",
                  f"  input [{n - 1}:0] {p}_b_in;",
                  f"  output {p}_q;",
                  f"  wire [{n - 1}:0] {p}_a;",
                  f"  wire [{n - 1}:0] {p}_b;",
                  f"  wire {p}_out, {p}_lat;"]
        for i in range(n):
            for v in "ab":
                lines.append(f"  {FLOP} {u}_f{v}{i} (.CLK(clk_n), .D({p}_{v}_in[{i}]), .RESET_B(1'b1), "
                             f".Q({p}_{v}[{i}]));")
        conns = [f".CLK({ck})"] + [f".{x}({p}_{x[0].lower()}[{x[1:]}])" for x in inputs(c.spec)] + \
            [f".OUT({p}_out)"]
        lines.append(f"  {c.spec.name} {u} ({', '.join(conns)});")
        lines.append(f"  {LATCH} {u}_lat (.GATE({ck}), .D({p}_out), .Q({p}_lat));")
        lines.append(f"  {FLOP} {u}_fq (.CLK({ck}), .D({p}_lat), .RESET_B(1'b1), .Q({p}_q));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sdc_text(bs: BlockSpec) -> str:
    ck = bs.clock_port
    pn = port_names(bs)
    ins, outs = " ".join(pn["in"]), " ".join(pn["out"])
    return "\n".join([
        f"# Generated by drokeep.flow.block from {Path(bs.source).name}: do not edit.",
        f"current_design {bs.name}",
        f"set clk_period {_n(bs.period)}",
        f"create_clock -name {ck} -period {_n(bs.period)} [get_ports {ck}]",
        f"set_clock_uncertainty {_n(bs.uncertainty)} [get_clocks {ck}]",
        f"set_input_delay {_n(bs.input_delay)} -clock {ck} [get_ports {{{ins}}}]",
        f"set_output_delay {_n(bs.output_delay)} -clock {ck} [get_ports {{{outs}}}]",
        f"set_input_transition {_n(bs.input_transition)} [get_ports {{{ck} {ins}}}]",
        f"set_load {_n(bs.output_load)} [get_ports {{{outs}}}]",
        *limits_sdc(bs),
        f"set_timing_derate -early {_n(bs.derate_early)}",
        f"set_timing_derate -late {_n(bs.derate_late)}",
    ]) + "\n"


def limits_sdc(bs: BlockSpec) -> list:
    """The design rule limits of the block spec as SDC lines (on the whole design)."""
    return [f"set_max_transition {_n(bs.max_transition)} [current_design]",
            f"set_max_capacitance {_n(bs.max_capacitance)} [current_design]",
            f"set_max_fanout {bs.max_fanout} [current_design]"]


def platform_dir() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        raise kit.NoKit("FLOW_HOME is not set: no OpenROAD-flow-scripts")
    p = Path(fh) / "platforms" / PLATFORM
    if not (p / "config.mk").is_file():
        raise kit.NoKit(f"no {PLATFORM} platform under {fh}")
    return p


_RC = re.compile(r"^\s*(set_layer_rc|set_wire_rc)\s+(.*)$")


def rc_text(bs: BlockSpec, setrc: str) -> str:
    """The platform's setRC.tcl, once per corner (-corner), resistances and capacitances scaled by the
    corner's RC factors."""
    out = [f"# Generated by drokeep.flow.block from {Path(bs.source).name} and the platform's setRC.tcl:",
           "# the layer and wire RC of each corner-RC pair (LAYER_PARASITICS_FILE of the flow)."]
    for c in bs.corners:
        out.append(f"# corner {c.name}: res x{_n(c.res_factor)} cap x{_n(c.cap_factor)}")
        for ln in setrc.splitlines():
            m = _RC.match(ln)
            if not m:
                continue
            tok = m.group(2).split()
            for i, t in enumerate(tok[:-1]):
                if t == "-resistance":
                    tok[i + 1] = f"{float(tok[i + 1]) * c.res_factor:.6E}"
                elif t == "-capacitance":
                    tok[i + 1] = f"{float(tok[i + 1]) * c.cap_factor:.6E}"
            out.append(f"{m.group(1)} {' '.join(tok)} -corner {c.name}")
    return "\n".join(out) + "\n"


def _fill(template: str, **kw) -> str:
    text = (TEMPLATES / template).read_text()
    for k, v in kw.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ValueError(f"{template}: unfilled {left[0]}")
    return text


def macro_lef(full: str, names) -> str:
    """The LEF the flow reads: the head of the library LEF and the macros of the columns only (the
    slice macros have no Liberty: warnings, no use)."""
    parts = []
    for n in names:
        m = re.search(rf"^MACRO {n}\n.*?^END {n}\n", full, re.S | re.M)
        if not m:
            raise FileNotFoundError(f"no MACRO {n} in the library LEF")
        parts.append(m.group(0))
    return full[:full.index("MACRO ")] + "\n".join(parts) + "\nEND LIBRARY\n"


_SUB = re.compile(r"^\.SUBCKT\s+(\S+)", re.I)


def cdl_blocks(text: str) -> list:
    """(name, text) of every .SUBCKT .. .ENDS of a CDL, each with the comment lines just above it."""
    out, cur, lead = [], None, []
    for ln in text.splitlines():
        if cur is None:
            m = _SUB.match(ln)
            if m:
                cur = (m.group(1), lead + [ln])
                lead = []
            elif ln.startswith("*"):
                lead.append(ln)
            else:
                lead = []
        else:
            cur[1].append(ln)
            if ln.strip().upper().startswith(".ENDS"):
                out.append((cur[0], "\n".join(cur[1]) + "\n"))
                cur = None
    return out


def columns_cdl(specs) -> str:
    """Every column's CDL (netlist.column_cdl) in one netlist: each subcircuit once (the slices two
    columns share are one cell of the library; two different texts of one name are an error)."""
    seen = {}
    parts = ["* Generated by drokeep.flow.block: the CDL of every column of the block "
             f"({', '.join(sp.name for sp in specs)}), each subcircuit once.\n"]
    for sp in specs:
        for name, text in cdl_blocks(netlist.column_cdl(sp)):
            if name in seen:
                if seen[name] != text:
                    raise SpecError("columns", f"{name} differs between the columns' CDLs ({sp.name})")
                continue
            seen[name] = text
            parts.append(text)
    return "\n".join(parts)


# a fixed GDS timestamp: the merged file's bytes change only with its content (a new file reruns the flow)
_EPOCH = datetime.datetime(2000, 1, 1)


def _cell_key(cell) -> tuple:
    """A cell's content, comparable between two GDS files."""
    polys = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist()))) for p in cell.polygons)
    labels = sorted((lb.text, lb.layer, lb.texttype, tuple(round(x, 4) for x in lb.origin)) for lb in cell.labels)
    refs = sorted((r.cell.name if hasattr(r.cell, "name") else str(r.cell), tuple(round(x, 4) for x in r.origin),
                   round(r.rotation, 6), bool(r.x_reflection), r.magnification, repr(r.repetition))
                  for r in cell.references)
    paths = sorted(repr(p.to_polygons()) for p in cell.paths)
    return (polys, labels, refs, paths)


def columns_gds(gds_files, dest: Path) -> bool:
    """Every column's GDS in one file, each cell once (a slice two columns share must be drawn alike:
    else ValueError).  Written only on change; True when written."""
    import gdstk
    merged = gdstk.Library("drokeep")
    seen = {}
    for f in gds_files:
        lib = gdstk.read_gds(str(f))
        for c in lib.cells:
            key = _cell_key(c)
            if c.name in seen:
                if seen[c.name] != key:
                    raise ValueError(f"cell {c.name} of {Path(f).name} differs from the one already merged")
                continue
            seen[c.name] = key
            merged.add(c)
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_suffix(".new.gds")
    merged.write_gds(str(tmp), timestamp=_EPOCH)
    if dest.is_file() and dest.read_bytes() == tmp.read_bytes():
        tmp.unlink()
        return False
    tmp.replace(dest)
    return True


@dataclass
class Staged:
    dir: Path
    files: dict                 # role -> Path
    libs: dict                  # corner -> Liberty of the columns
    standin: bool               # some column's Liberty is our stand-in (lib/ lacks it)
    results: Path
    concat_cdl: Path            # the LVS netlist: 6_final.cdl + the kit cells' and the columns' CDL
    changed: list = field(default_factory=list)   # roles of the files this staging rewrote
    standin_cells: tuple = ()   # the columns whose Liberty is the stand-in


def _tables(spec, k):
    sl, ld = spec.slews_ns, spec.loads_pf

    def table(d0, r_kohm, s_k):
        rows = [", ".join(_n(k * (d0 + s_k * s) + r_kohm * c) for c in ld) for s in sl]
        return " \\\n          ".join(f'"{r}"' for r in rows)

    def tr(t0, r_kohm):
        rows = [", ".join(_n(k * t0 + 2.2 * r_kohm * c) for c in ld) for _s in sl]
        return " \\\n          ".join(f'"{r}"' for r in rows)
    return table, tr


def standin_template(spec) -> str:
    return f"""  lu_table_template (dk_standin_{spec.name}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{', '.join(_n(x) for x in spec.slews_ns)}");
    index_2 ("{', '.join(_n(x) for x in spec.loads_pf)}");
  }}
"""


def standin_cell(spec, corner: str) -> str:
    """A stand-in Liberty cell of one column: the real pins and arc types (CLK rise -> OUT rise, CLK
    fall -> OUT fall, setup of A/B to CLK rise, hold to CLK fall) with rough numbers (typ; slow x1.8),
    near the characterised dk_col4_conv's (its setup is ~0, its hold ~-0.065 ns typ and ~-0.09 ns slow:
    a footed column forgets its inputs once CLK falls), each a little more demanding."""
    k = 1.0 if corner == "typ" else 1.8
    table, tr = _tables(spec, k)
    tpl = f"dk_standin_{spec.name}"
    pins = []
    for p in inputs(spec):
        pins.append(f"""    pin ({p}) {{
      direction : input;
      capacitance : 0.0012;
      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {{ values ("{_n(0.03 * k)}"); }}
        fall_constraint (scalar) {{ values ("{_n(0.03 * k)}"); }}
      }}
      timing () {{
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {{ values ("{_n(-0.05 * k)}"); }}
        fall_constraint (scalar) {{ values ("{_n(-0.05 * k)}"); }}
      }}
    }}""")
    nl = "\n"
    return f"""  /* STAND-IN cell: rough numbers, not characterised */
  cell ({spec.name}) {{
    area : {_n(T.column_area(spec.legs, spec.halves))};
    dont_use : true;
    dont_touch : true;
    pg_pin (VDD) {{ voltage_name : VDD; pg_type : primary_power; }}
    pg_pin (VSS) {{ voltage_name : VSS; pg_type : primary_ground; }}
    pin (CLK) {{
      direction : input;
      clock : true;
      capacitance : 0.004;
    }}
{nl.join(pins)}
    pin (OUT) {{
      direction : output;
      max_capacitance : {_n(spec.loads_pf[-1])};
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ({tpl}) {{
          values ({table(0.08, 2.0, 0.3)});
        }}
        rise_transition ({tpl}) {{
          values ({tr(0.04, 2.0)});
        }}
      }}
      timing () {{
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall ({tpl}) {{
          values ({table(0.06, 4.0, 0.3)});
        }}
        fall_transition ({tpl}) {{
          values ({tr(0.04, 4.0)});
        }}
      }}
    }}
  }}
"""


def standin_liberty(specs, corner: str, real: str = None) -> str:
    """A stand-in Liberty of the columns (used only while lib/drokeep_*.lib lacks one of them): the
    committed file's text with a stand-in cell for every column it lacks, or, with no committed file,
    a library of stand-in cells only.  Marked as such; never committed."""
    if not isinstance(specs, (list, tuple)):
        specs = [specs]
    name = S.LIB_NAME[corner]
    _, vdd, temp = S.CORNERS[corner]
    missing = [sp for sp in specs if not has_cell(real or "", sp.name)]
    mark = (f"/* STAND-IN Liberty {name}, written by drokeep.flow.block while lib/{name}.lib lacks "
            f"{', '.join(sp.name for sp in missing)}:\n   those cells have rough numbers, not characterised.  "
            f"Never commit; the block uses lib/{name}.lib once it holds every column. */\n")
    body = "".join(standin_template(sp) for sp in missing) + "".join(standin_cell(sp, corner) for sp in missing)
    if real:
        end = real.rstrip().rindex("}")
        return mark + real[:end] + body + "}\n"
    return mark + f"""library ({name}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {_n(temp)};
  nom_voltage : {_n(vdd)};
  voltage_map (VDD, {_n(vdd)});
  voltage_map (VSS, 0);
  operating_conditions ({name}) {{
    process : 1;
    temperature : {_n(temp)};
    voltage : {_n(vdd)};
  }}
  default_operating_conditions : {name};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
{body}}}
"""


def has_cell(liberty: str, cell: str) -> bool:
    return re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", liberty, re.M) is not None


# OR_K of the detailed router whenever a seed is set: with OR_K unset (0) the router ignores OR_SEED
# (five seeds gave bit-identical 5_2_route.odb); 1.0 as ORFS's own util/genMassive.py sets it
OR_K = "1.0"

# files the ORFS Makefile does not list as dependencies of any stage
UNTRACKED = ("config", "rc", "macro", "tapcell")


def stage(bs: BlockSpec, specs, out) -> Staged:
    """Write everything the flow and the sign-off read into out/block (only on change)."""
    from ..views import lef
    check_specs(bs, specs)
    specs = bs.specs                     # in the block spec's order
    out = Path(out).resolve()
    bdir = out / "block"
    pdir = platform_dir()
    gds_files = [out / "gds" / f"{sp.name}.gds" for sp in specs]
    for g in gds_files:
        if not g.is_file():
            raise FileNotFoundError(f"no column GDS {g} (run: python -m drokeep build)")
    f = {
        "verilog": bdir / f"{bs.name}.v",
        "sdc": bdir / "constraint.sdc",
        "rc": bdir / "rc.tcl",
        "macro": bdir / "macro_place.tcl",
        "tapcell": bdir / "tapcell.tcl",
        "config": bdir / "config.mk",
        "makefile": bdir / "Makefile",
        "sta": bdir / "sta.tcl",
        "cdl_tcl": bdir / "cdl.tcl",
        "lef": bdir / COLUMNS_LEF,
        "gds": bdir / COLUMNS_GDS,
        "cdl": bdir / COLUMNS_CDL,
    }
    changed = []

    def put(role, text):
        if write_if_changed(f[role], text):
            changed.append(role)

    full = lef.write(specs, out).read_text()              # build/lef/drokeep.lef, only on change
    put("lef", macro_lef(full, [sp.name for sp in specs]))
    if columns_gds(gds_files, f["gds"]):
        changed.append("gds")
    put("cdl", columns_cdl(specs))
    libs, standin = {}, []
    for c in bs.corners:
        real = REPO / "lib" / f"{S.LIB_NAME[c.liberty]}.lib"
        text = real.read_text() if real.is_file() else None
        lack = [sp.name for sp in specs if not has_cell(text or "", sp.name)]
        if not lack:
            libs[c.name] = real
            continue
        standin += [n for n in lack if n not in standin]
        libs[c.name] = bdir / "standin" / f"{S.LIB_NAME[c.liberty]}.lib"
        write_if_changed(libs[c.name], standin_liberty(specs, c.liberty, text))
    if not standin and (bdir / "standin").is_dir():
        shutil.rmtree(bdir / "standin")                 # the committed Liberty holds every column now
    put("verilog", verilog_text(bs))
    put("sdc", sdc_text(bs))
    put("rc", rc_text(bs, (pdir / "setRC.tcl").read_text()))
    put("macro", _fill("macro_place.tcl.in", PLACE="\n".join(
        f"drokeep_place {c.instance} {c.row} {c.site} {c.rows}" for c in bs.columns)))
    put("tapcell", _fill("tapcell.tcl.in"))
    typ_c = [c.name for c in bs.corners if c.liberty == "typ"]
    slow_c = [c.name for c in bs.corners if c.liberty == "slow"]
    if len(typ_c) != 1 or len(slow_c) != 1:
        raise SpecError("corners", "ORFS reads one typ and one slow Liberty set: one corner each")
    put("config", _fill(
        "config.mk.in", SPEC=Path(bs.source).name, NAME=bs.name, VERILOG=f["verilog"], SDC=f["sdc"],
        LEF=f["lef"], GDS=f["gds"], LIB_TYP=libs[typ_c[0]], LIB_SLOW=libs[slow_c[0]],
        CORNERS=" ".join(c.name for c in bs.corners), CDL=f["cdl"], RC_TCL=f["rc"],
        DIE=" ".join(_n(x) for x in bs.die), CORE=" ".join(_n(x) for x in bs.core),
        DENSITY=_n(bs.place_density), MACRO_TCL=f["macro"], TAPCELL_TCL=f["tapcell"], CORES=bs.num_cores,
        OR_SEED=(f"export OR_SEED = {bs.or_seed}\nexport OR_K = {OR_K}" if bs.or_seed >= 0 else
                 "# OR_SEED unset (or_seed -1): the router's own net order")))
    results = bdir / "results" / PLATFORM / bs.name / "base"
    masters = f"{pdir / 'cdl' / 'sg13g2_stdcell.cdl'} {f['cdl']}"
    put("makefile", _fill(
        "Makefile.in", SPEC=Path(bs.source).name, FLOW_HOME=Path(os.environ["FLOW_HOME"]),
        CORES=bs.num_cores, PLATFORM=PLATFORM, NAME=bs.name, MASTERS=masters))
    put("cdl_tcl", _fill("cdl.tcl.in", ODB=results / "6_final.odb", MASTERS=masters,
                         OUT=bdir / "cdl" / "6_final.cdl"))
    put("sta", sta_text(bs, libs, pdir, results, f["sdc"]))
    if any(r in UNTRACKED for r in changed):
        # ORFS does not track these files: a change means a fresh run, not a stale stage
        for d in ("results", "logs", "objects", "reports", "cdl"):
            if (bdir / d).is_dir():
                shutil.rmtree(bdir / d)
    return Staged(bdir, f, libs, bool(standin), results, bdir / "cdl" / "6_final_concat.cdl", changed,
                  tuple(standin))


def sta_text(bs: BlockSpec, libs: dict, pdir: Path, results: Path, sdc: Path) -> str:
    read = []
    for c in bs.corners:
        read.append(f"read_liberty -corner {c.name} {pdir / 'lib' / STD_LIB[c.liberty]}")
        read.append(f"read_liberty -corner {c.name} {libs[c.name]}")
    par = []
    for c in bs.corners:
        spef = f"sta_{c.name}.spef"
        par += [f"# corner {c.name}: {c.rules} model {c.model_index}, res x{_n(c.res_factor)} "
                f"cap x{_n(c.cap_factor)}",
                f"define_process_corner -ext_model_index {c.model_index} {c.name}",
                f"extract_parasitics -ext_model_file {pdir / c.rules}"]
        if c.res_factor != 1.0 or c.cap_factor != 1.0:
            par.append(f"adjust_rc -res_factor {_n(c.res_factor)} -cc_factor {_n(c.cap_factor)} "
                       f"-gndc_factor {_n(c.cap_factor)}")
        par += [f"write_spef {spef}", f"read_spef -corner {c.name} {spef}"]
    sl = []
    for c in bs.corners:
        for kind, pd in (("setup", "max"), ("hold", "min")):
            # every endpoint's worst path, in full: the slack, and the time a latch borrows
            rpt = f"{kind}_{c.name}.rpt"
            sl.append(f"report_checks -path_delay {pd} -scenes {c.name} -group_path_count 100000 "
                      f"-endpoint_path_count 1 -format full_clock_expanded -fields {{slew capacitance}} "
                      f"-digits 4 > {rpt}")
            sl.append(f'puts "drokeep: {kind} {c.name} report {rpt}"')
    return _fill("sta.tcl.in", SPEC=Path(bs.source).name, CORNERS=" ".join(c.name for c in bs.corners),
                 READ_LIBERTY="\n".join(read), ODB=results / "6_final.odb", SDC=sdc,
                 PARASITICS="\n".join(par), SLACKS="\n".join(sl), LIMITS=limits_tcl(), PULSE=pulse_tcl(),
                 POWER_GRID=power_grid_tcl())


LIMIT_CHECKS = ("max slew", "max capacitance", "max fanout")


def limits_tcl() -> str:
    """The design rule check of the sign-off: every pin past its max transition, max capacitance or max
    fanout (the lesser of the SDC's limit and the cell's or its library's own), at every corner.
    -violators lists them, but it skips a pin past its limit by less than OpenSTA's fuzzy tolerance
    (1e-15 in SI units: 1 fF of capacitance, 0.5 % of the block's limit); so the worst pin of each
    check follows in full (-verbose compares exactly)."""
    return "\n".join(['puts "drokeep: limits begin"',
                      "report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4",
                      'puts "drokeep: limits worst"',
                      "report_check_types -max_slew -max_capacitance -max_fanout -verbose -digits 6",
                      'puts "drokeep: limits end"'])


def parse_limits(log: str) -> list:
    """What limits_tcl reported past a limit: every VIOLATED line of the list, the worst pin of each
    check when it is VIOLATED (named: 'max capacitance u_x/X: slack -0.0002 (VIOLATED)'), and a line
    for each check whose worst pin was not reported ([] when every limit holds)."""
    lines = _section(log, "limits", "limits not reported")
    if lines == ["limits not reported"]:
        return lines
    if "drokeep: limits worst" not in lines:
        return [ln for ln in lines if "VIOLATED" in ln] + ["the worst pin of each limit not reported"]
    cut = lines.index("drokeep: limits worst")
    bad = [ln for ln in lines[:cut] if "VIOLATED" in ln]
    seen, check, pin = set(), None, None
    for ln in lines[cut + 1:]:
        s = ln.strip()
        if s in LIMIT_CHECKS:
            check, pin = s, None
            seen.add(s)
        elif s.startswith("Pin "):
            pin = s.split()[1]
        elif s.startswith("Slack") and "VIOLATED" in s:
            bad.append(f"{check} {pin}: {' '.join(s.split())}")
        elif "VIOLATED" in s:
            bad.append(s)
    return bad + [f"{c}: worst pin not reported" for c in LIMIT_CHECKS if c not in seen]


def pulse_tcl() -> str:
    """The clock check of the sign-off: every clock pin whose high or low pulse is shorter than its
    cell's min_pulse_width, or whose clock period is shorter than its cell's min_period, at every
    corner; nothing between the marks when all hold."""
    return "\n".join(['puts "drokeep: pulse begin"',
                      "report_check_types -min_pulse_width -min_period -violators -digits 4",
                      'puts "drokeep: pulse end"'])


def parse_pulse(log: str) -> list:
    """What pulse_tcl reported ([] when every pulse width and period holds): its VIOLATED lines first,
    then any other line (with -violators OpenSTA prints nothing at all when every check holds)."""
    lines = _section(log, "pulse", "pulse widths and periods not reported")
    return [ln for ln in lines if "VIOLATED" in ln] + [ln for ln in lines if "VIOLATED" not in ln]


def _section(log: str, name: str, absent: str) -> list:
    """Non-blank lines between 'drokeep: <name> begin' and '... end', in order (one problem line when
    the marks are missing: a check that did not run fails)."""
    m = re.search(rf"drokeep: {name} begin\n(.*?)drokeep: {name} end", log, re.S)
    if not m:
        return [absent]
    return [ln.rstrip() for ln in m.group(1).splitlines() if ln.strip()]


SUPPLIES = ("VDD", "VSS")


def power_grid_tcl() -> str:
    """Every shape of each supply net connected, the cells' and the columns' pins among them (the flow's
    IR-drop analysis, which also checked this, is off); a failure is printed, not fatal."""
    return "\n".join(['puts "drokeep: power grid begin"',
                      f"foreach net {{{' '.join(SUPPLIES)}}} {{",
                      "  if {[catch {check_power_grid -net $net} msg]} { puts \"drokeep: $net: $msg\" }",
                      "}",
                      'puts "drokeep: power grid end"'])


def parse_power_grid(log: str) -> list:
    """What the power grid check printed beyond one 'All shapes ... connected' line per supply
    ([] when every supply is connected)."""
    m = re.search(r"drokeep: power grid begin\n(.*?)drokeep: power grid end", log, re.S)
    if not m:
        return ["the power grid check did not run"]
    lines = [ln for ln in m.group(1).splitlines() if ln.strip()]
    ok = {n for n in SUPPLIES for ln in lines if f"All shapes on net {n} are connected." in ln}
    bad = [ln for ln in lines if not re.search(r"All shapes on net \S+ are connected\.", ln)]
    return bad + [f"{n}: not reported connected" for n in SUPPLIES if n not in ok]


# ---- reading back what was written (the tests compare these with the spec) ---------------------

_NUMTOK = re.compile(r"^-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?$")
_SDC_KEYS = {"set_clock_uncertainty": "uncertainty", "set_input_delay": "input_delay",
             "set_output_delay": "output_delay", "set_input_transition": "input_transition",
             "set_load": "output_load", "set_max_transition": "max_transition",
             "set_max_capacitance": "max_capacitance", "set_max_fanout": "max_fanout"}


def read_sdc(text: str) -> dict:
    """The constraint values of an SDC (ours or one the flow wrote back), each as the set of values
    its lines give (one value when the constraint is consistent): {key: {values}}, derates by side."""
    out = {}

    def put(k, v):
        out.setdefault(k, set()).add(v)

    for ln in text.splitlines():
        t = ln.split()
        if not t or t[0].startswith("#"):
            continue
        nums = [float(x) for x in t[1:] if _NUMTOK.match(x)]
        if t[0] == "create_clock":
            put("period", float(t[t.index("-period") + 1]))
            m = re.search(r"get_ports\s+\{?([^}\]\s]+)\}?\]", ln)
            put("clock_port", m.group(1) if m else None)
        elif t[0] in _SDC_KEYS and nums:
            put(_SDC_KEYS[t[0]], nums[0])
        elif t[0] == "set_timing_derate" and nums:
            side = "early" if "-early" in t else "late" if "-late" in t else "?"
            put(f"derate_{side}", nums[0])
    return out


def read_config(text: str) -> dict:
    """`export KEY = value` lines of a config.mk."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^\s*export\s+(\w+)\s*[:?]?=\s*(.*?)\s*$", ln)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def read_rc(text: str) -> dict:
    """{corner: {('layer', 'Metal2'): (res, cap), ('via', 'Via1'): (res, None), ('wire', '-signal'): ...}}"""
    out = {}
    for ln in text.splitlines():
        m = _RC.match(ln)
        if not m:
            continue
        t = m.group(2).split()
        corner = t[t.index("-corner") + 1]
        res = float(t[t.index("-resistance") + 1]) if "-resistance" in t else None
        cap = float(t[t.index("-capacitance") + 1]) if "-capacitance" in t else None
        if m.group(1) == "set_wire_rc":
            key = ("wire", "-clock" if "-clock" in t else "-signal")
        elif "-layer" in t:
            key = ("layer", t[t.index("-layer") + 1])
        else:
            key = ("via", t[t.index("-via") + 1])
        out.setdefault(corner, {})[key] = (res, cap)
    return out


def read_sta_pairs(text: str) -> dict:
    """{corner: (rules file name, model index, res factor, cap factor, [Liberty file names])} from sta.tcl."""
    out = {}
    libs = {}
    for ln in text.splitlines():
        t = ln.split()
        if t[:2] == ["read_liberty", "-corner"]:
            libs.setdefault(t[2], []).append(Path(t[3]).name)
    cur = None
    for ln in text.splitlines():
        t = ln.split()
        if t[:1] == ["define_process_corner"]:
            cur = {"index": int(t[t.index("-ext_model_index") + 1]), "res": 1.0, "cap": 1.0}
        elif t[:1] == ["extract_parasitics"]:
            cur["rules"] = Path(t[t.index("-ext_model_file") + 1]).name
        elif t[:1] == ["adjust_rc"]:
            cur["res"] = float(t[t.index("-res_factor") + 1])
            cur["cap"] = float(t[t.index("-gndc_factor") + 1])
        elif t[:1] == ["write_spef"]:
            cur["spef"] = t[-1]
        elif t[:2] == ["read_spef", "-corner"]:
            c = t[2]
            # the corner must read the SPEF just extracted for it, not another corner's
            rules = cur.get("rules") if cur and cur.get("spef") == t[-1] else f"(reads {t[-1]})"
            out[c] = (rules, cur["index"], cur["res"], cur["cap"], libs.get(c, []))
    return out


def read_macro_place(text: str) -> dict:
    """{instance: (core row, core site)} from macro_place.tcl's drokeep_place calls."""
    out = {}
    for ln in text.splitlines():
        t = ln.split()
        if t[:1] == ["drokeep_place"] and len(t) == 5:
            out[t[1]] = (int(t[2]), int(t[3]))
    return out


# spec field -> key of read_sdc
SDC_FIELDS = {"clock.port": "clock_port", "clock.period_ns": "period", "clock.uncertainty_ns": "uncertainty",
              "io.input_delay_ns": "input_delay", "io.output_delay_ns": "output_delay",
              "io.input_transition_ns": "input_transition", "io.output_load_pf": "output_load",
              "derates.early": "derate_early", "derates.late": "derate_late",
              "limits.max_transition_ns": "max_transition", "limits.max_capacitance_pf": "max_capacitance",
              "limits.max_fanout": "max_fanout"}


def _same(a, b) -> bool:
    if isinstance(a, str) or isinstance(b, str):
        return a == b
    return abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(a)))


def compare_written(data: dict, bdir, setrc: str = None) -> list:
    """Differences between a block spec (the YAML as a dict, read here field by field, not through
    parse_block) and the files written in bdir: constraint.sdc (and the flow's 6_final.sdc when there
    is one), config.mk, rc.tcl and sta.tcl.  [] when every value agrees."""
    bdir = Path(bdir)
    bad = []
    sdcs = [bdir / "constraint.sdc"]
    fin = bdir / "results" / PLATFORM / str(data.get("name")) / "base" / "6_final.sdc"
    if fin.is_file():
        sdcs.append(fin)
    for f in sdcs:
        if not f.is_file():
            bad.append(f"{f}: missing")
            continue
        got = read_sdc(f.read_text())
        for fld, key in SDC_FIELDS.items():
            want = _get(data, fld)
            vals = got.get(key, set())
            if len(vals) != 1 or not _same(next(iter(vals)), want):
                bad.append(f"{f.name}: {fld} is {sorted(vals, key=str) or 'absent'}, the spec says {want}")
    cfg_f = bdir / "config.mk"
    cfg = read_config(cfg_f.read_text()) if cfg_f.is_file() else {}
    corners = _get(data, "corners")
    fp = _get(data, "floorplan")
    seed = data.get("or_seed")
    seeded = isinstance(seed, int) and not isinstance(seed, bool) and seed >= 0
    if cfg.get("OR_SEED") != (str(seed) if seeded else None):
        bad.append(f"config.mk: OR_SEED is {cfg.get('OR_SEED', 'unset')}, the spec's or_seed is {seed!r}")
    if cfg.get("OR_K") != (OR_K if seeded else None):
        bad.append(f"config.mk: OR_K is {cfg.get('OR_K', 'unset')}, with or_seed {seed!r} it is "
                   f"{OR_K if seeded else 'unset'}")
    want_cfg = {
        "DESIGN_NAME": data.get("name"),
        "CORNERS": " ".join(corners),
        "MACRO_PLACE_HALO": "0 0",
        "NUM_CORES": str(data.get("num_cores")),
        "PLACE_DENSITY": fp.get("place_density"),
        "DIE_AREA": fp.get("die"),
        "CORE_AREA": fp.get("core"),
    }
    for c, v in corners.items():
        lib = S.LIB_NAME.get(v.get("liberty"), "?") + ".lib"
        key = {"typ": "ADDITIONAL_TYP_LIBS", "slow": "ADDITIONAL_SLOW_LIBS"}.get(v.get("liberty"))
        if key is None:
            bad.append(f"corners.{c}.liberty: {v.get('liberty')!r} has no ORFS Liberty set")
            continue
        got = Path(cfg.get(key, "")).name
        if got != lib:
            bad.append(f"config.mk: {key} is {got or 'absent'}, corner {c} pairs with {lib}")
    for k, want in want_cfg.items():
        got = cfg.get(k)
        if isinstance(want, list):
            ok = got is not None and len(got.split()) == len(want) and all(
                _same(float(x), y) for x, y in zip(got.split(), want))
        elif isinstance(want, float):
            ok = got is not None and _same(float(got), want)
        else:
            ok = got == str(want)
        if not ok:
            bad.append(f"config.mk: {k} is {got!r}, the spec says {want!r}")
    # every column where the spec puts it (macro_place.tcl)
    mp_f = bdir / "macro_place.tcl"
    placed = read_macro_place(mp_f.read_text()) if mp_f.is_file() else {}
    cols = _get(data, "columns")
    want_mp = {c.get("instance"): (c.get("row"), c.get("site")) for c in cols}
    for inst, (row, site) in want_mp.items():
        got = placed.get(inst)
        if got != (row, site):
            bad.append(f"macro_place.tcl: {inst} at (row, site) {got}, the spec says {(row, site)}")
    for inst in sorted(set(placed) - set(want_mp)):
        bad.append(f"macro_place.tcl: places {inst}, which the spec does not name")
    # corner-RC pairs during the flow (rc.tcl: the platform's values times the corner's factors)
    rc_f = bdir / "rc.tcl"
    rc = read_rc(rc_f.read_text()) if rc_f.is_file() else {}
    base = read_rc("\n".join(ln + " -corner _" for ln in (setrc or "").splitlines() if _RC.match(ln)))
    base = base.get("_", {})
    for c, v in corners.items():
        rf, cf = v.get("rc", {}).get("res_factor"), v.get("rc", {}).get("cap_factor")
        if c not in rc:
            bad.append(f"rc.tcl: no corner {c}")
            continue
        if base and set(rc[c]) != set(base):
            bad.append(f"rc.tcl: corner {c} sets {len(rc[c])} layers, the platform {len(base)}")
        for key, (r0, c0) in base.items():
            r1, c1 = rc[c].get(key, (None, None))
            if (r0 is None) != (r1 is None) or (r0 is not None and abs(r1 - r0 * rf) > 1e-6 * abs(r0 * rf)):
                bad.append(f"rc.tcl: corner {c} {key[1]} resistance {r1}, platform {r0} x res_factor {rf}")
            if (c0 is None) != (c1 is None) or (c0 is not None and abs(c1 - c0 * cf) > 1e-6 * abs(c0 * cf)):
                bad.append(f"rc.tcl: corner {c} {key[1]} capacitance {c1}, platform {c0} x cap_factor {cf}")
    # corner-RC pairs at sign-off (sta.tcl)
    sta_f = bdir / "sta.tcl"
    pairs = read_sta_pairs(sta_f.read_text()) if sta_f.is_file() else {}
    for c, v in corners.items():
        rcv = v.get("rc", {})
        if c not in pairs:
            bad.append(f"sta.tcl: no corner {c}")
            continue
        rules, idx, rf, cf, libs = pairs[c]
        want = (rcv.get("rules"), rcv.get("model_index"), rcv.get("res_factor"), rcv.get("cap_factor"))
        if rules != want[0] or idx != want[1] or not _same(rf, want[2]) or not _same(cf, want[3]):
            bad.append(f"sta.tcl: corner {c} extracts with {rules} model {idx} res x{rf} cap x{cf}, "
                       f"the spec pairs it with {want[0]} model {want[1]} res x{want[2]} cap x{want[3]}")
        lv = v.get("liberty")
        wl = sorted([STD_LIB.get(lv, "?"), S.LIB_NAME.get(lv, "?") + ".lib"])
        if sorted(libs) != wl:
            bad.append(f"sta.tcl: corner {c} reads {sorted(libs)}, the spec pairs it with {wl}")
    return bad


# ---- run and sign-off ---------------------------------------------------------------------------

@dataclass
class BlockResult:
    name: str
    flow_seconds: float = 0.0
    flow_ok: bool = False
    standin: bool = False
    drc: object = None
    lvs: object = None
    checks: list = field(default_factory=list)       # Check per endpoint, kind and corner
    check_setup: list = field(default_factory=list)  # lines check_setup printed (must be none)
    limits: list = field(default_factory=list)       # violator lines (must be none)
    pulse: list = field(default_factory=lambda: ["not checked"])   # min pulse width / period violators
    sta_warnings: list = field(default_factory=list)
    power_grid: list = field(default_factory=lambda: ["not checked"])   # problem lines (must be none)
    notes: list = field(default_factory=list)
    corners: tuple = ()
    seconds: dict = field(default_factory=dict)      # wall time per sign-off step (sta, lvs, drc)
    or_seed: int = -1

    @property
    def ok(self) -> bool:
        return (self.flow_ok and self.drc is not None and self.drc.ok and self.lvs is not None
                and self.lvs.match and not self.check_setup and not self.limits and not self.pulse
                and not self.power_grid
                and not self.sta_warnings and self.complete and all(c.margin >= 0 for c in self.checks))

    @property
    def complete(self) -> bool:
        kinds = {(c.kind, c.corner) for c in self.checks}
        return bool(self.corners) and all((k, c) in kinds for k in ("setup", "hold") for c in self.corners)

    def worst(self, kind: str, corner: str):
        """The worst endpoint (least margin) of one kind at one corner, or None."""
        cs = [c for c in self.checks if c.kind == kind and c.corner == corner]
        return min(cs, key=lambda c: (c.margin, c.endpoint)) if cs else None

    def verdict(self) -> str:
        times = "".join(f", {k} {v:.0f} s" for k, v in self.seconds.items())
        seed = f", OR_SEED {self.or_seed}" if self.or_seed >= 0 else ""
        lines = [f"block {self.name}: {'ok' if self.ok else 'FAIL'} (flow {self.flow_seconds:.0f} s{times}{seed}"
                 f"{', STAND-IN column Liberty' if self.standin else ''})"]
        if self.drc is not None:
            lines.append("  " + self.drc.verdict())
        if self.lvs is not None:
            lines.append(f"  LVS {self.lvs.cell}: {'match' if self.lvs.match else 'FAIL'} ({self.lvs.reason})")
        for c in self.corners:
            for k in ("setup", "hold"):
                w = self.worst(k, c)
                if w is None:
                    lines.append(f"  {k} {c}: no paths reported")
                    continue
                lines.append(f"  worst {k} slack {c}: {w.margin:.4f} ns at {w.endpoint}"
                             + (f" (latch borrows {w.borrow:.4f} of {w.max_borrow:.4f} ns)" if w.borrow else ""))
                lat = [x for x in self.checks if x.kind == k and x.corner == c and x.borrow]
                for x in lat:
                    if x is not w:
                        lines.append(f"    latch {x.endpoint}: borrows {x.borrow:.4f} of {x.max_borrow:.4f} ns")
        if self.check_setup:
            lines.append(f"  check_setup: {len(self.check_setup)} lines: " + " | ".join(self.check_setup[:5]))
        if self.limits:
            lines.append(f"  limits: " + " | ".join(self.limits[:5]))
        if self.pulse and self.flow_ok:
            lines.append(f"  clock pulse width / period: " + " | ".join(self.pulse[:5]))
        if self.power_grid and self.flow_ok:
            lines.append(f"  power grid: {len(self.power_grid)} lines: " + " | ".join(self.power_grid[:3]))
        for w in self.sta_warnings[:5]:
            lines.append(f"  STA warning: {w}")
        for n in self.notes:
            lines.append(f"  {n}")
        return "\n".join(lines)


_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", re.M)
_END = re.compile(r"^Endpoint:\s+(\S+)", re.M)
_BORROW = re.compile(r"^(max|actual) time borrow\s+(-?\d+\.\d+)", re.M)


@dataclass
class Check:
    """One endpoint's worst path of one kind at one corner."""
    kind: str
    corner: str
    endpoint: str
    slack: float
    borrow: float = None       # time a latch borrows (None: no borrowing)
    max_borrow: float = None

    @property
    def margin(self) -> float:
        """The slack; for a latch that borrows (and still meets: slack 0 by construction) what is
        left is the borrow it may still take (max - actual).  A late latch keeps its negative slack."""
        if self.borrow is not None and self.borrow > 0 and self.slack >= 0:
            return self.max_borrow - self.borrow
        return self.slack


_PIN = re.compile(r"^\s*(?:-?\d+\.\d+\s+)+[\^v]\s+(\S+)\s+\(", re.M)


def parse_paths(text: str, kind: str, corner: str) -> list:
    """Every path of a full report_checks: endpoint pin (the last pin before 'data arrival time'),
    slack, and the latch borrow lines when there are any."""
    out = []
    for block in text.split("Startpoint:")[1:]:
        e = _END.search(block)
        sl = _SLACK.search(block)
        if not (e and sl):
            continue
        arrival = block.split("data arrival time")[0]
        pins = _PIN.findall(arrival)
        endpoint = pins[-1] if pins else e.group(1)
        b = dict((k, float(v)) for k, v in _BORROW.findall(block))
        out.append(Check(kind, corner, endpoint, float(sl.group(1)), b.get("actual"), b.get("max")))
    return out


def parse_sta(log: str, bdir: Path, bs: BlockSpec) -> tuple:
    """(checks [Check], check_setup lines, limit violator lines, warnings) from a sta run."""
    m = re.search(r"drokeep: check_setup begin\n(.*?)drokeep: check_setup end", log, re.S)
    cs = [ln for ln in (m.group(1).splitlines() if m else ["check_setup did not run"]) if ln.strip()]
    lim = parse_limits(log)
    warn = [ln for ln in log.splitlines() if re.search(r"\b(Warning|WARNING|Error|ERROR)\b", ln)]
    checks = []
    for c in bs.corners:
        for kind in ("setup", "hold"):
            rpt = bdir / f"{kind}_{c.name}.rpt"
            checks += parse_paths(rpt.read_text() if rpt.is_file() else "", kind, c.name)
    return checks, cs, lim, warn


@contextlib.contextmanager
def lock(out):
    """One block run at a time in one build root (parallel test workers share build/block)."""
    import fcntl
    p = Path(out) / "block"
    p.mkdir(parents=True, exist_ok=True)
    with open(p / ".lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        yield


def run(specs, out, jobs: int = None, block_spec=BLOCK_SPEC, signoff: bool = True,
        or_seed: int = None) -> BlockResult:
    """Stage, run the flow (make in out/block), then STA, LVS and DRC of the result.  `specs` must be
    exactly the block spec's columns (SpecError otherwise).  `or_seed` (an integer >= 0, or -1 for
    unset) replaces the block spec's or_seed for this run: it goes into config.mk, so a new seed reruns
    the whole flow."""
    with lock(out):
        return _run(specs, out, jobs, block_spec, signoff, or_seed)


def _run(specs, out, jobs, block_spec, signoff, or_seed=None) -> BlockResult:
    from ..signoff import drc
    kit.root()
    bs = load_block(block_spec)
    if or_seed is not None:
        if isinstance(or_seed, bool) or not isinstance(or_seed, int) or or_seed < -1:
            raise SpecError("or_seed", f"needs an integer >= -1, got {or_seed!r}")
        bs = dataclasses.replace(bs, or_seed=or_seed)
    cores = jobs or bs.num_cores
    st = stage(bs, specs, out)
    res = BlockResult(bs.name, standin=st.standin, corners=tuple(c.name for c in bs.corners),
                      or_seed=bs.or_seed)
    if st.standin:
        res.notes.append(f"column Liberty: STAND-IN for {', '.join(st.standin_cells)} (lib/drokeep_*.lib "
                         f"lacks them): {', '.join(str(p) for p in st.libs.values())}")
    env = dict(os.environ, TMPDIR="/tmp")
    # the ORFS Makefile is not safe under make -j: never let a calling make's job server in; the router's
    # seed and its k come from config.mk only (a caller's OR_SEED would change the routing unrecorded)
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "OR_SEED", "OR_K"):
        env.pop(k, None)
    t0 = time.monotonic()
    with open(st.dir / "flow.log", "w") as log:
        # NUM_CORES on the command line: the core count never rewrites config.mk (that reruns the flow)
        p = subprocess.run(["make", "all", f"NUM_CORES={cores}"], cwd=st.dir, stdout=log,
                           stderr=subprocess.STDOUT, env=env)
    res.flow_seconds = time.monotonic() - t0
    gds = st.results / "6_final.gds"
    cdl = st.concat_cdl
    res.flow_ok = p.returncode == 0 and gds.is_file() and cdl.is_file()
    if not res.flow_ok:
        res.notes.append(f"flow failed (exit {p.returncode}): see {st.dir / 'flow.log'}")
        return res
    if not signoff:
        return res
    # STA first (seconds), then LVS, then DRC (minutes)
    t0 = time.monotonic()
    with open(st.dir / "sta.log", "w") as log:
        subprocess.run(["openroad", "-no_init", "-threads", str(cores), "-exit", "sta.tcl"],
                       cwd=st.dir, stdout=log, stderr=subprocess.STDOUT, env=env)
    log = (st.dir / "sta.log").read_text()
    res.checks, res.check_setup, res.limits, res.sta_warnings = parse_sta(log, st.dir, bs)
    res.pulse = parse_pulse(log)
    res.power_grid = parse_power_grid(log)
    res.seconds["sta"] = time.monotonic() - t0
    t0 = time.monotonic()
    res.lvs = lvs_signoff(gds, cdl, bs.name, st.dir / "lvs")
    res.seconds["lvs"] = time.monotonic() - t0
    t0 = time.monotonic()
    res.drc = drc.run(gds, bs.name, st.dir / "drc", flat=True, threads=cores)
    res.seconds["drc"] = time.monotonic() - t0
    return res


def lvs_signoff(gds, cdl, top: str, run_dir):
    """The block's LVS: the kit's LVS of the merged GDS against the concatenated CDL; a run without a
    verdict (a missing or garbled input, a crash, a log without its verdict line) is a failed result
    that says why, never a match and never an exception that would lose the other checks."""
    from ..signoff import lvs
    try:
        return lvs.run(gds, cdl, top, run_dir)
    except lvs.LvsError as e:
        return lvs.LvsResult(top, False, None, Path(run_dir), f"no verdict: {e}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m drokeep.flow.block", description=__doc__.split("\n")[0])
    ap.add_argument("--spec", action="append", default=None,
                    help="slice spec of a column, once per column (default: every column of spec.LIBRARY)")
    ap.add_argument("--block", default=str(BLOCK_SPEC), help="block spec")
    ap.add_argument("--out", default=str(REPO / "build"), help="build root")
    ap.add_argument("--jobs", type=int, default=None, help="cores (default: the block spec's num_cores)")
    ap.add_argument("--stage-only", action="store_true", help="write the flow's files, do not run it")
    ap.add_argument("--or-seed", type=int, default=None,
                    help="OR_SEED of the detailed router for this run (default: the block spec's or_seed; "
                         "-1: unset); written to config.mk, so a new seed reruns the flow")
    a = ap.parse_args(argv)
    try:
        specs = S.load_library(a.spec)
        kit.root()          # before anything is written (the lock file too)
        if a.stage_only:
            with lock(a.out):
                bs = load_block(a.block)
                if a.or_seed is not None:
                    bs = dataclasses.replace(bs, or_seed=a.or_seed)
                st = stage(bs, specs, a.out)
            print(f"staged {st.dir}"
                  + (f" (stand-in Liberty for {', '.join(st.standin_cells)})" if st.standin else ""))
            return 0
        res = run(specs, a.out, a.jobs, a.block, or_seed=a.or_seed)
    except kit.NoKit as e:
        print(e)
        return 2
    except (SpecError, FileNotFoundError) as e:
        print(f"error: {e}")
        return 1
    print(res.verdict())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
