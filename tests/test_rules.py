"""rules.py: each row's value equals the kit's, and the kit's DRC passes it at the value and flags it
one grid step past (SPEC: "For each row, a test draws a pair exactly at the value and one grid step
below: run_drc.py passes the first and flags the second"; damage: "a rules.py spacing lowered below
the deck" is caught).  Two DRC runs cover every row: all PASS structures in one top cell, all FAIL
structures in another, run side by side with one thread each."""
import concurrent.futures
import dataclasses
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from drokeep import kit
from drokeep.rules import GRID, RULES
from drokeep.signoff import drc

REPO = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("rule_pairs", REPO / "tests/cases/rule_pairs.py")
rule_pairs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rule_pairs)

ROWS = list(RULES.values())
PAIRED = [r.name for r in rule_pairs.paired_rows()] + [r.name for r in rule_pairs.max_rows()]


# ---- values ----------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit_json():
    return drc.kit_json()


@pytest.fixture(scope="module")
def maximal_deck():
    return kit.path("drc_maximal").read_text()


@pytest.mark.parametrize("row", ROWS, ids=[r.name for r in ROWS])
def test_each_rows_value_equals_the_kits(row, kit_json, maximal_deck):
    """A row with a key equals the kit's sg13g2_tech_default.json; a row without one equals the
    number the maximal deck hard-codes in that rule's check; a rule the maximal deck checks itself
    (NW.c, pSD.i, ...) has our value there too."""
    vals = drc.kit_values(row, kit_json, maximal_deck)
    assert vals, row
    if row.key is None:
        assert "maximal" in vals, f"{row.name}: no key and no output line in the maximal deck"
    for src, v in vals.items():
        assert v == pytest.approx(row.value, abs=1e-9), f"{row.name}: ours {row.value}, kit {src} {v}"


def test_the_json_the_drc_wrapper_loads_has_the_same_values(kit_json):
    """run_drc.py prefers the pycell library's sg13g2_tech_mod.json over sg13g2_tech_default.json
    when it exists: every key we read must hold the same number in both."""
    mod = (kit.path("drc").parent / "../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json").resolve()
    if not mod.is_file():
        return  # the wrapper then loads sg13g2_tech_default.json, which the test above reads
    js = json.loads(mod.read_text())["drc_rules"]
    diff = [(r.name, kit_json[r.key], js.get(r.key)) for r in ROWS if r.key is not None
            and js.get(r.key) != kit_json[r.key]]
    assert not diff, f"sg13g2_tech_mod.json differs from sg13g2_tech_default.json: {diff}"


def test_every_value_is_on_the_grid():
    for row in ROWS:
        if row.kind != "area":
            assert rule_pairs.nm(row.value) % rule_pairs.STEP == 0, row


def test_the_table_agrees_with_the_kit():
    assert drc.compare() == []


# ---- damage: a changed rules.py value is caught, on each side ---------------------------------------
def _with(name, value):
    table = dict(RULES)
    table[name] = dataclasses.replace(RULES[name], value=round(value, 6))
    return table


def test_a_rules_py_spacing_lowered_below_the_deck_is_caught():
    low = RULES["M1.b"].value - GRID
    bad = drc.compare(_with("M1.b", low))
    assert [(n, v) for n, v, _, _ in bad] == [("M1.b", pytest.approx(low))], bad
    assert bad[0][3] == pytest.approx(RULES["M1.b"].value)


def test_a_rules_py_spacing_raised_above_the_deck_is_caught():
    high = RULES["M1.b"].value + GRID
    bad = drc.compare(_with("M1.b", high))
    assert [(n, v) for n, v, _, _ in bad] == [("M1.b", pytest.approx(high))], bad


@pytest.mark.parametrize("delta", [-GRID, GRID], ids=["lowered", "raised"])
def test_a_changed_value_the_maximal_deck_hard_codes_is_caught(delta):
    bad = drc.compare(_with("M1.c1", RULES["M1.c1"].value + delta))
    assert [n for n, *_ in bad] == ["M1.c1"], bad
    assert bad[0][2] == "maximal"


def test_the_maximal_value_is_read_from_the_deck_not_copied(maximal_deck):
    """The number comes from the deck text: a deck saying 0.06 in both the check and the message
    gives 0.06 (and our 0.05 is then reported); a message that disagrees with its check is refused."""
    block_end = maximal_deck.index('output("M1.c1"')
    start = maximal_deck.rindex("->", 0, block_end)
    stop = maximal_deck.index("\n", block_end)
    both = maximal_deck[:start] + maximal_deck[start:stop].replace("0.05", "0.06") + maximal_deck[stop:]
    assert drc.maximal_value(both, "M1.c1") == pytest.approx(0.06)
    assert [n for n, *_ in drc.compare(deck_text=both)] == ["M1.c1"]
    msg_only = maximal_deck[:block_end] + maximal_deck[block_end:stop].replace("= 0.05", "= 0.06") \
        + maximal_deck[stop:]
    with pytest.raises(ValueError):
        drc.maximal_value(msg_only, "M1.c1")


# ---- the at-value / one-step-past pairs -------------------------------------------------------------
@pytest.fixture(scope="module")
def pairs(build_root):
    return rule_pairs.build(build_root / "test" / "rules")


