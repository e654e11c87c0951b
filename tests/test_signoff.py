"""Kit DRC and LVS of every slice, every column and the library's abutment array, the template's
extreme device sizes, the read select running through columns side by side, and the damaged copies
these gates catch.

DRC: the kit's run_drc.py with --no_density only, zero items in the report; columns and arrays also
flat.  LVS: the kit's run_lvs.py (deep) against the cell's CDL; pass only when the log holds one
verdict line and it is the match line; a removed or garbled input or log is an error, never a match.

Damaged copies (tests/damage_util.py; patches under tests/cases/damages/): a Metal1 spacing one grid
step under M1.b, drawn by a copy of the package whose rule table is patched (DRC); a contact or via
removed from a copy of the layout, and in a copy of the column's CDL a leg's A0 gate off its port, a
leg's two gates swapped, the keeper's gate tied to VDD or to VSS (LVS); and, on every column, the
damages only LVS can see (patches under tests/cases/damages/ applied to a copy of the column's CDL, the
layout unchanged): the keeper's W or L 1.1e-6 off either way, just past the LVS tolerance (a mismatch
naming the keeper), and 0.9e-6 off, just inside it (a match); dk_pd2's A0 and B0 swapped in its .SUBCKT
line, which every column instantiates by position (a mismatch naming the ports).  Case
c-lvs-only-damages (shared/cases beside the clone, else tests/fixtures/cases): each CDL against the
dk_col4_conv GDS the build writes mismatches, the undamaged CDL matches.  DRC reads the layout only, so
it cannot see a schematic damage; tests/test_function.py runs the vector check on them too.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest
import yaml

from drokeep import kit, netlist, rules as R, spec as S, template as T
from drokeep.layout import abut, column, slices
from drokeep.layout.prims import LAYER, PIN_DT, TEXT_DT
from drokeep.signoff import drc, lvs

import damage_util as DU

JOBS = 4
ARRAY = "dk_abut"

# Damages only LVS can see, each a patch under tests/cases/damages/ applied to a copy of every column's
# CDL (the layout unchanged): what the kit's LVS must name in its report, or None where it must match
# (a change inside its tolerance).  DRC reads the layout only, and these leave it as it is.
KEEPER = ["circuit dk_head_conv", "device dk_head_conv/KEEP"]
LVS_ONLY = {
    "lvs_keeper_w_wide_past": KEEPER, "lvs_keeper_w_wide_inside": None,
    "lvs_keeper_w_narrow_past": KEEPER, "lvs_keeper_w_narrow_inside": None,
    "lvs_keeper_l_long_past": KEEPER, "lvs_keeper_l_long_inside": None,
    "lvs_keeper_l_short_past": KEEPER, "lvs_keeper_l_short_inside": None,
    "lvs_pd2_ports_a0_b0_swapped": ["Port mismatch 'A0' vs. 'B0'"],
}
# case c-lvs-only-damages: each CDL against the dk_col4_conv GDS the build writes, and what LVS must name
LVS_CASE = {"keeper_w_one_step_wide.cdl": KEEPER, "keeper_l_one_step_long.cdl": KEEPER,
            "pd2_ports_a0_b0_swapped.cdl": ["Port mismatch 'A0' vs. 'B0'"]}


@pytest.fixture(scope="module")
def work(build_root):
    d = build_root / "test" / "signoff"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="module")
def built(library, work):
    """A fresh build of every column (GDS + CDL) and the library's abutment array, in this test's
    folder."""
    gds, cdl = {}, {}
    for sp in library:
        gds.update(column.build(sp, work))
        cdl.update(netlist.write_cdls(sp, work))
    gds[ARRAY] = abut.array([(gds[sp.name], sp.name) for sp in library], work / "gds" / f"{ARRAY}.gds")
    return gds, cdl


def _extreme(spec, work, which: str):
    """A spec with every device at the template's widest (or narrowest) width, built as slices."""
    data = yaml.safe_load(open(spec.source))
    data["name"] = f"{spec.name}_{which}"
    for d, dev in data["devices"].items():
        f = T.FINGERS[d]
        dev["w"] = T.W_MAX[d] if which == "max" else round(f * S.W_MIN, 3)
        if which == "max" and d == "keep":
            dev["w"] = round(min(T.W_MAX["keep"], T.W_MAX["pre"] / T.FINGERS["pre"]), 3)
    if which == "min":
        data["devices"]["keep"]["w"] = S.W_MIN
    sp = S.parse(data, spec.source)
    out = work / f"extreme_{which}_{spec.halves}"
    return sp, column.build(sp, out), netlist.write_cdls(sp, out)


