"""The column's CLK->OUT model in a Liberty, and what OpenSTA makes of it (doc/liberty.md).

    python -m drokeep.flow.clkout rewrite {edge,combinational} IN.lib [OUT.lib]
    python -m drokeep.flow.clkout sta [--lib-dir lib] [--out DIR]

Two models of the same four tables (cell_rise, rise_transition: the evaluate edge; cell_fall,
fall_transition: the precharge edge) on pin OUT, related to CLK:
  combinational  one timing group, timing_type combinational, timing_sense positive_unate;
  edge           a rising_edge group (cell_rise, rise_transition) and a falling_edge group (cell_fall,
                 fall_transition).
`rewrite` turns every column of a Liberty into one model, tables untouched (the experiment of
doc/liberty.md and the seed runs of the block flow; never for lib/ in a commit: the Liberty writer is
drokeep.char's).  `sta` times the block's own structure, one column between its launch flops (on the
inverted clock) and its latch (GATE = clk), behind a two-level clock tree, once with each model, and
prints on which edges each path through the column is launched and captured, whether the clock reaches
OUT (a clock used as data) and what the latch borrows.
"""
import argparse
import dataclasses
import re
import subprocess
import sys
from pathlib import Path

MODELS = ("edge", "combinational")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class ClkOutError(ValueError):
    pass


def _close(text: str, i: int) -> int:
    """Index just past the '}' matching the '{' at text[i]."""
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return j + 1
    raise ClkOutError(f"unbalanced braces from offset {i}")


def _groups(text: str, kind: str, start: int, end: int) -> list:
    """(start, end, arg) of every `kind (arg) { ... }` group directly or deeper inside text[start:end]."""
    out = []
    for m in re.finditer(rf"\b{kind}\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{{", text[start:end]):
        s = start + m.start()
        if out and s < out[-1][1]:
            continue                       # inside the previous group
        e = _close(text, start + m.end() - 1)
        out.append((s, e, m.group(1)))
    return out


def _line_start(text: str, i: int) -> int:
    return text.rindex("\n", 0, i) + 1


def clk_out_arcs(text: str) -> dict:
    """{cell: {'model': 'edge'|'combinational', 'tables': {table kind: text}, 'span': (start, end)}}:
    the CLK->OUT timing groups of pin OUT of every cell that has them.  The tables are found by what
    they are (cell_rise, ...) in whichever CLK-related group holds them, whatever its timing_type."""
    out = {}
    for cs, ce, cell in _groups(text, "cell", 0, len(text)):
        for ps, pe, pin in _groups(text, "pin", cs, ce):
            if pin != "OUT":
                continue
            arcs = [(s, e) for s, e, _ in _groups(text, "timing", ps, pe)
                    if re.search(r'related_pin\s*:\s*"?CLK"?\s*;', text[s:e])]
            if not arcs:
                continue
            types = sorted({(re.search(r"timing_type\s*:\s*(\w+)\s*;", text[s:e]) or [None, "combinational"])[1]
                            for s, e in arcs})
            if types == ["combinational"] and len(arcs) == 1:
                model = "combinational"
            elif types == ["falling_edge", "rising_edge"] and len(arcs) == 2:
                model = "edge"
            else:
                raise ClkOutError(f"{cell}: CLK->OUT timing groups of types {types}: neither model")
            tables = {}
            for s, e in arcs:
                for k in TABLES:
                    for ts, te, _ in _groups(text, k, s, e):
                        if k in tables:
                            raise ClkOutError(f"{cell}: two {k} tables on CLK->OUT")
                        tables[k] = text[_line_start(text, ts):te]
            missing = [k for k in TABLES if k not in tables]
            if missing:
                raise ClkOutError(f"{cell}: CLK->OUT lacks {', '.join(missing)}")
            if model == "edge":
                for s, e in arcs:
                    tt = re.search(r"timing_type\s*:\s*(\w+)", text[s:e]).group(1)
                    want = ("cell_rise", "rise_transition") if tt == "rising_edge" else ("cell_fall",
                                                                                        "fall_transition")
                    if not all(_groups(text, k, s, e) for k in want):
                        raise ClkOutError(f"{cell}: the {tt} group does not hold {' and '.join(want)}")
            out[cell] = {"model": model, "tables": tables,
                         "span": (_line_start(text, arcs[0][0]), arcs[-1][1])}
    return out


