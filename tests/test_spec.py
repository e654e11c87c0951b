"""A bad slice spec gives one clear error naming the field, a non-zero exit, and writes nothing; the
good spec loads, and the values exactly at each limit load too.

The bad specs are in tests/cases/bad_specs/, each naming its field on its first line ('# field: X').
The boundary cases are written at test time from the default spec, so they track it."""
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from drokeep import spec as S
from drokeep import template as T

CASES = Path(__file__).resolve().parent / "cases" / "bad_specs"
BAD = sorted(CASES.glob("*.yaml"))
GRID = 0.005   # um, one manufacturing grid step
VSTEP = 0.001  # V, one step past a voltage limit


def field_of(case: Path) -> str:
    m = re.match(r"# field: (\S+)", case.read_text())
    assert m, f"{case.name}: first line must be '# field: NAME'"
    return m.group(1)


def cli(repo_root, *args):
    return subprocess.run([sys.executable, "-m", "drokeep", *args], cwd=repo_root, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def write_spec(tmp_path, data, name="case.yaml") -> Path:
    p = tmp_path / name
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    return p


@pytest.fixture
def good(spec_path):
    return yaml.safe_load(Path(spec_path).read_text())


def test_every_kind_of_bad_spec_has_a_case():
    kinds = {c.stem for c in BAD}
    for need in ("keeper_unknown", "legs_6", "width_under_min", "vbias_over_vdd", "vbias_negative",
                 "missing_vbias", "width_over_max", "offgrid_width", "finger_offgrid", "halves_3",
                 "halves_2_legs_4", "nand_in_one_node_column", "keeper_wider_than_a_precharge_finger",
                 "target_unknown", "target_negative", "vout_noise_missing", "vout_noise_zero",
                 "vout_noise_half_vdd"):
        assert need in kinds


def test_the_good_spec_loads(spec):
    assert spec.legs in S.LEGS and spec.keeper in S.KEEPERS
    assert 0 <= spec.vbias <= spec.vdd


@pytest.mark.parametrize("case", BAD, ids=[c.stem for c in BAD])
def test_a_bad_spec_is_refused_naming_its_field(case):
    with pytest.raises(S.SpecError) as e:
        S.load(case)
    assert e.value.field == field_of(case)
    assert f"'{field_of(case)}'" in str(e.value)


@pytest.mark.parametrize("case", BAD, ids=[c.stem for c in BAD])
def test_build_with_a_bad_spec_exits_non_zero_with_one_line_and_writes_nothing(case, repo_root,
                                                                               tmp_path):
    out = tmp_path / "D"
    out.mkdir()
    r = cli(repo_root, "build", "--spec", str(case), "--out", str(out))
    assert r.returncode == 2, r.stdout + r.stderr
    lines = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip()]
    assert len(lines) == 1, lines
    assert f"'{field_of(case)}'" in lines[0]
    assert list(out.iterdir()) == []
    # an out folder that does not exist yet is not even made
    fresh = tmp_path / "never"
    assert cli(repo_root, "build", "--spec", str(case), "--out", str(fresh)).returncode == 2
    assert not fresh.exists()


def test_build_with_the_good_spec_writes_into_the_out_folder(repo_root, spec_path, tmp_path):
    # the counterpart of 'writes nothing': the same command with the good spec does write
    out = tmp_path / "D"
    r = cli(repo_root, "build", "--spec", str(spec_path), "--out", str(out))
    assert r.returncode == 0, r.stdout + r.stderr
    assert (out / "gds" / "dk_col4_conv.gds").is_file()
    assert (out / "cdl" / "dk_col4_conv.cdl").is_file()


# ---- boundaries: exactly at a limit passes, one step past it fails --------------------------------

def test_vbias_exactly_zero_and_exactly_vdd_pass(good, tmp_path):
    for v in (0.0, good["vdd"]):
        good["vbias"] = v
        assert S.load(write_spec(tmp_path, good)).vbias == v


