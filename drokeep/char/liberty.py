"""Liberty: the writer (from drokeep.char.arcs figures), a strict reader, the checks, and the CLI.

Writer: the kit's units and thresholds (sg13g2_stdcell_typ_1p20V_25C.lib: ns, pF, V, uA, pW, 50 %
delay, 20-80 % slew, slew_derate_from_library 1), library and operating conditions named like the file,
deterministic text (no date), written only when the text changes (ORFS reruns the whole flow when a
Liberty's timestamp moves).

OUT carries no `function`: it is a domino output, valid only while CLK is high, and a Boolean function
on it would let a synthesis tool map ordinary logic onto the column.  OpenSTA reads the cell without a
warning either way; the timing comes from the CLK->OUT arc and the setup/hold checks of A/B to CLK.

One file per corner holds every column of the library (cells in the library's order).  build()
characterizes them all in one ngspice pool and saves each column-corner's figures as
<run>/<corner>/<cell>.json with what they were made from; write_from_runs() renders from those files
without simulating and refuses a missing or stale one.  The committed lib/ files are written only by
`python -m drokeep lib` (write_from_runs); `python -m drokeep char` regenerates under build/lib.

Checks (each a function returning a list of complaints, empty when it passes):
- check(path, specs, corner): a strict parse (every attribute ends with ';', braces balance) and sanity of
  units, thresholds, operating conditions, the cells (exactly the columns given, in order), pins,
  indexes and value ranges of every cell.
- sta_check(path, cells): OpenSTA's read_liberty + report_lib_cell of every cell; any warning or error
  line fails, and each cell's listing must hold its CLK->OUT arc and setup and hold of every data pin.
- compare(committed, regenerated): every figure of every cell within max(1 %, ABS[kind]) and the same
  structure.

CLI: python -m drokeep.char.liberty [--spec FILE ...] [--corner typ|slow|all] [--out build/lib]
     [--jobs 2] [--run build/char]   (default: every column of the library)
"""
import argparse
import math
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from .. import netlist as NL
from .. import spec as S
from .. import template as T
from ..files import write_if_changed  # noqa: F401 (re-exported)
from . import arcs

REPO = Path(__file__).resolve().parents[2]
CELL_DOC = "Drokeep domino read column"

UNITS = {
    "time_unit": '"1ns"', "voltage_unit": '"1V"', "current_unit": '"1uA"',
    "leakage_power_unit": '"1pW"', "pulling_resistance_unit": '"1kohm"',
}
THRESHOLDS = {
    "input_threshold_pct_fall": 50, "input_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50, "output_threshold_pct_rise": 50,
    "slew_derate_from_library": 1,
    "slew_lower_threshold_pct_fall": 20, "slew_lower_threshold_pct_rise": 20,
    "slew_upper_threshold_pct_fall": 80, "slew_upper_threshold_pct_rise": 80,
}


def area(spec) -> float:
    return T.column_area(spec.legs, spec.halves)


# ------------------------------------------------------------------------------------------ writer

def _n(x: float) -> str:
    s = f"{x:.6g}"
    return "0" if s == "-0" else s


def _list(xs) -> str:
    return '"' + ", ".join(_n(x) for x in xs) + '"'


def _table(kind: str, tmpl: str, idx1, idx2, rows, ind: str) -> list:
    out = [f"{ind}{kind} ({tmpl}) {{", f"{ind}  index_1 ({_list(idx1)});"]
    if idx2 is not None:
        out.append(f"{ind}  index_2 ({_list(idx2)});")
        out.append(f"{ind}  values ( \\")
        body = [f"{ind}    {_list(r)}" for r in rows]
        out += [b + ", \\" for b in body[:-1]] + [body[-1] + " \\"]
        out.append(f"{ind}  );")
    else:
        out.append(f"{ind}  values ({_list(rows)});")
    out.append(f"{ind}}}")
    return out