def _group_text(ind: str, timing_type: str, tables: list, sense: bool = False) -> str:
    head = [f"{ind}timing () {{", f'{ind}  related_pin : "CLK";']
    if sense:
        head.append(f"{ind}  timing_sense : positive_unate;")
    head.append(f"{ind}  timing_type : {timing_type};")
    return "\n".join(head) + "\n" + "\n".join(tables) + f"\n{ind}}}"


def with_model(text: str, model: str) -> str:
    """The Liberty text with every column's CLK->OUT arcs in `model` ('edge' or 'combinational'), the
    four tables copied as they are; the rest of the text untouched."""
    if model not in MODELS:
        raise ClkOutError(f"model {model!r}: one of {', '.join(MODELS)}")
    arcs = clk_out_arcs(text)
    if not arcs:
        raise ClkOutError("no cell with a CLK->OUT arc on pin OUT")
    pieces, pos = [], 0
    for cell, a in sorted(arcs.items(), key=lambda kv: kv[1]["span"][0]):
        s, e = a["span"]
        ind = re.match(r"\s*", text[s:]).group(0)
        t = a["tables"]
        if model == "combinational":
            new = _group_text(ind, "combinational", [t[k] for k in TABLES], sense=True)
        else:
            new = (_group_text(ind, "rising_edge", [t["cell_rise"], t["rise_transition"]]) + "\n"
                   + _group_text(ind, "falling_edge", [t["cell_fall"], t["fall_transition"]]))
        pieces += [text[pos:s], new]
        pos = e
    pieces.append(text[pos:])
    return "".join(pieces)


# ---- the experiment: one column between its flops and its latch, behind a clock tree ------------

CLOCK_BUF = "sg13g2_buf_2"


def experiment_verilog(bs) -> str:
    """The block's structure for the first column of the block spec (drokeep.flow.block.verilog_text),
    with the clock tree CTS would build: clk -> u_ckroot -> ck0; ck0 -> u_ckcol -> the column's CLK;
    ck0 -> u_ckreg -> the latch's GATE, the output flop and the clock inverter of the launch flops.
    The launch and the capture clock paths share u_ckroot (clock reconvergence)."""
    from . import block as B
    one = dataclasses.replace(bs, columns=bs.columns[:1])
    v = B.verilog_text(one)
    c = one.columns[0]
    ck = bs.clock_port
    v = v.replace(f"{B.INV} u_clkinv (.A({ck}),", f"{B.INV} u_clkinv (.A(ck_reg),")
    v = v.replace(f"{c.spec.name} {c.instance} (.CLK({ck}),", f"{c.spec.name} {c.instance} (.CLK(ck_col),")
    v = v.replace(f"{B.LATCH} {c.instance}_lat (.GATE({ck}),", f"{B.LATCH} {c.instance}_lat (.GATE(ck_reg),")
    v = v.replace(f"{B.FLOP} {c.instance}_fq (.CLK({ck}),", f"{B.FLOP} {c.instance}_fq (.CLK(ck_reg),")
    tree = (f"  wire ck0, ck_col, ck_reg;\n"
            f"  {CLOCK_BUF} u_ckroot (.A({ck}), .X(ck0));\n"
            f"  {CLOCK_BUF} u_ckcol (.A(ck0), .X(ck_col));\n"
            f"  {CLOCK_BUF} u_ckreg (.A(ck0), .X(ck_reg));\n")
    v = v.replace("  wire clk_n;\n", "  wire clk_n;\n" + tree)
    if v.count("ck_col") != 3 or v.count("ck_reg") != 5:
        raise ClkOutError("the experiment netlist did not take its clock tree")
    return v


