"""LEF: lef/drokeep.lef is the one the GDS gives (every slice once, every column of the library), and
every LEF pin of every macro lies exactly on its GDS pin shape."""
import re
import sys
from pathlib import Path

import pytest

from drokeep import netlist
from drokeep import spec as S
from drokeep import template as T
from drokeep.views import lef

CASES = Path(__file__).resolve().parent / "cases"
if str(CASES) not in sys.path:
    sys.path.insert(0, str(CASES))
import lef_cell  # noqa: E402

# The macro of tests/cases/lef_cell.py as LEF, worked out from the coordinates of its drawing apart
# from drokeep.views.lef.
EXPECTED_CASE = """MACRO dk_lefcase
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dk_lefcase 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.5 0 0.9 0.5 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 0.3 2.4 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
      LAYER Metal2 ;
        RECT 1.45 1 1.75 1.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1 1 1.8 1.2 ;
      RECT 1.8 1 2 2 ;
      RECT 3 1 3.4 1.4 ;
    LAYER Via1 ;
      RECT 1.505 3.685 1.695 3.875 ;
    LAYER Metal2 ;
      RECT 0.5 0.5 0.9 1.2 ;
      RECT 1.45 1.5 1.75 4 ;
    LAYER Metal3 ;
      RECT 0.3 2 0.8 2.4 ;
  END
END dk_lefcase
"""

STEP = 0.005  # um: one grid step


# every column of the library, by name (the specs are loaded by the `col` fixture)
COLUMNS = [S.load(p).name for p in S.LIBRARY]


def macro_names(specs):
    return [c for c, _ in lef.cells(specs)]


def macro_body(text: str, macro: str) -> str:
    m = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.S | re.M)
    assert m, macro
    return m.group(0)


def move_pin(text: str, macro: str, pin: str, dx=0.0, dy=0.0, grow=0.0) -> str:
    """The LEF text with every RECT of one pin of one macro moved by (dx, dy) um and its right edge
    moved out by `grow` um (negative: in)."""
    m = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.S | re.M)
    assert m, macro
    body = m.group(0)
    p = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", body, re.S | re.M)
    assert p, pin

    def shift(r):
        x0, y0, x1, y1 = (float(v) for v in r.group(1).split())
        v = [x0 + dx, y0 + dy, x1 + dx + grow, y1 + dy]
        return "RECT " + " ".join(lef._um(round(x * 1000)) for x in v) + " ;"

    new_pin = re.sub(r"RECT ([-\d. ]+) ;", shift, p.group(0))
    assert new_pin != p.group(0)
    new_body = body.replace(p.group(0), new_pin)
    return text.replace(body, new_body)


def drop_pin(text: str, macro: str, pin: str) -> str:
    m = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.S | re.M)
    body = m.group(0)
    new = re.sub(rf"^  PIN {pin}\n.*?^  END {pin}\n", "", body, flags=re.S | re.M)
    assert new != body
    return text.replace(body, new)


# ---- the writer, on a cell drawn for the purpose ------------------------------------------------

@pytest.fixture
def case(tmp_path):
    return lef_cell.draw(tmp_path / f"{lef_cell.NAME}.gds")


def test_the_lef_of_the_drawn_cell_is_the_one_worked_out_by_hand(case):
    assert lef.macro_text(lef.macro(case, lef_cell.NAME, lef_cell.CDL)) == EXPECTED_CASE


def test_the_drawn_cell_lef_passes_its_own_check(case):
    text = lef.lef_text([lef.macro(case, lef_cell.NAME, lef_cell.CDL)])
    assert lef.check(text, case.parent, [lef_cell.NAME]) == []


@pytest.mark.parametrize("dx,dy", [(STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP)])
def test_a_pin_of_the_drawn_cell_moved_one_grid_step_is_caught(case, dx, dy):
    text = lef.lef_text([lef.macro(case, lef_cell.NAME, lef_cell.CDL)])
    bad = lef.check(move_pin(text, lef_cell.NAME, "A", dx, dy), case.parent, [lef_cell.NAME])
    assert any("LEF pin A on Metal2 lies off its GDS pin shape" in b for b in bad), bad


def test_a_label_on_no_pin_shape_is_refused(tmp_path):
    gds = lef_cell.draw(tmp_path / f"{lef_cell.NAME}.gds", label_y=2.6)   # Y's shape is y 2.0..2.4
    with pytest.raises(lef.LefError, match="label Y on Metal3 .* sits on no Metal3 pin shape"):
        lef.macro(gds, lef_cell.NAME, lef_cell.CDL)


def test_a_cdl_port_without_a_pin_shape_is_refused(case):
    cdl = lef_cell.CDL.replace("A Y VDD VSS", "A Y Z VDD VSS").replace("VDD:B VSS:B", "Z:I VDD:B VSS:B")
    with pytest.raises(lef.LefError, match="CDL port Z has no labelled pin shape"):
        lef.macro(case, lef_cell.NAME, cdl)


