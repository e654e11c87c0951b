"""Characterization: one ngspice run, the pool, the constraint search, and every Liberty entry type
compared with an independent, hand-written bench (tests/benches/lib_*.sp) at one index point.

The benches are separate decks written by hand; they include the same column netlist the committed
Liberty states it was characterized on (the extracted column, build/pex, when it is there).  Each entry
is compared at the spec's middle slew and middle load, at both corners.  Tolerances, and why:
- delays and transitions: max(1 %, 1 ps).  Bench and characterizer differ only in their time steps
  (2 ps against 10 ps: under 0.5 ps); 1 % still tells rise from fall (5 % apart at typ), a factor 2,
  and a neighbouring index (the minimum of the table for its middle).
- internal energy: max(3 %, 0.2 fJ): the integrals are taken over the same 2.5 ns windows; the edges'
  energies differ by 15 % (arc) and in sign (pin CLK).
- pin capacitance: max(0.5 %, 0.01 fF) (bench and table agree within 0.3 %).  A rise and fall
  capacitance of A_i lie within 2 % of each other, so a swap there matters little; for CLK they are
  1.8 % apart and for B_i 17 %, and the test shows each would be caught.
- leakage: 2 % per state; the states lie 8-16 % apart, their mean (cell_leakage_power) 14 % over the
  smallest (min for mean).
- setup and hold: the bench probes the table's value DLT = 1.5 ps on either side (the search resolution
  is 0.78 ps, time steps move the bound < 0.5 ps): the pass side must pass and the other must fail.  The
  figures it could be confused with (the other pin kind A/B, the other data edge, setup for hold, half
  the value: the smallest setup is under 8 ps) lie further than 2 * DLT away, which each test checks.
The issue's step 7 gate (one arc within 5 % or 2 ps, whichever is larger) has its own limit cases.
"""
import math
import re

import pytest

from drokeep import spec as S
from drokeep.char import arcs
from drokeep.char import liberty as LB
from drokeep.char import spice as SP
from char_util import (apart, build_root, close, committed, corner_subs, dut_for,
                       run_bench)

CORNERS = list(S.CORNERS)
TOL_TIME = (0.01, 0.001)      # ns
TOL_ENERGY = (0.03, 0.0002)   # pJ
TOL_CAP = (0.005, 0.00001)    # pF
TOL_LEAK = (0.02, 0.0)        # pW
DLT = 0.0015                  # ns, constraint probe offset


