"""Pin CLK's shortest pulses and period in the committed Liberty files (min_pulse_width: rise_constraint =
CLK high, fall_constraint = CLK low, one entry per CLK slew; min_period), each against a bench of its
own, and OpenSTA reporting a violation where a design is clocked faster.

The bench (tests/benches/clk_pulse.sp) runs copies of a column side by side, each with its own clock
wave made here (a linear ramp per edge whose 20-80 % time is the slew; where two 50 % points lie closer
than a whole ramp the wave turns between them), with the Liberty header's definitions:
- high: CLK high for w (50 % to 50 %), leg 0 on since a settled precharge: OUT's peak reaches 90 % of
  VDD (one on leg still evaluates);
- low: CLK low for w, every leg on since a settled evaluation (DYN low, OUT high): each dynamic node's
  peak before CLK's next 50 % point reaches 90 % of VDD (the precharge completes);
- period: a 50 % duty clock, three evaluations (every leg on, leg 0 alone, none), the data changing a
  quarter period after each CLK fall: OUT peaks at 90 % of VDD in the first two evaluations, every
  dynamic node regains 90 % of VDD in both precharges, and OUT ends the third evaluation (CLK's fall,
  where the block's latch closes) under the column's vout_noise.
OUT carries the Liberty's largest load.  The issue's gate: each figure passes at the Liberty's value and
fails 5 % under it, at every CLK slew for the widths (a figure of another slew fails there), at the
slowest slew for the period, where it is longest; the period must pass at the fastest slew too (one
figure for every slew: the largest).  A figure twice too large fails the 5 %-under half; one too small
fails the at-value half.
"""
import re
import subprocess

import pytest
import yaml

from drokeep import kit
from drokeep import netlist as NL
from drokeep import spec as S
from char_util import build_root, corner_subs, dut_for, lib_path, pins, run_bench
from function_util import _lib_blocks, _lib_outer, liberty_tables

CORNERS = list(S.CORNERS)
COLUMNS = list(S.COLUMNS)
UNDER = 0.95       # the gate: 5 % under the Liberty's figure must fail
LEVEL = 0.90       # OUT (evaluate) and every dynamic node (precharge) reach this fraction of VDD
SETTLE = 0.6       # ns simulated after a copy's last CLK edge


@pytest.fixture(scope="module", params=COLUMNS, ids=[c.split("_")[0] for c in COLUMNS])
def col(request, library):
    return next(sp for sp in library if sp.name == f"dk_{request.param}")


def spec_file(col) -> dict:
    """The column's spec as its YAML says (read here, not through drokeep.spec)."""
    return yaml.safe_load(open(col.source))


# ------------------------------------------------------------------------- the Liberty, read here

def clk_figures(corner: str, cell: str) -> dict:
    """{'high': [per slew], 'low': [...], 'period': x} of pin CLK, read with regexes and brace matching."""
    text = re.sub(r"/\*.*?\*/", "", lib_path(corner).read_text(), flags=re.S)
    t = liberty_tables(text, cell)
    c = [b for n, b in _lib_blocks(text, "cell") if n == cell][0]
    clk = [b for n, b in _lib_blocks(c, "pin") if n == "CLK"][0]
    m = re.search(r"min_period\s*:\s*([-\d.eE+]+)\s*;", _lib_outer(clk))
    return {"high": t[("CLK", "CLK", "min_pulse_width", "rise_constraint")][0],
            "low": t[("CLK", "CLK", "min_pulse_width", "fall_constraint")][0],
            "period": float(m.group(1)) if m else None}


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

def run_copies(col, corner: str, tag: str, copies: list, tstop: float, measures: list) -> dict:
    text = dut_for(col, corner)
    subs = {**corner_subs(corner), "TSTOP": f"{tstop:.6g}", "COPIES": "\n".join(copies)}
    return run_bench("clk_pulse.sp", subs, build_root() / "pulsebench" / f"{col.name}_{corner}_{tag}",
                     {"dut.spice": text}, measures)


def high_bench(col, corner, widths: list) -> list:
    """OUT's peak (V) of a copy per (slew index, width) given as widths [(i, w)]."""
    text = dut_for(col, corner)
    load = col.loads_pf[-1]
    vdd = S.CORNERS[corner][1]
    lines, meas, tstop = [], [], 0.0
    for k, (i, w) in enumerate(widths):
        s = col.slews_ns[i]
        c1 = 0.3 + s / 0.6 / 2
        lines += copy(k, text, col, clock_pwl(0.0, vdd, [c1, c1 + w], s), {"A0": "on", "B0": "on"}, load)
        end = c1 + w + s / 0.6 / 2 + SETTLE
        lines.append(f".meas tran pk{k} max v(out{k}) from={c1:.6g}n to={end:.6g}n")
        meas.append(f"pk{k}")
        tstop = max(tstop, end)
    r = run_copies(col, corner, "high", lines, tstop, meas)
    return [r[f"pk{k}"] for k in range(len(widths))]