def test_a_gds_pin_that_is_no_cdl_port_is_refused(case):
    cdl = lef_cell.CDL.replace("A Y VDD VSS", "A VDD VSS").replace(" Y:O", "")
    with pytest.raises(lef.LefError, match="GDS pin Y is not a port"):
        lef.macro(case, lef_cell.NAME, cdl)


def test_a_port_without_a_direction_is_refused(case):
    cdl = lef_cell.CDL.replace(" Y:O", "")
    with pytest.raises(lef.LefError, match="no \\*.PININFO direction for Y"):
        lef.macro(case, lef_cell.NAME, cdl)


def test_the_lef_is_written_only_on_change(tmp_path):
    p = tmp_path / "x.lef"
    assert lef.write_if_changed(p, "A\n") is True
    t0 = p.stat().st_mtime_ns
    assert lef.write_if_changed(p, "A\n") is False
    assert p.stat().st_mtime_ns == t0
    assert lef.write_if_changed(p, "B\n") is True


# ---- the committed LEF against the library's GDS -----------------------------------------------

@pytest.fixture(scope="module")
def committed(repo_root):
    return (repo_root / "lef" / "drokeep.lef").read_text()


@pytest.fixture(params=COLUMNS)
def col(request, library):
    """One column of the library (its spec)."""
    return next(sp for sp in library if sp.name == request.param)


def test_the_committed_lef_equals_the_regenerated_one(built_gds, build_root, library, committed, tmp_path):
    # regenerated from build/gds into a file of this test (build/lef/drokeep.lef is the block's copy)
    regenerated = lef.write(library, build_root, tmp_path / "drokeep.lef")
    assert regenerated.read_text() == committed, (
        "lef/drokeep.lef is stale: python -m drokeep views")


def test_the_lef_holds_every_slice_once_and_then_every_column(library, committed):
    names = list(lef.parse(committed))
    assert names == macro_names(library)
    slices = list(dict.fromkeys(sl for sp in library for sl in netlist.slice_names(sp)))
    assert names == slices + [sp.name for sp in library]
    assert all(n == 1 for n in lef._macro_counts(committed).values())
    assert len(library) == 5 and {sp.legs for sp in library} == {4, 8, 16, 20, 32}


def test_every_lef_pin_of_every_macro_lies_on_its_gds_pin_shape(built_gds, library, committed):
    assert lef.check(committed, built_gds, macro_names(library), library) == []


def test_a_single_spec_gives_its_own_slices_and_column(built_gds, library):
    sp = library[-1]
    text = lef.generate(sp, built_gds)
    assert list(lef.parse(text)) == netlist.slice_names(sp) + [sp.name]


def test_a_missing_macro_a_stray_one_and_a_doubled_one_are_caught(built_gds, library, committed):
    names = macro_names(library)
    body = macro_body(committed, "dk_col8_conv")
    bad = lef.check(committed.replace(body, ""), built_gds, names, library)
    assert "dk_col8_conv: no MACRO in the LEF" in bad
    stray = body.replace("dk_col8_conv", "dk_col9_conv")
    bad = lef.check(committed.replace(body, body + "\n" + stray), built_gds, names, library)
    assert "dk_col9_conv: MACRO of no cell of the library" in bad
    bad = lef.check(committed.replace(body, body + "\n" + body), built_gds, names, library)
    assert "dk_col8_conv: MACRO given 2 times" in bad