def _header(chs, specs, corner: str) -> list:
    """The comment that opens the file: what it holds and how each figure, above all each constraint
    bound, was made."""
    name = S.LIB_NAME[corner]
    model, vdd, temp = S.CORNERS[corner]
    kinds = sorted({ch["netlist"] for ch in chs})
    L = ["/*",
         f" {name}: {', '.join(sp.name for sp in specs)}: {CELL_DOC}s,",
         f" characterized by drokeep.char (ngspice, {model}, {_n(vdd)} V, {_n(temp)} C) from the "
         f"{kinds[0] if len(kinds) == 1 else 'mixed (' + ', '.join(kinds) + ')'} netlist.",
         " Generated file: edit drokeep/char, not this text.",
         " Units and thresholds as sg13g2_stdcell; internal energy = VDD*(Q_VDD+Q_VSS)/2 - C*VDD^2/2.",
         " CLK->OUT: a rising_edge arc (OUT rises as CLK rises: evaluate) and a falling_edge arc (OUT falls as",
         " CLK falls: precharge), so a flow times OUT as data the clock launches (doc/liberty.md).  Each probed",
         " leg (listed below) is simulated alone on, and every entry of the arc's delay, transition and internal",
         " power tables is the largest (worst) over the probed legs; below, per cell, the leg that sets each",
         " table's entries and the most it lies over leg 0.",
         *_leak_header(chs, specs),
         " Pin CLK's internal power: its edges while OUT stays low.",
         " Constraints, data slew by CLK slew, OUT at the middle load.  Setup rise (a rising datum, its partner",
         f" high): the clk-to-out delay at most {_n(arcs.PUSHOUT * 100)} % over that of a datum "
         f"{_n(arcs.RANGE[1])} ns early (push-out).  Setup fall",
         " (a falling datum) and hold (a datum rising after CLK falls): OUT's peak stays under the cell's",
         " output noise limit vout_noise (listed below; a false evaluation).",
         " CLK pulse widths (min_pulse_width: rise_constraint = high, fall_constraint = low; by CLK slew, OUT at",
         f" the largest load): high: the shortest evaluate phase in which each probed leg alone brings OUT to "
         f"{_n(arcs.PULSE_LEVEL * 100)} % of VDD",
         " (the largest over the probed legs);",
         f" low: the shortest precharge, every leg on, in which every dynamic node regains "
         f"{_n(arcs.PULSE_LEVEL * 100)} % of VDD.",
         " min_period: the shortest period of a 50 % duty clock at the slowest CLK slew (the longest) over",
         " three evaluations (every leg on, one probed leg alone, none; data changing a quarter period after CLK",
         f" falls) in which OUT reaches {_n(arcs.PULSE_LEVEL * 100)} % of VDD in the first two, every dynamic "
         "node regains it in each",
         " precharge, and OUT ends the third under vout_noise.  Each is a bracketed search "
         f"{_n(arcs.PULSE_RES * 1000)} ps wide, its passing end",
         f" plus {_n(arcs.PULSE_GUARD * 100)} %; the period is the largest over the probed legs as the one alone.",
         " How each constraint bound was made: setup and hold are simulated on representative legs only,",
         " the legs nearest and farthest from the footer and head of each dynamic node and one middle leg;",
         " each probed leg's A and B pins are searched at every CLK slew, and every A<i> of the cell takes,",
         " slew by slew, the largest (worst) value over the probed legs' A pins, every B<i> the largest",
         " over their B pins.  Probed legs (leg 0 at the bottom):"]
    for sp, ch in zip(specs, chs):
        reps = arcs.representatives(sp)
        L.append(f"   {sp.name}: " + ", ".join(f"{k} ({v})" for k, v in reps.items())
                 + f"; data slew {_n(ch['constraint_data_slew'])} ns, load {_n(ch['constraint_load'])} pF; "
                 f"vout_noise {_n(sp.vout_noise)} V")
        L += [f"     {x}" for x in leg_summary(ch)]
    L += [" Search per figure (one transient per probe): from a guess (leg 0's first figure from 0, its",
          " others from that one, the other legs from leg 0's final bracket, in an upper half from that",
          " half's nearest leg's), steps out to a pass and a fail, then false position (Illinois) on a",
          " continuous margin with bisection on stall; it ends on a bracket at most "
          f"{_n(arcs.RES * 1000)} ps wide and",
          f" the figure is its passing end (pessimistic by less than that), within {arcs.MAX_PROBES} probes,"
          f" bounds in {_n(arcs.RANGE[0])}..{_n(arcs.RANGE[1])} ns.",
          " A test re-simulates one other leg of each cell (chosen by a fixed seed) at the middle CLK slew",
          " with a bench of its own: it passes 1.5 ps past this file's bound and fails 1.5 ps before the",
          " smallest bound of the probed legs' pins of its kind (1.5 ps: the bracket plus time steps).",
          "*/"]
    return L


def _setters(per: dict) -> tuple:
    """({leg: entries it sets}, the most an entry lies over leg 0's (relative), entries) of one figure's
    per-leg values ({'leg': table rows, a list by slew, or a number}, as the figures file holds them), the
    worst taken as arcs.worst_of_legs does."""
    first = per["0"]
    if not isinstance(first, list):
        paths = [()]
    elif first and isinstance(first[0], list):
        paths = [(i, j) for i in range(len(first)) for j in range(len(first[0]))]
    else:
        paths = [(i,) for i in range(len(first))]

    def at(x, path):
        for k in path:
            x = x[k]
        return x
    count, over = {}, 0.0
    for path in paths:
        leg = arcs.setting_leg(per, path)
        count[int(leg)] = count.get(int(leg), 0) + 1
        w, base = at(per[leg], path), at(first, path)
        if w > base:
            over = max(over, (w - base) / abs(base) if base else math.inf)
    return dict(sorted(count.items())), over, len(paths)


def leg_summary(ch: dict) -> list:
    """Lines of the header naming, for each CLK->OUT table and each pulse one leg alone must meet, the
    probed leg that sets its entries (how many) and the most an entry lies over leg 0's."""
    items = [(k, ch["arc_legs"][k]) for k in arcs.ARC_KEYS]
    items += [(k, ch["pulse_legs"][k]) for k in arcs.LEG_PULSES]
    out = []
    for k, per in items:
        count, over, n = _setters(per)
        who = ", ".join(f"leg {leg} at {m}" for leg, m in count.items())
        if list(count) == [0]:
            out.append(f"{k}: leg 0 at every entry ({n})")
        else:
            out.append(f"{k}: {who} of {n} entries, up to {over * 100:.2f} % over leg 0")
    return [x + ";" for x in out[:-1]] + [out[-1] + "."]


LEAK_LINE = "leakage when"     # a header line naming one leakage figure's worst data state


def _leak_header(chs, specs) -> list:
    """What the leakage figures are, and each one's worst data state (a line per cell and state)."""
    L = [" Leakage (pW): VDD x I(VDD) at the DC operating point in three states named by CLK and OUT as the",
         " kit names a flop's by Q (a `when` over every leg stalls OpenSTA's power analysis): precharge",
         " (!CLK: any data), evaluate with every leg off (CLK&!OUT: no leg with A = B = 1) and evaluate with",
         " OUT high (CLK&OUT: at least one leg with A = B = 1).  Each leakage_power value is the worst",
         " (largest) over every data state its `when` covers, in the data state named below;",
         " cell_leakage_power is the largest of the three (the worst over every state of the cell).",
         " How the worst was found: a dynamic node's legs are alike and meet only at its DYN and FOOT; the",
         " search starts from every state with k legs of each node on (A = B = 1) and the others at one",
         " level (A B = 1 0, 0 1 or 0 0), k = 0..4 and every eighth of the node, then moves one leg at a",
         " time to another level while that raises the figure; the figure is the largest state simulated.",
         f" Worst data states (A and B of each leg; legs numbered from 0 at the bottom), as `<cell> {LEAK_LINE}",
         " <when>: <data state>`:"]
    for sp, ch in zip(specs, chs):
        when = arcs.leak_when(sp)
        for st in arcs.LEAK_STATES:
            L.append(f"   {sp.name} {LEAK_LINE} {when[st]}: {arcs.state_text(ch['leakage_state'][st])}")
    return L


