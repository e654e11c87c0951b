"""Pin CLK's shortest pulses and period in the committed Liberty files (min_pulse_width: rise_constraint =
CLK high, fall_constraint = CLK low, one entry per CLK slew; min_period), each against a bench of its
own, and OpenSTA reporting a violation where a design is clocked faster.

The bench (tests/benches/clk_pulse.sp) runs copies of a column side by side, each with its own clock
wave made here (a linear ramp per edge whose 20-80 % time is the slew; where two 50 % points lie closer
than a whole ramp the wave turns between them), with the Liberty header's definitions:
- high: CLK high for w (50 % to 50 %), one leg alone on since a settled precharge: OUT's peak reaches
  90 % of VDD (one on leg still evaluates), for each probed leg (char_util.probed_legs, one deck each:
  the figure must hold for every one, and 5 % under it the worst one must fail);
- low: CLK low for w, every leg on since a settled evaluation (DYN low, OUT high): each dynamic node's
  peak before CLK's next 50 % point reaches 90 % of VDD (the precharge completes);
- period: a 50 % duty clock, three evaluations (every leg on, one probed leg alone, none; each probed
  leg in turn), the data changing a quarter period after each CLK fall: OUT peaks at 90 % of VDD in
  the first two evaluations, every dynamic node regains 90 % of VDD in both precharges, and OUT ends the
  third evaluation (CLK's fall, where the block's latch closes) under the column's vout_noise.
OUT carries the Liberty's largest load.  The gate: each figure passes at the Liberty's value and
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
from drokeep import spec as S
from char_util import every_column_top, lib_path
from function_util import _lib_blocks, _lib_outer, liberty_tables
from pulse_util import UNDER, clock_pwl, high_bench, low_bench, period_bench, period_works, reaches

CORNERS = list(S.CORNERS)
COLUMNS = list(S.COLUMNS)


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
    with tempfile.TemporaryDirectory(prefix="dk_mpw_") as d:
        d = Path(d)
        (d / "top.v").write_text(every_column_top(library))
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