@pytest.fixture(scope="module")
def drc_pair(pairs, build_root):
    """Both DRC runs, side by side, one thread each (the CPU share of this test)."""
    runs = build_root / "test" / "rules"
    jobs = {"pass": (pairs.pass_gds, rule_pairs.TOP_PASS, runs / "drc_pass"),
            "fail": (pairs.fail_gds, rule_pairs.TOP_FAIL, runs / "drc_fail")}
    with concurrent.futures.ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(drc.run, g, t, d, False, 1) for k, (g, t, d) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_every_drawable_row_has_a_pair():
    """Every row of rules.py is drawn (a new kind without a drawing fails here, not silently)."""
    assert sorted(PAIRED) == sorted(RULES), set(RULES) ^ set(PAIRED)


def test_every_coordinate_is_on_the_5nm_grid_and_no_nsd_is_drawn(pairs):
    rule_pairs.assert_on_grid(pairs.pass_gds)
    rule_pairs.assert_on_grid(pairs.fail_gds)


def test_the_pass_gds_gives_zero_drc_errors(drc_pair):
    res = drc_pair["pass"]
    assert res.shapes > 0
    assert res.total == 0 and res.ok, res.verdict()


@pytest.mark.parametrize("name", PAIRED)
def test_the_fail_gds_flags_the_rows_own_rule_at_its_structure(name, pairs, drc_pair):
    res = drc_pair["fail"]
    box = pairs.slots[name]
    own = res.at(name, box)
    assert len(own) == 1, f"{name}: {len(own)} {name} markers at its structure {box}"
    here = {m.rule for m in res.near(box)}
    extra = here - {name} - set(rule_pairs.EXTRA_ON_FAIL.get(name, ()))
    assert not extra, f"{name}: its FAIL structure also trips {sorted(extra)}"


def test_the_fail_gds_has_no_marker_away_from_the_structures(pairs, drc_pair):
    res = drc_pair["fail"]
    stray = [m for m in res.markers if not any(m in res.near(b) for b in pairs.slots.values())]
    assert not stray, stray
    assert not res.ok


def test_each_rules_markers_count_once_in_the_fail_gds(drc_pair):
    """Exactly one marker of each row's rule in the whole FAIL file (no other structure trips it)."""
    res = drc_pair["fail"]
    expected = {n: 1 for n in PAIRED}
    for extra in rule_pairs.EXTRA_ON_FAIL.values():
        for e in extra:
            if e in expected:
                expected[e] += 1
    got = {n: res.counts.get(n, 0) for n in PAIRED}
    assert got == expected


# ---- the verdict itself can fail ---------------------------------------------------------------------
def test_an_empty_top_cell_is_not_ok(build_root, tmp_path):
    import gdstk
    lib = gdstk.Library()
    lib.add(gdstk.Cell("EMPTY"))
    gds = tmp_path / "empty.gds"
    lib.write_gds(gds)
    res = drc.run(gds, "EMPTY", build_root / "test" / "rules" / "drc_empty")
    assert res.total == 0 and res.returncode == 0  # the kit passes it...
    assert not res.ok and "no shapes" in res.reason  # ...we do not


def test_a_missing_kit_raises_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("DROKEEP_KIT", "/nonexistent")
    with pytest.raises(kit.NoKit) as e:
        drc.run(tmp_path / "x.gds", "X", tmp_path / "run")
    assert str(e.value).startswith("nokit")
    with pytest.raises(kit.NoKit) as e:
        drc.compare()
    assert str(e.value).startswith("nokit")


def test_the_cli_says_nokit_and_exits_non_zero_without_the_kit(tmp_path):
    env = {**os.environ, "DROKEEP_KIT": "/nonexistent"}
    p = subprocess.run([sys.executable, "-m", "drokeep.signoff.drc", str(tmp_path / "x.gds"), "X"],
                       cwd=REPO, env=env, capture_output=True, text=True)
    assert p.returncode != 0 and p.stdout.startswith("nokit"), p.stdout + p.stderr


def test_the_cli_exits_non_zero_on_a_missing_top_cell(pairs, tmp_path):
    p = subprocess.run([sys.executable, "-m", "drokeep.signoff.drc", str(pairs.pass_gds), "NO_SUCH",
                        "--run_dir", str(tmp_path / "run")], cwd=REPO, capture_output=True, text=True)
    assert p.returncode != 0 and "no cell NO_SUCH" in p.stdout, p.stdout + p.stderr


def _fake_kit_python(tmp_path, body):
    """A stand-in for $PYTHON_EXE that ignores run_drc.py and does `body` in the run folder."""
    exe = tmp_path / "fake_python"
    exe.write_text("#!/bin/sh\n" + body)  # drc.run starts it in the fresh run folder
    exe.chmod(0o755)
    return str(exe)


@pytest.mark.parametrize("body, why", [
    ("exit 0\n", "wrote no .lyrdb"),
    ("echo 'Traceback (most recent call last):'\nexit 1\n", "did not finish"),
    ("printf '<report-database><items><item><category>M1.b</category></item></items>"
     "</report-database>' > x.lyrdb\nexit 0\n", "disagrees"),
], ids=["no report", "crashed deck", "exit 0 with items"])
def test_a_drc_run_without_a_verdict_is_an_error_not_a_pass(pairs, tmp_path, monkeypatch, body, why):
    monkeypatch.setenv("PYTHON_EXE", _fake_kit_python(tmp_path, body))
    with pytest.raises(drc.DrcError, match=why):
        drc.run(pairs.pass_gds, rule_pairs.TOP_PASS, tmp_path / "run")


def test_a_run_folder_drokeep_did_not_make_is_never_wiped(tmp_path):
    (tmp_path / "keep.txt").write_text("mine")
    with pytest.raises(drc.DrcError, match="not deleting"):
        drc.fresh_dir(tmp_path)
    assert (tmp_path / "keep.txt").exists()
