"""Each column's function, phase by phase.

ngspice on the column netlist (extracted when build/pex has it, else the schematic) at typ and slow runs
a vector set (precharge, each leg on alone, all off, A_i alone, B_i alone, all on), one vector a clock
cycle, and reads OUT near the end of every precharge and every evaluate phase as a logic value (at or
under 20 % VDD is 0, at or over 80 % is 1, anything between is X and fails).  The OUT values equal the
function's, and equal what the Verilog model verilog/drokeep.v gives in Icarus on the same vectors.
Damaged copies (patches under tests/cases/damages/ applied to a copy of the column's CDL): a leg with CLK
wired in for A0 is caught; a cut keeper feedback, and the damages only LVS must catch, are run and their
verdicts reported.
"""
import pytest

from drokeep import netlist as NL
from drokeep import spec as S
from drokeep.char import vectors as V
from function_util import REPO, build_root, simulate_once

import damage_util as DU

CORNERS = list(S.CORNERS)
VERILOG = REPO / "verilog" / "drokeep.v"
VEC_REL = 0.05       # the vector run's clk-to-out against the Liberty's middle entry: 5 % ...
VEC_ABS = 0.002      # ... or 2 ps (ns), whichever is larger


def agrees_with_liberty(x_ns: float, lib_ns: float) -> bool:
    """The vector run's clk-to-out lies within 5 % or 2 ps (whichever is larger) of the Liberty's."""
    return abs(x_ns - lib_ns) <= max(VEC_REL * abs(lib_ns), VEC_ABS)


def icarus_sample_after_edge_ns() -> float:
    """How long after each CLK edge Icarus reads OUT (as ngspice does): a model whose CLK->OUT delay
    is longer reads the old value there, and the comparison with ngspice fails."""
    return V.PERIOD_NS / 2 - V.SAMPLE_BEFORE_NS


@pytest.fixture(scope="module", params=range(len(S.COLUMNS)), ids=[c.split("_")[0] for c in S.COLUMNS])
def col(request, library):
    """Each column of the library in turn."""
    return library[request.param]


@pytest.fixture(scope="module")
def col_runs(col):
    # once per build: test_pex's bracket simulates the same deck (function_util.simulate_once)
    return {c: simulate_once(col, c) for c in CORNERS}


@pytest.fixture(scope="module")
def runs(spec):
    """The default column's runs (the runs of the Liberty comparison and the damage cases)."""
    return {c: simulate_once(spec, c) for c in CORNERS}


# ------------------------------------------------------------------------------- the vector set

def test_the_vector_set_holds_precharge_each_leg_alone_all_off_a_alone_b_alone_all_on(spec):
    vs = V.vector_set(spec)
    names = [v.name for v in vs]
    n = spec.legs
    want = (["precharge"] + [f"leg{i}" for i in range(n)] + ["all_off"] + [f"A{i}_alone" for i in range(n)]
            + [f"B{i}_alone" for i in range(n)] + ["all_on"])
    assert names == want
    by = {v.name: v for v in vs}
    assert not by["precharge"].evaluate and by["precharge"].out() == 0
    for i in range(n):
        assert by[f"leg{i}"].a == by[f"leg{i}"].b == tuple(int(k == i) for k in range(n))
        assert by[f"leg{i}"].out() == 1
        assert by[f"A{i}_alone"].out() == 0 and by[f"B{i}_alone"].out() == 0
    assert by["all_off"].out() == 0 and by["all_on"].out() == 1


