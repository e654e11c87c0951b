"""Characterization: one ngspice run, the pool and its jobs, the constraint search, the representative
legs, and the re-simulations of single arcs and of a leg not simulated for the Liberty.

Every Liberty entry type of every column, at all its table entries and both corners, is compared with
benches of its own in tests/test_lib_benches.py (with damaged copies of the Liberty they must catch).
Here the benches (tests/benches/lib_*.sp) are separate decks, written apart from drokeep.char, that
include the same column netlist the committed Liberty states it was characterized on (the extracted
column, build/pex, when it is there) and take the column's pin order from that netlist's own .subckt
line:
- the requirement's one-arc gate: a CLK->OUT arc (rise and fall at the middle point) re-simulated by
  lib_arc.sp (dk_col4_conv) and lib_col_arc.sp (every column) lies within 5 % or 2 ps of its table
  (the gate's limits have their own cases);
- every CLK->OUT table entry and CLK's one-leg pulses are the worst of the arc legs' own figures, and a
  leg that was not simulated for the Liberty (the same seeded leg) alone on lies within the tables and
  the probed legs' range at the middle entry;
- one leg that was not simulated for the Liberty, chosen per column by a fixed seed, is re-simulated at
  the middle CLK slew for each constraint kind: it passes DLT = 1.5 ps past the table's bound (the
  bound holds for it) and fails DLT before the smallest of the probed legs' own bounds of its pin kind
  (its bound lies in the range the probed legs span, so the probed legs stand for it; and the bench
  can fail).  DLT: the search's final bracket is under 0.78 ps, time steps move a bound < 0.5 ps.
"""
import inspect
import math
import random
import re

import pytest
import yaml

from drokeep import netlist as NL
from drokeep import spec as S
from drokeep.char import arcs
from drokeep.char import liberty as LB
from drokeep.char import spice as SP
from char_util import (build_root, close, committed, corner_subs, dut_for, ensure_regenerated,
                       figures, pins, run_bench)
from char_util import library as library_once

CORNERS = list(S.CORNERS)
DLT = 0.0015                  # ns, constraint probe offset


