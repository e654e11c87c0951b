"""The Liberty files lib/drokeep_typ_1p20V_25C.lib and lib/drokeep_slow_1p08V_125C.lib: what they hold,
that OpenSTA reads them without a word, that damaged copies are caught, and that each committed figure
lies within 1 % (or 0.5 ps) of a regenerated run (written under build/, never over lib/)."""
import math
import re

import pytest

from drokeep import netlist as NL
from drokeep import spec as S
from drokeep import template as T
from drokeep.char import arcs
from drokeep.char import liberty as LB
from char_util import build_root, dut_for, lib_path

CORNERS = list(S.CORNERS)


@pytest.fixture(scope="module")
def texts():
    return {c: lib_path(c).read_text() for c in CORNERS}


# ------------------------------------------------------------------------------------- contents

@pytest.mark.parametrize("corner", CORNERS)
def test_each_committed_liberty_passes_the_sanity_check(spec, corner):
    assert LB.check(lib_path(corner), spec, corner) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_library_and_operating_conditions_are_named_like_the_file(texts, corner):
    lib = LB.parse(texts[corner])
    name = lib_path(corner).stem
    model, vdd, temp = S.CORNERS[corner]
    assert lib.args == [name] and name == S.LIB_NAME[corner]
    oc = lib.one("operating_conditions", name)
    assert (float(oc.get("voltage")), float(oc.get("temperature"))) == (vdd, temp)
    assert lib.get("default_operating_conditions") == name


@pytest.mark.parametrize("corner", CORNERS)
def test_units_and_thresholds_are_the_kits(texts, corner):
    from drokeep import kit
    ours = LB.parse(texts[corner])
    kitlib = LB.parse(_kit_header(kit.path(f"std_lib_{corner}").read_text()))
    for k in list(LB.UNITS) + list(LB.THRESHOLDS):
        assert ours.get(k) == kitlib.get(k), k
    assert ours.cplx("capacitive_load_unit") == kitlib.cplx("capacitive_load_unit")


def _kit_header(text: str) -> str:
    """The kit library's own attributes (its cells cut off, the library closed)."""
    start = text.index("library (")
    cut = text.index("  cell (", start)
    return text[start:cut] + "}\n"


def test_the_cell_has_the_template_area_every_pin_and_the_power_pins(spec, texts):
    cell = LB.parse(texts["typ"]).one("cell", spec.name)
    rows = spec.legs // 2 + 3          # leg rows, footer, head, inverter
    assert rows == T.rows_of(spec.legs, spec.halves)
    assert float(cell.get("area")) == pytest.approx(T.WIDTH * T.ROW_H * rows, abs=1e-9)
    assert float(cell.get("area")) == pytest.approx(3.36 * 18.9, abs=1e-9)
    pins = {g.args[0]: g.get("direction") for g in cell.find("pin")}
    assert pins == {p: ("output" if p == "OUT" else "input")
                    for p in NL.column_pins(spec) if p not in ("VDD", "VSS")}
    assert {g.args[0]: g.get("pg_type") for g in cell.find("pg_pin")} == \
        {"VDD": "primary_power", "VSS": "primary_ground"}
    for g in cell.find("pin"):
        assert g.get("related_power_pin") == "VDD" and g.get("related_ground_pin") == "VSS"
        if g.get("direction") == "input":
            assert float(g.get("capacitance")) > 0


def test_out_is_a_domino_output_without_a_function_and_its_arc_is_clk_positive_unate(spec, texts):
    """No Boolean function on OUT (a synthesis tool could otherwise map logic onto the column); the
    CLK->OUT arc is combinational and positive unate, with rise = evaluate and fall = precharge."""
    out = LB.parse(texts["typ"]).one("cell", spec.name).one("pin", "OUT")
    assert out.get("function") is None
    t = out.one("timing")
    assert (t.get("related_pin"), t.get("timing_type"), t.get("timing_sense")) == \
        ("CLK", "combinational", "positive_unate")
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        x1, x2, rows = LB.table(t.one(k))
        assert x1 == list(spec.slews_ns) and x2 == list(spec.loads_pf)