@pytest.fixture(scope="module")
def extremes(library, work):
    """The slices at the template's device-size limits: {(which, slice): (gds, cdl)}."""
    out = {}
    for sp in library:
        for which in ("max", "min"):
            xs, gds, cdl = _extreme(sp, work, which)
            for sl in netlist.slice_names(xs):
                out[(which, sl)] = (gds[sl], cdl[sl])
    return out


def _via_at(cell, layer, x):
    ln, dt = LAYER[layer]
    ys = [(p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 for p in cell.polygons
          if (p.layer, p.datatype) == (ln, dt) and abs((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2 - x) < 1e-6]
    return ys


@pytest.fixture(scope="module")
def damaged(library, work, built):
    """Damaged copies: (name, kind, gds, top, cdl)."""
    gds, cdl = built
    spec = library[0]
    head = f"dk_head_{spec.keeper}"
    out = []
    d = work / "damaged"
    d.mkdir(parents=True, exist_ok=True)
    # a Metal1 spacing cut below M1.b: the head drawn by a fresh process from a copy of the package whose
    # rule table has M1.b one step low (patch rules_m1b_one_step_low; the template derives its positions
    # from the table when it is imported)
    src = d / "rules_m1b_one_step_low"
    if src.exists():
        shutil.rmtree(src)
    for part in ("drokeep", "cdl"):
        shutil.copytree(DU.REPO / part, src / part, ignore=shutil.ignore_patterns("__pycache__"))
    DU.apply_to_copy("rules_m1b_one_step_low", DU.REPO, src)
    p = d / "m1b_low.gds"
    code = ("import sys; from pathlib import Path; import drokeep; from drokeep import rules as R; "
            "assert Path(drokeep.__file__).resolve().parent.parent == Path.cwd().resolve(), "
            "drokeep.__file__; print(R.RULES['M1.b'].value); "
            "from drokeep import spec as S; from drokeep.layout import slices, column; "
            "sp = S.load(sys.argv[1]); "
            f"column.write(slices.BUILDERS['{head}'](sp), Path(sys.argv[2]))")
    r = subprocess.run([sys.executable, "-c", code, str(spec.source), str(p)], capture_output=True, text=True,
                       cwd=src, env={**os.environ, "PYTHONPATH": str(src)})
    assert r.returncode == 0, r.stderr
    assert float(r.stdout) == round(R.RULES["M1.b"].value - R.GRID, 6), r.stdout
    out.append(("m1b_low", "drc", p, head, None))
    col, ccdl = gds[spec.name], cdl[spec.name]
    # the only contact of the inverter's input node (its gate head on the DYN track)
    out.append(("inv_head_cont", "lvs",
                DU.remove_shape(col, "dk_inv", "Cont", T.X["T2"], T.INV_DYN_Y, d / "inv_head_cont.gds"),
                spec.name, ccdl))
    # keeper feedback from OUT cut: the Via1 that lands the keeper's gate head on the OUT track
    out.append(("keeper_fb_cut", "lvs",
                DU.remove_shape(col, head, "Via1", T.X["T3"], T.HEAD_GATE_Y, d / "keeper_fb_cut.gds"),
                spec.name, ccdl))
    # an inner node cut: the Metal3 jumper's Via2 that joins the two FOOT tracks in the footer
    out.append(("foot_jumper_cut", "lvs",
                DU.remove_shape(col, "dk_end", "Via2", T.X["T3"], T.SLOTS[T.FOOT_JUMP_SLOT],
                                d / "foot_jumper_cut.gds"), spec.name, ccdl))
    # the only contact of a leg's internal node: none (series devices share diffusion); the leg's A
    # gate head contact instead: A0's gate floats
    out.append(("leg_a0_cont", "lvs",
                DU.remove_shape(col, "dk_pd2", "Cont", T.X["P1"], T.LEG_HEAD_Y["A"], d / "leg_a0_cont.gds"),
                spec.name, ccdl))
    # schematic side (patches of the column's CDL, the layout unchanged): MA0's gate off A0 onto a net
    # of its own; leg 0's two gates swapped; the keeper's gate off OUT, tied to VDD or to VSS
    text = ccdl.read_text()
    for name, patch in (("leg_clk_a0_swapped", "pd2_ma0_gate_off_a0"),
                        ("leg_a0_b0_swapped", "pd2_a0_b0_devices_swapped"),
                        ("keeper_gate_vdd", "head_keeper_gate_vdd"), ("keeper_gate_vss", "head_keeper_gate_vss")):
        sw = d / f"{name}.cdl"
        sw.write_text(DU.apply(patch, text))
        out.append((name, "lvs", col, spec.name, sw))
    return out


# ---- B<i> and CLK run through columns abutted side by side ------------------------------------------
def _pair(spec, gds, out, gap: float):
    """Two copies of a column side by side (gap 0: abutted), labelled as one top cell: the first's
    pins at its left edge, the second's A<i> and OUT as pins of their own; B<i> and CLK labelled only
    on the first.  The schematic: the two columns share every B<i>, CLK and the supplies."""
    lib = gdstk.read_gds(str(gds))
    col = next(c for c in lib.cells if c.name == spec.name)
    top = gdstk.Cell(f"{spec.name}_pair")
    dx = T.WIDTH + gap
    top.add(gdstk.Reference(col, (0, 0)), gdstk.Reference(col, (round(dx, 6), 0)))
    for poly in col.polygons:
        if poly.datatype != PIN_DT:
            continue
        (x0, y0), (x1, y1) = poly.bounding_box()
        lab = [t for t in col.labels if t.texttype == TEXT_DT and t.layer == poly.layer
               and x0 <= t.origin[0] <= x1 and y0 <= t.origin[1] <= y1]
        if not lab:
            continue
        net = lab[0].text
        shapes = [(net, 0.0)]
        if net[0] == "A" or net == "OUT":
            shapes.append((f"{net}_2", dx))
        for name, off in shapes:
            if x1 >= T.WIDTH - 1e-9 and off == 0.0 and net[0] in "BC":
                continue          # the right-edge shapes of B/CLK: named by the left ones
            top.add(gdstk.rectangle((x0 + off, y0), (x1 + off, y1), layer=poly.layer, datatype=PIN_DT))
            top.add(gdstk.Label(name, (round((x0 + x1) / 2 + off, 3), round((y0 + y1) / 2, 3)),
                                layer=poly.layer, texttype=TEXT_DT))
    p = out / f"{top.name}_gap{round(gap * 1000)}.gds"
    column.write(top, p)
    pins = netlist.column_pins(spec)
    two = [f"{q}_2" if q[0] == "A" or q == "OUT" else q for q in pins]
    allp = list(dict.fromkeys(pins + two))
    c = out / f"{top.name}_gap{round(gap * 1000)}.cdl"
    c.write_text(netlist.column_cdl(spec) + f".SUBCKT {top.name} {' '.join(allp)}\n"
                 f"X1 {' '.join(pins)} {spec.name}\nX2 {' '.join(two)} {spec.name}\n.ENDS\n")
    return p, c, top.name


@pytest.fixture(scope="module")
def lvs_only(library, work, built):
    """{(column, patch): damaged copy of the column's CDL} for every column and every LVS_ONLY patch."""
    _gds, cdl = built
    d = work / "lvs_only_cdl"
    d.mkdir(parents=True, exist_ok=True)
    out = {}
    for sp in library:
        text = cdl[sp.name].read_text()
        for name in LVS_ONLY:
            p = d / f"{sp.name}_{name}.cdl"
            p.write_text(DU.apply(name, text))
            out[(sp.name, name)] = p
    return out


@pytest.fixture(scope="module")
def results(library, work, built, damaged, extremes, lvs_only, built_gds):
    """All DRC and LVS runs of this module, side by side (one run folder each)."""
    gds, cdl = built
    cells = []
    for sp in library:
        cells += [n for n in netlist.slice_names(sp) + [sp.name] if n not in cells]
    jobs = {}
    for name in cells:
        jobs[("drc", name)] = (drc.run, gds[name], name, work / "drc" / name, False)
        jobs[("lvs", name)] = (lvs.run, gds[name], cdl[name], name, work / "lvs" / name)
    for name in [sp.name for sp in library] + [ARRAY]:
        jobs[("drcflat", name)] = (drc.run, gds[name], name, work / "drcflat" / name, True)
    jobs[("drc", ARRAY)] = (drc.run, gds[ARRAY], ARRAY, work / "drc" / ARRAY, False)
    for name, kind, g, top, c in damaged:
        if kind == "drc":
            jobs[("damage", name)] = (drc.run, g, top, work / "drc_damaged" / name, False)
        else:
            jobs[("damage", name)] = (lvs.run, g, c, top, work / "lvs_damaged" / name)
    for (which, sl), (g, c) in extremes.items():
        jobs[("xdrc", which, sl)] = (drc.run, g, sl, work / "xdrc" / f"{which}_{sl}", False)
        jobs[("xlvs", which, sl)] = (lvs.run, g, c, sl, work / "xlvs" / f"{which}_{sl}")
    for (col, name), c in lvs_only.items():
        jobs[("lvs_only", col, name)] = (lvs.run, gds[col], c, col, work / "lvs_only" / f"{col}_{name}")
    case = DU.lvs_case_dir()
    col4 = built_gds / "dk_col4_conv.gds"
    for f in LVS_CASE:
        jobs[("case", f)] = (lvs.run, col4, case / f, "dk_col4_conv", work / "lvs_case" / f.split(".")[0])
    jobs[("case", "undamaged")] = (lvs.run, col4, cdl["dk_col4_conv"], "dk_col4_conv",
                                   work / "lvs_case" / "undamaged")
    spec = library[0]
    for gap in (0.0, 1.2):
        g, c, top = _pair(spec, gds[spec.name], work / "pair", gap)
        jobs[("pair", gap)] = (lvs.run, g, c, top, work / "pair" / f"lvs_{round(gap * 1000)}")
    with ThreadPoolExecutor(JOBS) as ex:
        futs = {k: ex.submit(f, *a) for k, (f, *a) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def _cells(library):
    out = []
    for sp in library:
        out += [n for n in netlist.slice_names(sp) + [sp.name] if n not in out]
    return out


COLUMNS = ["dk_col4_conv", "dk_col8_conv", "dk_col16_conv", "dk_col20_conv", "dk_col32_conv"]
CELLS = ["dk_pd2", "dk_end", "dk_head_conv", "dk_inv", *COLUMNS[:4], "dk_nand2", COLUMNS[4]]


def test_the_cell_list_is_the_librarys(library):
    assert _cells(library) == CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_kit_drc_reports_zero_errors_on_each_cell(results, cell):
    r = results[("drc", cell)]
    assert r.ok, r.verdict()


@pytest.mark.parametrize("cell", COLUMNS + [ARRAY])
def test_kit_drc_flat_reports_zero_errors_on_each_column_and_the_abutment_array(results, cell):
    r = results[("drcflat", cell)]
    assert r.ok, r.verdict()


def test_kit_drc_deep_reports_zero_errors_on_the_abutment_array(results):
    r = results[("drc", ARRAY)]
    assert r.ok, r.verdict()


@pytest.mark.parametrize("cell", CELLS)
def test_kit_lvs_matches_each_cell_against_its_hand_cdl(results, cell):
    r = results[("lvs", cell)]
    assert r.match, f"{cell}: {r.reason} ({r.log})"


@pytest.mark.parametrize("which", ["max", "min"])
@pytest.mark.parametrize("sl", ["dk_pd2", "dk_end", "dk_head_conv", "dk_inv", "dk_nand2"])
def test_every_slice_is_drc_clean_and_lvs_matches_at_the_templates_device_size_limits(results, which, sl):
    r = results[("xdrc", which, sl)]
    assert r.ok, r.verdict()
    r = results[("xlvs", which, sl)]
    assert r.match, f"{which} {sl}: {r.reason} ({r.log})"


def test_the_widest_leg_the_template_holds_is_at_least_1p5_um(extremes):
    assert T.W_MAX["leg"] >= 1.5 and ("max", "dk_pd2") in extremes


def test_a_metal1_spacing_cut_below_m1b_is_caught_by_drc(results):
    r = results[("damage", "m1b_low")]
    assert not r.ok and r.counts.get("M1.b", 0) >= 1, r.verdict()


@pytest.mark.parametrize("name", ["inv_head_cont", "keeper_fb_cut", "foot_jumper_cut", "leg_a0_cont",
                                  "leg_clk_a0_swapped", "leg_a0_b0_swapped",
                                  "keeper_gate_vdd", "keeper_gate_vss"])
def test_each_damaged_copy_is_caught_by_lvs(results, name):
    r = results[("damage", name)]
    assert not r.match and "don't match" in r.reason, f"{name}: {r.reason}"


def test_every_lvs_patch_under_tests_cases_damages_is_run_on_every_column():
    assert sorted(LVS_ONLY) == sorted(p.stem for p in DU.PATCH_DIR.glob("lvs_*.patch"))


@pytest.mark.parametrize("col", COLUMNS)
@pytest.mark.parametrize("name", list(LVS_ONLY))
def test_one_devices_w_or_l_just_past_the_lvs_tolerance_or_two_ports_swapped_in_a_subcircuit_line_fail_lvs(
        results, name, col):
    """On every column: the keeper's W or L 1.1e-6 off (either way) mismatches and LVS names the keeper,
    0.9e-6 off matches; dk_pd2's A0 and B0 swapped in its .SUBCKT line mismatches and LVS names the
    ports."""
    r = results[("lvs_only", col, name)]
    want = LVS_ONLY[name]
    if want is None:
        assert r.match, f"{col} {name}: {r.reason} ({r.log})"
        return
    assert not r.match and "don't match" in r.reason, f"{col} {name}: {r.reason}"
    named = DU.lvs_names(r.run_dir / f"{col}.lvsdb")
    assert set(want) <= set(named), f"{col} {name}: LVS names {named}"


@pytest.mark.parametrize("cdl", list(LVS_CASE))
def test_each_cdl_of_case_c_lvs_only_damages_mismatches_the_built_column_and_lvs_names_the_damage(results, cdl):
    r = results[("case", cdl)]
    assert not r.match and "don't match" in r.reason, f"{cdl}: {r.reason}"
    named = DU.lvs_names(r.run_dir / "dk_col4_conv.lvsdb")
    assert set(LVS_CASE[cdl]) <= set(named), f"{cdl}: LVS names {named}"


def test_the_undamaged_column_cdl_matches_the_gds_the_case_is_run_against(results):
    r = results[("case", "undamaged")]
    assert r.match, f"{r.reason} ({r.log})"


def test_columns_abutted_side_by_side_share_every_b_input_and_clk_and_lvs_shows_it(results):
    r = results[("pair", 0.0)]
    assert r.match, f"{r.reason} ({r.log})"


def test_with_a_gap_between_them_the_two_columns_b_inputs_are_apart_and_lvs_fails(results):
    r = results[("pair", 1.2)]
    assert not r.match and "don't match" in r.reason, r.reason


def test_the_abutment_array_holds_every_column_and_kit_cells(built, library):
    import klayout.db as db
    gds, _ = built
    ly = db.Layout()
    ly.read(str(gds[ARRAY]))
    names = {ly.cell(i.cell_index).name for i in ly.cell(ARRAY).each_inst()}
    assert {sp.name for sp in library} | set(abut.KIT_NEIGHBOURS) <= names


# ---- the LVS gate on removed and garbled inputs: a failure, never a match ---------------------------

@pytest.mark.parametrize("col", ["dk_col4_conv", "dk_col32_conv"])
@pytest.mark.parametrize("garble", DU.LVS_GARBLED)
def test_the_lvs_of_a_cell_on_a_removed_or_garbled_input_is_an_error_never_a_match(built, tmp_path, col, garble):
    gds, cdl = built
    g, c, top, why = DU.lvs_garbled_inputs(gds[col], cdl[col], col, tmp_path)[garble]
    with pytest.raises(lvs.LvsError, match=why):
        lvs.run(g, c, top, tmp_path / "run")
    assert not (tmp_path / "run").exists(), "a run folder was made for inputs that cannot run"


_TOP_FIRST = """* a top cell before its masters, as the block's CDL has it
.SUBCKT top A Y
+ VDD VSS
X1 A N VDD VSS inv
X2 N Y VDD VSS / inv
.ENDS top
.SUBCKT inv A Y VDD VSS
MP Y A VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MN Y A VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
.ENDS
"""


@pytest.mark.parametrize("text, top, why", [
    (_TOP_FIRST, "top", None),
    (_TOP_FIRST, "TOP", None),
    ("", "top", "the CDL is empty"),
    (" \n* only a comment\n", "top", "the CDL is empty"),
    (_TOP_FIRST, "other", "no .SUBCKT other"),
    (_TOP_FIRST[:_TOP_FIRST.index("MN ")], "top", "subcircuit inv has no .ENDS"),
    (_TOP_FIRST[:_TOP_FIRST.index(".SUBCKT inv")], "top", "line 4: X1 calls inv, which the CDL does not define"),
    (_TOP_FIRST.replace(".ENDS top", ""), "top", "line 7: .SUBCKT inv opens inside top"),
    (_TOP_FIRST + ".ENDS\n", "top", "line 11: .ENDS with no subcircuit open"),
], ids=["whole", "names without case", "empty", "blank", "no top", "cut inside a subcircuit",
        "cut between two subcircuits", "nested", "stray ends"])
def test_the_cdl_reader_names_what_keeps_a_cdl_from_being_the_top_cells_schematic(text, top, why):
    bad = lvs.cdl_problems(text, top)
    assert (bad == []) if why is None else any(b.startswith(why) for b in bad), bad


@pytest.fixture(scope="module")
def real_logs(built, work):
    """The layout logs of one real match (dk_pd2 against its CDL) and one real mismatch (its leg A0
    twice as wide in a copy of the CDL)."""
    gds, cdl = built
    text = cdl["dk_pd2"].read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("MA0 "))
    w = re.search(r"w=([\d.]+)u", line).group(1)
    bad = work / "garble" / "dk_pd2_wide.cdl"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text.replace(line, line.replace(f"w={w}u", f"w={float(w) * 2:g}u")))
    ok = lvs.run(gds["dk_pd2"], cdl["dk_pd2"], "dk_pd2", work / "garble" / "match")
    no = lvs.run(gds["dk_pd2"], bad, "dk_pd2", work / "garble" / "mismatch")
    assert ok.match and not no.match
    return ok.log.read_text(), no.log.read_text()


@pytest.mark.parametrize("garble", DU.LVS_LOG_GARBLES)
def test_an_lvs_run_whose_log_holds_not_exactly_one_verdict_is_an_error_never_a_match(
        built, real_logs, tmp_path, monkeypatch, garble):
    """run_lvs.py stood in for by a program that writes a garbled copy of a real layout log."""
    gds, cdl = built
    text, rc, why = DU.lvs_log_garbles(*real_logs)[garble]
    monkeypatch.setenv("PYTHON_EXE", DU.fake_kit_python(tmp_path, "dk_pd2.log", text, rc))
    with pytest.raises(lvs.LvsError, match=re.escape(why)):
        lvs.run(gds["dk_pd2"], cdl["dk_pd2"], "dk_pd2", tmp_path / "run")


@pytest.mark.parametrize("which", ["match", "mismatch"])
def test_the_stand_in_run_gives_the_verdict_of_an_unchanged_real_log(built, real_logs, tmp_path, monkeypatch,
                                                                      which):
    """The other side of the log garbles: the same stand-in with a real log unchanged gives its verdict."""
    gds, cdl = built
    monkeypatch.setenv("PYTHON_EXE", DU.fake_kit_python(tmp_path, "dk_pd2.log", real_logs[which == "mismatch"]))
    r = lvs.run(gds["dk_pd2"], cdl["dk_pd2"], "dk_pd2", tmp_path / "run")
    assert r.match is (which == "match")


def test_the_lvs_command_line_says_what_is_wrong_in_one_line_and_exits_non_zero(built, tmp_path, repo_root):
    gds, cdl = built
    for args, why in (([str(tmp_path / "none.gds"), str(cdl["dk_pd2"]), "dk_pd2"], "no GDS at"),
                      ([str(gds["dk_pd2"]), str(cdl["dk_pd2"]), "dk_nosuch"], "no cell dk_nosuch")):
        p = subprocess.run([sys.executable, "-m", "drokeep.signoff.lvs", *args, "--run-dir", str(tmp_path / "run")],
                           capture_output=True, text=True, cwd=repo_root)
        said = (p.stdout + p.stderr).strip()
        assert p.returncode not in (0, 1) and len(said.splitlines()) == 1 and why in said, (p.returncode, said)
        assert not (tmp_path / "run").exists()


def test_the_lvs_gate_refuses_to_wipe_a_folder_it_did_not_make(built, tmp_path):
    gds, cdl = built
    (tmp_path / "keep.txt").write_text("mine")
    with pytest.raises(lvs.LvsError, match="not deleting"):
        lvs.run(gds["dk_pd2"], cdl["dk_pd2"], "dk_pd2", tmp_path)
    assert (tmp_path / "keep.txt").read_text() == "mine"


def test_lvs_without_the_klayout_program_is_nokit_not_a_verdict(built, tmp_path, monkeypatch):
    gds, cdl = built
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.NoKit, match="klayout"):
        lvs.run(gds["dk_pd2"], cdl["dk_pd2"], "dk_pd2", tmp_path / "run")