_LEAK_RE = re.compile(rf"^   (\S+) {LEAK_LINE} (\S+): (A=.*)$", re.M)


def leak_states(text: str) -> dict:
    """{cell: {when: data state}} of the leakage figures, from a Liberty text's header (_leak_header)."""
    head = text[:text.find("*/")] if "*/" in text else ""
    out = {}
    for m in _LEAK_RE.finditer(head):
        out.setdefault(m.group(1), {})[m.group(2)] = m.group(3)
    return out


def render_library(chs, specs, corner: str) -> str:
    """Liberty text of one corner holding every column given (cells in the order of specs), from their
    figures (drokeep.char.arcs)."""
    if len(chs) != len(specs) or not specs:
        raise LibertyError("one set of figures per column, and at least one column")
    for ch, sp in zip(chs, specs):
        if ch["cell"] != sp.name or ch["corner"] != corner:
            raise LibertyError(f"figures of {ch['cell']} at {ch['corner']} given for {sp.name} at {corner}")
    name = S.LIB_NAME[corner]
    model, vdd, temp = S.CORNERS[corner]
    L = _header(chs, specs, corner)
    a = L.append
    a(f"library ({name}) {{")
    a(f'  comment : "Drokeep {", ".join(sp.name for sp in specs)}, {name}";')
    a("  delay_model : table_lookup;")
    a("  capacitive_load_unit (1,pf);")
    for k in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit"):
        a(f"  {k} : {UNITS[k]};")
    for k, v in THRESHOLDS.items():
        a(f"  {k} : {v};")
    a("  nom_process : 1;")
    a(f"  nom_temperature : {_n(temp)};")
    a(f"  nom_voltage : {_n(vdd)};")
    a(f"  voltage_map (VDD, {_n(vdd)});")
    a("  voltage_map (VSS, 0);")
    a(f"  operating_conditions ({name}) {{")
    a("    process : 1;")
    a(f"    temperature : {_n(temp)};")
    a(f"    voltage : {_n(vdd)};")
    a("  }")
    a(f"  default_operating_conditions : {name};")
    # one template per table shape; every table states its own indexes, so cells of other indexes share it
    seen = set()
    for ch in chs:
        slews, loads = ch["slews"], ch["loads"]
        ns, nl = len(slews), len(loads)
        if (ns, nl) in seen:
            continue
        seen.add((ns, nl))
        a(f"  lu_table_template (dk_delay_{ns}x{nl}) {{")
        a("    variable_1 : input_net_transition;")
        a("    variable_2 : total_output_net_capacitance;")
        a(f"    index_1 ({_list(slews)});")
        a(f"    index_2 ({_list(loads)});")
        a("  }")
        a(f"  power_lut_template (dk_power_{ns}x{nl}) {{")
        a("    variable_1 : input_transition_time;")
        a("    variable_2 : total_output_net_capacitance;")
        a(f"    index_1 ({_list(slews)});")
        a(f"    index_2 ({_list(loads)});")
        a("  }")
        if ("p", ns) not in seen:
            seen.add(("p", ns))
            a(f"  power_lut_template (dk_passive_{ns}) {{")
            a("    variable_1 : input_transition_time;")
            a(f"    index_1 ({_list(slews)});")
            a("  }")
            a(f"  lu_table_template (dk_mpw_{ns}) {{")
            a("    variable_1 : related_pin_transition;")
            a(f"    index_1 ({_list(slews)});")
            a("  }")
            a(f"  lu_table_template (dk_constraint_1x{ns}) {{")
            a("    variable_1 : constrained_pin_transition;")
            a("    variable_2 : related_pin_transition;")
            a(f"    index_1 ({_list([ch['constraint_data_slew']])});")
            a(f"    index_2 ({_list(slews)});")
            a("  }")
    for ch, sp in zip(chs, specs):
        L += _cell(ch, sp)
    a("}")
    return "\n".join(L) + "\n"


def render(ch: dict, spec) -> str:
    """Liberty text of one column alone at one corner."""
    return render_library([ch], [spec], ch["corner"])


