"""The columns' Liberty figures, measured with ngspice: every column at every corner in one pool.

Netlist: the extracted column build/pex/<cell>.spice when it exists (same subckt name and pin order as the
schematic), else the schematic composed from the slice CDLs (netlist.spice_from_cdl(column_cdl)).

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
- CLK->OUT, tables slews x loads, a clocked output (two arcs, doc/liberty.md): rising_edge = evaluate:
  CLK rises with one leg on (A_L = B_L = 1 held since the start, all other inputs 0); falling_edge =
  precharge: CLK falls after that evaluation.  Simulated for each arc leg L (arc_legs(): the
  representative legs below, one or more of each dynamic node), and every entry of every table
  (delays, transitions, internal energy) is the largest over them (worst_of_legs()): an upper-half leg
  of the 32-leg column falls 7 % slower than leg 0.  Each leg's own tables are saved (arc_legs).
- setup_rising of each A_i, B_i to CLK, a 1 x len(slews) table: one data slew (the spec's middle slew) by
  every CLK slew; the output carries the spec's middle load.
  rise_constraint: a rising datum (partner input 1) that arrives `setup` before CLK's 50 % point makes the
  CLK->OUT delay at most 10 % longer than a datum that arrived RANGE[1] (0.8 ns) before CLK.
  fall_constraint: a falling datum (its leg on during precharge, partner 1) that leaves `setup` before
  CLK rises keeps OUT's peak under the spec's output noise limit vout_noise through the evaluation (no
  false evaluate).
- hold_falling of each A_i, B_i to CLK, rise_constraint only: a datum (partner 1, its leg off through a
  settled evaluation: the DC point with CLK high) that rises `hold` after CLK's falling 50 % point keeps
  OUT's peak under vout_noise.  A datum that falls after CLK falls cannot make OUT wrong (OUT is precharged
  low either way): no fall_constraint.
- Pin capacitance: CLK with every leg off (its edges do not switch OUT); each A/B with CLK low
  (precharge, when inputs change in use) and its partner input high; middle slew; rise and fall edge.
- Leakage = VDD * I(VDD) at the DC operating point in three states named by CLK and OUT: precharge
  (!CLK), evaluate with every leg off (CLK&!OUT), evaluate with OUT high (CLK&OUT); each the worst
  (largest) over every data state its `when` covers, found by a search over the legs' levels
  (leak_search; the data state where it lies is kept and printed).  cell_leakage_power is the largest
  of the three.  The energy windows take their DC currents from the state after their edge (_dc_deck).
- Pin CLK's min_pulse_width (rise_constraint: high, fall_constraint: low, by CLK slew) and min_period, OUT
  at the largest load: the shortest CLK high in which one leg alone brings OUT to PULSE_LEVEL (90 %) of
  VDD; the shortest CLK low in which, every leg on, every dynamic node regains 90 % of VDD; the shortest
  period of a 50 % duty clock at the slowest CLK slew over three evaluations (every leg on, one leg
  alone, none) that work (_pulse_deck).  The high pulse and the period are searched for each arc leg as
  the one alone, and each figure is the largest over them (pulse_legs keeps each leg's).  Each a
  BoundSearch of its own range and PULSE_RES: leg 0's started from a run with one CLK edge (the time
  its node takes to reach the level), the other legs' from their guide leg's final bracket (as the
  constraints' are).
- Internal power: on the CLK->OUT arc (rise = evaluate edge, fall = precharge edge, slews x loads; the
  largest over the arc legs, each leg's energy less the DC current of its own state after the edge:
  _arc_dc_deck), and on pin CLK for clock edges with every leg off (OUT stays low), a table by CLK slew.

Constraints at scale.  Setup and hold are simulated on representative legs only (representatives()): with
one dynamic node the leg farthest from the footer and head (leg 0), the nearest (leg N-1) and the middle
one (N/2); with two halves the farthest and nearest of each half and the middle of the lower half.  Each
representative's A and B pins are searched at every CLK slew; every A_i of the column takes, slew by
slew, the largest (worst) value over the representatives' A pins, every B_i likewise.
Each figure is a BoundSearch: a probe is one transient of one column with the datum at offset x; the
pass rule (passes()) decides its side, and a continuous margin (margin()) places the next probe: from a
guess, steps outward until both a pass and a fail are seen, then false position with the Illinois
weighting, a bisection whenever the bracket stalls, and never a probe closer than RES / 2 to an end.  It
stops when the bracket is at most RES = 0.78 ps wide and reports its passing end (pessimistic by less
than RES); more than MAX_PROBES probes, or a bound outside RANGE, is an error.  Guesses: leg 0's A pin at
the middle slew starts from 0; leg 0's other searches start from that one's figure; the other legs from
the passing end of leg 0's final bracket of the same pin kind and slew, stepping by its width (in the
upper half of two, the legs above N/2 from leg N/2's), so a leg that behaves like its guide costs two
probes.  Guesses come from the same column and corner only: a column's figures do not depend on which
other columns share the pool.  Every search is count-limited and deterministic: its probes depend on its
own results and its guess, never on the pool's order or size.
All decks of all columns and corners run in one pool (spice.run_jobs), biggest column first; each
column-corner's figures are saved with what they were made from (made_from), so a stale file is refused.
"""
import hashlib
import json
import math
import re
import os
import resource
import shutil
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import kit
from .. import netlist as NL
from .. import spec as S
from . import spice

REPO = Path(__file__).resolve().parents[2]

RANGE = (-0.8, 0.8)   # ns, where every setup/hold bound must lie
RES = 1.6 / 2 ** 11   # ns (0.78 ps): the widest final bracket of a constraint search
MAX_PROBES = 40       # probes of one search at most (a count, never a time)
# first step of a search from its guess, ns: leg 0's first search knows nothing; its searches at the other
# slews and of its B pin start within tens of ps (the other legs step by leg 0's final bracket)
STEP = {"root": 0.016, "slew": 0.008, "pin": 0.004}
PUSHOUT = 0.10        # allowed growth of the clk-to-out delay for a late rising datum
PK_FLOOR = 1e-6       # V: an OUT peak under this counts as this in the margin's logarithm
TMAX = "10p"          # largest time step, timing decks (10 ps against 1 ps moves a delay < 0.3 ps)
TMAX_PROBE = "20p"    # largest time step, setup/hold probes (steps are set by the edges there)
EDGE_WINDOW = 2.5    # ns: the energy of an edge is integrated from 20 ps before its ramp for this long
SETTLE = {"setup_rise": 1.5, "setup_fall": 0.8, "hold_rise": 0.8}   # ns simulated after the last edge
PINCAP_CHUNK = 4      # data pins (one column copy each) per capacitance deck
KINDS = ("setup_rise", "setup_fall", "hold_rise")


def resolution() -> float:
    return RES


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


# ------------------------------------------------------------------------- representative legs

