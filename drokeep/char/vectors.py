"""Function check of a column: a vector set, one clock cycle per vector, run as an ngspice transient on
a netlist of the column, with OUT read as a logic value near the end of every precharge and every
evaluate phase.  The same vectors and sample times drive the Verilog model in Icarus (icarus_phases).

Netlist: the extracted column build/pex/<cell>.spice when it exists (same subckt name and pin order as
netlist.column_pins), else the schematic composed from the slice CDLs (cdl/*.cdl), or any netlist text
a caller gives.

Every ngspice run goes through drokeep.char.spice.run: its own run folder, the kit's .spiceinit copied
beside the deck with `set num_threads=1`, kit.spice_env() (PDK=ihp-sg13g2, OMP_NUM_THREADS=1), the
project's fixed options.
"""
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from .. import netlist as NL
from .. import entry
from .. import spec as S
from . import spice as SP

ROOT = Path(__file__).resolve().parent.parent.parent


def build_root() -> Path:
    """build/ in the repository, or $DROKEEP_BUILD (as the CLI)."""
    env = os.environ.get("DROKEEP_BUILD")
    return Path(env) if env else ROOT / "build"


# logic thresholds, fractions of VDD: at or under LO is 0, at or over HI is 1, anything between is X
LO, HI = 0.20, 0.80
PERIOD_NS = 2.0          # one vector = one cycle: CLK low (precharge) then CLK high (evaluate)
SAMPLE_BEFORE_NS = 0.10  # samples this long before the 50 % point of the next CLK edge
STEP_NS = 0.005          # ngspice max step (KIT: 1 ps vs 5 ps differ < 0.1 ps)


@dataclass(frozen=True)
class Vector:
    name: str
    a: tuple
    b: tuple
    evaluate: bool = True   # False: CLK stays low through the whole cycle

    def out(self) -> int:
        """The function: evaluate gives OR_i (A_i AND B_i); precharge gives 0."""
        return int(self.evaluate and any(x and y for x, y in zip(self.a, self.b)))


def vector_set(spec) -> list[Vector]:
    """Precharge, each leg on alone, all off, A_i alone, B_i alone, all on."""
    n = spec.legs
    one = lambda i: tuple(int(k == i) for k in range(n))  # noqa: E731
    zero, ones = (0,) * n, (1,) * n
    v = [Vector("precharge", ones, ones, evaluate=False)]  # every leg on, but CLK never rises: OUT stays 0
    v += [Vector(f"leg{i}", one(i), one(i)) for i in range(n)]
    v.append(Vector("all_off", zero, zero))
    v += [Vector(f"A{i}_alone", one(i), zero) for i in range(n)]
    v += [Vector(f"B{i}_alone", zero, one(i)) for i in range(n)]
    v.append(Vector("all_on", ones, ones))
    return v


def expected(vectors) -> list[tuple[str, str, str]]:
    """(vector, phase, '0'/'1') for every precharge ('pre') and evaluate ('eva') phase."""
    out = []
    for v in vectors:
        out.append((v.name, "pre", "0"))
        out.append((v.name, "eva", str(v.out())))
    return out


def classify(volts: float, vdd: float) -> str:
    """A sampled OUT as a logic value: '0' at or under 20 % VDD, '1' at or over 80 %, else 'X'."""
    if volts <= LO * vdd:
        return "0"
    if volts >= HI * vdd:
        return "1"
    return "X"


# ---------------------------------------------------------------- schedule (shared by ngspice and Icarus)

