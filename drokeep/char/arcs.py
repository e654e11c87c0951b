"""The column's Liberty figures, measured with ngspice at one corner.

Netlist: the extracted column build/pex/<cell>.spice when it exists (same subckt name and pin order as the
schematic), else the schematic composed from the hand CDLs (netlist.spice_from_cdl(column_cdl)).

Conventions are the kit's Liberty (sg13g2_stdcell_typ_1p20V_25C.lib): ns, pF, V, pJ (V * pF) for internal
energy, pW for leakage; delays 50 % in to 50 % out; transitions 20-80 % with slew_derate_from_library 1,
so an index slew s is a linear ramp whose 20-80 % time is s (0-100 % in s / 0.6).
Internal energy of an edge = VDD * (Q_VDD + Q_VSS) / 2 - C_load * VDD^2 / 2 (charge from VDD and into VSS
over EDGE_WINDOW = 2.5 ns from 20 ps before the edge's ramp, the DC leakage current of the state after
the edge removed, the load tied to ground).  The window is part of the definition: after a precharge
with a leg on, FOOT keeps charging through the leg in subthreshold for tens of ns (+3 % in 35 ns).
tests/benches/kit_inv1.sp checks this on the kit's own sg13g2_inv_1: it lands within 6 % of the kit's
rise_power/fall_power, where VDD-only charge misses by a factor of 2 or more.  Pin capacitance = charge
the pin's source delivers over its own 0-100 % ramp / VDD (sg13g2_inv_1: 3.0 fF against the kit's 2.9 fF).

Entries:
- CLK->OUT, positive_unate, combinational, tables slews x loads.  Rise = evaluate: CLK rises with one leg
  on (A0 = B0 = 1 held since the start, all other inputs 0).  Fall = precharge: CLK falls after that
  evaluation.
- setup_rising of each A_i, B_i to CLK, a 1 x len(slews) table: one data slew (the spec's middle slew) by
  every CLK slew; the output carries the spec's middle load.
  rise_constraint: a rising datum (partner input 1) that arrives `setup` before CLK's 50 % point makes the
  CLK->OUT delay at most 10 % longer than a datum that arrived RANGE[1] (0.8 ns) before CLK.
  fall_constraint: a falling datum (its leg on during precharge, partner 1) that leaves `setup` before
  CLK rises keeps OUT under 10 % of VDD through the evaluation (no false evaluate).
- hold_falling of each A_i, B_i to CLK, rise_constraint only: a datum (partner 1, its leg off through the
  evaluation) that rises `hold` after CLK's falling 50 % point keeps OUT under 10 % of VDD.  A datum
  that falls after CLK falls cannot make OUT wrong (OUT is precharged low either way): no fall_constraint.
  Each constraint is a bisection of RANGE for ROUNDS rounds (a count, never a time); resolution
  (hi - lo) / 2^ROUNDS = 0.78 ps.  The figure is the passing end of the last bracket, so it is pessimistic
  by less than one resolution step; a search that never saw both a pass and a fail is an error.
- Pin capacitance: CLK with every leg off (its edges do not switch OUT); each A/B with CLK low
  (precharge, when inputs change in use) and its partner input high; middle slew; rise and fall edge.
- Leakage = VDD * I(VDD) at the DC operating point in three states: precharged (CLK = 0, inputs 0),
  evaluating with every leg off (CLK = 1, inputs 0, OUT low), evaluating with OUT high (CLK = 1,
  A0 = B0 = 1).  cell_leakage_power is their mean (equal weights).
- Internal power: on the CLK->OUT arc (rise = evaluate edge, fall = precharge edge, slews x loads), and
  on pin CLK for clock edges with every leg off (OUT stays low), a table by CLK slew.
"""
import json
import os
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from .. import netlist as NL
from .. import spec as S
from . import spice

REPO = Path(__file__).resolve().parents[2]

RANGE = (-0.8, 0.8)   # ns, searched for every setup/hold figure
ROUNDS = 11           # bisection steps
GLITCH = 0.10         # OUT limit, fraction of VDD
PUSHOUT = 0.10        # allowed growth of the clk-to-out delay for a late rising datum
TMAX = "10p"          # largest time step, timing decks (10 ps against 1 ps moves a delay < 0.3 ps)
TMAX_PROBE = "20p"    # largest time step, setup/hold probes (steps are set by the edges there)
EDGE_WINDOW = 2.5    # ns: the energy of an edge is integrated from 20 ps before its ramp for this long
SETTLE = {"setup_rise": 1.5, "setup_fall": 0.8, "hold_rise": 0.8}   # ns simulated after the last edge