def representatives(spec) -> dict:
    """{leg: where it sits} of the legs whose setup and hold are simulated.  Legs are numbered bottom
    to top; a single dynamic node has its footer and head above leg N-1, two halves have theirs between
    leg N/2-1 (top of the lower half) and leg N/2 (bottom of the upper one)."""
    n = spec.legs
    if spec.halves == 1:
        reps = {0: "farthest", n // 2: "middle", n - 1: "nearest"}
    else:
        h = n // 2
        reps = {0: "half 0 farthest", h // 2: "middle", h - 1: "half 0 nearest", h: "half 1 nearest",
                n - 1: "half 1 farthest"}
    return dict(sorted(reps.items()))


def rep_pins(spec) -> list:
    return [f"{k}{leg}" for leg in representatives(spec) for k in "AB"]


def arc_legs(spec) -> list:
    """The legs each CLK->OUT table, CLK's high pulse width and min_period are simulated with, each leg
    alone on: the representatives (one or more legs of each dynamic node), leg 0 first."""
    return list(representatives(spec))


def guide_leg(spec, leg: int) -> int:
    """The leg whose final bracket starts a search of another leg: leg 0, or in the upper half of two
    dynamic nodes that half's nearest leg N/2 for the legs above it."""
    h = spec.legs // 2
    return h if spec.halves == 2 and leg > h else 0


def worst_of_legs(per_leg: dict):
    """Entry by entry, the largest (worst) value over the legs of {leg: value, list of values or table
    rows}: a delay, a transition or an energy that no leg exceeds."""
    vals = list(per_leg.values())
    if not vals:
        raise CharError("no leg to take the worst of")

    def mx(xs):
        if isinstance(xs[0], (list, tuple)):
            if any(len(x) != len(xs[0]) for x in xs):
                raise CharError("per-leg tables of different shapes")
            return [mx([x[k] for x in xs]) for k in range(len(xs[0]))]
        return max(xs)
    return mx(vals)


def setting_leg(per_leg: dict, at) -> int:
    """The leg whose value at index path `at` (() for a scalar, (i,) or (i, j)) is the largest; the lowest
    leg number on a tie."""
    def v(leg):
        x = per_leg[leg]
        for k in at:
            x = x[k]
        return x
    return max(sorted(per_leg, key=int), key=v)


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
    run_dir: Path = None   # this column and corner's run folders

    @property
    def vdd(self) -> float:
        return S.CORNERS[self.corner][1]

    @property
    def temp(self) -> float:
        return S.CORNERS[self.corner][2]

    @property
    def vnoise(self) -> float:
        """The output noise limit (V): the most OUT may rise where it must stay low."""
        return self.spec.vout_noise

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
        return spice.Deck(name=f"{self.corner}_{self.spec.name}_{name}", corner=self.corner,
                          body=".include dut.spice\n" + body, measures=tuple(measures),
                          files={"dut.spice": self.netlist})

    def where(self, deck: spice.Deck) -> Path:
        """The deck's own run folder."""
        return self.run_dir / deck.name[len(f"{self.corner}_{self.spec.name}_"):]


# ------------------------------------------------------------------------------ timing and power

def _windows(s: float):
    """CLK edges (t1 rise, t2 fall) and the two energy windows of a timing deck at CLK slew s."""
    T = ramp(s)
    t1 = 0.3 + T / 2
    t2 = t1 + EDGE_WINDOW
    w1 = (t1 - T / 2 - 0.02, t1 - T / 2 - 0.02 + EDGE_WINDOW)
    w2 = (t2 - T / 2 - 0.02, t2 - T / 2 - 0.02 + EDGE_WINDOW)
    return t1, t2, w1, w2


def _energy_meas(tag, w1, w2):
    body, meas = [], []
    for k, (a, b) in (("1", w1), ("2", w2)):
        body.append(f".measure tran {tag}_qd{k} integ i(V{tag}_vdd) from={a:.6g}n to={b:.6g}n")
        body.append(f".measure tran {tag}_qs{k} integ i(V{tag}_vss) from={a:.6g}n to={b:.6g}n")
        meas.extend((f"{tag}_qd{k}", f"{tag}_qs{k}"))
    return body, meas


def _timing_deck(ctx, i: int, j: int, leg: int = 0) -> spice.Deck:
    """CLK->OUT at slew index i and load index j: leg `leg` alone on, CLK rises (evaluate) then falls."""
    s = ctx.spec.slews_ns[i]
    V = ctx.vdd
    t1, t2, w1, w2 = _windows(s)
    clk = pwl(0.0, V, [(t1, s), (t2, s)])
    h, lo, hi = V / 2, 0.2 * V, 0.8 * V
    v = f"{V:g}"
    tag = f"l{j}"
    body = [ctx.dut(tag, {"CLK": clk, f"A{leg}": v, f"B{leg}": v}, ctx.spec.loads_pf[j]),
            f".measure tran {tag}_dr trig v({tag}_clk) val={h:g} rise=1 targ v({tag}_out) val={h:g} rise=1",
            f".measure tran {tag}_df trig v({tag}_clk) val={h:g} fall=1 targ v({tag}_out) val={h:g} fall=1",
            f".measure tran {tag}_tr trig v({tag}_out) val={lo:g} rise=1 targ v({tag}_out) val={hi:g} rise=1",
            f".measure tran {tag}_tf trig v({tag}_out) val={hi:g} fall=1 targ v({tag}_out) val={lo:g} fall=1"]
    meas = [f"{tag}_dr", f"{tag}_df", f"{tag}_tr", f"{tag}_tf"]
    eb, em = _energy_meas(tag, w1, w2)
    body += eb
    meas += em
    body.append(f".tran 1p {w2[1]:.6g}n 0 {TMAX}")
    return ctx.deck(f"timing_s{i}_l{j}_leg{leg}", "\n".join(body), meas)


def _clock_deck(ctx, i: int) -> spice.Deck:
    """Every leg off, CLK rises then falls at slew index i: pin CLK's energy and capacitance."""
    s = ctx.spec.slews_ns[i]
    T = ramp(s)
    V = ctx.vdd
    t1, t2, w1, w2 = _windows(s)
    clk = pwl(0.0, V, [(t1, s), (t2, s)])
    body = [ctx.dut("n", {"CLK": clk}, ctx.mid_load),
            f".measure tran n_pk max v(n_out) from=0 to={w2[1]:.6g}n",
            f".measure tran n_qcr integ i(Vn_clk) from={t1 - T / 2:.6g}n to={t1 + T / 2:.6g}n",
            f".measure tran n_qcf integ i(Vn_clk) from={t2 - T / 2:.6g}n to={t2 + T / 2:.6g}n"]
    meas = ["n_pk", "n_qcr", "n_qcf"]
    eb, em = _energy_meas("n", w1, w2)
    body += eb
    meas += em
    body.append(f".tran 1p {w2[1]:.6g}n 0 {TMAX}")
    return ctx.deck(f"clock_s{i}", "\n".join(body), meas)


def _energy(r, tag, k, width_ns, V, c_pf, static) -> float:
    """Internal energy (pJ) of edge window k: V*(Q_VDD+Q_VSS)/2 - C V^2/2, static current removed.

    static = (I_VDD, I_VSS) of the state after the edge, DC, in A (both positive: out of VDD, into VSS).
    """
    W = width_ns * 1e-9
    q_vdd = -r[f"{tag}_qd{k}"] - static[0] * W
    q_vss = r[f"{tag}_qs{k}"] - static[1] * W
    return (V * (q_vdd + q_vss) / 2 - c_pf * 1e-12 * V * V / 2) * 1e12


# the DC states after each edge of a CLK->OUT deck with leg L on: evaluated (CLK high, OUT high) and
# precharged (CLK low, OUT low); their currents come off the edges' energies (_energy)
ARC_DC = (("eval", 1), ("pre", 0))
# the CLK->OUT tables, each the worst over the arc legs
ARC_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def _dc_deck(ctx, name: str, copies) -> spice.Deck:
    """DC operating points of one column copy per (tag, inputs driven high, OUT level it settles to):
    I(VDD), I(VSS) and OUT of each (<tag>_d, _s, _o).  OUT and the dynamic nodes start where that state
    leaves them: with every leg off the keeper loop holds either level."""
    V = ctx.vdd
    body, ns, ctl, meas = [], [], [], []
    for tag, high, out in copies:
        body.append(ctx.dut(tag, {p: f"{V:g}" for p in high}, ctx.mid_load))
        ns.append(f"v({tag}_out)={V * out:g}")
        ns += [f"v(x{tag}.{d})={V * (1 - out):g}" for d in _dyn(ctx)]
        for q, e in (("d", f"-i(V{tag}_vdd)"), ("s", f"i(V{tag}_vss)"), ("o", f"v({tag}_out)")):
            ctl += [f"let {tag}_{q} = {e}", f"echo \"DKM {tag}_{q} = $&{tag}_{q}\""]
            meas.append(f"{tag}_{q}")
    body.append(".nodeset " + " ".join(ns))
    body += [".control", "op", *ctl, ".endc"]
    return ctx.deck(name, "\n".join(body), meas)


def _arc_dc_deck(ctx) -> spice.Deck:
    """DC operating points of one column copy per arc leg and state of ARC_DC: leg L alone on, CLK as the
    state says, OUT where the edge leaves it (evaluate: high); a<leg><state>_d, _s, _o."""
    return _dc_deck(ctx, "arcdc", [(f"a{leg}{st}", (f"A{leg}", f"B{leg}") + (("CLK",) if clk else ()), clk)
                                   for leg in arc_legs(ctx.spec) for st, clk in ARC_DC])


def _pincap_deck(ctx, k: int, pins) -> spice.Deck:
    """Each pin given: CLK low, partner high, the pin ramps up then down at the middle slew."""
    s = ctx.mid_slew
    T = ramp(s)
    V = ctx.vdd
    t1, t2 = 0.3 + T / 2, 1.8 + T / 2
    # 1.5 ns between the edges: FOOT, floating in precharge, settles slowly and moves the fall's charge
    tstop = t2 + T / 2 + 0.3
    body, meas = [], []
    for p in pins:
        tag = f"c{p.lower()}"
        body.append(ctx.dut(tag, {p: pwl(0.0, V, [(t1, s), (t2, s)]), ctx.partner(p): f"{V:g}"},
                            ctx.mid_load))
        body += [f".measure tran {tag}_qr integ i(V{tag}_{p.lower()}) from={t1 - T / 2:.6g}n to={t1 + T / 2:.6g}n",
                 f".measure tran {tag}_qf integ i(V{tag}_{p.lower()}) from={t2 - T / 2:.6g}n to={t2 + T / 2:.6g}n",
                 f".measure tran {tag}_pk max v({tag}_out) from=0 to={tstop:.6g}n"]
        meas += [f"{tag}_qr", f"{tag}_qf", f"{tag}_pk"]
    body.append(f".tran 1p {tstop:.6g}n 0 {TMAX}")
    return ctx.deck(f"pincap{k}", "\n".join(body), meas)


def pincap_groups(ctx) -> list:
    d = ctx.data
    return [d[k:k + PINCAP_CHUNK] for k in range(0, len(d), PINCAP_CHUNK)]


LEAK_STATES = ("precharge", "eval_off", "eval_on")
# the DC states whose currents the energy of pin CLK's edges leaves out (the state after the clock
# deck's edges, every input 0); the arc's legs have their own (_arc_dc_deck), and the leakage figures
# are searched apart (_leak_job)
_DC_STATES = ("precharge", "eval_off")


def leak_when(spec) -> dict:
    """The leakage states' `when`, named by CLK and the output, as the kit's own Liberty names a flop's
    states by its Q.  Not by the legs' OR of ANDs: OpenSTA's power analysis takes a `when`'s
    probability by walking every path of its BDD, and the 32-leg column's has ~3^32 (report_power never
    ends; the ORFS flow stalls at its first metrics report).  Each figure is therefore the worst over
    every data state its `when` covers (leak_search)."""
    return {"precharge": "!CLK", "eval_off": "CLK&!OUT", "eval_on": "CLK&OUT"}


# pin CLK's internal power: its edges while OUT stays low (every leg off); OUT's own arc carries the
# edges that switch it
CLK_POWER_WHEN = "!OUT"


def _leak_deck(ctx) -> spice.Deck:
    """The DC currents of pin CLK's energy windows' end states (_DC_STATES, every input 0, OUT low):
    k<i>_d, _s, _o."""
    high = {"precharge": (), "eval_off": ("CLK",)}
    return _dc_deck(ctx, "leak", [(f"k{k}", high[st], 0) for k, st in enumerate(_DC_STATES)])


# ------------------------------------------------------------------------------ leakage, worst data state
#
# A data state gives each leg (A_i, B_i) one of four levels, written "AB": "11" (the leg on), "10", "01",
# "00".  A `when` named by CLK and OUT covers many: precharge (!CLK) every one of the 4^N; evaluate with
# every leg off (CLK&!OUT) those with no leg "11" (3^N); evaluate with OUT high (CLK&OUT) those with at
# least one leg "11".  Each leakage figure is the worst (largest VDD * I(VDD) at the DC point) over the
# states its `when` covers, found so:
# - the legs of one dynamic node are alike and in parallel; they meet only at its DYN and FOOT nodes.
#   With every leg off and CLK high, DYN is held at VDD (keeper) and FOOT at VSS (footer): the legs do
#   not interact, and the worst is each leg at its own worst level.  In precharge FOOT floats (footer
#   off) and with OUT high DYN is held low by the legs that are on: there the number of legs on sets
#   FOOT or DYN, and the other legs' levels add to that.
# - so the search starts from every state "k legs of each dynamic node on, the others all at one level
#   s" (k over LEAK_KS, s over the off levels; a two-node column also with only one node's legs on),
#   takes the worst, and moves one leg at a time: for each node and each level present there, its
#   lowest-numbered leg at that level set to each other level the `when` allows; it takes the worst
#   move while that raises the figure by more than LEAK_EPS (relative), within LEAK_ROUNDS rounds.
# - the figure is the largest of every state simulated, with the state where it was found.  A test
#   (tests/test_lib_benches.py) searches again with a bench of its own, simulates every leg of that state
#   at each of its other levels and a fixed-seed sample of mixed states, and finds none over it.

LEG_LEVELS = ("11", "10", "01", "00")     # a leg's (A, B); "11": the leg is on
LEAK_EPS = 1e-5       # a move counts when it raises the figure by more than this (relative)
LEAK_ROUNDS = 64      # moves of one search at most (a count)
LEAK_CHUNK = 12       # column copies per DC deck (ngspice's op time grows faster than the copies)
LEAK_METHOD = {"eps": LEAK_EPS, "rounds": LEAK_ROUNDS, "chunk": LEAK_CHUNK,
               "seeds": "k legs of each node on (k in 0..4 and h*j/8), the others at one off level",
               "moves": "one leg of each node and level to each other level", "figure": "largest seen"}
LEAK_OUT = {"precharge": 0, "eval_off": 0, "eval_on": 1}
LEAK_CLK = {"precharge": 0, "eval_off": 1, "eval_on": 1}


def leak_levels(st: str) -> tuple:
    """The levels a leg may take in the states of `st` (with every leg off: no leg "11")."""
    return tuple(x for x in LEG_LEVELS if not (st == "eval_off" and x == "11"))


def leak_covers(st: str, state) -> bool:
    """Whether the data state (one level per leg) lies in the `when` of leakage state st."""
    on = sum(x == "11" for x in state)
    return {"precharge": True, "eval_off": on == 0, "eval_on": on > 0}[st]


def leak_halves(spec) -> list:
    """The legs of each dynamic node, lowest first."""
    h = spec.legs // spec.halves
    return [list(range(j * h, (j + 1) * h)) for j in range(spec.halves)]


def leak_ks(h: int) -> list:
    """Numbers of legs on in a node that the seeds take: 0..4 and every eighth of the node."""
    return sorted({*range(min(h, 4) + 1), *(round(h * j / 8) for j in range(1, 9))})


def leak_seeds(spec, st: str) -> list:
    """The search's first states: k legs of each node on (its lowest-numbered ones), the others at one
    off level; a two-node column also with one node's legs on and the other's none.  Only states the
    `when` covers, each once, in a fixed order."""
    halves = leak_halves(spec)
    ks = leak_ks(len(halves[0])) if "11" in leak_levels(st) else [0]
    modes = [(k,) * len(halves) for k in ks]
    if len(halves) == 2:
        modes += [(k, 0) for k in ks if k] + [(0, k) for k in ks if k]
    out = []
    for ks_ in modes:
        for s in leak_levels(st):
            if s == "11":
                continue
            state = ["00"] * spec.legs
            for legs, k in zip(halves, ks_):
                for n, i in enumerate(legs):
                    state[i] = "11" if n < k else s
            t = tuple(state)
            if leak_covers(st, t) and t not in out:
                out.append(t)
    return out


def leak_moves(spec, st: str, state) -> list:
    """The states one move from `state`: for each node and each level present there, its lowest-numbered
    leg at that level set to each other level allowed; only states the `when` covers."""
    out = []
    for legs in leak_halves(spec):
        for x in LEG_LEVELS:
            at = [i for i in legs if state[i] == x]
            if not at:
                continue
            for y in leak_levels(st):
                if y == x:
                    continue
                t = list(state)
                t[at[0]] = y
                t = tuple(t)
                if leak_covers(st, t) and t not in out:
                    out.append(t)
    return out


def leak_search(seeds, moves, eps: float = LEAK_EPS, rounds: int = LEAK_ROUNDS, what: str = "leakage"):
    """A generator: the worst state's search.  It yields lists of states and is sent their figures (the
    same order); it returns {value, state, states (how many simulated), rounds}: the largest figure of
    every state simulated and its state (the first in order on a tie)."""
    seen = {}

    def ask(states):
        new = [s for s in states if s not in seen]
        if new:
            vals = yield new
            if len(vals) != len(new):
                raise CharError(f"{what}: {len(vals)} figures for {len(new)} states")
            seen.update(zip(new, vals))
    yield from ask(list(seeds))
    if not seen:
        raise CharError(f"{what}: no state to search from")
    cur = max(seen, key=lambda s: seen[s])
    for r in range(rounds + 1):
        near = moves(cur)
        yield from ask(near)
        nxt = max(near, key=lambda s: seen[s]) if near else None
        if nxt is None or seen[nxt] <= seen[cur] * (1 + eps):
            top = max(seen, key=lambda s: seen[s])
            return {"value": seen[top], "state": list(top), "states": len(seen), "rounds": r}
        cur = nxt
    raise CharError(f"{what}: still rising after {rounds} moves")


def state_text(state) -> str:
    """A data state for the Liberty header and the datasheet: each level with its legs, "11" first, as
    `A=1 B=1: legs 0..1; A=0 B=0: legs 2..19`."""
    parts = []
    for x in LEG_LEVELS:
        legs = [i for i, y in enumerate(state) if y == x]
        if not legs:
            continue
        runs = []
        for i in legs:
            if runs and runs[-1][1] == i - 1:
                runs[-1][1] = i
            else:
                runs.append([i, i])
        where = ", ".join(f"{a}" if a == b else f"{a}..{b}" for a, b in runs)
        parts.append(f"A={x[0]} B={x[1]}: leg{'s' if len(legs) > 1 else ''} {where}")
    return "; ".join(parts)


def _leak_states_deck(ctx, st: str, states, name: str) -> spice.Deck:
    """One column copy per data state, at the DC point of leakage state st: VDD current and OUT."""
    V = ctx.vdd
    v = f"{V:g}"
    out0 = V * LEAK_OUT[st]
    body, ns, ctl, meas = [], [], [], []
    for k, state in enumerate(states):
        tag = f"q{k}"
        drive = {"CLK": v} if LEAK_CLK[st] else {}
        for i, x in enumerate(state):
            if x[0] == "1":
                drive[f"A{i}"] = v
            if x[1] == "1":
                drive[f"B{i}"] = v
        body.append(ctx.dut(tag, drive, ctx.mid_load))
        # the keeper loop holds either level with every leg off: start where the `when` says
        ns.append(f"v({tag}_out)={out0:g}")
        ns += [f"v(x{tag}.{d.lower()})={V - out0:g}" for d in NL.internal_nets(ctx.spec)["DYN"]]
        for q, e in (("d", f"-i(V{tag}_vdd)"), ("o", f"v({tag}_out)")):
            ctl += [f"let {tag}_{q} = {e}", f"echo \"DKM {tag}_{q} = $&{tag}_{q}\""]
            meas.append(f"{tag}_{q}")
    body.append(".nodeset " + " ".join(ns))
    body += [".control", "op", *ctl, ".endc"]
    return ctx.deck(name, "\n".join(body), meas)


def _leak_job(ctx, st: str):
    """A generator: the search for leakage state st's worst data state; returns its record (pW)."""
    sp, V = ctx.spec, ctx.vdd
    what = f"{ctx.corner} {sp.name} leakage {st}"
    srch = leak_search(leak_seeds(sp, st), lambda s: leak_moves(sp, st, s), what=what)
    batch = next(srch)
    n = 0
    while True:
        vals = []
        for c in range(0, len(batch), LEAK_CHUNK):
            part = batch[c:c + LEAK_CHUNK]
            d = _leak_states_deck(ctx, st, part, f"leak_{st}_{n}")
            n += 1
            r = yield d, ctx.where(d)
            for k, state in enumerate(part):
                o = r[f"q{k}_o"]
                if (o < V - ctx.vnoise) if LEAK_OUT[st] else (o > ctx.vnoise):
                    raise CharError(f"{what}: OUT at {o:.3f} V in data state {state_text(state)}")
                vals.append(r[f"q{k}_d"] * V * 1e12)
        try:
            batch = srch.send(vals)
        except StopIteration as stop:
            return {**stop.value, "decks": n}


# ------------------------------------------------------------------------------------ constraints

def _probe_deck(ctx, kind: str, i: int, pin: str, x: float, ref_ns: float = None, name: str = None
                ) -> spice.Deck:
    """One column, datum `pin` at offset x (ns), partner 1, every other input 0, CLK at slew index i.

    setup: x = t50(CLK rise) - t50(data); hold: x = t50(data) - t50(CLK fall).  kind 'ref' is the
    early-datum reference of setup_rise (x = RANGE[1]): it measures the CLK->OUT delay.  setup_rise
    reads OUT at CLK + (1 + PUSHOUT) * ref_ns: OUT rises monotonically while CLK is high, so OUT at or
    over VDD/2 then is the same as a delay within the allowance.  setup_fall reads OUT's peak from CLK's
    rise on, hold_rise from the settled evaluation (t = 0, where m0 is OUT) on.  The result is named m.
    """
    s = ctx.spec.slews_ns[i]
    sd = ctx.mid_slew
    T, Td = ramp(s), ramp(sd)
    V = ctx.vdd
    v = f"{V:g}"
    h = V / 2
    body = []
    if kind in ("setup_rise", "setup_fall", "ref"):
        tc = 0.2 + max(T / 2, x + Td / 2)
        last = max(tc + T / 2, tc - x + Td / 2)
        if kind == "setup_rise":
            t_at = tc + (1 + PUSHOUT) * ref_ns
            tstop = max(last, t_at) + 0.05
        else:
            tstop = last + SETTLE["setup_rise" if kind == "ref" else kind]
        up = kind != "setup_fall"
        d = pwl(0.0 if up else V, V, [(tc - x, sd)])
        body.append(ctx.dut("d", {"CLK": pwl(0.0, V, [(tc, s)]), pin: d, ctx.partner(pin): v},
                            ctx.mid_load))
        if kind == "ref":
            body.append(f".measure tran m trig v(d_clk) val={h:g} rise=1 targ v(d_out) val={h:g} rise=1")
        elif kind == "setup_rise":
            body.append(f".measure tran m find v(d_out) at={t_at:.6g}n")
        else:
            body.append(f".measure tran m max v(d_out) from={tc - T / 2:.6g}n to={tstop:.6g}n")
    elif kind == "hold_rise":
        # from a settled evaluation: the DC point with CLK high, the datum's leg off, the dynamic nodes
        # high and OUT low (at 125 C a 0.8 ns evaluation leaves the bound 2.5 ps short of a 2-5 ns one)
        tc = 0.2 + max(T / 2, Td / 2 - x)
        tstop = max(tc + T / 2, tc + x + Td / 2) + SETTLE[kind]
        body.append(ctx.dut("d", {"CLK": pwl(V, V, [(tc, s)]), pin: pwl(0.0, V, [(tc + x, sd)]),
                                  ctx.partner(pin): v}, ctx.mid_load))
        body.append(".nodeset v(d_out)=0 " + " ".join(f"v(xd.{n.lower()})={V:g}"
                                                      for n in NL.internal_nets(ctx.spec)["DYN"]))
        body.append(".measure tran m0 find v(d_out) at=0")
        body.append(f".measure tran m max v(d_out) from=0 to={tstop:.6g}n")
    else:
        raise ValueError(f"unknown probe kind {kind}")
    body.append(f".tran 1p {tstop:.6g}n 0 {TMAX_PROBE}")
    return ctx.deck(name or f"{kind}_s{i}_{pin}", "\n".join(body), ["m"] + (["m0"] if kind == "hold_rise" else []))


def passes(kind: str, m: float, vdd: float, vnoise: float) -> bool:
    """The pass rule of one probe: OUT at VDD/2 or over at the allowed time (setup_rise), or the OUT
    peak under the spec's output noise limit vnoise (V; setup_fall, hold_rise)."""
    if kind == "setup_rise":
        return m >= vdd / 2
    return m < vnoise


def margin(kind: str, m: float, vdd: float, vnoise: float) -> float:
    """How far a probe passed (> 0) or failed (< 0), continuous in the offset near the bound, for the
    search to place its next probe: OUT - VDD/2 at the allowed time (setup_rise, V), ln(vnoise / peak)
    (setup_fall, hold_rise: the peak rises over decades, so its logarithm is near linear).  Its sign is
    passes()'s."""
    if kind == "setup_rise":
        g = m - vdd / 2
    else:
        g = math.log(vnoise / max(m, PK_FLOOR))
    ok = passes(kind, m, vdd, vnoise)
    return max(g, 1e-12) if ok else min(g, -1e-12)


class BoundSearch:
    """The smallest passing offset x0 in RANGE, or the range given (pass for x >= x0, fail below), to
    within RES.

    probe() gives the next offset (None when done), result(ok, margin) takes its outcome.  From the
    guess it steps away from the side it saw (first `step`, then a secant through the last two probes,
    1.25 times as far plus RES / 2, at least twice and at most eight times the last step) until it has
    both a pass and a fail; then false position between the bracket's ends with the Illinois weighting
    (an end kept twice in a row has its margin halved), a bisection after two probes that did not halve
    the bracket, and no probe closer than RES / 2 to an end.  value(): the bracket's passing end once
    it is at most RES wide.
    """

    def __init__(self, what: str, guess: float = 0.0, step: float = STEP["root"], rng: tuple = None,
                 res: float = None):
        self.what = what
        self.lo, self.hi = rng or RANGE
        self.res = res or RES
        self.x = min(max(guess, self.lo), self.hi)
        self.step = step
        self.last_step = None
        self.a = self.fa = None       # fail end: the largest failing offset seen, its margin
        self.b = self.fb = None       # pass end: the smallest passing offset seen
        self.wa = self.wb = 1.0       # Illinois weights of the ends' margins
        self.moved = None             # the end the last refining probe moved
        self.stalls = 0
        self.probes = []              # (x, ok, margin) in order
        self.done = False

    def probe(self):
        return None if self.done else self.x

    def bracketed(self) -> bool:
        return self.a is not None and self.b is not None

    def result(self, ok: bool, g: float):
        if self.done:
            raise CharError(f"{self.what}: a result after the search ended")
        x = self.x
        g = max(g, 1e-12) if ok else min(g, -1e-12)
        refining = self.bracketed()
        width = self.b - self.a if refining else None
        self.probes.append((x, ok, g))
        if ok:
            if self.b is None or x < self.b:
                self.b, self.fb, self.wb = x, g, 1.0
            end = "b"
        else:
            if self.a is None or x > self.a:
                self.a, self.fa, self.wa = x, g, 1.0
            end = "a"
        if refining:
            if end == self.moved:          # the other end kept twice: halve its weight (Illinois)
                if end == "b":
                    self.wa *= 0.5
                else:
                    self.wb *= 0.5
            self.moved = end
            self.stalls = self.stalls + 1 if self.b - self.a > width / 2 else 0
        self._plan()

    def _plan(self):
        if self.bracketed():
            if self.b <= self.a:
                raise CharError(f"{self.what}: a pass at {self.b:.5f} ns below a fail at {self.a:.5f} ns "
                                f"(the pass rule is not monotonic)")
            if self.b - self.a <= self.res:
                self.done = True
                return
        if len(self.probes) >= MAX_PROBES:
            raise CharError(f"{self.what}: no bracket of {self.res * 1000:.3g} ps after {MAX_PROBES} probes "
                            f"({self._span()})")
        if self.bracketed():
            a, b = self.a, self.b
            if self.stalls >= 2:
                c = (a + b) / 2
                self.stalls = 0
            else:
                fa, fb = self.fa * self.wa, self.fb * self.wb
                c = b - fb * (b - a) / (fb - fa)
            self.x = min(max(c, a + self.res / 2), b - self.res / 2)
            return
        x, ok, g = self.probes[-1]
        if ok and x <= self.lo:
            raise CharError(f"{self.what}: no probe failed down to {self.lo:.4f} ns: bound outside "
                            f"{(self.lo, self.hi)}")
        if not ok and x >= self.hi:
            raise CharError(f"{self.what}: no probe passed up to {self.hi:.4f} ns: bound outside "
                            f"{(self.lo, self.hi)}")
        d = -1.0 if ok else 1.0
        if self.last_step is None:
            dist = self.step
        else:
            dist = 2 * self.last_step
            x0, _, g0 = self.probes[-2]
            slope = (g - g0) / (x - x0)
            if slope > 0:                   # the margin grows with the offset, as it should
                dist = min(max(dist, 1.25 * abs(g / slope) + self.res / 2), 8 * self.last_step)
        self.last_step = dist
        self.x = min(max(x + d * dist, self.lo), self.hi)

    def _span(self) -> str:
        return f"fail end {self.a}, pass end {self.b}"

    def value(self) -> float:
        if not self.done:
            raise CharError(f"{self.what}: the search has not ended ({self._span()})")
        return self.b


def _search_job(ctx, kind: str, i: int, pin: str, guess: float, step: float, ref_ns: float = None):
    """A generator: the probes of one BoundSearch, each its own deck; returns the figure's record."""
    srch = BoundSearch(f"{ctx.corner} {ctx.spec.name} {kind} {pin} CLK slew {ctx.spec.slews_ns[i]}",
                       guess, step)
    n = 0
    while srch.probe() is not None:
        x = srch.probe()
        d = _probe_deck(ctx, kind, i, pin, x, ref_ns, name=f"{kind}_s{i}_{pin}_p{n}")
        r = yield d, ctx.where(d)
        if r.get("m0", 0.0) >= ctx.vnoise:
            raise CharError(f"{srch.what}: the evaluate state starts with OUT at {r['m0']:.3f} V")
        m = r["m"]
        srch.result(passes(kind, m, ctx.vdd, ctx.vnoise), margin(kind, m, ctx.vdd, ctx.vnoise))
        n += 1
    return {"value": srch.value(), "probes": n, "bracket": [srch.a, srch.b]}


# ------------------------------------------------------------------ clock pulse widths and period

PULSE_LEVEL = 0.9          # OUT (evaluate) and every DYN (precharge) must reach this fraction of VDD
PULSE_RANGE = (0.005, 4.0)  # ns, where a minimum pulse width must lie
PERIOD_RANGE = (0.01, 8.0)  # ns, where a minimum period must lie
PULSE_RES = 0.002           # ns: the widest final bracket of a pulse or period search (its figures are
                            # judged 5 % apart, not to the constraint searches' 0.78 ps)
PULSE_GUARD = 0.02          # each pulse figure is its bracket's passing end plus 2 %: at the bound itself
                            # a node sits at its level, where another bench's time steps decide the side
TMAX_PULSE = "5p"           # largest time step of a pulse deck
SETTLE_PULSE = 0.6          # ns simulated after the last CLK edge of a pulse deck
PULSES = ("mpw_high", "mpw_low", "min_period")
LEG_PULSES = ("mpw_high", "min_period")   # one leg alone evaluates: searched for each arc leg


def clock_wave(v0: float, vdd: float, crossings, slew: float) -> str:
    """PWL of a clock starting at level v0 that crosses VDD/2 at each given time (ns, alternately away
    from v0 and back), each edge a linear ramp of 20-80 % time slew; where two crossings lie closer than
    a whole ramp the wave turns at their midpoint without reaching the rail (a pulse narrower than its
    edges, as a slow clock's narrowest pulse is)."""
    T = ramp(slew)
    rail = (v0, vdd - v0)
    pts = [(0.0, v0)]
    if crossings[0] - T / 2 <= 0:
        raise CharError("the first clock edge starts before t = 0")
    pts.append((crossings[0] - T / 2, v0))
    for k, c in enumerate(crossings):
        toward = rail[(k + 1) % 2]            # the level this edge heads for
        sign = 1.0 if toward > rail[k % 2] else -1.0
        nxt = crossings[k + 1] if k + 1 < len(crossings) else None
        if nxt is not None and nxt <= c:
            raise CharError("clock crossings must rise strictly")
        if nxt is None or nxt - c >= T:
            pts.append((c + T / 2, toward))
            if nxt is not None:
                pts.append((nxt - T / 2, toward))
        else:
            m = (c + nxt) / 2
            pts.append((m, vdd / 2 + sign * vdd * (m - c) / T))
    return "PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")"


