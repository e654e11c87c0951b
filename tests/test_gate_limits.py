"""Every gate's limits: a case just past each limit, on each side (above and below) and of each kind
(relative and absolute), must fail, and one just inside must pass.  The gates are tried here through the
same function the check uses (drokeep's, or the test file's own where the gate lives in a test):

- the Liberty consistency gate (drokeep.char.liberty within / compare): 1 % or an absolute floor per
  kind (0.5 ps for times), on numbers and on whole files;
- the bench tolerances of tests/test_bench.py (its same_* / apart_* functions);
- the 5 % / 2 ps one-arc re-simulation gate (drokeep.char.liberty.arc_within);
- the vector run's clk-to-out against the Liberty (tests/test_function.py, 5 % or 2 ps) and the time
  after a CLK edge at which Icarus reads OUT (a model slower than that fails the comparison);
- the Liberty sanity ranges (RANGES, through check_text on an edited copy of the committed file);
- the slice spec's device lengths (Gat.a, the template's L_MAX) and VDD range (0.5..1.65 V).

The limits are written here as numbers (as the requirement states them), and each test also checks that
the code holds that number, so a changed limit fails here too.
"""
import math
import re
from pathlib import Path

import pytest
import yaml

from drokeep import spec as S
from drokeep import template as T
from drokeep import rules as R
from drokeep.char import liberty as LB
from drokeep.char import vectors as V

import test_bench as TB
import test_function as TF

REPO = Path(__file__).resolve().parent.parent
LIB = {c: REPO / "lib" / f"{S.LIB_NAME[c]}.lib" for c in S.CORNERS}
CELL = "dk_col4_conv"

IN_REL, PAST_REL = 0.99, 1.01     # just inside / just past a limit: 99 % / 101 % of it


# ====================================================================== the Liberty consistency gate

REL = 0.01
# absolute floors by kind, in the library's units: 0.5 ps; 0.001 fF; 0.001 fJ; 0.01 pW; 1e-6 um2; 1e-9
FLOOR = {"time": 0.0005, "cap": 1e-6, "energy": 1e-6, "leakage": 0.01, "area": 1e-6, "other": 1e-9}


def test_the_consistency_gate_holds_1_percent_and_the_floors_the_requirement_states():
    assert LB.REL == REL
    assert LB.ABS == FLOOR


def _within_cases():
    out = []
    for kind, floor in FLOOR.items():
        big = 100 * floor / REL              # 1 % of it is 100 floors: the relative limit holds
        for ref in (big, -big):              # energies may be negative (pin CLK's fall)
            lim = REL * abs(ref)
            for side, s in (("above", 1), ("below", -1)):
                out.append((kind, "relative", side, ref, ref + s * IN_REL * lim, True))
                out.append((kind, "relative", side, ref, ref + s * PAST_REL * lim, False))
        for ref in (floor, 0.0, -floor):     # 1 % of it is under the floor: the floor holds
            for side, s in (("above", 1), ("below", -1)):
                out.append((kind, "absolute", side, ref, ref + s * IN_REL * floor, True))
                out.append((kind, "absolute", side, ref, ref + s * PAST_REL * floor, False))
    return out


@pytest.mark.parametrize("kind,limit,side,ref,x,ok", _within_cases(),
                         ids=lambda v: v if isinstance(v, str) else None)
def test_the_consistency_gate_passes_just_inside_and_fails_just_past_each_limit(kind, limit, side, ref, x, ok):
    assert LB.within(x, ref, kind) is ok, (kind, limit, side, ref, x)


