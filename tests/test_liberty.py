"""The Liberty files lib/drokeep_typ_1p20V_25C.lib and lib/drokeep_slow_1p08V_125C.lib: every column of
the library in each, what they hold, how their constraint bounds were made, that OpenSTA reads them
without a word, that damaged copies are caught, and that each committed figure of every cell lies within
1 % (or 0.5 ps) of a regenerated run (build/lib, made by `python -m drokeep char`, never over lib/)."""
import json
import math
import re
import shutil
import subprocess
import sys

import pytest

from drokeep import netlist as NL
from drokeep import spec as S
from drokeep import template as T
from drokeep.char import arcs
from drokeep.char import liberty as LB
from char_util import REPO, char_root, dut_for, ensure_regenerated, every_column_top, lib_path

CORNERS = list(S.CORNERS)


@pytest.fixture(scope="module")
def texts():
    return {c: lib_path(c).read_text() for c in CORNERS}


# ------------------------------------------------------------------------------------- contents

@pytest.mark.parametrize("corner", CORNERS)
def test_each_committed_liberty_holds_every_column_and_passes_the_sanity_check(library, corner):
    assert LB.check(lib_path(corner), library, corner) == []
    cells = [g.args[0] for g in LB.read(lib_path(corner)).find("cell")]
    assert cells == [sp.name for sp in library]


def test_the_sanity_check_fails_on_a_missing_an_extra_or_a_reordered_cell(library, texts):
    t = texts["typ"]
    assert LB.check_text(t, library, "typ") == []
    assert LB.check_text(t, library[:-1], "typ")              # a cell the specs do not name
    assert LB.check_text(t, list(reversed(library)), "typ")   # another order
    start = t.index("  cell (dk_col8_conv) {")
    end = t.index("  cell (dk_col16_conv) {")
    assert any("cells" in b for b in LB.check_text(t[:start] + t[end:], library, "typ"))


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


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_has_the_template_area_every_pin_and_the_power_pins(library, texts, corner):
    lib = LB.parse(texts[corner])
    for spec in library:
        cell = lib.one("cell", spec.name)
        rows = spec.legs // 2 + (3 if spec.halves == 1 else 6)   # leg rows, footer(s), head(s), out stage
        assert rows == T.rows_of(spec.legs, spec.halves)
        assert float(cell.get("area")) == pytest.approx(T.WIDTH * T.ROW_H * rows, abs=1e-9)
        pins = {g.args[0]: g.get("direction") for g in cell.find("pin")}
        assert pins == {p: ("output" if p == "OUT" else "input")
                        for p in NL.column_pins(spec) if p not in ("VDD", "VSS")}
        assert {g.args[0]: g.get("pg_type") for g in cell.find("pg_pin")} == \
            {"VDD": "primary_power", "VSS": "primary_ground"}
        for g in cell.find("pin"):
            assert g.get("related_power_pin") == "VDD" and g.get("related_ground_pin") == "VSS"
            if g.get("direction") == "input":
                assert float(g.get("capacitance")) > 0
    assert float(lib.one("cell", "dk_col4_conv").get("area")) == pytest.approx(3.36 * 18.9, abs=1e-9)


def test_out_is_a_domino_output_without_a_function_clocked_by_clk_on_both_edges(library, texts):
    """No Boolean function on OUT (a synthesis tool could otherwise map logic onto the column); OUT is a
    clocked output: a rising_edge arc holds the evaluate edge (cell_rise, rise_transition) and a
    falling_edge arc the precharge edge (cell_fall, fall_transition), each over the spec's slews x loads
    (doc/liberty.md says why not one combinational arc)."""
    for spec in library:
        out = LB.parse(texts["typ"]).one("cell", spec.name).one("pin", "OUT")
        assert out.get("function") is None
        arcs_ = {t.get("timing_type"): t for t in out.find("timing")}
        assert len(out.find("timing")) == 2 and set(arcs_) == {"rising_edge", "falling_edge"}
        for tt, kinds in (("rising_edge", ("cell_rise", "rise_transition")),
                          ("falling_edge", ("cell_fall", "fall_transition"))):
            t = arcs_[tt]
            assert t.get("related_pin") == "CLK"
            assert sorted(g.kind for g in t.groups) == sorted(kinds)
            for k in kinds:
                x1, x2, rows = LB.table(t.one(k))
                assert x1 == list(spec.slews_ns) and x2 == list(spec.loads_pf)