def _dyn(ctx) -> list:
    return [d.lower() for d in NL.internal_nets(ctx.spec)["DYN"]]


def _pulse_deck(ctx, kind: str, i: int, w: float, name: str = None, leg: int = 0) -> spice.Deck:
    """One column, CLK at slew index i, OUT at the largest load of the tables; `leg` is the one leg on
    alone (mpw_high, ref_high, min_period's second evaluation).
    mpw_high: that leg on from the start (a settled precharge), CLK high for w (50 % to 50 %); m = OUT's
    peak from CLK's rise on.  mpw_low: every leg on from a settled evaluation (DYN low, OUT high), CLK
    low for w; y<k> = the peak of dynamic node k from CLK's fall to its next rise's 50 % point.
    min_period: a 50 % duty clock of period w, three evaluations: every leg on, then the leg alone, then
    none; the data change a quarter period after each CLK fall (as the block's falling-edge launch flops
    give them); o1, o2 = OUT's peaks in the first two evaluations (to the next rise), o3 = OUT at the end
    of the third (CLK's fall), d<c>_<k> = the peak of dynamic node k in precharge c (c = 1, 2)."""
    s = ctx.spec.slews_ns[i]
    T = ramp(s)
    V = ctx.vdd
    v = f"{V:g}"
    load = ctx.spec.loads_pf[-1]
    t1 = 0.2 + T / 2
    body, meas = [], []
    dyn = _dyn(ctx)
    if kind == "mpw_high":
        tstop = t1 + w + T / 2 + SETTLE_PULSE
        body.append(ctx.dut("d", {"CLK": clock_wave(0.0, V, [t1, t1 + w], s), f"A{leg}": v, f"B{leg}": v},
                            load))
        body.append(f".measure tran m max v(d_out) from={t1:.6g}n to={tstop:.6g}n")
        meas.append("m")
    elif kind == "mpw_low":
        tstop = t1 + w + T / 2 + 0.05
        drive = {p: v for p in ctx.data}
        drive["CLK"] = clock_wave(V, V, [t1, t1 + w], s)
        body.append(ctx.dut("d", drive, load))
        body.append(".nodeset v(d_out)=" + v + " " + " ".join(f"v(xd.{d})=0" for d in dyn))
        body.append(".measure tran m0 find v(d_out) at=0")
        meas.append("m0")
        for k, d in enumerate(dyn):
            body.append(f".measure tran y{k} max v(xd.{d}) from={t1:.6g}n to={t1 + w:.6g}n")
            meas.append(f"y{k}")
    elif kind == "min_period":
        P = w
        rises = [t1 + k * P for k in range(3)]
        falls = [r + P / 2 for r in rises]
        cross = [x for pair in zip(rises, falls) for x in pair]
        tstop = falls[-1] + T / 2 + SETTLE_PULSE
        sd = min(ctx.mid_slew, 0.6 * P / 4)       # a data edge fits in a quarter period
        drive = {"CLK": clock_wave(0.0, V, cross, s)}
        for p in ctx.data:
            alone = p[1:] == str(leg)
            drive[p] = pwl(V, V, [(falls[1 if alone else 0] + P / 4, sd)])
        body.append(ctx.dut("d", drive, load))
        for c in range(2):
            body.append(f".measure tran o{c + 1} max v(d_out) from={rises[c]:.6g}n to={rises[c + 1]:.6g}n")
            meas.append(f"o{c + 1}")
        # the third evaluation reads OUT where the block's latch closes: OUT may still be falling from the
        # second one when it starts (a slow precharge edge, not a false evaluation)
        body.append(f".measure tran o3 find v(d_out) at={falls[2]:.6g}n")
        meas.append("o3")
        for c in range(2):
            for k, d in enumerate(dyn):
                body.append(f".measure tran d{c + 1}_{k} max v(xd.{d}) from={falls[c]:.6g}n "
                            f"to={rises[c + 1]:.6g}n")
                meas.append(f"d{c + 1}_{k}")
    elif kind in ("ref_high", "ref_low"):
        # the search's starting guess: the same start with one CLK edge and no second, the time from its
        # 50 % point to OUT (ref_high) or the last dynamic node (ref_low) at PULSE_LEVEL * VDD
        lvl = PULSE_LEVEL * V
        tstop = t1 + 4.0
        if kind == "ref_high":
            body.append(ctx.dut("d", {"CLK": clock_wave(0.0, V, [t1], s), f"A{leg}": v, f"B{leg}": v}, load))
            body.append(f".measure tran t0 when v(d_out)={lvl:g} rise=1")
            meas.append("t0")
        else:
            drive = {p: v for p in ctx.data}
            drive["CLK"] = clock_wave(V, V, [t1], s)
            body.append(ctx.dut("d", drive, load))
            body.append(".nodeset v(d_out)=" + v + " " + " ".join(f"v(xd.{d})=0" for d in dyn))
            for k, d in enumerate(dyn):
                body.append(f".measure tran t{k} when v(xd.{d})={lvl:g} rise=1")
                meas.append(f"t{k}")
        body.append(f".measure tran tclk when v(d_clk)={V / 2:g} cross=1")
        meas.append("tclk")
    else:
        raise ValueError(f"unknown pulse kind {kind}")
    body.append(f".tran 1p {tstop:.6g}n 0 {TMAX_PULSE}")
    return ctx.deck(name or f"{kind}_s{i}", "\n".join(body), meas)


