"""The performance bench of a column (make bench): the figures template v2 is held to, against the
spec's `targets:`, and doc/performance.md.

    python -m drokeep.char.bench [--spec FILE ...] [--netlist magic|kpex|schematic] [--jobs 2]

Figures (per column; `figures(spec, netlist_text)` returns them as a dict):

1. clk-to-out at typ (mos_tt 1.20 V 25 C) and slow (mos_ss 1.08 V 125 C), the vector bench's
   conditions: CLK 80 ps 20-80 % (linear ramp), 8 fF on OUT, 2 ns cycles, one leg on (A_i = B_i = 1 set
   in the middle of the precharge before, every other input 0), CLK 50 % rise to OUT 50 % rise on the
   evaluate edge after that precharge.  Every measured leg has the same history, the worst one: a
   cycle with every input high and CLK low throughout, from the DC state (the vector bench's
   'precharge' vector: FOOT and every leg's inner node charged through the legs), then every input
   but the leg's falls in the middle of the next precharge and CLK rises: the measured evaluate.  One
   transient per leg and corner.  The worst
   leg is the maximum over the measured legs: every leg up to 8 legs; above that, in each half, the leg
   farthest from the footer and head, the leg nearest them, and one in the middle (legs_measured names
   the rule and the legs).
2. precharge time at slow: every leg on (all A and B high) from the start, through the evaluate phase
   and the precharge that follows (the stack nodes of every leg charge with DYN: the worst case), CLK
   50 % fall to DYN 90 % VDD rise; with two dynamic nodes, the later of the two.
3. DYN capacitance at typ, per dynamic node: CLK high (evaluate), every input low, 8 fF on OUT, the node
   forced by a voltage source that holds it at VDD and steps it down by 50 mV twice, once in 0.2 ns and
   once in 0.4 ns.  The charge the source takes in each step is C*dV plus the DC (keeper, leakage)
   current's integral, which doubles with the ramp time: C*dV = 2 Q(0.2 ns) - Q(0.4 ns), each window
   running 0.1 ns past its ramp and the DC current over that tail (read at its end) taken off.
   Breakdown: wiring = the netlist's own C elements at the node, grouped as to ground (VSS/substrate),
   to input nets A*/B* (crossings) and to other nets (neighbours, by net); devices = total - wiring;
   of the devices, the output stage's gates = the same measurement on the devices whose gate is the
   node only (as the netlist has them, their drains on a copy of OUT with the 8 fF load), and the rest
   (junctions and gate-drain overlaps of the devices whose drain is the node) = devices - gates.
4. area: the prBoundary (189/4) of the column in build/gds/<column>.gds when that file exists, else the
   template's width x rows x row height.
5. energy per cycle at typ: VDD times the charge the VDD source delivers over one whole clock cycle
   (2 ns, from 0.25 ns before the CLK fall through the precharge and the evaluate), in the periodic
   state (the third cycle): with one leg on all along (OUT rises and falls every cycle, 8 fF included),
   one transient per measured leg (the legs of figure 1) and the worst of them (the most energy, VDD
   and CLK driver together), and with every leg off (clock only).  The CLK and input sources' own
   charge is not counted there; the CLK input's share is given apart: VDD times the charge the CLK
   source delivers on its rise (what a CLK driver supplied from VDD draws).

Netlists: magic = build/pex/<column>.spice, kpex = build/pex/<column>_kpex.spice, schematic = the slice
CDLs composed by drokeep.netlist.  Internal nets are reached as v(XDUT.DYN): by their labels (DYN, FOOT
or DYN0/DYN1, FOOT0/FOOT1) when the netlist has them, else found by topology (the drain of the CLK-gated
PMOS / of the CLK-gated NMOS to VSS) and renamed in the text the bench simulates.

Every ngspice run goes through drokeep.char.spice (one folder per deck under build/bench/, the kit's
.spiceinit with one thread, fixed options); decks are built from fixed numbers only.
"""
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import entry
from .. import files as F
from .. import kit
from .. import netlist as NL
from .. import spec as S
from .. import template as T
from . import spice as SP

ROOT = Path(__file__).resolve().parent.parent.parent
DOC = ROOT / "doc" / "performance.md"
NETLISTS = ("magic", "kpex", "schematic")

# the vector bench's conditions
SLEW_NS = 0.08                       # CLK 20-80 %
RAMP_NS = SLEW_NS / 0.6              # its 0-100 % linear ramp
LOAD_PF = 0.008                      # on OUT
PERIOD_NS = 2.0                      # one cycle: CLK low (precharge) then high (evaluate)
STEP_NS = 0.002                      # ngspice max step
PRE_OK = 0.98                        # DYN must be precharged to this fraction of VDD before evaluate
# DYN capacitance
CAP_DV = 0.05                        # V, the step down from VDD
CAP_TAU_NS = 0.2                     # the short ramp; the long one is twice as long
CAP_TAIL_NS = 0.1                    # each window runs this long past its ramp
CAP_SLOT_NS = 4.5
# energy
ENERGY_CYCLES = 4                    # cycles simulated; the window is the third
ALL_LEGS_UP_TO = 8                   # every leg is measured up to this many legs

GROUND = {"VSS", "0", "GND", "GND!", "VSUBS", "SUB", "SUBSTRATE"}
_INPUT = re.compile(r"^[AB]\d+$")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------- netlist reading