def test_the_sanity_check_wants_both_clocked_arcs_on_out(library, texts):
    t = texts["typ"]
    assert LB.check_text(t, library, "typ") == []
    one = t.replace("timing_type : falling_edge;", "timing_type : rising_edge;", 1)
    assert any("two CLK arcs" in b for b in LB.check_text(one, library, "typ"))
    comb = t.replace("timing_type : rising_edge;", "timing_type : combinational;", 1)
    assert any("two CLK arcs" in b for b in LB.check_text(comb, library, "typ"))
    # the evaluate edge's table under the precharge arc
    c = t.index("  cell (dk_col8_conv) {")
    moved = t[:c] + t[c:].replace("cell_rise (dk_delay", "cell_fall (dk_delay", 1)
    assert LB.check_text(moved, library, "typ")


@pytest.mark.parametrize("corner", CORNERS)
def test_every_data_pin_has_setup_rise_and_fall_and_hold_rise_to_clk_and_shares_its_kinds_worst(
        library, texts, corner):
    """Every A_i of a cell carries one table per constraint (the worst over the probed legs' A pins),
    every B_i likewise."""
    lib = LB.parse(texts[corner])
    for spec in library:
        cell = lib.one("cell", spec.name)
        assert cell.one("pin", "CLK").get("clock") == "true"
        seen = {}
        for p in [x for x in NL.column_pins(spec) if x[0] in "AB"]:
            tims = {t.get("timing_type"): t for t in cell.one("pin", p).find("timing")}
            assert set(tims) == {"setup_rising", "hold_falling"}
            assert {g.kind for g in tims["setup_rising"].groups} == {"rise_constraint", "fall_constraint"}
            assert {g.kind for g in tims["hold_falling"].groups} == {"rise_constraint"}
            x1, x2, rows = LB.table(tims["setup_rising"].one("rise_constraint"))
            assert x1 == [spec.slews_ns[len(spec.slews_ns) // 2]] and x2 == list(spec.slews_ns)
            vals = tuple(tuple(LB.table(g)[2][0]) for tt in ("setup_rising", "hold_falling")
                         for g in tims[tt].groups)
            assert seen.setdefault(p[0], vals) == vals, (spec.name, p)


def largest_state(lk: dict) -> float:
    """cell_leakage_power as the header states it: the largest of the states' figures."""
    return max(lk.values())


def test_cell_leakage_power_is_the_largest_state_in_either_order():
    for lk in ({"!CLK": 1.0, "CLK&!OUT": 3.0, "CLK&OUT": 2.0}, {"CLK&OUT": 2.0, "CLK&!OUT": 3.0, "!CLK": 1.0}):
        assert largest_state(lk) == 3.0


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_has_three_states_each_with_its_worst_data_state_named_and_the_cell_takes_the_largest(
        library, texts, corner):
    """Each `when` (CLK and OUT) once; the header names, for each cell and `when`, the data state its
    figure is the worst of, a state that `when` covers; cell_leakage_power is the largest figure."""
    named = LB.leak_states(texts[corner])
    assert sorted(named) == sorted(sp.name for sp in library)
    for spec in library:
        cell = LB.parse(texts[corner]).one("cell", spec.name)
        lk = {g.get("when"): float(g.get("value")) for g in cell.find("leakage_power")}
        when = arcs.leak_when(spec)
        assert set(lk) == set(when.values()) and len(cell.find("leakage_power")) == 3
        assert float(cell.get("cell_leakage_power")) == largest_state(lk)
        assert set(named[spec.name]) == set(when.values())
        for st, w in when.items():
            text = named[spec.name][w]
            state = ["?"] * spec.legs
            for part in text.split("; "):
                m = re.fullmatch(r"A=([01]) B=([01]): legs? (.+)", part)
                assert m, text
                for run in m.group(3).split(", "):
                    a, _, b = run.partition("..")
                    for i in range(int(a), int(b or a) + 1):
                        assert state[i] == "?", text
                        state[i] = m.group(1) + m.group(2)
            assert "?" not in state and arcs.leak_covers(st, state), (spec.name, w, text)
            assert arcs.state_text(state) == text


def test_the_header_without_a_cells_data_states_gives_none_for_it(texts):
    t = texts["typ"]
    cut = re.sub(r"^   dk_col8_conv leakage when .*\n", "", t, flags=re.M)
    assert "dk_col8_conv" in LB.leak_states(t) and "dk_col8_conv" not in LB.leak_states(cut)
    assert LB.leak_states(t.split("*/", 1)[1]) == {}        # only the header's lines count


@pytest.mark.parametrize("corner", CORNERS)
def test_the_header_says_how_each_constraint_bound_was_made(library, texts, corner):
    head = texts[corner][:texts[corner].index("library (")]
    assert "largest (worst) value over the probed legs' A pins" in head
    assert "the largest\n over their B pins" in head or "largest over their B pins" in head.replace("\n", "")
    for spec in library:
        line = next(ln for ln in head.splitlines() if ln.strip().startswith(f"{spec.name}:"))
        assert [int(x) for x in re.findall(r"(\d+) \(", line)] == list(arcs.representatives(spec)), line
    assert f"at most {arcs.RES * 1000:.6g} ps wide" in head.replace("\n ", " ")
    assert "fixed seed" in head


@pytest.mark.parametrize("corner", CORNERS)
def test_the_header_states_each_criterion_and_each_cells_output_noise_limit(library, texts, corner):
    """Setup rise by push-out, setup fall and hold by the spec's vout_noise (each cell's own, read from
    its YAML here), the pulse widths and the period by their levels."""
    import yaml
    head = texts[corner][:texts[corner].index("library (")].replace("\n ", " ")
    assert f"at most {arcs.PUSHOUT * 100:g} % over that of a datum {arcs.RANGE[1]:g} ns early" in head
    assert "OUT's peak stays under the cell's output noise limit vout_noise" in head
    assert "10 % of VDD" not in head
    for sp in library:
        want = float(yaml.safe_load(open(sp.source))["vout_noise"])
        line = next(ln for ln in texts[corner].splitlines() if ln.strip().startswith(f"{sp.name}:"))
        assert re.search(rf"vout_noise {want:g} V$", line), line
    assert "rising_edge arc" in head and "falling_edge arc" in head
    assert "min_pulse_width" in head and "min_period" in head and "90 % of VDD" in head


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_clk_has_a_pulse_width_per_slew_and_one_min_period_longer_than_its_widths(library, texts, corner):
    lib = LB.parse(texts[corner])
    for sp in library:
        clk = lib.one("cell", sp.name).one("pin", "CLK")
        t = clk.one("timing")
        assert (t.get("related_pin"), t.get("timing_type")) == ("CLK", "min_pulse_width")
        hi, lo = (LB.table(t.one(k)) for k in ("rise_constraint", "fall_constraint"))
        assert hi[0] == lo[0] == list(sp.slews_ns) and hi[1] is None
        period = float(clk.get("min_period"))
        # a 50 % duty clock's phases at min_period are each at least the slowest slew's widths
        assert period / 2 >= 0.95 * max(hi[2][0][-1], lo[2][0][-1]), sp.name
        # the pulses lengthen with a slower CLK edge
        assert hi[2][0] == sorted(hi[2][0]) and lo[2][0] == sorted(lo[2][0]), sp.name


def test_the_text_is_deterministic_and_written_only_on_change(texts, tmp_path):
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
def test_opensta_reads_each_liberty_without_any_warning_and_lists_every_arc_of_every_cell(library, corner):
    bad, log = LB.sta_check(lib_path(corner), LB.sta_cells(library))
    assert bad == [], log
    # each cell: the evaluate and the precharge edge as a register's clock-to-output, the CLK pulse widths
    assert log.count("CLK -> OUT") == 2 * len(library) and log.count("Reg Clk to Q") == 2 * len(library)
    assert log.count("CLK -> CLK") == len(library)


# a `when` names at most this many pins: OpenSTA's power analysis walks every path of a when's BDD, so
# one over the legs (3^N paths) never ends at 32 legs; the kit's own cells name at most 4 (a flop)
WHEN_PINS_MAX = 4


def when_pins(expr: str) -> set:
    return set(re.findall(r"[A-Za-z_]\w*", expr))


def test_every_when_names_few_pins(texts):
    for c, text in texts.items():
        whens = re.findall(r'when : "([^"]*)";', text)
        assert whens, c
        wide = [w for w in whens if len(when_pins(w)) > WHEN_PINS_MAX]
        assert not wide, f"{c}: {len(wide)} `when`s over {WHEN_PINS_MAX} pins, e.g. {wide[0][:80]}"


@pytest.mark.parametrize("expr,ok", [("CLK&OUT", True), ("!CLK", True), ("A&B&C&D", True),
                                     ("A&B&C&D&E", False), ("(A0&B0)|(A1&B1)|(A2&B2)", False)])
def test_the_when_width_limit_just_inside_and_just_past(expr, ok):
    assert (len(when_pins(expr)) <= WHEN_PINS_MAX) is ok


# report_power prints 6 digits: a mix of the states lies between them within 0.1 % of either end
MIX_REL = 0.001


def between_states(leak: float, states) -> bool:
    return min(states) * (1 - MIX_REL) <= leak <= max(states) * (1 + MIX_REL)


@pytest.mark.parametrize("leak,ok", [(1.0, True), (3.0, True), (0.9991, True), (0.9989, False),
                                     (3.0029, True), (3.0031, False)])
def test_the_mix_of_states_limit_just_inside_and_just_past_each_end(leak, ok):
    assert between_states(leak, [1.0, 2.0, 3.0]) is ok


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reports_the_power_of_every_column_and_its_leakage_lies_between_its_states(library, corner,
                                                                                          tmp_path):
    """report_power of a design holding every column: it ends, says no warning, and each column's
    leakage is a mix of its Liberty states (between their least and largest)."""
    from drokeep import kit
    (tmp_path / "top.v").write_text(every_column_top(library))
    (tmp_path / "p.tcl").write_text(
        f"read_liberty {lib_path(corner)}\nread_verilog top.v\nlink_design top\n"
        "create_clock -name clk -period 5 [get_ports clk]\n"
        "set_power_activity -input -activity 0.1 -duty 0.5\n"
        "report_power -instances [get_cells *] -digits 6\n")
    r = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", "p.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"warning|error", log, re.I), log
    lib = LB.parse(lib_path(corner).read_text())
    for sp in library:
        m = re.search(rf"^\s*[-\d.e+]+\s+[-\d.e+]+\s+([-\d.e+]+)\s+[-\d.e+]+\s+u_{sp.name}\s*$", log, re.M)
        assert m, f"no power line for u_{sp.name}:\n{log}"
        states = [float(g.get("value")) * 1e-12 for g in lib.one("cell", sp.name).find("leakage_power")]
        assert between_states(float(m.group(1)), states), (sp.name, m.group(1), states)


@pytest.mark.parametrize("edit", [
    ("timing_type : hold_falling;", "timing_type : hold_bogus;"),
    ("timing_sense : non_unate;", "timing_sense : non_bogus;"),
    ("cell_rise (dk_delay_3x3)", "cell_rise (no_such_template)"),
])
def test_the_opensta_gate_fails_on_a_warning(library, texts, tmp_path, edit):
    p = tmp_path / "w.lib"
    t = texts["typ"]
    last = t.index("  cell (dk_col32_conv) {")          # in the last cell, not only the first
    p.write_text(t[:last] + t[last:].replace(*edit, 1))
    bad, log = LB.sta_check(p, LB.sta_cells(library))
    assert bad and any("Warning" in b for b in bad), log


def _cut_hold(t: str, cell: str, pin: str) -> str:
    c = t.index(f"  cell ({cell}) {{")
    a0 = t.index(f"    pin ({pin}) {{", c)
    hold = t.index("timing_type : hold_falling;", a0)
    start = t.rindex("      timing () {", a0, hold)
    end = t.index("\n      }\n", hold) + len("\n      }\n")
    return t[:start] + t[end:]


def test_the_opensta_gate_fails_when_an_arc_of_any_cell_is_missing(library, texts, tmp_path):
    p = tmp_path / "nohold.lib"
    p.write_text(_cut_hold(texts["typ"], "dk_col32_conv", "B31"))
    bad, _ = LB.sta_check(p, LB.sta_cells(library))
    assert bad == ["dk_col32_conv: report_lib_cell lists no hold CLK -> B31 (v -> ^)"]
    p.write_text(texts["typ"])
    bad, _ = LB.sta_check(p, {**LB.sta_cells(library), "dk_col64_conv": ["A0"]})
    assert bad == ["report_lib_cell lists no cell dk_col64_conv"] or any("dk_col64" in b for b in bad)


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
    # the same kinds of damage in the library's last cell
    "a lost pin of the 32-leg column": lambda t: t.replace("    pin (B31) {", "    pin (B39) {", 1),
    "delays in ps in the 32-leg column": lambda t: _scale_table(t, "cell_rise", 1000.0, "dk_col32_conv"),
    "a negative setup table in the 20-leg column (2 ns, out of range)":
        lambda t: _scale_table(t, "fall_constraint", 40.0, "dk_col20_conv"),
    "no min_period on a CLK pin": lambda t: re.sub(r"\n      min_period : [^;]*;", "", t, count=1),
    "no CLK pulse width check": lambda t: t.replace("timing_type : min_pulse_width;", "timing_type : bogus_width;", 1),
    "a CLK pulse width table of one entry less": lambda t: re.sub(
        r"(rise_constraint \(dk_mpw_3\) \{\n\s*index_1 \()\"[^\"]*\"", r'\1"0.02, 0.08"', t, count=1),
    "the 16-leg column's area of the 8-leg one": lambda t: t.replace(
        f"    area : {LB.area(_spec('col16_conv')):.10g};", f"    area : {LB.area(_spec('col8_conv')):.10g};", 1),
}