def _ref_time(r: dict) -> float:
    """ns from the reference run's CLK edge to its last node at the level."""
    return max(v for k, v in r.items() if re.fullmatch(r"t\d+", k)) * 1e9 - r["tclk"] * 1e9


def _pulse_guess(kind: str, t: float) -> tuple:
    """(guess, first step) of a pulse search from its reference time t (ns): OUT goes on rising for a
    while after CLK falls, so the high pulse lies near 0.8 t (0.76-0.80 measured on the 32-leg column at
    slow); the low pulse near t itself, the period (t: 2.2 times the larger pulse width) likewise."""
    g = 0.8 * t if kind == "mpw_high" else t
    return g, 0.05 * g


def pulse_margins(kind: str, r: dict, vdd: float, vnoise: float) -> list:
    """Each criterion of a pulse probe as a margin in V (>= 0: met): OUT or DYN at least PULSE_LEVEL *
    VDD where it must rise, OUT under vnoise where it must stay low."""
    lvl = PULSE_LEVEL * vdd
    if kind == "mpw_high":
        return [r["m"] - lvl]
    if kind == "mpw_low":
        return [r[k] - lvl for k in sorted(r) if re.fullmatch(r"y\d+", k)]
    if kind == "min_period":
        return ([r["o1"] - lvl, r["o2"] - lvl, vnoise - r["o3"]]
                + [r[k] - lvl for k in sorted(r) if re.fullmatch(r"d\d_\d+", k)])
    raise ValueError(kind)


