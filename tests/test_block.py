"""The OpenROAD block: its SDC, derates, limits and corner-RC pairs are the block spec's; it places the
column on an N row beside the kit flip-flops and latch, routes, and the merged GDS passes the kit's DRC
(flat, --no_density) and LVS; every endpoint is constrained, and setup and hold are met at both corners."""
import copy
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
from drokeep.spec import SpecError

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
def staged(built_gds, build_root, spec, block_spec):
    with B.lock(build_root):
        return B.stage(block_spec, spec, build_root)


def _set(d, path, value):
    cur = d
    keys = path.split(".")
    for k in keys[:-1]:
        cur = cur[k]
    cur[keys[-1]] = value


def _value(d, path):
    cur = d
    for k in path.split("."):
        cur = cur[k]
    return cur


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
    ("limits.max_fanout", 15), ("limits.max_fanout", 17), ("clock.port", "clk2"),
    ("corners.typ.liberty", "slow"), ("corners.slow.rc.model_index", 1),
    ("corners.slow.rc.rules", "other_patterns.rules"), ("num_cores", 3), ("name", "dk_other")])
def test_a_changed_spec_field_is_caught(staged, block_data, setrc, field, value):
    d = copy.deepcopy(block_data)
    _set(d, field, value)
    assert B.compare_written(d, staged.dir, setrc)


@pytest.mark.parametrize("file,old,new", [
    ("constraint.sdc", "set_timing_derate -late 1.05", "set_timing_derate -late 1.06"),
    ("constraint.sdc", "set_timing_derate -early 0.95", "set_timing_derate -early 0.94"),
    ("constraint.sdc", "set_max_fanout 16", "set_max_fanout 32"),
    ("constraint.sdc", "-period 5 ", "-period 4.5 "),
    ("config.mk", "export MACRO_PLACE_HALO = 0 0", "export MACRO_PLACE_HALO = 40 40"),
    ("rc.tcl", "set_layer_rc -layer Metal2 -resistance 2.535190E-03", "set_layer_rc -layer Metal2 -resistance 2.6E-03"),
    ("sta.tcl", "read_spef -corner slow sta_slow.spef", "read_spef -corner slow sta_typ.spef"),
    ("sta.tcl", "write_spef sta_slow.spef", "adjust_rc -res_factor 1.2 -cc_factor 1 -gndc_factor 1\nwrite_spef sta_slow.spef"),
    ("sta.tcl", "define_process_corner -ext_model_index 0 slow", "define_process_corner -ext_model_index 1 slow"),
])
def test_a_damaged_written_file_is_caught(staged, block_data, setrc, tmp_path, file, old, new):
    for f in ("constraint.sdc", "config.mk", "rc.tcl", "sta.tcl"):
        shutil.copy(staged.dir / f, tmp_path / f)
    text = (tmp_path / file).read_text()
    assert old in text
    (tmp_path / file).write_text(text.replace(old, new))
    assert B.compare_written(block_data, tmp_path, setrc)


def test_staging_again_rewrites_nothing(staged, block_spec, spec, build_root):
    with B.lock(build_root):
        again = B.stage(block_spec, spec, build_root)
    assert again.changed == []


@pytest.mark.parametrize("field,value,msg", [
    ("floorplan.macro_row", 3, "floorplan.macro_row"),
    ("derates.early", 1.01, "derates.early"),
    ("derates.late", 0.99, "derates.late"),
    ("clock.period_ns", 0, "clock.period_ns"),
    ("limits.max_fanout", 0, "limits.max_fanout"),
    ("floorplan.core", [18.24, 18.9, 75.85, 75.6], "floorplan.core"),
    ("corners.typ.liberty", "fast", "corners.typ.liberty"),
])
def test_a_bad_block_spec_names_its_field(block_data, field, value, msg):
    d = copy.deepcopy(block_data)
    _set(d, field, value)
    with pytest.raises(SpecError, match=re.escape(msg)):
        B.parse_block(d, str(B.BLOCK_SPEC))


def test_a_missing_block_spec_field_is_named(block_data):
    d = copy.deepcopy(block_data)
    del d["derates"]["late"]
    with pytest.raises(SpecError, match="derates.late"):
        B.parse_block(d, str(B.BLOCK_SPEC))


def test_the_flops_launch_on_the_falling_edge_and_the_latch_is_open_while_clk_is_high(staged, spec,
                                                                                      block_spec):
    v = (staged.dir / f"{block_spec.name}.v").read_text()
    ck = block_spec.clock_port
    assert re.search(rf"{B.INV} u_clkinv \(\.A\({ck}\), \.Y\(clk_n\)\);", v)
    for i in range(spec.legs):
        for x in "ab":
            assert re.search(rf"{B.FLOP} u_f{x}{i} \(\.CLK\(clk_n\), \.D\({x}_in\[{i}\]\)", v)
    assert re.search(rf"{B.LATCH} u_lat \(\.GATE\({ck}\), \.D\(col_out\)", v)
    assert re.search(rf"{B.FLOP} u_fq \(\.CLK\({ck}\), \.D\(lat_q\)", v)
    col = re.search(rf"{spec.name} {block_spec.instance} \((.*)\);", v).group(1)
    pins = re.findall(r"\.(\w+)\(", col)
    assert pins == [p for p in netlist.column_pins(spec) if p not in ("VDD", "VSS")]
    assert f".CLK({ck})" in col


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
    assert r.ok
    r.check_setup = ["Warning: There is 1 unconstrained endpoint."]
    assert not r.ok