def _cell(ch: dict, spec) -> list:
    """The cell group of one column."""
    slews, loads = ch["slews"], ch["loads"]
    ns, nl = len(slews), len(loads)
    cell = spec.name
    data = [p for p in NL.column_pins(spec) if p[0] in "AB"]
    when = arcs.leak_when(spec)
    L = []
    a = L.append
    a(f"  cell ({cell}) {{")
    a(f"    area : {area(spec):.10g};")
    a(f"    cell_leakage_power : {_n(ch['cell_leakage'])};")
    for st in ("precharge", "eval_off", "eval_on"):
        a("    leakage_power () {")
        a(f"      value : {_n(ch['leakage'][st])};")
        a(f'      when : "{when[st]}";')
        a('      related_pg_pin : "VDD";')
        a("    }")
    a("    pg_pin (VDD) {")
    a("      pg_type : primary_power;")
    a('      voltage_name : "VDD";')
    a("    }")
    a("    pg_pin (VSS) {")
    a("      pg_type : primary_ground;")
    a('      voltage_name : "VSS";')
    a("    }")
    # OUT
    a("    pin (OUT) {")
    a("      direction : output;")
    a('      related_power_pin : "VDD";')
    a('      related_ground_pin : "VSS";')
    a(f"      max_capacitance : {_n(loads[-1])};")
    # CLK->OUT as a clocked output (doc/liberty.md): OUT rises on CLK's rising edge (evaluate) and falls
    # on its falling edge (precharge), so a flow times OUT as data launched by the clock, not as a clock
    for ttype, ks in (("rising_edge", ("cell_rise", "rise_transition")),
                      ("falling_edge", ("cell_fall", "fall_transition"))):
        a("      timing () {")
        a('        related_pin : "CLK";')
        a("        timing_sense : non_unate;")
        a(f"        timing_type : {ttype};")
        for k in ks:
            L += _table(k, f"dk_delay_{ns}x{nl}", slews, loads, ch[k], "        ")
        a("      }")
    a("      internal_power () {")
    a('        related_pin : "CLK";')
    a('        related_pg_pin : "VDD";')
    for k in ("rise_power", "fall_power"):
        L += _table(k, f"dk_power_{ns}x{nl}", slews, loads, ch[k], "        ")
    a("      }")
    a("    }")
    # CLK
    cr, cf = ch["pin_cap"]["CLK"]
    a("    pin (CLK) {")
    a("      clock : true;")
    a("      direction : input;")
    a('      related_power_pin : "VDD";')
    a('      related_ground_pin : "VSS";')
    a(f"      capacitance : {_n((cr + cf) / 2)};")
    a(f"      rise_capacitance : {_n(cr)};")
    a(f"      fall_capacitance : {_n(cf)};")
    a(f"      max_transition : {_n(slews[-1])};")
    a(f"      min_period : {_n(ch['min_period'])};")
    a("      timing () {")
    a('        related_pin : "CLK";')
    a("        timing_type : min_pulse_width;")
    L += _table("rise_constraint", f"dk_mpw_{ns}", slews, None, ch["mpw_high"], "        ")
    L += _table("fall_constraint", f"dk_mpw_{ns}", slews, None, ch["mpw_low"], "        ")
    a("      }")
    a("      internal_power () {")
    a(f'        when : "{arcs.CLK_POWER_WHEN}";')
    a('        related_pg_pin : "VDD";')
    L += _table("rise_power", f"dk_passive_{ns}", slews, None, ch["clk_rise_power"], "        ")
    L += _table("fall_power", f"dk_passive_{ns}", slews, None, ch["clk_fall_power"], "        ")
    a("      }")
    a("    }")
    sd = [ch["constraint_data_slew"]]
    for p in data:
        r, f = ch["pin_cap"][p]
        a(f"    pin ({p}) {{")
        a("      direction : input;")
        a('      related_power_pin : "VDD";')
        a('      related_ground_pin : "VSS";')
        a(f"      capacitance : {_n((r + f) / 2)};")
        a(f"      rise_capacitance : {_n(r)};")
        a(f"      fall_capacitance : {_n(f)};")
        a(f"      max_transition : {_n(slews[-1])};")
        a("      timing () {")
        a('        related_pin : "CLK";')
        a("        timing_type : setup_rising;")
        L += _table("rise_constraint", f"dk_constraint_1x{ns}", sd, slews, [ch["setup_rise"][p]], "        ")
        L += _table("fall_constraint", f"dk_constraint_1x{ns}", sd, slews, [ch["setup_fall"][p]], "        ")
        a("      }")
        a("      timing () {")
        a('        related_pin : "CLK";')
        a("        timing_type : hold_falling;")
        L += _table("rise_constraint", f"dk_constraint_1x{ns}", sd, slews, [ch["hold_rise"][p]], "        ")
        a("      }")
        a("    }")
    a("  }")
    return L


# ------------------------------------------------------------------------------------------ reader

class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attrs: list = field(default_factory=list)      # (name, value) simple, value a str
    complex: list = field(default_factory=list)    # (name, [args])
    groups: list = field(default_factory=list)

    def get(self, name, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def cplx(self, name):
        for k, v in self.complex:
            if k == name:
                return v
        return None

    def find(self, kind, arg=None) -> list:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    sub = find

    def attr(self, name):
        """A simple attribute that must be there."""
        v = self.get(name)
        if v is None:
            raise LibertyError(f"{self.kind}({','.join(self.args)}): no attribute {name}")
        return v

    def one(self, kind, arg=None) -> "Group":
        f = self.find(kind, arg)
        if len(f) != 1:
            raise LibertyError(f"{self.kind}({','.join(self.args)}): {len(f)} {kind}({arg or ''}) groups")
        return f[0]


_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text: str):
    pos, line = 0, 1
    out = []
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        t = m.group(0)
        if not (t.isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n"):
            out.append((t, line))
        line += t.count("\n")
        pos = m.end()
    return out


def _unq(t: str) -> str:
    return t[1:-1] if t.startswith('"') and t.endswith('"') else t


def parse(text: str) -> Group:
    """Strict Liberty parse: every simple and complex attribute ends with ';'; the top is one library."""
    toks = _tokens(text)
    i = 0

    def peek(k=0):
        return toks[i + k][0] if i + k < len(toks) else None

    def where():
        return f"line {toks[min(i, len(toks) - 1)][1]}" if toks else "line 1"

    def expect(t):
        nonlocal i
        if peek() != t:
            raise LibertyError(f"{where()}: expected '{t}', found {peek()!r}")
        i += 1

    def body(g: Group):
        nonlocal i
        while True:
            t = peek()
            if t is None:
                raise LibertyError(f"end of file inside {g.kind}({','.join(g.args)}): missing '}}'")
            if t == "}":
                i += 1
                return
            name = t
            if name in "(){}:;,":
                raise LibertyError(f"{where()}: unexpected {name!r}")
            i += 1
            if peek() == ":":
                i += 1
                val = peek()
                if val is None or val in "(){}:;,":
                    raise LibertyError(f"{where()}: no value for {name}")
                i += 1
                if peek() != ";":
                    raise LibertyError(f"{where()}: missing ';' after {name} : {val}")
                i += 1
                g.attrs.append((name, _unq(val)))
            elif peek() == "(":
                i += 1
                args = []
                while peek() != ")":
                    t2 = peek()
                    if t2 is None:
                        raise LibertyError(f"{where()}: unclosed '(' after {name}")
                    if t2 != ",":
                        args.append(_unq(t2))
                    i += 1
                i += 1
                if peek() == "{":
                    i += 1
                    sub = Group(name, args)
                    body(sub)
                    g.groups.append(sub)
                elif peek() == ";":
                    i += 1
                    g.complex.append((name, args))
                else:
                    raise LibertyError(f"{where()}: missing ';' after {name} (...)")
            else:
                raise LibertyError(f"{where()}: expected ':' or '(' after {name}, found {peek()!r}")

    if peek() != "library":
        raise LibertyError("the file does not start with library (...)")
    i += 1
    expect("(")
    args = []
    while peek() not in (")", None):
        args.append(_unq(peek()))
        i += 1
    expect(")")
    expect("{")
    lib = Group("library", args)
    body(lib)
    if i != len(toks):
        raise LibertyError(f"{where()}: text after the library's closing brace")
    return lib


def read(path) -> Group:
    return parse(Path(path).read_text())


def nums(s: str) -> list:
    return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]