def pulse_passes(kind: str, r: dict, vdd: float, vnoise: float) -> bool:
    return min(pulse_margins(kind, r, vdd, vnoise)) >= 0


def _pulse_job(ctx, kind: str, i: int, guess: float, step: float, leg: int = 0):
    """A generator: the probes of one pulse-width or period search (`leg` the one leg on alone where
    the kind has one); returns its record."""
    rng = PERIOD_RANGE if kind == "min_period" else PULSE_RANGE
    alone = f" leg {leg}" if kind in LEG_PULSES else ""
    srch = BoundSearch(f"{ctx.corner} {ctx.spec.name} {kind}{alone} CLK slew {ctx.spec.slews_ns[i]}", guess,
                       step, rng, PULSE_RES)
    n = 0
    while srch.probe() is not None:
        x = srch.probe()
        d = _pulse_deck(ctx, kind, i, x, name=f"{kind}_s{i}" + (f"_leg{leg}" if alone else "") + f"_p{n}",
                        leg=leg)
        r = yield d, ctx.where(d)
        if kind == "mpw_low" and r["m0"] < ctx.vdd - ctx.vnoise:
            raise CharError(f"{srch.what}: the evaluate state starts with OUT at {r['m0']:.3f} V")
        g = min(pulse_margins(kind, r, ctx.vdd, ctx.vnoise))
        srch.result(g >= 0, g)
        n += 1
    return {"value": srch.value() * (1 + PULSE_GUARD), "probes": n, "bracket": [srch.a, srch.b]}