def mid(rows):
    return rows[len(rows) // 2][len(rows[0]) // 2]


def _ok(bench, table, tol, what):
    assert close(bench, table, *tol), f"{what}: bench {bench:.6g} against table {table:.6g} (tol {tol})"


# --------------------------------------------------------------------------------------- spice.py

def _deck(body, measures, name="t"):
    return SP.Deck(name=name, corner="typ", body=body, measures=tuple(measures))


RC = """R1 a b 1k
C1 b 0 1p
V1 a 0 PWL(0 0 1n 0 1.01n 1)
.tran 10p 10n
.measure tran tau trig v(a) val=0.5 rise=1 targ v(b) val=0.632 rise=1
"""


def test_one_run_gives_its_measures_in_a_fresh_folder_with_one_thread(tmp_path):
    d = tmp_path / "run"
    d.mkdir()
    (d / "stale.txt").write_text("old")
    r = SP.run(_deck(RC, ["tau"]), d)
    assert abs(r["tau"] - 1e-9) < 0.03e-9
    assert not (d / "stale.txt").exists()
    init = (d / ".spiceinit").read_text()
    assert init.rstrip().endswith("set num_threads=1")
    deck = (d / "deck.sp").read_text()
    assert "cornerMOSlv.lib\" mos_tt" in deck and ".temp 25" in deck and ".options" in deck


def test_a_failed_measure_raises(tmp_path):
    body = RC + ".measure tran never when v(b)=5\n"
    with pytest.raises(SP.SpiceError, match="never|failed"):
        SP.run(_deck(body, ["tau", "never"]), tmp_path / "r")


def test_a_missing_result_raises(tmp_path):
    with pytest.raises(SP.SpiceError, match="no result for nothere"):
        SP.run(_deck(RC, ["tau", "nothere"]), tmp_path / "r")


def test_an_ngspice_error_raises(tmp_path):
    body = "X1 a b nosuchsubckt\n" + RC
    with pytest.raises(SP.SpiceError):
        SP.run(_deck(body, ["tau"]), tmp_path / "r")


def test_control_block_results_are_read(tmp_path):
    body = "V1 a 0 2\nR1 a 0 1k\n.control\nop\nlet p = -i(V1)\necho \"DKM p = $&p\"\n.endc\n"
    assert SP.run(_deck(body, ["p"]), tmp_path / "r")["p"] == pytest.approx(2e-3)
    body2 = "V1 a 0 2\nR1 a 0 1k\n.control\nop\nlet p = v(nowhere)\necho \"DKM p = $&p\"\n.endc\n"
    with pytest.raises(SP.SpiceError):
        SP.run(_deck(body2, ["p"]), tmp_path / "r2")


def test_the_pool_gives_the_same_results_in_the_same_order_for_one_and_two_workers(tmp_path):
    decks = [_deck(RC.replace("1k", f"{k}k"), ["tau"], name=f"d{k}") for k in (1, 2, 3, 4)]
    r1 = SP.run_many(decks, tmp_path / "one", jobs=1)
    r2 = SP.run_many(decks, tmp_path / "two", jobs=2)
    assert r1 == r2
    assert [round(r["tau"] * 1e9) for r in r1] == [1, 2, 3, 4]
    assert sorted(p.name for p in (tmp_path / "two").iterdir()) == ["d1", "d2", "d3", "d4"]


def test_the_characterization_decks_are_the_same_for_any_worker_count(spec, tmp_path):
    kind, text = arcs.netlist_source(spec)
    ctx = arcs.Ctx(spec, "typ", text, kind)
    decks = [arcs._timing_deck(ctx, 0)[0], arcs._leak_deck(ctx)]
    assert SP.run_many(decks, tmp_path / "a", jobs=1) == SP.run_many(decks, tmp_path / "b", jobs=2)


# ------------------------------------------------------------------------------------- the search

def _search(bound):
    b = arcs.Bisection("synthetic")
    for _ in range(arcs.ROUNDS):
        b.result(b.probe() >= bound)
    return b.value()


@pytest.mark.parametrize("bound", [-0.7913, -0.1234, 0.0, 0.0004, 0.4567, 0.7899])
def test_the_bisection_keeps_the_passing_end_within_its_stated_resolution(bound):
    v = _search(bound)
    assert bound <= v <= bound + arcs.resolution()
    assert arcs.resolution() == pytest.approx(1.6 / 2 ** 11)


@pytest.mark.parametrize("bound", [-0.9, 0.81])
def test_a_bound_outside_the_searched_range_is_an_error(bound):
    with pytest.raises(arcs.CharError, match="outside"):
        _search(bound)


def test_the_search_is_limited_by_a_count_not_by_time():
    src = (arcs.__file__)
    text = open(src).read()
    assert "ROUNDS = " in text and "time.time" not in text and "timeout" not in text


def test_pass_rules():
    assert arcs.passes("setup_rise", 0.6, 1.2) and not arcs.passes("setup_rise", 0.5999, 1.2)
    assert arcs.passes("setup_fall", 0.1199, 1.2) and not arcs.passes("setup_fall", 0.12, 1.2)
    assert arcs.passes("hold_rise", 0.1079, 1.08) and not arcs.passes("hold_rise", 0.1081, 1.08)


def test_a_netlist_with_other_pins_is_refused(spec, tmp_path):
    kind, text = arcs.netlist_source(spec)
    bad = tmp_path / "bad.spice"
    bad.write_text(text.replace("CLK A0 A1", "A0 CLK A1", 1))
    with pytest.raises(arcs.CharError, match="pins"):
        arcs.netlist_source(spec, bad)


def test_the_extracted_column_is_used_when_it_exists(spec):
    kind, _ = arcs.netlist_source(spec)
    assert kind == ("extracted" if arcs.pex_path(spec).exists() else "schematic")


def test_without_an_extraction_the_schematic_column_is_characterized(spec, tmp_path, monkeypatch):
    monkeypatch.setenv("DROKEEP_BUILD", str(tmp_path / "nobuild"))
    kind, text = arcs.netlist_source(spec)
    assert kind == "schematic" and ".SUBCKT dk_pd2" in text
    ctx = arcs.Ctx(spec, "typ", text, kind)
    r = SP.run(arcs._timing_deck(ctx, 1)[0], tmp_path / "run")
    # the schematic has no wiring capacitance: faster than the extracted column, but a real delay
    assert 0.05e-9 < r["l1_dr"] < mid(_arc_table("typ", "cell_rise")) * 1e-9


# ------------------------------------------------------------------------- independent benches

@pytest.fixture(scope="module")
def point(spec):
    return {"SLEW": spec.slews_ns[len(spec.slews_ns) // 2], "LOAD": spec.loads_pf[len(spec.loads_pf) // 2]}


@pytest.fixture(scope="module")
def arc_bench(spec, point):
    out = {}
    for c in CORNERS:
        m = ["d_rise", "d_fall", "t_rise", "t_fall", "qc_r", "qc_f", "out2pk", "out5pk"]
        m += [f"q{k}{s}_{e}" for k in (1, 2) for s in "ds" for e in "ep"]
        m += [f"i{k}{s}" for k in (3, 4, 5, 6) for s in "ds"]
        out[c] = run_bench("lib_arc.sp", {**corner_subs(c), **point}, build_root() / "charbench" / f"arc_{c}",
                           {"dut.spice": dut_for(spec, c)}, m)
    return out


@pytest.fixture(scope="module")
def arc_bench_far(spec):
    """The arc bench again where the OUT rise and fall energies of the committed table part most: an
    edge swap shows there even where the middle entries agree."""
    out = {}
    for c in CORNERS:
        ip = committed(c).one("cell", "dk_col4_conv").one("pin", "OUT").one("internal_power")
        r, f = LB.table(ip.one("rise_power"))[2], LB.table(ip.one("fall_power"))[2]
        i, j = max(((i, j) for i in range(len(r)) for j in range(len(r[0]))),
                   key=lambda ij: abs(r[ij[0]][ij[1]] - f[ij[0]][ij[1]]))
        pt = {"SLEW": spec.slews_ns[i], "LOAD": spec.loads_pf[j]}
        m = [f"q1{s}_{e}" for s in "ds" for e in "ep"] + ["i3d", "i3s", "i4d", "i4s", "out2pk", "out5pk"]
        m += ["d_rise", "d_fall", "t_rise", "t_fall", "qc_r", "qc_f"]
        m += [f"q2{s}_{e}" for s in "ds" for e in "ep"] + [f"i{k}{s}" for k in (5, 6) for s in "ds"]
        out[c] = (run_bench("lib_arc.sp", {**corner_subs(c), **pt}, build_root() / "charbench" / f"arcfar_{c}",
                            {"dut.spice": dut_for(spec, c)}, m), pt, r[i][j], f[i][j])
    return out


def _arc_table(c, kind):
    return LB.lookup(committed(c), "dk_col4_conv", "OUT", "CLK", "combinational", kind)[2]


@pytest.mark.parametrize("corner", CORNERS)
def test_cell_rise_and_fall_equal_an_independent_bench(arc_bench, corner):
    b = arc_bench[corner]
    rise, fall = mid(_arc_table(corner, "cell_rise")), mid(_arc_table(corner, "cell_fall"))
    _ok(b["d_rise"] * 1e9, rise, TOL_TIME, "cell_rise")
    _ok(b["d_fall"] * 1e9, fall, TOL_TIME, "cell_fall")
    # a swapped edge, a factor 2 and the table's minimum for its middle would all be caught
    assert apart(rise, fall, *TOL_TIME)
    assert apart(rise, 2 * rise, *TOL_TIME) and apart(rise, rise / 2, *TOL_TIME)
    assert apart(rise, min(map(min, _arc_table(corner, "cell_rise"))), *TOL_TIME)
    assert apart(fall, max(map(max, _arc_table(corner, "cell_fall"))), *TOL_TIME)


@pytest.mark.parametrize("corner", CORNERS)
def test_rise_and_fall_transitions_equal_an_independent_bench(arc_bench, corner):
    b = arc_bench[corner]
    tr, tf = mid(_arc_table(corner, "rise_transition")), mid(_arc_table(corner, "fall_transition"))
    _ok(b["t_rise"] * 1e9, tr, TOL_TIME, "rise_transition")
    _ok(b["t_fall"] * 1e9, tf, TOL_TIME, "fall_transition")
    assert apart(tr, tf, *TOL_TIME)
    assert apart(tr, mid(_arc_table(corner, "cell_rise")), *TOL_TIME)   # transition for delay


def _bench_energy(b, col, edge, static, V, c_pf):
    q_vdd = -b[f"q{col}d_{edge}"] - static[0] * 2.5e-9
    q_vss = b[f"q{col}s_{edge}"] - static[1] * 2.5e-9
    return (V * (q_vdd + q_vss) / 2 - c_pf * 1e-12 * V * V / 2) * 1e12


@pytest.mark.parametrize("corner", CORNERS)
def test_internal_power_of_the_arc_and_of_pin_clk_equals_an_independent_bench(arc_bench, arc_bench_far, corner,
                                                                             point):
    b = arc_bench[corner]
    V = S.CORNERS[corner][1]
    assert b["out2pk"] < 0.1 * V and b["out5pk"] < 0.1 * V
    st = {k: (-b[f"i{k}d"], b[f"i{k}s"]) for k in (3, 4, 5, 6)}
    lib = committed(corner)
    cell = lib.one("cell", "dk_col4_conv")
    ip = cell.one("pin", "OUT").one("internal_power")
    er, ef = mid(LB.table(ip.one("rise_power"))[2]), mid(LB.table(ip.one("fall_power"))[2])
    cp = cell.one("pin", "CLK").one("internal_power")
    cr = LB.table(cp.one("rise_power"))[2][0]
    cf = LB.table(cp.one("fall_power"))[2][0]
    cr, cf = cr[len(cr) // 2], cf[len(cf) // 2]
    _ok(_bench_energy(b, 1, "e", st[3], V, point["LOAD"]), er, TOL_ENERGY, "OUT rise_power")
    _ok(_bench_energy(b, 1, "p", st[4], V, point["LOAD"]), ef, TOL_ENERGY, "OUT fall_power")
    _ok(_bench_energy(b, 2, "e", st[5], V, 0.0), cr, TOL_ENERGY, "CLK rise_power")
    _ok(_bench_energy(b, 2, "p", st[6], V, 0.0), cf, TOL_ENERGY, "CLK fall_power")
    # a swapped edge: where the table's rise and fall energies part most, both match the bench there
    bf, pt, erf, eff = arc_bench_far[corner]
    stf = {k: (-bf[f"i{k}d"], bf[f"i{k}s"]) for k in (3, 4)}
    _ok(_bench_energy(bf, 1, "e", stf[3], V, pt["LOAD"]), erf, TOL_ENERGY, "OUT rise_power (far point)")
    _ok(_bench_energy(bf, 1, "p", stf[4], V, pt["LOAD"]), eff, TOL_ENERGY, "OUT fall_power (far point)")
    assert apart(erf, eff, *TOL_ENERGY) and apart(cr, cf, *TOL_ENERGY)
    assert apart(er, 2 * er, *TOL_ENERGY) and apart(cr, cr / 2, *TOL_ENERGY)


@pytest.mark.parametrize("corner", CORNERS)
def test_clk_capacitance_equals_an_independent_bench(arc_bench, corner):
    b = arc_bench[corner]
    V = S.CORNERS[corner][1]
    pin = committed(corner).one("cell", "dk_col4_conv").one("pin", "CLK")
    r, f = float(pin.get("rise_capacitance")), float(pin.get("fall_capacitance"))
    _ok(-b["qc_r"] / V * 1e12, r, TOL_CAP, "CLK rise_capacitance")
    _ok(b["qc_f"] / V * 1e12, f, TOL_CAP, "CLK fall_capacitance")
    assert float(pin.get("capacitance")) == pytest.approx((r + f) / 2, rel=1e-5)
    assert apart(r, f, *TOL_CAP)


@pytest.mark.parametrize("corner", CORNERS)
def test_data_pin_capacitances_equal_an_independent_bench(spec, corner, point):
    V = S.CORNERS[corner][1]
    b = run_bench("lib_pincap.sp", {**corner_subs(corner), "SLEW": point["SLEW"]},
                  build_root() / "charbench" / f"pincap_{corner}", {"dut.spice": dut_for(spec, corner)},
                  ["qa_r", "qa_f", "qb_r", "qb_f", "outapk", "outbpk"])
    assert b["outapk"] < 0.1 * V and b["outbpk"] < 0.1 * V
    cell = committed(corner).one("cell", "dk_col4_conv")
    got = {}
    for p, t in (("A0", "qa"), ("B0", "qb")):
        pin = cell.one("pin", p)
        r, f = float(pin.get("rise_capacitance")), float(pin.get("fall_capacitance"))
        _ok(-b[f"{t}_r"] / V * 1e12, r, TOL_CAP, f"{p} rise_capacitance")
        _ok(b[f"{t}_f"] / V * 1e12, f, TOL_CAP, f"{p} fall_capacitance")
        got[p] = (r, f)
    # B0's edges differ; A0's lie within 1 % (a swap there changes nothing); A for B would be caught
    assert apart(*got["B0"], *TOL_CAP)
    assert apart(got["A0"][0], got["B0"][0], *TOL_CAP)


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_per_state_and_the_cell_leakage_equal_an_independent_bench(spec, corner):
    V = S.CORNERS[corner][1]
    b = run_bench("lib_leak.sp", corner_subs(corner), build_root() / "charbench" / f"leak_{corner}",
                  {"dut.spice": dut_for(spec, corner)},
                  ["leak_pre", "leak_eoff", "leak_eon", "out_pre", "out_eoff", "out_eon"])
    assert b["out_pre"] < 0.1 * V and b["out_eoff"] < 0.1 * V and b["out_eon"] > 0.9 * V
    cell = committed(corner).one("cell", "dk_col4_conv")
    table = {g.get("when"): float(g.get("value")) for g in cell.find("leakage_power")}
    w = arcs.leak_when(spec)
    bench = {w["precharge"]: b["leak_pre"] * 1e12, w["eval_off"]: b["leak_eoff"] * 1e12,
             w["eval_on"]: b["leak_eon"] * 1e12}
    assert set(table) == set(bench)
    for k in bench:
        _ok(bench[k], table[k], TOL_LEAK, f"leakage_power when {k}")
    mean = sum(bench.values()) / 3
    _ok(mean, float(cell.get("cell_leakage_power")), TOL_LEAK, "cell_leakage_power")
    vals = sorted(table.values())
    assert all(apart(a, c, *TOL_LEAK) for a, c in zip(vals, vals[1:]))
    assert apart(mean, vals[0], *TOL_LEAK) and apart(mean, vals[-1], *TOL_LEAK)


def _constraint(corner, pin, ttype, kind):
    x1, x2, rows = LB.lookup(committed(corner), "dk_col4_conv", pin, "CLK", ttype, kind)
    return rows[0][len(x2) // 2], x1[0]


def _probe(spec, corner, point, bench, ttype, kind, measures):
    va, dslew = _constraint(corner, "A0", ttype, kind)
    vb, _ = _constraint(corner, "B0", ttype, kind)
    subs = {**corner_subs(corner), **point, "DSLEW": dslew, "VA": f"{va:.6g}", "VB": f"{vb:.6g}",
            "DLT": DLT}
    r = run_bench(bench, subs, build_root() / "charbench" / f"{bench[:-3]}_{corner}",
                  {"dut.spice": dut_for(spec, corner)}, measures)
    return r, va, vb


def _distinct(corner, ttype, kind, va, vb):
    """The confusable figures lie more than 2 * DLT away: the other pin kind, the other data edge,
    setup for hold, and half the value."""
    assert abs(va - vb) > 2 * DLT
    assert abs(va / 2 - va) > 2 * DLT and abs(vb / 2 - vb) > 2 * DLT
    others = {("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
              ("hold_falling", "rise_constraint")} - {(ttype, kind)}
    for tt, k in others:
        assert abs(_constraint(corner, "A0", tt, k)[0] - va) > 2 * DLT


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_of_a_rising_datum_holds_at_an_independent_bench(spec, corner, point):
    r, va, vb = _probe(spec, corner, point, "lib_setup_rise.sp", "setup_rising", "rise_constraint",
                       ["d_ra", "d_ai", "d_ao", "d_rb", "d_bi", "d_bo"])
    for p in "ab":
        ref = r[f"d_r{p}"]
        assert r[f"d_{p}i"] <= 1.1 * ref, f"{p.upper()}0 setup + {DLT} ns: delay {r[f'd_{p}i']:.4g} > 1.1 x {ref:.4g}"
        assert r[f"d_{p}o"] > 1.1 * ref, f"{p.upper()}0 setup - {DLT} ns still passes: the table is not tight"
    _distinct(corner, "setup_rising", "rise_constraint", va, vb)


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_of_a_falling_datum_holds_at_an_independent_bench(spec, corner, point):
    V = S.CORNERS[corner][1]
    r, va, vb = _probe(spec, corner, point, "lib_setup_fall.sp", "setup_rising", "fall_constraint",
                       ["pk_ai", "pk_ao", "pk_bi", "pk_bo"])
    for p in "ab":
        assert r[f"pk_{p}i"] < 0.1 * V, f"{p.upper()}0: OUT reaches {r[f'pk_{p}i']:.3f} V inside the setup"
        assert r[f"pk_{p}o"] >= 0.1 * V, f"{p.upper()}0: setup - {DLT} ns still passes: the table is not tight"
    _distinct(corner, "setup_rising", "fall_constraint", va, vb)


@pytest.mark.parametrize("corner", CORNERS)
def test_hold_of_a_rising_datum_holds_at_an_independent_bench(spec, corner, point):
    V = S.CORNERS[corner][1]
    r, va, vb = _probe(spec, corner, point, "lib_hold.sp", "hold_falling", "rise_constraint",
                       ["pk_ai", "pk_ao", "pk_bi", "pk_bo"])
    for p in "ab":
        assert r[f"pk_{p}i"] < 0.1 * V, f"{p.upper()}0: OUT reaches {r[f'pk_{p}i']:.3f} V past the hold"
        assert r[f"pk_{p}o"] >= 0.1 * V, f"{p.upper()}0: hold - {DLT} ns still passes: the table is not tight"
    _distinct(corner, "hold_falling", "rise_constraint", va, vb)


def test_every_data_pin_has_every_constraint_and_the_same_leg_position_agrees(spec):
    """The bench probes A0 and B0; the other legs carry their own searched figures, which must lie
    within a few resolution steps of A0/B0 (same devices, one leg up the column)."""
    for c in CORNERS:
        for ttype, kind in (("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
                            ("hold_falling", "rise_constraint")):
            for p in [x for x in ("A", "B")]:
                ref = _constraint(c, f"{p}0", ttype, kind)[0]
                for i in range(1, spec.legs):
                    v = _constraint(c, f"{p}{i}", ttype, kind)[0]
                    assert abs(v - ref) <= 0.005, (c, p, i, ttype, kind, v, ref)


# --------------------------------------------------------------------- the step-7 arc gate

@pytest.mark.parametrize("corner", CORNERS)
def test_one_arc_resimulated_by_its_own_bench_lies_within_5_percent_or_2_ps(arc_bench, corner):
    table = mid(_arc_table(corner, "cell_rise"))
    assert LB.arc_within(arc_bench[corner]["d_rise"] * 1e9, table)


@pytest.mark.parametrize("bench,table,ok", [
    # relative (the 5 % is the larger limit: 0.4 ns -> 20 ps)
    (0.4 * 1.0499, 0.4, True), (0.4 * 1.0501, 0.4, False),
    (0.4 * 0.9501, 0.4, True), (0.4 * 0.9499, 0.4, False),
    # absolute (2 ps is the larger limit: 0.02 ns -> 1 ps by 5 %)
    (0.02 + 0.00199, 0.02, True), (0.02 + 0.00201, 0.02, False),
    (0.02 - 0.00199, 0.02, True), (0.02 - 0.00201, 0.02, False),
    (math.nan, 0.02, False),
])
def test_the_arc_gate_limits(bench, table, ok):
    assert LB.arc_within(bench, table) is ok


# ------------------------------------------------------------------------ convention on a kit cell

def test_the_energy_and_capacitance_conventions_match_the_kits_own_liberty_on_inv_1(tmp_path):
    """sg13g2_inv_1 simulated by kit_inv1.sp against sg13g2_stdcell_typ_1p20V_25C.lib at index (1, 1):
    the average of VDD and VSS charge less C V^2 / 2 lands within 6 % of rise/fall_power, the input's
    charge over its ramp within 6 % of rise/fall_capacitance; VDD-only charge misses by 2x or more."""
    from drokeep import kit
    r = run_bench("kit_inv1.sp", {}, tmp_path / "inv1", {},
                  ["qd_f", "qs_f", "qd_r", "qs_r", "qa_r", "qa_f"])
    kitlib = kit.path("std_lib_typ").read_text()
    cell = kitlib[kitlib.index("cell (sg13g2_inv_1)"):kitlib.index("cell (sg13g2_inv_16)")]

    def row1(kind):
        blk = cell[cell.index(kind):]
        vals = re.findall(r'"([^"]+)"', blk[blk.index("values"):])
        return float(vals[1].split(",")[1])

    V, C = 1.2, 0.0234e-12
    e_rise = (V * (-r["qd_r"] + r["qs_r"]) / 2 - C * V * V / 2) * 1e12
    e_fall = (V * (-r["qd_f"] + r["qs_f"]) / 2 - C * V * V / 2) * 1e12
    assert close(e_rise, row1("rise_power"), 0.06, 0), (e_rise, row1("rise_power"))
    assert close(e_fall, row1("fall_power"), 0.06, 0), (e_fall, row1("fall_power"))
    vdd_only_rise = (-r["qd_r"] * V - C * V * V / 2) * 1e12
    assert not close(vdd_only_rise, row1("rise_power"), 1.0, 0)
    cap_r = float(re.search(r"rise_capacitance : ([\d.e-]+);", cell).group(1))
    cap_f = float(re.search(r"fall_capacitance : ([\d.e-]+);", cell).group(1))
    assert close(-r["qa_r"] / V * 1e12, cap_r, 0.06, 0), (-r["qa_r"] / V * 1e12, cap_r)
    assert close(r["qa_f"] / V * 1e12, cap_f, 0.06, 0), (r["qa_f"] / V * 1e12, cap_f)