def test_every_vector_is_one_cycle_with_inputs_changing_only_while_clk_is_low(spec):
    vs = V.vector_set(spec)
    sch = V.schedule(spec, vs)
    T = V.PERIOD_NS
    for p, edges in sch["pins"].items():
        for t, _v in edges[1:]:
            k = int(t // T)
            assert k * T < t < k * T + T / 2, f"{p} changes at {t} ns, not in a precharge phase"
    assert len(sch["samples"]) == 2 * len(vs)
    for (t, _vn, ph), k in zip(sch["samples"], [i // 2 for i in range(2 * len(vs))]):
        lo, hi = (k * T, k * T + T / 2) if ph == "pre" else (k * T + T / 2, (k + 1) * T)
        assert lo < t < hi


# ----------------------------------------------------------------------------- ngspice, both corners

def test_the_vector_check_runs_on_the_extracted_column(col_runs, col):
    pex = build_root() / "pex" / f"{col.name}.spice"
    assert pex.exists(), f"{pex} missing (make pex): the vector check would run on the schematic"
    assert all(r.netlist.startswith("extracted") for r in col_runs.values())


@pytest.mark.parametrize("corner", CORNERS)
def test_ngspice_out_in_every_phase_is_the_function(col_runs, col, corner):
    r = col_runs[corner]
    bad = V.compare(r.values(), V.expected(V.vector_set(col)))
    assert not bad, f"{corner} ({r.netlist}): " + "; ".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_no_sampled_out_lies_between_20_and_80_percent_of_vdd(col_runs, corner):
    xs = [(v, p, volts) for v, p, x, volts in col_runs[corner].phases if x == "X"]
    assert not xs


@pytest.mark.parametrize("corner", CORNERS)
def test_ngspice_equals_the_verilog_model_in_icarus(col_runs, col, corner, tmp_path):
    assert VERILOG.exists(), "verilog/drokeep.v missing (python -m drokeep.views.verilog writes it)"
    ic = V.icarus_phases(col, VERILOG, tmp_path / "icarus")
    assert V.compare(ic, V.expected(V.vector_set(col))) == []
    bad = V.compare(col_runs[corner].values(), ic)
    assert not bad, f"{corner}: ngspice against Icarus: " + "; ".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_clk_to_out_for_one_leg_on_is_reported_and_agrees_with_the_liberty(runs, spec, corner):
    """The vector run measures CLK 50 % rise to OUT 50 % rise (and fall) for each leg on alone, at the
    spec's middle CLK slew and middle load; on the default column leg 0's agrees with the Liberty's
    middle table entry (the worst of the probed legs, each alone on from the DC state) within 5 % or 2 ps
    (whichever is larger).  Only there: the vector history (every input high in the precharge before) is
    not the Liberty's, and on the
    16- and 20-leg columns the two lie 5.5 % apart at typ; every column's one arc against a bench of the
    Liberty's own conditions is tests/test_char.py's."""
    r = runs[corner]
    assert set(r.rise_ns) == {f"leg{i}" for i in range(spec.legs)} == set(r.fall_ns)
    for d in (r.rise_ns, r.fall_ns):
        assert all(0.005 < x < 1.0 for x in d.values()), d
    print(f"\n{corner} ({r.netlist}, CLK slew {r.conditions['slew_ns']} ns, load {r.conditions['load_pf']} pF): "
          + ", ".join(f"{k} rise {r.rise_ns[k] * 1e3:.1f} ps fall {r.fall_ns[k] * 1e3:.1f} ps" for k in sorted(r.rise_ns)))
    lib = REPO / "lib" / f"{S.LIB_NAME[corner]}.lib"
    assert lib.exists(), f"{lib} missing"
    from drokeep.views import verilog as VV
    co = VV.clk_to_out(VV.load_liberty(lib), spec.name)
    for key, got in (("cell_rise", r.rise_ns), ("cell_fall", r.fall_ns)):
        t = co[key]
        assert float(t.index_1[len(t.index_1) // 2]) == pytest.approx(r.conditions["slew_ns"])
        assert float(t.index_2[len(t.index_2) // 2]) == pytest.approx(r.conditions["load_pf"])
        want = float(t.mid())
        # leg 0 follows the precharge vector, in which leg 0 was already on: the state the Liberty's leg 0
        # starts from (its legs lie within 0.2 % of each other on the default column: doc/performance.md)
        x = got["leg0"]
        assert agrees_with_liberty(x, want), f"{corner} {key}: vectors {x:.4f} ns, Liberty {want:.4f} ns"


# --------------------------------------------------------------------------------- the gates' limits

@pytest.mark.parametrize("vdd", [1.20, 1.08])
def test_logic_thresholds_are_20_and_80_percent_of_vdd_with_just_past_cases(vdd):
    e = 1e-6
    assert V.classify(0.0, vdd) == "0"
    assert V.classify(0.2 * vdd - e, vdd) == "0"      # just inside, low
    assert V.classify(0.2 * vdd + e, vdd) == "X"      # just past, above the low limit
    assert V.classify(0.8 * vdd - e, vdd) == "X"      # just past, below the high limit
    assert V.classify(0.8 * vdd + e, vdd) == "1"      # just inside, high
    assert V.classify(vdd, vdd) == "1"
    # relative, not absolute: 0.23 V is 0 at 1.2 V (19 %) but X for a 1.1 V rail (21 %)
    assert V.classify(0.23, 1.2) == "0" and V.classify(0.23, 1.1) == "X"


def test_the_phase_comparison_fails_on_one_flipped_phase_an_x_or_a_reordered_phase(spec):
    want = V.expected(V.vector_set(spec))
    assert V.compare(list(want), want) == []
    flip = list(want)
    v, p, x = flip[3]
    flip[3] = (v, p, "0" if x == "1" else "1")
    assert len(V.compare(flip, want)) == 1
    xed = list(want)
    xed[5] = (xed[5][0], xed[5][1], "X")
    assert len(V.compare(xed, want)) == 1
    assert V.compare(want[:-1], want)  # one phase missing
    swapped = list(want)
    swapped[0], swapped[1] = swapped[1], swapped[0]
    assert V.compare(swapped, want)


# ------------------------------------------------------------------------------------------ damage

def _damaged(spec, patch: str) -> str:
    """The default column's CDL with one patch of tests/cases/damages/, kept under build/damage/, as ngspice
    text."""
    text = DU.apply(patch, NL.column_cdl(spec))
    out = build_root() / "damage"
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{spec.name}_{patch}.cdl").write_text(text)
    return text


@pytest.mark.parametrize("corner", CORNERS)
def test_clk_wired_into_a_legs_a_input_is_caught_by_the_vector_check(spec, corner):
    cdl = _damaged(spec, "col4_xpd0_a0_on_clk")
    assert "XPD0 DYN FOOT FOOT CLK B0 " in cdl
    r = V.simulate(spec, corner, NL.spice_from_cdl(cdl), tag="damage_leg_clk_a0_swap",
                   what="schematic, A0 on CLK")
    bad = V.compare(r.values(), V.expected(V.vector_set(spec)))
    assert bad, "the vector check passed a leg with CLK for A0"
    # leg 0 is now CLK AND B0: B0 alone fires it
    assert any(b.startswith("B0_alone eva") for b in bad), bad


def _vector_verdict(spec, name: str, cdl: str) -> None:
    """The vector check at typ on a damaged schematic: every phase simulated, none X; its verdict (seen or
    not) written to build/damage/<name>.txt for the record."""
    r = V.simulate(spec, "typ", NL.spice_from_cdl(cdl), tag=f"damage_{name}", what=f"schematic, {name}")
    want = V.expected(V.vector_set(spec))
    assert len(r.phases) == len(want)
    bad = V.compare(r.values(), want)
    verdict = "seen" if bad else "not seen"
    (build_root() / "damage" / f"{name}.txt").write_text(
        f"{name}: vector check {verdict}: {'; '.join(bad) or 'every phase as expected'}; "
        f"leg0 clk-to-out rise {r.rise_ns['leg0'] * 1e3:.1f} ps fall {r.fall_ns['leg0'] * 1e3:.1f} ps\n")
    print(f"\n{name}: vector check {verdict}")
    assert all(x != "X" for _v, _p, x, _ in r.phases)


@pytest.mark.parametrize("kind", ["keeper_gate_vdd", "keeper_gate_vss"])
def test_a_cut_keeper_feedback_is_exercised_and_lvs_is_its_named_gate(spec, kind):
    """The keeper gate taken off OUT (tied to VDD: never on; to VSS: always on; patches
    head_keeper_gate_vdd/vss).  The vector check runs on it at typ; its verdict is written to
    build/damage/<kind>.txt.  Measured: neither tie changes an OUT value in any phase (the keeper only
    fights leakage over long evaluations), so the vector check does not see this damage and the LVS gate
    is the one that must (tests/test_signoff.py runs it on both)."""
    cdl = _damaged(spec, f"head_{kind}")
    assert "MKEEP DYN OUT" not in cdl
    _vector_verdict(spec, kind, cdl)


@pytest.mark.parametrize("name", ["lvs_keeper_w_wide_past", "lvs_keeper_l_long_past", "lvs_pd2_ports_a0_b0_swapped"])
def test_the_damages_only_lvs_must_catch_are_run_through_the_vector_check_too(spec, name):
    """The schematic of the default column with one patch of tests/cases/damages/ (the keeper's W or L
    just past the LVS tolerance; dk_pd2's A0 and B0 swapped in its .SUBCKT line) through the vector
    check at typ; its verdict is written to build/damage/<name>.txt.  Whatever it says, LVS must fail
    each on every column (tests/test_signoff.py).  Measured: none changes an OUT value (a part per
    million of one device; a leg is the AND of its two inputs in either order), and the vector check
    of the flow runs on the extracted layout, which a schematic damage does not touch."""
    _vector_verdict(spec, name, _damaged(spec, name))


def test_a_verilog_model_that_ignores_the_precharge_is_caught_against_ngspice(runs, spec, tmp_path):
    bad_model = tmp_path / "drokeep_bad.v"
    text = VERILOG.read_text()
    assert "if (CLK === 1'b0) fired = 1'b0;" in text
    bad_model.write_text(text.replace("if (CLK === 1'b0) fired = 1'b0;", "if (CLK === 1'b0) fired = f;"))
    ic = V.icarus_phases(spec, bad_model, tmp_path / "icarus")
    assert V.compare(runs["typ"].values(), ic), "ngspice and a model giving OUT = 1 in precharge agreed"


def test_one_deck_is_simulated_once_per_build_and_another_netlist_or_corner_runs_again(spec, monkeypatch,
                                                                                        tmp_path):
    """function_util.simulate_once (test_function's and test_pex's shared vector runs): the same deck
    gives the first run's result, named as the second caller names its netlist; a netlist or a corner
    that differs is another deck and runs.  (V.simulate stands in here: it counts its calls.)"""
    import function_util as FU
    monkeypatch.setenv("DROKEEP_BUILD", str(tmp_path))
    calls = []

    def fake(sp, corner, netlist=None, tag=None, vectors=None, what="given"):
        calls.append((corner, netlist))
        return V.SpiceResult(corner, what, [], {}, {}, {})
    monkeypatch.setattr(V, "simulate", fake)
    a = ".subckt x a b\nR1 a b 1k\n.ends\n"
    r1 = FU.simulate_once(spec, "typ", a, "t1", None, "first")
    r2 = FU.simulate_once(spec, "typ", a, "t2", None, "second")
    assert len(calls) == 1 and r1.netlist == "first" and r2.netlist == "second"
    FU.simulate_once(spec, "typ", a.replace("1k", "2k"), "t3", None, "other")
    FU.simulate_once(spec, "slow", a, "t4", None, "slow")
    assert calls == [("typ", a), ("typ", a.replace("1k", "2k")), ("slow", a)]
