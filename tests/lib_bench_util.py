"""The independent benches of every Liberty entry type (tests/test_lib_benches.py): their decks
(tests/benches/lib_table_*.sp, written apart from drokeep.char), how they are filled and run, what they
give, and a small Liberty reader of their own (not drokeep.char.liberty's), which also says where each
group lies in the text so that a test can damage one table of a copy.

A deck's `*@each NAME` ... `*@end` lines enclose a block written once per item of the list NAME (one
column copy each); {{KEY}} is filled from the item, then from the deck's own values.  Each bench runs
in a fresh folder under build/libbench/ with the kit's .spiceinit (one thread) beside it.

What a bench gives is one dict per column and corner (bench()): figures in the Liberty's units (ns,
pF, pJ, pW) by entry, and for each constraint the probes it ran and the bracket they make.  The
CLK->OUT arc is run with each probed leg alone on (char_util.probed_legs: the tests' own rule), each
leg's energies less the DC currents of its own states (arc_states), and each entry's figure is the
worst (largest) over those legs, taken here (char_util.worst_over_legs); each leg's own figures are
kept beside it (arc_legs).
"""
import math
import random
import re
from pathlib import Path

import yaml

from char_util import BENCHES, build_root, corner_subs, pins, probed_legs, run_text, worst_over_legs

SETUP_REF = 0.8        # ns: the reference datum of a setup rise probe arrives this long before CLK
PUSHOUT = 0.10         # a setup rise probe passes when its clk-to-out is at most 10 % over the reference's
DLT = 0.0015           # ns: a constraint is probed this far past (must pass) and before (must fail) its value
# the constraint kinds: the timing group and table holding each, the deck block that probes it
CKINDS = {"setup_rise": ("setup_rising", "rise_constraint", "RISE"),
          "setup_fall": ("setup_rising", "fall_constraint", "FALL"),
          "hold_rise": ("hold_falling", "rise_constraint", "HOLD")}
TMAX = {"arcs": "5p", "pincap": "20p", "constraints": "10p"}   # largest time step of each deck


# ------------------------------------------------------------------------------------- decks

def expand(text: str, subs: dict, blocks: dict) -> str:
    """The deck with each `*@each NAME` block written once per item of blocks[NAME] and every {{KEY}}
    filled (the item's keys first, then subs); a placeholder left over is an error."""
    out, block, name = [], None, None
    for ln in text.splitlines():
        m = re.match(r"\*@each\s+(\w+)\s*$", ln)
        if m:
            assert block is None, f"nested *@each {m.group(1)}"
            block, name = [], m.group(1)
            continue
        if ln.strip() == "*@end":
            assert block is not None, "*@end without *@each"
            for item in blocks.get(name, []):
                for b in block:
                    for k, v in item.items():
                        b = b.replace("{{" + k + "}}", str(v))
                    out.append(b)
            block = None
            continue
        (out if block is None else block).append(ln)
    assert block is None, f"*@each {name} without *@end"
    text = "\n".join(out) + "\n"
    for k, v in subs.items():
        text = text.replace("{{" + k + "}}", str(v))
    left = sorted(set(re.findall(r"\{\{(\w+)\}\}", text)))
    assert not left, f"placeholders left: {left}"
    return text


def run_deck(name: str, subs: dict, blocks: dict, run_dir: Path, dut: str, measures) -> dict:
    """Fill tests/benches/<name>, run it with ngspice in a fresh run_dir; its named results."""
    text = expand((BENCHES / name).read_text(), subs, blocks)
    return run_text(name, text, run_dir, {"dut.spice": dut}, measures)


def data_pins(dut: str, cell: str) -> list:
    return [p for p in _subckt_order(dut, cell) if p[0] in "AB"]


def _subckt_order(dut: str, cell: str) -> list:
    joined = re.sub(r"\n\+", " ", dut)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.M | re.I)
    assert m, f"no .subckt {cell}"
    return [p for p in m.group(1).split() if "=" not in p]


def dynamic_nodes(dut: str, cell: str) -> list:
    """The column's dynamic nodes as the netlist names them (DYN, or DYN0 and DYN1)."""
    joined = re.sub(r"\n\+", " ", dut)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", joined, re.M | re.S | re.I)
    nodes = sorted(set(re.findall(r"(?<![\w#/.])(DYN\d*)(?![\w#/.])", m.group(0))))
    assert nodes, f"{cell}: no DYN node in the netlist"
    return nodes


def partner(pin: str) -> str:
    return ("B" if pin[0] == "A" else "A") + pin[1:]


def vout_noise(spec) -> float:
    """The column spec's output noise limit, read from its YAML here (not through drokeep.spec)."""
    return float(yaml.safe_load(Path(spec.source).read_text())["vout_noise"])


