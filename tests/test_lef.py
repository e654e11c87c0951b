"""LEF: lef/drokeep.lef is the one the GDS gives, and every LEF pin lies exactly on its GDS pin shape."""
import re
import sys
from pathlib import Path

import pytest

from drokeep import netlist
from drokeep.views import lef

CASES = Path(__file__).resolve().parent / "cases"
if str(CASES) not in sys.path:
    sys.path.insert(0, str(CASES))
import lef_cell  # noqa: E402

# The macro of tests/cases/lef_cell.py, worked out by hand from its drawing.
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


def macro_names(spec):
    return [c for c, _ in lef.cells(spec)]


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


# ---- the committed LEF against the column's GDS -------------------------------------------------

@pytest.fixture(scope="module")
def committed(repo_root):
    return (repo_root / "lef" / "drokeep.lef").read_text()


def test_the_committed_lef_equals_the_regenerated_one(built_gds, build_root, spec, committed):
    regenerated = lef.write(spec, build_root)          # build/lef/drokeep.lef
    assert regenerated.read_text() == committed, (
        "lef/drokeep.lef is stale: python -m drokeep.views.lef --gds build/gds")


def test_the_lef_holds_every_slice_and_the_column(spec, committed):
    assert list(lef.parse(committed)) == macro_names(spec)


def test_every_lef_pin_lies_on_its_gds_pin_shape_and_every_gds_pin_has_one(built_gds, spec, committed):
    assert lef.check(committed, built_gds, macro_names(spec), spec) == []


def test_the_column_pins_and_directions_are_the_cdls(spec, committed):
    col = lef.parse(committed)[spec.name]
    assert list(col["pins"]) == netlist.column_pins(spec)
    dirs = dict(re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;", committed.split(f"MACRO {spec.name}\n")[1],
                           re.M))
    assert dirs["CLK"] == "INPUT" and dirs["OUT"] == "OUTPUT" and dirs["VDD"] == "INOUT"
    assert all(dirs[f"{x}{i}"] == "INPUT" for x in "AB" for i in range(spec.legs))


def test_the_column_power_pins_are_its_rails_on_every_row_edge(spec, committed):
    from drokeep import template as T
    col = lef.parse(committed)[spec.name]
    rows = T.rows_of(spec.legs, spec.halves)
    edges = {"VSS": [], "VDD": []}
    for k in range(rows + 1):
        # row k is N for even k: VSS at its bottom edge
        edges["VSS" if k % 2 == 0 else "VDD"].append(round(k * T.ROW_H * 1000))
    for net, ys in edges.items():
        got = sorted((r[1] + r[3]) // 2 for r in col["pins"][net]["Metal1"])
        assert got == ys, net


def test_the_vbias_line_of_every_head_row_is_blocked_on_metal3_full_width(spec, committed):
    from drokeep import template as T
    macros = lef.parse(committed)
    heads = [it for it in netlist.column_instances(spec) if it["slice"] in T.HEADS]
    assert len(lef.vbias_rects(spec.name, spec)) == len(heads) >= 1
    for name in (spec.name, *T.HEADS):
        obs = lef._region(macros[name]["obs"]["Metal3"])
        for r in lef.vbias_rects(name, spec):
            assert r[2] - r[0] == round(T.WIDTH * 1000)
            assert (lef._region([r]) - obs).is_empty(), (name, r)


@pytest.mark.parametrize("dx,dy", [(STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP)])
def test_a_column_pin_moved_one_grid_step_is_caught(built_gds, spec, committed, dx, dy):
    bad = lef.check(move_pin(committed, spec.name, "A0", dx, dy), built_gds, [spec.name], spec)
    assert any("LEF pin A0 on Metal3 lies off its GDS pin shape" in b for b in bad), bad


def test_a_column_pin_moved_off_its_shape_is_caught(built_gds, spec, committed):
    bad = lef.check(move_pin(committed, spec.name, "OUT", dy=-1.0), built_gds, [spec.name], spec)
    assert any("LEF pin OUT on Metal3 lies off" in b for b in bad), bad
    assert any("GDS pin OUT on Metal3 not covered" in b for b in bad), bad


@pytest.mark.parametrize("grow", [STEP, -STEP])
def test_a_column_pin_one_grid_step_too_wide_or_too_narrow_is_caught(built_gds, spec, committed, grow):
    bad = lef.check(move_pin(committed, spec.name, "CLK", grow=grow), built_gds, [spec.name], spec)
    want = "lies off its GDS pin shape" if grow > 0 else "not covered by its LEF pin"
    assert any(f"CLK on Metal3 {want}" in b for b in bad), bad


def test_a_gds_pin_without_its_lef_pin_is_caught(built_gds, spec, committed):
    bad = lef.check(drop_pin(committed, spec.name, "B3"), built_gds, [spec.name], spec)
    assert f"{spec.name}: GDS pin B3 has no LEF pin" in bad


def test_a_wrong_size_is_caught(built_gds, spec, committed):
    damaged = committed.replace("SIZE 3.36 BY 18.9 ;", "SIZE 3.36 BY 18.895 ;")
    assert damaged != committed
    bad = lef.check(damaged, built_gds, [spec.name], spec)
    assert any("SIZE" in b for b in bad), bad