def test_the_figures_summary_reads_an_lvs_log_without_one_verdict_as_no_verdict(real_logs, tmp_path, library):
    from drokeep import cli
    ok, no = real_logs
    line = DU.verdict_line(ok, lvs.MATCH)
    for text, want in ((ok, "LVS dk_pd2: match"), (no, "LVS dk_pd2: MISMATCH"),
                       (ok.replace(line + "\n", ""), "LVS dk_pd2: no verdict"),
                       (ok.replace(line, line + "\n" + DU.verdict_line(no, lvs.MISMATCH)), "LVS dk_pd2: no verdict")):
        d = tmp_path / "out" / "lvs" / "dk_pd2"
        d.mkdir(parents=True, exist_ok=True)
        (d / "dk_pd2.log").write_text(text)
        got = [ln for ln in cli.verdicts(library[:1], tmp_path / "out") if ln.startswith("LVS dk_pd2")]
        assert len(got) == 1 and got[0].startswith(want), got


def test_the_project_lvs_step_on_a_garbled_cdl_stops_with_one_line_and_exit_4(built, tmp_path, repo_root):
    gds, cdl = built
    out = tmp_path / "out"
    (out / "gds").mkdir(parents=True)
    (out / "cdl").mkdir()
    (out / "gds" / "dk_pd2.gds").write_bytes(gds["dk_pd2"].read_bytes())
    text = cdl["dk_pd2"].read_text()
    (out / "cdl" / "dk_pd2.cdl").write_text(text[:text.index(".ENDS")])
    p = subprocess.run([sys.executable, "-m", "drokeep", "lvs", "--cell", "dk_pd2", "--out", str(out)],
                       cwd=repo_root, capture_output=True, text=True)
    assert p.returncode == 4 and p.stdout == "", (p.returncode, p.stdout, p.stderr)
    assert len(p.stderr.strip().splitlines()) == 1 and "has no .ENDS" in p.stderr, p.stderr
    assert not (out / "lvs").exists()
