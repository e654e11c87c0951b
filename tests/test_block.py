"""The OpenROAD block: every column of the library, each on an N row beside kit flip-flops that drive
its inputs and a kit latch that captures its OUT; its SDC, derates, limits and corner-RC pairs are the
block spec's; it routes, and the merged GDS passes the kit's DRC (flat, --no_density) and LVS against
every column's CDL; every endpoint is constrained, and setup and hold are met at both corners."""
import copy
import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from drokeep import netlist
from drokeep import spec as S
from drokeep import template as T
from drokeep.flow import block as B
from drokeep.signoff import lvs
from drokeep.spec import SpecError

import damage_util as DU

CASES = Path(__file__).resolve().parent / "cases" / "block_sta"


@pytest.fixture(scope="module")
def block_data():
    return yaml.safe_load(B.BLOCK_SPEC.read_text())


@pytest.fixture(scope="module")
def block_spec():
    return B.load_block()


@pytest.fixture(scope="module")
def setrc():
    return (B.platform_dir() / "setRC.tcl").read_text()


@pytest.fixture(scope="module")
def staged(built_gds, build_root, library, block_spec):
    with B.lock(build_root):
        return B.stage(block_spec, library, build_root)


def _set(d, path, value):
    cur = d
    keys = path.split(".")
    for k in keys[:-1]:
        cur = cur[int(k)] if isinstance(cur, list) else cur[k]
    last = keys[-1]
    if isinstance(cur, list):
        cur[int(last)] = value
    else:
        cur[last] = value


def _value(d, path):
    cur = d
    for k in path.split("."):
        cur = cur[int(k)] if isinstance(cur, list) else cur[k]
    return cur


# ---- the block spec names every column of the library ------------------------------------------

def test_the_block_places_every_column_of_the_library(block_spec, library):
    assert [c.spec.name for c in block_spec.columns] == [sp.name for sp in library]
    assert [c.path.resolve() for c in block_spec.columns] == [Path(p).resolve() for p in S.LIBRARY]
    for c in block_spec.columns:
        assert c.row % 2 == 0, f"{c.instance}: row 0 of a column is an N row"


def test_the_specs_given_must_be_exactly_the_block_columns(block_spec, library, build_root):
    with pytest.raises(SpecError, match=r"'columns'"):
        B.check_specs(block_spec, library[:-1])
    with pytest.raises(SpecError, match=r"'columns'"):
        B.check_specs(block_spec, library + [library[0]])
    other = copy.deepcopy(S.read_yaml(library[1].source))
    other["vbias"] = 0.1
    changed = S.parse(other, library[1].source)
    with pytest.raises(SpecError, match=re.escape("columns[1].spec")):
        B.check_specs(block_spec, [library[0], changed] + library[2:])
    B.check_specs(block_spec, list(reversed(library)))          # the order does not matter


# ---- the written files against the spec ----------------------------------------------------------

def test_the_sdc_config_and_corner_rc_pairs_written_hold_the_spec_values(staged, block_data, setrc):
    assert B.compare_written(block_data, staged.dir, setrc) == []


def test_the_sdc_sets_the_derates_and_limits_of_the_spec(staged, block_data):
    sdc = B.read_sdc((staged.dir / "constraint.sdc").read_text())
    assert sdc["derate_early"] == {block_data["derates"]["early"]}
    assert sdc["derate_late"] == {block_data["derates"]["late"]}
    assert sdc["max_transition"] == {block_data["limits"]["max_transition_ns"]}
    assert sdc["max_capacitance"] == {block_data["limits"]["max_capacitance_pf"]}
    assert sdc["max_fanout"] == {block_data["limits"]["max_fanout"]}


def test_the_sdc_constrains_the_ports_of_every_column(staged, block_data):
    sdc = (staged.dir / "constraint.sdc").read_text()
    ins = re.search(r"^set_input_delay .*\[get_ports \{(.*)\}\]$", sdc, re.M).group(1).split()
    outs = re.search(r"^set_output_delay .*\[get_ports \{(.*)\}\]$", sdc, re.M).group(1).split()
    for c in block_data["columns"]:
        assert {f"{c['ports']}_a_in[*]", f"{c['ports']}_b_in[*]"} <= set(ins)
        assert f"{c['ports']}_q" in outs


def test_each_corner_pairs_with_its_liberty_and_rc_setting(staged, block_data):
    pairs = B.read_sta_pairs((staged.dir / "sta.tcl").read_text())
    assert set(pairs) == set(block_data["corners"])
    for c, v in block_data["corners"].items():
        rules, idx, rf, cf, libs = pairs[c]
        assert (rules, idx, rf, cf) == (v["rc"]["rules"], v["rc"]["model_index"], v["rc"]["res_factor"],
                                        v["rc"]["cap_factor"])
        assert f"{S.LIB_NAME[v['liberty']]}.lib" in libs


NUMERIC = ["clock.period_ns", "clock.uncertainty_ns", "io.input_delay_ns", "io.output_delay_ns",
           "io.input_transition_ns", "io.output_load_pf", "derates.early", "derates.late",
           "limits.max_transition_ns", "limits.max_capacitance_pf", "floorplan.place_density",
           "corners.typ.rc.res_factor", "corners.typ.rc.cap_factor", "corners.slow.rc.res_factor",
           "corners.slow.rc.cap_factor"]


@pytest.mark.parametrize("field", NUMERIC)
@pytest.mark.parametrize("kind,change", [("relative above", lambda v: v * (1 + 1e-6)),
                                         ("relative below", lambda v: v * (1 - 1e-6)),
                                         ("absolute above", lambda v: v + 1e-6),
                                         ("absolute below", lambda v: v - 1e-6)])
def test_a_spec_value_changed_just_past_the_written_one_is_caught(staged, block_data, setrc, field, kind,
                                                                   change):
    d = copy.deepcopy(block_data)
    _set(d, field, change(_value(d, field)))
    assert B.compare_written(d, staged.dir, setrc), f"{field} {kind} not caught"


@pytest.mark.parametrize("field", NUMERIC)
def test_a_spec_value_within_rounding_of_the_written_one_passes(staged, block_data, setrc, field):
    d = copy.deepcopy(block_data)
    _set(d, field, _value(d, field) * (1 + 1e-12))
    assert B.compare_written(d, staged.dir, setrc) == []


@pytest.mark.parametrize("field,value", [
    ("limits.max_fanout", 7), ("limits.max_fanout", 9), ("clock.port", "clk2"),
    ("or_seed", 0), ("or_seed", 3),
    ("corners.typ.liberty", "slow"), ("corners.slow.rc.model_index", 1),
    ("corners.slow.rc.rules", "other_patterns.rules"), ("num_cores", 3), ("name", "dk_other"),
    ("columns.0.site", 103), ("columns.0.site", 105), ("columns.4.row", 4), ("columns.4.row", 8),
    ("columns.2.instance", "u_other")])
def test_a_changed_spec_field_is_caught(staged, block_data, setrc, field, value):
    d = copy.deepcopy(block_data)
    _set(d, field, value)
    assert B.compare_written(d, staged.dir, setrc)


@pytest.mark.parametrize("file,old,new", [
    ("constraint.sdc", "set_timing_derate -late 1.05", "set_timing_derate -late 1.06"),
    ("constraint.sdc", "set_timing_derate -early 0.95", "set_timing_derate -early 0.94"),
    ("constraint.sdc", "set_max_fanout 8", "set_max_fanout 16"),
    ("config.mk", "# OR_SEED unset (or_seed -1): the router's own net order", "export OR_SEED = 1"),
    ("config.mk", "# OR_SEED unset (or_seed -1): the router's own net order", "export OR_K = 1.0"),
    ("constraint.sdc", "-period 5 ", "-period 4.5 "),
    ("config.mk", "export MACRO_PLACE_HALO = 0 0", "export MACRO_PLACE_HALO = 40 40"),
    ("rc.tcl", "set_layer_rc -layer Metal2 -resistance 2.535190E-03", "set_layer_rc -layer Metal2 -resistance 2.6E-03"),
    ("sta.tcl", "read_spef -corner slow sta_slow.spef", "read_spef -corner slow sta_typ.spef"),
    ("sta.tcl", "write_spef sta_slow.spef", "adjust_rc -res_factor 1.2 -cc_factor 1 -gndc_factor 1\nwrite_spef sta_slow.spef"),
    ("sta.tcl", "define_process_corner -ext_model_index 0 slow", "define_process_corner -ext_model_index 1 slow"),
    ("macro_place.tcl", "drokeep_place u_col4 30 104 5", "drokeep_place u_col4 32 104 5"),
    ("macro_place.tcl", "drokeep_place u_col32 6 104 22", "drokeep_place u_col32 6 105 22"),
    ("macro_place.tcl", "drokeep_place u_col8 30 240 7\n", ""),
])
def test_a_damaged_written_file_is_caught(staged, block_data, setrc, tmp_path, file, old, new):
    for f in ("constraint.sdc", "config.mk", "rc.tcl", "sta.tcl", "macro_place.tcl"):
        shutil.copy(staged.dir / f, tmp_path / f)
    text = (tmp_path / file).read_text()
    assert old in text
    (tmp_path / file).write_text(text.replace(old, new))
    assert B.compare_written(block_data, tmp_path, setrc)