_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(s: str) -> float:
    """A SPICE number ('0.00322f', '1.6e-06', '57.59999f', '117') in SI units."""
    m = _NUM.match(s.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


def logical_lines(text: str) -> list[str]:
    """Continuation lines joined, comment lines and inline `$` comments dropped."""
    out = []
    for raw in text.splitlines():
        ln = raw.rstrip()
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        ln = re.sub(r"(^|\s)[$;].*$", "", ln).rstrip()   # an escaped `\$7` node is kept
        if s.startswith("+"):
            if out:
                out[-1] += " " + ln.strip()[1:].strip()
            continue
        if ln.strip():
            out.append(ln.strip())
    return out


@dataclass(frozen=True)
class Element:
    name: str          # hierarchical, as ngspice names it (xpd0.ma0)
    kind: str          # 'nmos', 'pmos', 'c', 'r', 'other'
    nodes: tuple       # flat net names, upper case (internal nets of instances: XPD0.NL0)
    model: str = ""
    params: tuple = ()  # the raw name=value tokens
    value: float = 0.0  # C, R


@dataclass
class Flat:
    top: str
    ports: list
    elements: list
    nets: set

    def mos(self):
        return [e for e in self.elements if e.kind in ("nmos", "pmos")]

    def caps(self):
        return [e for e in self.elements if e.kind == "c"]


def _subckts(lines):
    subs, cur = {}, None
    for ln in lines:
        t = ln.split()
        k = t[0].lower()
        if k == ".subckt":
            ports = [x for x in t[2:] if "=" not in x]
            cur = (t[1].upper(), ports, [])
            subs[cur[0]] = cur
        elif k == ".ends":
            cur = None
        elif cur is not None:
            cur[2].append(ln)
    return subs


def _model_kind(model: str) -> str:
    m = model.lower()
    if re.match(r"^sg13_(lv|hv)_nmos$", m):
        return "nmos"
    if re.match(r"^sg13_(lv|hv)_pmos$", m):
        return "pmos"
    return "other"


def flatten(text: str, top: str) -> Flat:
    """The top subckt of a netlist as a flat list of elements (the text itself is not changed)."""
    subs = _subckts(logical_lines(text))
    if top.upper() not in subs:
        raise BenchError(f"netlist has no .subckt {top}")
    name, ports, _ = subs[top.upper()]
    elems = []

    def expand(sub, net_map, path, depth):
        if depth > 20:
            raise BenchError("subckt nesting too deep")
        _n, sports, body = subs[sub]
        local = {p.upper(): net_map[p.upper()] for p in sports}

        def net(x):
            u = x.upper()
            if u not in local:
                local[u] = u if not path else f"{path}{u}"
            return local[u]
        for ln in body:
            t = ln.split()
            if t[0].startswith("."):
                continue
            c = t[0][0].upper()
            pos = [x for x in t if "=" not in x]
            par = tuple(x for x in t if "=" in x)
            if c == "X":
                ref = pos[-1].upper()
                if ref in subs:
                    nodes = [net(x) for x in pos[1:-1]]
                    cports = subs[ref][1]
                    if len(nodes) != len(cports):
                        raise BenchError(f"{t[0]}: {len(nodes)} nodes for {ref}'s {len(cports)} pins")
                    expand(ref, dict(zip((p.upper() for p in cports), nodes)), f"{path}{t[0].upper()}.",
                           depth + 1)
                    continue
                elems.append(Element(f"{path}{t[0]}".lower(), _model_kind(ref), tuple(net(x) for x in pos[1:-1]),
                                     pos[-1], par))
            elif c == "M":
                elems.append(Element(f"{path}{t[0]}".lower(), _model_kind(pos[5]), tuple(net(x) for x in pos[1:5]),
                                     pos[5], par))
            elif c in "CR":
                val = pos[3] if len(pos) > 3 else next((p.split("=", 1)[1] for p in par
                                                        if p.lower().startswith(("c=", "r="))), "0")
                elems.append(Element(f"{path}{t[0]}".lower(), c.lower(), (net(pos[1]), net(pos[2])), "", par,
                                     spice_number(val)))
            else:
                elems.append(Element(f"{path}{t[0]}".lower(), "other", tuple(net(x) for x in pos[1:3]), "", par))

    expand(name, {p.upper(): p.upper() for p in ports}, "", 0)
    nets = {n for e in elems for n in e.nodes}
    return Flat(name, [p.upper() for p in ports], elems, nets)


def param(e: Element, key: str):
    for p in e.params:
        k, v = p.split("=", 1)
        if k.lower() == key:
            return v
    return None


def width_um(e: Element) -> float:
    v = param(e, "w")
    if v is None:
        return 0.0
    x = spice_number(v)
    return x * 1e6 if x < 1e-3 else x       # '1.6u' / '1.6e-06' (m) or a bare '1.6' (um)


# ------------------------------------------------------------------------------- internal nets

def dyn_names(spec) -> tuple:
    return ("DYN",) if spec.halves == 1 else ("DYN0", "DYN1")


def foot_names(spec) -> tuple:
    return ("FOOT",) if spec.halves == 1 else ("FOOT0", "FOOT1")


def half_legs(spec, h: int) -> range:
    n = spec.legs // spec.halves
    return range(h * n, (h + 1) * n)


def _sd(e):
    return (e.nodes[0], e.nodes[2])


def find_internal(flat: Flat, spec) -> dict:
    """{'DYN': net, 'FOOT': net} (or DYN0/DYN1, FOOT0/FOOT1) found by topology: a dynamic node is the
    drain of a CLK-gated PMOS from VDD, a foot the drain of a CLK-gated NMOS to VSS; half h is the one
    leg h * N/halves's A device (dynamic node) and B device (foot) touch."""
    pre, foot = set(), set()
    for e in flat.mos():
        if e.nodes[1] != "CLK":
            continue
        a, b = _sd(e)
        if e.kind == "pmos" and "VDD" in (a, b) and a != b:
            pre.add(b if a == "VDD" else a)
        if e.kind == "nmos" and "VSS" in (a, b) and a != b:
            foot.add(b if a == "VSS" else a)
    out = {}
    for h, (dn, fn) in enumerate(zip(dyn_names(spec), foot_names(spec))):
        i = half_legs(spec, h)[0]
        da = [n for e in flat.mos() if e.kind == "nmos" and e.nodes[1] == f"A{i}" for n in _sd(e) if n in pre]
        fb = [n for e in flat.mos() if e.kind == "nmos" and e.nodes[1] == f"B{i}" for n in _sd(e) if n in foot]
        if len(set(da)) != 1 or len(set(fb)) != 1:
            raise BenchError(f"cannot find {dn}/{fn} by topology (leg {i}: precharge drains {sorted(set(da))}, "
                             f"footer drains {sorted(set(fb))})")
        out[dn], out[fn] = da[0], fb[0]
    if len(set(out.values())) != len(out):
        raise BenchError(f"internal nets found twice: {out}")
    return out


def rename_nets(text: str, top: str, mapping: dict) -> str:
    """The netlist with nets of subckt `top` renamed ({old (any case): new}); other subckts untouched.
    Works on logical lines (continuations joined, comments dropped)."""
    up = {k.upper(): v for k, v in mapping.items()}
    out, inside = [], False
    for ln in logical_lines(text):
        t = ln.split()
        k = t[0].lower()
        if k == ".subckt":
            inside = t[1].upper() == top.upper()
        elif k == ".ends":
            inside = False
        elif inside:
            ln = " ".join([t[0]] + [up.get(x.upper(), x) if "=" not in x else x for x in t[1:]])
        out.append(ln)
    return "\n".join(out) + "\n"


@dataclass
class Dut:
    """The column netlist a bench simulates: text (with the internal nets named), what it is, its flat
    form, the dynamic nodes and feet, and notes (renamed nets, a device size that is not the spec's)."""
    text: str
    what: str
    kind: str
    flat: Flat
    dyn: tuple
    foot: tuple
    notes: list = field(default_factory=list)


def prepare(spec, text: str, what: str = "given", kind: str = "given") -> Dut:
    """Check the pins, name the internal nets (labels, else topology) and compare the clock devices
    with the spec."""
    flat = flatten(text, spec.name)
    pins = NL.column_pins(spec)
    if flat.ports != [p.upper() for p in pins]:
        raise BenchError(f"{what}: pins {flat.ports} differ from {pins}")
    names = dyn_names(spec) + foot_names(spec)
    notes = []
    found = find_internal(flat, spec)
    if all(n in flat.nets for n in names):
        bad = [n for n in names if found[n] != n]
        if bad:
            raise BenchError(f"{what}: label {bad[0]} is not on the net the topology gives ({found[bad[0]]})")
    else:
        clash = [n for n in names if n in flat.nets and found[n] != n]
        if clash:
            raise BenchError(f"{what}: net {clash[0]} exists but is not the {clash[0]} of the topology")
        ren = {old: new for new, old in found.items() if old != new}
        deep = [old for old in ren if "." in old]
        if deep:
            raise BenchError(f"{what}: internal net {deep[0]} lies inside an instance of the column's subckt and "
                             f"has no label: name it {'/'.join(names)} in the netlist")
        text = rename_nets(text, spec.name, ren)
        flat = flatten(text, spec.name)
        notes.append("internal nets found by topology and renamed: "
                     + ", ".join(f"{old} -> {new}" for old, new in sorted(ren.items(), key=lambda x: x[1])))
    # the clock devices against the spec (a stale extraction shows here)
    wn = sum(width_um(e) for e in flat.mos() if e.kind == "nmos" and e.nodes[1] == "CLK" and "VSS" in _sd(e))
    wp = sum(width_um(e) for e in flat.mos() if e.kind == "pmos" and e.nodes[1] == "CLK" and "VDD" in _sd(e))
    for dev, got in (("foot", wn), ("pre", wp)):
        want = spec.halves * spec.dev(dev).w
        if abs(got - want) > 1e-3:
            notes.append(f"the netlist's {dev} devices total {got:.3g} um, the spec's {want:.3g} um "
                         "(an extraction of another layout?)")
    return Dut(text, what, kind, flat, dyn_names(spec), foot_names(spec), notes)


# ------------------------------------------------------------------------------- the schematic

def schematic_text(spec) -> tuple[str, str]:
    """(ngspice text, what) of the column composed from the slice CDLs by drokeep.netlist."""
    return NL.spice_from_cdl(NL.column_cdl(spec)), "schematic (cdl/*.cdl composed by drokeep.netlist)"


def build_root() -> Path:
    env = os.environ.get("DROKEEP_BUILD")
    return Path(env) if env else ROOT / "build"


def netlist_path(spec, kind: str) -> Path:
    if kind == "magic":
        return build_root() / "pex" / f"{spec.name}.spice"
    if kind == "kpex":
        return build_root() / "pex" / f"{spec.name}_kpex.spice"
    raise ValueError(kind)


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return Path(p).name


def dut(spec, kind: str = "magic") -> Dut:
    """The column netlist of one kind, prepared for the benches."""
    if kind == "schematic":
        text, what = schematic_text(spec)
    elif kind in ("magic", "kpex"):
        p = netlist_path(spec, kind)
        if not p.exists():
            raise FileNotFoundError(f"no {kind} netlist {_rel(p)} (run the pex step first, or use --netlist schematic)")
        text, what = p.read_text(), f"{'Magic' if kind == 'magic' else 'klayout-pex 2.5D'} ({_rel(p)})"
    else:
        raise ValueError(f"unknown netlist kind {kind!r} (known: {', '.join(NETLISTS)})")
    return prepare(spec, text, what, kind)


# ------------------------------------------------------------------------------- legs

def legs_measured(spec) -> tuple[list, str]:
    """(legs, rule): every leg up to ALL_LEGS_UP_TO legs; else per half the leg farthest from its
    footer and head, one in the middle, and the nearest (template v2 stacks a half's legs below
    (half 0) or above (half 1) its footer and head, legs numbered bottom to top)."""
    if spec.legs <= ALL_LEGS_UP_TO:
        return list(range(spec.legs)), "every leg"
    out = []
    for h in range(spec.halves):
        r = list(half_legs(spec, h))
        # half 0 (or a single half) lies below its footer: its first leg is the farthest
        far, near = (r[0], r[-1]) if h == 0 else (r[-1], r[0])
        mid = r[len(r) // 2] if h == 0 else r[len(r) // 2 - 1]
        out += [far, mid, near]
    legs = sorted(set(out))
    return legs, ("per half: the leg farthest from the footer and head, one in the middle, the nearest: "
                  + ", ".join(str(i) for i in legs))


def worst(per_leg: dict) -> tuple[int, float]:
    """(leg, value) of the largest value; the lowest leg number on a tie."""
    leg = max(sorted(per_leg), key=lambda i: per_leg[i])
    return leg, per_leg[leg]


# ------------------------------------------------------------------------------- decks

def _dut_file(text: str) -> str:
    return "\n".join(ln for ln in text.splitlines() if ln.strip().lower() != ".end") + "\n"


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def _edges(edges, vdd, init=0.0, ramp=RAMP_NS) -> str:
    """PWL of a logic signal: edges [(t50 ns, 0/1)], linear ramps of `ramp` ns."""
    pts, lvl = [(0.0, init * vdd)], init
    for t50, val in edges:
        pts.append((t50 - ramp / 2, lvl * vdd))
        pts.append((t50 + ramp / 2, val * vdd))
        lvl = val
    return _pwl(pts)


def _inst(spec, name, inputs: dict, out="OUT", vdd="VDD", clk="CLK") -> str:
    nets = [clk] + [inputs.get(p, "0") for p in NL.column_pins(spec)[1:-3]] + [out, vdd, "VSS"]
    return f"{name} {' '.join(nets)} {spec.name}"


def _v(node: str, inst="XDUT") -> str:
    return f"v({inst}.{node})"


def clk_to_out_deck(spec, corner: str, d: Dut, leg: int) -> SP.Deck:
    """One leg's clk-to-out, from the worst history: a first cycle with every input high and CLK low
    throughout (from the DC state: FOOT and every leg's inner node charged through the legs), then every
    input but the leg's falls in the middle of the second cycle's precharge and CLK rises."""
    vdd = S.CORNERS[corner][1]
    T_ = PERIOD_NS
    L = [f"* clk-to-out of {spec.name} leg {leg} at {corner}: a precharge-only cycle with every input high, "
         f"then the leg alone ({d.what})",
         ".include dut.spice",
         f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0",
         f"VCLK CLK 0 {_edges([(T_ + T_ / 2, 1), (2 * T_, 0)], vdd)}",
         f"VON ON 0 {vdd:g}",
         f"VOFF OFF 0 {_edges([(T_ + T_ / 4, 0)], vdd, init=1)}"]
    ins = {p: ("ON" if p in (f"A{leg}", f"B{leg}") else "OFF")
           for p in NL.column_pins(spec) if p[0] in "AB"}
    L.append(_inst(spec, "XDUT", ins))
    L.append(f"COUT OUT 0 {LOAD_PF * 1e3:g}f")
    L.append(f".tran {STEP_NS}n {2 * T_ + 0.2:.6g}n 0 {STEP_NS}n")
    L.append(f".meas tran d{leg} trig v(CLK) val={vdd / 2:g} rise=1 targ v(OUT) val={vdd / 2:g} rise=1")
    names = [f"d{leg}"]
    for j, dn in enumerate(d.dyn):
        L.append(f".meas tran p{leg}_{j} find {_v(dn)} at={T_ + T_ / 2 - RAMP_NS / 2:.6g}n")
        names.append(f"p{leg}_{j}")
    return SP.Deck(f"clk_to_out_{corner}_leg{leg}", corner, "\n".join(L) + "\n", tuple(names),
                   {"dut.spice": _dut_file(d.text)})


def precharge_deck(spec, d: Dut, corner: str = "slow") -> SP.Deck:
    vdd = S.CORNERS[corner][1]
    T_ = PERIOD_NS
    L = [f"* precharge of {spec.name} at {corner}: every leg on from the start, one evaluate, then CLK low "
         f"({d.what})",
         ".include dut.spice",
         f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0", f"VON ON 0 {vdd:g}",
         f"VCLK CLK 0 {_edges([(T_ / 2, 1), (T_, 0)], vdd)}",
         _inst(spec, "XDUT", {p: "ON" for p in NL.column_pins(spec)[1:-3]}),
         f"COUT OUT 0 {LOAD_PF * 1e3:g}f",
         f".tran {STEP_NS}n {T_ + 4:.6g}n 0 {STEP_NS}n"]
    names = []
    for j, dn in enumerate(d.dyn):
        L.append(f".meas tran pre{j} trig v(CLK) val={vdd / 2:g} td={T_ - RAMP_NS:.6g}n fall=1 "
                 f"targ {_v(dn)} val={0.9 * vdd:g} td={T_ - RAMP_NS:.6g}n rise=1")
        L.append(f".meas tran low{j} min {_v(dn)} from={T_ / 2:g}n to={T_ - RAMP_NS:.6g}n")
        names += [f"pre{j}", f"low{j}"]
    return SP.Deck(f"precharge_{corner}", corner, "\n".join(L) + "\n", tuple(names),
                   {"dut.spice": _dut_file(d.text)})


def gate_devices(d: Dut) -> list[str]:
    """The devices whose gate is a dynamic node, as top-level lines on nets prefixed g_ (VDD, VSS kept)."""
    dyn = set(d.dyn)
    out = []
    for e in d.flat.mos():
        if e.nodes[1] not in dyn:
            continue

        def n(x):
            return x if x in ("VDD", "VSS") else "g_" + re.sub(r"[^\w]", "_", x)
        nm = "XG_" + re.sub(r"[^\w]", "_", e.name)
        out.append(f"{nm} {' '.join(n(x) for x in e.nodes)} {e.model} {' '.join(e.params)}")
    if not out:
        raise BenchError(f"{d.what}: no device has its gate on {'/'.join(d.dyn)}")
    return out


def _cap_windows(j: int):
    s = j * CAP_SLOT_NS
    a, b = s + 0.5, s + 2.5
    return a, b


def cap_deck(spec, d: Dut, corner: str = "typ") -> SP.Deck:
    vdd = S.CORNERS[corner][1]
    tau, dv = CAP_TAU_NS, CAP_DV
    L = [f"* DYN capacitance of {spec.name} at {corner}: evaluate, every leg off, each dynamic node forced "
         f"and stepped down {dv * 1e3:g} mV in {tau:g} ns and in {2 * tau:g} ns ({d.what})",
         ".include dut.spice",
         f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0", f"VCLK CLK 0 {vdd:g}",
         _inst(spec, "XDUT", {}),
         f"COUT OUT 0 {LOAD_PF * 1e3:g}f",
         "* the output stage's input devices alone, on their own copy of OUT",
         *gate_devices(d),
         f"CGOUT g_OUT 0 {LOAD_PF * 1e3:g}f"]
    names = []
    for j, dn in enumerate(d.dyn):
        a, b = _cap_windows(j)
        pts = [(0, vdd), (a, vdd), (a + tau, vdd - dv), (a + 1, vdd - dv), (a + 1 + tau, vdd),
               (b, vdd), (b + 2 * tau, vdd - dv), (b + 1, vdd - dv), (b + 1 + 2 * tau, vdd)]
        L.append(f"VP{j} XDUT.{dn} 0 {_pwl(pts)}")
        L.append(f"VG{j} g_{dn} 0 {_pwl(pts)}")
        for src, tag in ((f"VP{j}", "t"), (f"VG{j}", "g")):
            ea, eb = a + tau + CAP_TAIL_NS, b + 2 * tau + CAP_TAIL_NS
            L.append(f".meas tran qa{tag}{j} integ i({src}) from={a:.6g}n to={ea:.6g}n")
            L.append(f".meas tran qb{tag}{j} integ i({src}) from={b:.6g}n to={eb:.6g}n")
            L.append(f".meas tran ia{tag}{j} find i({src}) at={ea:.6g}n")
            names += [f"qa{tag}{j}", f"qb{tag}{j}", f"ia{tag}{j}"]
    t_end = len(d.dyn) * CAP_SLOT_NS
    L.append(f".tran {STEP_NS}n {t_end:.6g}n 0 {STEP_NS}n")
    return SP.Deck(f"dyn_cap_{corner}", corner, "\n".join(L) + "\n", tuple(names),
                   {"dut.spice": _dut_file(d.text)})


def cap_from(m: dict, tag: str, j: int) -> float:
    """C (F) from the two steps: C dV = 2 Q(tau) - Q(2 tau) - tail * I_dc."""
    q = 2 * m[f"qa{tag}{j}"] - m[f"qb{tag}{j}"] - CAP_TAIL_NS * 1e-9 * m[f"ia{tag}{j}"]
    return q / CAP_DV


def energy_window() -> tuple[float, float]:
    """(start, end) ns of the measured cycle: the third, from 0.25 ns before its CLK fall."""
    a = 3 * PERIOD_NS - 0.25
    return a, a + PERIOD_NS


def energy_deck(spec, d: Dut, leg=None, corner: str = "typ") -> SP.Deck:
    """Energy per cycle: leg `leg` alone on all along (OUT switches every cycle), or with leg None every
    leg off (clock only); the column on its own VDD and CLK sources."""
    vdd = S.CORNERS[corner][1]
    T_ = PERIOD_NS
    clk = []
    for k in range(ENERGY_CYCLES):
        clk += [(k * T_ + T_ / 2, 1), ((k + 1) * T_, 0)]
    a, b = energy_window()
    r50 = 3 * T_ + T_ / 2                     # the measured cycle's CLK rise
    on = {} if leg is None else {f"A{leg}": "ON", f"B{leg}": "ON"}
    what = "every leg off (clock only)" if leg is None else f"leg {leg} on all along (OUT switches every cycle)"
    L = [f"* energy per cycle of {spec.name} at {corner}: {what}, on its own VDD and CLK sources ({d.what})",
         ".include dut.spice",
         f"VVDD1 VDD1 0 {vdd:g}", "VVSS VSS 0 0", f"VON ON 0 {vdd:g}",
         f"VCLK1 CLK1 0 {_edges(clk, vdd)}",
         _inst(spec, "XDUT", on, out="OUT1", vdd="VDD1", clk="CLK1"),
         f"COUT1 OUT1 0 {LOAD_PF * 1e3:g}f",
         f".tran {STEP_NS}n {b + 0.05:.6g}n 0 {STEP_NS}n",
         f".meas tran q integ i(VVDD1) from={a:.6g}n to={b:.6g}n",
         # the charge the CLK source delivers on the measured rise (what a CLK driver draws from VDD)
         f".meas tran qclk integ i(VCLK1) from={r50 - 0.25:.6g}n to={r50 + 0.5:.6g}n",
         f".meas tran outpk max v(OUT1) from={a:.6g}n to={b:.6g}n",
         f".meas tran outlo min v(OUT1) from={a:.6g}n to={b:.6g}n"]
    tag = "clock" if leg is None else f"leg{leg}"
    return SP.Deck(f"energy_{corner}_{tag}", corner, "\n".join(L) + "\n", ("q", "qclk", "outpk", "outlo"),
                   {"dut.spice": _dut_file(d.text)})


# ------------------------------------------------------------------------------- wiring, area

def wiring(flat: Flat, node: str) -> dict:
    """The C elements at `node` (F): ground, inputs (A*/B*), neighbours {net: C}; total."""
    g = i = 0.0
    nb = {}
    for e in flat.caps():
        if node not in e.nodes:
            continue
        other = e.nodes[1] if e.nodes[0] == node else e.nodes[0]
        if other == node:
            continue
        if other in GROUND:
            g += e.value
        elif _INPUT.match(other):
            i += e.value
        else:
            nb[other] = nb.get(other, 0.0) + e.value
    return {"ground": g, "inputs": i, "neighbours": dict(sorted(nb.items())), "total": g + i + sum(nb.values())}


def gds_area(gds: Path, cell: str):
    """(width, height) um of `cell`'s prBoundary (189/4) in a GDS, or None when it has none."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    c = next((c for c in lib.cells if c.name == cell), None)
    if c is None:
        return None
    boxes = [p.bounding_box() for p in c.polygons if (p.layer, p.datatype) == (189, 4)]
    if not boxes:
        return None
    (x0, y0) = (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes))
    (x1, y1) = (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))
    return round(x1 - x0, 6), round(y1 - y0, 6)


def template_area(spec) -> float:
    return T.column_area(spec.legs, spec.halves)


def area(spec, gds=None) -> dict:
    gds = Path(gds) if gds else build_root() / "gds" / f"{spec.name}.gds"
    tpl = template_area(spec)
    if gds.exists():
        wh = gds_area(gds, spec.name)
        if wh:
            a = round(wh[0] * wh[1], 6)
            note = "" if abs(a - tpl) < 0.01 else f"; the template gives {tpl:.1f} um2 (a GDS of another layout?)"
            return {"area_um2": a, "source": f"prBoundary of {_rel(gds)}, {wh[0]:g} x {wh[1]:g} um{note}"}
    return {"area_um2": tpl, "source": f"template: {T.WIDTH:g} um x {T.rows_of(spec.legs, spec.halves)} rows "
                                      f"x {T.ROW_H:g} um"}


# ------------------------------------------------------------------------------- figures

def figures(spec, netlist_text, what: str = "given", kind: str = "given", run_root=None, jobs: int = 2,
            gds=None) -> dict:
    """Every figure of one column measured on one netlist (its text); see the module's docstring."""
    d = netlist_text if isinstance(netlist_text, Dut) else prepare(spec, netlist_text, what, kind)
    run_root = Path(run_root) if run_root else build_root() / "bench" / f"{spec.name}_{d.kind}"
    legs, rule = legs_measured(spec)
    c2o_decks = [clk_to_out_deck(spec, c, d, leg) for c in ("typ", "slow") for leg in legs]
    e_decks = [energy_deck(spec, d, None)] + [energy_deck(spec, d, leg) for leg in legs]
    decks = [precharge_deck(spec, d), cap_deck(spec, d)] + e_decks + c2o_decks
    c2o = {}
    res = SP.run_many(decks, run_root, jobs)
    notes = list(d.notes)
    per = {}
    for dk, m in zip(c2o_decks, res[2 + len(e_decks):]):
        per.setdefault(dk.corner, {}).update(m)
    e_res = res[2:2 + len(e_decks)]
    res = [per["typ"], per["slow"]] + res[:2]
    for corner, m in zip(("typ", "slow"), res[:2]):
        vdd = S.CORNERS[corner][1]
        low = min(m[f"p{leg}_{j}"] for leg in legs for j in range(len(d.dyn)))
        if low < PRE_OK * vdd:
            notes.append(f"at {corner} a dynamic node stood at {low:.3f} V ({low / vdd:.1%} VDD) before a measured "
                         f"evaluate edge: its precharge is not complete in {PERIOD_NS / 2:g} ns, so the clk-to-out "
                         "figure is from a partly precharged node")
        c2o[corner] = {leg: m[f"d{leg}"] * 1e12 for leg in legs}
    f = {"column": spec.name, "legs": spec.legs, "halves": spec.halves, "netlist": d.what,
         "netlist_kind": d.kind, "notes": notes, "legs_measured": legs, "legs_rule": rule}
    for corner in ("typ", "slow"):
        leg, v = worst(c2o[corner])
        f[f"clk_to_out_{corner}_ps"] = v
        f[f"clk_to_out_{corner}_leg"] = leg
        f[f"clk_to_out_{corner}_per_leg"] = c2o[corner]
    m = res[2]
    vdd = S.CORNERS["slow"][1]
    pre = {}
    for j, dn in enumerate(d.dyn):
        if m[f"low{j}"] > 0.1 * vdd:
            raise BenchError(f"precharge bench: {dn} did not discharge in the evaluate ({m[f'low{j}']:.3f} V)")
        pre[dn] = m[f"pre{j}"] * 1e12
    f["precharge_slow_per_node"] = pre
    f["precharge_slow_node"], f["precharge_slow_ps"] = max(pre.items(), key=lambda x: (x[1], x[0]))
    m = res[3]
    cap = {}
    for j, dn in enumerate(d.dyn):
        w = wiring(d.flat, dn)
        tot, gate = cap_from(m, "t", j) * 1e15, cap_from(m, "g", j) * 1e15
        dev = tot - w["total"] * 1e15
        cap[dn] = {"total_ff": tot, "wiring_ff": w["total"] * 1e15, "ground_ff": w["ground"] * 1e15,
                   "inputs_ff": w["inputs"] * 1e15,
                   "neighbours_ff": sum(w["neighbours"].values()) * 1e15,
                   "neighbours": {k: v * 1e15 for k, v in w["neighbours"].items()},
                   "device_ff": dev, "gate_ff": gate, "junction_ff": dev - gate}
    f["dyn_cap_typ"] = cap
    vdd = S.CORNERS["typ"][1]
    ck = e_res[0]
    if ck["outpk"] > 0.1 * vdd:
        raise BenchError(f"energy bench: OUT rose to {ck['outpk']:.3f} V with every leg off (clock only)")
    sw = {}
    for leg, m in zip(legs, e_res[1:]):
        if m["outpk"] < 0.9 * vdd or m["outlo"] > 0.1 * vdd:
            raise BenchError(f"energy bench: OUT did not switch as meant (leg {leg}: {m['outlo']:.3f}.."
                             f"{m['outpk']:.3f} V)")
        sw[leg] = m
    # the switching cycle of the worst leg: the most energy per cycle, VDD and CLK driver together
    per_leg = {leg: -(m["q"] + m["qclk"]) * vdd * 1e15 for leg, m in sw.items()}
    leg, _ = worst(per_leg)
    f["energy_switch_typ_leg"] = leg
    f["energy_switch_typ_per_leg"] = per_leg
    f["energy_switch_typ_fj"] = -sw[leg]["q"] * vdd * 1e15
    f["energy_clock_typ_fj"] = -ck["q"] * vdd * 1e15
    f["energy_clk_input_switch_typ_fj"] = -sw[leg]["qclk"] * vdd * 1e15
    f["energy_clk_input_typ_fj"] = -ck["qclk"] * vdd * 1e15
    a = area(spec, gds)
    f["area_um2"], f["area_source"] = a["area_um2"], a["source"]
    return f


# ------------------------------------------------------------------------------- judgement, table

PRECISION = {"clk_to_out_typ_ps": 1, "clk_to_out_slow_ps": 1, "precharge_slow_ps": 1, "area_um2": 1}


def judge(measured: float, target, digits: int = 1) -> str:
    """'met' when the measured figure (rounded as printed) is at or under the target, 'not met' over it,
    '-' without a target."""
    if target is None:
        return "-"
    return "met" if round(measured, digits) <= target + 1e-9 else "not met"


def _anonymous(net: str) -> bool:
    """An extractor's or a subcircuit's own net (a_218_228#, XCORE.$15, XPD0.NL0), not a labelled one."""
    return bool(re.search(r"[#$.]", net))


def _f1(x: float) -> str:
    """One decimal, never '-0.0'."""
    t = f"{x:.1f}"
    return "0.0" if t == "-0.0" else t


def _leg(i: int) -> str:
    return f"A{i}/B{i}"


def rows(spec, f: dict) -> list[tuple[str, str, str, str]]:
    """(figure, measured, target, verdict) of the table."""
    tg = spec.targets
    out = []

    def add(name, key, text, unit):
        t = tg.get(key)
        out.append((name, text, f"{t:g} {unit}" if t is not None else "-", judge(f[key], t, PRECISION[key])))
    for c, cond in (("typ", "typ"), ("slow", "slow")):
        key = f"clk_to_out_{c}_ps"
        add(f"clk-to-out {cond} (worst leg)", key, f"{f[key]:.1f} ps (leg {f[f'clk_to_out_{c}_leg']}, "
            f"{_leg(f[f'clk_to_out_{c}_leg'])})", "ps")
    node = f["precharge_slow_node"]
    add("precharge slow (CLK fall to DYN 90 %)", "precharge_slow_ps",
        f"{f['precharge_slow_ps']:.1f} ps" + (f" ({node}, the later)" if len(f["precharge_slow_per_node"]) > 1 else ""),
        "ps")
    add("area", "area_um2", f"{f['area_um2']:.1f} um2", "um2")
    for dn, c in f["dyn_cap_typ"].items():
        named = {k: v for k, v in c["neighbours"].items() if not _anonymous(k)}
        anon = {k: v for k, v in c["neighbours"].items() if _anonymous(k)}
        nb = ", ".join(f"{k} {v:.2f}" for k, v in sorted(named.items(), key=lambda x: (-x[1], x[0])) if v >= 0.005)
        if anon:
            nb += (", " if nb else "") + f"{len(anon)} unnamed internal nets {sum(anon.values()):.2f}"
        out.append((f"{dn} capacitance typ", f"{c['total_ff']:.2f} fF", "-", "-"))
        out.append((f"  {dn} wiring (netlist C elements)",
                    f"{c['wiring_ff']:.2f} fF: ground {c['ground_ff']:.2f}, inputs A/B {c['inputs_ff']:.2f}, "
                    f"neighbours {c['neighbours_ff']:.2f}" + (f" ({nb})" if nb else ""), "-", "-"))
        out.append((f"  {dn} devices (total - wiring)", f"{c['device_ff']:.2f} fF: output-stage gates "
                    f"{c['gate_ff']:.2f}, junctions and drain overlaps {c['junction_ff']:.2f}", "-", "-"))
    sw, ck = f["energy_switch_typ_fj"], f["energy_clk_input_switch_typ_fj"]
    leg = f["energy_switch_typ_leg"]
    out.append(("energy per cycle typ, worst leg switching", f"{_f1(sw + ck)} fJ (leg {leg}, {_leg(leg)}): VDD "
                f"{_f1(sw)}, CLK driver {_f1(ck)}", "-", "-"))
    sw, ck = f["energy_clock_typ_fj"], f["energy_clk_input_typ_fj"]
    out.append(("energy per cycle typ, clock only", f"{_f1(sw + ck)} fJ: VDD {_f1(sw)}, CLK driver {_f1(ck)}",
                "-", "-"))
    return out


def table(spec, f: dict) -> str:
    L = ["| figure | measured | target | verdict |", "|---|---|---|---|"]
    L += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in rows(spec, f)]
    return "\n".join(L) + "\n"


def section(spec, f: dict) -> str:
    """One column's part of doc/performance.md (deterministic: no dates, no machine paths)."""
    nodes = "one dynamic node" if spec.halves == 1 else f"{spec.halves} dynamic nodes of {spec.legs // spec.halves} legs"
    per = lambda c: ", ".join(f"{i}: {v:.1f}" for i, v in sorted(f[f"clk_to_out_{c}_per_leg"].items()))  # noqa
    L = [f"## {spec.name}: {spec.legs} legs, {nodes}", "",
         f"Spec `specs/{Path(spec.source).name}`; netlist: {f['netlist']}; area: {f['area_source']}.", ""]
    for n in f["notes"]:
        L += [f"Note: {n}.", ""]
    L += [table(spec, f).rstrip("\n"), "",
          f"Legs measured: {f['legs_rule']}. clk-to-out per leg, ps: typ {per('typ')}; slow {per('slow')}.",
          "Energy per cycle typ per leg switching (VDD and CLK driver), fJ: "
          + ", ".join(f"{i}: {v:.1f}" for i, v in sorted(f["energy_switch_typ_per_leg"].items())) + "."]
    if len(f["precharge_slow_per_node"]) > 1:
        L.append("Precharge per dynamic node, ps: " + ", ".join(f"{k} {v:.1f}" for k, v in f["precharge_slow_per_node"].items()) + ".")
    L.append("")
    return "\n".join(L)


SPINE = """## spine (before template v2)

Measured earlier on the old 4-leg column `dk_col4_conv` (old template, Magic-extracted, same bench),
and the figures given then (not re-run here) for the old template tiled to 32 legs and for the yardstick: the same function
as `assign OUT = |(A & B);` synthesized and routed from sg13g2_stdcell.

| column | clk-to-out typ | clk-to-out slow | area | DYN wiring | energy per switching cycle typ |
|---|---|---|---|---|---|
| old template, 4 legs (measured) | 220.7 ps | 348.5 ps (rise) | 152.4 um2 | 4.8 fF | 44.6 fJ |
| old template tiled to 32 legs (given, not re-run) | 644 ps | 1058 ps | 762 um2 | - | - |
| yardstick, 4 legs (sg13g2_stdcell, the issue's run) | 208 ps | 317 ps | 33 um2 | - | - |
| yardstick, 32 legs (sg13g2_stdcell, the issue's run) | 499 ps | 780 ps | 232 um2 | - | - |

The yardstick measured here, under the same conditions (`python -m drokeep.flow.yardstick`), is in
`doc/yardstick.md`: its worst input-to-OUT delays are the slower of its rise and fall there.

The old column's energy is the datasheet's: the Liberty's internal energy of the two edges, which leaves
out the 8 fF load's C VDD^2 (11.5 fJ).  The bench above counts VDD x the charge from VDD over a whole
cycle, load included; on the old column's Magic netlist it gave 54.1 fJ (and clk-to-out 220.9 / 348.7 ps,
DYN wiring 4.82 fF).
"""

HEAD = """# Performance of the domino read columns (template v2)

Generated by `python -m drokeep.char.bench` (make bench); do not edit.  Each column's section is rewritten
when that column is benched; the others stay.  Targets are the spec's `targets:`; a figure is met at or
under its target (as printed).

Conditions: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; CLK 80 ps 20-80 % (linear ramp), 8 fF
on OUT, 2 ns cycles (the vector bench's).
- clk-to-out: one leg on (A_i = B_i = 1 set in the middle of the precharge before, every other input 0),
  CLK 50 % rise to OUT 50 % rise; the cycle before had every input high and CLK low throughout (FOOT and
  every leg's inner node charged: the worst history); the worst of the legs measured.
- precharge: every leg on through the evaluate before and the precharge, CLK 50 % fall to DYN 90 % VDD
  rise; with two dynamic nodes, the later.
- DYN capacitance: CLK high, every leg off, the node forced from VDD 50 mV down in 0.2 ns and in 0.4 ns;
  C dV = 2 Q(0.2 ns) - Q(0.4 ns) (the keeper's DC charge doubles, the capacitive charge does not).
  Wiring: the netlist's own C elements at the node (ground, A/B input crossings, neighbours by net);
  devices: total - wiring; output-stage gates: the same measurement on the devices whose gate is the node
  alone; junctions and drain overlaps: devices - gates.
- energy: VDD x the charge from VDD over one whole cycle in the periodic state, one leg on all along (OUT
  up and back, 8 fF included; the worst of the legs measured, VDD and CLK driver together) and every
  leg off (clock only); input drivers not counted.  CLK driver: VDD x the charge the CLK source delivers
  on its rise (a CLK driver's draw).
- area: the column's prBoundary in build/gds when present, else the template's width x rows x 3.78 um.
"""

_SEC = re.compile(r"^<!-- column (\S+) -->\n(.*?)^<!-- end \1 -->\n", re.S | re.M)


def _natural(name: str):
    return [int(x) if x.isdigit() else x for x in re.split(r"(\d+)", name)]


def render(sections: dict) -> str:
    """The document from {column: section text}, columns in natural order, then the spine section."""
    parts = [HEAD]
    for name in sorted(sections, key=_natural):
        parts.append(f"<!-- column {name} -->\n{sections[name].rstrip()}\n<!-- end {name} -->\n")
    parts.append(SPINE)
    return "\n".join(parts)


def read_sections(text: str) -> dict:
    return {m.group(1): m.group(2) for m in _SEC.finditer(text)}


def write_doc(new_sections: dict, dest=None) -> tuple[Path, bool]:
    """Merge the columns' sections into doc/performance.md (kept: the other columns'); written only on
    change.  (path, written)."""
    dest = Path(dest) if dest else DOC
    old = read_sections(dest.read_text()) if dest.exists() else {}
    old.update(new_sections)
    return dest, F.write_if_changed(dest, render(old))


# ------------------------------------------------------------------------------- command line

def main(argv=None):
    import argparse
    import time
    ap = argparse.ArgumentParser(description="performance bench of columns against their targets")
    ap.add_argument("--spec", action="append", help="column spec (repeatable; default specs/col4_conv.yaml)")
    ap.add_argument("--netlist", choices=NETLISTS, default="magic")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    ap.add_argument("--out", help="build root (default $DROKEEP_BUILD or build/)")
    ap.add_argument("--doc", help=f"document to write (default {_rel(DOC)})")
    ap.add_argument("--no-doc", action="store_true", help="print only")
    a = ap.parse_args(argv)
    if a.out:
        os.environ["DROKEEP_BUILD"] = str(Path(a.out).resolve())
    if a.jobs < 1:
        ap.error("--jobs must be at least 1")

    def body():
        specs = [S.load(p) for p in (a.spec or [str(S.DEFAULT)])]
        kit.root()
        secs = {}
        for spec in specs:
            t0 = time.monotonic()
            d = dut(spec, a.netlist)
            f = figures(spec, d, jobs=a.jobs)
            print(f"{spec.name}: {spec.legs} legs, halves {spec.halves}; netlist: {d.what} "
                  f"({time.monotonic() - t0:.1f} s)")
            for n in f["notes"]:
                print(f"  note: {n}")
            w = [max(len(r[k]) for r in rows(spec, f)) for k in range(4)]
            for r in [("figure", "measured", "target", "verdict")] + rows(spec, f):
                print("  " + "  ".join(x.ljust(w[k]) for k, x in enumerate(r)).rstrip())
            secs[spec.name] = section(spec, f)
        if not a.no_doc:
            p, wrote = write_doc(secs, a.doc)
            print(f"{_rel(p)}: {'written' if wrote else 'unchanged'}")
        return 0
    return entry.run(body, (FileNotFoundError, BenchError, SP.SpiceError))


if __name__ == "__main__":
    sys.exit(main())