# ---- the routed block ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def routed(built_gds, build_root, spec):
    """One run of the block (incremental: only what changed is redone)."""
    return B.run(spec, build_root)


def test_the_flow_runs_to_the_merged_gds(routed):
    assert routed.flow_ok, routed.verdict()


def test_the_column_sits_on_an_n_row_with_its_legs_on_the_core_rows(routed, staged, block_spec, spec):
    d = (staged.results / "6_final.def").read_text()
    m = re.search(rf"^\s*- {block_spec.instance} {spec.name} \+ FIXED \( (\d+) (\d+) \) (\w+) ;", d, re.M)
    assert m, "the column is not FIXED in the DEF"
    x, y, orient = int(m.group(1)), int(m.group(2)), m.group(3)
    core = block_spec.core
    assert orient == "N"
    assert x == round((core[0] + block_spec.macro_site * T.SITE_W) * 1000)
    assert y == round((core[1] + block_spec.macro_row * T.ROW_H) * 1000)
    rows = {int(r[1]): r[2] for r in re.findall(r"^ROW (\S+) CoreSite \d+ (\d+) (N|FS) ", d, re.M)}
    nrows = T.rows_of(spec.legs, spec.halves)
    for k in range(nrows):
        yk = y + round(k * T.ROW_H * 1000)
        assert rows.get(yk) == T.row_orient(k), f"column row {k} at y={yk / 1000}"
    # rows cut flush at the column's long sides: kit cells abut it
    ends = re.findall(r"^ROW \S+ CoreSite (\d+) (\d+) \w+ DO (\d+) BY 1 STEP 480 0 ;", d, re.M)
    assert any(int(rx) + int(n) * 480 == x and int(ry) == y for rx, ry, n in ends)
    assert any(int(rx) == x + round(T.WIDTH * 1000) and int(ry) == y for rx, ry, n in ends)


def test_the_merged_gds_passes_the_kit_drc_flat_with_zero_errors(routed):
    assert routed.drc is not None and routed.drc.flat
    assert routed.drc.shapes > 0
    assert routed.drc.total == 0, routed.drc.verdict()


def test_the_merged_gds_matches_its_netlist_in_the_kit_lvs(routed):
    assert routed.lvs is not None and routed.lvs.match, routed.lvs
    assert "Congratulations! Netlists match." in routed.lvs.log.read_text()


def test_the_lvs_netlist_holds_the_column_hand_cdl(routed, staged, spec):
    assert netlist.column_cdl(spec) in staged.concat_cdl.read_text()


def test_check_setup_shows_no_unconstrained_endpoint(routed, staged):
    assert "drokeep: check_setup end" in (staged.dir / "sta.log").read_text()
    assert routed.check_setup == []


def test_setup_and_hold_are_met_at_both_corners(routed, block_spec):
    assert routed.complete
    for c in block_spec.corners:
        for kind in ("setup", "hold"):
            w = routed.worst(kind, c.name)
            assert w is not None and w.margin >= 0, routed.verdict()


def test_the_design_rule_limits_hold(routed):
    assert routed.limits == []


def test_opensta_reads_every_liberty_without_a_warning(routed):
    assert routed.sta_warnings == []


def test_the_block_uses_the_characterised_column_liberty(routed):
    assert not routed.standin, "lib/drokeep_*.lib missing: the block ran on the stand-in Liberty"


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


def test_the_block_lvs_fails_when_a_column_device_differs_from_its_hand_cdl(routed, staged, spec, tmp_path):
    from drokeep.signoff import lvs
    text = staged.concat_cdl.read_text()
    col = netlist.column_cdl(spec)
    line = re.search(r"^MN OUT DYN VSS VSS sg13_lv_nmos m=1 w=([\d.]+)u.*$", col, re.M)
    assert line, "no output inverter NMOS in the column CDL"
    wider = line.group(0).replace(f"w={line.group(1)}u", f"w={float(line.group(1)) * 2:g}u")
    damaged = text.replace(col, col.replace(line.group(0), wider))
    assert damaged != text
    (tmp_path / "damaged.cdl").write_text(damaged)
    res = lvs.run(staged.results / "6_final.gds", tmp_path / "damaged.cdl", routed.name, tmp_path / "lvs")
    assert not res.match, res.reason


def test_the_block_drc_flags_a_metal1_space_one_step_under_m1b(routed, staged, tmp_path):
    import klayout.db as kdb
    from drokeep import rules as R
    from drokeep.signoff import drc
    ly = kdb.Layout()
    ly.read(str(staged.results / "6_final.gds"))
    top = ly.cell(routed.name)
    m1 = ly.layer(8, 0)
    gap = round((R.r("M1.b") - R.GRID) * 1000)           # one grid step under the rule, in the empty die corner
    top.shapes(m1).insert(kdb.Box(1000, 1000, 2000, 2000))
    top.shapes(m1).insert(kdb.Box(2000 + gap, 1000, 3000 + gap, 2000))
    ly.write(str(tmp_path / "damaged.gds"))
    res = drc.run(tmp_path / "damaged.gds", routed.name, tmp_path / "drc", flat=True, threads=2)
    assert not res.ok
    assert res.at("M1.b", (1.9, 0.9, 2.3, 2.1)), res.counts