def test_staging_again_rewrites_nothing(staged, block_spec, library, build_root):
    with B.lock(build_root):
        again = B.stage(block_spec, library, build_root)
    assert again.changed == []


# placement gates: each limit with a case just inside (passes) and just past (names the field)
@pytest.mark.parametrize("field,value,msg", [
    ("columns.0.row", 31, "columns[0].row"),             # an FS row
    ("columns.1.row", 34, "columns[1].row"),             # rows 34..40: one past the core's 40
    ("columns.1.site", 294, "columns[1].site"),          # sites 294..300: one past the core's 300
    ("columns.0.row", 26, "columns[4]"),                 # rows 26..30 reach u_col32's row 27
    ("columns.0.site", 98, "columns[4]"),                # with row 6: one site into u_col32 (site 104)
    ("columns.0.site", 110, "columns[4]"),               # with row 6: one site into u_col32's last
    ("columns.2.instance", "u_col4", "columns[2].instance"),
    ("columns.2.ports", "col4", "columns[2].ports"),
    ("columns.2.spec", "col4_conv.yaml", "columns[2].spec"),
    ("columns.2.spec", "no_such_column.yaml", "columns[2].spec"),
    ("columns.3.instance", "3col", "columns[3].instance"),
    ("columns", [], "columns"),
    ("derates.early", 1.01, "derates.early"),
    ("derates.late", 0.99, "derates.late"),
    ("clock.period_ns", 0, "clock.period_ns"),
    ("limits.max_fanout", 0, "limits.max_fanout"),
    ("floorplan.core", [18.24, 18.9, 162.25, 170.1], "floorplan.core"),
    ("corners.typ.liberty", "fast", "corners.typ.liberty"),
])
def test_a_bad_block_spec_names_its_field(block_data, field, value, msg):
    d = copy.deepcopy(block_data)
    _set(d, field, value)
    if field == "columns.0.site":
        _set(d, "columns.0.row", 6)
    with pytest.raises(SpecError, match=re.escape(f"'{msg}'")):
        B.parse_block(d, str(B.BLOCK_SPEC))


@pytest.mark.parametrize("changes", [
    {"columns.1.row": 32},                               # rows 32..38: the core's last rows
    {"columns.1.site": 293},                             # sites 293..299: the core's last sites
    {"columns.0.row": 28},                               # rows 28..32: just above u_col32's row 27
    {"columns.0.row": 6, "columns.0.site": 111},         # abuts u_col32's right edge
    {"columns.0.row": 6, "columns.0.site": 97},          # abuts u_col32's left edge
])
def test_a_placement_just_inside_its_limits_passes(block_data, changes):
    d = copy.deepcopy(block_data)
    for k, v in changes.items():
        _set(d, k, v)
    bs = B.parse_block(d, str(B.BLOCK_SPEC))
    for k, v in changes.items():
        i, fld = int(k.split(".")[1]), k.split(".")[2]
        assert getattr(bs.columns[i], fld) == v


def test_a_missing_block_spec_field_is_named(block_data):
    d = copy.deepcopy(block_data)
    del d["derates"]["late"]
    with pytest.raises(SpecError, match="derates.late"):
        B.parse_block(d, str(B.BLOCK_SPEC))
    d = copy.deepcopy(block_data)
    del d["columns"][3]["site"]
    with pytest.raises(SpecError, match=re.escape("columns[3].site")):
        B.parse_block(d, str(B.BLOCK_SPEC))


def test_the_flops_launch_on_the_falling_edge_and_each_latch_is_open_while_clk_is_high(staged,
                                                                                       block_spec):
    v = (staged.dir / f"{block_spec.name}.v").read_text()
    ck = block_spec.clock_port
    assert re.search(rf"{B.INV} u_clkinv \(\.A\({ck}\), \.Y\(clk_n\)\);", v)
    for c in block_spec.columns:
        u, p = c.instance, c.ports
        for i in range(c.spec.legs):
            for x in "ab":
                assert re.search(rf"{B.FLOP} {u}_f{x}{i} \(\.CLK\(clk_n\), \.D\({p}_{x}_in\[{i}\]\), "
                                 rf"\.RESET_B\(1'b1\), \.Q\({p}_{x}\[{i}\]\)\);", v)
        assert re.search(rf"{B.LATCH} {u}_lat \(\.GATE\({ck}\), \.D\({p}_out\)", v)
        assert re.search(rf"{B.FLOP} {u}_fq \(\.CLK\({ck}\), \.D\({p}_lat\)", v)
        col = re.search(rf"{c.spec.name} {u} \((.*)\);", v).group(1)
        conns = dict(re.findall(r"\.(\w+)\(([^)]*)\)", col))
        assert list(conns) == [x for x in netlist.column_pins(c.spec) if x not in ("VDD", "VSS")]
        assert conns["CLK"] == ck and conns["OUT"] == f"{p}_out"
        for x in B.inputs(c.spec):
            assert conns[x] == f"{p}_{x[0].lower()}[{x[1:]}]"


def test_the_flow_reads_one_lef_gds_cdl_and_liberty_with_every_column(staged, block_spec):
    names = [c.spec.name for c in block_spec.columns]
    cfg = B.read_config((staged.dir / "config.mk").read_text())
    lef = Path(cfg["ADDITIONAL_LEFS"]).read_text()
    assert re.findall(r"^MACRO (\S+)", lef, re.M) == names
    import gdstk
    cells = {c.name for c in gdstk.read_gds(cfg["ADDITIONAL_GDS"]).cells}
    assert set(names) <= cells
    cdl_subckts = [n for n, _ in B.cdl_blocks(Path(staged.files["cdl"]).read_text())]
    assert len(cdl_subckts) == len(set(cdl_subckts)), "a subcircuit twice in the columns' CDL"
    for key in ("ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS"):
        lib = Path(cfg[key]).read_text()
        assert all(B.has_cell(lib, n) for n in names), key


def test_the_stand_in_liberty_keeps_the_characterised_cells_and_adds_the_missing_ones(library):
    head = 'library (drokeep_typ_1p20V_25C) {\n  time_unit : "1ns";\n'
    part = head + B.standin_cell(library[0], "typ").replace("STAND-IN cell", "a characterised cell") + "}\n"
    text = B.standin_liberty(library, "typ", part)
    assert "a characterised cell" in text and text.count(f"cell ({library[0].name})") == 1
    for sp in library:
        assert B.has_cell(text, sp.name)
    assert "STAND-IN" in text.splitlines()[0] and library[0].name not in text.splitlines()[0]