def table(g: Group) -> tuple:
    """(index_1, index_2 or None, rows) of a table group."""
    i1 = g.cplx("index_1")
    i2 = g.cplx("index_2")
    vals = g.cplx("values")
    if i1 is None or vals is None:
        raise LibertyError(f"table {g.kind} without index_1 or values")
    x1 = nums(i1[0])
    x2 = nums(i2[0]) if i2 else None
    rows = [nums(v) for v in vals]
    if x2 is None:
        if len(rows) != 1 or len(rows[0]) != len(x1):
            raise LibertyError(f"table {g.kind}: {sum(map(len, rows))} values for {len(x1)} indexes")
    else:
        if len(rows) != len(x1) or any(len(r) != len(x2) for r in rows):
            raise LibertyError(f"table {g.kind}: shape {[len(r) for r in rows]} for {len(x1)}x{len(x2)}")
    return x1, x2, rows


# figure kinds: which unit a number is in, by the attribute or table that holds it
_TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                "fall_constraint"}
_CAP_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance", "min_capacitance", "max_capacitance"}
_POWER_TABLES = {"rise_power", "fall_power"}


def _timing_key(t: Group) -> str:
    return f"timing({t.get('related_pin')},{t.get('timing_type')})"


def figures(lib: Group) -> dict:
    """Every number of the library: {key: (kind, value)}, kind in time/cap/energy/leakage/area/other;
    and every string attribute: {key: ('text', value)}."""
    out = {}

    def put(key, kind, v):
        if key in out:
            raise LibertyError(f"two figures named {key}")
        out[key] = (kind, v)

    def walk(g: Group, path: str):
        for k, v in g.attrs:
            key = f"{path}/{k}"
            if g.kind == "leakage_power" and k == "value":
                put(key, "leakage", float(v))
            elif k == "cell_leakage_power":
                put(key, "leakage", float(v))
            elif k in _CAP_ATTRS:
                put(key, "cap", float(v))
            elif k in ("max_transition", "min_period"):
                put(key, "time", float(v))
            elif k == "area":
                put(key, "area", float(v))
            else:
                try:
                    put(key, "other", float(v))
                except ValueError:
                    put(key, "text", v)
        for k, args in g.complex:
            # repeated complex attributes (voltage_map) are told apart by their first argument
            key = f"{path}/{k}({args[0]})" if k == "voltage_map" and args else f"{path}/{k}"
            put(key, "text", ",".join(args))
        seen = {}
        for sub in g.groups:
            if sub.kind == "timing":
                name = _timing_key(sub)
            elif sub.kind == "internal_power":
                name = f"internal_power({sub.get('related_pin', '')},{sub.get('when', '')})"
            elif sub.kind == "leakage_power":
                name = f"leakage_power({sub.get('when', '')})"
            else:
                name = f"{sub.kind}({','.join(sub.args)})"
            n = seen.get(name, 0)
            seen[name] = n + 1
            if n:
                name += f"#{n}"
            sp = f"{path}/{name}"
            if sub.cplx("values") is not None:
                x1, x2, rows = table(sub)
                kind = ("time" if sub.kind in _TIME_TABLES else
                        "energy" if sub.kind in _POWER_TABLES else "other")
                ik2 = "time" if sub.kind in ("rise_constraint", "fall_constraint") else "cap"
                for a, x in enumerate(x1):
                    put(f"{sp}/index_1[{a}]", "time", x)
                for b, x in enumerate(x2 or []):
                    put(f"{sp}/index_2[{b}]", ik2, x)
                for a, row in enumerate(rows):
                    for b, v in enumerate(row):
                        put(f"{sp}/values[{a}][{b}]", kind, v)
                for k, v in sub.attrs:
                    put(f"{sp}/{k}", "text", v)
            else:
                walk(sub, sp)

    walk(lib, f"library({','.join(lib.args)})")
    return out


# ------------------------------------------------------------------------------------ consistency

REL = 0.01
# absolute floors by kind: 0.5 ps for time (the requirement); for the other kinds a floor far under any
# figure we print, so that in effect only the 1 % holds: 0.001 fF, 0.001 fJ, 0.01 pW, 1e-6 um2
ABS = {"time": 0.0005, "cap": 1e-6, "energy": 1e-6, "leakage": 0.01, "area": 1e-6, "other": 1e-9}


def within(a: float, b: float, kind: str) -> bool:
    """a (committed) within the gate of b (regenerated): |a - b| <= max(REL * |b|, ABS[kind])."""
    if not (math.isfinite(a) and math.isfinite(b)):
        return False
    return abs(a - b) <= max(REL * abs(b), ABS[kind])


# one arc re-simulated by a separate bench: within 5 % or 2 ps of its table, whichever is larger
ARC_REL = 0.05
ARC_ABS = 0.002


def arc_within(bench: float, table_value: float) -> bool:
    """The issue's step-7 gate: |bench - table| <= max(ARC_REL * |table|, ARC_ABS) (ns)."""
    if not (math.isfinite(bench) and math.isfinite(table_value)):
        return False
    return abs(bench - table_value) <= max(ARC_REL * abs(table_value), ARC_ABS)