def test_every_data_pin_has_setup_rise_and_fall_and_hold_rise_to_clk(spec, texts):
    cell = LB.parse(texts["typ"]).one("cell", spec.name)
    assert cell.one("pin", "CLK").get("clock") == "true"
    for p in [x for x in NL.column_pins(spec) if x[0] in "AB"]:
        tims = {t.get("timing_type"): t for t in cell.one("pin", p).find("timing")}
        assert set(tims) == {"setup_rising", "hold_falling"}
        assert {g.kind for g in tims["setup_rising"].groups} == {"rise_constraint", "fall_constraint"}
        assert {g.kind for g in tims["hold_falling"].groups} == {"rise_constraint"}
        x1, x2, rows = LB.table(tims["setup_rising"].one("rise_constraint"))
        assert x1 == [spec.slews_ns[len(spec.slews_ns) // 2]] and x2 == list(spec.slews_ns)


def test_leakage_has_three_states_that_cover_every_input_and_their_mean(spec, texts):
    cell = LB.parse(texts["typ"]).one("cell", spec.name)
    lk = {g.get("when"): float(g.get("value")) for g in cell.find("leakage_power")}
    assert set(lk) == set(arcs.leak_when(spec).values())
    assert float(cell.get("cell_leakage_power")) == pytest.approx(sum(lk.values()) / 3, rel=1e-5)


def test_the_text_is_deterministic_and_written_only_on_change(spec, texts, tmp_path):
    for t in texts.values():
        assert not re.search(r"\bdate\b|\b20\d\d\b|/work/|/tmp/|/home/", t)
    p = tmp_path / "x.lib"
    assert LB.write_if_changed(p, texts["typ"]) is True
    m = p.stat().st_mtime_ns
    assert LB.write_if_changed(p, texts["typ"]) is False
    assert p.stat().st_mtime_ns == m
    assert LB.write_if_changed(p, texts["slow"]) is True


# ------------------------------------------------------------------------------------- OpenSTA

@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_each_liberty_without_any_warning_and_lists_every_arc(spec, corner):
    data = [p for p in NL.column_pins(spec) if p[0] in "AB"]
    bad, log = LB.sta_check(lib_path(corner), spec.name, data)
    assert bad == [], log
    assert "CLK -> OUT" in log and "combinational" in log


@pytest.mark.parametrize("edit", [
    ("timing_type : hold_falling;", "timing_type : hold_bogus;"),
    ("timing_sense : positive_unate;", "timing_sense : positive_bogus;"),
    ("cell_rise (dk_delay_3x3)", "cell_rise (no_such_template)"),
])
def test_the_opensta_gate_fails_on_a_warning(spec, texts, tmp_path, edit):
    p = tmp_path / "w.lib"
    p.write_text(texts["typ"].replace(*edit, 1))
    bad, log = LB.sta_check(p, spec.name, ["A0"])
    assert bad and any("Warning" in b for b in bad), log


def test_the_opensta_gate_fails_when_an_arc_is_missing(spec, texts, tmp_path):
    t = texts["typ"]
    a0 = t.index("    pin (A0) {")
    hold = t.index("timing_type : hold_falling;", a0)
    start = t.rindex("      timing () {", a0, hold)
    end = t.index("\n      }\n", hold) + len("\n      }\n")
    p = tmp_path / "nohold.lib"
    p.write_text(t[:start] + t[end:])
    bad, _ = LB.sta_check(p, spec.name, ["A0"])
    assert bad == ["report_lib_cell lists no hold CLK -> A0"]


# ------------------------------------------------------------------------------------- damage

DAMAGE = {
    "a missing ';'": lambda t: t.replace("    area : 63.504;", "    area : 63.504", 1),
    "a 1000x time unit": lambda t: t.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1),
    "a 1000x capacitance unit": lambda t: t.replace("capacitive_load_unit (1,pf);",
                                                   "capacitive_load_unit (1,ff);", 1),
    "delays written in ps": lambda t: _scale_table(t, "cell_rise", 1000.0),
    "a negative delay": lambda t: _scale_table(t, "cell_fall", -1.0),
    "an unbalanced brace": lambda t: t.rstrip().rstrip("}"),
    "a lost pin": lambda t: t.replace("    pin (B3) {", "    pin (B9) {", 1),
    "slews for loads": lambda t: t.replace('index_2 ("0.002, 0.008, 0.032");',
                                           'index_2 ("0.02, 0.08, 0.32");'),
    "operating conditions of the other corner": lambda t: t.replace("    voltage : 1.2;", "    voltage : 1.08;"),
}


def _scale_table(text: str, kind: str, k: float) -> str:
    i = text.index(f"{kind} (")
    j = text.index(");", text.index("values", i))
    block = text[i:j]
    nb = re.sub(r"(?<=[\"\s,])(-?\d+\.?\d*(?:e-?\d+)?)(?=[,\"])",
                lambda m: f"{float(m.group(1)) * k:.6g}", block[block.index("values"):])
    return text[:i] + block[:block.index("values")] + nb + text[j:]


@pytest.mark.parametrize("what", list(DAMAGE))
def test_a_damaged_liberty_fails_the_sanity_check_or_the_opensta_gate(spec, texts, tmp_path, what):
    t = DAMAGE[what](texts["typ"])
    assert t != texts["typ"], "the damage did not apply"
    p = tmp_path / "damaged.lib"
    p.write_text(t)
    bad = LB.check(p, spec, "typ")
    if not bad:
        bad, _ = LB.sta_check(p, spec.name, ["A0"])
    assert bad, f"{what} was not caught"


def test_the_sanity_check_alone_catches_what_opensta_lets_through(spec, texts, tmp_path):
    """OpenSTA reads a missing ';' and a 1000x time unit silently (KIT.md); the sanity check does not."""
    for what in ("a missing ';'", "a 1000x time unit"):
        p = tmp_path / "d.lib"
        p.write_text(DAMAGE[what](texts["typ"]))
        assert LB.check(p, spec, "typ"), what


# --------------------------------------------------------------------------- consistency gate

@pytest.mark.parametrize("a,b,kind,ok", [
    # relative (1 % is the larger limit: 0.3 ns -> 3 ps)
    (0.3 * 1.0099, 0.3, "time", True), (0.3 * 1.0101, 0.3, "time", False),
    (0.3 * 0.9901, 0.3, "time", True), (0.3 * 0.9899, 0.3, "time", False),
    # absolute (0.5 ps is the larger limit: 0.01 ns -> 0.1 ps by 1 %)
    (0.01 + 0.00049, 0.01, "time", True), (0.01 + 0.00051, 0.01, "time", False),
    (0.01 - 0.00049, 0.01, "time", True), (0.01 - 0.00051, 0.01, "time", False),
    (-0.0148 + 0.00049, -0.0148, "time", True), (-0.0148 - 0.00051, -0.0148, "time", False),
    # the other kinds: 1 %
    (0.00931 * 1.0099, 0.00931, "cap", True), (0.00931 * 1.0101, 0.00931, "cap", False),
    (0.00931 * 0.9899, 0.00931, "cap", False), (86.3 * 0.9901, 86.3, "leakage", True),
    (86.3 * 1.0101, 86.3, "leakage", False), (-0.0015 * 1.0099, -0.0015, "energy", True),
    (-0.0015 * 1.0101, -0.0015, "energy", False), (0.0231 * 0.9899, 0.0231, "energy", False),
    (math.nan, 0.3, "time", False), (math.inf, 0.3, "time", False),
])
def test_the_consistency_limit(a, b, kind, ok):
    assert LB.within(a, b, kind) is ok


def _edit_number(text: str, old: str, new: float) -> str:
    assert text.count(old) >= 1, old
    return text.replace(old, f"{new:.9g}", 1)


def test_the_consistency_gate_on_whole_files_just_inside_and_just_past_its_limits(texts):
    t = texts["typ"]
    lib = LB.parse(t)
    # a relative case: the first cell_rise entry; an absolute case: a setup figure under 50 ps
    rise = LB.table(lib.one("cell", "dk_col4_conv").one("pin", "OUT").one("timing").one("cell_rise"))
    v = rise[2][0][0]
    old = f"{v:.6g}"
    assert v > 0.05
    for k, ok in ((1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)):
        bad = LB.compare(_edit_number(t, old, v * k), t)
        assert (bad == []) is ok, (k, bad)
    a0 = lib.one("cell", "dk_col4_conv").one("pin", "A0").find("timing")
    s = min((abs(x), x) for g in a0 for tb in g.groups for x in LB.table(tb)[2][0])[1]
    assert abs(s) < 0.05, "no figure under 50 ps to try the absolute limit on"
    for d, ok in ((0.00049, True), (0.00051, False), (-0.00049, True), (-0.00051, False)):
        edited = t.replace(f'"{s:.6g},', f'"{s + d:.9g},', 1)
        assert edited != t
        bad = LB.compare(edited, t)
        assert (bad == []) is ok, (d, bad)


def test_one_delay_halved_fails_the_consistency_gate(texts):
    t = texts["typ"]
    lib = LB.parse(t)
    rows = LB.table(lib.one("cell", "dk_col4_conv").one("pin", "OUT").one("timing").one("cell_fall"))[2]
    v = rows[1][1]
    bad = LB.compare(_edit_number(t, f"{v:.6g}", v / 2), t)
    assert len(bad) == 1 and "cell_fall" in bad[0]


def test_the_consistency_gate_fails_on_a_changed_structure(texts):
    t = texts["typ"]
    assert LB.compare(t, t) == []
    assert LB.compare(t.replace('when : "!CLK";', 'when : "CLK";', 1), t)
    assert LB.compare(t.replace("timing_type : hold_falling;", "timing_type : hold_rising;", 1), t)
    a0 = t.index("    pin (A0) {")
    cut = t.index("    pin (A1) {")
    assert LB.compare(t[:a0] + t[cut:], t)


@pytest.fixture(scope="module")
def regenerated(spec):
    """Both corners characterized afresh from the netlist the committed files name, written under
    build/char_check/lib (never over lib/)."""
    for c in CORNERS:
        dut_for(spec, c)
    before = {c: (lib_path(c).read_bytes(), lib_path(c).stat().st_mtime_ns) for c in CORNERS}
    out = build_root() / "char_check"
    res = LB.build(spec, CORNERS, out / "lib", out / "run", jobs=2, log=lambda s: None)
    after = {c: (lib_path(c).read_bytes(), lib_path(c).stat().st_mtime_ns) for c in CORNERS}
    assert before == after, "regeneration touched lib/"
    return {c: res[c][0].read_text() for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_each_committed_figure_lies_within_1_percent_or_half_a_ps_of_a_regenerated_run(
        regenerated, texts, corner):
    assert LB.compare(texts[corner], regenerated[corner]) == []