def experiment_tcl(std_lib: Path, col_lib: Path, verilog: Path, sdc: Path, bs) -> str:
    c = bs.columns[0]
    u, lat, fq = c.instance, f"{c.instance}_lat", f"{c.instance}_fq"
    rc = "-format full_clock_expanded -fields {slew capacitance} -digits 4"
    pins = [f"{u}/CLK", f"{u}/OUT", f"{lat}/D", f"{lat}/GATE"]
    return "\n".join([
        f"read_liberty {std_lib}",
        f"read_liberty {col_lib}",
        f"read_verilog {verilog}",
        f"link_design {bs.name}",
        f"read_sdc {sdc}",
        "set_propagated_clock [all_clocks]",
        'puts "drokeep: check_setup begin"',
        "check_setup -verbose",
        'puts "drokeep: check_setup end"',
        f"foreach p {{{' '.join(pins)}}} {{",
        "  set pin [get_pins $p]",
        "  set names {}",
        "  foreach c [get_property $pin clocks] { lappend names [get_name $c] }",
        '  puts "drokeep: pin $p clocks {$names} register_clock [get_property $pin is_register_clock]"',
        "}",
        'puts "drokeep: report setup"',
        f"report_checks -path_delay max -through {u}/OUT -to {lat}/D {rc}",
        'puts "drokeep: report hold"',
        f"report_checks -path_delay min -through {u}/OUT -to {lat}/D {rc}",
        'puts "drokeep: report next"',
        f"report_checks -path_delay max -from {lat} -to {fq}/D {rc}",
        'puts "drokeep: report end"',
    ]) + "\n"


@dataclasses.dataclass
class Timed:
    """One path of the experiment: the launch and the capture clock edge, the startpoint as OpenSTA
    names it, the slack and a latch's borrow."""
    startpoint: str
    launch: tuple          # (edge 'rise'|'fall', time)
    capture: tuple
    slack: float
    borrow: float = None
    max_borrow: float = None
    crpr: float = None     # clock reconvergence pessimism credited


_EDGE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock \S+ \((rise|fall) edge\)", re.M)


def parse_path(text: str) -> Timed:
    sp = re.search(r"^Startpoint:\s*(.*)$", text, re.M)
    sl = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", text, re.M)
    edges = _EDGE.findall(text)
    if not (sp and sl and len(edges) >= 2):
        raise ClkOutError("no full path in the report:\n" + text[:400])
    b = dict((k, float(v)) for k, v in re.findall(r"^(max|actual) time borrow\s+(-?\d+\.\d+)", text, re.M))
    cr = re.search(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+clock reconvergence pessimism", text, re.M)
    return Timed(sp.group(1).strip(), (edges[0][2], float(edges[0][1])), (edges[1][2], float(edges[1][1])),
                 float(sl.group(1)), b.get("actual"), b.get("max"), float(cr.group(1)) if cr else None)


@dataclasses.dataclass
class Outcome:
    model: str
    setup: Timed
    hold: Timed
    next: Timed                # the latch to the output flop (what the borrow leaves the next stage)
    clocks: dict               # pin -> the clocks OpenSTA has at it
    register_clock: dict       # pin -> is_register_clock
    check_setup: list
    log: str

    @property
    def clock_as_data(self) -> bool:
        """The clock reaches OUT and the latch's data pin: OpenSTA times OUT as a clock used as data."""
        return any(self.clocks.get(p) for p in self.clocks if p.endswith("/OUT") or p.endswith("/D"))


def parse_outcome(model: str, log: str) -> Outcome:
    def sect(a, b):
        m = re.search(rf"drokeep: {a}\n(.*?)drokeep: {b}", log, re.S)
        if not m:
            raise ClkOutError(f"no section {a}")
        return m.group(1)
    clocks, regclk = {}, {}
    for p, clks, rc in re.findall(r"^drokeep: pin (\S+) clocks \{(.*)\} register_clock (\d)", log, re.M):
        clocks[p] = clks.split()
        regclk[p] = rc == "1"
    cs = [ln for ln in sect("check_setup begin", "check_setup end").splitlines() if ln.strip()]
    return Outcome(model, parse_path(sect("report setup", "report hold")),
                   parse_path(sect("report hold", "report next")), parse_path(sect("report next", "report end")),
                   clocks, regclk, cs, log)


def experiment(lib: Path, model: str, work: Path, bs=None, corner: str = "typ") -> Outcome:
    """Time the experiment netlist with the column Liberty `lib` rewritten to `model` (in work/)."""
    from . import block as B
    from .. import spec as S
    bs = bs or B.load_block()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    col_lib = work / f"{S.LIB_NAME[corner]}_{model}.lib"
    col_lib.write_text(with_model(Path(lib).read_text(), model))
    v = work / "experiment.v"
    v.write_text(experiment_verilog(bs))
    sdc = work / "experiment.sdc"
    sdc.write_text(B.sdc_text(dataclasses.replace(bs, columns=bs.columns[:1])))
    tcl = work / f"experiment_{model}.tcl"
    tcl.write_text(experiment_tcl(B.platform_dir() / "lib" / B.STD_LIB[corner], col_lib, v, sdc, bs))
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, cwd=work)
    log = p.stdout + p.stderr
    (work / f"experiment_{model}.log").write_text(log)
    if p.returncode != 0:
        raise ClkOutError(f"sta failed ({p.returncode}): {log[-2000:]}")
    return parse_outcome(model, log)