def _one(ctx, deck):
    """A generator for a single deck: returns its results."""
    r = yield deck, ctx.where(deck)
    return r


# ------------------------------------------------------------------------------------------- driver

METHOD = {"range_ns": list(RANGE), "resolution_ns": RES, "max_probes": MAX_PROBES, "glitch": "spec vout_noise",
          "pushout": PUSHOUT, "search": "bracket, false position (Illinois), bisection on stall",
          "steps_ns": STEP, "hold_from": "settled evaluation (DC, CLK high)", "tmax": TMAX,
          "tmax_probe": TMAX_PROBE, "edge_window_ns": EDGE_WINDOW, "settle_ns": SETTLE,
          "clk_to_out": "each arc leg alone on (arc_legs: the representatives), every entry the largest over "
                        "them; energy less the DC current of the leg's own state",
          "pulse": {"level": PULSE_LEVEL, "one_leg": "each arc leg alone, the largest over them",
                    "range_ns": list(PULSE_RANGE), "period_range_ns": list(PERIOD_RANGE),
                    "settle_ns": SETTLE_PULSE, "load": "largest", "resolution_ns": PULSE_RES,
                    "guard": PULSE_GUARD, "tmax": TMAX_PULSE,
                    "period": "50 % duty, three evaluations, slowest CLK slew"},
          # figures made under other simulator options are another method's (stale)
          "options": spice.OPTIONS}


def spec_record(spec) -> dict:
    """The spec's values (not its file name), as they read back from JSON."""
    d = asdict(spec)
    d.pop("source", None)
    return json.loads(json.dumps(d, sort_keys=True))