def lookup(lib: Group, cell: str, pin: str, related: str, timing_type: str, table_kind: str) -> tuple:
    """(index_1, index_2, rows) of one timing table."""
    c = lib.one("cell", cell)
    p = c.one("pin", pin)
    for t in p.find("timing"):
        if t.get("related_pin") == related and t.get("timing_type") == timing_type:
            return table(t.one(table_kind))
    raise LibertyError(f"no {timing_type} timing of {pin} to {related}")


def compare(committed, regenerated) -> list:
    """Complaints (empty: the gate passes) between two Liberty texts or parsed libraries."""
    fa = figures(committed if isinstance(committed, Group) else parse(committed))
    fb = figures(regenerated if isinstance(regenerated, Group) else parse(regenerated))
    bad = []
    for k in sorted(set(fa) | set(fb)):
        if k not in fa:
            bad.append(f"missing in committed: {k}")
        elif k not in fb:
            bad.append(f"not in regenerated: {k}")
        else:
            (ka, va), (kb, vb) = fa[k], fb[k]
            if ka != kb:
                bad.append(f"{k}: kind {ka} vs {kb}")
            elif ka == "text":
                if va != vb:
                    bad.append(f"{k}: {va!r} vs {vb!r}")
            elif not within(va, vb, ka):
                bad.append(f"{k}: {va:g} vs {vb:g} (limit max({REL:.0%}, {ABS[ka]:g}))")
    return bad


# ------------------------------------------------------------------------------------------ sanity

# plausible ranges in the library's units
RANGES = {"delay": (1e-3, 5.0), "constraint": (-2.0, 2.0), "cap": (1e-5, 0.1),
          "leakage": (1e-3, 1e7), "energy": (-1.0, 1.0)}


def _specs(specs) -> list:
    return [specs] if isinstance(specs, S.Spec) else list(specs)


def check_text(text: str, specs, corner: str) -> list:
    """Complaints (empty: it passes) about one corner's Liberty text holding exactly the given columns,
    in that order: the library's units, thresholds and conditions, then every cell."""
    specs = _specs(specs)
    try:
        lib = parse(text)
    except LibertyError as e:
        return [f"parse: {e}"]
    bad = []
    name = S.LIB_NAME[corner]
    model, vdd, temp = S.CORNERS[corner]
    if lib.args != [name]:
        bad.append(f"library {lib.args} is not {name}")
    for k, v in UNITS.items():
        if lib.get(k) != _unq(v):
            bad.append(f"{k} is {lib.get(k)!r}, not {_unq(v)}")
    if lib.cplx("capacitive_load_unit") != ["1", "pf"]:
        bad.append(f"capacitive_load_unit {lib.cplx('capacitive_load_unit')}")
    for k, v in THRESHOLDS.items():
        if lib.get(k) is None or float(lib.get(k)) != v:
            bad.append(f"{k} is {lib.get(k)!r}, not {v}")
    oc = lib.find("operating_conditions", name)
    if len(oc) != 1:
        bad.append(f"no operating_conditions ({name})")
    else:
        for k, v in (("voltage", vdd), ("temperature", temp)):
            if oc[0].get(k) is None or abs(float(oc[0].get(k)) - v) > 1e-9:
                bad.append(f"operating_conditions {k} {oc[0].get(k)!r}, not {v}")
    if lib.get("default_operating_conditions") != name:
        bad.append("default_operating_conditions")
    for k, v in (("nom_voltage", vdd), ("nom_temperature", temp)):
        if lib.get(k) is None or abs(float(lib.get(k)) - v) > 1e-9:
            bad.append(f"{k} {lib.get(k)!r}, not {v}")
    names = [g.args[0] if g.args else "?" for g in lib.find("cell")]
    if names != [sp.name for sp in specs]:
        bad.append(f"cells {names} are not {[sp.name for sp in specs]}")
    for sp in specs:
        try:
            bad += [f"{sp.name}: {b}" for b in _check_cell(lib, sp)]
        except LibertyError as e:
            bad.append(f"{sp.name}: {e}")
    return bad


# how OpenSTA's report_lib_cell lists the CLK->OUT arcs (a register's clock-to-output, each edge) and
# the CLK pulse width check
STA_OUT_ARCS = (("Reg Clk to Q", "^ -> ^"), ("Reg Clk to Q", "v -> v"))
STA_WIDTH = "width"
# the CLK->OUT arcs on pin OUT: timing_type -> its tables
OUT_ARCS = {"rising_edge": ("cell_rise", "rise_transition"), "falling_edge": ("cell_fall", "fall_transition")}


ARC_OF = {k: tt for tt, ks in OUT_ARCS.items() for k in ks}


def clk_to_out(lib: Group, cell: str, kind: str) -> tuple:
    """(index_1, index_2, rows) of one CLK->OUT table (cell_rise, rise_transition, cell_fall,
    fall_transition), from the arc that holds it."""
    return lookup(lib, cell, "OUT", "CLK", ARC_OF[kind], kind)