def conditions(spec) -> dict:
    """CLK and data ramps (0-100 % from the spec's middle 20-80 % slew) and the OUT load (middle load)."""
    slew = spec.slews_ns[len(spec.slews_ns) // 2]
    load = spec.loads_pf[len(spec.loads_pf) // 2]
    return {"slew_ns": slew, "ramp_ns": slew / (HI - LO), "load_pf": load}


def schedule(spec, vectors) -> dict:
    """Edge times (50 % points, ns) of CLK and of every input, and the sample times of every phase."""
    T = PERIOD_NS
    clk = []                                   # (t50, new value)
    pins = {p: [] for p in NL.column_pins(spec) if p[0] in "AB"}
    samples = []                               # (t, vector, phase)
    prev = None
    for k, v in enumerate(vectors):
        t0 = k * T
        for i in range(spec.legs):
            for p, val in ((f"A{i}", v.a[i]), (f"B{i}", v.b[i])):
                if prev is None:
                    pins[p].append((0.0, val))
                elif val != pins[p][-1][1]:
                    pins[p].append((t0 + T / 4, val))
        if v.evaluate:
            clk.append((t0 + T / 2, 1))
            clk.append((t0 + T, 0))
        samples.append((round(t0 + T / 2 - SAMPLE_BEFORE_NS, 6), v.name, "pre"))
        samples.append((round(t0 + T - SAMPLE_BEFORE_NS, 6), v.name, "eva"))
        prev = v
    return {"clk": clk, "pins": pins, "samples": samples, "t_end": len(vectors) * T + T / 2}


def _pwl(edges, v_hi, ramp, init=0) -> str:
    pts = [(0.0, init * v_hi)]
    for t50, val in edges:
        if t50 == 0.0:
            pts = [(0.0, val * v_hi)]
            continue
        a, b = t50 - ramp / 2, t50 + ramp / 2
        pts.append((a, (1 - val) * v_hi))
        pts.append((b, val * v_hi))
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


# ---------------------------------------------------------------- netlists

def dut_netlist(spec, netlist=None, what="given") -> tuple[str, str]:
    """(ngspice text of the column subckt, what it is): the given text, else the extracted column, else
    the schematic composed from the slice CDLs."""
    if netlist is not None:
        return netlist, what
    pex = build_root() / "pex" / f"{spec.name}.spice"
    if pex.exists():
        return pex.read_text(), f"extracted ({pex})"
    return NL.spice_from_cdl(NL.column_cdl(spec)), "schematic (cdl/*.cdl)"


# ---------------------------------------------------------------- ngspice

def deck(spec, corner: str, dut: str, vectors, what: str = "") -> SP.Deck:
    """The transient of the vector set on the column (dut.spice beside the deck)."""
    _model, vdd, _temp = S.CORNERS[corner]
    c = conditions(spec)
    sch = schedule(spec, vectors)
    pins = NL.column_pins(spec)
    L = [f"* vector check of {spec.name}: {what}",
         ".include dut.spice",
         f"VVDD VDD 0 {vdd}",
         "VVSS VSS 0 0",
         f"VCLK CLK 0 {_pwl(sch['clk'], vdd, c['ramp_ns'])}"]
    for p, edges in sch["pins"].items():
        L.append(f"V{p} {p} 0 {_pwl(edges, vdd, c['ramp_ns'])}")
    L.append(f"XDUT {' '.join(pins)} {spec.name}")
    L.append(f"COUT OUT 0 {c['load_pf']}p")
    L.append(f".tran {STEP_NS}n {sch['t_end']:.6g}n 0 {STEP_NS}n")
    names = []
    for k, (t, vn, ph) in enumerate(sch["samples"]):
        names.append(f"s{k:03d}")
        L.append(f".meas tran s{k:03d} find v(OUT) at={t:.6g}n")
    half = vdd / 2
    for k, v in enumerate(vectors):
        if v.name.startswith("leg"):
            t0 = k * PERIOD_NS
            te = t0 + PERIOD_NS / 2 + 0.2
            L.append(f".meas tran r_{v.name} trig v(CLK) val={half} td={t0}n rise=1 "
                     f"targ v(OUT) val={half} td={t0}n rise=1")
            L.append(f".meas tran f_{v.name} trig v(CLK) val={half} td={te:.6g}n fall=1 "
                     f"targ v(OUT) val={half} td={te:.6g}n fall=1")
            names += [f"r_{v.name}", f"f_{v.name}"]
    return SP.Deck(name="vectors", corner=corner, body="\n".join(L) + "\n", measures=tuple(names),
                   files={"dut.spice": "\n".join(ln for ln in dut.splitlines()
                                                   if ln.strip().lower() != ".end") + "\n"})


@dataclass
class SpiceResult:
    corner: str
    netlist: str
    phases: list          # (vector, phase, '0'/'1'/'X', volts)
    rise_ns: dict         # leg vector -> CLK 50 % rise to OUT 50 % rise (evaluate)
    fall_ns: dict         # leg vector -> CLK 50 % fall to OUT 50 % fall (precharge)
    conditions: dict

    def values(self):
        return [(v, p, x) for v, p, x, _ in self.phases]


def simulate(spec, corner: str, netlist=None, tag=None, vectors=None, what="given") -> SpiceResult:
    """Run the vector set at one corner on a netlist (default: extracted, else schematic); `what` names
    a given netlist in the result."""
    vectors = vectors or vector_set(spec)
    dut, what = dut_netlist(spec, netlist, what)
    tag = tag or ("pex" if what.startswith("extracted") else "sch")
    run_dir = build_root() / "vectors" / f"{spec.name}_{corner}_{tag}"
    m = SP.run(deck(spec, corner, dut, vectors, what), run_dir)
    vdd = S.CORNERS[corner][1]
    sch = schedule(spec, vectors)
    phases = []
    for k, (t, vn, ph) in enumerate(sch["samples"]):
        key = f"s{k:03d}"
        phases.append((vn, ph, classify(m[key], vdd), m[key]))
    rise = {v.name: m[f"r_{v.name}"] * 1e9 for v in vectors if v.name.startswith("leg")}
    fall = {v.name: m[f"f_{v.name}"] * 1e9 for v in vectors if v.name.startswith("leg")}
    return SpiceResult(corner, what, phases, rise, fall, conditions(spec))


# ---------------------------------------------------------------- Icarus

def icarus_bench(spec, vectors) -> str:
    """A Verilog testbench applying the same vectors at the same 50 % edge times; prints one line per
    sample: 'S <k> <OUT>'."""
    sch = schedule(spec, vectors)
    pins = NL.column_pins(spec)
    ins = [p for p in pins if p[0] in "AB"]
    ev = []  # (time ps, statement)
    for t, val in sch["clk"]:
        ev.append((round(t * 1000), f"CLK = 1'b{val};"))
    for p, edges in sch["pins"].items():
        for t, val in edges:
            ev.append((round(t * 1000), f"{p} = 1'b{val};"))
    for k, (t, vn, ph) in enumerate(sch["samples"]):
        ev.append((round(t * 1000), f'$display("S {k} %b", OUT);'))
    ev.sort(key=lambda e: e[0])
    L = ["`timescale 1ns/1ps", "module tb;", f"  reg CLK, {', '.join(ins)};", "  wire OUT;",
         f"  {spec.name} dut (.OUT(OUT), .CLK(CLK), " + ", ".join(f".{p}({p})" for p in ins) + ");",
         "  initial begin", "    CLK = 1'b0;"]
    now = 0
    for t, st in ev:
        if t > now:
            L.append(f"    #{(t - now) / 1000:.3f};")
            now = t
        L.append(f"    {st}")
    L += [f"    #{PERIOD_NS / 2:.3f};", "    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def icarus_phases(spec, verilog_file, run_dir=None, vectors=None) -> list[tuple[str, str, str]]:
    """Run the Verilog model on the vector set in Icarus; (vector, phase, OUT) per sample."""
    vectors = vectors or vector_set(spec)
    run_dir = Path(run_dir) if run_dir else build_root() / "vectors" / f"{spec.name}_icarus"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "tb.v").write_text(icarus_bench(spec, vectors))
    iv, vvp = kit.tool("iverilog"), kit.tool("vvp")
    # -gspecify: path delays from the specify block; -Ttyp: the typ of each (min:typ:max)
    c = subprocess.run([iv, "-gspecify", "-Ttyp", "-o", "tb.vvp", "tb.v", str(Path(verilog_file).resolve())],
                       cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    # Icarus parses $setup/$hold but does not check them and says so; any other message is an error
    msgs = [ln for ln in c.stderr.splitlines() if ln.strip() and "Timing checks are not supported" not in ln]
    if c.returncode != 0 or msgs:
        raise RuntimeError(f"iverilog: rc={c.returncode}: {' | '.join(msgs[:5])}")
    r = subprocess.run([vvp, "-n", "tb.vvp"], cwd=run_dir, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (run_dir / "vvp.out").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"vvp: rc={r.returncode}: {r.stderr.strip()[:500]}")
    got = {int(m.group(1)): m.group(2).upper()
           for m in re.finditer(r"^S (\d+) (\S+)$", r.stdout, re.M)}
    sch = schedule(spec, vectors)
    if sorted(got) != list(range(len(sch["samples"]))):
        raise RuntimeError(f"vvp printed {len(got)} of {len(sch['samples'])} samples")
    return [(vn, ph, got[k]) for k, (t, vn, ph) in enumerate(sch["samples"])]


# ---------------------------------------------------------------- the gate

def compare(got, want) -> list[str]:
    """Mismatches between two per-phase lists of (vector, phase, value); an X never matches."""
    if len(got) != len(want):
        return [f"{len(got)} phases against {len(want)}"]
    bad = []
    for (v1, p1, x1), (v2, p2, x2) in zip(got, want):
        if (v1, p1) != (v2, p2):
            bad.append(f"phase order differs: {v1} {p1} against {v2} {p2}")
        elif x1 == "X" or x2 == "X" or x1 != x2:
            bad.append(f"{v1} {p1}: {x1} against {x2}")
    return bad


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="vector check of a column in ngspice")
    ap.add_argument("--spec", default=str(S.DEFAULT))
    ap.add_argument("--corner", action="append", choices=sorted(S.CORNERS))
    ap.add_argument("--schematic", action="store_true",
                    help="run the schematic composed from the slice CDLs (cdl/) even when build/pex has the "
                         "extracted column")
    ap.add_argument("--verilog", default=str(ROOT / "verilog" / "drokeep.v"),
                    help="Verilog model to compare with in Icarus (default verilog/drokeep.v, if present)")
    ap.add_argument("--out", help="build root (default $DROKEEP_BUILD or build/)")
    a = ap.parse_args(argv)
    if a.out:
        os.environ["DROKEEP_BUILD"] = str(Path(a.out).resolve())

    def body():
        spec = S.load(a.spec)
        kit.root()  # nokit before any run
        rc = 0
        vlog = Path(a.verilog)
        corners = a.corner or list(S.CORNERS)
        # one Icarus folder per call: the corners may be checked by calls side by side
        ic = (icarus_phases(spec, vlog, build_root() / "vectors" / f"{spec.name}_icarus_{'-'.join(corners)}")
              if vlog.exists() else None)
        if ic is not None:
            bad = compare(ic, expected(vector_set(spec)))
            print(f"icarus ({vlog.name}): {len(ic)} phases, {len(bad)} mismatches with the function")
            for b in bad:
                print("  " + b)
            rc |= bool(bad)
        for corner in corners:
            if a.schematic:
                net, tag, what = NL.spice_from_cdl(NL.column_cdl(spec)), "sch", "schematic (cdl/*.cdl)"
            else:
                net, tag, what = None, None, None
            r = simulate(spec, corner, net, tag=tag, what=what)
            bad = compare(r.values(), expected(vector_set(spec)))
            if ic is not None:
                bad += [f"against Icarus: {b}" for b in compare(r.values(), ic)]
            print(f"{corner}: {r.netlist}: {len(r.phases)} phases, {len(bad)} mismatches")
            for b in bad:
                print("  " + b)
            for v in sorted(r.rise_ns):
                print(f"  {v}: clk-to-out rise {r.rise_ns[v] * 1000:.1f} ps, fall {r.fall_ns[v] * 1000:.1f} ps")
            rc |= bool(bad)
        return rc
    return entry.run(body)


if __name__ == "__main__":
    sys.exit(main())