def made_from(spec, kind: str, text: str) -> dict:
    """What a column-corner's figures were made from: a JSON holding other values is stale."""
    return {"netlist": kind, "netlist_sha256": hashlib.sha256(text.encode()).hexdigest(),
            "spec": spec_record(spec), "method": json.loads(json.dumps(METHOD, sort_keys=True)),
            "leakage_method": json.loads(json.dumps(LEAK_METHOD, sort_keys=True)),
            "representatives": {str(k): v for k, v in representatives(spec).items()}}


def figures_path(run_root, corner: str, cell: str) -> Path:
    return Path(run_root) / corner / f"{cell}.json"


def _jobs_for(ctx) -> list:
    """Every job of one column at one corner."""
    sp, c = ctx.spec, ctx.corner
    key = (c, sp.name)
    n_s = len(sp.slews_ns)
    mid = n_s // 2
    cost = float(sp.legs)
    J = spice.Job
    jobs = []
    legs = arc_legs(sp)
    for i in range(n_s):
        for j in range(len(sp.loads_pf)):
            for leg in legs:
                jobs.append(J(key + ("timing", i, j, leg), lambda d=_timing_deck(ctx, i, j, leg): _one(ctx, d), (),
                              cost))
        jobs.append(J(key + ("clock", i), lambda d=_clock_deck(ctx, i): _one(ctx, d), (), cost))
    jobs.append(J(key + ("arcdc",), lambda d=_arc_dc_deck(ctx): _one(ctx, d), (), cost))
    for k, pins in enumerate(pincap_groups(ctx)):
        jobs.append(J(key + ("pincap", k), lambda d=_pincap_deck(ctx, k, pins): _one(ctx, d), (), cost))
    jobs.append(J(key + ("leak",), lambda d=_leak_deck(ctx): _one(ctx, d), (), cost))
    for st in LEAK_STATES:
        jobs.append(J(key + ("leakage", st), lambda st=st: _leak_job(ctx, st), (), cost))
    reps = list(representatives(sp))
    far = reps[0]
    for p in rep_pins(sp):
        for i in range(n_s):
            jobs.append(J(key + ("ref", p, i),
                          lambda d=_probe_deck(ctx, "ref", i, p, RANGE[1], name=f"ref_s{i}_{p}"): _one(ctx, d),
                          (), cost))

    def search(kd, i, p, guides, start_at):
        """start_at(*guide records) -> (guess, first step)."""
        deps = tuple(key + ("search", kd, q, s) for q, s in guides)
        if kd == "setup_rise":
            deps += (key + ("ref", p, i),)

        def start(*vals):
            g, step = start_at(*vals[:len(guides)])
            ref = vals[-1]["m"] * 1e9 if kd == "setup_rise" else None
            return _search_job(ctx, kd, i, p, g, step, ref)
        return J(key + ("search", kd, p, i), start, deps, cost)

    # clock pulse widths at every CLK slew, each from the time its one-edge reference run takes to reach
    # the level (the high pulse: leg 0's; the other arc legs' from their guide's final bracket); then
    # the shortest period from twice the larger pulse width, likewise per arc leg
    def from_guide(kd, i, leg):
        g = guide_leg(sp, leg)
        return J(key + ("pulse", kd, i, leg),
                 lambda r: _pulse_job(ctx, kd, i, r["bracket"][1], r["bracket"][1] - r["bracket"][0], leg),
                 (key + ("pulse", kd, i, g),), cost)

    for kd in ("mpw_high", "mpw_low"):
        at = (legs[0],) if kd in LEG_PULSES else ()
        for i in range(n_s):
            ref = f"ref_{kd[4:]}"
            jobs.append(J(key + ("pulseref", kd, i),
                          lambda d=_pulse_deck(ctx, ref, i, 0.0, name=f"{ref}_s{i}"): _one(ctx, d), (), cost))
            jobs.append(J(key + ("pulse", kd, i) + at,
                          lambda r, kd=kd, i=i: _pulse_job(ctx, kd, i, *_pulse_guess(kd, _ref_time(r))),
                          (key + ("pulseref", kd, i),), cost))
            if at:
                jobs += [from_guide(kd, i, leg) for leg in legs[1:]]
    # the period at the slowest CLK slew only, where it is longest (a test shows the fastest slew's is
    # shorter): one figure for every slew
    last = n_s - 1
    jobs.append(J(key + ("pulse", "min_period", last, legs[0]),
                  lambda h, lo: _pulse_job(ctx, "min_period", last,
                                           *_pulse_guess("min_period", 2.2 * max(h["value"], lo["value"]))),
                  (key + ("pulse", "mpw_high", last, legs[0]), key + ("pulse", "mpw_low", last)), cost))
    jobs += [from_guide("min_period", last, leg) for leg in legs[1:]]
    A, B = f"A{far}", f"B{far}"
    for kd in KINDS:
        # leg 0's A pin at the middle slew first, from nothing; leg 0's other searches from that figure
        jobs.append(search(kd, mid, A, [], lambda: (0.0, STEP["root"])))
        jobs.append(search(kd, mid, B, [(A, mid)], lambda a: (a["value"], STEP["pin"])))
        for i in range(n_s):
            if i == mid:
                continue
            jobs.append(search(kd, i, A, [(A, mid)], lambda a: (a["value"], STEP["slew"])))
            # B at this slew: its middle-slew figure moved as A moved from the middle slew
            jobs.append(search(kd, i, B, [(A, i), (A, mid), (B, mid)],
                               lambda ai, am, bm: (bm["value"] + ai["value"] - am["value"], STEP["pin"])))
        # the other legs from a guide's final bracket (leg 0; in the upper half of two, that half's
        # nearest leg N/2 for the others): a leg that behaves like its guide ends in two probes
        for leg in reps[1:]:
            guide = sp.legs // 2 if sp.halves == 2 and leg > sp.legs // 2 else far
            for k in "AB":
                for i in range(n_s):
                    jobs.append(search(kd, i, f"{k}{leg}", [(f"{k}{guide}", i)],
                                       lambda g: (g["bracket"][1], g["bracket"][1] - g["bracket"][0])))
    return jobs


def characterize_library(specs, corners, run_root, jobs: int = 2, netlists: dict = None, log=None) -> dict:
    """Every column at every corner in one pool; {corner: {cell: figures}}, each also written to
    run_root/<corner>/<cell>.json with what it was made from.  Results do not depend on jobs."""
    kit.root()
    root = Path(run_root)
    ctxs = []
    for sp in specs:
        kind, text = netlist_source(sp, (netlists or {}).get(sp.name))
        for c in corners:
            ctxs.append(Ctx(sp, c, text, kind, root / c / sp.name))
    all_jobs = []
    # biggest column first (cost), then in the order given
    for ctx in sorted(ctxs, key=lambda x: -x.spec.legs):
        all_jobs += _jobs_for(ctx)
    for ctx in ctxs:          # no run folder of an earlier run left beside this run's
        if ctx.run_dir.is_dir():
            shutil.rmtree(ctx.run_dir)
    t0, r0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    stats = {}
    vals = spice.run_jobs(all_jobs, jobs, stats)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime + r1.ru_stime) - (r0.ru_utime + r0.ru_stime)
    if log:
        n = sum(v["probes"] for k, v in vals.items() if k[2] == "search")
        log(f"char: {len(ctxs)} column-corners, {len(all_jobs)} jobs, {sum(d for d, _ in stats.values())} "
            f"ngspice runs ({n} constraint probes): {time.time() - t0:.1f} s wall, {cpu:.1f} s ngspice CPU "
            f"with {jobs} jobs")
        for ctx in ctxs:
            part = {}
            for k, (d, sec) in stats.items():
                if k[:2] == (ctx.corner, ctx.spec.name):
                    g = "constraints" if k[2] in ("search", "ref") else "clock pulses" if k[2] == "pulse" \
                        else k[2]
                    nd, ns = part.get(g, (0, 0.0))
                    part[g] = (nd + d, ns + sec)
            log(f"char: {ctx.spec.name} {ctx.corner}: " + ", ".join(
                f"{g} {d} runs {sec:.0f} s" for g, (d, sec) in sorted(part.items())))
    chs = [_collect(ctx, vals) for ctx in ctxs]     # every figure checked before any file is written
    out = {}
    for ctx, ch in zip(ctxs, chs):
        ch["made_from"] = made_from(ctx.spec, ctx.kind, ctx.netlist)
        p = figures_path(root, ctx.corner, ctx.spec.name)
        p.parent.mkdir(parents=True, exist_ok=True)
        tmp = p.with_suffix(".json.tmp")
        tmp.write_text(json.dumps(ch, indent=1, sort_keys=True) + "\n")
        tmp.replace(p)
        out.setdefault(ctx.corner, {})[ctx.spec.name] = ch
    return out


