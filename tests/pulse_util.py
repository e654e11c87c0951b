"""The pulse benches of pin CLK (tests/benches/clk_pulse.sp): copies of a column, each with a clock wave
made here, run side by side; used by tests/test_pulse.py (against the Liberty) and tests/test_datasheet.py
(against the page).  The high pulse and the period, where one leg evaluates alone, run once per probed
leg (char_util.probed_legs) and give the worst leg's result.  Plain functions."""
import re

from drokeep import netlist as NL
from drokeep import spec as S
from char_util import build_root, corner_subs, dut_for, pins, probed_legs, run_bench, worst_over_legs

UNDER = 0.95       # the pulse gate: 5 % under the Liberty's figure must fail
LEVEL = 0.90       # OUT (evaluate) and every dynamic node (precharge) reach this fraction of VDD
SETTLE = 0.6       # ns simulated after a copy's last CLK edge


# ------------------------------------------------------------------------------- waves and copies

def clock_pwl(v0: float, vdd: float, crossings, slew: float) -> str:
    """A clock from level v0 crossing vdd/2 at each time given (ns), edges alternately leaving v0 and
    returning.  At every time the wave follows the ramp of the nearest crossing (vdd per slew/0.6 ns
    through its 50 % point, rising or falling as that edge does), clipped to the rails; two ramps meet
    half-way between their crossings.  Written as a PWL through every corner of that line."""
    T = slew / 0.6
    first = 1.0 if v0 == 0 else -1.0            # the first edge's direction

    def level(t):
        j = min(range(len(crossings)), key=lambda n: (abs(t - crossings[n]), n))
        d = first if j % 2 == 0 else -first
        return min(max(vdd / 2 + d * vdd * (t - crossings[j]) / T, 0.0), vdd)
    pts = {0.0}
    for j, c in enumerate(crossings):
        pts |= {c - T / 2, c, c + T / 2}
        if j + 1 < len(crossings):
            pts.add((c + crossings[j + 1]) / 2)
    return "PWL(" + " ".join(f"{p:.6g}n {level(p):.6g}" for p in sorted(p for p in pts if p >= 0)) + ")"


def data_pwl(v0: float, vdd: float, t50: float, slew: float) -> str:
    T = slew / 0.6
    v1 = vdd - v0
    return f"PWL(0 {v0:g} {t50 - T / 2:.6g}n {v0:g} {t50 + T / 2:.6g}n {v1:g})"


def dyn_nodes(text: str) -> list:
    """The dynamic nodes (DYN, or DYN0 and DYN1) as the column netlist names them."""
    return sorted({m.lower() for m in re.findall(r"\b(DYN\d*)\b", text, re.I)})


def copy(k: int, text: str, col, clk: str, drive: dict, load: float) -> list:
    """One column copy k: its clock, its data sources (drive: pin -> PWL or 'on'), the instance, load."""
    nodes = {"CLK": f"clk{k}", "OUT": f"out{k}", "VDD": "vdd", "VSS": "vss"}
    lines = [f"VCLK{k} clk{k} 0 {clk}"]
    for p, w in drive.items():
        if w == "on":
            nodes[p] = "on"
        else:
            nodes[p] = f"{p.lower()}_{k}"
            lines.append(f"V{p}_{k} {p.lower()}_{k} 0 {w}")
    lines += [f"X{k} {pins(text, col.name, nodes)} {col.name}", f"C{k} out{k} 0 {load:g}p"]
    return lines


# ----------------------------------------------------------------------------------- the benches

def run_copies(col, corner: str, tag: str, copies: list, tstop: float, measures: list, where: str) -> dict:
    """Run the copies in build/<where>/<column>_<corner>_<tag> (each test file its own `where`: files
    run side by side)."""
    text = dut_for(col, corner)
    subs = {**corner_subs(corner), "TSTOP": f"{tstop:.6g}", "COPIES": "\n".join(copies)}
    return run_bench("clk_pulse.sp", subs, build_root() / where / f"{col.name}_{corner}_{tag}",
                     {"dut.spice": text}, measures)


def high_bench_legs(col, corner, widths: list, where: str = "pulsebench") -> list:
    """Per (slew index, width) given as widths [(i, w)]: {leg: OUT's peak (V)} with each probed leg alone
    on (one deck per leg)."""
    text = dut_for(col, corner)
    load = col.loads_pf[-1]
    vdd = S.CORNERS[corner][1]
    out = [{} for _ in widths]
    for leg in probed_legs(col):
        lines, meas, tstop = [], [], 0.0
        for k, (i, w) in enumerate(widths):
            s = col.slews_ns[i]
            c1 = 0.3 + s / 0.6 / 2
            lines += copy(k, text, col, clock_pwl(0.0, vdd, [c1, c1 + w], s), {f"A{leg}": "on", f"B{leg}": "on"},
                          load)
            end = c1 + w + s / 0.6 / 2 + SETTLE
            lines.append(f".meas tran pk{k} max v(out{k}) from={c1:.6g}n to={end:.6g}n")
            meas.append(f"pk{k}")
            tstop = max(tstop, end)
        r = run_copies(col, corner, f"high_leg{leg}", lines, tstop, meas, where)
        for k in range(len(widths)):
            out[k][leg] = r[f"pk{k}"]
    return out


def high_bench(col, corner, widths: list, where: str = "pulsebench") -> list:
    """OUT's peak (V) per (slew index, width) given as widths [(i, w)], of the worst probed leg alone on
    (the lowest peak: every leg must bring OUT up)."""
    return [worst_over_legs(p, larger_is_worse=False)[1] for p in high_bench_legs(col, corner, widths, where)]