def _check_cell(lib: Group, spec) -> list:
    bad = []
    cells = lib.find("cell", spec.name)
    if len(cells) != 1:
        return [f"{len(cells)} cells {spec.name}"]
    cell = cells[0]
    if abs(float(cell.get("area", "nan")) - area(spec)) > 1e-6:
        bad.append(f"area {cell.get('area')} is not {area(spec)}")
    pins = [g.args[0] for g in cell.find("pin")]
    want = [p for p in NL.column_pins(spec) if p not in ("VDD", "VSS")]
    if sorted(pins) != sorted(want):
        bad.append(f"pins {pins} are not {want}")
    if sorted(g.args[0] for g in cell.find("pg_pin")) != ["VDD", "VSS"]:
        bad.append("pg_pins are not VDD, VSS")

    def rng(what, v, where):
        lo, hi = RANGES[what]
        if not (math.isfinite(v) and lo <= v <= hi):
            bad.append(f"{where}: {v:g} outside {what} range {lo:g}..{hi:g}")

    lk = [g for g in cell.find("leakage_power")]
    if len(lk) != 3:
        bad.append(f"{len(lk)} leakage_power groups, not 3")
    for g in lk:
        rng("leakage", float(g.get("value", "nan")), f"leakage_power {g.get('when')}")
    rng("leakage", float(cell.get("cell_leakage_power", "nan")), "cell_leakage_power")
    for p in want:
        if p not in pins:
            continue
        pg = cell.one("pin", p)
        if p == "OUT":
            if pg.get("direction") != "output":
                bad.append("OUT is not an output")
            tims = {t.get("timing_type"): t for t in pg.find("timing") if t.get("related_pin") == "CLK"}
            if len(pg.find("timing")) != 2 or set(tims) != set(OUT_ARCS):
                bad.append("OUT needs two CLK arcs: rising_edge (evaluate) and falling_edge (precharge)")
                continue
            if any(sorted(g.kind for g in tims[tt].groups) != sorted(ks) for tt, ks in OUT_ARCS.items()):
                bad.append("OUT: " + ", ".join(f"{tt} holds {sorted(g.kind for g in tims[tt].groups)}"
                                               for tt in OUT_ARCS) + f", not {OUT_ARCS}")
                continue
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                try:
                    x1, x2, rows = table(tims[ARC_OF[k]].one(k))
                except LibertyError as e:
                    bad.append(f"OUT {k}: {e}")
                    continue
                if x1 != list(spec.slews_ns) or x2 != list(spec.loads_pf):
                    bad.append(f"OUT {k}: indexes {x1} x {x2} are not the spec's")
                for row in rows:
                    for v in row:
                        rng("delay", v, f"OUT {k}")
                # a delay grows with the load
                for row in rows:
                    if row != sorted(row):
                        bad.append(f"OUT {k}: falls with a larger load {row}")
            try:
                ip = pg.one("internal_power")
                for k in ("rise_power", "fall_power"):
                    for row in table(ip.one(k))[2]:
                        for v in row:
                            rng("energy", v, f"OUT {k}")
            except LibertyError as e:
                bad.append(f"OUT internal_power: {e}")
            continue
        if pg.get("direction") != "input":
            bad.append(f"{p} is not an input")
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            rng("cap", float(pg.get(k, "nan")), f"{p} {k}")
        if p == "CLK":
            if pg.get("clock") != "true":
                bad.append("CLK is not a clock pin")
            rng("delay", float(pg.get("min_period", "nan")), "CLK min_period")
            mpw = [t for t in pg.find("timing") if t.get("timing_type") == "min_pulse_width"]
            if len(mpw) != 1 or mpw[0].get("related_pin") != "CLK":
                bad.append("CLK needs one min_pulse_width timing group related to CLK")
                continue
            for k in ("rise_constraint", "fall_constraint"):
                try:
                    x1, x2, rows = table(mpw[0].one(k))
                except LibertyError as e:
                    bad.append(f"CLK min_pulse_width {k}: {e}")
                    continue
                if x1 != list(spec.slews_ns) or x2 is not None:
                    bad.append(f"CLK min_pulse_width {k}: index {x1} is not the spec's slews")
                for v in rows[0]:
                    rng("delay", v, f"CLK min_pulse_width {k}")
            continue
        tims = {(t.get("related_pin"), t.get("timing_type")): t for t in pg.find("timing")}
        for tt, kinds in (("setup_rising", ("rise_constraint", "fall_constraint")),
                          ("hold_falling", ("rise_constraint",))):
            t = tims.get(("CLK", tt))
            if t is None:
                bad.append(f"{p}: no {tt} to CLK")
                continue
            for k in kinds:
                try:
                    x1, x2, rows = table(t.one(k))
                except LibertyError as e:
                    bad.append(f"{p} {tt} {k}: {e}")
                    continue
                if x2 != list(spec.slews_ns):
                    bad.append(f"{p} {tt} {k}: CLK index {x2} is not the spec's slews")
                for v in rows[0]:
                    rng("constraint", v, f"{p} {tt} {k}")
    return bad


def check(path, specs, corner: str) -> list:
    return check_text(Path(path).read_text(), specs, corner)


# ------------------------------------------------------------------------------------------ OpenSTA

def sta_cells(specs) -> dict:
    """{cell: its data pins} of the columns given, for sta_check."""
    return {sp.name: [p for p in NL.column_pins(sp) if p[0] in "AB"] for sp in _specs(specs)}


def sta_check(path, cells: dict) -> tuple:
    """(complaints, log) from OpenSTA: read_liberty and report_lib_cell of every cell named in cells
    ({cell: data pins}); any warning/error fails, and each cell's listing must show its CLK->OUT arc and
    setup (rise and fall) and hold of every data pin given."""
    exe = kit.tool("sta")
    p = Path(path).resolve()
    text = p.read_text()
    m = re.search(r"library\s*\(\s*([^)\s]+)\s*\)", text)
    libname = m.group(1) if m else "?"
    with tempfile.TemporaryDirectory(prefix="dk_sta_") as d:
        tcl = Path(d) / "check.tcl"
        tcl.write_text(f"read_liberty {{{p}}}\n"
                       + "".join(f"report_lib_cell {{{libname}/{c}}}\n" for c in cells))
        r = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                           text=True, cwd=d)
    log = r.stdout + r.stderr
    bad = [ln for ln in log.splitlines() if re.search(r"warning|error", ln, re.I)]
    if r.returncode != 0:
        bad.insert(0, f"sta exit code {r.returncode}")
    if not bad:
        arcs = _sta_arcs(log)
        for cell, data_pins in cells.items():
            got = arcs.get(cell)
            if got is None:
                bad.append(f"report_lib_cell lists no cell {cell}")
                continue
            for role, e in STA_OUT_ARCS:
                if ("CLK", "OUT", role, e) not in got:
                    bad.append(f"{cell}: report_lib_cell lists no CLK -> OUT {role} arc ({e})")
            for e in ("^ -> v", "v -> ^"):
                if ("CLK", "CLK", STA_WIDTH, e) not in got:
                    bad.append(f"{cell}: report_lib_cell lists no CLK pulse width check ({e})")
            for dp in data_pins:
                for role, edges in (("setup", ("^ -> ^", "^ -> v")), ("hold", ("v -> ^",))):
                    for e in edges:
                        if ("CLK", dp, role, e) not in got:
                            bad.append(f"{cell}: report_lib_cell lists no {role} CLK -> {dp} ({e})")
    return bad, log


