"""The yardstick's generated files carry the stated conditions, its log reader refuses what it must, and
its table is deterministic.  Fast: no flow, no OpenSTA run (python -m drokeep.flow.yardstick does those)."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from drokeep import kit
from drokeep.flow import yardstick as Y
from drokeep.flow.block import read_config


def sdc_commands(text: str) -> dict:
    """command -> its lines, comments dropped."""
    out = {}
    for ln in text.splitlines():
        t = ln.split()
        if t and not t[0].startswith("#"):
            out.setdefault(t[0], []).append(ln)
    return out


@pytest.mark.parametrize("n", [4, 32])
def test_verilog_is_the_function_alone(n):
    v = Y.verilog_text(n)
    assert f"module ys_andor{n} (A, B, OUT);" in v
    assert f"input [{n - 1}:0] A;" in v and f"input [{n - 1}:0] B;" in v and "output OUT;" in v
    assert re.search(r"^\s*assign OUT = \|\(A & B\);$", v, re.M)
    # logic alone: no flops, no cells, nothing but the one assign
    code = [ln.strip() for ln in v.splitlines() if ln.strip() and not ln.strip().startswith("//")]
    assert not any(re.search(r"\b(always|reg|posedge|negedge|sg13g2_)", ln) for ln in code)
    assert sum(ln.startswith("assign") for ln in code) == 1


def test_sdc_states_the_conditions():
    sdc = Y.sdc_text(4)
    c = sdc_commands(sdc)
    # a virtual clock: create_clock with no port (the design has none)
    assert len(c["create_clock"]) == 1 and "get_ports" not in c["create_clock"][0]
    assert c["set_input_transition"] == ["set_input_transition 0.05 [get_ports {A[*] B[*]}]"]
    assert c["set_load"] == ["set_load 0.01 [get_ports OUT]"]
    assert c["set_input_delay"] == ["set_input_delay 0 -clock vclk [get_ports {A[*] B[*]}]"]
    assert c["set_output_delay"] == ["set_output_delay 0 -clock vclk [get_ports OUT]"]
    assert Y.INPUT_TRANSITION_NS == 0.05 and Y.OUTPUT_LOAD_PF == 0.010
    # the platform's config.mk takes ABC's period from the first "set clk_period" (its own sed)
    m = [re.match(r"^set clk_period (.+)|.* -period (.+) .*", ln) for ln in sdc.splitlines()]
    got = [x.group(1) or x.group(2) for x in m if x]
    assert got and float(got[0]) == Y.PERIOD_NS


def test_config_is_its_own_small_die_without_port_buffers(tmp_path):
    cfg = read_config(Y.config_text(32, tmp_path))
    assert cfg["DESIGN_NAME"] == cfg["DESIGN_NICKNAME"] == "ys_andor32"
    assert cfg["PLATFORM"] == "ihp-sg13g2"
    assert Path(cfg["VERILOG_FILES"]) == tmp_path / "ys_andor32.v"
    assert Path(cfg["SDC_FILE"]) == tmp_path / "constraint.sdc"
    assert cfg["DONT_BUFFER_PORTS"] == "1"
    die = [float(x) for x in cfg["DIE_AREA"].split()]
    core = [float(x) for x in cfg["CORE_AREA"].split()]
    assert die[0] <= core[0] < core[2] <= die[2] and die[1] <= core[1] < core[3] <= die[3]
    # core on the 0.48 x 3.78 site grid, at least the 53.6 um the platform's power grid needs
    for size, step in ((core[2] - core[0], 0.48), (core[3] - core[1], 3.78)):
        assert abs(size / step - round(size / step)) < 1e-6 and size >= 53.6
    assert die[2] - die[0] < 100 and die[3] - die[1] < 100


def test_sta_script_reads_the_routed_netlist_and_spef(tmp_path):
    lib = tmp_path / "sg13g2_stdcell_slow_1p08V_125C.lib"
    res = tmp_path / "results"
    t = Y.sta_text(4, lib, res, tmp_path / "constraint.sdc")
    assert f"read_liberty {lib}" in t
    assert f"read_verilog {res / '6_final.v'}" in t and "link_design ys_andor4" in t
    assert f"read_spef {res / '6_final.spef'}" in t and f"read_sdc {tmp_path / 'constraint.sdc'}" in t
    assert "-${edge}_to [get_ports OUT]" in t and "foreach edge {rise fall}" in t
    # each read sits between its markers (the warning check reads between them)
    for step, cmd in (("read_liberty", "read_liberty"), ("link_design", "link_design"),
                      ("read_spef", "read_spef")):
        a, b = t.index(f"drokeep: begin {step}"), t.index(f"drokeep: end {step}")
        assert a < t.index(cmd + " ") < b


LOG = """drokeep: begin read_liberty
drokeep: end read_liberty
drokeep: begin link_design
drokeep: end link_design
drokeep: begin read_sdc
drokeep: end read_sdc
drokeep: begin read_spef
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
drokeep: end read_spef
drokeep: path rise
Startpoint: B[0] (input port clocked by vclk)
   0.0126    0.0674    0.0743    0.1471 ^ _4_/Y (sg13g2_nand2_1)
                                 0.1478   data arrival time