def low_bench(col, corner, widths: list) -> list:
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
    r = run_copies(col, corner, "low", lines, tstop, meas)
    return [min(r[f"y{k}_{j}"] for j in range(len(dyn))) for k in range(len(widths))]


def period_bench(col, corner, runs: list) -> list:
    """Per (slew index, period): {'o1', 'o2', 'o3', 'dyn'}: OUT's peaks in evaluations 1 and 2, OUT at the
    end of evaluation 3, the lowest dynamic node's peak over both precharges."""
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
        # leg 0 stays on through the second evaluation, the others through the first only
        drive = {p: data_pwl(vdd, vdd, falls[1 if p[1:] == "0" else 0] + P / 4, ds) for p in data}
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
    r = run_copies(col, corner, "period", lines, tstop, meas)
    return [{"o1": r[f"o1_{k}"], "o2": r[f"o2_{k}"], "o3": r[f"o3_{k}"],
             "dyn": min(r[f"d{c}_{j}_{k}"] for c in range(2) for j in range(len(dyn)))}
            for k in range(len(runs))]


# ------------------------------------------------------------------------------------ the verdicts

def reaches(v: float, vdd: float) -> bool:
    """OUT or a dynamic node got to LEVEL of VDD."""
    return v >= LEVEL * vdd


def period_works(r: dict, vdd: float, vnoise: float) -> bool:
    return reaches(r["o1"], vdd) and reaches(r["o2"], vdd) and reaches(r["dyn"], vdd) and r["o3"] < vnoise


@pytest.mark.parametrize("v,ok", [(1.08, True), (1.0799, False), (1.2, True)])
def test_the_level_gate_just_at_and_just_under_90_percent(v, ok):
    assert reaches(v, 1.2) is ok


@pytest.mark.parametrize("change,ok", [({}, True), ({"o1": 1.0799}, False), ({"o2": 1.0799}, False),
                                       ({"dyn": 1.0799}, False), ({"o3": 0.1199}, True),
                                       ({"o3": 0.12}, False)])
def test_the_period_gate_just_inside_and_just_past_each_of_its_limits(change, ok):
    r = {"o1": 1.08, "o2": 1.08, "dyn": 1.08, "o3": 0.0, **change}
    assert period_works(r, 1.2, 0.12) is ok


@pytest.fixture(scope="module")
def benches(col):
    """Every bench of one column at both corners: the widths at the Liberty's value and 5 % under it at
    every slew, the period at its value and 5 % under at the slowest slew and at its value at the
    fastest."""
    out = {}
    n = len(col.slews_ns)
    for c in CORNERS:
        f = clk_figures(c, col.name)
        pts = [(i, x) for i in range(n) for x in (1.0, UNDER)]
        hi = [(i, x * f["high"][i]) for i, x in pts]
        lo = [(i, x * f["low"][i]) for i, x in pts]
        out[c] = {"fig": f, "pts": pts,
                  "high": high_bench(col, c, hi), "low": low_bench(col, c, lo),
                  "period": period_bench(col, c, [(n - 1, f["period"]), (n - 1, UNDER * f["period"]),
                                                  (0, f["period"])])}
    return out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["high", "low"])
def test_each_clk_pulse_width_holds_at_its_value_and_fails_5_percent_under_at_every_slew(col, benches,
                                                                                     corner, kind):
    b = benches[corner]
    vdd = S.CORNERS[corner][1]
    assert len(b["fig"][kind]) == len(col.slews_ns)
    for (i, x), v in zip(b["pts"], b[kind]):
        w = b["fig"][kind][i]
        what = f"{col.name} {corner} CLK {kind} {w * 1000:.1f} ps at slew {col.slews_ns[i]}"
        if x == 1.0:
            assert reaches(v, vdd), f"{what}: fails at the Liberty's value ({v:.3f} V)"
        else:
            assert not reaches(v, vdd), f"{what}: still works 5 % under it ({v:.3f} V): the figure is loose"


@pytest.mark.parametrize("corner", CORNERS)
def test_min_period_holds_at_its_value_fails_5_percent_under_and_holds_at_the_fastest_slew(col, benches,
                                                                                         corner):
    b = benches[corner]
    vdd = S.CORNERS[corner][1]
    vnoise = float(spec_file(col)["vout_noise"])
    at, under, fast = b["period"]
    P = b["fig"]["period"]
    assert P is not None, f"{col.name} {corner}: no min_period on pin CLK"
    assert period_works(at, vdd, vnoise), f"{col.name} {corner}: fails at min_period {P} ns: {at}"
    assert not period_works(under, vdd, vnoise), f"{col.name} {corner}: works 5 % under {P} ns: {under}"
    assert period_works(fast, vdd, vnoise), f"{col.name} {corner}: fails at {P} ns at the fastest slew: {fast}"
    # a 50 % duty clock at min_period gives each phase at least the widths at the slowest slew
    assert P / 2 >= max(b["fig"]["high"][-1], b["fig"]["low"][-1]) * UNDER