def _sta_arcs(log: str) -> dict:
    """{cell: {(from, to, role, edges)}} of report_lib_cell's 'Timing arcs' listings."""
    out = {}
    cur = None
    frm = to = role = None
    for ln in log.splitlines():
        m = re.match(r"^Cell (\S+)\s*$", ln)
        if m:
            cur = out.setdefault(m.group(1), set())
            frm = to = role = None
            continue
        if cur is None:
            continue
        m = re.match(r"^ (\S+) -> (\S+)\s*$", ln)
        if m:
            frm, to, role = m.group(1), m.group(2), None
            continue
        m = re.match(r"^  ([A-Za-z_ ]+?)\s*$", ln)
        if m and frm is not None and not re.match(r"^  [v^]", ln):
            role = m.group(1).strip()
            continue
        m = re.match(r"^  ([v^] -> [v^])\s*$", ln)
        if m and role is not None:
            cur.add((frm, to, role, m.group(1)))
    return out


# --------------------------------------------------------------------------------------------- CLI

def _render_checked(chs, specs, corner, out_dir) -> tuple:
    text = render_library(chs, specs, corner)
    bad = check_text(text, specs, corner)
    if bad:
        raise LibertyError(f"{corner}: generated Liberty fails its own check: {bad[:4]}")
    path = Path(out_dir) / f"{S.LIB_NAME[corner]}.lib"
    return path, write_if_changed(path, text)


def build(specs, corners, out_dir, run_root, jobs: int = 2, log=print) -> dict:
    """Characterize every column at every corner in one pool (figures saved as
    run_root/<corner>/<cell>.json) and write <out_dir>/<LIB_NAME>.lib per corner, every column in it
    (only when the text changes).  Netlists: the extraction beside run_root (<build>/pex) when there,
    else arcs.netlist_source's.  Returns {corner: (path, written)}."""
    specs, corners = _specs(specs), list(corners)
    figs = arcs.characterize_library(specs, corners, run_root, jobs=jobs,
                                     netlists=arcs.netlists_beside(run_root, specs), log=log)
    for c in corners:
        for sp in specs:
            log(f"char: {summary(figs[c][sp.name])}")
    return {c: _render_checked([figs[c][sp.name] for sp in specs], specs, c, out_dir) for c in corners}


def write_from_runs(specs, corners, run_root, out_dir) -> dict:
    """Write <out_dir>/<LIB_NAME>.lib per corner from the figures build() saved under run_root, without
    simulating; a missing or stale figures file is a FileNotFoundError naming it, and nothing is written
    unless every one is there.  Returns {corner: (path, written)}."""
    specs, corners = _specs(specs), list(corners)
    nl = arcs.netlists_beside(run_root, specs)
    figs = {c: [arcs.load_figures(sp, c, run_root, nl.get(sp.name)) for sp in specs] for c in corners}
    texts = {}
    for c in corners:
        texts[c] = render_library(figs[c], specs, c)
        bad = check_text(texts[c], specs, c)
        if bad:
            raise LibertyError(f"{c}: Liberty from {run_root} fails its check: {bad[:4]}")
    out = {}
    for c in corners:
        path = Path(out_dir) / f"{S.LIB_NAME[c]}.lib"
        out[c] = (path, write_if_changed(path, texts[c]))
    return out


def summary(ch: dict) -> str:
    m = len(ch["slews"]) // 2
    n = len(ch["loads"]) // 2
    ps = lambda x: f"{x * 1000:.1f} ps"
    setup_r = max(max(v) for v in ch["setup_rise"].values())
    setup_f = max(max(v) for v in ch["setup_fall"].values())
    hold = max(max(v) for v in ch["hold_rise"].values())
    caps = ch["pin_cap"]
    return (f"{ch['cell']} {ch['corner']} ({ch['netlist']}): CLK->OUT rise {ps(ch['cell_rise'][m][n])} fall "
            f"{ps(ch['cell_fall'][m][n])} (slew {ch['slews'][m]} ns, load {ch['loads'][n]} pF); "
            f"setup rise<= {ps(setup_r)} fall<= {ps(setup_f)}, hold<= {ps(hold)}; "
            f"C(CLK) {sum(caps['CLK']) / 2 * 1000:.2f} fF, C(A/B) "
            f"{min(sum(v) / 2 for p, v in caps.items() if p != 'CLK') * 1000:.2f}-"
            f"{max(sum(v) / 2 for p, v in caps.items() if p != 'CLK') * 1000:.2f} fF; "
            f"leakage {ch['cell_leakage']:.1f} pW")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m drokeep.char.liberty", description=__doc__.split("\n")[0])
    ap.add_argument("--spec", action="append",
                    help="column spec, once per column (default: every column of the library)")
    ap.add_argument("--corner", default="all", choices=[*S.CORNERS, "all"])
    ap.add_argument("--out", default=None, help="folder of the Liberty files (default: build/lib)")
    ap.add_argument("--run", default=None, help="run root for the ngspice folders (default: build/char)")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    if a.jobs < 1:
        print("error: --jobs must be 1 or more", file=sys.stderr)
        return 2
    try:
        specs = S.load_library(a.spec) if a.spec else S.load_library()
        corners = list(S.CORNERS) if a.corner == "all" else [a.corner]
        from .arcs import CharError, build_root
        run = a.run or str(build_root() / "char")
        res = build(specs, corners, a.out or str(build_root() / "lib"), run, jobs=a.jobs)
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 3
    except S.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except (LibertyError, CharError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for c, (path, written) in res.items():
        print(f"{path}: {'written' if written else 'unchanged'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