def resolution() -> float:
    lo, hi = RANGE
    return (hi - lo) / 2 ** ROUNDS


class CharError(RuntimeError):
    pass


# ----------------------------------------------------------------------------------------- netlist

def build_root() -> Path:
    """build/ under the repository, or $DROKEEP_BUILD (as the CLI and the Makefile set it)."""
    env = os.environ.get("DROKEEP_BUILD")
    return Path(env) if env else REPO / "build"


def pex_path(spec) -> Path:
    return build_root() / "pex" / f"{spec.name}.spice"


def _subckt_pins(text: str, name: str):
    """Pins of .subckt name (continuation lines joined), or None."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            return [p for p in t[2:] if "=" not in p]
    return None


def netlist_source(spec, path=None) -> tuple:
    """(kind, text): the given file, else the extracted column, else the schematic.  Pins checked."""
    if path is not None:
        p = Path(path)
        pex = p.resolve() == pex_path(spec).resolve() or (p.parent.name == "pex"
                                                           and p.name == f"{spec.name}.spice")
        kind, text = ("extracted" if pex else f"file:{p.name}"), p.read_text()
    elif pex_path(spec).exists():
        kind, text = "extracted", pex_path(spec).read_text()
    else:
        kind, text = "schematic", NL.spice_from_cdl(NL.column_cdl(spec))
    pins = _subckt_pins(text, spec.name)
    if pins is None:
        raise CharError(f"netlist ({kind}) has no .subckt {spec.name}")
    if pins != NL.column_pins(spec):
        raise CharError(f"netlist ({kind}) pins {pins} differ from {NL.column_pins(spec)}")
    return kind, text


# ----------------------------------------------------------------------------------------- stimuli

def ramp(slew: float) -> float:
    """0-100 % time of a linear ramp whose 20-80 % time is slew."""
    return slew / 0.6


def pwl(v0: float, vdd: float, edges) -> str:
    """PWL from level v0 toggling at each (t50, slew), times in ns."""
    pts = [(0.0, v0)]
    v = v0
    for t50, slew in edges:
        T = ramp(slew)
        nv = vdd if v == 0 else 0.0
        if t50 - T / 2 <= pts[-1][0]:
            raise CharError("stimulus edges overlap")
        pts += [(t50 - T / 2, v), (t50 + T / 2, nv)]
        v = nv
    return "PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")"


@dataclass
class Ctx:
    spec: object
    corner: str
    netlist: str           # text written beside every deck as dut.spice
    kind: str

    @property
    def vdd(self) -> float:
        return S.CORNERS[self.corner][1]

    @property
    def temp(self) -> float:
        return S.CORNERS[self.corner][2]

    @property
    def data(self):
        return [p for p in NL.column_pins(self.spec) if p[0] in "AB"]

    @staticmethod
    def partner(pin: str) -> str:
        return ("B" if pin[0] == "A" else "A") + pin[1:]

    @property
    def mid_slew(self) -> float:
        return self.spec.slews_ns[len(self.spec.slews_ns) // 2]

    @property
    def mid_load(self) -> float:
        return self.spec.loads_pf[len(self.spec.loads_pf) // 2]

    def dut(self, tag: str, drive: dict, load_pf: float) -> str:
        """One column with its own sources and supplies; inputs not in drive are held at 0."""
        out = [f"* {tag}"]
        nets = []
        for p in NL.column_pins(self.spec):
            nets.append(f"{tag}_{p.lower()}")
            if p not in ("OUT", "VDD", "VSS"):
                out.append(f"V{tag}_{p.lower()} {tag}_{p.lower()} 0 {drive.get(p, '0')}")
        out.append(f"V{tag}_vdd {tag}_vdd 0 {self.vdd:g}")
        out.append(f"V{tag}_vss {tag}_vss 0 0")
        out.append(f"X{tag} {' '.join(nets)} {self.spec.name}")
        out.append(f"C{tag} {tag}_out 0 {load_pf:g}p")
        return "\n".join(out)

    def deck(self, name: str, body: str, measures) -> spice.Deck:
        return spice.Deck(name=name, corner=self.corner, body=".include dut.spice\n" + body,
                          measures=tuple(measures), files={"dut.spice": self.netlist})


# ------------------------------------------------------------------------------ timing and power

def _timing_deck(ctx, i: int) -> tuple:
    """CLK->OUT at slew index i, all loads, plus a legs-off column for CLK power and capacitance."""
    sp = ctx.spec
    s = sp.slews_ns[i]
    T = ramp(s)
    V = ctx.vdd
    t1 = 0.3 + T / 2
    t2 = t1 + EDGE_WINDOW
    w1 = (t1 - T / 2 - 0.02, t1 - T / 2 - 0.02 + EDGE_WINDOW)
    w2 = (t2 - T / 2 - 0.02, t2 - T / 2 - 0.02 + EDGE_WINDOW)
    tstop = w2[1]
    clk = pwl(0.0, V, [(t1, s), (t2, s)])
    body, meas = [], []

    def energy(tag):
        for k, (a, b) in (("1", w1), ("2", w2)):
            body.append(f".measure tran {tag}_qd{k} integ i(V{tag}_vdd) from={a:.6g}n to={b:.6g}n")
            body.append(f".measure tran {tag}_qs{k} integ i(V{tag}_vss) from={a:.6g}n to={b:.6g}n")
            meas.extend((f"{tag}_qd{k}", f"{tag}_qs{k}"))

    h, lo, hi = V / 2, 0.2 * V, 0.8 * V
    v = f"{V:g}"
    for j, c in enumerate(sp.loads_pf):
        tag = f"l{j}"
        body.append(ctx.dut(tag, {"CLK": clk, "A0": v, "B0": v}, c))
        body += [
            f".measure tran {tag}_dr trig v({tag}_clk) val={h:g} rise=1 targ v({tag}_out) val={h:g} rise=1",
            f".measure tran {tag}_df trig v({tag}_clk) val={h:g} fall=1 targ v({tag}_out) val={h:g} fall=1",
            f".measure tran {tag}_tr trig v({tag}_out) val={lo:g} rise=1 targ v({tag}_out) val={hi:g} rise=1",
            f".measure tran {tag}_tf trig v({tag}_out) val={hi:g} fall=1 targ v({tag}_out) val={lo:g} fall=1",
        ]
        meas += [f"{tag}_dr", f"{tag}_df", f"{tag}_tr", f"{tag}_tf"]
        energy(tag)
    body.append(ctx.dut("n", {"CLK": clk}, ctx.mid_load))
    body += [f".measure tran n_pk max v(n_out) from=0 to={tstop:.6g}n",
             f".measure tran n_qcr integ i(Vn_clk) from={t1 - T / 2:.6g}n to={t1 + T / 2:.6g}n",
             f".measure tran n_qcf integ i(Vn_clk) from={t2 - T / 2:.6g}n to={t2 + T / 2:.6g}n"]
    meas += ["n_pk", "n_qcr", "n_qcf"]
    energy("n")
    body.append(f".tran 1p {tstop:.6g}n 0 {TMAX}")
    d = ctx.deck(f"{ctx.corner}_timing_s{i}", "\n".join(body), meas)
    return d, (w1[1] - w1[0], w2[1] - w2[0])


def _energy(r, tag, k, width_ns, V, c_pf, static) -> float:
    """Internal energy (pJ) of edge window k: V*(Q_VDD+Q_VSS)/2 - C V^2/2, static current removed.

    static = (I_VDD, I_VSS) of the state after the edge, DC, in A (both positive: out of VDD, into VSS).
    """
    W = width_ns * 1e-9
    q_vdd = -r[f"{tag}_qd{k}"] - static[0] * W
    q_vss = r[f"{tag}_qs{k}"] - static[1] * W
    return (V * (q_vdd + q_vss) / 2 - c_pf * 1e-12 * V * V / 2) * 1e12


def _pincap_deck(ctx) -> spice.Deck:
    """Each A/B: CLK low, partner high, the pin ramps up then down at the middle slew."""
    s = ctx.mid_slew
    T = ramp(s)
    V = ctx.vdd
    t1, t2 = 0.3 + T / 2, 1.8 + T / 2
    body, meas = [], []
    for p in ctx.data:
        tag = f"c{p.lower()}"
        body.append(ctx.dut(tag, {p: pwl(0.0, V, [(t1, s), (t2, s)]), ctx.partner(p): f"{V:g}"},
                            ctx.mid_load))
        body += [f".measure tran {tag}_qr integ i(V{tag}_{p.lower()}) from={t1 - T / 2:.6g}n to={t1 + T / 2:.6g}n",
                 f".measure tran {tag}_qf integ i(V{tag}_{p.lower()}) from={t2 - T / 2:.6g}n to={t2 + T / 2:.6g}n",
                 f".measure tran {tag}_pk max v({tag}_out) from=0 to=3.2n"]
        meas += [f"{tag}_qr", f"{tag}_qf", f"{tag}_pk"]
    body.append(f".tran 1p 3.2n 0 {TMAX}")
    return ctx.deck(f"{ctx.corner}_pincap", "\n".join(body), meas)


LEAK_STATES = ("precharge", "eval_off", "eval_on")
_DC_STATES = ("precharge", "eval_off", "eval_on", "precharge_on")  # the last: energy windows only


def leak_when(spec) -> dict:
    legs = "|".join(f"(A{i}&B{i})" for i in range(spec.legs))
    return {"precharge": "!CLK", "eval_off": f"CLK&!({legs})", "eval_on": f"CLK&({legs})"}


def _leak_deck(ctx) -> spice.Deck:
    V = ctx.vdd
    v = f"{V:g}"
    states = {"precharge": ({}, 0.0), "eval_off": ({"CLK": v}, 0.0),
              "eval_on": ({"CLK": v, "A0": v, "B0": v}, V), "precharge_on": ({"A0": v, "B0": v}, 0.0)}
    body, ns, ctl, meas = [], [], [], []
    for k, st in enumerate(_DC_STATES):
        drive, out0 = states[st]
        tag = f"k{k}"
        body.append(ctx.dut(tag, drive, ctx.mid_load))
        ns.append(f"v({tag}_out)={out0:g}")
        for q, e in (("d", f"-i(V{tag}_vdd)"), ("s", f"i(V{tag}_vss)"), ("o", f"v({tag}_out)")):
            ctl += [f"let {tag}_{q} = {e}", f"echo \"DKM {tag}_{q} = $&{tag}_{q}\""]
            meas.append(f"{tag}_{q}")
    body.append(".nodeset " + " ".join(ns))
    body += [".control", "op", *ctl, ".endc"]
    return ctx.deck(f"{ctx.corner}_leak", "\n".join(body), meas)


# ------------------------------------------------------------------------------------ constraints

KINDS = ("setup_rise", "setup_fall", "hold_rise")


def _probe_deck(ctx, kind: str, i: int, rnd, xs: dict, ref: dict = None) -> spice.Deck:
    """One column per data pin, each probing its own offset xs[pin] (ns).

    setup: x = t50(CLK rise) - t50(data); hold: x = t50(data) - t50(CLK fall).  rnd 'ref' is the
    early-datum reference of setup_rise (xs all RANGE[1]): it measures the CLK->OUT delay.  Other
    setup_rise probes read OUT at CLK + (1 + PUSHOUT) * ref[pin] (ns): OUT rises monotonically while
    CLK is high, so OUT at or over VDD/2 then is the same as a delay within the allowance.
    """
    s = ctx.spec.slews_ns[i]
    sd = ctx.mid_slew
    T, Td = ramp(s), ramp(sd)
    V = ctx.vdd
    v = f"{V:g}"
    h = V / 2
    lo_x, hi_x = min(xs.values()), max(xs.values())
    body, meas = [], []
    if kind in ("setup_rise", "setup_fall"):
        tc = 0.2 + max(T / 2, hi_x + Td / 2)
        last = max(tc + T / 2, tc - lo_x + Td / 2)
        if kind == "setup_fall" or rnd == "ref":
            tstop = last + SETTLE[kind]
        else:
            tstop = max(last, tc + (1 + PUSHOUT) * max(ref.values())) + 0.05
        clk = pwl(0.0, V, [(tc, s)])
        for p, x in xs.items():
            tag = p.lower()
            up = kind == "setup_rise"
            d = pwl(0.0 if up else V, V, [(tc - x, sd)])
            body.append(ctx.dut(tag, {"CLK": clk, p: d, ctx.partner(p): v}, ctx.mid_load))
            if rnd == "ref":
                body.append(f".measure tran {tag}_m trig v({tag}_clk) val={h:g} rise=1 "
                            f"targ v({tag}_out) val={h:g} rise=1")
            elif up:
                body.append(f".measure tran {tag}_m find v({tag}_out) "
                            f"at={tc + (1 + PUSHOUT) * ref[p]:.6g}n")
            else:
                body.append(f".measure tran {tag}_m max v({tag}_out) from={tc - T / 2:.6g}n to={tstop:.6g}n")
            meas.append(f"{tag}_m")
    else:
        ta = 0.2 + T / 2
        tc = ta + T / 2 + 0.5 + max(T / 2, Td / 2 - lo_x)
        tstop = max(tc + T / 2, tc + hi_x + Td / 2) + SETTLE[kind]
        clk = pwl(0.0, V, [(ta, s), (tc, s)])
        for p, x in xs.items():
            tag = p.lower()
            body.append(ctx.dut(tag, {"CLK": clk, p: pwl(0.0, V, [(tc + x, sd)]), ctx.partner(p): v},
                                ctx.mid_load))
            body.append(f".measure tran {tag}_m max v({tag}_out) from={ta - T / 2:.6g}n to={tstop:.6g}n")
            meas.append(f"{tag}_m")
    body.append(f".tran 1p {tstop:.6g}n 0 {TMAX_PROBE}")
    return ctx.deck(f"{ctx.corner}_{kind}_s{i}_{rnd}", "\n".join(body), meas)


def passes(kind: str, m: float, vdd: float) -> bool:
    """The pass rule of one probe: OUT at VDD/2 or over at the allowed time (setup_rise), or the OUT
    peak under GLITCH * VDD (setup_fall, hold_rise)."""
    if kind == "setup_rise":
        return m >= vdd / 2
    return m < GLITCH * vdd


class Bisection:
    """Bisection of RANGE for a bound x0 with pass for x >= x0, fail below; ROUNDS steps."""

    def __init__(self, what: str):
        self.what = what
        self.a, self.b = RANGE          # a: fail side, b: pass side (assumed until a probe shows it)
        self.seen_pass = self.seen_fail = False

    def probe(self) -> float:
        return (self.a + self.b) / 2

    def result(self, ok: bool):
        x = self.probe()
        if ok:
            self.b, self.seen_pass = x, True
        else:
            self.a, self.seen_fail = x, True

    def value(self) -> float:
        if not self.seen_pass:
            raise CharError(f"{self.what}: no probe passed down to {self.b:.4f} ns: bound outside {RANGE}")
        if not self.seen_fail:
            raise CharError(f"{self.what}: no probe failed up to {self.a:.4f} ns: bound outside {RANGE}")
        return self.b


# ------------------------------------------------------------------------------------------- driver

def characterize(spec, corner: str, run_root, netlist=None, jobs: int = 2) -> dict:
    """Every figure of the Liberty at one corner (see the module text for what each one is)."""
    return characterize_many(spec, [corner], run_root, netlist=netlist, jobs=jobs)[corner]


def characterize_many(spec, corners, run_root, netlist=None, jobs: int = 2) -> dict:
    """Characterize several corners in one pool; results do not depend on jobs."""
    kit.root()
    kind, text = netlist_source(spec, netlist)
    root = Path(run_root)
    ctxs = {c: Ctx(spec, c, text, kind) for c in corners}
    n_s = len(spec.slews_ns)
    groups = [(c, kd, i) for c in corners for kd in KINDS for i in range(n_s)]
    fixed, widths = [], {}
    for c, ctx in ctxs.items():
        for i in range(n_s):
            d, w = _timing_deck(ctx, i)
            fixed.append(d)
            widths[(c, i)] = w
        fixed += [_pincap_deck(ctx), _leak_deck(ctx)]
        for i in range(n_s):  # early-datum references of setup_rise
            fixed.append(_probe_deck(ctx, "setup_rise", i, "ref", {p: RANGE[1] for p in ctx.data}))
    fres = dict(zip([d.name for d in fixed], spice.run_many(fixed, root, jobs)))
    ref = {(c, p, i): fres[f"{c}_setup_rise_s{i}_ref"][f"{p.lower()}_m"]
           for c in corners for p in ctxs[c].data for i in range(n_s)}
    bis = {(c, kd, p, i): Bisection(f"{c} {kd} {p} CLK slew {spec.slews_ns[i]}")
           for (c, kd, i) in groups for p in ctxs[c].data}
    for rnd in range(ROUNDS):
        decks = [_probe_deck(ctxs[c], kd, i, f"r{rnd}",
                             {p: bis[(c, kd, p, i)].probe() for p in ctxs[c].data},
                             {p: ref[(c, p, i)] * 1e9 for p in ctxs[c].data})
                 for (c, kd, i) in groups]
        for (c, kd, i), r in zip(groups, spice.run_many(decks, root, jobs)):
            for p in ctxs[c].data:
                m = r[f"{p.lower()}_m"]
                bis[(c, kd, p, i)].result(passes(kd, m, ctxs[c].vdd))
    out = {}
    for c, ctx in ctxs.items():
        out[c] = _collect(ctx, fres, widths, bis, ref)
        (root / f"{c}.json").write_text(json.dumps(out[c], indent=1, sort_keys=True) + "\n")
    return out


def _collect(ctx, fres, widths, bis, ref) -> dict:
    spec, c, V = ctx.spec, ctx.corner, ctx.vdd
    n_s = len(spec.slews_ns)
    lr = fres[f"{c}_leak"]
    dc = {}
    for k, st in enumerate(_DC_STATES):
        o = lr[f"k{k}_o"]
        if (st == "eval_on" and o < 0.9 * V) or (st != "eval_on" and o > 0.1 * V):
            raise CharError(f"{c}: DC state {st} has OUT at {o:.3f} V")
        dc[st] = (lr[f"k{k}_d"], lr[f"k{k}_s"])
    ch = {"cell": spec.name, "corner": c, "model": S.CORNERS[c][0], "vdd": V, "temp": ctx.temp,
          "netlist": ctx.kind, "slews": list(spec.slews_ns), "loads": list(spec.loads_pf)}
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    for k in keys:
        ch[k] = []
    ch["clk_rise_power"], ch["clk_fall_power"] = [], []
    for i in range(n_s):
        r = fres[f"{c}_timing_s{i}"]
        w1, w2 = widths[(c, i)]
        rows = {k: [] for k in keys}
        for j, cl in enumerate(spec.loads_pf):
            t = f"l{j}"
            rows["cell_rise"].append(r[f"{t}_dr"] * 1e9)
            rows["cell_fall"].append(r[f"{t}_df"] * 1e9)
            rows["rise_transition"].append(r[f"{t}_tr"] * 1e9)
            rows["fall_transition"].append(r[f"{t}_tf"] * 1e9)
            rows["rise_power"].append(_energy(r, t, "1", w1, V, cl, dc["eval_on"]))
            rows["fall_power"].append(_energy(r, t, "2", w2, V, cl, dc["precharge_on"]))
        for k, row in rows.items():
            ch[k].append(row)
        if r["n_pk"] >= GLITCH * V:
            raise CharError(f"{c}: OUT rose to {r['n_pk']:.3f} V with every leg off")
        ch["clk_rise_power"].append(_energy(r, "n", "1", w1, V, 0.0, dc["eval_off"]))
        ch["clk_fall_power"].append(_energy(r, "n", "2", w2, V, 0.0, dc["precharge"]))
        if i == n_s // 2:
            clk_cap = [-r["n_qcr"] / V * 1e12, r["n_qcf"] / V * 1e12]
    pr = fres[f"{c}_pincap"]
    caps = {"CLK": clk_cap}
    for p in ctx.data:
        t = f"c{p.lower()}"
        if pr[f"{t}_pk"] >= GLITCH * V:
            raise CharError(f"{c}: OUT moved while measuring the capacitance of {p}")
        caps[p] = [-pr[f"{t}_qr"] / V * 1e12, pr[f"{t}_qf"] / V * 1e12]
    ch["pin_cap"] = caps
    ch["leakage"] = {st: dc[st][0] * V * 1e12 for st in LEAK_STATES}
    ch["leakage_when"] = leak_when(spec)
    ch["cell_leakage"] = sum(ch["leakage"].values()) / len(LEAK_STATES)
    ch["constraint_data_slew"] = ctx.mid_slew
    ch["constraint_load"] = ctx.mid_load
    ch["constraint_resolution"] = resolution()
    ch["setup_ref_delay"] = {p: [ref[(c, p, i)] * 1e9 for i in range(n_s)] for p in ctx.data}
    for kd in KINDS:
        ch[kd] = {p: [bis[(c, kd, p, i)].value() for i in range(n_s)] for p in ctx.data}
    return ch