# ------------------------------------------------------------------------------------ benches

def arcs_bench(spec, corner, dut, where, legs) -> dict:
    """Every slew x load point of the CLK->OUT arc with each of the given legs alone on, and pin CLK's
    edges at every CLK slew: raw results of one deck per CLK slew and leg (its loads; the first leg's
    deck also holds the CLOCK copy), tags s<i>l<j>g<leg> and c<i>."""
    cell = spec.name
    out = {}
    for i, s in enumerate(spec.slews_ns):
        for n, leg in enumerate(legs):
            points, meas = [], []
            for j, c in enumerate(spec.loads_pf):
                k = f"s{i}l{j}g{leg}"
                points.append({"K": k, "SLEW": s, "LOAD": c,
                               "PINS": pins(dut, cell, {"CLK": f"clk_{k}", f"A{leg}": "on", f"B{leg}": "on",
                                                        "OUT": f"out_{k}", "VDD": f"vdd_{k}", "VSS": f"vss_{k}"})})
                meas += [f"{q}_{k}" for q in ("dr", "df", "tr", "tf", "qde", "qse", "qdp", "qsp")]
            clock = []
            if n == 0:
                k = f"c{i}"
                clock = [{"K": k, "SLEW": s, "LOAD": spec.loads_pf[len(spec.loads_pf) // 2],
                          "PINS": pins(dut, cell, {"CLK": f"clk_{k}", "OUT": f"out_{k}", "VDD": f"vdd_{k}",
                                                   "VSS": f"vss_{k}"})}]
                meas += [f"{q}_{k}" for q in ("qcr", "qcf", "qde", "qse", "qdp", "qsp", "pk")]
            subs = {**corner_subs(corner), "CELL": cell, "TMAX": TMAX["arcs"]}
            out.update(run_deck("lib_table_arcs.sp", subs, {"POINT": points, "CLOCK": clock},
                                where / f"arcs_s{i}_leg{leg}", dut, meas))
    return out


# the DC states: name -> (CLK, inputs at 1, OUT it must settle to)
DC_STATES = {"PRE": (0, (), 0), "EOFF": (1, (), 0), "EON": (1, ("A0", "B0"), 1)}
LEAK_STATES = ("PRE", "EOFF", "EON")


def arc_states(legs) -> dict:
    """The DC states after the arc's edges with each leg alone on, as DC_STATES names them: EON<leg>
    (evaluated, OUT high) and PREON<leg> (precharged): their currents come off that leg's energies."""
    out = {}
    for leg in legs:
        on = (f"A{leg}", f"B{leg}")
        out[f"EON{leg}"] = (1, on, 1)
        out[f"PREON{leg}"] = (0, on, 0)
    return out


def dc_bench(spec, corner, dut, where, states=None, tag="dc") -> dict:
    """The DC operating point of one column copy per state ({name: (CLK, inputs at 1, OUT)}, default
    DC_STATES) in one deck of lib_table_dc.sp."""
    cell = spec.name
    items, ns, meas = [], [], []
    vdd = corner_subs(corner)["VDD"]
    for st, (clk, on, out) in (states or DC_STATES).items():
        nodes = {"CLK": "on" if clk else "off", "OUT": f"out_{st}", "VDD": f"vdd_{st}", "VSS": f"vss_{st}"}
        nodes.update({p: "on" for p in on})
        items.append({"S": st, "PINS": pins(dut, cell, nodes)})
        ns.append(f"v(out_{st})={vdd if out else 0}")
        ns += [f"v(x_{st}.{d.lower()})={0 if out else vdd}" for d in dynamic_nodes(dut, cell)]
        meas += [f"{q}_{st}" for q in ("id", "is", "o")]
    subs = {**corner_subs(corner), "CELL": cell, "NODESET": " ".join(ns)}
    return run_deck("lib_table_dc.sp", subs, {"STATE": items}, where / tag, dut, meas)


# ------------------------------------------------------------ leakage: the worst data state of a `when`
#
# A data state gives each leg one level "AB" (its A and B): "11" (the leg on), "10", "01", "00".  The
# bench's leakage states and the data states each one's `when` holds: PRE (CLK 0, OUT 0) every one, EOFF
# (CLK 1, OUT 0) those with no leg on, EON (CLK 1, OUT 1) those with at least one leg on.  The bench finds
# each state's worst (the largest VDD * I(VDD) at the DC point) itself:
# 1. every state with k legs of each dynamic node on and the node's other legs at one off level, for
#    every k from 0 to the node's leg count (two nodes: also k legs of one node on and none of the other);
# 2. from the largest so far, every leg at each of its other levels, one leg at a time (the per-leg
#    states); while one of those is larger by more than MOVE_EPS it moves there and does it again, at
#    most LEAK_MOVES times;
# 3. a fixed-seed sample of mixed states: per node a random number of legs on (which ones at random),
#    the others at random off levels.
# The worst is the largest of every state simulated.  Which node a leg pulls down is read from the
# netlist (the dynamic node its A device touches).

LEVELS = ("11", "10", "01", "00")
LEAK_BENCH = {"PRE": (0, 0), "EOFF": (1, 0), "EON": (1, 1)}    # (CLK, OUT)
LEAK_MOVES = 8          # moves of a search at most (a count)
MOVE_EPS = 1e-5         # a per-leg state larger by more than this (relative) is a move
SAMPLE_SEED = 22        # the mixed states' seed
SAMPLE_N = 8            # mixed states per leakage state
LEAK_DECK = 48          # data states per run of lib_table_leak.sp (a count)


def leg_nodes(dut: str, cell: str, legs: int) -> list:
    """The legs of each dynamic node (lists, lowest leg first), from the netlist: a leg belongs to the
    dynamic node that the device gated by its A pin touches."""
    joined = re.sub(r"\n\+", " ", dut)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", joined, re.M | re.S | re.I)
    nodes = dynamic_nodes(dut, cell)
    by = {d: [] for d in nodes}
    for i in range(legs):
        hit = set()
        for ln in m.group(0).splitlines():
            t = ln.split()
            if t and t[0][0] in "XxMm" and len(t) > 4 and t[2] == f"A{i}":
                hit |= {x for x in (t[1], t[3]) if x in by}
        assert len(hit) == 1, f"{cell}: leg {i}'s A device touches dynamic nodes {sorted(hit)}"
        by[hit.pop()].append(i)
    return [by[d] for d in nodes]


def leak_levels(st: str) -> tuple:
    return tuple(x for x in LEVELS if not (st == "EOFF" and x == "11"))


def leak_holds(st: str, state) -> bool:
    """Whether the data state lies in bench state st's `when`."""
    on = state.count("11")
    return st == "PRE" or (st == "EOFF" and on == 0) or (st == "EON" and on > 0)


def leak_starts(nodes, st: str, legs: int) -> list:
    """Step 1's states, each once."""
    ks = range(len(nodes[0]) + 1) if "11" in leak_levels(st) else [0]
    spread = [[k] * len(nodes) for k in ks]
    if len(nodes) == 2:
        spread += [[k, 0] for k in ks if k] + [[0, k] for k in ks if k]
    out = []
    for per in spread:
        for rest in leak_levels(st)[1 if "11" in leak_levels(st) else 0:]:
            state = [None] * legs
            for node, k in zip(nodes, per):
                for n, i in enumerate(node):
                    state[i] = "11" if n < k else rest
            state = tuple(state)
            if leak_holds(st, state) and state not in out:
                out.append(state)
    return out


def per_leg(state, st: str) -> list:
    """Every leg of the state at each of its other levels, one leg at a time (states the `when` holds)."""
    out = []
    for i, x in enumerate(state):
        for y in leak_levels(st):
            if y != x:
                t = state[:i] + (y,) + state[i + 1:]
                if leak_holds(st, t):
                    out.append(t)
    return out


def leak_sample(nodes, st: str, legs: int, n: int = SAMPLE_N, seed: int = SAMPLE_SEED) -> list:
    """n mixed states of bench state st, from a fixed seed (step 3)."""
    rng = random.Random(f"{seed}-{st}-{legs}")
    out = []
    while len(out) < n:
        state = [None] * legs
        for node in nodes:
            k = rng.randint(0, len(node)) if st != "EOFF" else 0
            on = set(rng.sample(node, k))
            for i in node:
                state[i] = "11" if i in on else rng.choice(("10", "01", "00"))
        if leak_holds(st, state):
            out.append(tuple(state))
    return out


def largest(values: dict):
    """The key of the largest value (the first such in order on a tie): the worst state."""
    best = None
    for k, v in values.items():
        if best is None or v > values[best]:
            best = k
    return best


def parse_state(text: str, legs: int) -> tuple:
    """A data state as the Liberty header writes it ('A=1 B=1: legs 0..1; A=0 B=0: legs 2..19'), one
    level per leg; every leg named once."""
    state = [None] * legs
    for part in text.split(";"):
        m = re.fullmatch(r"\s*A=([01]) B=([01]): legs? ([\d., ]+)\s*", part)
        assert m, f"not a data state: {part!r}"
        for run in m.group(3).split(","):
            a, _, b = run.strip().partition("..")
            for i in range(int(a), int(b or a) + 1):
                assert 0 <= i < legs and state[i] is None, f"leg {i} twice or out of range in {text!r}"
                state[i] = m.group(1) + m.group(2)
    assert None not in state, f"legs without a level in {text!r}"
    return tuple(state)


def header_states(text: str) -> dict:
    """{cell: {when: data state text}} that the Liberty's opening comment names, read here."""
    head = text.split("*/", 1)[0] if "*/" in text else ""
    out = {}
    for m in re.finditer(r"^\s+(\S+) leakage when (\S+): (A=.*?)\s*$", head, re.M):
        out.setdefault(m.group(1), {})[m.group(2)] = m.group(3)
    return out


_WHEN_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|*+()'])|([01]))")


def when_holds(expr: str, levels: dict) -> bool:
    """A Liberty `when` (! & | * + ' and parentheses) evaluated on pin levels {pin: 0/1}."""
    toks, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _WHEN_TOKEN.match(expr, pos)
        assert m and m.end() > pos, f"cannot read when {expr!r}"
        toks.append(m.group(1) or m.group(2) or m.group(3))
        pos = m.end()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def atom():
        nonlocal i
        t = peek()
        i += 1
        if t == "!":
            return not atom()
        if t == "(":
            v = orx()
            assert peek() == ")", f"unbalanced when {expr!r}"
            i += 1
        elif t in ("0", "1"):
            v = t == "1"
        else:
            assert t in levels, f"when {expr!r}: unknown pin {t}"
            v = bool(levels[t])
        while peek() == "'":
            i += 1
            v = not v
        return v

    def andx():
        nonlocal i
        v = atom()
        while peek() in ("&", "*"):
            i += 1
            v = atom() and v
        return v

    def orx():
        nonlocal i
        v = andx()
        while peek() in ("|", "+"):
            i += 1
            v = andx() or v
        return v

    v = orx()
    assert peek() is None, f"when {expr!r}: text left"
    return v


def leak_run(spec, corner, dut, where, st: str, states, tag: str) -> list:
    """VDD * I(VDD) (pW) of each data state in bench state st: LEAK_DECK states a run of
    lib_table_leak.sp, one after another on one copy of the column; each state's OUT must be at st's
    level."""
    cell = spec.name
    vdd = float(corner_subs(corner)["VDD"])
    clk, o = LEAK_BENCH[st]
    data = data_pins(dut, cell)
    nodes = {"CLK": "clk", "OUT": "out", "VDD": "vdd", "VSS": "vss", **{p: f"in_{p.lower()}" for p in data}}
    subs = {**corner_subs(corner), "CELL": cell, "CLK": f"{vdd * clk:g}", "PINS": pins(dut, cell, nodes),
            "SOURCES": "\n".join(f"V_{p} in_{p.lower()} 0 0" for p in data),
            "NODESET": " ".join([f"v(out)={vdd * o:g}"] +
                                [f"v(x1.{d.lower()})={vdd * (1 - o):g}" for d in dynamic_nodes(dut, cell)])}
    out = []
    for c in range(0, len(states), LEAK_DECK):
        items, meas = [], []
        for k, state in enumerate(states[c:c + LEAK_DECK]):
            s = f"{tag}{k}"
            level = {}
            for i, x in enumerate(state):
                level[f"A{i}"], level[f"B{i}"] = x[0] == "1", x[1] == "1"
            items.append({"S": s, "ALTER": "\n".join(f"alter V_{p} = {vdd * level[p]:g}" for p in data)})
            meas += [f"{q}_{s}" for q in ("id", "is", "o")]
        r = run_deck("lib_table_leak.sp", subs, {"STATE": items}, where / f"leak_{tag}{c // LEAK_DECK}", dut, meas)
        for k, state in enumerate(states[c:c + LEAK_DECK]):
            s = f"{tag}{k}"
            assert (is_high if o else is_low)(r[f"o_{s}"], vdd), \
                f"{cell} {corner} {st}: OUT at {r[f'o_{s}']:.3f} V in data state {state}"
            out.append(r[f"id_{s}"] * vdd * 1e12)
    return out


def leak_worst(spec, corner, dut, where, st: str, nodes) -> dict:
    """Bench state st's worst data state (steps 1-3): {value, state, seen: {state: pW}, moves}."""
    n = spec.legs
    seen = {}

    def run(states, tag):
        new = [s for s in states if s not in seen]
        seen.update(zip(new, leak_run(spec, corner, dut, where, st, new, tag)))

    run(leak_starts(nodes, st, n), f"{st.lower()}s")
    best = largest(seen)
    for m in range(LEAK_MOVES + 1):
        near = per_leg(best, st)
        run(near, f"{st.lower()}m{m}_")
        top = largest({s: seen[s] for s in near}) if near else None
        if top is None or seen[top] <= seen[best] * (1 + MOVE_EPS):
            break
        best = top
    else:
        raise AssertionError(f"{spec.name} {corner} {st}: still rising after {LEAK_MOVES} moves")
    run(leak_sample(nodes, st, n), f"{st.lower()}r")
    worst = largest(seen)
    return {"value": seen[worst], "state": worst, "seen": seen, "moves": m}


PINCAP_DECK = 16   # data pins (one column copy each) per capacitance deck: ngspice's set-up grows faster
                   # than the copy count (64 copies of the 32-leg column in one deck: 40 s, in four: 28 s)


def pincap_bench(spec, corner, dut, where) -> dict:
    cell = spec.name
    vdd = corner_subs(corner)["VDD"]
    data = data_pins(dut, cell)
    out = {}
    for n in range(0, len(data), PINCAP_DECK):
        items, meas, ns = [], [], []
        for p in data[n:n + PINCAP_DECK]:
            k = p.lower()
            items.append({"K": k, "PINS": pins(dut, cell, {p: f"p_{k}", partner(p): "on", "CLK": "off",
                                                           "OUT": f"out_{k}", "VDD": "vdd", "VSS": "vss"})})
            meas += [f"qr_{k}", f"qf_{k}", f"pk_{k}"]
            # precharged: OUT low, the dynamic nodes high (the DC point is unique; this only saves Newton
            # iterations)
            ns += [f"v(out_{k})=0"] + [f"v(x_{k}.{d.lower()})={vdd}" for d in dynamic_nodes(dut, cell)]
        subs = {**corner_subs(corner), "CELL": cell, "TMAX": TMAX["pincap"], "NODESET": " ".join(ns),
                "SLEW": spec.slews_ns[len(spec.slews_ns) // 2], "LOAD": spec.loads_pf[len(spec.loads_pf) // 2]}
        out.update(run_deck("lib_table_pincap.sp", subs, {"PIN": items}, where / f"pincap{n // PINCAP_DECK}",
                            dut, meas))
    return out


SETTLE = 0.8   # ns simulated after a constraint deck's last edge


def constraints_bench(spec, corner, dut, where, probes) -> dict:
    """probes: [(key, kind, pin, CLK slew index, offset x ns)]; kind 'ref' is a setup rise reference.
    One deck per kind and CLK slew (a reference goes with its setup rise probes).  Raw results (d_K for
    setup rise and its references, pk_K for the others, and o0_K for hold)."""
    cell = spec.name
    vdd = corner_subs(corner)["VDD"]
    td = spec.slews_ns[len(spec.slews_ns) // 2] / 0.6        # the data ramp, 0-100 %
    decks = {}
    for key, kind, pin, i, x in probes:
        blk = "RISE" if kind == "ref" else CKINDS[kind][2]
        k = key
        nodes = {"CLK": f"c_{k}", pin: f"d_{k}", partner(pin): "on", "OUT": f"o_{k}", "VDD": "vdd", "VSS": "vss"}
        item = {"K": k, "SLEW": spec.slews_ns[i], "X": f"{x:.7g}", "PINS": pins(dut, cell, nodes)}
        if blk == "HOLD":
            item["NODESET"] = " ".join([f"v(o_{k})=0"] + [f"v(x_{k}.{d.lower()})={vdd}"
                                                          for d in dynamic_nodes(dut, cell)])
            meas = [f"pk_{k}", f"o0_{k}"]
            edges = (0.0, x)          # data edge relative to tc (CLK's own ramp is added below)
        elif blk == "FALL":
            meas = [f"pk_{k}"]
            edges = (0.0, -x)
        else:
            meas = [f"d_{k}"]
            edges = (0.0, -x)
        d = decks.setdefault((blk, i), {"items": [], "meas": [], "first": 0.0, "last": 0.0})
        d["items"].append(item)
        d["meas"] += meas
        tr = spec.slews_ns[i] / 0.6
        d["first"] = min(d["first"], -tr / 2, min(edges) - td / 2)
        d["last"] = max(d["last"], tr / 2, max(edges) + td / 2)
    out = {}
    for (blk, i), d in sorted(decks.items()):
        tc = 0.1 - d["first"]                      # the first ramp starts 0.1 ns after the DC point
        subs = {**corner_subs(corner), "CELL": cell, "TMAX": TMAX["constraints"], "TC": f"{tc:.6g}",
                "TSTOP": f"{tc + d['last'] + SETTLE:.6g}",
                "DSLEW": spec.slews_ns[len(spec.slews_ns) // 2], "LOAD": spec.loads_pf[len(spec.loads_pf) // 2]}
        blocks = {b: (d["items"] if b == blk else []) for b in ("RISE", "FALL", "HOLD")}
        out.update(run_deck("lib_table_constraints.sp", subs, blocks, where / f"constraints_{blk.lower()}_s{i}",
                            dut, d["meas"]))
    return out


# ----------------------------------------------------------------------------- Liberty reader

class Group:
    """One Liberty group: kind (args) { attrs; complex (...); groups }, and where it lies in the text
    (start: its name, end: just past its closing brace)."""

    def __init__(self, kind, args, start):
        self.kind, self.args, self.start, self.end = kind, args, start, None
        self.attrs, self.complex, self.groups = {}, {}, []

    def sub(self, kind, arg=None) -> list:
        return [g for g in self.groups if g.kind == kind and (arg is None or g.args[:1] == [arg])]

    def __repr__(self):
        return f"{self.kind}({', '.join(self.args)})"


_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def parse_liberty(text: str) -> Group:
    toks = []
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        assert m, f"Liberty: cannot read {text[pos:pos + 30]!r}"
        t = m.group(0)
        if not (t.isspace() or t.startswith("/*") or t == "\\\n"):
            toks.append((t[1:-1] if t[0] == '"' else t, m.start(), t[0] == '"'))
        pos = m.end()
    i = 0

    def group(kind, start):
        nonlocal i
        args = []
        assert toks[i][0] == "(", f"Liberty: '(' expected after {kind}"
        i += 1
        while toks[i][0] != ")" or toks[i][2]:
            if toks[i][0] != "," or toks[i][2]:
                args.append(toks[i][0])
            i += 1
        i += 1
        return args

    def body(g):
        nonlocal i
        while True:
            t, at, quoted = toks[i]
            if t == "}" and not quoted:
                g.end = at + 1
                i += 1
                return g
            i += 1
            if toks[i][0] == ":":
                g.attrs.setdefault(t, toks[i + 1][0])
                assert toks[i + 2][0] == ";", f"Liberty: ';' expected after {t}"
                i += 3
                continue
            args = group(t, at)
            if toks[i][0] == "{":
                i += 1
                g.groups.append(body(Group(t, args, at)))
            else:
                assert toks[i][0] == ";", f"Liberty: ';' expected after {t} (...)"
                i += 1
                g.complex.setdefault(t, args)

    assert toks and toks[0][0] == "library", "Liberty: no library group"
    i = 1
    args = group("library", 0)
    assert toks[i][0] == "{"
    i += 1
    lib = body(Group("library", args, 0))
    assert i == len(toks), "Liberty: text after the library"
    return lib


def numbers(s: str) -> list:
    return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]


# what a table's variable means for the benches
AXIS = {"input_net_transition": "slew", "input_transition_time": "slew", "related_pin_transition": "slew",
        "total_output_net_capacitance": "load", "constrained_pin_transition": "data_slew"}


def table(lib: Group, g: Group) -> dict:
    """{(axis value, ...): value} of a table group, keyed in the order of its axes' names (tuple of
    names), the axes read from its template's variables and its own (or else the template's)
    indexes: {'axes': ('slew', 'load'), 'values': {(0.02, 0.002): 0.0975, ...}}."""
    tmpls = {t.args[0]: t for t in lib.groups if t.kind.endswith("_template")}
    t = tmpls.get(g.args[0] if g.args else None)
    assert t is not None, f"{g}: no template {g.args}"
    axes, idx = [], []
    for n in (1, 2, 3):
        v = t.attrs.get(f"variable_{n}")
        if v is None:
            break
        axes.append(AXIS.get(v, v))
        src = g.complex.get(f"index_{n}") or t.complex.get(f"index_{n}")
        assert src, f"{g}: no index_{n}"
        idx.append(numbers(src[0]))
    rows = [numbers(r) for r in g.complex["values"]]
    flat = [v for r in rows for v in r]
    if len(idx) == 1:
        assert len(flat) == len(idx[0]), f"{g}: {len(flat)} values for {len(idx[0])} indexes"
        vals = {(x,): v for x, v in zip(idx[0], flat)}
    else:
        assert len(rows) == len(idx[0]) and all(len(r) == len(idx[1]) for r in rows), f"{g}: shape"
        vals = {(a, b): rows[m][n] for m, a in enumerate(idx[0]) for n, b in enumerate(idx[1])}
    return {"axes": tuple(axes), "values": vals}


def entry(tab: dict, **at) -> float:
    """The entry of a table read by table() at the given axis values (slew=, load=, data_slew=), or None."""
    key = []
    for a in tab["axes"]:
        if a not in at:
            return None
        key.append(at[a])
    for k, v in tab["values"].items():
        if all(math.isclose(x, y, rel_tol=1e-9, abs_tol=1e-12) for x, y in zip(k, key)):
            return v
    return None


# ------------------------------------------------------------------------------ the figures

EDGE_WINDOW = 2.5e-9   # s: each edge's energy window (lib_table_arcs.sp: win)
# the CLK->OUT figures of one slew x load point, each the worst (largest) over the probed legs
ARC_FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
LOW, HIGH = 0.1, 0.9   # OUT counts as low under LOW * VDD and high over HIGH * VDD (a bench's own state checks)


def is_low(v: float, vdd: float) -> bool:
    return v < LOW * vdd


def is_high(v: float, vdd: float) -> bool:
    return v > HIGH * vdd


def setup_rise_passes(growth: float) -> bool:
    """A rising datum's probe passes when its clk-to-out is at most PUSHOUT over the reference's."""
    return growth <= PUSHOUT


def noise_passes(peak: float, limit: float) -> bool:
    """A setup fall or hold probe passes when OUT's peak stays under the output noise limit (V)."""
    return peak < limit


def energy(r: dict, k: str, edge: str, static, vdd: float, c_pf: float) -> float:
    """Internal energy (pJ) of copy k's edge window ('e' evaluate, 'p' precharge): VDD * (Q_VDD + Q_VSS)
    / 2 - C_load * VDD^2 / 2, the DC currents of the state after the edge (static: A out of VDD, A
    into VSS) taken off the charges."""
    q_vdd = -r[f"qd{edge}_{k}"] - static[0] * EDGE_WINDOW
    q_vss = r[f"qs{edge}_{k}"] - static[1] * EDGE_WINDOW
    return (vdd * (q_vdd + q_vss) / 2 - c_pf * 1e-12 * vdd * vdd / 2) * 1e12


def worst_leg(legs: dict, kind: str, k: str, i: int) -> str:
    """The probed pin of kind k (A or B) whose own bound is the largest at CLK slew index i
    (build/char constraint_legs): the one that set the table's value."""
    per = legs[kind]
    return max((p for p in per if p[0] == k), key=lambda p: (per[p][i], -int(p[1:])))


def constraint_table(lib: Group, cell: str, pin: str, kind: str):
    """The table (table()) of one constraint kind on one pin, or None."""
    ttype, tkind, _ = CKINDS[kind]
    c = lib.sub("cell", cell)
    p = c[0].sub("pin", pin) if c else []
    got = [g for t in (p[0].sub("timing") if p else []) if t.attrs.get("related_pin") == "CLK"
           and t.attrs.get("timing_type") == ttype for g in t.sub(tkind)]
    return table(lib, got[0]) if len(got) == 1 else None


def bench(spec, corner: str, dut: str, committed_text: str, legs: dict, where: Path) -> dict:
    """Every bench of one column at one corner, and the figures they give (see the module text).
    committed_text: the Liberty whose constraint values are probed; legs: build/char's
    constraint_legs (which probed pin set each table)."""
    cell = spec.name
    vdd = float(corner_subs(corner)["VDD"])
    vn = vout_noise(spec)
    slews, loads = list(spec.slews_ns), list(spec.loads_pf)
    mid_s, mid_l = slews[len(slews) // 2], loads[len(loads) // 2]
    out = {"cell": cell, "corner": corner, "vdd": vdd, "vout_noise": vn, "slews": slews, "loads": loads,
           "data_slew": mid_s, "data_pins": data_pins(dut, cell)}

    dc = dc_bench(spec, corner, dut, where)
    static = {st: (dc[f"id_{st}"], dc[f"is_{st}"]) for st in DC_STATES}
    for st, (_clk, _on, o) in DC_STATES.items():
        assert (is_high if o else is_low)(dc[f"o_{st}"], vdd), \
            f"{cell} {corner}: DC state {st} has OUT at {dc[f'o_{st}']:.3f} V"
    # the fixed states' leakage (every input low; leg 0 alone on with OUT high): the least a figure may be
    out["leak_fixed"] = {st: dc[f"id_{st}"] * vdd * 1e12 for st in LEAK_STATES}
    nodes = leg_nodes(dut, cell, spec.legs)
    out["leakage"] = {}
    for st, (clk, o) in LEAK_BENCH.items():
        w = leak_worst(spec, corner, dut, where, st, nodes)
        levels = {f"{k}{i}": int(x[j]) for i, x in enumerate(w["state"]) for j, k in enumerate("AB")}
        levels.update(CLK=clk, OUT=o)
        out["leakage"][st] = {**w, "levels": levels}
    # the data state the committed Liberty names for each `when`, simulated in the bench state it lies in
    out["leak_named"] = {}
    for when, text in header_states(committed_text).get(cell, {}).items():
        state = parse_state(text, spec.legs)
        data = {f"{k}{i}": int(x[j]) for i, x in enumerate(state) for j, k in enumerate("AB")}
        sts = [st for st, (clk, o) in LEAK_BENCH.items()
               if leak_holds(st, state) and when_holds(when, {"CLK": clk, "OUT": o, **data})]
        assert len(sts) == 1, f"{cell} {corner}: data state {text!r} lies in bench states {sts} of when {when}"
        out["leak_named"][when] = (text, leak_run(spec, corner, dut, where, sts[0], [state], "named")[0])

    # the CLK->OUT arc with each probed leg alone on; every figure the worst (largest) over the legs
    probed = probed_legs(spec)
    out["legs"] = probed
    sts = arc_states(probed)
    adc = dc_bench(spec, corner, dut, where, sts, "arcdc")
    for st, (_clk, _on, o) in sts.items():
        assert (is_high if o else is_low)(adc[f"o_{st}"], vdd), \
            f"{cell} {corner}: DC state {st} has OUT at {adc[f'o_{st}']:.3f} V"
    a = arcs_bench(spec, corner, dut, where, probed)
    out["arc"], out["arc_legs"], out["clk_power"] = {}, {}, {}
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            per = {}
            for leg in probed:
                k = f"s{i}l{j}g{leg}"
                on = (adc[f"id_EON{leg}"], adc[f"is_EON{leg}"])
                pre = (adc[f"id_PREON{leg}"], adc[f"is_PREON{leg}"])
                per[leg] = {
                    "cell_rise": a[f"dr_{k}"] * 1e9, "cell_fall": a[f"df_{k}"] * 1e9,
                    "rise_transition": a[f"tr_{k}"] * 1e9, "fall_transition": a[f"tf_{k}"] * 1e9,
                    "rise_power": energy(a, k, "e", on, vdd, c), "fall_power": energy(a, k, "p", pre, vdd, c)}
            out["arc_legs"][(s, c)] = per
            out["arc"][(s, c)] = {f: worst_over_legs({leg: per[leg][f] for leg in probed})[1] for f in ARC_FIGURES}
        k = f"c{i}"
        assert is_low(a[f"pk_{k}"], vdd), f"{cell} {corner}: OUT rose to {a[f'pk_{k}']:.3f} V with every leg off"
        out["clk_power"][s] = {"rise_power": energy(a, k, "e", static["EOFF"], vdd, 0.0),
                               "fall_power": energy(a, k, "p", static["PRE"], vdd, 0.0)}
    k = f"c{slews.index(mid_s)}"
    out["cap"] = {"CLK": {"rise": -a[f"qcr_{k}"] / vdd * 1e12, "fall": a[f"qcf_{k}"] / vdd * 1e12}}

    pc = pincap_bench(spec, corner, dut, where)
    for p in out["data_pins"]:
        k = p.lower()
        assert is_low(pc[f"pk_{k}"], vdd), f"{cell} {corner}: OUT moved while {p} switched"
        out["cap"][p] = {"rise": -pc[f"qr_{k}"] / vdd * 1e12, "fall": pc[f"qf_{k}"] / vdd * 1e12}

    lib = parse_liberty(committed_text)
    probes, plan = [], {}
    for kind in CKINDS:
        for k in "AB":
            for i, s in enumerate(slews):
                pin = worst_leg(legs, kind, k, i)
                tab = constraint_table(lib, cell, pin, kind)
                v = entry(tab, data_slew=mid_s, slew=s) if tab else None
                assert v is not None, f"{cell} {corner}: the committed Liberty has no {kind} of {pin} at {s}"
                tag = f"{kind[0]}{kind[-4]}{k}{i}"
                plan[(kind, k, s)] = (pin, tag, v)
                probes += [(f"{tag}i", kind, pin, i, v + DLT), (f"{tag}o", kind, pin, i, v - DLT)]
                if kind == "setup_rise":
                    probes.append((f"{tag}r", "ref", pin, i, SETUP_REF))
    r = constraints_bench(spec, corner, dut, where, probes)
    out["constraints"] = {}
    for (kind, k, s), (pin, tag, v) in plan.items():
        seen = []
        for side, x in (("i", v + DLT), ("o", v - DLT)):
            key = tag + side
            if kind == "setup_rise":
                m = r[f"d_{key}"] / r[f"d_{tag}r"] - 1       # clk-to-out growth over the reference
                ok = setup_rise_passes(m)
            else:
                if kind == "hold_rise":
                    assert is_low(r[f"o0_{key}"], vdd), f"{cell} {corner} {key}: the evaluation starts with OUT high"
                m = r[f"pk_{key}"]                              # OUT's peak, V
                ok = noise_passes(m, vn)
            seen.append((x, ok, m))
        fails = [x for x, ok, _ in seen if not ok]
        passes = [x for x, ok, _ in seen if ok]
        out["constraints"][(kind, k, s)] = {"pin": pin, "probes": seen, "fail": max(fails) if fails else None,
                                            "pass": min(passes) if passes else None}
    return out