drokeep: path fall
Startpoint: A[3] (input port clocked by vclk)
                                 0.1977   data arrival time
drokeep: cell _2_ sg13g2_a22oi_1 10.848600
drokeep: cell _4_ sg13g2_nand2_1 7.257600
"""


def test_sta_log_gives_both_edges_in_ps():
    r = Y.sta_result(LOG, "t")
    assert r["rise"] == pytest.approx(147.8) and r["fall"] == pytest.approx(197.7)
    assert (r["rise_from"], r["fall_from"]) == ("B[0]", "A[3]")
    assert r["cells"] == [("sg13g2_a22oi_1", 10.8486), ("sg13g2_nand2_1", 7.2576)]


@pytest.mark.parametrize("step,line", [
    ("read_liberty", "Warning 1240: x.lib line 3, unknown port direction."),
    ("link_design", "Warning 198: 6_final.v line 11, module sg13g2_a22oi_1 not found. Creating black box."),
    ("read_spef", "Warning 1650: 6_final.spef line 9, net _0_ not found.")])
def test_any_warning_of_a_read_fails(step, line):
    bad = LOG.replace(f"drokeep: end {step}\n", f"{line}\ndrokeep: end {step}\n")
    with pytest.raises(Y.Failed, match=step):
        Y.sta_result(bad, "t")


def test_unannotated_nets_or_missing_paths_fail():
    with pytest.raises(Y.Failed, match="parasitics"):
        Y.sta_result(LOG.replace("Found 0 unannotated", "Found 2 unannotated"), "t")
    with pytest.raises(Y.Failed, match="fall"):
        Y.sta_result(LOG.split("drokeep: path fall")[0], "t")


def fake_rows():
    r = Y.sta_result(LOG, "t")
    return [{"n": 4, "sta": {(s, c): r for s in Y.SOURCES for c in ("typ", "slow")}, "box": (6.24, 7.56)}]


VER = {"yosys": "Yosys 0.69+post (v0.69)", "openroad": "26Q2", "sta": "3.1.0",
       "lib": {(s, c): "0.1.x" for s in Y.SOURCES for c in ("typ", "slow")}}


def test_doc_is_deterministic_and_states_the_conditions():
    d = Y.doc_text(fake_rows(), VER)
    assert d == Y.doc_text(fake_rows(), VER)
    assert "| 4 | 2 | 18.11 | 6.24 x 7.56 | 148 | 198 | 148 | 198 |" in d
    for want in ("input transition 0.05 ns", "load 0.01 pF", "sg13g2_stdcell_typ_1p20V_25C.lib",
                 "sg13g2_stdcell_slow_1p08V_125C.lib", "Yosys 0.69+post", "OpenROAD 26Q2", "OpenSTA 3.1.0",
                 "DONT_BUFFER_PORTS"):
        assert want in d, want
    # no machine paths, no dates
    assert not re.search(r"(^|\s)/\w", d) and not re.search(r"\b20\d\d-\d\d-\d\d\b", d)


@pytest.mark.parametrize("args", [["--legs", "x"], ["--legs", "0"], ["--jobs", "0"], ["--jobs", "two"],
                                  ["--nope"]])
def test_a_bad_argument_is_one_line_and_exit_2(args, capsys):
    with pytest.raises(SystemExit) as e:
        Y.main(args)
    assert e.value.code == 2
    err = capsys.readouterr().err
    assert err.startswith("error: ") and err.count("\n") == 1


def test_no_kit_is_one_nokit_line(tmp_path, repo_root):
    env = {"PATH": "/usr/bin:/bin", "DROKEEP_KIT": str(tmp_path / "none"), "HOME": str(tmp_path)}
    r = subprocess.run([sys.executable, "-m", "drokeep.flow.yardstick", "--out", str(tmp_path / "out")],
                       cwd=repo_root, env=env, capture_output=True, text=True)
    assert r.returncode == 3 and r.stdout.startswith("nokit: ") and r.stdout.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_stage_writes_only_on_change(tmp_path):
    Y.check_tools()        # a missing tool or kit is nokit: a failure here, never a skip
    run = Y.stage(4, tmp_path)
    names = sorted(p.name for p in run.iterdir())
    assert names == sorted(["ys_andor4.v", "constraint.sdc", "config.mk", "bbox.tcl", "sta_typ_kit.tcl",
                            "sta_slow_kit.tcl", "sta_typ_flow.tcl", "sta_slow_flow.tcl"])
    # the corner scripts read the Liberty of their corner
    assert "sg13g2_stdcell_slow_1p08V_125C.lib" in (run / "sta_slow_kit.tcl").read_text()
    assert str(kit.path("std_lib_typ")) in (run / "sta_typ_kit.tcl").read_text()
    stamp = {p.name: p.stat().st_mtime_ns for p in run.iterdir()}
    (run / "results").mkdir()
    Y.stage(4, tmp_path)
    assert {p.name: p.stat().st_mtime_ns for p in run.iterdir() if p.name != "results"} == stamp
    assert (run / "results").is_dir()          # nothing changed: the flow's results stay