@pytest.mark.parametrize("v", ["below", "above"])
def test_vbias_one_step_outside_fails(v, good, tmp_path):
    good["vbias"] = -VSTEP if v == "below" else good["vdd"] + VSTEP
    with pytest.raises(S.SpecError) as e:
        S.load(write_spec(tmp_path, good))
    assert e.value.field == "vbias"


@pytest.mark.parametrize("v,ok", [("just_over_zero", True), ("just_under_half", True), ("zero", False),
                                  ("below_zero", False), ("half", False), ("over_half", False)])
def test_the_output_noise_limit_lies_strictly_between_zero_and_half_of_vdd(v, ok, good, tmp_path):
    half = good["vdd"] / 2
    good["vout_noise"] = {"just_over_zero": VSTEP, "just_under_half": half - VSTEP, "zero": 0.0,
                          "below_zero": -VSTEP, "half": half, "over_half": half + VSTEP}[v]
    if ok:
        assert S.load(write_spec(tmp_path, good)).vout_noise == good["vout_noise"]
    else:
        with pytest.raises(S.SpecError) as e:
            S.load(write_spec(tmp_path, good))
        assert e.value.field == "vout_noise"


def test_every_column_of_the_library_states_its_output_noise_limit(library):
    for sp in library:
        assert 0 < sp.vout_noise < sp.vdd / 2, sp.name


ONE_NODE = S.DEVICES + S.OUT_DEVICES[1]


@pytest.mark.parametrize("dev", ONE_NODE)
def test_width_exactly_the_minimum_passes_and_one_grid_step_under_fails(dev, good, tmp_path):
    wmin = round(S.W_MIN * T.FINGERS[dev], 6)          # every finger at the minimum
    good["devices"][dev]["w"] = wmin
    if dev == "pre":  # the keeper may not be wider than a precharge finger
        good["devices"]["keep"]["w"] = S.W_MIN
    assert S.load(write_spec(tmp_path, good)).devices[dev].w == wmin
    good["devices"][dev]["w"] = round(wmin - GRID * T.FINGERS[dev], 6)
    with pytest.raises(S.SpecError) as e:
        S.load(write_spec(tmp_path, good))
    assert e.value.field == f"devices.{dev}.w"


@pytest.mark.parametrize("dev", ONE_NODE)
def test_width_exactly_the_template_maximum_passes_and_one_grid_step_over_fails(dev, good, tmp_path):
    wmax = S.W_MAX[dev]
    good["devices"][dev]["w"] = wmax
    if dev == "keep":  # the keeper may not be wider than a precharge finger
        good["devices"]["pre"]["w"] = round(wmax * T.FINGERS["pre"], 6)
    assert S.load(write_spec(tmp_path, good)).devices[dev].w == wmax
    good["devices"][dev]["w"] = round(wmax + GRID * T.FINGERS[dev], 6)
    with pytest.raises(S.SpecError) as e:
        S.load(write_spec(tmp_path, good))
    assert e.value.field == f"devices.{dev}.w"


@pytest.mark.parametrize("dev", S.OUT_DEVICES[2])
def test_a_nand2_width_exactly_at_its_limits_passes_and_one_step_past_fails(dev, library, tmp_path):
    data = yaml.safe_load(Path(library[-1].source).read_text())
    for w, ok in ((round(S.W_MIN * T.FINGERS[dev], 6), True), (S.W_MAX[dev], True),
                  (round(S.W_MAX[dev] + GRID * T.FINGERS[dev], 6), False),
                  (round((S.W_MIN - GRID) * T.FINGERS[dev], 6), False)):
        data["devices"][dev]["w"] = w
        if ok:
            assert S.load(write_spec(tmp_path, data)).devices[dev].w == w
        else:
            with pytest.raises(S.SpecError) as e:
                S.load(write_spec(tmp_path, data))
            assert e.value.field == f"devices.{dev}.w"