@pytest.mark.parametrize("kind", list(FLOOR))
def test_the_consistency_gate_fails_on_a_number_that_is_not_finite(kind):
    for a, b in ((math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (-math.inf, 1.0), (1.0, math.inf)):
        assert not LB.within(a, b, kind)


# ---- on whole files: one number of each kind edited in a copy of the committed Liberty

def _group(text: str, opener: str, start: int = 0, end: int = None) -> tuple:
    """(start, end) of the first group whose opening matches `opener` (a regex up to its '('...')')
    in text[start:end], braces matched."""
    m = re.compile(opener + r"\s*\([^)]*\)\s*\{").search(text, start, len(text) if end is None else end)
    assert m, f"no {opener} in the Liberty"
    depth, i = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return m.start(), i


def _cell(text):
    return _group(text, rf"\bcell(?=\s*\(\s*{CELL}\s*\))")


def _pin(text, pin):
    a, b = _cell(text)
    return _group(text, rf"\bpin(?=\s*\(\s*{pin}\s*\))", a, b)


def _set_attr(text, span, attr, value) -> str:
    """Every `attr : <number>;` directly in span set to value (repr: the float is read back exactly)."""
    a, b = span
    body, n = re.subn(rf"(\b{attr}\s*:\s*)[-+0-9.eE]+(\s*;)", lambda m: f"{m.group(1)}{value!r}{m.group(2)}",
                      text[a:b])
    assert n, f"no {attr} in {text[a:a + 40]!r}"
    return text[:a] + body + text[b:]


def _get_attr(text, span, attr) -> float:
    m = re.search(rf"\b{attr}\s*:\s*([-+0-9.eE]+)\s*;", text[span[0]:span[1]])
    assert m, attr
    return float(m.group(1))


def _table_span(text, pin, kind):
    return _group(text, rf"\b{kind}", *_pin(text, pin))


def _table_spans(text, pin, kind) -> list:
    """Every `kind` table group of the pin."""
    a, b = _pin(text, pin)
    out = []
    while re.compile(rf"\b{kind}\s*\(").search(text, a, b):
        out.append(_group(text, rf"\b{kind}", a, b))
        a = out[-1][1]
    return out


def _set_entry(text, span, corner: str, value) -> str:
    """The first ('first') or last ('last') entry of the values of the table group at span set to value."""
    a, b = span
    vm = re.compile(r"values\s*\(").search(text, a, b)
    rows = list(re.compile(r'"([^"]*)"').finditer(text, vm.end(), b))
    r = rows[0] if corner == "first" else rows[-1]
    xs = [x.strip() for x in r.group(1).split(",")]
    xs[0 if corner == "first" else -1] = repr(value)
    return text[:r.start(1)] + ", ".join(xs) + text[r.end(1):]


def _get_entry(text, span, corner: str) -> float:
    a, b = span
    vm = re.compile(r"values\s*\(").search(text, a, b)
    rows = re.compile(r'"([^"]*)"').findall(text, vm.end(), b)
    xs = [float(x) for x in (rows[0] if corner == "first" else rows[-1]).split(",")]
    return xs[0] if corner == "first" else xs[-1]


@pytest.fixture(scope="module")
def typ_text():
    return LIB["typ"].read_text()


# one committed number of each kind: (what, read, write)
FILE_NUMBERS = {
    "time": ("cell_rise[0][0] of OUT",
             lambda t: _get_entry(t, _table_span(t, "OUT", "cell_rise"), "first"),
             lambda t, v: _set_entry(t, _table_span(t, "OUT", "cell_rise"), "first", v)),
    "cap": ("capacitance of CLK",
            lambda t: _get_attr(t, _pin(t, "CLK"), "capacitance"),
            lambda t, v: _set_attr(t, _pin(t, "CLK"), "capacitance", v)),
    "energy": ("rise_power[0][0] of OUT",
               lambda t: _get_entry(t, _table_span(t, "OUT", "rise_power"), "first"),
               lambda t, v: _set_entry(t, _table_span(t, "OUT", "rise_power"), "first", v)),
    "leakage": ("cell_leakage_power",
                lambda t: _get_attr(t, (_cell(t)[0], _pin(t, "OUT")[0]), "cell_leakage_power"),
                lambda t, v: _set_attr(t, (_cell(t)[0], _pin(t, "OUT")[0]), "cell_leakage_power", v)),
    "area": ("area",
             lambda t: _get_attr(t, (_cell(t)[0], _pin(t, "OUT")[0]), "area"),
             lambda t, v: _set_attr(t, (_cell(t)[0], _pin(t, "OUT")[0]), "area", v)),
}


@pytest.mark.parametrize("kind", list(FILE_NUMBERS))
def test_on_whole_files_one_number_of_each_kind_just_inside_passes_and_just_past_fails(typ_text, kind):
    what, get, put = FILE_NUMBERS[kind]
    v = get(typ_text)
    assert REL * abs(v) > FLOOR[kind], f"{what}: 1 % is under the floor, not a relative case"
    for side, s in (("above", 1), ("below", -1)):
        inside = put(typ_text, v + s * IN_REL * REL * abs(v))
        assert LB.compare(inside, typ_text) == [], (what, side)
        past = LB.compare(put(typ_text, v + s * PAST_REL * REL * abs(v)), typ_text)
        assert len(past) == 1 and f"cell({CELL})" in past[0], (what, side, past)


def test_on_whole_files_a_time_under_50_ps_is_held_to_half_a_ps_on_both_sides(typ_text):
    """The absolute floor in a file: the smallest setup/hold figure of A0 (|x| < 50 ps: 1 % < 0.5 ps)."""
    spans = _table_spans(typ_text, "A0", "rise_constraint") + _table_spans(typ_text, "A0", "fall_constraint")
    sp = min(spans, key=lambda s: abs(_get_entry(typ_text, s, "first")))
    v = _get_entry(typ_text, sp, "first")
    assert REL * abs(v) < FLOOR["time"], "no figure under 50 ps in A0's tables"
    for side, s in (("above", 1), ("below", -1)):
        assert LB.compare(_set_entry(typ_text, sp, "first", v + s * IN_REL * FLOOR["time"]), typ_text) == []
        assert len(LB.compare(_set_entry(typ_text, sp, "first", v + s * PAST_REL * FLOOR["time"]), typ_text)) == 1


# ====================================================================== the bench tolerances

def test_the_bench_tolerances_are_the_ones_the_bench_test_states():
    assert (TB.TOL_PS, TB.TOL_CAP, TB.TOL_E, TB.TOL_E_ABS) == (0.5, 0.03, 0.02, 0.2)
    assert (TB.APART_PS, TB.APART_CAP) == (3, 2)
    assert (TB.TOL_TALLY_FF, TB.TOL_AREA) == (1e-6, 1e-3)


# (gate, its absolute limit or None, its relative limit or None, a typical figure); each gate passes
# when |x - bench| <= max(rel * |bench|, abs)
SAME = {
    "same_ps": (TB.same_ps, 0.5, None, 127.0),
    "same_cap": (TB.same_cap, None, 0.03, 13.9),
    "same_energy": (TB.same_energy, None, 0.02, 86.5),
    "same_energy_near_zero": (TB.same_energy_near_zero, 0.2, None, 0.03),
    "same_energy_or_near_zero": (TB.same_energy_or_near_zero, 0.2, 0.02, 16.6),
    "same_tally": (TB.same_tally, 1e-6, None, 4.93),
    "same_area": (TB.same_area, 1e-3, None, 63.504),
}


def _same_cases():
    out = []
    for name, (fn, ab, rel, typical) in SAME.items():
        if rel is not None:
            # a figure where the relative limit is the larger one
            ref = typical if ab is None else 10 * ab / rel
            for side, s in (("above", 1), ("below", -1)):
                out.append((name, "relative", side, ref, ref + s * IN_REL * rel * ref, True))
                out.append((name, "relative", side, ref, ref + s * PAST_REL * rel * ref, False))
        if ab is not None:
            # a figure where the absolute limit is the larger one
            ref = typical if rel is None else 0.1 * ab / rel
            for side, s in (("above", 1), ("below", -1)):
                out.append((name, "absolute", side, ref, ref + s * IN_REL * ab, True))
                out.append((name, "absolute", side, ref, ref + s * PAST_REL * ab, False))
    return out


@pytest.mark.parametrize("name,limit,side,ref,x,ok", _same_cases(), ids=lambda v: v if isinstance(v, str) else None)
def test_each_bench_tolerance_passes_just_inside_and_fails_just_past(name, limit, side, ref, x, ok):
    assert SAME[name][0](x, ref) is ok, (name, limit, side, ref, x)


@pytest.mark.parametrize("name", [n for n, v in SAME.items() if v[2] is None])
def test_an_absolute_bench_tolerance_does_not_grow_with_the_figure(name):
    fn, ab, _rel, _t = SAME[name]
    for ref in (1e4, -1e4):
        assert not fn(ref + PAST_REL * ab, ref) and not fn(ref - PAST_REL * ab, ref)


@pytest.mark.parametrize("name", [n for n, v in SAME.items() if v[1] is None])
def test_a_relative_bench_tolerance_has_no_floor(name):
    fn, _ab, rel, _t = SAME[name]
    assert fn(0.0, 0.0)
    assert not fn(1e-9, 0.0) and not fn(-1e-9, 0.0)
    ref = 1e-6
    assert fn(ref * (1 + IN_REL * rel), ref) and not fn(ref * (1 + PAST_REL * rel), ref)


@pytest.mark.parametrize("fn,limit", [(TB.apart_ps, 3 * 0.5), (TB.apart_cap, None)], ids=["apart_ps", "apart_cap"])
def test_the_bench_separations_fail_just_inside_and_pass_just_past(fn, limit):
    """apart_*: two figures a bench could confuse must lie further apart than the tolerance allows."""
    if limit is not None:      # absolute: 1.5 ps whatever the figure
        for ref in (127.0, 1e4):
            for s in (1, -1):
                assert fn(ref + s * PAST_REL * limit, ref) and not fn(ref + s * IN_REL * limit, ref)
    else:                      # relative: 2 x 3 % of the bench's
        ref, lim = 13.9, 2 * 0.03 * 13.9
        for s in (1, -1):
            assert fn(ref + s * PAST_REL * lim, ref) and not fn(ref + s * IN_REL * lim, ref)
        assert fn(ref * 2, ref) and fn(ref / 2, ref)


def test_the_bench_tolerances_catch_a_factor_of_two_either_way():
    for name, (fn, ab, rel, typical) in SAME.items():
        if ab is not None and typical < 2 * ab:
            continue             # a figure near zero: a factor 2 of it is within the floor by design
        assert not fn(2 * typical, typical) and not fn(typical / 2, typical), name


# ====================================================================== the one-arc re-simulation gate

def test_the_arc_gate_holds_5_percent_or_2_ps():
    assert (LB.ARC_REL, LB.ARC_ABS) == (0.05, 0.002)


def _five_percent_or_2_ps_cases(big=(0.4, 0.0401), small=(0.02, 0.0399)):
    """(kind, side, reference, value, passes) around a gate of max(5 % of the reference, 2 ps): where 5 %
    is the larger limit (big references: 20 ps, 2.005 ps) and where the 2 ps floor is (small ones: 1 ps,
    1.995 ps), just inside and just past, above and below."""
    out = []
    for kind, refs in (("relative", big), ("absolute", small)):
        for ref in refs:
            lim = 0.05 * ref if kind == "relative" else 0.002
            for side, s in (("above", 1), ("below", -1)):
                out.append((kind, side, ref, ref + s * IN_REL * lim, True))
                out.append((kind, side, ref, ref + s * PAST_REL * lim, False))
    return out


def _arc_cases():
    return _five_percent_or_2_ps_cases()


@pytest.mark.parametrize("limit,side,table,bench,ok", _arc_cases(), ids=lambda v: v if isinstance(v, str) else None)
def test_the_arc_gate_passes_just_inside_and_fails_just_past(limit, side, table, bench, ok):
    assert LB.arc_within(bench, table) is ok, (limit, side, table, bench)


def test_the_arc_gate_fails_on_a_number_that_is_not_finite():
    for b, t in ((math.nan, 0.1), (0.1, math.nan), (math.inf, 0.1), (0.1, math.inf), (-math.inf, 0.1)):
        assert not LB.arc_within(b, t)


# ====================================================================== the function check's timing gates

def test_the_vector_run_against_the_liberty_holds_5_percent_or_2_ps():
    assert (TF.VEC_REL, TF.VEC_ABS) == (0.05, 0.002)


def _vec_cases():
    return _five_percent_or_2_ps_cases(big=(0.13, 0.0401))


@pytest.mark.parametrize("limit,side,lib,x,ok", _vec_cases(), ids=lambda v: v if isinstance(v, str) else None)
def test_the_vector_run_against_the_liberty_passes_just_inside_and_fails_just_past(limit, side, lib, x, ok):
    assert TF.agrees_with_liberty(x, lib) is ok, (limit, side, lib, x)
    assert not TF.agrees_with_liberty(math.nan, lib) and not TF.agrees_with_liberty(lib, math.nan)


def _model_with_delays(text: str, cell: str, rise_ns: float, fall_ns: float) -> str:
    """verilog/drokeep.v with cell's CLK->OUT path delays (min:typ:max, all three) set."""
    a = text.index(f"module {cell} ")
    b = text.index("endmodule", a)
    body, n = re.subn(r"\(CLK => OUT\) = \([^;]*\);", f"(CLK => OUT) = ({rise_ns:.3f}:{rise_ns:.3f}:{rise_ns:.3f}, "
                      f"{fall_ns:.3f}:{fall_ns:.3f}:{fall_ns:.3f});", text[a:b])
    assert n == 1, f"no CLK => OUT path in {cell}"
    return text[:a] + body + text[b:]


def test_icarus_reads_out_900_ps_after_each_clk_edge():
    assert TF.icarus_sample_after_edge_ns() == pytest.approx(0.9)
    sch = V.schedule(S.load(S.DEFAULT), V.vector_set(S.load(S.DEFAULT)))
    edges = [t for t, _ in sch["clk"]]
    for t, _v, ph in sch["samples"]:
        before = max((e for e in edges if e < t), default=None)
        if before is not None and t - before < 0.95:     # the sample after the edge of its own phase
            assert t - before == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("edge,delay,ok", [("rise", -0.001, True), ("rise", 0.001, False),
                                           ("fall", -0.001, True), ("fall", 0.001, False)])
def test_a_model_whose_clk_to_out_is_just_under_the_sample_time_passes_icarus_and_just_over_fails(
        spec, tmp_path, edge, delay, ok):
    """The Icarus comparison is a timing check too: OUT must have moved 1 ps before the sample time
    (0.9 ns after the CLK edge) and is read old 1 ps after it.  Rise: the evaluate edge; fall: the
    precharge edge."""
    limit = TF.icarus_sample_after_edge_ns()
    short = 0.1      # the other edge's delay: well inside
    d = {"rise": short, "fall": short}
    d[edge] = limit + delay
    model = tmp_path / "drokeep.v"
    model.write_text(_model_with_delays(TF.VERILOG.read_text(), spec.name, d["rise"], d["fall"]))
    ic = V.icarus_phases(spec, model, tmp_path / "icarus")
    bad = V.compare(ic, V.expected(V.vector_set(spec)))
    assert (bad == []) is ok, bad
    if not ok:   # the phases that fail are the ones after that edge with OUT changing
        ph = "eva" if edge == "rise" else "pre"
        assert all(f" {ph}: " in b for b in bad), bad


# ====================================================================== the Liberty sanity ranges

# the ranges in the library's units (ns, pF, pW, pJ), as the sanity check's documentation states them
RANGES = {"delay": (1e-3, 5.0), "constraint": (-2.0, 2.0), "cap": (1e-5, 0.1), "leakage": (1e-3, 1e7),
          "energy": (-1.0, 1.0)}
REL_STEP = 1e-6     # just past / inside by a relative step of the limit
ABS_STEP = 1e-9     # ... and by an absolute step, in the library's unit


def test_the_sanity_ranges_are_the_stated_ones():
    assert LB.RANGES == RANGES


def _put_range(text: str, what: str, end: str, v: float) -> str:
    """A copy of the text with one number of kind `what` set to v, where the check reads it; at the low
    end the smallest entry of a table, at the high end the largest (a delay table stays sorted)."""
    corner = "first" if end == "low" else "last"
    if what == "delay":
        return _set_entry(text, _table_span(text, "OUT", "cell_rise"), corner, v)
    if what == "energy":
        return _set_entry(text, _table_span(text, "OUT", "rise_power"), corner, v)
    if what == "constraint":
        return _set_entry(text, _table_span(text, "A0", "rise_constraint"), "first", v)
    if what == "cap":           # all three of pin CLK alike (none is held to another)
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            text = _set_attr(text, _pin(text, "CLK"), attr, v)
        return text
    if what == "leakage":
        return _set_attr(text, (_cell(text)[0], _pin(text, "OUT")[0]), "cell_leakage_power", v)
    raise KeyError(what)


def _range_cases():
    out = []
    for what, (lo, hi) in RANGES.items():
        for end, lim, out_dir in (("low", lo, -1), ("high", hi, 1)):
            out.append((what, end, "at the limit", lim, True))
            for kind, step in (("relative", REL_STEP * abs(lim)), ("absolute", ABS_STEP)):
                out.append((what, end, f"{kind} inside", lim - out_dir * step, True))
                out.append((what, end, f"{kind} past", lim + out_dir * step, False))
    return out


@pytest.fixture(scope="module")
def library_specs():
    return S.load_library()


@pytest.fixture(scope="module")
def typ_complaints(typ_text, library_specs):
    """What the sanity check says of the committed typ file itself (nothing, see below)."""
    return set(LB.check_text(typ_text, library_specs, "typ"))


@pytest.mark.parametrize("what,end,case,v,ok", _range_cases(), ids=lambda v: v if isinstance(v, str) else None)
def test_each_sanity_range_passes_just_inside_and_fails_just_past_each_end(typ_text, library_specs, typ_complaints,
                                                                             what, end, case, v, ok):
    lo, hi = RANGES[what]
    lim = lo if end == "low" else hi
    assert v != lim or case == "at the limit", "the step is lost in the float"
    new = set(LB.check_text(_put_range(typ_text, what, end, v), library_specs, "typ")) - typ_complaints
    if ok:
        assert new == set(), (what, end, case, v, new)
    else:
        # one complaint per number set (pin CLK's three capacitances: three), each naming the range
        assert len(new) == (3 if what == "cap" else 1), (what, end, case, v, new)
        assert all(f"outside {what} range" in b for b in new), new


def test_the_sanity_check_passes_the_committed_files(library_specs):
    for c in S.CORNERS:
        assert LB.check_text(LIB[c].read_text(), library_specs, c) == []


# ====================================================================== the slice spec's limits

GAT_A = 0.13          # um, the kit's minimum gate length
L_STEP = 0.01         # um: a length steps by 10 nm (half a gate on the 5 nm grid)
VDD_RANGE = (0.5, 1.65)


def _spec_data(col="col4_conv"):
    return yaml.safe_load((REPO / "specs" / f"{col}.yaml").read_text())


def _parse(data):
    return S.parse(data, "case.yaml")


# the longest gate each device's geometry holds (um), as the template draws it
L_MAX = {"leg": 0.13, "foot": 0.40, "pre": 0.15, "keep": 0.50, "inv_p": 0.30, "inv_n": 0.30, "nand_p": 0.30,
         "nand_n": 0.30}


def test_the_spec_limits_are_the_kits_and_the_templates():
    assert R.r("Gat.a") == GAT_A
    assert T.L_MAX == L_MAX


def _set_l(data, dev, l, both=True):
    data["devices"][dev]["l"] = l
    # the inverter's two gates share one poly line: equal lengths (a length past a limit is tried on the
    # one device alone, so the complaint names it)
    if both and dev in ("inv_p", "inv_n"):
        data["devices"]["inv_p"]["l"] = data["devices"]["inv_n"]["l"] = l
    return data


def _length_cases():
    out = []
    for col, devs in (("col4_conv", ("foot", "pre", "keep", "inv_p", "inv_n")), ("col32_conv", ("nand_p", "nand_n"))):
        for d in devs:
            lo, hi = GAT_A, L_MAX[d]
            out += [(col, d, "min: at Gat.a", lo, None),
                    (col, d, "min: one step inside", round(lo + L_STEP, 6), None) if lo + L_STEP <= hi + 1e-9 else None,
                    (col, d, "min: one step past", round(lo - L_STEP, 6), "under Gat.a"),
                    (col, d, "max: at L_MAX", hi, None),
                    (col, d, "max: one step inside", round(hi - L_STEP, 6), None) if hi - L_STEP >= lo - 1e-9 else None,
                    (col, d, "max: one step past", round(hi + L_STEP, 6), "over the template's")]
        # the legs: exactly 0.13 um, both limits in one
    out += [("col4_conv", "leg", "at 0.13", 0.13, None), ("col4_conv", "leg", "one step under", 0.12, "under Gat.a"),
            ("col4_conv", "leg", "one step over", 0.14, "over the template's")]
    return [c for c in out if c is not None]


@pytest.mark.parametrize("col,dev,case,l,why", _length_cases(), ids=lambda v: v if isinstance(v, str) else None)
def test_a_device_length_at_or_inside_its_limits_passes_and_one_step_past_fails(col, dev, case, l, why):
    data = _set_l(_spec_data(col), dev, l, both=why is None)
    if why is None:
        assert _parse(data).dev(dev).l == pytest.approx(l)
    else:
        with pytest.raises(S.SpecError) as e:
            _parse(data)
        assert e.value.field == f"devices.{dev}.l" and why in str(e.value), str(e.value)


@pytest.mark.parametrize("end", ["min", "max"])
@pytest.mark.parametrize("dev", ["foot", "keep"])
def test_a_device_length_a_relative_step_off_its_limit_is_refused_by_the_grid_either_way(dev, end):
    """A gate length is a grid quantity: a relative step of 1e-6 either side of a limit is off the
    manufacturing grid and refused on the same field (no length lies strictly between two grid steps);
    a rounding error of the float (under 1 pm) is no step and passes."""
    lim = GAT_A if end == "min" else L_MAX[dev]
    for l in (lim * (1 - REL_STEP), lim * (1 + REL_STEP)):
        with pytest.raises(S.SpecError) as e:
            _parse(_set_l(_spec_data(), dev, l))
        assert e.value.field == f"devices.{dev}.l" and "grid" in str(e.value)
    for l in (lim - 4e-10, lim + 4e-10):
        assert _parse(_set_l(_spec_data(), dev, l)).dev(dev).l == pytest.approx(lim)


def _vdd_cases():
    lo, hi = VDD_RANGE
    out = [("low", "at the limit", lo, True), ("high", "at the limit", hi, True)]
    for end, lim, d in (("low", lo, -1), ("high", hi, 1)):
        for kind, step in (("relative", REL_STEP * lim), ("absolute", 0.001)):
            out.append((end, f"{kind} inside", lim - d * step, True))
            out.append((end, f"{kind} past", lim + d * step, False))
    return out


@pytest.mark.parametrize("end,case,vdd,ok", _vdd_cases(), ids=lambda v: v if isinstance(v, str) else None)
def test_vdd_inside_0p5_to_1p65_v_passes_and_just_past_either_end_fails(end, case, vdd, ok):
    data = _spec_data()
    data["vdd"] = vdd
    if ok:
        assert _parse(data).vdd == vdd
    else:
        with pytest.raises(S.SpecError) as e:
            _parse(data)
        assert e.value.field == "vdd", str(e.value)