def _points(pwl: str) -> list:
    return [(float(t), round(float(v), 9)) for t, v in re.findall(r"([\d.e+-]+)n ([-\d.e+]+)", pwl)]


def test_the_clock_wave_crosses_half_vdd_where_asked_and_turns_between_close_crossings():
    pts = _points(clock_pwl(0, 1.2, [1.0, 1.5], 0.06))
    assert (1.0, 0.6) in pts and (1.5, 0.6) in pts and (1.05, 1.2) in pts and (1.45, 1.2) in pts
    # a pulse narrower than its ramps (0.1 ns: 0-100 % 0.1667 ns) turns at 0.6 + 1.2 * 0.05 / 0.1667
    top = max(v for _, v in _points(clock_pwl(0, 1.2, [1.0, 1.1], 0.1)))
    assert top == pytest.approx(0.6 + 1.2 * 0.05 / (0.1 / 0.6), abs=1e-4) and top < 1.2
    low = _points(clock_pwl(1.2, 1.2, [1.0, 2.0], 0.06))
    assert low[0] == (0.0, 1.2) and (1.5, 0.0) in low and low[-1] == (2.05, 1.2)


# ------------------------------------------------------------------------------------------ OpenSTA

def sta_checks(corner: str, library, period: float, high: float, slew: float) -> str:
    """report_check_types of a design holding every column, clocked with the given period, high time
    and clock transition (ns)."""
    import tempfile
    from pathlib import Path
    ports, insts = ["clk"], []
    for sp in library:
        data = [p for p in NL.column_pins(sp) if p[0] in "AB"]
        ports += [f"{sp.name}_{p}" for p in data] + [f"{sp.name}_q"]
        conns = [".CLK(clk)"] + [f".{p}({sp.name}_{p})" for p in data] + [f".OUT({sp.name}_q)"]
        insts.append(f"  {sp.name} u_{sp.name} ({', '.join(conns)});")
    with tempfile.TemporaryDirectory(prefix="dk_mpw_") as d:
        d = Path(d)
        (d / "top.v").write_text(f"module top ({', '.join(ports)});\n"
                                 f"  input {', '.join(p for p in ports if not p.endswith('_q'))};\n"
                                 f"  output {', '.join(p for p in ports if p.endswith('_q'))};\n"
                                 + "\n".join(insts) + "\nendmodule\n")
        (d / "c.tcl").write_text(
            f"read_liberty {lib_path(corner)}\nread_verilog top.v\nlink_design top\n"
            f"create_clock -name clk -period {period:.6g} -waveform {{0 {high:.6g}}} [get_ports clk]\n"
            f"set_clock_transition {slew:.6g} [get_clocks clk]\n"
            "report_check_types -min_period -min_pulse_width -violators -digits 4\n")
        r = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", "c.tcl"], cwd=d,
                           capture_output=True, text=True)
    assert r.returncode == 0 and not re.search(r"warning|error", r.stdout + r.stderr, re.I), r.stdout + r.stderr
    return r.stdout


def violations(report: str) -> dict:
    """{(pin, check): slack} of report_check_types -violators: check 'period', 'high' or 'low'."""
    out = {}
    for ln in report.splitlines():
        m = re.match(r"^(\S+)/CLK(?: \((high|low)\))?\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+) \(VIOLATED\)", ln)
        if m:
            out[(m.group(1), m.group(2) or "period")] = float(m.group(5))
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reports_a_period_violation_just_under_the_largest_min_period_and_none_just_over(library,
                                                                                                corner):
    figs = {sp.name: clk_figures(corner, sp.name) for sp in library}
    worst = max(figs, key=lambda c: figs[c]["period"])
    P = figs[worst]["period"]
    # high and low phases long enough for every width, so only the period can be violated
    wide = max(max(f["high"] + f["low"]) for f in figs.values())
    s0 = library[0].slews_ns[0]
    under = violations(sta_checks(corner, library, P - 0.002, max(wide, (P - 0.002) / 2), s0))
    assert (f"u_{worst}", "period") in under, under
    assert all(v < 0 for v in under.values())
    over = violations(sta_checks(corner, library, max(P + 0.002, 2 * wide + 0.01), max(wide, P / 2), s0))
    assert not [k for k in over if k[1] == "period"], over


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("phase", ["high", "low"])
def test_opensta_reports_a_pulse_width_violation_just_under_the_widest_and_none_just_over(library, corner,
                                                                                         phase):
    figs = {sp.name: clk_figures(corner, sp.name) for sp in library}
    # the clock's transition at the tables' fastest slew: OpenSTA reads the widths there
    worst = max(figs, key=lambda c: figs[c][phase][0])
    w = figs[worst][phase][0]
    P = 2 * max(f["period"] for f in figs.values()) + 4 * w     # the period never the limit
    for width, bad in ((w - 0.003, True), (w + 0.003, False)):
        high = width if phase == "high" else P - width
        got = violations(sta_checks(corner, library, P, high, library[0].slews_ns[0]))
        assert ((f"u_{worst}", phase) in got) is bad, (width, got)