def test_the_column_pins_and_directions_are_the_cdls(col, committed):
    m = lef.parse(committed)[col.name]
    assert list(m["pins"]) == netlist.column_pins(col)
    dirs = dict(re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;", macro_body(committed, col.name), re.M))
    assert dirs["CLK"] == "INPUT" and dirs["OUT"] == "OUTPUT" and dirs["VDD"] == dirs["VSS"] == "INOUT"
    assert all(dirs[f"{x}{i}"] == "INPUT" for x in "AB" for i in range(col.legs))
    assert m["size"] == (round(T.WIDTH * 1000), round(T.rows_of(col.legs, col.halves) * T.ROW_H * 1000))


def test_the_column_power_pins_are_its_rails_on_every_row_edge(col, committed):
    m = lef.parse(committed)[col.name]
    rows = T.rows_of(col.legs, col.halves)
    edges = {"VSS": [], "VDD": []}
    for k in range(rows + 1):
        # row k is N for even k: VSS at its bottom edge
        edges["VSS" if k % 2 == 0 else "VDD"].append(round(k * T.ROW_H * 1000))
    for net, ys in edges.items():
        got = sorted((r[1] + r[3]) // 2 for r in m["pins"][net]["Metal1"])
        assert got == ys, net
        # each rail runs the full width
        assert all(r[0] <= 0 and r[2] >= round(T.WIDTH * 1000) for r in m["pins"][net]["Metal1"]), net
    dirs = re.findall(r"^  PIN (VDD|VSS)\n    DIRECTION \S+ ;\n    USE (\S+) ;", macro_body(committed, col.name), re.M)
    assert sorted(dirs) == [("VDD", "POWER"), ("VSS", "GROUND")]


def test_the_vbias_line_of_every_head_row_is_blocked_on_metal3_full_width(col, committed):
    macros = lef.parse(committed)
    heads = [it for it in netlist.column_instances(col) if it["slice"] in T.HEADS]
    assert len(lef.vbias_rects(col.name, col)) == len(heads) == col.halves
    for name in (col.name, *T.HEADS):
        obs = lef._region(macros[name]["obs"]["Metal3"])
        rs = lef.vbias_rects(name, col)
        assert rs
        for r in rs:
            assert r[2] - r[0] == round(T.WIDTH * 1000)
            assert (lef._region([r]) - obs).is_empty(), (name, r)


def test_a_vbias_blockage_removed_is_caught(built_gds, library, committed):
    sp = library[-1]                                  # two head rows: the upper one
    r = lef.vbias_rects(sp.name, sp)[-1]
    body = macro_body(committed, sp.name)
    line = "      RECT " + " ".join(lef._um(v) for v in r) + " ;\n"
    obs = body[body.index("  OBS"):]
    assert line in obs, line
    damaged = committed.replace(body, body[:body.index("  OBS")] + obs.replace(line, "", 1))
    bad = lef.check(damaged, built_gds, [sp.name], library)
    assert any("VBIAS line" in b and "not blocked" in b for b in bad), bad


@pytest.mark.parametrize("dx,dy", [(STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP)])
def test_a_column_pin_moved_one_grid_step_is_caught(built_gds, library, col, committed, dx, dy):
    last = f"A{col.legs - 1}"
    for pin in ("A0", last):
        bad = lef.check(move_pin(committed, col.name, pin, dx, dy), built_gds, [col.name], library)
        assert any(f"LEF pin {pin} on Metal3 lies off its GDS pin shape" in b for b in bad), bad


def test_a_slice_pin_moved_one_grid_step_is_caught(built_gds, library, committed):
    for cell, pin in (("dk_pd2", "A1"), ("dk_nand2", "OUT"), ("dk_head_conv", "CLK")):
        bad = lef.check(move_pin(committed, cell, pin, dx=STEP), built_gds, [cell], library)
        assert any(f"LEF pin {pin} on " in b and "lies off its GDS pin shape" in b for b in bad), (cell, bad)


def test_a_column_pin_moved_off_its_shape_is_caught(built_gds, library, col, committed):
    bad = lef.check(move_pin(committed, col.name, "OUT", dy=-1.0), built_gds, [col.name], library)
    assert any("LEF pin OUT on Metal3 lies off" in b for b in bad), bad
    assert any("GDS pin OUT on Metal3 not covered" in b for b in bad), bad


@pytest.mark.parametrize("grow", [STEP, -STEP])
def test_a_column_pin_one_grid_step_too_wide_or_too_narrow_is_caught(built_gds, library, col, committed, grow):
    bad = lef.check(move_pin(committed, col.name, "CLK", grow=grow), built_gds, [col.name], library)
    want = "lies off its GDS pin shape" if grow > 0 else "not covered by its LEF pin"
    assert any(f"CLK on Metal3 {want}" in b for b in bad), bad


def test_a_gds_pin_without_its_lef_pin_is_caught(built_gds, library, col, committed):
    pin = f"B{col.legs - 1}"
    bad = lef.check(drop_pin(committed, col.name, pin), built_gds, [col.name], library)
    assert f"{col.name}: GDS pin {pin} has no LEF pin" in bad


def test_a_power_pin_moved_one_grid_step_is_caught(built_gds, library, col, committed):
    bad = lef.check(move_pin(committed, col.name, "VDD", dy=STEP), built_gds, [col.name], library)
    assert any("LEF pin VDD on Metal1 lies off its GDS pin shape" in b for b in bad), bad


@pytest.mark.parametrize("dh", [STEP, -STEP])
def test_a_size_one_grid_step_off_is_caught(built_gds, library, col, committed, dh):
    body = macro_body(committed, col.name)
    h = T.rows_of(col.legs, col.halves) * T.ROW_H
    size = f"SIZE {T.WIDTH:g} BY {lef._um(round(h * 1000))} ;"
    assert size in body
    damaged = committed.replace(body, body.replace(size, f"SIZE {T.WIDTH:g} BY {lef._um(round((h + dh) * 1000))} ;"))
    bad = lef.check(damaged, built_gds, [col.name], library)
    assert any(f"{col.name}: SIZE" in b for b in bad), bad