def _spec(col):
    return S.load(S.DEFAULT.parent / f"{col}.yaml")


def _scale_table(text: str, kind: str, k: float, cell: str = None) -> str:
    i = text.index(f"{kind} (", text.index(f"  cell ({cell}) {{") if cell else 0)
    j = text.index(");", text.index("values", i))
    block = text[i:j]
    nb = re.sub(r"(?<=[\"\s,])(-?\d+\.?\d*(?:e-?\d+)?)(?=[,\"])",
                lambda m: f"{float(m.group(1)) * k:.6g}", block[block.index("values"):])
    return text[:i] + block[:block.index("values")] + nb + text[j:]


@pytest.mark.parametrize("what", list(DAMAGE))
def test_a_damaged_liberty_fails_the_sanity_check_or_the_opensta_gate(library, texts, tmp_path, what):
    t = DAMAGE[what](texts["typ"])
    assert t != texts["typ"], "the damage did not apply"
    p = tmp_path / "damaged.lib"
    p.write_text(t)
    bad = LB.check(p, library, "typ")
    if not bad:
        bad, _ = LB.sta_check(p, LB.sta_cells(library))
    assert bad, f"{what} was not caught"


def test_the_sanity_check_alone_catches_what_opensta_lets_through(library, texts, tmp_path):
    """OpenSTA reads a missing ';' and a 1000x time unit silently (KIT.md); the sanity check does not."""
    for what in ("a missing ';'", "a 1000x time unit"):
        p = tmp_path / "d.lib"
        p.write_text(DAMAGE[what](texts["typ"]))
        assert LB.check(p, library, "typ"), what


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
    rise = LB.clk_to_out(lib, "dk_col4_conv", "cell_rise")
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