def summary(o: Outcome) -> str:
    def path(name, t):
        s = (f"  {name}: {t.startpoint}; launched {t.launch[0]} {t.launch[1]:.4f}, captured {t.capture[0]} "
             f"{t.capture[1]:.4f}, slack {t.slack:.4f}")
        if t.borrow is not None:
            s += f", borrow {t.borrow:.4f} of {t.max_borrow:.4f}"
        if t.crpr is not None:
            s += f", CRPR {t.crpr:.4f}"
        return s
    lines = [f"model {o.model}: clock as data: {'YES' if o.clock_as_data else 'no'}"]
    lines += [f"  clocks at {p}: {' '.join(c) or '-'} (register clock: {o.register_clock[p]})" for p, c in
              o.clocks.items()]
    lines += [path("setup", o.setup), path("hold", o.hold), path("latch -> flop", o.next)]
    lines.append(f"  check_setup: {len(o.check_setup)} lines" + (": " + " | ".join(o.check_setup[:3])
                                                                 if o.check_setup else ""))
    return "\n".join(lines)


def main(argv=None) -> int:
    from .. import kit
    try:
        kit.root()          # the experiment times the kit's cells; the rewrite serves it
    except kit.NoKit as e:
        print(e)
        return 2
    ap = argparse.ArgumentParser(prog="python -m drokeep.flow.clkout", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    rw = sub.add_parser("rewrite", help="write a Liberty's CLK->OUT arcs in one model")
    rw.add_argument("model", choices=MODELS)
    rw.add_argument("src")
    rw.add_argument("dest", nargs="?", help="default: rewrite src in place")
    st = sub.add_parser("sta", help="time the flop -> column -> latch experiment with each model")
    st.add_argument("--lib-dir", default=str(Path(__file__).resolve().parent.parent.parent / "lib"))
    st.add_argument("--out", default="/tmp/drokeep_clkout")
    st.add_argument("--corner", default="typ", choices=("typ", "slow"))
    a = ap.parse_args(argv)
    if a.cmd == "rewrite":
        text = with_model(Path(a.src).read_text(), a.model)
        Path(a.dest or a.src).write_text(text)
        print(f"{a.dest or a.src}: CLK->OUT {a.model}")
        return 0
    from .. import spec as S
    lib = Path(a.lib_dir) / f"{S.LIB_NAME[a.corner]}.lib"
    for m in MODELS:
        print(summary(experiment(lib, m, Path(a.out), corner=a.corner)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
