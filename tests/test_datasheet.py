"""doc/dk_col4_conv.md: the one-page datasheet.

Every figure on the page is compared with an independent simulation: the hand-written benches
tests/benches/ds_*.sp, run here on the netlist the Liberty was characterised on (the extracted column
when build/pex has it).  The tolerances are tight enough to catch a factor of 2, a swapped edge or
sense, and a min for a max; each test shows that the pair it could confuse lies further apart than its
tolerance.  The area is compared with the LEF's macro size, the papers' numbers with the seed files.
"""
import re

import pytest
import yaml

from drokeep import netlist as NL
from drokeep import spec as S
from drokeep.views import datasheet as D
from function_util import REPO, build_root, corner_subs, dut_text, run_bench, within

CORNERS = list(S.CORNERS)
DOC = REPO / "doc" / "dk_col4_conv.md"
LEF = REPO / "lef" / "drokeep.lef"

# tolerances: (relative, absolute)
TOL_DELAY = (0.02, 0.001)       # ns
TOL_ENERGY = (0.005, 0.0001)    # pJ: bench and table agree within 0.2 %; a table's corners lie 1.5 % off
TOL_LEAK = (0.03, 1.0)          # pW
TOL_RATIO = (0.01, 0.0)
SETUP_STEP = (0.02, 0.002)      # probe offset past a constraint, (relative, ns): the bench finds
                                # every bound within 1 ps of the Liberty (measured by bisection)
GLITCH = 0.10                   # a false evaluate: OUT above 10 % VDD (the Liberty's definition)
PUSHOUT = 0.10                  # a late rising datum: clk-to-out more than 10 % longer than with
EARLY = 0.8                     # a datum that arrived this long (ns) before CLK


@pytest.fixture(scope="module")
def fig(spec):
    return D.figures(spec)


@pytest.fixture(scope="module")
def dut(spec):
    return dut_text(spec)[0]