@pytest.mark.parametrize("legs,ok", [(8, True), (16, True), (32, True), (4, False), (20, False)])
def test_two_halves_take_a_multiple_of_8_legs(legs, ok, library, tmp_path):
    data = yaml.safe_load(Path(library[-1].source).read_text())
    data["legs"] = legs
    if ok:
        assert S.load(write_spec(tmp_path, data)).halves == 2
    else:
        with pytest.raises(S.SpecError) as e:
            S.load(write_spec(tmp_path, data))
        assert e.value.field == "halves"


def test_a_spec_without_halves_has_one_dynamic_node_and_without_targets_none(good, tmp_path):
    del good["halves"], good["targets"]
    sp = S.load(write_spec(tmp_path, good))
    assert sp.halves == 1 and sp.targets == {}


@pytest.mark.parametrize("v,ok", [(1e-3, True), (0.0, False), (-1.0, False), ("80", False), (True, False)])
def test_a_target_must_be_a_positive_number(v, ok, good, tmp_path):
    good["targets"]["area_um2"] = v
    if ok:
        assert S.load(write_spec(tmp_path, good)).targets["area_um2"] == v
    else:
        with pytest.raises(S.SpecError) as e:
            S.load(write_spec(tmp_path, good))
        assert e.value.field == "targets.area_um2"


def test_the_library_columns_draw_their_shared_slices_alike(library):
    assert [sp.name for sp in library] == ["dk_col4_conv", "dk_col8_conv", "dk_col16_conv", "dk_col20_conv",
                                           "dk_col32_conv"]


def test_two_columns_that_draw_a_shared_slice_differently_are_refused(library, tmp_path):
    data = yaml.safe_load(Path(library[-1].source).read_text())
    data["devices"]["pre"]["w"] = round(data["devices"]["pre"]["w"] + 2 * GRID, 6)
    other = S.load(write_spec(tmp_path, data))
    with pytest.raises(S.SpecError) as e:
        S.library([library[0], other])
    assert e.value.field == "devices.pre" and "dk_head_conv" in str(e.value)
    with pytest.raises(S.SpecError) as e:
        S.library([library[0], library[0]])
    assert e.value.field == "name"


def test_build_of_two_columns_that_disagree_exits_2_with_one_line_and_writes_nothing(repo_root, library,
                                                                                    tmp_path):
    data = yaml.safe_load(Path(library[-1].source).read_text())
    data["devices"]["leg"]["w"] = round(data["devices"]["leg"]["w"] + GRID, 6)
    other = write_spec(tmp_path, data, "other.yaml")
    out = tmp_path / "D"
    r = cli(repo_root, "build", "--spec", str(library[0].source), "--spec", str(other), "--out", str(out))
    lines = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip()]
    assert r.returncode == 2 and len(lines) == 1 and "'devices.leg'" in lines[0], lines
    assert not out.exists()


@pytest.mark.parametrize("legs", S.LEGS)
def test_every_allowed_leg_count_loads(legs, good, tmp_path):
    good["legs"] = legs
    assert S.load(write_spec(tmp_path, good)).legs == legs


@pytest.mark.parametrize("legs", [0, 3, 5, 12, 24, 33, 4.5, "4", True])
def test_other_leg_counts_fail(legs, good, tmp_path):
    good["legs"] = legs
    with pytest.raises(S.SpecError) as e:
        S.load(write_spec(tmp_path, good))
    assert e.value.field == "legs"


def test_a_width_one_nanometre_off_grid_fails(good, tmp_path):
    good["devices"]["leg"]["w"] = round(good["devices"]["leg"]["w"] + 0.001, 6)
    with pytest.raises(S.SpecError) as e:
        S.load(write_spec(tmp_path, good))
    assert e.value.field == "devices.leg.w"


def test_the_template_limits_are_on_the_grid():
    for v in [S.W_MIN, *S.W_MAX.values()]:
        assert abs(round(v / GRID) * GRID - v) < 1e-9, v
    for d, v in S.W_MAX.items():
        assert abs(round(v / T.FINGERS[d] / GRID) * GRID - v / T.FINGERS[d]) < 1e-9, d
    assert T.LEG_W_MAX == S.W_MAX["leg"]