def test_the_stand_in_liberty_reads_in_opensta_without_a_warning(library, tmp_path):
    tcl = []
    for c in ("typ", "slow"):
        (tmp_path / f"{c}.lib").write_text(B.standin_liberty(library, c))
        tcl.append(f"read_liberty {tmp_path / (c + '.lib')}")
        tcl += [f"report_lib_cell {S.LIB_NAME[c]}/{sp.name}" for sp in library]
    (tmp_path / "r.tcl").write_text("\n".join(tcl) + "\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "r.tcl")], capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert not re.search(r"\b(Warning|Error)\b", log), log
    assert log.count("Cell dk_col") == 2 * len(library)


# ---- STA verdict readers ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def met_report():
    return (CASES / "setup_met.rpt").read_text()


def test_the_report_reader_finds_each_endpoint_its_slack_and_the_latch_borrow(met_report):
    got = B.parse_paths(met_report, "setup", "typ")
    assert [(c.endpoint, c.slack) for c in got] == [("u_lat/D", 0.0), ("u_fb1/D", 1.5275)]
    assert (got[0].borrow, got[0].max_borrow) == (0.1988, 2.3927)
    assert got[0].margin == pytest.approx(2.3927 - 0.1988)
    assert got[1].margin == 1.5275


@pytest.mark.parametrize("old,new,ok", [
    ("1.5275   slack (MET)", "0.0000   slack (MET)", True),               # at the limit
    ("1.5275   slack (MET)", "-0.0001   slack (VIOLATED)", False),        # one step past
    ("actual time borrow                      0.1988", "actual time borrow                      2.3927", True),
    ("actual time borrow                      0.1988", "actual time borrow                      2.3928", False),
    ("0.0000   slack (MET)", "-0.0001   slack (VIOLATED)", False),        # a late latch
])
def test_the_slack_gate_passes_at_zero_and_fails_one_step_below(met_report, old, new, ok):
    text = met_report.replace(old, new, 1)
    assert text != met_report
    checks = B.parse_paths(text, "setup", "typ")
    assert len(checks) == 2
    assert all(c.margin >= 0 for c in checks) is ok


def test_a_result_without_both_kinds_at_every_corner_is_not_ok(met_report):
    r = B.BlockResult("x", flow_ok=True, corners=("typ", "slow"))
    r.drc = type("D", (), {"ok": True})()
    r.lvs = type("L", (), {"match": True})()
    r.checks = B.parse_paths(met_report, "setup", "typ")
    assert not r.ok
    r.checks += [B.Check(k, c, "x/D", 0.1) for k in ("setup", "hold") for c in ("typ", "slow")]
    assert not r.ok                                  # the power grid not checked yet
    r.power_grid = []
    assert not r.ok                                  # the clock pulse widths not checked yet
    r.pulse = []
    assert r.ok
    r.check_setup = ["Warning: There is 1 unconstrained endpoint."]
    assert not r.ok
    r.check_setup = []
    r.power_grid = ["[WARNING PSM-0039] Unconnected instance u_x/VSS"]
    assert not r.ok
    r.power_grid = []
    r.pulse = ["u_col4/CLK (low)   0.5133    0.4500   -0.0633 (VIOLATED)"]
    assert not r.ok


def test_the_verdict_names_the_worst_setup_and_hold_slack_of_each_corner():
    r = B.BlockResult("x", flow_ok=True, corners=("typ", "slow"))
    r.checks = [B.Check(k, c, f"{k}_{c}/D", s) for (k, c), s in zip(
        [("setup", "typ"), ("hold", "typ"), ("setup", "slow"), ("hold", "slow")], (1.5, 0.25, 1.25, 0.125))]
    r.checks.append(B.Check("setup", "typ", "other/D", 2.0))
    v = r.verdict()
    for line in ("worst setup slack typ: 1.5000 ns at setup_typ/D", "worst hold slack typ: 0.2500 ns",
                 "worst setup slack slow: 1.2500 ns", "worst hold slack slow: 0.1250 ns"):
        assert line in v, v


# ---- the constraints as OpenSTA reads them -------------------------------------------------------
# The sign-off's corner set-up (define_corners and read_liberty of sta.tcl), the block's netlist and
# the SDC the writer made: what OpenSTA then reports (report_clock_properties, paths through a launch
# flop and the output flop, report_dcalc, write_sdc) against the block spec read here with yaml.

REPO = Path(__file__).resolve().parent.parent


def _liberty(folder: Path, prefix: str, corner: str) -> Path:
    """The one Liberty of a corner in a folder, found by its name (sg13g2_stdcell_typ_..., drokeep_typ_...)."""
    found = sorted(Path(folder).glob(f"{prefix}_{corner}_*.lib"))
    assert len(found) == 1, (folder, prefix, corner, found)
    return found[0]


def _kit_liberty(corner: str) -> Path:
    """The kit's Liberty of a Liberty corner: the one at our corner Liberty's voltage and temperature."""
    ours = _liberty(REPO / "lib", "drokeep", corner)
    kit = B.platform_dir() / "lib" / ours.name.replace("drokeep_", "sg13g2_stdcell_", 1)
    assert kit.is_file(), kit
    return kit


def _floats(text: str) -> list:
    return sorted({float(x) for x in re.findall(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", text)})


def _all_in(entries, numbers: list) -> bool:
    """Every entry (printed with six decimals) is one of the numbers (as a Liberty writes them)."""
    import bisect
    for x in entries:
        i = bisect.bisect_left(numbers, x - 1e-6)
        if i == len(numbers) or numbers[i] > x + 1e-6:
            return False
    return True


def _opensta_tcl(data: dict, bdir: Path, sdc: Path, sta_tcl: str, wsdc: Path) -> str:
    col = data["columns"][0]
    u, p = col["instance"], col["ports"]
    rc = "-format full_clock_expanded -fields {slew capacitance} -digits 6"
    setup = [ln for ln in sta_tcl.splitlines() if ln.split()[:1] in (["define_corners"], ["read_liberty"])]
    first = setup[0].split()[1]
    tcl = setup + [f"read_verilog {bdir / (data['name'] + '.v')}", f"link_design {data['name']}",
                   f"read_sdc {sdc}", 'puts "drokeep: clocks"', "report_clock_properties"]
    for c in setup[0].split()[1:]:
        tcl += [f'puts "drokeep: dcalc {c} column"',
                f"report_dcalc -scene {c} -from {u}/CLK -to {u}/OUT -max -digits 6",
                f'puts "drokeep: dcalc {c} inverter"',
                f"report_dcalc -scene {c} -from u_clkinv/A -to u_clkinv/Y -max -digits 6"]
    for name, what in (("in max", f"-path_delay max -from [get_ports {{{p}_a_in[0]}}]"),
                       ("in min", f"-path_delay min -from [get_ports {{{p}_a_in[0]}}]"),
                       ("out max", f"-path_delay max -to [get_ports {{{p}_q}}]"),
                       ("out min", f"-path_delay min -to [get_ports {{{p}_q}}]")):
        tcl += [f'puts "drokeep: {name}"', f"report_checks -scenes {first} {what} {rc}"]
    for mm in ("max", "min"):
        tcl += [f'puts "drokeep: dcalc q {mm}"',
                f"report_dcalc -scene {first} -from {u}_fq/CLK -to {u}_fq/Q -{mm} -digits 6"]
    tcl += ['puts "drokeep: clock slew"', f"report_slews -scenes {first} [get_ports {data['clock']['port']}]",
            f"write_sdc -digits 6 {wsdc}", 'puts "drokeep: end"']
    return "\n".join(tcl) + "\n"


def _sections(log: str) -> dict:
    parts = re.split(r"^drokeep: (.+)$", log, flags=re.M)
    return {parts[i]: parts[i + 1] for i in range(1, len(parts) - 1, 2)}


def _increment(report: str, what: str) -> float:
    """The Delay column of the line of a full report_checks that ends in `what`."""
    m = re.search(rf"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+(?:[\^v]\s+)?{re.escape(what)}\s*$", report, re.M)
    assert m, f"no '{what}' line in\n{report}"
    return float(m.group(1))


def _pin_line(report: str, pin: str) -> tuple:
    """(cap or None, slew, delay, edge) of the line of `pin` in a full report with slew and cap fields."""
    m = re.search(rf"^\s*((?:-?\d+\.\d+\s+)+)([\^v])\s+{re.escape(pin)}\s+\(", report, re.M)
    assert m, f"no line of {pin} in\n{report}"
    nums = [float(x) for x in m.group(1).split()]
    return (nums[0] if len(nums) == 4 else None, nums[-3], nums[-2], m.group(2))


def _dcalc_delay(report: str, arc: str) -> float:
    block = report.split(arc, 1)[1]
    return float(re.search(r"^Delay = (-?\d+\.\d+)", block, re.M).group(1))


def opensta_reads(data: dict, bdir: Path, sdc: Path, sta_tcl: str, tmp: Path) -> dict:
    """The block's constraints and corner set-up as OpenSTA reports them."""
    wsdc = tmp / "opensta_written.sdc"
    (tmp / "read.tcl").write_text(_opensta_tcl(data, bdir, sdc, sta_tcl, wsdc))
    p = subprocess.run(["sta", "-no_init", "-exit", str(tmp / "read.tcl")], capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and "drokeep: end" in log, log[-3000:]
    s = _sections(log)
    col = data["columns"][0]
    u, p_ = col["instance"], col["ports"]
    got = {}
    m = re.search(r"^(\S+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s*$", s["clocks"], re.M)
    got["clock"] = (m.group(1), float(m.group(2)), float(m.group(3)), float(m.group(4)))
    got["uncertainty"] = [_increment(s[k], "clock uncertainty") for k in ("in max", "in min", "out max", "out min")]
    got["input_delay"] = [_increment(s[k], "input external delay") for k in ("in max", "in min")]
    got["output_delay"] = [_increment(s[k], "output external delay") for k in ("out max", "out min")]
    got["input_transition"] = _pin_line(s["in max"], f"{p_}_a_in[0]")[1]
    got["clock_transition"] = [float(x) for x in re.findall(r"(\d+\.\d+):(\d+\.\d+)", s["clock slew"])[0]]
    cap, _slew, dmax, emax = _pin_line(s["out max"], f"{u}_fq/Q")
    _c, _s, dmin, emin = _pin_line(s["out min"], f"{u}_fq/Q")
    got["load"] = cap
    got["derate_late"] = dmax / _dcalc_delay(s["dcalc q max"], f"CLK ^ -> Q {emax}")
    got["derate_early"] = dmin / _dcalc_delay(s["dcalc q min"], f"CLK ^ -> Q {emin}")
    w = wsdc.read_text()
    got["written"] = {k: [float(x) for x in re.findall(rf"^{k}\s+(-?\d+\.\d+)", w, re.M)]
                      for k in ("set_max_transition", "set_max_capacitance", "set_max_fanout")}
    got["written"]["period"] = [float(x) for x in re.findall(r"^create_clock .*-period (\d+\.\d+)", w, re.M)]
    got["written"]["derates"] = re.findall(r"^set_timing_derate (.*)$", w, re.M)
    got["written"]["clock_transition"] = [float(x) for x in re.findall(
        rf"^set_input_transition (\d+\.\d+) \[get_ports {{{data['clock']['port']}}}\]", w, re.M)]
    corners = {}
    for c in setup_corners(sta_tcl):
        corners[c] = {}
        for cell in ("column", "inverter"):
            text = s[f"dcalc {c} {cell}"]
            vt = re.search(r"^P = \S+ V = (\S+) T = (\S+)", text, re.M)
            rows = re.findall(r"^\d+\.\d+ \|((?:\s+-?\d+\.\d+)+)\s*$", text, re.M)
            corners[c][cell] = ((float(vt.group(1)), float(vt.group(2))),
                                {round(float(x), 6) for r in rows for x in r.split()})
    got["corners"] = corners
    return got


def setup_corners(sta_tcl: str) -> list:
    return next(ln.split()[1:] for ln in sta_tcl.splitlines() if ln.startswith("define_corners"))


def constraint_problems(got: dict, data: dict) -> list:
    """Each value OpenSTA reports against the block spec's (a dict from yaml.safe_load)."""
    bad = []
    clk, io, lim, der = data["clock"], data["io"], data["limits"], data["derates"]

    def same(what, a, b, tol=1e-6):
        if a is None or abs(a - b) > tol:
            bad.append(f"{what}: OpenSTA has {a}, the spec {b}")

    name, period, rise, fall = got["clock"]
    if name != clk["port"]:
        bad.append(f"clock: OpenSTA's clock is {name}, the spec's port {clk['port']}")
    # report_clock_properties prints two decimals
    same("clock.period_ns (report_clock_properties)", period, clk["period_ns"], 0.005)
    same("clock waveform rise", rise, 0.0, 0.005)
    same("clock waveform fall", fall, clk["period_ns"] / 2, 0.005)
    wp = got["written"]["period"]
    same("clock.period_ns (write_sdc)", wp[0] if len(wp) == 1 else None, clk["period_ns"])
    for k, x in zip(("setup in", "hold in", "setup out", "hold out"), got["uncertainty"]):
        same(f"clock.uncertainty_ns ({k})", abs(x) if (x < 0) == k.startswith("setup") else None,
             clk["uncertainty_ns"])
    for x in got["input_delay"]:
        same("io.input_delay_ns", x, io["input_delay_ns"])
    for x in got["output_delay"]:
        same("io.output_delay_ns", -x, io["output_delay_ns"])
    same("io.input_transition_ns (a data port)", got["input_transition"], io["input_transition_ns"])
    for x in got["clock_transition"]:             # report_slews: two decimals
        same("io.input_transition_ns (the clock port, report_slews)", x, io["input_transition_ns"], 0.005)
    ct = got["written"]["clock_transition"]
    same("io.input_transition_ns (the clock port, write_sdc)", ct[0] if len(ct) == 1 else None,
         io["input_transition_ns"])
    same("io.output_load_pf", got["load"], io["output_load_pf"])
    # the ratio of two six-digit delays of ~0.15 ns: good to ~1e-5
    same("derates.late (a cell delay of a max path)", got["derate_late"], der["late"], 1e-4)
    same("derates.early (a cell delay of a min path)", got["derate_early"], der["early"], 1e-4)
    if sorted(got["written"]["derates"]) != sorted([f"-early {der['early']:.6f}", f"-late {der['late']:.6f}"]):
        bad.append(f"derates: OpenSTA holds {got['written']['derates']}, the spec early {der['early']} "
                   f"late {der['late']} on every delay")
    for k, f in (("set_max_transition", "max_transition_ns"), ("set_max_capacitance", "max_capacitance_pf"),
                 ("set_max_fanout", "max_fanout")):
        v = got["written"][k]
        same(f"limits.{f}", v[0] if len(v) == 1 else None, lim[f])
    # corner set-up: each corner's cells read from the Liberty of the spec's corner (its table entries
    # and its voltage and temperature), not from another corner's
    if set(got["corners"]) != set(data["corners"]):
        bad.append(f"corners: OpenSTA has {sorted(got['corners'])}, the spec {sorted(data['corners'])}")
    for c, v in data["corners"].items():
        if c not in got["corners"]:
            continue
        for cell, find in (("column", lambda lc: _liberty(REPO / "lib", "drokeep", lc)),
                           ("inverter", _kit_liberty)):
            (vdd, temp), entries = got["corners"][c][cell]
            libs = {lc: find(lc) for lc in {x["liberty"] for x in data["corners"].values()}}
            want = libs[v["liberty"]].read_text()
            nv = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", want).group(1))
            nt = float(re.search(r"nom_temperature\s*:\s*(-?[\d.]+)", want).group(1))
            if (abs(vdd - nv) > 1e-6 or abs(temp - nt) > 1e-6 or not entries
                    or not _all_in(entries, _floats(want))):
                bad.append(f"corners.{c}: the {cell}'s delay at {vdd} V {temp} C from table entries "
                           f"{sorted(entries)}, not from {libs[v['liberty']].name}")
    return bad


@pytest.fixture(scope="module")
def opensta_staged(staged, block_data, tmp_path_factory):
    return opensta_reads(block_data, staged.dir, staged.files["sdc"], (staged.dir / "sta.tcl").read_text(),
                         tmp_path_factory.mktemp("opensta"))


def test_opensta_reads_the_spec_constraints_and_corners_from_the_written_sdc(opensta_staged, block_data):
    assert constraint_problems(opensta_staged, block_data) == []


@pytest.mark.parametrize("field,value", [
    ("clock.period_ns", 4.0), ("clock.period_ns", 5.01), ("clock.uncertainty_ns", 0.06),
    ("io.input_delay_ns", 1.1), ("io.output_delay_ns", 0.9), ("io.input_transition_ns", 0.11),
    ("io.output_load_pf", 0.006), ("derates.late", 1.06), ("derates.early", 0.94),
    ("limits.max_transition_ns", 0.61), ("limits.max_capacitance_pf", 0.19), ("limits.max_fanout", 7)])
def test_an_sdc_the_writer_made_from_a_changed_value_is_caught_as_opensta_reads_it(
        staged, block_data, tmp_path, field, value):
    d = copy.deepcopy(block_data)
    _set(d, field, value)
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(B.sdc_text(B.parse_block(d, str(B.BLOCK_SPEC))))
    got = opensta_reads(block_data, staged.dir, sdc, (staged.dir / "sta.tcl").read_text(), tmp_path)
    bad = constraint_problems(got, block_data)
    assert bad and all(field.split(".")[-1] in b or field.split(".")[0] in b for b in bad), bad


def test_a_corner_reading_another_corners_liberty_is_caught_as_opensta_reads_it(staged, block_data,
                                                                                tmp_path):
    tcl = (staged.dir / "sta.tcl").read_text()
    typ = [ln for ln in tcl.splitlines() if ln.startswith("read_liberty -corner typ ")]
    slow = [ln for ln in tcl.splitlines() if ln.startswith("read_liberty -corner slow ")]
    assert len(typ) == len(slow) == 2
    # the slow corner reads the typ column Liberty
    damaged = tcl.replace(slow[1], slow[1].split()[0] + " -corner slow " + typ[1].split()[-1])
    got = opensta_reads(block_data, staged.dir, staged.files["sdc"], damaged, tmp_path)
    assert [b for b in constraint_problems(got, block_data) if b.startswith("corners.slow")], got["corners"]


def _layer_rc(bdir: Path, name: str, rc_tcl: Path, corners: list, tmp: Path) -> dict:
    """{corner: {layer or via: (resistance, capacitance or None)}} as OpenROAD reports them
    (report_layer_rc, three significant digits) after the flow's corner-RC file."""
    pdir = B.platform_dir()
    tcl = [f"read_lef {pdir / 'lef' / 'sg13g2_tech.lef'}", f"read_lef {pdir / 'lef' / 'sg13g2_stdcell.lef'}",
           f"read_lef {bdir / B.COLUMNS_LEF}"]
    tcl += [ln for ln in (bdir / "sta.tcl").read_text().splitlines()
            if ln.split()[:1] in (["define_corners"], ["read_liberty"])]
    tcl += [f"read_verilog {bdir / (name + '.v')}", f"link_design {name}", f"source {rc_tcl}"]
    for c in corners:
        tcl += [f'puts "drokeep: {c}"', f"report_layer_rc -corner {c}"]
    (tmp / "rc.tcl").write_text("\n".join(tcl + ['puts "drokeep: end"']) + "\n")
    p = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(tmp / "rc.tcl")],
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert "drokeep: end" in log, log[-3000:]
    out = {}
    for c, text in _sections(log).items():
        if c == "end":
            continue
        out[c] = {}
        for name, r, cap in re.findall(r"^\s*(\w+)\s*\|\s*(\S+)\s*\|\s*(\S+)\s*$", text, re.M):
            out[c][name] = (float(r), float(cap))
        for name, r in re.findall(r"^\s*(\w+)\s*\|\s*(\S+)\s*$", text, re.M):
            out[c][name] = (float(r), None)
    return out


def rc_problems(got: dict, data: dict, setrc: str) -> list:
    """The per-corner layer and via RC OpenROAD reports against the platform's setRC.tcl times the
    spec's res_factor and cap_factor of each corner (to the three significant digits it prints; the
    exact figures of rc.tcl are compared by compare_written)."""
    bad = []
    base = {}
    for ln in setrc.splitlines():
        t = ln.split()
        if t[:1] == ["set_layer_rc"]:
            name = t[t.index("-layer") + 1] if "-layer" in t else t[t.index("-via") + 1]
            base[name] = (float(t[t.index("-resistance") + 1]),
                          float(t[t.index("-capacitance") + 1]) if "-capacitance" in t else None)
    assert base, "no set_layer_rc in the platform's setRC.tcl"
    for c, v in data["corners"].items():
        if c not in got:
            bad.append(f"corners.{c}: no layer RC reported")
            continue
        for name, (r0, c0) in base.items():
            r1, c1 = got[c].get(name, (None, None))
            for what, x0, x1, f in (("res", r0, r1, v["rc"]["res_factor"]), ("cap", c0, c1, v["rc"]["cap_factor"])):
                if x0 is None:
                    continue
                # half a unit of the third significant digit OpenROAD prints
                if x1 is None or abs(x1 - x0 * f) > 0.51 * 10 ** (math.floor(math.log10(abs(x0 * f))) - 2):
                    bad.append(f"corners.{c}.rc.{what}_factor: {name} {what} {x1}, platform {x0} x {f}")
    return bad


def test_openroad_reads_each_corner_rc_pair_from_the_written_rc_file(staged, block_data, setrc, tmp_path):
    got = _layer_rc(staged.dir, block_data["name"], staged.files["rc"], list(block_data["corners"]), tmp_path)
    assert rc_problems(got, block_data, setrc) == []


@pytest.mark.parametrize("corner,factor", [("slow", "res_factor"), ("typ", "cap_factor")])
def test_an_rc_file_the_writer_made_from_a_changed_factor_is_caught_as_openroad_reads_it(
        staged, block_data, setrc, tmp_path, corner, factor):
    d = copy.deepcopy(block_data)
    d["corners"][corner]["rc"][factor] *= 1.01
    rc = tmp_path / "rc_changed.tcl"
    rc.write_text(B.rc_text(B.parse_block(d, str(B.BLOCK_SPEC)), setrc))
    got = _layer_rc(staged.dir, block_data["name"], rc, list(block_data["corners"]), tmp_path)
    bad = rc_problems(got, block_data, setrc)
    assert bad and all(b.startswith(f"corners.{corner}.rc.{factor}") for b in bad), bad


# ---- the design rule limits, each just past and just inside (the sign-off's own check) -----------

def test_no_block_limit_exceeds_the_kit_default_that_opensta_would_apply_instead(block_data):
    """OpenSTA checks the least of the SDC limit and the library's default: a spec limit above the kit's
    default would never be the one checked."""
    for c in {v["liberty"] for v in block_data["corners"].values()}:
        kit = _kit_liberty(c).read_text()
        for key, f in (("default_max_transition", "max_transition_ns"),
                       ("default_max_capacitance", "max_capacitance_pf"), ("default_max_fanout", "max_fanout")):
            m = re.search(rf"^\s*{key}\s*:\s*([\d.]+)", kit, re.M)
            if m:
                assert block_data["limits"][f] <= float(m.group(1)), (c, key, m.group(1))


def _limits_log(tmp: Path, data: dict, fanout: int, load: float, transition: float) -> str:
    """The sign-off's limit check (block.limits_tcl, with the writer's limit lines) on a small netlist: a
    buffer driving `fanout` flip-flops, a buffer driving the output port with `load`, both buffers' inputs
    at `transition`."""
    flops = "\n".join(f"  {B.FLOP} u_ff{i} (.CLK(clk), .D(nfo), .RESET_B(1'b1), .Q());" for i in range(fanout))
    (tmp / "lim.v").write_text(
        "module lim (clk, a, b, o);\n  input clk, a, b;\n  output o;\n  wire nfo;\n"
        "  sg13g2_buf_16 u_cap (.A(a), .X(o));\n  sg13g2_buf_16 u_fo (.A(b), .X(nfo));\n" + flops + "\nendmodule\n")
    bs = B.parse_block(data, str(B.BLOCK_SPEC))
    (tmp / "lim.sdc").write_text("\n".join([
        f"create_clock -name clk -period {data['clock']['period_ns']} [get_ports clk]",
        "set_input_transition 0.1 [get_ports clk]",
        f"set_input_transition {transition!r} [get_ports {{a b}}]",
        f"set_load {load!r} [get_ports o]", *B.limits_sdc(bs)]) + "\n")
    kit = _kit_liberty("typ")
    (tmp / "lim.tcl").write_text(f"read_liberty {kit}\nread_verilog {tmp / 'lim.v'}\nlink_design lim\n"
                                 f"read_sdc {tmp / 'lim.sdc'}\n{B.limits_tcl()}\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tmp / "lim.tcl")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout + p.stderr


LIMIT_CASES = [
    # (kind, fanout, load, transition as functions of the limits), which check must report it or None
    ("inside", lambda f, c, t: (f, c * (1 - 1e-3), t * (1 - 1e-3)), None),
    ("at every limit", lambda f, c, t: (f, c, t), None),
    ("inside absolute", lambda f, c, t: (f - 1, c - 1e-4, t - 1e-4), None),
    ("fanout one past", lambda f, c, t: (f + 1, c * 0.5, t * 0.5), "max fanout u_fo/X"),
    ("capacitance relative past", lambda f, c, t: (f, c * (1 + 1e-3), t * 0.5), "max capacitance u_cap/X"),
    ("capacitance absolute past", lambda f, c, t: (f, c + 1e-4, t * 0.5), "max capacitance u_cap/X"),
    ("transition relative past", lambda f, c, t: (f, c * 0.5, t * (1 + 1e-3)), "max slew"),
    ("transition absolute past", lambda f, c, t: (f, c * 0.5, t + 1e-4), "max slew"),
]


@pytest.mark.parametrize("kind,values,caught", LIMIT_CASES, ids=[c[0] for c in LIMIT_CASES])
def test_each_block_limit_is_reported_just_past_it_and_not_just_inside(block_data, tmp_path, kind, values,
                                                                     caught):
    lim = block_data["limits"]
    fanout, load, tr = values(lim["max_fanout"], lim["max_capacitance_pf"], lim["max_transition_ns"])
    bad = B.parse_limits(_limits_log(tmp_path, block_data, fanout, load, tr))
    if caught is None:
        assert bad == [], bad
    else:
        assert any(b.startswith(caught) for b in bad), bad
        other = {"max fanout", "max capacitance", "max slew"} - {" ".join(caught.split()[:2])}
        assert not any(b.startswith(o) for b in bad for o in other), bad


def test_the_limit_reader_fails_where_opensta_lists_no_violator_but_the_worst_pin_is_past():
    """A 0.1 % overload (0.2 fF) is under OpenSTA's fuzzy tolerance of -violators: only the worst-pin
    report shows it."""
    log = (CASES / "limits_cap_tiny.rpt").read_text()
    listed = log.split("drokeep: limits begin")[1].split("drokeep: limits worst")[0]
    assert "VIOLATED" not in listed
    assert B.parse_limits(log) == ["max capacitance u_cap/X: Slack -0.000200 (VIOLATED)"]


@pytest.mark.parametrize("damage,ok", [
    (lambda t: t, True),
    (lambda t: t.replace("drokeep: limits end", "x"), False),                       # the check did not end
    (lambda t: t.replace("drokeep: limits worst\n", ""), False),                    # no worst pins
    (lambda t: t.replace("max fanout\n", "", 1), False),                            # one check missing
    (lambda t: t.replace("Slack       0.000600 (MET)", "Slack      -0.000001 (VIOLATED)"), False),
])
def test_the_limit_reader_passes_a_clean_report_and_fails_a_damaged_one(damage, ok):
    log = damage((CASES / "limits_clean.rpt").read_text())
    assert (B.parse_limits(log) == []) is ok, B.parse_limits(log)


# ---- the clock's pulse widths and period (the sign-off's own check) -------------------------------

@pytest.mark.parametrize("case,ok", [("pulse_clean.rpt", True), ("pulse_violated.rpt", False),
                                     ("pulse_period_violated.rpt", False)])
def test_the_pulse_reader_fails_on_a_violation_and_passes_an_empty_report(case, ok):
    """The cases are OpenSTA's output of block.pulse_tcl on the one-column experiment netlist with a copy
    of the typ Liberty given min_period 1.2 ns and min_pulse_width 0.4 / 0.5 ns (high / low) on
    dk_col4_conv's CLK, clocked at 5 ns (clean), 0.9 ns (low pulse and period) and 1.1 ns (period)."""
    bad = B.parse_pulse((CASES / case).read_text())
    assert (bad == []) is ok, bad
    if not ok:
        assert bad[0].endswith("(VIOLATED)") and bad[0].split()[0] == "u_col4/CLK"


def test_the_pulse_reader_fails_when_the_check_did_not_run():
    assert B.parse_pulse("drokeep: limits begin\ndrokeep: limits end\n")
    assert B.parse_pulse((CASES / "pulse_clean.rpt").read_text().replace("drokeep: pulse end", ""))


def _pulse_log(tmp: Path, bs, period: float, lib: Path) -> str:
    """The sign-off's pulse check (block.pulse_tcl) on the one-column experiment netlist (its clock tree
    and the kit flops' and latch's own min_pulse_width), clocked at `period`."""
    from drokeep.flow import clkout as K
    import dataclasses
    one = dataclasses.replace(bs, columns=bs.columns[:1], period=period)
    (tmp / "p.v").write_text(K.experiment_verilog(bs))
    (tmp / "p.sdc").write_text(B.sdc_text(one))
    kit = _kit_liberty("typ")
    (tmp / "p.tcl").write_text("\n".join([
        f"read_liberty {kit}", f"read_liberty {lib}", f"read_verilog {tmp / 'p.v'}", f"link_design {bs.name}",
        f"read_sdc {tmp / 'p.sdc'}", "set_propagated_clock [all_clocks]", B.pulse_tcl(),
        'puts "drokeep: worst"', "report_check_types -min_pulse_width -min_period -digits 6", ""]))
    p = subprocess.run(["sta", "-no_init", "-exit", str(tmp / "p.tcl")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout + p.stderr


def test_a_clock_just_faster_than_the_cells_allow_is_reported_and_one_just_slower_is_not(block_spec,
                                                                                          tmp_path):
    lib = _liberty(REPO / "lib", "drokeep", "typ")
    log = _pulse_log(tmp_path, block_spec, block_spec.period, lib)
    assert B.parse_pulse(log) == [], B.parse_pulse(log)
    worst = log.split("drokeep: worst")[1]
    # the tightest pulse (half a period, less skew) and the longest min_period at the spec's period
    pw = [float(x) for x in re.findall(r"^\S+ \((?:high|low)\)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(-?\d+\.\d+)",
                                        worst, re.M)[0]]
    assert pw, worst
    need = block_spec.period - 2 * pw[2]               # the period where that pulse's slack is zero
    mp = re.findall(r"^\S+\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(-?\d+\.\d+)", worst.split("Period")[-1], re.M)
    if "Period" in worst and mp:
        need = max(need, float(mp[0][1]))
    for period, ok in ((need * (1 - 1e-3), False), (need - 1e-3, False),
                       (need * (1 + 1e-3), True), (need + 1e-3, True)):
        bad = B.parse_pulse(_pulse_log(tmp_path, block_spec, period, lib))
        assert (bad == []) is ok, (period, need, bad)


def _with_clk_limits(text: str, cell: str, period: float, high: float, low: float) -> str:
    """The Liberty text with `cell`'s CLK pin holding min_period `period` and min_pulse_width `high` (CLK
    high) and `low` (CLK low), in place of any it had."""
    from drokeep.flow import clkout as K
    (cs, ce, _), = [g for g in K._groups(text, "cell", 0, len(text)) if g[2] == cell]
    (ps, pe, _), = [g for g in K._groups(text, "pin", cs, ce) if g[2] == "CLK"]
    pin = text[ps:pe]
    for s, e, _ in reversed(K._groups(pin, "timing", 0, len(pin))):
        if re.search(r"timing_type\s*:\s*min_pulse_width", pin[s:e]):
            pin = pin[:s] + pin[e:]
    pin = re.sub(r"\n\s*min_period\s*:[^;]*;", "", pin)
    pin = pin.replace("{", "{\n" + f"""      min_period : {period};
      timing () {{
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {{ values ("{high}"); }}
        fall_constraint (scalar) {{ values ("{low}"); }}
      }}""", 1)
    return text[:ps] + pin + text[pe:]


@pytest.fixture(scope="module")
def clk_limited(committed_libs, block_spec, tmp_path_factory):
    """Copies of the typ Liberty in each CLK->OUT model, the first column's CLK given min_period 1.2 ns and
    min_pulse_width 0.40 ns high, 0.50 ns low (the same figures whatever the committed file has)."""
    from drokeep.flow import clkout as K
    d = tmp_path_factory.mktemp("clk_limited")
    out = {}
    for m in K.MODELS:
        out[m] = d / f"typ_{m}.lib"
        out[m].write_text(_with_clk_limits(K.with_model(committed_libs["typ"].read_text(), m),
                                           block_spec.columns[0].spec.name, 1.2, 0.40, 0.50))
    return out


@pytest.mark.parametrize("period,past", [(1.2 * (1 - 1e-3), "period"), (1.2 - 1e-3, "period"),
                                         (1.2 * (1 + 1e-3), None), (1.2 + 1e-3, None),
                                         (2 * 0.50 * (1 - 1e-3), "low"), (2 * 0.50 - 1e-3, "low")])
def test_the_sign_off_reports_a_column_clocked_past_its_own_min_period_or_pulse_width(
        clk_limited, block_spec, tmp_path, period, past):
    """With the edge arcs (the model of doc/liberty.md) the sign-off's pulse check names the column's CLK
    just past its min_period (relative and absolute) or its CLK-low min_pulse_width, and not just inside."""
    u = block_spec.columns[0].instance
    bad = [b for b in B.parse_pulse(_pulse_log(tmp_path, block_spec, period, clk_limited["edge"]))
           if b.split()[0] == f"{u}/CLK"]
    if past is None:
        assert bad == [], (period, bad)
    elif past == "period":
        assert any("(" not in b.split()[1] and "VIOLATED" in b for b in bad), (period, bad)
    else:
        assert any(b.split()[1] == f"({past})" for b in bad), (period, bad)


def test_with_a_combinational_arc_opensta_checks_no_min_period_or_pulse_width_of_the_column(
        clk_limited, block_spec, tmp_path):
    """doc/liberty.md: a column whose CLK is no register clock pin gets no pulse width or period check at
    all; the same limits on the edge-arc copy are reported at 0.9 ns."""
    u = block_spec.columns[0].instance
    for model, reported in (("combinational", False), ("edge", True)):
        bad = B.parse_pulse(_pulse_log(tmp_path, block_spec, 0.9, clk_limited[model]))
        assert any(b.split()[0] == f"{u}/CLK" for b in bad) is reported, (model, bad)


# ---- the detailed router's seed -------------------------------------------------------------------

@pytest.mark.parametrize("value,ok", [(-1, True), (0, True), (7, True), (-2, False), (1.5, False), (True, False),
                                      ("3", False)])
def test_the_router_seed_is_an_integer_from_minus_one(block_data, value, ok):
    d = copy.deepcopy(block_data)
    d["or_seed"] = value
    if ok:
        assert B.parse_block(d, str(B.BLOCK_SPEC)).or_seed == value
    else:
        with pytest.raises(SpecError, match="'or_seed'"):
            B.parse_block(d, str(B.BLOCK_SPEC))


def test_a_new_seed_goes_into_config_mk_and_restarts_the_flow(built_gds, build_root, library, block_spec,
                                                              tmp_path):
    import dataclasses
    (tmp_path / "gds").symlink_to(built_gds)
    st = B.stage(block_spec, library, tmp_path)
    cfg = B.read_config((st.dir / "config.mk").read_text())
    assert cfg.get("OR_SEED") is None and cfg.get("OR_K") is None
    (st.results).mkdir(parents=True)
    (st.results / "5_2_route.odb").write_text("stale")
    st = B.stage(dataclasses.replace(block_spec, or_seed=3), library, tmp_path)
    assert "config" in st.changed
    cfg = B.read_config((st.dir / "config.mk").read_text())
    assert (cfg["OR_SEED"], cfg["OR_K"]) == ("3", "1.0")      # without OR_K the router ignores the seed
    assert not (st.results / "5_2_route.odb").exists(), "a new seed must route afresh"


# ---- the CLK->OUT model (doc/liberty.md) ----------------------------------------------------------

@pytest.fixture(scope="module")
def committed_libs():
    return {c: _liberty(REPO / "lib", "drokeep", c) for c in ("typ", "slow")}


def test_the_clk_out_rewrite_moves_the_four_tables_unchanged_between_the_models(committed_libs, library):
    from drokeep.flow import clkout as K
    for c, f in committed_libs.items():
        text = f.read_text()
        arcs = K.clk_out_arcs(text)
        assert sorted(arcs) == sorted(sp.name for sp in library)
        (model,) = {a["model"] for a in arcs.values()}
        other = "edge" if model == "combinational" else "combinational"
        moved = K.with_model(text, other)
        assert {n: a["model"] for n, a in K.clk_out_arcs(moved).items()} == {n: other for n in arcs}
        for n, a in K.clk_out_arcs(moved).items():
            assert a["tables"] == arcs[n]["tables"], (c, n)
        back = K.with_model(moved, model)
        assert {n: (a["model"], a["tables"]) for n, a in K.clk_out_arcs(back).items()} == \
            {n: (a["model"], a["tables"]) for n, a in arcs.items()}
        assert _outside_arcs(moved) == _outside_arcs(text), f"{c}: the rewrite touched more than the arcs"


def _outside_arcs(text: str) -> str:
    from drokeep.flow import clkout as K
    spans = sorted(a["span"] for a in K.clk_out_arcs(text).values())
    keep, pos = [], 0
    for s, e in spans:
        keep.append(text[pos:s])
        pos = e
    return "".join(keep) + text[pos:]


@pytest.mark.parametrize("damage", [
    ("timing_type : rising_edge;", "timing_type : falling_edge;"),          # two falling_edge groups
    ("timing_type : combinational;", "timing_type : rising_edge;"),         # one edge group only
    ("cell_fall (", "cell_rise ("),                                         # two cell_rise tables
])
def test_a_clk_out_arc_of_neither_model_is_refused(committed_libs, damage):
    from drokeep.flow import clkout as K
    text = K.with_model(committed_libs["typ"].read_text(), "edge" if "combinational" not in damage[0] else
                        "combinational")
    assert damage[0] in text
    with pytest.raises(K.ClkOutError):
        K.clk_out_arcs(text.replace(damage[0], damage[1], 1))


@pytest.fixture(scope="module")
def clk_out_models(committed_libs, block_spec, tmp_path_factory):
    from drokeep.flow import clkout as K
    return {(m, c): K.experiment(f, m, tmp_path_factory.mktemp(f"clkout_{m}_{c}"), block_spec, c)
            for m in K.MODELS for c, f in committed_libs.items()}


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_with_edge_arcs_out_is_a_column_output_launched_on_evaluate_and_precharge(clk_out_models,
                                                                                  block_spec, corner):
    o = clk_out_models[("edge", corner)]
    u = block_spec.columns[0].instance
    assert not o.clock_as_data and o.clocks[f"{u}/OUT"] == [] and o.register_clock[f"{u}/CLK"]
    # setup: OUT rises after the CLK rise (evaluate) and the latch, open from that same edge, borrows
    assert o.setup.startpoint.startswith(f"{u} (rising edge-triggered")
    assert o.setup.launch == ("rise", 0.0) and o.setup.capture == ("rise", 0.0)
    assert 0 < o.setup.borrow < o.setup.max_borrow and o.setup.slack == 0.0
    # hold: OUT falls after the CLK fall (precharge), after the latch has closed on that same edge
    assert o.hold.startpoint.startswith(f"{u} (falling edge-triggered")
    half = block_spec.period / 2
    assert o.hold.launch == ("fall", half) and o.hold.capture == ("fall", half) and o.hold.slack > 0
    # the latch passes what it borrowed on to its output flop, captured a period later
    assert o.next.launch == ("rise", 0.0) and o.next.capture == ("rise", block_spec.period)
    assert o.check_setup == []


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_with_a_combinational_arc_opensta_times_out_as_the_clock_used_as_data(clk_out_models, block_spec,
                                                                             corner):
    o, e = clk_out_models[("combinational", corner)], clk_out_models[("edge", corner)]
    u = block_spec.columns[0].instance
    assert o.clock_as_data and o.clocks[f"{u}/OUT"] == [block_spec.clock_port]
    assert not o.register_clock[f"{u}/CLK"]
    assert "clock source" in o.setup.startpoint and "clock source" in o.hold.startpoint
    # the same edges, slacks and borrow as the edge arcs: only what OUT is differs
    for k in ("setup", "hold", "next"):
        a, b = getattr(o, k), getattr(e, k)
        assert (a.launch, a.capture, a.slack, a.borrow, a.max_borrow) == (b.launch, b.capture, b.slack, b.borrow,
                                                                          b.max_borrow), k


# ---- the routed block ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def routed(built_gds, build_root, library):
    """One run of the block (incremental: only what changed is redone)."""
    return B.run(library, build_root)


def test_the_flow_runs_to_the_merged_gds(routed):
    assert routed.flow_ok, routed.verdict()


def test_every_column_sits_on_an_n_row_with_its_legs_on_the_core_rows(routed, staged, block_spec):
    d = (staged.results / "6_final.def").read_text()
    rows = {int(r[1]): r[2] for r in re.findall(r"^ROW (\S+) CoreSite \d+ (\d+) (N|FS) ", d, re.M)}
    ends = re.findall(r"^ROW \S+ CoreSite (\d+) (\d+) \w+ DO (\d+) BY 1 STEP 480 0 ;", d, re.M)
    core = block_spec.core
    for c in block_spec.columns:
        m = re.search(rf"^\s*- {c.instance} {c.spec.name} \+ FIXED \( (\d+) (\d+) \) (\w+) ;", d, re.M)
        assert m, f"{c.instance} is not FIXED in the DEF"
        x, y, orient = int(m.group(1)), int(m.group(2)), m.group(3)
        assert orient == "N"
        assert x == round((core[0] + c.site * T.SITE_W) * 1000)
        assert y == round((core[1] + c.row * T.ROW_H) * 1000)
        for k in range(c.rows):
            yk = y + round(k * T.ROW_H * 1000)
            assert rows.get(yk) == T.row_orient(k), f"{c.instance} row {k} at y={yk / 1000}"
            # rows cut flush at the column's long sides: kit cells abut it
            assert any(int(rx) + int(n) * 480 == x and int(ry) == yk for rx, ry, n in ends), (c.instance, k)
            assert any(int(rx) == x + round(T.WIDTH * 1000) and int(ry) == yk for rx, ry, n in ends), \
                (c.instance, k)


# ---- the routed netlist: who drives and who captures each column ---------------------------------

_INST = re.compile(r"^\s*(\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\);", re.M | re.S)
_CONN = re.compile(r"\.(\w+)\(\s*(\\\S+\s|[^()\s]+)\s*\)")
OUTPUT_PINS = {"Q", "X", "Y", "OUT", "L_HI", "L_LO"}


def _netlist(text: str) -> dict:
    """{instance: (master, {pin: net})} of a flat gate-level Verilog netlist."""
    body = text.split(");", 1)[1]
    out = {}
    for master, inst, conns in _INST.findall(body):
        if master in ("input", "output", "wire", "inout", "module", "endmodule", "assign"):
            continue
        out[inst.strip()] = (master, {p: n.strip() for p, n in _CONN.findall(conns)})
    return out


def _driver(nl: dict, net: str):
    for inst, (master, pins) in nl.items():
        for p, n in pins.items():
            if n == net and p in OUTPUT_PINS:
                return inst, master, p
    return None


def _source(nl: dict, net: str, inverted: bool = False):
    """Through buffers (and inverters, counted) back to the first instance that is neither, or to a
    port: (instance or None, master or port name, inversions)."""
    for _ in range(64):                   # a clock tree is a few levels deep; 64 means a loop
        d = _driver(nl, net)
        if d is None:
            return None, net, inverted
        inst, master, _p = d
        if re.match(r"sg13g2_(buf|dlygate)", master):
            net = nl[inst][1]["A"]
        elif re.match(r"sg13g2_inv_", master):
            net, inverted = nl[inst][1]["A"], not inverted
        else:
            return inst, master, inverted
    raise AssertionError(f"no source for {net} in 64 steps")


def column_wiring_problems(nl: dict, bs) -> list:
    """What is wrong with the columns' wiring in a routed netlist: each column's CLK from the clock port
    (through buffers only), each A/B from a kit flop whose CLK is the clock inverted, each OUT into
    exactly one kit latch whose GATE is the clock.  [] when all holds."""
    bad, ck = [], bs.clock_port
    for c in bs.columns:
        if c.instance not in nl or nl[c.instance][0] != c.spec.name:
            bad.append(f"{c.instance}: not a {c.spec.name}")
            continue
        pins = nl[c.instance][1]
        if _source(nl, pins["CLK"]) != (None, ck, False):
            bad.append(f"{c.instance}/CLK: not the clock")
        for x in B.inputs(c.spec):
            inst, m, inv = _source(nl, pins[x])
            if m != B.FLOP or inv:
                bad.append(f"{c.instance}/{x}: from {inst} ({m})")
            elif _source(nl, nl[inst][1]["CLK"]) != (None, ck, True):
                bad.append(f"{c.instance}/{x}: {inst}/CLK is not the clock inverted")
        lat = [i for i, (m, p) in nl.items() if m == B.LATCH and _source(nl, p["D"])[0] == c.instance]
        if len(lat) != 1:
            bad.append(f"{c.instance}/OUT: reaches latches {lat}")
        elif _source(nl, nl[lat[0]][1]["GATE"]) != (None, ck, False):
            bad.append(f"{c.instance}/OUT: {lat[0]}/GATE is not the clock")
    return bad


@pytest.fixture(scope="module")
def routed_netlist(routed, staged):
    return _netlist((staged.results / "6_final.v").read_text())


def test_every_column_input_is_driven_by_a_flop_on_the_inverted_clock_and_out_captured_by_a_latch(
        routed_netlist, block_spec):
    assert len([m for m, _ in routed_netlist.values() if m == B.FLOP]) >= sum(
        2 * c.spec.legs + 1 for c in block_spec.columns)
    assert column_wiring_problems(routed_netlist, block_spec) == []


def _damage(nl, what, bs):
    nl = copy.deepcopy(nl)
    col = bs.columns[-1]
    pins = nl[col.instance][1]
    flop, _m, _i = _source(nl, pins["A3"])
    if what == "input from a port":            # the launch flop bypassed: A3 straight from its D
        pins["A3"] = nl[flop][1]["D"]
    elif what == "flop on the clock":          # the launch flop clocked by the column's (uninverted) CLK
        nl[flop][1]["CLK"] = pins["CLK"]
    elif what == "out not latched":            # the latch takes another column's OUT
        lat = next(i for i, (m, p) in nl.items() if m == B.LATCH and _source(nl, p["D"])[0] == col.instance)
        nl[lat][1]["D"] = nl[bs.columns[0].instance][1]["OUT"]
    elif what == "latch on the inverted clock":
        lat = next(i for i, (m, p) in nl.items() if m == B.LATCH and _source(nl, p["D"])[0] == col.instance)
        nl[lat][1]["GATE"] = nl[flop][1]["CLK"]
    return nl


@pytest.mark.parametrize("what", ["input from a port", "flop on the clock", "out not latched",
                                  "latch on the inverted clock"])
def test_a_damaged_column_wiring_is_caught(routed_netlist, block_spec, what):
    assert column_wiring_problems(_damage(routed_netlist, what, block_spec), block_spec)


def test_the_merged_gds_passes_the_kit_drc_flat_with_zero_errors(routed):
    assert routed.drc is not None and routed.drc.flat
    assert routed.drc.shapes > 0
    assert routed.drc.total == 0, routed.drc.verdict()


def test_the_merged_gds_matches_its_netlist_in_the_kit_lvs(routed):
    assert routed.lvs is not None and routed.lvs.match, routed.lvs
    assert "Congratulations! Netlists match." in routed.lvs.log.read_text()


def test_the_lvs_netlist_holds_every_column_hand_cdl(routed, staged, library):
    text = staged.concat_cdl.read_text()
    for sp in library:
        blocks = B.cdl_blocks(netlist.column_cdl(sp))
        assert blocks and blocks[-1][0] == sp.name
        for name, sub in blocks:
            body = sub[sub.index(".SUBCKT"):]
            assert body in text, f"{sp.name}: its {name} is not in the LVS netlist"
    names = [n for n, _ in B.cdl_blocks(text)]
    assert len(names) == len(set(names)), "a subcircuit twice in the LVS netlist"


def test_check_setup_shows_no_unconstrained_endpoint(routed, staged):
    assert "drokeep: check_setup end" in (staged.dir / "sta.log").read_text()
    assert routed.check_setup == []


def test_setup_and_hold_are_met_at_both_corners(routed, block_spec):
    assert routed.complete
    for c in block_spec.corners:
        for kind in ("setup", "hold"):
            w = routed.worst(kind, c.name)
            assert w is not None and w.margin >= 0, routed.verdict()


def test_every_column_pin_is_a_timing_endpoint_at_both_corners(routed, block_spec):
    for c in block_spec.corners:
        for kind in ("setup", "hold"):
            ends = {x.endpoint for x in routed.checks if x.kind == kind and x.corner == c.name}
            for col in block_spec.columns:
                want = {f"{col.instance}/{p}" for p in B.inputs(col.spec)} | {f"{col.instance}_lat/D"}
                assert want <= ends, (kind, c.name, sorted(want - ends)[:4])


def test_the_design_rule_limits_hold(routed):
    assert routed.limits == []


def test_opensta_reads_every_liberty_without_a_warning(routed):
    assert routed.sta_warnings == []


def test_the_block_uses_the_characterised_column_liberty(routed):
    assert not routed.standin, "lib/drokeep_*.lib lacks a column: the block ran on the stand-in Liberty"


def test_check_setup_catches_an_unconstrained_endpoint(routed, staged, tmp_path):
    sdc = (staged.dir / "constraint.sdc").read_text()
    assert "set_output_delay" in sdc
    (tmp_path / "c.sdc").write_text("\n".join(ln for ln in sdc.splitlines() if "set_output_delay" not in ln))
    tcl = (staged.dir / "sta.tcl").read_text().replace(str(staged.files["sdc"]), str(tmp_path / "c.sdc"))
    (tmp_path / "sta.tcl").write_text(tcl)
    p = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", "sta.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    _, cs, _, _ = B.parse_sta(log, tmp_path, B.load_block())
    assert any("unconstrained" in ln.lower() for ln in cs), cs


def test_every_supply_shape_is_connected(routed):
    assert routed.power_grid == [], routed.power_grid


@pytest.mark.parametrize("log,ok", [
    ("drokeep: power grid begin\n[INFO PSM-0040] All shapes on net VDD are connected.\n"
     "[INFO PSM-0040] All shapes on net VSS are connected.\ndrokeep: power grid end\n", True),
    ("drokeep: power grid begin\n[INFO PSM-0040] All shapes on net VDD are connected.\n"
     "drokeep: power grid end\n", False),
    ("drokeep: power grid begin\n[INFO PSM-0040] All shapes on net VDD are connected.\n"
     "[WARNING PSM-0039] Unconnected instance u_x/VSS at location (1um, 2um).\n"
     "drokeep: VSS: PSM-0069\ndrokeep: power grid end\n", False),
    ("[INFO PSM-0040] All shapes on net VDD are connected.\n"
     "[INFO PSM-0040] All shapes on net VSS are connected.\n", False),
])
def test_the_power_grid_reader(log, ok):
    assert (B.parse_power_grid(log) == []) is ok


def test_the_power_grid_check_catches_a_supply_cut_off_the_grid(routed, staged, tmp_path):
    """Every VSS shape but the TopMetal2 ring and straps deleted: the cells' VSS pins float."""
    tcl = "\n".join([
        f"read_db {staged.results / '6_final.odb'}",
        "foreach sw [[[ord::get_db_block] findNet VSS] getSWires] {",
        "  foreach b [$sw getWires] {",
        '    if {[$b isVia] || [[$b getTechLayer] getName] ne "TopMetal2"} { odb::dbSBox_destroy $b }',
        "  }",
        "}",
        B.power_grid_tcl()])
    (tmp_path / "pg.tcl").write_text(tcl + "\n")
    p = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", "pg.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    bad = B.parse_power_grid(p.stdout + p.stderr)
    assert bad and "VDD: not reported connected" not in bad, bad
    assert any("PSM-0069" in ln or "Unconnected" in ln for ln in bad), bad


@pytest.fixture(scope="module")
def block_lvs_mismatch(routed, staged, library, build_root):
    """The block's LVS against a copy of its CDL in which the first column's output NMOS is twice as wide."""
    text = staged.concat_cdl.read_text()
    col = netlist.column_cdl(library[0])
    line = re.search(r"^MN OUT DYN VSS VSS sg13_lv_nmos m=1 w=([\d.]+)u.*$", col, re.M)
    assert line, "no output inverter NMOS in the column CDL"
    assert text.count(line.group(0)) == 1
    wider = line.group(0).replace(f"w={line.group(1)}u", f"w={float(line.group(1)) * 2:g}u")
    damaged = text.replace(line.group(0), wider)
    assert damaged != text
    d = build_root / "test" / "block_lvs"
    d.mkdir(parents=True, exist_ok=True)
    (d / "damaged.cdl").write_text(damaged)
    return B.lvs_signoff(staged.results / "6_final.gds", d / "damaged.cdl", routed.name, d / "lvs_damaged")


def test_the_block_lvs_fails_when_a_column_device_differs_from_its_hand_cdl(block_lvs_mismatch):
    res = block_lvs_mismatch
    assert not res.match and res.reason == "netlists don't match", res.reason


# ---- the block's LVS on removed and garbled inputs: a failure, never a match ---------------------------

@pytest.mark.parametrize("garble", DU.LVS_GARBLED)
def test_the_block_lvs_on_a_removed_or_garbled_input_is_a_failure_never_a_match(routed, staged, tmp_path,
                                                                                garble):
    gds, cdl, top, why = DU.lvs_garbled_inputs(staged.results / "6_final.gds", staged.concat_cdl, routed.name,
                                               tmp_path)[garble]
    res = B.lvs_signoff(gds, cdl, top, tmp_path / "lvs")
    assert not res.match and res.reason.startswith("no verdict:") and re.search(why, res.reason), res.reason
    signed = dataclasses.replace(routed, lvs=res)
    assert not signed.ok and f"LVS {top}: FAIL (no verdict:" in signed.verdict()


@pytest.mark.parametrize("garble", DU.LVS_LOG_GARBLES)
def test_a_block_lvs_run_whose_log_holds_not_exactly_one_verdict_is_a_failure_never_a_match(
        routed, staged, block_lvs_mismatch, tmp_path, monkeypatch, garble):
    """run_lvs.py stood in for by a program that writes a garbled copy of the block's own layout logs."""
    assert routed.lvs is not None and routed.lvs.match, routed.verdict()
    text, rc, why = DU.lvs_log_garbles(routed.lvs.log.read_text(), block_lvs_mismatch.log.read_text())[garble]
    gds = staged.results / "6_final.gds"
    monkeypatch.setenv("PYTHON_EXE", DU.fake_kit_python(tmp_path, lvs.log_path(gds, tmp_path).name, text, rc))
    res = B.lvs_signoff(gds, staged.concat_cdl, routed.name, tmp_path / "lvs")
    assert not res.match and res.reason.startswith("no verdict:") and why in res.reason, res.reason
    assert not dataclasses.replace(routed, lvs=res).ok


def test_the_block_drc_flags_a_metal1_space_one_step_under_m1b_and_passes_one_at_m1b(routed, staged,
                                                                                    tmp_path):
    import klayout.db as kdb
    from drokeep import rules as R
    from drokeep.signoff import drc
    ly = kdb.Layout()
    ly.read(str(staged.results / "6_final.gds"))
    top = ly.cell(routed.name)
    m1 = ly.layer(8, 0)
    # two pairs in the empty die corner: one grid step under the rule, and exactly at it
    under = round((R.r("M1.b") - R.GRID) * 1000)
    at = round(R.r("M1.b") * 1000)
    for x0, gap in ((1000, under), (6000, at)):
        top.shapes(m1).insert(kdb.Box(x0, 1000, x0 + 1000, 2000))
        top.shapes(m1).insert(kdb.Box(x0 + 1000 + gap, 1000, x0 + 2000 + gap, 2000))
    ly.write(str(tmp_path / "damaged.gds"))
    res = drc.run(tmp_path / "damaged.gds", routed.name, tmp_path / "drc", flat=True, threads=2)
    assert not res.ok
    assert res.at("M1.b", (1.9, 0.9, 2.3, 2.1)), res.counts
    assert not res.near((5.9, 0.9, 8.3, 2.1)), "the pair at M1.b is flagged"
    assert res.total == 1, res.counts