@pytest.fixture(scope="module")
def cond(spec):
    return {"SLEW": spec.slews_ns[len(spec.slews_ns) // 2], "LOAD": spec.loads_pf[len(spec.loads_pf) // 2]}


@pytest.fixture(scope="module")
def c2o(spec, dut, cond):
    return {c: run_bench("ds_clk2out.sp", {**corner_subs(c), **cond},
                         build_root() / "dsbench" / f"clk2out_{c}", {"dut.spice": dut}) for c in CORNERS}


@pytest.fixture(scope="module")
def cond_far(spec):
    """The far corner of the tables (slowest CLK, largest load), where the two edges' energies part."""
    return {"SLEW": spec.slews_ns[-1], "LOAD": spec.loads_pf[-1]}


@pytest.fixture(scope="module")
def c2o_far(spec, dut, cond_far):
    return {c: run_bench("ds_clk2out.sp", {**corner_subs(c), **cond_far},
                         build_root() / "dsbench" / f"clk2out_far_{c}", {"dut.spice": dut}) for c in CORNERS}


def _apart(a, b, tol):
    """a and b lie further apart than the tolerance around either (so one cannot pass for the other)."""
    return not within(a, b, *tol) and not within(b, a, *tol)


# ------------------------------------------------------------------------------------------ the page

def test_the_committed_datasheet_is_the_regenerated_one(spec, fig):
    assert DOC.exists()
    assert DOC.read_text() == D.render(spec, fig, D.paper_conventional())


def test_the_page_states_the_keeper_ratio_definition_and_marks_the_papers_as_comparison_only():
    text = DOC.read_text()
    assert "I_keeper / I_leg, both at DYN = VDD/2" in text
    assert "|Vgs| = VDD), |Vds| = VDD/2" in text
    assert text.count("comparison only") >= 3
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b|/work/|/tmp/", text)


def test_the_area_is_the_lef_macro_size(spec, fig):
    lef = LEF.read_text()
    m = re.search(rf"MACRO {spec.name}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef, re.S)
    assert m, "no macro size in the LEF"
    w, h = float(m.group(1)), float(m.group(2))
    a = fig["area"]
    assert (a["width_um"], a["height_um"]) == (w, h) == (3.36, 18.9)
    assert a["area_um2"] == pytest.approx(w * h, abs=1e-6)
    assert f"{w:g} um x {h:g} um = {w * h:.2f} um2" in DOC.read_text()


def test_the_committed_seed_copies_equal_the_shared_seed_papers():
    """The fixture copy stands in only where shared/ is absent; where it is present they must agree."""
    from conftest import FIXTURE_SEEDS, SHARED_SEEDS
    ours = {f.name: f.read_bytes() for f in FIXTURE_SEEDS.glob("*.txt")}
    assert ours, "no committed seed copies"
    if SHARED_SEEDS.is_dir():
        assert ours == {f.name: f.read_bytes() for f in SHARED_SEEDS.glob("*.txt")}
    for ln in (FIXTURE_SEEDS / "SOURCE.md").read_text().splitlines():
        if ln[:64].isalnum() and len(ln.split()) == 2:
            import hashlib
            digest, name = ln.split()
            assert hashlib.sha256(ours[name]).hexdigest() == digest, name


def test_the_papers_numbers_on_the_page_are_the_seed_files(spec):
    text = DOC.read_text()
    seeds = D.seeds_dir()
    rows = 0
    for f in sorted(seeds.glob("*.txt")):
        lines = f.read_text().splitlines()
        for i, ln in enumerate(lines):
            cols = [c.strip() for c in ln.split("\t")]
            if any(c.lower().startswith("conventional keeper") for c in cols):
                j = next(k for k, c in enumerate(cols) if c.lower().startswith("conventional keeper"))
                assert f"shared/seeds/{f.name}" in text
                for r in lines[i + 1:]:
                    rc = [c.strip() for c in r.split("\t")]
                    if len(rc) != len(cols):
                        break
                    assert f"| {rc[0]} | {rc[j]} |" in text, rc
                    rows += 1
            if cols[0].lower() == "standard keeper":
                hdr = [c.strip() for c in lines[i - 1].split("\t")]
                assert f"shared/seeds/{f.name}" in text
                for h, v in zip(hdr[1:], cols[1:]):
                    assert f"| {h} | {v} |" in text
                    rows += 1
    assert rows >= 8
    assert "| Delay (20 legs) | 234ps |" in text and "| Power | 49 μ W |" in text


# ---------------------------------------------------------------------------- timing, by bench

@pytest.mark.parametrize("corner", CORNERS)
def test_clk_to_out_and_transitions_equal_an_independent_bench(fig, c2o, cond, corner):
    f, b = fig[corner], c2o[corner]
    assert f["slew_ns"] == pytest.approx(cond["SLEW"]) and f["load_pf"] == pytest.approx(cond["LOAD"])
    pairs = {"cell_rise": b["d_rise"], "cell_fall": b["d_fall"],
             "rise_transition": b["t_rise"], "fall_transition": b["t_fall"]}
    pairs = {k: v * 1e9 for k, v in pairs.items()}
    for k, v in pairs.items():
        assert within(f[k], v, *TOL_DELAY), f"{corner} {k}: datasheet {f[k]:.4f} ns, bench {v:.4f} ns"
    # a swapped edge would be caught: rise and fall lie further apart than the tolerance
    assert _apart(pairs["cell_rise"], pairs["cell_fall"], TOL_DELAY)
    assert _apart(pairs["rise_transition"], pairs["fall_transition"], TOL_DELAY)
    print(f"\n{corner}: clk-to-out rise {f['cell_rise'] * 1e3:.1f} ps (bench {pairs['cell_rise'] * 1e3:.1f}), "
          f"fall {f['cell_fall'] * 1e3:.1f} ps (bench {pairs['cell_fall'] * 1e3:.1f})")


@pytest.mark.parametrize("corner", CORNERS)
def test_a_table_corner_would_not_pass_for_the_middle_entry(spec, corner):
    """min for max: the page's entry is the middle one; the table's smallest and largest entries (delay,
    transition, internal energy) lie further from it than the tolerance, so printing either would fail
    the bench comparison."""
    from drokeep.views import verilog as VV
    lib = VV.load_liberty(REPO / "lib" / f"{S.LIB_NAME[corner]}.lib")
    for k, t in VV.clk_to_out(lib, spec.name).items():
        mid, lo, hi = float(t.mid()), float(t.lo()), float(t.hi())
        assert _apart(mid, lo, TOL_DELAY) and _apart(mid, hi, TOL_DELAY), (corner, k, lo, mid, hi)
    ip = [g for g in VV.cell(lib, spec.name).one("pin", "OUT").sub("internal_power")]
    for k in ("rise_power", "fall_power"):
        t = VV.table(lib, ip[0].one(k))
        mid, lo, hi = float(t.mid()), float(t.lo()), float(t.hi())
        assert _apart(mid, lo, TOL_ENERGY) and _apart(mid, hi, TOL_ENERGY), (corner, k, lo, mid, hi)


# ------------------------------------------------------------------------------ energy and leakage

def _edge_energy(b, d, s, vdd, c_pf):
    """pJ: VDD * (Q_VDD + Q_VSS) / 2 - C VDD^2 / 2 (i(V) is positive into the source's + node)."""
    return (vdd * (-b[d] + b[s]) / 2 - c_pf * 1e-12 * vdd * vdd / 2) * 1e12


@pytest.mark.parametrize("corner", CORNERS)
def test_internal_energy_per_edge_and_per_cycle_equals_an_independent_bench(fig, c2o, cond, c2o_far, cond_far,
                                                                          corner):
    f, b = fig[corner], c2o[corner]
    vdd = S.CORNERS[corner][1]
    assert b["out2pk"] < GLITCH * vdd, "the legs-off column switched"
    e_ev = _edge_energy(b, "qd1e", "qs1e", vdd, cond["LOAD"])
    e_pr = _edge_energy(b, "qd1p", "qs1p", vdd, cond["LOAD"])
    e_clk = _edge_energy(b, "qd2e", "qs2e", vdd, 0) + _edge_energy(b, "qd2p", "qs2p", vdd, 0)
    assert within(f["energy_rise"], e_ev, *TOL_ENERGY), (f["energy_rise"], e_ev)
    assert within(f["energy_fall"], e_pr, *TOL_ENERGY), (f["energy_fall"], e_pr)
    assert within(f["energy_rise"] + f["energy_fall"], e_ev + e_pr, *TOL_ENERGY)
    assert within(f["clk_energy_rise"] + f["clk_energy_fall"], e_clk, *TOL_ENERGY), \
        (f["clk_energy_rise"] + f["clk_energy_fall"], e_clk)
    # a swapped edge: at the middle point the two edges' energies may agree within the tolerance (then
    # a swap there misleads by less than it); at the far corner they part, and the page must hold both
    far, cf = c2o_far[corner], cond_far
    e_ev_far = _edge_energy(far, "qd1e", "qs1e", vdd, cf["LOAD"])
    e_pr_far = _edge_energy(far, "qd1p", "qs1p", vdd, cf["LOAD"])
    assert within(f["energy_rise_far"], e_ev_far, *TOL_ENERGY), (f["energy_rise_far"], e_ev_far)
    assert within(f["energy_fall_far"], e_pr_far, *TOL_ENERGY), (f["energy_fall_far"], e_pr_far)
    assert _apart(e_ev_far, e_pr_far, TOL_ENERGY), "evaluate and precharge energies too close to tell a swap"
    print(f"\n{corner}: energy evaluate {f['energy_rise'] * 1e3:.2f} fJ (bench {e_ev * 1e3:.2f}), precharge "
          f"{f['energy_fall'] * 1e3:.2f} fJ (bench {e_pr * 1e3:.2f}), clock only "
          f"{(f['clk_energy_rise'] + f['clk_energy_fall']) * 1e3:.2f} fJ (bench {e_clk * 1e3:.2f})")


def _state_of(when: str, states: dict) -> str:
    """The bench state in which the Liberty's `when` expression is true (exactly one)."""
    py = when.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    hits = [n for n, env in states.items() if eval(py, {}, dict(env))]  # noqa: S307 (own Liberty text)
    assert len(hits) == 1, (when, hits)
    return hits[0]


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_in_each_state_and_the_cell_figure_equal_an_independent_bench(spec, fig, dut, corner):
    b = run_bench("ds_leak.sp", corner_subs(corner), build_root() / "dsbench" / f"leak_{corner}",
                  {"dut.spice": dut})
    vdd = S.CORNERS[corner][1]
    assert b["o_pre"] < 0.1 * vdd and b["o_eoff"] < 0.1 * vdd and b["o_eon"] > 0.9 * vdd
    pins = [p for p in NL.column_pins(spec) if p not in ("OUT", "VDD", "VSS")]
    zero = {p: False for p in pins}
    states = {"p_pre": zero, "p_eoff": {**zero, "CLK": True},
              "p_eon": {**zero, "CLK": True, "A0": True, "B0": True}}
    f = fig[corner]
    assert len(f["leakage"]) == 3
    got = {}
    for when, pw in f["leakage"]:
        st = _state_of(when, states)
        got[st] = pw
        assert within(pw, b[st] * 1e12, *TOL_LEAK), f"{corner} {when}: datasheet {pw} pW, bench {b[st] * 1e12:.2f} pW"
    assert set(got) == set(states)
    mean = sum(b[s] for s in states) / 3 * 1e12
    assert within(f["cell_leakage"], mean, *TOL_LEAK)
    # a state swapped for another would be caught
    vals = sorted(b[s] * 1e12 for s in states)
    for x, y in zip(vals, vals[1:]):
        assert _apart(x, y, TOL_LEAK), f"{corner}: leakage states {x:.1f} and {y:.1f} pW too close to tell apart"


# ---------------------------------------------------------------------------------- keeper ratio

@pytest.mark.parametrize("corner", CORNERS)
def test_the_keeper_ratio_equals_a_bench_of_single_devices(fig, corner):
    sp = yaml.safe_load(S.DEFAULT.read_text())["devices"]
    subs = {**corner_subs(corner)}
    for dev, key in (("keep", "KEEP"), ("leg", "LEG"), ("foot", "FOOT")):
        subs[f"{key}_W"] = sp[dev]["w"]
        subs[f"{key}_L"] = sp[dev]["l"]
    b = run_bench("ds_keeper.sp", subs, build_root() / "dsbench" / f"keeper_{corner}")
    k = fig[f"keeper_{corner}"]
    assert within(k["i_keeper_ua"], b["ik"] * 1e6, *TOL_RATIO)
    assert within(k["i_leg_ua"], b["il"] * 1e6, *TOL_RATIO)
    assert within(k["ratio"], b["ik"] / b["il"], *TOL_RATIO)
    assert _apart(k["ratio"], b["il"] / b["ik"], TOL_RATIO)        # the inverse would be caught
    assert f"| {k['ratio']:.3f} |" in DOC.read_text()


# ------------------------------------------------------------------------------- setup and hold

def _pwl(v0, vdd, edges):
    """Levels from v0, toggling at each (t50 ns, 20-80 % slew ns), linear ramps."""
    pts, v = [(0.0, v0)], v0
    for t50, s in edges:
        r = s / 0.6
        nv = vdd if v == 0 else 0.0
        pts += [(t50 - r / 2, v), (t50 + r / 2, nv)]
        v = nv
    return "PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")"


def _partner(p):
    return ("B" if p[0] == "A" else "A") + p[1:]


def _constraint_run(spec, corner, dut, cond, kind, pin, x, tag):
    """One probe of H2's definitions: setup x = t(CLK rise) - t(data); hold x = t(data) - t(CLK fall)."""
    vdd = S.CORNERS[corner][1]
    s = cond["SLEW"]
    subs = {**corner_subs(corner), "LOAD": cond["LOAD"]}
    src = {p: "0" for p in NL.column_pins(spec) if p[0] in "AB"}
    src[_partner(pin)] = f"{vdd:g}"
    tc = 1.5
    if kind == "setup_rise":
        # the reference datum arrives 0.8 ns before CLK (the Liberty's 'early datum')
        src[pin] = _pwl(0.0, vdd, [(tc - (EARLY if x is None else x), s)])
        subs.update(CLK=_pwl(0.0, vdd, [(tc, s)]), TSTOP="3.5n")
        bench = "ds_setup_rise.sp"
    elif kind == "setup_fall":
        src[pin] = _pwl(vdd, vdd, [(tc - x, s)])
        subs.update(CLK=_pwl(0.0, vdd, [(tc, s)]), TSTOP="3.5n", PK_FROM=f"{tc - s / 1.2:.6g}n")
        bench = "ds_glitch.sp"
    else:  # hold_rise
        ta = 0.3
        src[pin] = _pwl(0.0, vdd, [(tc + x, s)])
        subs.update(CLK=_pwl(0.0, vdd, [(ta, s), (tc, s)]), TSTOP="3.5n", PK_FROM=f"{ta:.6g}n")
        bench = "ds_glitch.sp"
    subs.update({p.upper(): v for p, v in src.items()})
    r = run_bench(bench, subs, build_root() / "dsbench" / f"{kind}_{corner}_{tag}", {"dut.spice": dut})
    return r["d"] if kind == "setup_rise" else r["pk"]


CONSTRAINTS = [("setup_rise", "setup", "rise"), ("setup_fall", "setup", "fall"), ("hold_rise", "hold", "rise")]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind,chk,edge", CONSTRAINTS)
def test_setup_and_hold_hold_just_past_the_figure_for_every_pin_and_fail_just_before_it(
        spec, fig, dut, cond, corner, kind, chk, edge):
    """The page gives the largest constraint over the data pins.  Every pin passes at the figure plus a
    step (so a smallest-over-pins figure would fail), and the pin it names fails at the figure less a
    step (so a figure twice too large would fail).  Step: 2 % of the figure or 2 ps, the larger: finer
    than the spread between pins, so the smallest-over-pins figure fails too."""
    key = f"{chk}_{edge}"
    assert key in fig[corner], f"no {key} on the datasheet"
    val, worst, _ck = fig[corner][key]
    step = max(SETUP_STEP[0] * abs(val), SETUP_STEP[1])
    vdd = S.CORNERS[corner][1]
    data = [p for p in NL.column_pins(spec) if p[0] in "AB"]

    def ok(pin, x, tag):
        got = _constraint_run(spec, corner, dut, cond, kind, pin, x, tag)
        if kind == "setup_rise":
            ref = _constraint_run(spec, corner, dut, cond, kind, pin, None, f"{tag}_ref")
            return got <= (1 + PUSHOUT) * ref
        return got < GLITCH * vdd

    failing = [p for p in data if not ok(p, val + step, f"{p}_pass")]
    assert not failing, f"{corner} {kind}: {failing} fail at {val + step:.4f} ns (figure {val:.4f} ns)"
    assert not ok(worst, val - step, f"{worst}_fail"), \
        f"{corner} {kind}: {worst} still passes at {val - step:.4f} ns (figure {val:.4f} ns is too large)"


# ------------------------------------------------------------------------------ the gates' limits

def test_the_comparison_gate_has_just_past_cases_on_each_side_of_each_kind():
    # relative limit dominates: 2 % of 0.2 ns = 4 ps
    assert within(0.2039, 0.2, 0.02, 0.001) and within(0.1961, 0.2, 0.02, 0.001)
    assert not within(0.2041, 0.2, 0.02, 0.001) and not within(0.1959, 0.2, 0.02, 0.001)
    # absolute limit dominates: 2 % of 0.01 ns = 0.2 ps < 1 ps
    assert within(0.0109, 0.01, 0.02, 0.001) and within(0.0091, 0.01, 0.02, 0.001)
    assert not within(0.0111, 0.01, 0.02, 0.001) and not within(0.0089, 0.01, 0.02, 0.001)
    # a factor of 2 either way fails every tolerance used here
    for rel, ab in (TOL_DELAY, TOL_ENERGY, TOL_LEAK, TOL_RATIO):
        for ref in (0.25, 0.02, 100.0):
            if ab < ref / 2:
                assert not within(2 * ref, ref, rel, ab) and not within(ref / 2, ref, rel, ab)


def test_the_datasheet_is_written_only_on_change(spec, tmp_path):
    dest = tmp_path / "ds.md"
    D.write(spec, dest=dest)
    t0 = dest.stat().st_mtime_ns
    D.write(spec, dest=dest)
    assert dest.stat().st_mtime_ns == t0
    assert dest.read_text() == DOC.read_text()