@pytest.mark.parametrize("cell", ["dk_col4_conv", "dk_col20_conv", "dk_col32_conv"])
def test_one_delay_halved_in_any_cell_fails_the_consistency_gate(texts, cell):
    t = texts["typ"]
    lib = LB.parse(t)
    rows = LB.clk_to_out(lib, cell, "cell_fall")[2]
    v = rows[1][1]
    at = t.index(f"  cell ({cell}) {{")
    bad = LB.compare(t[:at] + _edit_number(t[at:], f"{v:.6g}", v / 2), t)
    assert len(bad) == 1 and "cell_fall" in bad[0] and f"cell({cell})" in bad[0]


def test_the_consistency_gate_fails_on_a_changed_structure(texts):
    t = texts["typ"]
    assert LB.compare(t, t) == []
    assert LB.compare(t.replace('when : "!CLK";', 'when : "CLK";', 1), t)
    assert LB.compare(t.replace("timing_type : hold_falling;", "timing_type : hold_rising;", 1), t)
    a0 = t.index("    pin (A0) {")
    cut = t.index("    pin (A1) {")
    assert LB.compare(t[:a0] + t[cut:], t)


@pytest.fixture(scope="module")
def regenerated(library):
    """Both corners characterized afresh from the netlists the committed files name: build/lib, written by
    `python -m drokeep char` (make char, before pytest), or by this fixture when it is missing or stale.
    lib/ is never touched."""
    for sp in library:
        for c in CORNERS:
            dut_for(sp, c)
    before = {c: (lib_path(c).read_bytes(), lib_path(c).stat().st_mtime_ns) for c in CORNERS}
    d = ensure_regenerated(library)
    after = {c: (lib_path(c).read_bytes(), lib_path(c).stat().st_mtime_ns) for c in CORNERS}
    assert before == after, "regeneration touched lib/"
    return {c: (d / f"{S.LIB_NAME[c]}.lib").read_text() for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_each_committed_figure_of_every_cell_lies_within_1_percent_or_half_a_ps_of_a_regenerated_run(
        regenerated, texts, corner):
    assert LB.compare(texts[corner], regenerated[corner]) == []
    cells = lambda t: [g.args[0] for g in LB.parse(t).find("cell")]
    assert cells(texts[corner]) == cells(regenerated[corner])


# ------------------------------------------------------------------------ rendering from the runs

@pytest.fixture
def runs(regenerated, tmp_path):
    """A copy of build/char's figures (the JSON files only)."""
    out = tmp_path / "char"
    for c in CORNERS:
        (out / c).mkdir(parents=True)
        for f in (char_root() / c).glob("*.json"):
            shutil.copy(f, out / c / f.name)
    return out


def test_the_liberty_renders_from_the_saved_runs_alone_to_the_regenerated_text(library, regenerated, runs,
                                                                                tmp_path):
    res = LB.write_from_runs(library, CORNERS, runs, tmp_path / "lib")
    for c, (path, written) in res.items():
        assert written and path.read_text() == regenerated[c]
    assert all(w is False for _, w in LB.write_from_runs(library, CORNERS, runs, tmp_path / "lib").values())


@pytest.mark.parametrize("spoil,why", [
    (lambda p: p.unlink(), "no characterization"),
    (lambda p: _edit_json(p, lambda d: d["made_from"].update(netlist_sha256="0" * 64)), "netlist_sha256"),
    (lambda p: _edit_json(p, lambda d: d["made_from"]["spec"]["devices"]["keep"].update(w=0.31)), "spec"),
    (lambda p: _edit_json(p, lambda d: d["made_from"]["method"].update(resolution_ns=0.001)), "method"),
])
def test_a_missing_or_stale_run_is_refused_by_name_and_nothing_is_written(library, runs, tmp_path, spoil, why):
    victim = runs / "slow" / "dk_col20_conv.json"
    spoil(victim)
    with pytest.raises(FileNotFoundError, match=why) as e:
        LB.write_from_runs(library, CORNERS, runs, tmp_path / "lib")
    assert "dk_col20_conv" in str(e.value)
    assert not (tmp_path / "lib").exists()


def _edit_json(p, fn):
    d = json.loads(p.read_text())
    fn(d)
    p.write_text(json.dumps(d))


def test_the_lib_command_refuses_missing_runs_in_one_line_and_writes_nothing(tmp_path):
    """python -m drokeep lib with no char runs under its build root: exit 4, one line, lib/ untouched."""
    before = {c: lib_path(c).stat().st_mtime_ns for c in CORNERS}
    r = subprocess.run([sys.executable, "-m", "drokeep", "lib", "--out", str(tmp_path)], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 4 and "no characterization" in r.stderr and len(r.stderr.strip().splitlines()) == 1
    assert {c: lib_path(c).stat().st_mtime_ns for c in CORNERS} == before


def test_the_module_cli_refuses_a_bad_spec_in_one_line_and_writes_nothing(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text((S.DEFAULT).read_text().replace("legs: 4", "legs: 5"))
    out = tmp_path / "lib"
    r = subprocess.run([sys.executable, "-m", "drokeep.char.liberty", "--spec", str(bad), "--out", str(out),
                        "--run", str(tmp_path / "run")], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 2 and "legs" in r.stderr and len(r.stderr.strip().splitlines()) == 1
    assert not out.exists() and not (tmp_path / "run").exists()


def _legs_figures(per_kind):
    """Figures holding only what leg_summary reads: every CLK->OUT table and one-leg pulse by leg."""
    from drokeep.char import arcs as A
    ch = {"arc_legs": {k: per_kind.get(k, {"0": [[1.0]], "16": [[1.0]]}) for k in A.ARC_KEYS},
          "pulse_legs": {"mpw_high": {"0": [0.2, 0.3], "16": [0.2, 0.3]}, "min_period": {"0": 0.9, "16": 0.9}}}
    return ch


def test_the_header_names_the_leg_that_sets_each_table_and_how_far_it_lies_over_leg_0_in_either_order():
    """Leg 16 over leg 0 at one entry of two (7 % over), then the same values with the legs swapped:
    the header names the worse leg and its excess, and leg 0 alone where leg 0 is the worse."""
    up = {"fall_transition": {"0": [[0.1034, 0.2]], "16": [[0.1106, 0.19]]}}
    head = " ".join(LB.leg_summary(_legs_figures(up)))
    assert "fall_transition: leg 0 at 1, leg 16 at 1 of 2 entries, up to 6.96 % over leg 0;" in head, head
    assert "cell_rise: leg 0 at every entry (1)" in head and "min_period: leg 0 at every entry (1)" in head
    down = {"fall_transition": {"0": [[0.1106, 0.2]], "16": [[0.1034, 0.19]]}}
    head = " ".join(LB.leg_summary(_legs_figures(down)))
    assert "fall_transition: leg 0 at every entry (2)" in head, head
    # a pulse one leg alone must meet: the longest leg sets it
    ch = _legs_figures({})
    ch["pulse_legs"]["min_period"] = {"0": 0.90, "16": 0.99}
    assert "min_period: leg 16 at 1 of 1 entries, up to 10.00 % over leg 0." in " ".join(LB.leg_summary(ch))


@pytest.mark.parametrize("corner", CORNERS)
def test_the_header_says_each_clk_to_out_table_is_the_worst_of_the_probed_legs_and_names_its_leg(library, texts,
                                                                                               corner):
    head = texts[corner][:texts[corner].index("library (")].replace("\n ", " ")
    assert "every entry of the arc's delay, transition and internal power tables is the largest (worst) over " \
           "the probed legs" in " ".join(head.split())
    assert "leg 0 on" not in head and "leg 0 alone" not in head
    for sp in library:
        lines = texts[corner].splitlines()
        k = next(i for i, ln in enumerate(lines) if ln.strip().startswith(f"{sp.name}:"))
        below = " ".join(lines[k + 1:k + 1 + len(arcs.ARC_KEYS + arcs.LEG_PULSES)])
        for kind in arcs.ARC_KEYS + arcs.LEG_PULSES:
            assert re.search(rf"\b{kind}: leg \d+ at ", below), (sp.name, kind, below)