def characterize(spec, corner: str, run_root, netlist=None, jobs: int = 2) -> dict:
    """Every figure of one column at one corner (see the module text for what each one is)."""
    nl = {spec.name: netlist} if netlist else None
    return characterize_library([spec], [corner], run_root, jobs, nl)[corner][spec.name]


def netlists_beside(run_root, specs) -> dict:
    """{cell: netlist} of the columns whose extraction lies beside run_root (<build>/char and <build>/pex,
    as the CLI lays them out under --out); the others are left to netlist_source's default."""
    pex = Path(run_root).resolve().parent / "pex"
    return {sp.name: pex / f"{sp.name}.spice" for sp in specs if (pex / f"{sp.name}.spice").is_file()}


def load_figures(spec, corner: str, run_root, netlist=None) -> dict:
    """A column-corner's figures from run_root, refused (FileNotFoundError) when missing or made from
    another netlist, spec or method than the present ones."""
    p = figures_path(run_root, corner, spec.name)
    if not p.is_file():
        raise FileNotFoundError(f"no characterization of {spec.name} at {corner}: {p}")
    ch = json.loads(p.read_text())
    kind, text = netlist_source(spec, netlist)
    want = made_from(spec, kind, text)
    got = ch.get("made_from", {})
    for k in want:
        if got.get(k) != want[k]:
            raise FileNotFoundError(f"stale characterization {p}: made from another {k}")
    if ch.get("cell") != spec.name or ch.get("corner") != corner:
        raise FileNotFoundError(f"stale characterization {p}: holds {ch.get('cell')} at {ch.get('corner')}")
    return ch


def _collect(ctx, vals) -> dict:
    spec, c, V = ctx.spec, ctx.corner, ctx.vdd
    key = (c, spec.name)
    n_s = len(spec.slews_ns)
    lr = vals[key + ("leak",)]
    dc = {}
    for k, st in enumerate(_DC_STATES):
        o = lr[f"k{k}_o"]
        if o > ctx.vnoise:
            raise CharError(f"{c} {spec.name}: DC state {st} has OUT at {o:.3f} V")
        dc[st] = (lr[f"k{k}_d"], lr[f"k{k}_s"])
    ch = {"cell": spec.name, "corner": c, "model": S.CORNERS[c][0], "vdd": V, "temp": ctx.temp,
          "netlist": ctx.kind, "slews": list(spec.slews_ns), "loads": list(spec.loads_pf)}
    legs = arc_legs(spec)
    ad = vals[key + ("arcdc",)]
    static = {}
    for leg in legs:
        for st, clk in ARC_DC:
            o = ad[f"a{leg}{st}_o"]
            if (clk and o < V - ctx.vnoise) or (not clk and o > ctx.vnoise):
                raise CharError(f"{c} {spec.name}: DC state {st} with leg {leg} on has OUT at {o:.3f} V")
            static[(leg, st)] = (ad[f"a{leg}{st}_d"], ad[f"a{leg}{st}_s"])
    # each arc leg's own tables, then every entry the worst (largest) over the legs
    per = {k: {leg: [] for leg in legs} for k in ARC_KEYS}
    ch["clk_rise_power"], ch["clk_fall_power"] = [], []
    for i in range(n_s):
        _t1, _t2, w1, w2 = _windows(spec.slews_ns[i])
        w1, w2 = w1[1] - w1[0], w2[1] - w2[0]
        for leg in legs:
            rows = {k: [] for k in ARC_KEYS}
            for j, cl in enumerate(spec.loads_pf):
                r = vals[key + ("timing", i, j, leg)]
                t = f"l{j}"
                rows["cell_rise"].append(r[f"{t}_dr"] * 1e9)
                rows["cell_fall"].append(r[f"{t}_df"] * 1e9)
                rows["rise_transition"].append(r[f"{t}_tr"] * 1e9)
                rows["fall_transition"].append(r[f"{t}_tf"] * 1e9)
                rows["rise_power"].append(_energy(r, t, "1", w1, V, cl, static[(leg, "eval")]))
                rows["fall_power"].append(_energy(r, t, "2", w2, V, cl, static[(leg, "pre")]))
            for k, row in rows.items():
                per[k][leg].append(row)
        r = vals[key + ("clock", i)]
        if r["n_pk"] >= ctx.vnoise:
            raise CharError(f"{c} {spec.name}: OUT rose to {r['n_pk']:.3f} V with every leg off")
        ch["clk_rise_power"].append(_energy(r, "n", "1", w1, V, 0.0, dc["eval_off"]))
        ch["clk_fall_power"].append(_energy(r, "n", "2", w2, V, 0.0, dc["precharge"]))
        if i == n_s // 2:
            clk_cap = [-r["n_qcr"] / V * 1e12, r["n_qcf"] / V * 1e12]
    caps = {"CLK": clk_cap}
    for k, pins in enumerate(pincap_groups(ctx)):
        pr = vals[key + ("pincap", k)]
        for p in pins:
            t = f"c{p.lower()}"
            if pr[f"{t}_pk"] >= ctx.vnoise:
                raise CharError(f"{c} {spec.name}: OUT moved while measuring the capacitance of {p}")
            caps[p] = [-pr[f"{t}_qr"] / V * 1e12, pr[f"{t}_qf"] / V * 1e12]
    for k in ARC_KEYS:
        ch[k] = worst_of_legs(per[k])
    ch["arc_legs"] = {k: {str(leg): per[k][leg] for leg in legs} for k in ARC_KEYS}
    ch["pin_cap"] = caps
    # each state's figure: the worst over the data states its `when` covers, with that state; the cell's:
    # the largest of the three (the worst over every state of the cell)
    lk = {st: vals[key + ("leakage", st)] for st in LEAK_STATES}
    ch["leakage"] = {st: lk[st]["value"] for st in LEAK_STATES}
    ch["leakage_state"] = {st: lk[st]["state"] for st in LEAK_STATES}
    ch["leakage_search"] = {st: {k: lk[st][k] for k in ("states", "rounds", "decks")} for st in LEAK_STATES}
    ch["leakage_when"] = leak_when(spec)
    ch["cell_leakage"] = max(ch["leakage"].values())
    # the pulses one leg alone must meet: each arc leg's own, and the worst (largest) over them
    ch["pulse_legs"] = {"mpw_high": {str(leg): [vals[key + ("pulse", "mpw_high", i, leg)]["value"]
                                                for i in range(n_s)] for leg in legs},
                        "min_period": {str(leg): vals[key + ("pulse", "min_period", n_s - 1, leg)]["value"]
                                       for leg in legs}}
    ch["mpw_high"] = worst_of_legs(ch["pulse_legs"]["mpw_high"])
    ch["mpw_low"] = [vals[key + ("pulse", "mpw_low", i)]["value"] for i in range(n_s)]
    ch["min_period"] = worst_of_legs(ch["pulse_legs"]["min_period"])
    ch["min_period_slew"] = spec.slews_ns[-1]
    ch["pulse_probes"] = sum(v["probes"] for k, v in vals.items() if k[:3] == key + ("pulse",))
    ch["constraint_data_slew"] = ctx.mid_slew
    ch["constraint_load"] = ctx.mid_load
    ch["constraint_resolution"] = RES
    ch["representatives"] = {str(k): v for k, v in representatives(spec).items()}
    reps = rep_pins(spec)
    ch["setup_ref_delay"] = {p: [vals[key + ("ref", p, i)]["m"] * 1e9 for i in range(n_s)] for p in reps}
    ch["constraint_legs"] = {}
    ch["constraint_probes"] = {}
    for kd in KINDS:
        per = {p: [vals[key + ("search", kd, p, i)]["value"] for i in range(n_s)] for p in reps}
        ch["constraint_legs"][kd] = per
        ch["constraint_probes"][kd] = sum(vals[key + ("search", kd, p, i)]["probes"]
                                          for p in reps for i in range(n_s))
        # every pin takes, slew by slew, the worst (largest) value over the representatives of its kind
        worst = {k: [max(per[p][i] for p in reps if p[0] == k) for i in range(n_s)] for k in "AB"}
        ch[kd] = {p: list(worst[p[0]]) for p in ctx.data}
    return ch