def mid(rows):
    return rows[len(rows) // 2][len(rows[0]) // 2]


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
    decks = [arcs._timing_deck(ctx, 0, 0), arcs._leak_deck(ctx)]
    assert SP.run_many(decks, tmp_path / "a", jobs=1) == SP.run_many(decks, tmp_path / "b", jobs=2)


# ----------------------------------------------------------------- leakage: the worst data state's search

def _drive(search, figure):
    """Run leak_search's generator with figure(state) in place of ngspice; its record."""
    batch = next(search)
    while True:
        try:
            batch = search.send([figure(s) for s in batch])
        except StopIteration as stop:
            return stop.value


@pytest.mark.parametrize("best", ["10", "01"])
def test_the_leakage_search_finds_each_leg_at_its_own_worst_level_in_either_order(spec, best):
    """Legs that do not interact (every leg off): a figure that adds one number per leg and level; the
    largest per leg is "10" in one case and "01" in the other, so min for max, or a fixed level, fails."""
    other = {"10": "01", "01": "10"}[best]
    per = {best: 3.0, other: 2.0, "00": 1.0}
    fig = lambda s: 100.0 + sum(per[x] * (1 + 0.01 * i) for i, x in enumerate(s))   # noqa: E731
    r = _drive(arcs.leak_search(arcs.leak_seeds(spec, "eval_off"), lambda s: arcs.leak_moves(spec, "eval_off", s)),
               fig)
    assert r["state"] == [best] * spec.legs and r["value"] == pytest.approx(fig([best] * spec.legs))


@pytest.mark.parametrize("peak", [2, 3])
def test_the_leakage_search_finds_the_number_of_legs_on_that_leaks_most(spec, peak):
    """Legs that meet at a floating node (precharge): a figure largest with `peak` legs on and the others
    "00", whatever legs those are; each other level costs a little."""
    cost = {"11": 0.0, "10": 0.3, "01": 0.2, "00": 0.0}

    def fig(s):
        k = s.count("11")
        return 300.0 - 5.0 * (k - peak) ** 2 - sum(cost[x] for x in s)
    r = _drive(arcs.leak_search(arcs.leak_seeds(spec, "precharge"), lambda s: arcs.leak_moves(spec, "precharge", s)),
               fig)
    assert r["state"].count("11") == peak
    assert r["value"] == 300.0 and set(r["state"]) <= {"11", "00"}


def test_the_leakage_search_moves_until_no_move_raises_it_and_refuses_to_climb_forever(spec):
    """From a start that is not the worst: it moves one leg at a time to the worst; a figure that rises
    with every move ends in a CharError, not a figure."""
    fig = lambda s: sum(i + 1 for i, x in enumerate(s) if x == "11") - 0.5 * s.count("11") ** 2   # noqa: E731
    r = _drive(arcs.leak_search([("00",) * spec.legs], lambda s: arcs.leak_moves(spec, "precharge", s)), fig)
    assert r["rounds"] > 0 and r["value"] == max(fig(s) for s in [tuple(r["state"])]
                                                + arcs.leak_moves(spec, "precharge", tuple(r["state"])))
    n = iter(range(10 ** 6))
    with pytest.raises(arcs.CharError, match="still rising"):
        _drive(arcs.leak_search([("00",) * spec.legs], lambda s: arcs.leak_moves(spec, "precharge", s), rounds=3),
               lambda s: float(next(n)))


def test_the_leakage_seeds_and_moves_lie_in_the_states_each_when_covers(spec):
    for st in arcs.LEAK_STATES:
        seeds = arcs.leak_seeds(spec, st)
        assert seeds and len(set(seeds)) == len(seeds)
        for s in seeds + [m for s in seeds[:3] for m in arcs.leak_moves(spec, st, s)]:
            assert len(s) == spec.legs and arcs.leak_covers(st, s) and set(s) <= set(arcs.leak_levels(st))
    assert not arcs.leak_covers("eval_off", ("11",) + ("00",) * (spec.legs - 1))
    assert not arcs.leak_covers("eval_on", ("01",) * spec.legs) and arcs.leak_covers("precharge", ("11",) * spec.legs)
    assert arcs.state_text(("11", "11", "00", "10", "00")) == "A=1 B=1: legs 0..1; A=1 B=0: leg 3; A=0 B=0: legs 2, 4"


def _rc_job(key, k, deps=(), cost=0.0, root=None):
    """A job whose value is tau of an RC with k kOhm (plus the values it waited for, in ns)."""
    def start(*vals):
        d = _deck(RC.replace("1k", f"{k}k"), ["tau"], name=f"j{key}")
        r = yield d, root / f"j{key}"
        return round(r["tau"] * 1e9 + sum(vals), 6)
    return SP.Job(key, start, deps, cost)


def test_jobs_that_wait_for_each_other_give_the_same_values_for_one_and_three_workers(tmp_path):
    def jobs(root):
        return [_rc_job("a", 1, root=root), _rc_job("b", 2, ("a",), root=root),
                _rc_job("c", 3, ("a", "b"), 5.0, root=root), _rc_job("d", 4, root=root)]
    one = SP.run_jobs(jobs(tmp_path / "one"), 1)
    three = SP.run_jobs(jobs(tmp_path / "three"), 3)
    assert one == three
    assert [round(one[k]) for k in "abcd"] == [1, 3, 7, 4]     # b waited for a, c for a and b


def test_a_job_error_stops_the_pool_and_is_raised(tmp_path):
    def bad():
        yield _deck("X1 a b nosuchsubckt\n" + RC, ["tau"], name="bad"), tmp_path / "bad"
    with pytest.raises(SP.SpiceError):
        SP.run_jobs([SP.Job("bad", bad), _rc_job("ok", 1, root=tmp_path)], 2)
    with pytest.raises(ValueError, match="no job"):
        SP.run_jobs([_rc_job("x", 1, ("nothere",), root=tmp_path)], 1)


# ------------------------------------------------------------------------------------- the search

def _search(margin, bound, guess=0.0, step=arcs.STEP["root"]):
    """Run a BoundSearch on a synthetic pass rule (x >= bound) with the given margin; (value, probes)."""
    s = arcs.BoundSearch("synthetic", guess, step)
    while s.probe() is not None:
        x = s.probe()
        s.result(x >= bound, margin(x, bound))
    return s.value(), s.probes


# margins of every shape the search may meet: smooth, glitch-like (a logistic OUT peak, logarithm taken,
# saturated on both sides), a bare sign, lopsided saturation (a bisection must rescue it)
MARGINS = {
    "linear": lambda x, b: 10 * (x - b),
    "glitch": lambda x, b: math.log(0.12 / (0.0015 + 1.2 / (1 + math.exp((x - b) / 0.004)))),
    "sign": lambda x, b: 1.0 if x >= b else -1.0,
    "lopsided": lambda x, b: 1000.0 if x >= b else -0.001,
    "saturated": lambda x, b: max(-0.6, min(0.5, 20 * (x - b))),
}


@pytest.mark.parametrize("shape", list(MARGINS))
@pytest.mark.parametrize("bound", [-0.7913, -0.1234, 0.0, 0.0004, 0.4567, 0.7899])
def test_the_search_ends_on_the_passing_end_of_a_bracket_at_most_its_resolution_wide(shape, bound):
    v, probes = _search(MARGINS[shape], bound)
    assert bound <= v <= bound + arcs.RES
    assert max(x for x, ok, _ in probes if not ok) >= v - arcs.RES        # the bracket's failing end
    assert len(probes) <= arcs.MAX_PROBES
    assert arcs.RES == pytest.approx(1.6 / 2 ** 11)


@pytest.mark.parametrize("guess,step", [(-0.5, 0.001), (0.3, 0.064), (-0.1233, 0.0005)])
def test_the_search_gives_the_bound_within_its_resolution_from_any_guess(guess, step):
    for shape in MARGINS:
        v, _ = _search(MARGINS[shape], -0.1234, guess, step)
        assert -0.1234 <= v <= -0.1234 + arcs.RES, (shape, guess)


def test_a_leg_that_behaves_like_its_guide_takes_two_probes():
    """Started at the guide's passing end and stepping by its final bracket, a search whose bound lies
    in that bracket ends after two probes: the reason the other legs cost little."""
    g, probes = _search(MARGINS["glitch"], -0.1234)
    fail = max(x for x, ok, _ in probes if not ok)
    for b in (fail + 1e-5, (fail + g) / 2, g):
        v, pr = _search(MARGINS["glitch"], b, g, g - fail)
        assert len(pr) == 2 and v == g


def test_the_search_is_deterministic():
    a = _search(MARGINS["glitch"], 0.0321)[1]
    b = _search(MARGINS["glitch"], 0.0321)[1]
    assert a == b


@pytest.mark.parametrize("bound", [-0.9, 0.81])
def test_a_bound_outside_the_searched_range_is_an_error(bound):
    with pytest.raises(arcs.CharError, match="outside"):
        _search(MARGINS["linear"], bound)


def test_a_search_that_needs_more_probes_than_its_count_limit_is_an_error(monkeypatch):
    monkeypatch.setattr(arcs, "MAX_PROBES", 5)
    with pytest.raises(arcs.CharError, match="after 5 probes"):
        _search(MARGINS["sign"], 0.4567)


def test_a_pass_below_a_fail_is_an_error():
    s = arcs.BoundSearch("synthetic", 0.0, 0.016)
    s.result(False, -1.0)              # 0 fails
    s.result(True, 1.0)                # 0.016 passes: bracketed
    with pytest.raises(arcs.CharError, match="not monotonic"):
        while True:                    # a rule that passes everything from now on, below the fail too
            s.x = -0.5
            s.result(True, 1.0)


def test_a_hold_probe_must_start_from_the_evaluate_state_with_out_low(spec, tmp_path):
    """The settled evaluation a hold probe starts from holds OUT under vout_noise: just under passes
    the probe on to the search, just over is an error naming it."""
    kind, text = arcs.netlist_source(spec)
    ctx = arcs.Ctx(spec, "typ", text, kind, tmp_path)
    for m0, ok in ((0.1199, True), (0.1201, False)):
        gen = arcs._search_job(ctx, "hold_rise", 1, "A0", 0.0, 0.016)
        next(gen)
        if ok:
            deck, _ = gen.send({"m": 0.0, "m0": m0})
            assert "hold_rise_s1_A0_p1" in deck.name
        else:
            with pytest.raises(arcs.CharError, match="evaluate state starts with OUT at 0.120"):
                gen.send({"m": 0.0, "m0": m0})


def test_the_search_is_limited_by_a_count_not_by_time():
    src = inspect.getsource(arcs.BoundSearch) + inspect.getsource(arcs._search_job)
    assert "time" not in src.replace("times", "") and "timeout" not in src
    assert isinstance(arcs.MAX_PROBES, int)


def test_pass_rules_read_the_spec_output_noise_limit_just_inside_and_just_past():
    assert arcs.passes("setup_rise", 0.6, 1.2, 0.12) and not arcs.passes("setup_rise", 0.5999, 1.2, 0.12)
    assert arcs.passes("setup_fall", 0.1199, 1.2, 0.12) and not arcs.passes("setup_fall", 0.12, 1.2, 0.12)
    # the same limit at slow, where 10 % of VDD (0.108 V) would be another figure
    assert arcs.passes("hold_rise", 0.1199, 1.08, 0.12) and not arcs.passes("hold_rise", 0.1201, 1.08, 0.12)
    assert arcs.passes("hold_rise", 0.0499, 1.08, 0.05) and not arcs.passes("hold_rise", 0.0501, 1.08, 0.05)


@pytest.mark.parametrize("kind,m,vdd", [("setup_rise", 0.6, 1.2), ("setup_rise", 0.5999, 1.2),
                                        ("setup_rise", 0.0, 1.2), ("setup_fall", 0.12, 1.2),
                                        ("setup_fall", 0.1199, 1.2), ("hold_rise", -0.001, 1.08),
                                        ("hold_rise", 1.3, 1.08)])
def test_the_margin_has_the_sign_of_the_pass_rule(kind, m, vdd):
    g = arcs.margin(kind, m, vdd, 0.12)
    assert math.isfinite(g) and (g > 0) == arcs.passes(kind, m, vdd, 0.12)


# ----------------------------------------------------------------------- representative legs

def _foot_distance(spec):
    """{leg: rows between its dk_pd2 row and its own half's footer row}, from the tiler's instances."""
    inst = NL.column_instances(spec)
    foot = {i["role"][-1]: i["row"] for i in inst if i["slice"] == "dk_end"}
    out = {}
    for i in inst:
        if i["slice"] == "dk_pd2":
            for k in ("A0", "A1"):
                out[int(i["nets"][k][1:])] = abs(i["row"] - foot[i["role"][-1]])
    return out


def test_the_probed_legs_are_the_nearest_and_farthest_of_each_dynamic_node_and_one_middle_leg(library):
    want = {4: [0, 2, 3], 8: [0, 4, 7], 16: [0, 8, 15], 20: [0, 10, 19], 32: [0, 8, 15, 16, 31]}
    for sp in library:
        reps = arcs.representatives(sp)
        assert list(reps) == want[sp.legs], sp.name
        dist = _foot_distance(sp)
        halves = [range(0, sp.legs)] if sp.halves == 1 else [range(0, sp.legs // 2),
                                                             range(sp.legs // 2, sp.legs)]
        for h in halves:
            far = max(dist[i] for i in h)
            near = min(dist[i] for i in h)
            assert any(dist[r] == far for r in reps if r in h), (sp.name, "no farthest leg")
            assert any(dist[r] == near for r in reps if r in h), (sp.name, "no nearest leg")
        if len(set(dist.values())) > 2:
            assert any(min(dist.values()) < dist[r] < max(dist.values()) for r in reps), (sp.name, "no middle")
        # a row's two legs sit either side of DYN (even: left, odd: right): both sides are probed
        assert {r % 2 for r in reps} == {0, 1}, sp.name
        assert arcs.rep_pins(sp) == [f"{k}{r}" for r in reps for k in "AB"]


def test_a_column_has_a_search_for_every_constraint_of_every_probed_pin_and_slew_and_no_other(library):
    for sp in library:
        kind, text = arcs.netlist_source(sp)
        jobs = arcs._jobs_for(arcs.Ctx(sp, "typ", text, kind, build_root() / "unused"))
        got = {j.key[3:] for j in jobs if j.key[2] == "search"}
        want = {(kd, p, i) for kd in arcs.KINDS for p in arcs.rep_pins(sp) for i in range(len(sp.slews_ns))}
        assert got == want, sp.name
        keys = {j.key for j in jobs}
        assert all(d in keys for j in jobs for d in j.deps)
        # every data pin's capacitance is simulated
        assert sorted(p for g in arcs.pincap_groups(arcs.Ctx(sp, "typ", text, kind)) for p in g) == \
            sorted(arcs.Ctx(sp, "typ", text, kind).data)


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
    r = SP.run(arcs._timing_deck(ctx, 1, 1), tmp_path / "run")
    # the schematic has no wiring capacitance: faster than the extracted column, but a real delay
    assert 0.05e-9 < r["l1_dr"] < mid(_arc_table("typ", "cell_rise")) * 1e-9


# ------------------------------------------------------------------------- the one-arc bench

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


def _arc_table(c, kind):
    return LB.clk_to_out(committed(c), "dk_col4_conv", kind)[2]


# constraint benches: the Liberty's (timing_type, table) of each kind, its bench and the bench's results
CKINDS = {"setup_rise": ("setup_rising", "rise_constraint", "lib_setup_rise.sp"),
          "setup_fall": ("setup_rising", "fall_constraint", "lib_setup_fall.sp"),
          "hold_rise": ("hold_falling", "rise_constraint", "lib_hold.sp")}


def _constraint(corner, pin, ttype, kind, cell="dk_col4_conv"):
    """(the middle CLK slew's value, the data slew) of one constraint table of the committed Liberty."""
    x1, x2, rows = LB.lookup(committed(corner), cell, pin, "CLK", ttype, kind)
    return rows[0][len(x2) // 2], x1[0]


def _legs_figures(spec, corner, kd):
    """{probed pin: its own bound at the middle CLK slew} from build/char (the regenerated run), after
    checking that the committed table holds the worst of them for every pin of that kind."""
    ensure_regenerated(library_once())
    ch = figures(spec, corner)
    mid_i = len(spec.slews_ns) // 2
    per = {p: v[mid_i] for p, v in ch["constraint_legs"][kd].items()}
    ttype, kind, _ = CKINDS[kd]
    for k in "AB":
        worst = max(v for p, v in per.items() if p[0] == k)
        for i in range(spec.legs):
            table = _constraint(corner, f"{k}{i}", ttype, kind, spec.name)[0]
            assert LB.within(table, worst, "time"), (
                f"{spec.name} {corner} {kd} {k}{i}: committed {table} is not the worst probed leg's "
                f"{worst} of build/char (run make char and python -m drokeep lib)")
    return per


def _bench_constraint(spec, corner, kd, a_pin, b_pin, offsets, tag):
    """Run kind kd's bench with its A copies on a_pin and its B copies on b_pin at the given offsets
    {'A_IN', 'A_OUT', 'B_IN', 'B_OUT'} (ns), middle CLK slew and load; its results."""
    _, _, bench = CKINDS[kd]
    text = dut_for(spec, corner)
    cell = spec.name
    sub = {"CELL": cell, **{k: f"{v:.6g}" for k, v in offsets.items()}}
    copies = ["AI", "AO", "BI", "BO"] + (["RA", "RB"] if kd == "setup_rise" else [])
    for c in copies:
        pin = a_pin if "A" in c else b_pin
        datum = "r" if c[0] == "R" else c.lower()
        partner = ("B" if pin[0] == "A" else "A") + pin[1:]
        sub[f"PINS_{c}"] = pins(text, cell, {"CLK": "clk", pin: datum, partner: "on",
                                             "OUT": f"out{c.lower()}", "VDD": "vdd", "VSS": "vss"})
    sp_mid = spec.slews_ns[len(spec.slews_ns) // 2]
    subs = {**corner_subs(corner), "SLEW": sp_mid, "DSLEW": sp_mid,
            "LOAD": spec.loads_pf[len(spec.loads_pf) // 2], **sub}
    if kd == "setup_rise":
        meas = ["d_ra", "d_ai", "d_ao", "d_rb", "d_bi", "d_bo"]
    else:
        meas = ["pk_ai", "pk_ao", "pk_bi", "pk_bo"]
    return run_bench(bench, subs, build_root() / "charbench" / f"{kd}_{cell}_{corner}_{tag}",
                     {"dut.spice": text}, meas)


def _vnoise(spec) -> float:
    """The column's output noise limit, read from its spec file by this test (not through drokeep.spec)."""
    return float(yaml.safe_load(open(spec.source))["vout_noise"])


def _bench_verdicts(kd, r, vdd, vnoise):
    """{copy: passed} by the Liberty's own rule, read from the bench: setup_rise's delay at most 10 %
    over its reference column's, the others' OUT peak under the spec's vout_noise."""
    out = {}
    for p in "ab":
        for side in "io":
            if kd == "setup_rise":
                out[f"{p}{side}"] = r[f"d_{p}{side}"] <= 1.1 * r[f"d_r{p}"]
            else:
                out[f"{p}{side}"] = r[f"pk_{p}{side}"] < vnoise
    return out


def test_every_pin_of_a_kind_carries_the_worst_of_the_probed_legs_of_that_kind(library):
    """In the regenerated figures: every A_i, slew by slew, is the largest of the probed legs' A pins,
    every B_i of their B pins (exactly; the committed tables are checked against them above and by
    test_liberty's consistency gate)."""
    ensure_regenerated(library)
    for sp in library:
        for c in CORNERS:
            ch = figures(sp, c)
            assert sorted(ch["constraint_legs"]["setup_rise"]) == sorted(arcs.rep_pins(sp))
            for kd in arcs.KINDS:
                per = ch["constraint_legs"][kd]
                for p in [x for x in NL.column_pins(sp) if x[0] in "AB"]:
                    want = [max(per[q][i] for q in per if q[0] == p[0]) for i in range(len(sp.slews_ns))]
                    assert ch[kd][p] == want, (sp.name, c, kd, p)


def test_every_clk_to_out_entry_and_the_one_leg_pulses_take_the_worst_arc_leg_in_either_order():
    """Unequal legs, in both orders: the largest wins wherever it sits (a min would give the other leg),
    entry by entry in a table, and the lowest leg on a tie names the leg that sets it."""
    lo, hi = [[0.1034, 0.20], [0.30, 0.41]], [[0.1113, 0.19], [0.31, 0.40]]
    assert arcs.worst_of_legs({"0": lo, "16": hi}) == [[0.1113, 0.20], [0.31, 0.41]]
    assert arcs.worst_of_legs({"0": hi, "16": lo}) == [[0.1113, 0.20], [0.31, 0.41]]
    assert arcs.worst_of_legs({"0": [1.0, 2.0], "8": [1.5, 1.0]}) == [1.5, 2.0]
    assert arcs.worst_of_legs({"0": 0.91, "31": 0.95}) == 0.95 and arcs.worst_of_legs({"0": 0.95, "31": 0.91}) == 0.95
    assert arcs.setting_leg({"0": lo, "16": hi}, (0, 0)) == "16" and arcs.setting_leg({"0": hi, "16": lo}, (0, 0)) == "0"
    assert arcs.setting_leg({"0": 1.0, "8": 1.0, "16": 0.5}, ()) == "0"
    with pytest.raises(arcs.CharError):
        arcs.worst_of_legs({"0": [1.0, 2.0], "8": [1.0]})
    with pytest.raises(arcs.CharError):
        arcs.worst_of_legs({})


def test_the_arc_legs_are_the_probed_legs_and_every_one_has_its_timing_decks_and_one_leg_pulse_searches(library):
    for sp in library:
        assert arcs.arc_legs(sp) == list(arcs.representatives(sp))
        kind, text = arcs.netlist_source(sp)
        jobs = arcs._jobs_for(arcs.Ctx(sp, "typ", text, kind, build_root() / "unused"))
        keys = {j.key[2:] for j in jobs}
        n_s, n_l = len(sp.slews_ns), len(sp.loads_pf)
        assert {k for k in keys if k[0] == "timing"} == {("timing", i, j, g) for i in range(n_s) for j in range(n_l)
                                                         for g in arcs.arc_legs(sp)}
        want = {("pulse", "mpw_high", i, g) for i in range(n_s) for g in arcs.arc_legs(sp)}
        want |= {("pulse", "mpw_low", i) for i in range(n_s)}
        want |= {("pulse", "min_period", n_s - 1, g) for g in arcs.arc_legs(sp)}
        assert {k for k in keys if k[0] == "pulse"} == want
        # a leg's deck has that leg alone on
        ctx = arcs.Ctx(sp, "typ", text, kind)
        leg = arcs.arc_legs(sp)[-1]
        body = arcs._timing_deck(ctx, 0, 0, leg).body
        on = {m.group(1) for m in re.finditer(r"^Vl0_([ab]\d+) \S+ 0 (\S+)$", body, re.M) if m.group(2) != "0"}
        assert on == {f"a{leg}", f"b{leg}"}, on


def test_each_clk_to_out_table_and_one_leg_pulse_is_the_worst_of_its_legs_own_figures(library):
    """In the regenerated figures: every entry the largest of the arc legs' own (taken here), and the
    header says which leg sets it."""
    ensure_regenerated(library)
    for sp in library:
        for c in CORNERS:
            ch = figures(sp, c)
            legs = [str(g) for g in arcs.arc_legs(sp)]
            for k, per in ch["arc_legs"].items():
                assert sorted(per, key=int) == legs
                rows = ch[k]
                for i in range(len(rows)):
                    for j in range(len(rows[0])):
                        assert rows[i][j] == max(per[g][i][j] for g in legs), (sp.name, c, k, i, j)
            hi = ch["pulse_legs"]["mpw_high"]
            assert ch["mpw_high"] == [max(hi[g][i] for g in legs) for i in range(len(sp.slews_ns))]
            assert ch["min_period"] == max(ch["pulse_legs"]["min_period"][g] for g in legs)


# ------------------------------------------------------- every column: one arc, one other leg

OTHER_LEG_SEED = 20261216


def other_leg(spec) -> int:
    """The leg re-simulated for the constraints: not a probed one, drawn by a fixed seed per column."""
    rest = [i for i in range(spec.legs) if i not in arcs.representatives(spec)]
    return random.Random(OTHER_LEG_SEED + spec.legs).choice(rest)


def test_the_other_leg_is_drawn_by_a_fixed_seed_and_was_not_simulated_for_the_liberty(library):
    legs = {sp.name: other_leg(sp) for sp in library}
    assert legs == {sp.name: other_leg(sp) for sp in library}
    for sp in library:
        assert legs[sp.name] not in arcs.representatives(sp)


@pytest.fixture(scope="module")
def col_arc():
    """The arc bench of one column at one corner with one leg alone on, run when a test first asks for it
    (each column's tests may run on a worker of their own: tests/conftest.py SPLIT_BY_COLUMN)."""
    cache = {}

    def get(sp, c, leg=0):
        if (sp.name, c, leg) not in cache:
            text = dut_for(sp, c)
            nodes = {"CLK": "clk", f"A{leg}": "on", f"B{leg}": "on", "OUT": "out", "VDD": "vdd", "VSS": "vss"}
            subs = {**corner_subs(c), "SLEW": sp.slews_ns[len(sp.slews_ns) // 2],
                    "LOAD": sp.loads_pf[len(sp.loads_pf) // 2], "CELL": sp.name, "PINS": pins(text, sp.name, nodes)}
            cache[(sp.name, c, leg)] = run_bench("lib_col_arc.sp", subs,
                                                 build_root() / "charbench" / f"colarc_{sp.name}_{c}_leg{leg}",
                                                 {"dut.spice": text}, ["d_rise", "d_fall", "t_rise", "t_fall"])
        return cache[(sp.name, c, leg)]
    return get


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("col", S.COLUMNS)
def test_one_clk_to_out_arc_of_each_column_resimulated_by_its_own_bench_lies_within_5_percent_or_2_ps(
        col_arc, library, col, corner):
    sp = next(s for s in library if s.source.endswith(f"{col}.yaml"))
    b = col_arc(sp, corner)
    x1, x2, rise = LB.clk_to_out(committed(corner), sp.name, "cell_rise")
    fall = LB.clk_to_out(committed(corner), sp.name, "cell_fall")[2]
    assert LB.arc_within(b["d_rise"] * 1e9, mid(rise)), (b["d_rise"] * 1e9, mid(rise))
    assert LB.arc_within(b["d_fall"] * 1e9, mid(fall)), (b["d_fall"] * 1e9, mid(fall))
    # the gate tells the evaluate edge from the precharge edge, and a factor 2
    assert not LB.arc_within(b["d_rise"] * 1e9, mid(fall)) and not LB.arc_within(b["d_fall"] * 1e9, mid(rise))
    assert not LB.arc_within(b["d_rise"] * 1e9, 2 * mid(rise))


ARC_TOL = (0.01, 0.001)    # (relative, ns): bench against characterizer (tests/test_lib_benches.py's "time")
ARC_BENCH = {"cell_rise": "d_rise", "cell_fall": "d_fall", "rise_transition": "t_rise", "fall_transition": "t_fall"}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("col", S.COLUMNS)
def test_a_leg_not_simulated_for_the_liberty_lies_within_the_clk_to_out_tables_and_the_probed_legs_range(
        col_arc, library, col, corner):
    """The other leg (fixed seed) alone on, at the middle slew and load: each of its delays and
    transitions is at most the committed table's entry (the worst of the probed legs) and at least the
    best probed leg's (build/char), each within the benches' tolerance: the probed legs stand for it."""
    sp = next(s for s in library if s.source.endswith(f"{col}.yaml"))
    ensure_regenerated(library_once())
    leg = other_leg(sp)
    b = col_arc(sp, corner, leg)
    legs = figures(sp, corner)["arc_legs"]
    rel, ab = ARC_TOL
    for kind, m in ARC_BENCH.items():
        table = mid(LB.clk_to_out(committed(corner), sp.name, kind)[2])
        best = min(mid(rows) for rows in legs[kind].values())
        v = b[m] * 1e9
        assert v <= table + max(rel * table, ab), f"{sp.name} {corner} leg {leg} {kind} {v} over the table's {table}"
        assert v >= best - max(rel * best, ab), f"{sp.name} {corner} leg {leg} {kind} {v} under every probed leg's {best}"


@pytest.mark.parametrize("kd", list(CKINDS))
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("col", S.COLUMNS)
def test_a_leg_not_simulated_for_the_liberty_passes_at_its_bound_and_lies_in_the_probed_legs_range(
        library, col, corner, kd):
    sp = next(s for s in library if s.source.endswith(f"{col}.yaml"))
    leg = other_leg(sp)
    ttype, kind, _ = CKINDS[kd]
    per = _legs_figures(sp, corner, kd)
    table = {k: _constraint(corner, f"{k}{leg}", ttype, kind, sp.name)[0] for k in "AB"}
    lowest = {k: min(v for p, v in per.items() if p[0] == k) for k in "AB"}
    r = _bench_constraint(sp, corner, kd, f"A{leg}", f"B{leg}",
                          {"A_IN": table["A"] + DLT, "A_OUT": lowest["A"] - DLT,
                           "B_IN": table["B"] + DLT, "B_OUT": lowest["B"] - DLT}, f"leg{leg}")
    ok = _bench_verdicts(kd, r, S.CORNERS[corner][1], _vnoise(sp))
    for p, k in (("a", "A"), ("b", "B")):
        assert ok[f"{p}i"], f"{sp.name} {k}{leg}: fails {DLT} ns past the table's {kd} {table[k]} ({r})"
        assert not ok[f"{p}o"], (f"{sp.name} {k}{leg}: still passes {DLT} ns before the smallest probed "
                                 f"{k} bound {lowest[k]}: the probed legs do not span it ({r})")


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