def low_bench(col, corner, widths: list, where: str = "pulsebench") -> list:
    """The lowest dynamic node's peak (V) of a copy per (slew index, width)."""
    text = dut_for(col, corner)
    dyn = dyn_nodes(text)
    vdd = S.CORNERS[corner][1]
    data = [p for p in NL.column_pins(col) if p[0] in "AB"]
    lines, meas, tstop = [], [], 0.0
    for k, (i, w) in enumerate(widths):
        s = col.slews_ns[i]
        c1 = 0.3 + s / 0.6 / 2
        lines += copy(k, text, col, clock_pwl(vdd, vdd, [c1, c1 + w], s), {p: "on" for p in data},
                      col.loads_pf[-1])
        lines.append(f".nodeset v(out{k})={vdd:g} " + " ".join(f"v(x{k}.{d})=0" for d in dyn))
        for j, d in enumerate(dyn):
            lines.append(f".meas tran y{k}_{j} max v(x{k}.{d}) from={c1:.6g}n to={c1 + w:.6g}n")
            meas.append(f"y{k}_{j}")
        tstop = max(tstop, c1 + w + s / 0.6 / 2 + 0.05)
    r = run_copies(col, corner, "low", lines, tstop, meas, where)
    return [min(r[f"y{k}_{j}"] for j in range(len(dyn))) for k in range(len(widths))]


def period_bench(col, corner, runs: list, where: str = "pulsebench") -> list:
    """Per (slew index, period): {'o1', 'o2', 'o3', 'dyn'}, each the worst over the probed legs as the
    one alone in evaluation 2 (the lowest of the peaks that must reach the level, the highest o3)."""
    per = period_bench_legs(col, corner, runs, where)
    return [{"o1": worst_over_legs({g: r[g]["o1"] for g in r}, False)[1],
             "o2": worst_over_legs({g: r[g]["o2"] for g in r}, False)[1],
             "o3": worst_over_legs({g: r[g]["o3"] for g in r})[1],
             "dyn": worst_over_legs({g: r[g]["dyn"] for g in r}, False)[1]} for r in per]


def period_bench_legs(col, corner, runs: list, where: str = "pulsebench") -> list:
    """Per (slew index, period): {leg: {'o1', 'o2', 'o3', 'dyn'}} with each probed leg the one alone in
    evaluation 2 (one deck per leg): OUT's peaks in evaluations 1 and 2, OUT at the end of evaluation 3,
    the lowest dynamic node's peak over both precharges."""
    out = [{} for _ in runs]
    for leg in probed_legs(col):
        for k, r in enumerate(_period_deck(col, corner, runs, where, leg)):
            out[k][leg] = r
    return out


def _period_deck(col, corner, runs: list, where: str, leg: int) -> list:
    text = dut_for(col, corner)
    dyn = dyn_nodes(text)
    vdd = S.CORNERS[corner][1]
    data = [p for p in NL.column_pins(col) if p[0] in "AB"]
    mid = col.slews_ns[len(col.slews_ns) // 2]
    lines, meas, tstop = [], [], 0.0
    for k, (i, P) in enumerate(runs):
        s = col.slews_ns[i]
        r1 = 0.3 + s / 0.6 / 2
        rises = [r1, r1 + P, r1 + 2 * P]
        falls = [r + P / 2 for r in rises]
        crossings = sorted(rises + falls)
        ds = min(mid, 0.6 * P / 4)
        # the leg stays on through the second evaluation, the others through the first only
        drive = {p: data_pwl(vdd, vdd, falls[1 if p[1:] == str(leg) else 0] + P / 4, ds) for p in data}
        lines += copy(k, text, col, clock_pwl(0.0, vdd, crossings, s), drive, col.loads_pf[-1])
        lines.append(f".meas tran o1_{k} max v(out{k}) from={rises[0]:.6g}n to={rises[1]:.6g}n")
        lines.append(f".meas tran o2_{k} max v(out{k}) from={rises[1]:.6g}n to={rises[2]:.6g}n")
        lines.append(f".meas tran o3_{k} find v(out{k}) at={falls[2]:.6g}n")
        meas += [f"o1_{k}", f"o2_{k}", f"o3_{k}"]
        for c in range(2):
            for j, d in enumerate(dyn):
                lines.append(f".meas tran d{c}_{j}_{k} max v(x{k}.{d}) from={falls[c]:.6g}n to={rises[c + 1]:.6g}n")
                meas.append(f"d{c}_{j}_{k}")
        tstop = max(tstop, falls[2] + s / 0.6 / 2 + SETTLE)
    r = run_copies(col, corner, f"period_leg{leg}", lines, tstop, meas, where)
    return [{"o1": r[f"o1_{k}"], "o2": r[f"o2_{k}"], "o3": r[f"o3_{k}"],
             "dyn": min(r[f"d{c}_{j}_{k}"] for c in range(2) for j in range(len(dyn)))}
            for k in range(len(runs))]


# ------------------------------------------------------------------------------------ the verdicts

def reaches(v: float, vdd: float) -> bool:
    """OUT or a dynamic node got to LEVEL of VDD."""
    return v >= LEVEL * vdd


def period_works(r: dict, vdd: float, vnoise: float) -> bool:
    return reaches(r["o1"], vdd) and reaches(r["o2"], vdd) and reaches(r["dyn"], vdd) and r["o3"] < vnoise
