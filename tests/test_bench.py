"""make bench (drokeep.char.bench): every printed figure against a separate bench.

The benches are decks written apart from drokeep.char (tests/benches/bench_*.sp) with their own sources
and measures, run with plain ngspice on the 4-leg column: the Magic netlist build/pex/dk_col4_conv.spice
when the pex step has made it (as make bench uses), else the schematic.  They reach DYN as v(x1.dyn) in
the netlist the bench prepared (labelled, or renamed by topology), the one piece they share with
drokeep.char.bench.  Tolerances catch a factor of 2, a swapped edge or sense, and a min for a max; where
the pair the bench could confuse is measured here, the test shows it lies further apart than the
tolerance.
"""
import dataclasses
import re

import pytest

from drokeep import spec as S
from drokeep import template as T
from drokeep.char import bench as B
from char_util import build_root, corner_subs, run_bench

TOL_PS = 0.5          # clk-to-out and precharge, ps
TOL_CAP = 0.03        # capacitances, relative
TOL_E = 0.02          # energies, relative
TOL_E_ABS = 0.2       # fJ (the clock-only VDD energy is near zero)
APART_PS = 3          # two figures a bench could confuse lie more than this many TOL_PS apart
APART_CAP = 2         # ... and two capacitances more than this many TOL_CAP apart
TOL_TALLY_FF = 1e-6   # fF: the wiring figures against the netlist's C elements summed here (rounding only)
TOL_AREA = 1e-3       # um2: the area against the prBoundary or the template (rounding only)
CORNERS = ("typ", "slow")


# The gates of this file, one function each (tests/test_gate_limits.py tries each just inside and just
# past its limits).  `bench` is the figure of the test's own bench: a relative limit is a fraction of it.

def same_ps(x: float, bench: float) -> bool:
    """A time (ps) equals the bench's within 0.5 ps, whatever its size."""
    return abs(x - bench) <= TOL_PS


def apart_ps(x: float, y: float) -> bool:
    """Two times (ps) lie more than 3 x 0.5 ps apart: a bench that confused them would be caught."""
    return abs(x - y) > APART_PS * TOL_PS


def same_cap(x: float, bench: float) -> bool:
    """A capacitance equals the bench's within 3 % of the bench's."""
    return abs(x - bench) <= TOL_CAP * abs(bench)


def apart_cap(x: float, bench: float) -> bool:
    """Two capacitances lie more than 2 x 3 % of the bench's apart."""
    return abs(x - bench) > APART_CAP * TOL_CAP * abs(bench)


def same_energy(x: float, bench: float) -> bool:
    """An energy (fJ) equals the bench's within 2 % of the bench's."""
    return abs(x - bench) <= TOL_E * abs(bench)


def same_energy_near_zero(x: float, bench: float) -> bool:
    """An energy near zero (fJ: the clock-only VDD energy) equals the bench's within 0.2 fJ."""
    return abs(x - bench) <= TOL_E_ABS


def same_energy_or_near_zero(x: float, bench: float) -> bool:
    """An energy (fJ) equals the bench's within 2 % of the bench's or 0.2 fJ, whichever is larger."""
    return abs(x - bench) <= max(TOL_E * abs(bench), TOL_E_ABS)


def same_tally(x: float, mine: float) -> bool:
    """A wiring capacitance (fF) equals the one summed here from the netlist within 1e-6 fF."""
    return abs(x - mine) <= TOL_TALLY_FF


def same_area(x: float, want: float) -> bool:
    """An area (um2) equals the drawn one within 0.001 um2."""
    return abs(x - want) <= TOL_AREA


def _dut_file(text: str) -> str:
    return "\n".join(ln for ln in text.splitlines() if ln.strip().lower() != ".end") + "\n"


@pytest.fixture(scope="module")
def dut(spec):
    assert spec.legs == 4 and spec.halves == 1, "tests/benches/bench_*.sp are written for the 4-leg column"
    kind = "magic" if B.netlist_path(spec, "magic").exists() else "schematic"
    return B.dut(spec, kind)


@pytest.fixture(scope="module")
def fig(spec, dut):
    return B.figures(spec, dut, run_root=build_root() / "bench" / f"test_{dut.kind}")


def own_bench(name, corner, dut, measures, extra=None, tag=""):
    return run_bench(name, {**corner_subs(corner), **(extra or {})},
                     build_root() / "bench" / f"test_own_{name[:-3]}{tag}_{corner}",
                     {"dut.spice": _dut_file(dut.text)}, measures)


# ------------------------------------------------------------------------------- clk-to-out

@pytest.fixture(scope="module")
def c2o(dut):
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as ex:    # two ngspice runs at once, one thread each
        futs = {c: ex.submit(own_bench, "bench_clk2out.sp", c, dut, ("r0", "r1", "r2", "r3", "f0"))
                for c in CORNERS}
        return {c: f.result() for c, f in futs.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_clk_to_out_of_every_leg_equals_a_hand_bench(fig, c2o, corner):
    b = {i: c2o[corner][f"r{i}"] * 1e12 for i in range(4)}
    got = fig[f"clk_to_out_{corner}_per_leg"]
    assert sorted(got) == [0, 1, 2, 3], "every leg of a 4-leg column is measured"
    for i in range(4):
        assert same_ps(got[i], b[i]), f"leg {i} at {corner}: {got[i]} ps, bench {b[i]} ps"
    # the worst leg: the largest of the legs and the leg it belongs to
    assert fig[f"clk_to_out_{corner}_ps"] == max(got.values())
    assert got[fig[f"clk_to_out_{corner}_leg"]] == max(got.values())
    assert same_ps(fig[f"clk_to_out_{corner}_ps"], max(b.values()))
    # a swapped edge (CLK fall to OUT fall) lies further away than the tolerance
    assert apart_ps(c2o[corner]["f0"] * 1e12, b[0])
    # the corners are not confused
    other = "slow" if corner == "typ" else "typ"
    assert apart_ps(fig[f"clk_to_out_{other}_ps"], fig[f"clk_to_out_{corner}_ps"])


def test_the_worst_leg_is_the_largest_and_the_lowest_leg_on_a_tie():
    assert B.worst({0: 101.0, 1: 103.5, 2: 102.0}) == (1, 103.5)
    assert B.worst({3: 5.0, 1: 5.0, 2: 4.0}) == (1, 5.0)
    # the same values in the other order of the legs: the largest still wins (a min would not)
    assert B.worst({0: 103.5, 1: 101.0, 2: 102.0}) == (0, 103.5)
    assert B.worst({0: 101.0, 1: 102.0, 2: 103.5}) == (2, 103.5)


def test_above_eight_legs_each_half_is_measured_at_its_far_middle_and_near_legs():
    spec32 = S.load(B.ROOT / "specs" / "col32_conv.yaml")
    legs, rule = B.legs_measured(spec32)
    # independently from the template: each half's dk_pd2 rows and their distance from the half's footer
    rows = T.column_rows(spec32.legs, spec32.halves, spec32.keeper)
    want = set()
    for h in range(spec32.halves):
        foot = next(r for sl, r, _m, role in rows if role == f"foot{h}")
        pd = [r for sl, r, _m, role in rows if role == f"legs{h}"]
        first = 0 if h == 0 else spec32.legs // 2
        leg_row = {first + 2 * k + j: r for k, r in enumerate(sorted(pd)) for j in (0, 1)}
        dist = {i: abs(r - foot) for i, r in leg_row.items()}
        far = [i for i in dist if dist[i] == max(dist.values())]
        near = [i for i in dist if dist[i] == min(dist.values())]
        assert any(i in legs for i in far) and any(i in legs for i in near), (h, far, near, legs)
        mid = [i for i in legs if i in dist and min(dist.values()) < dist[i] < max(dist.values())]
        assert len(mid) == 1, (h, legs)
        want |= set(i for i in legs if i in dist)
    assert set(legs) == want and len(legs) == 6
    assert all(str(i) in rule for i in legs)
    assert B.legs_measured(S.load(B.ROOT / "specs" / "col4_conv.yaml"))[0] == [0, 1, 2, 3]


# ------------------------------------------------------------------------------- precharge

def test_precharge_time_equals_a_hand_bench(fig, dut):
    b = own_bench("bench_precharge.sp", "slow", dut, ("t90", "t50", "tdis", "dynlo"))
    assert b["dynlo"] < 0.1, "DYN discharged in the evaluate before"
    t90 = b["t90"] * 1e12
    assert same_ps(fig["precharge_slow_ps"], t90), (fig["precharge_slow_ps"], t90)
    assert fig["precharge_slow_per_node"] == {"DYN": fig["precharge_slow_ps"]}
    # the 50 % point and DYN's fall (a swapped sense) lie further away than the tolerance
    assert apart_ps(b["t50"] * 1e12, t90)
    assert apart_ps(b["tdis"] * 1e12, t90)


# ------------------------------------------------------------------------------- DYN capacitance

def _joined(text):
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def _inverter(text):
    """(PW, PL, NW, NL) in um of the devices whose gate is DYN, read here from the netlist lines."""
    size = {"p": [0.0, None], "n": [0.0, None]}
    for ln in _joined(text):
        t = ln.split()
        if len(t) > 5 and t[0][0] in "Xx" and t[2] == "DYN" and re.match(r"sg13_lv_[np]mos", t[5]):
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            w = float(re.match(r"[\d.e+-]+", kv["w"]).group()) * (1 if kv["w"].endswith("u") else 1e6)
            ln_ = float(re.match(r"[\d.e+-]+", kv["l"]).group()) * (1 if kv["l"].endswith("u") else 1e6)
            k = t[5][-4]
            size[k][0] += w
            size[k][1] = ln_
    assert size["p"][0] > 0 and size["n"][0] > 0, "no inverter on DYN found"
    return {"PW": f"{size['p'][0]:.4g}", "PL": f"{size['p'][1]:.4g}",
            "NW": f"{size['n'][0]:.4g}", "NL": f"{size['n'][1]:.4g}"}


def test_dyn_capacitance_and_its_gate_part_equal_a_small_signal_bench(fig, dut):
    b = own_bench("bench_dyncap.sp", "typ", dut, ("cdyn", "cgate"), _inverter(dut.text))
    c = fig["dyn_cap_typ"]["DYN"]
    assert b["cdyn"] > 0 and b["cgate"] > 0
    assert same_cap(c["total_ff"], b["cdyn"] * 1e15), (c["total_ff"], b["cdyn"] * 1e15)
    assert same_cap(c["gate_ff"], b["cgate"] * 1e15), (c["gate_ff"], b["cgate"] * 1e15)
    assert c["device_ff"] == pytest.approx(c["total_ff"] - c["wiring_ff"], abs=1e-9)
    assert c["junction_ff"] == pytest.approx(c["device_ff"] - c["gate_ff"], abs=1e-9)
    # the gate part is not the total (the two measurements are not swapped)
    assert apart_cap(b["cgate"] * 1e15, b["cdyn"] * 1e15)


def _tally(text, node="DYN"):
    """The C elements at `node`, summed here from the raw lines: (ground, inputs, neighbours) fF."""
    g = i = n = 0.0
    mult = {"f": 1.0, "p": 1e3, "a": 1e-3}
    for ln in _joined(text):
        t = ln.split()
        if not t or t[0][0] not in "Cc" or len(t) < 4 or node not in (t[1], t[2]) or t[1] == t[2]:
            continue
        m = re.match(r"([\d.e+-]+)([fpa]?)", t[3])
        v = float(m.group(1)) * (mult[m.group(2)] if m.group(2) else 1e15)
        other = t[2] if t[1] == node else t[1]
        if other in ("VSS", "0"):
            g += v
        elif re.match(r"[AB]\d+$", other):
            i += v
        else:
            n += v
    return g, i, n


def test_the_wiring_breakdown_equals_the_netlists_own_c_elements(fig, dut):
    g, i, n = _tally(dut.text)
    c = fig["dyn_cap_typ"]["DYN"]
    assert same_tally(c["ground_ff"], g), (c["ground_ff"], g)
    assert same_tally(c["inputs_ff"], i), (c["inputs_ff"], i)
    assert same_tally(c["neighbours_ff"], n), (c["neighbours_ff"], n)
    assert same_tally(c["wiring_ff"], g + i + n), (c["wiring_ff"], g + i + n)
    assert same_tally(sum(c["neighbours"].values()), n)


def test_the_wiring_groups_of_known_c_elements(spec):
    text = B.schematic_text(spec)[0]
    extra = ["C901 DYN VSS 2f", "C902 A1 DYN 0.5f", "C903 DYN B3 250a", "C904 FOOT DYN 1f",
             "C905 DYN OUT 0.125f", "C906 DYN VDD 0.0625f", "C907 DYN DYN 9f", "C908 FOOT VSS 7f",
             "C909 A0 B0 3f $ **FLOATING"]
    top = re.search(rf"^\.SUBCKT {spec.name} .*?^\.ENDS$", text, re.M | re.S | re.I)
    assert top
    body = top.group(0)
    text = text.replace(body, body[:-len(".ENDS")] + "\n".join(extra) + "\n.ENDS")
    d = B.prepare(spec, text)
    w = B.wiring(d.flat, "DYN")
    assert w["ground"] == pytest.approx(2e-15)
    assert w["inputs"] == pytest.approx(0.75e-15)
    assert w["neighbours"] == pytest.approx({"FOOT": 1e-15, "OUT": 0.125e-15, "VDD": 0.0625e-15})
    assert w["total"] == pytest.approx(3.9375e-15)


# ------------------------------------------------------------------------------- the nets

def test_internal_nets_are_found_by_topology_when_the_netlist_has_no_labels(spec):
    text = B.schematic_text(spec)[0]
    anon = re.sub(r"\bDYN\b", "a_1_2#", re.sub(r"\bFOOT\b", "a_3_4#", text))
    d = B.prepare(spec, anon)
    assert d.dyn == ("DYN",) and "DYN" in d.flat.nets and "FOOT" in d.flat.nets
    assert "A_1_2#" not in d.flat.nets and any("renamed" in n for n in d.notes)
    # the precharge PMOS drains onto DYN, the footer onto FOOT
    assert any(e.kind == "pmos" and e.nodes[1] == "CLK" and "DYN" in (e.nodes[0], e.nodes[2]) for e in d.flat.mos())
    assert any(e.kind == "nmos" and e.nodes[1] == "CLK" and "FOOT" in (e.nodes[0], e.nodes[2]) for e in d.flat.mos())


def test_a_label_on_the_wrong_net_is_refused(spec):
    text = B.schematic_text(spec)[0]
    swapped = re.sub(r"\bDYN\b", "TMPX", text)
    swapped = re.sub(r"\bFOOT\b", "DYN", swapped)
    swapped = re.sub(r"\bTMPX\b", "FOOT", swapped)
    with pytest.raises(B.BenchError, match="label"):
        B.prepare(spec, swapped)


# ------------------------------------------------------------------------------- energy

def test_energy_per_cycle_equals_a_hand_bench(fig, dut):
    """Every leg of the 4-leg column alone on, and the worst of them (the figure), against a bench of its own."""
    m = ["q2", "qc2", "o1hi_0", "o1lo_0", "o1hi_3", "o1lo_3"] + [f"q{c}1_{i}" for c in ("", "c") for i in range(4)]
    b = own_bench("bench_energy.sp", "typ", dut, m)
    vdd = S.CORNERS["typ"][1]
    for i in (0, 3):
        assert b[f"o1hi_{i}"] > 0.9 * vdd and b[f"o1lo_{i}"] < 0.1 * vdd, f"OUT of leg {i} switched in the measured cycle"
    # per leg: VDD and CLK driver together, as the bench picks its worst leg
    per = {i: -(b[f"q1_{i}"] + b[f"qc1_{i}"]) * vdd * 1e15 for i in range(4)}
    got = fig["energy_switch_typ_per_leg"]
    assert sorted(got) == [0, 1, 2, 3], "every leg of a 4-leg column is measured"
    for i in range(4):
        assert same_energy(got[i], per[i]), (i, got[i], per[i])
    # the figure is the worst leg's: the largest of the legs (the own bench's max), its VDD part
    leg = fig["energy_switch_typ_leg"]
    assert got[leg] == max(got.values())
    assert same_energy(got[leg], max(per.values()))
    e1 = -b[f"q1_{leg}"] * vdd * 1e15
    e2, ec = (-b[k] * vdd * 1e15 for k in ("q2", "qc2"))
    assert same_energy(fig["energy_switch_typ_fj"], e1), (fig["energy_switch_typ_fj"], e1)
    assert same_energy_near_zero(fig["energy_clock_typ_fj"], e2), (fig["energy_clock_typ_fj"], e2)
    assert same_energy_or_near_zero(fig["energy_clk_input_typ_fj"], ec), (fig["energy_clk_input_typ_fj"], ec)
    # the load's C VDD^2 is in it: the switching cycle draws at least that
    assert e1 > 8e-15 * vdd ** 2 * 1e15


# ------------------------------------------------------------------------------- area

def test_area_is_the_columns_prboundary_or_the_template(spec, fig):
    gds = build_root() / "gds" / f"{spec.name}.gds"
    if gds.exists():
        import klayout.db as kdb
        ly = kdb.Layout()
        ly.read(str(gds))
        cell = ly.cell(spec.name)
        box = cell.bbox_per_layer(ly.layer(189, 4))
        want = box.width() * ly.dbu * box.height() * ly.dbu
        assert "prBoundary" in fig["area_source"]
    else:
        want = T.WIDTH * T.rows_of(spec.legs, spec.halves) * T.ROW_H
        assert "template" in fig["area_source"]
    assert same_area(fig["area_um2"], want), (fig["area_um2"], want)


def test_the_area_reads_the_prboundary_layer_only(spec, tmp_path):
    import gdstk
    lib = gdstk.Library()
    c = lib.new_cell(spec.name)
    c.add(gdstk.rectangle((0, 0), (3.36, 18.9), layer=189, datatype=4))
    c.add(gdstk.rectangle((-1, -1), (10, 30), layer=189, datatype=0))
    c.add(gdstk.rectangle((-2, -2), (12, 40), layer=8, datatype=0))
    lib.write_gds(str(tmp_path / "col.gds"))
    a = B.area(spec, tmp_path / "col.gds")
    assert a["area_um2"] == pytest.approx(3.36 * 18.9)
    assert B.area(spec, tmp_path / "none.gds")["area_um2"] == pytest.approx(
        T.WIDTH * T.rows_of(spec.legs, spec.halves) * T.ROW_H)


# ------------------------------------------------------------------------------- met / not met

def test_a_target_just_under_the_figure_is_not_met_and_just_over_is_met(spec, fig):
    m = round(fig["clk_to_out_typ_ps"], 1)
    assert B.judge(fig["clk_to_out_typ_ps"], m - 1.0) == "not met"
    assert B.judge(fig["clk_to_out_typ_ps"], m + 1.0) == "met"
    assert B.judge(fig["clk_to_out_typ_ps"], m) == "met"
    a = round(fig["area_um2"], 1)
    assert B.judge(fig["area_um2"], a * 0.99) == "not met"
    assert B.judge(fig["area_um2"], a * 1.01) == "met"
    assert B.judge(1.0, None) == "-"
    # in the table, from the spec's targets
    keys = ("clk_to_out_typ_ps", "clk_to_out_slow_ps", "precharge_slow_ps", "area_um2")
    under = dataclasses.replace(spec, targets={k: round(fig[k], 1) - 1.0 for k in keys})
    over = dataclasses.replace(spec, targets={k: round(fig[k], 1) * 1.01 for k in keys})
    for sp, want in ((under, "not met"), (over, "met")):
        verdicts = [r[3] for r in B.rows(sp, fig) if r[2] != "-"]
        assert verdicts == [want] * 4, (want, B.rows(sp, fig))
    none = dataclasses.replace(spec, targets={})
    assert all(r[2] == "-" and r[3] == "-" for r in B.rows(none, fig))


# ------------------------------------------------------------------------------- the document

def test_the_document_is_deterministic_merges_columns_and_is_written_only_on_change(spec, fig, tmp_path):
    dest = tmp_path / "performance.md"
    sec = B.section(spec, fig)
    assert B.write_doc({spec.name: sec}, dest) == (dest, True)
    assert B.write_doc({spec.name: sec}, dest) == (dest, False)
    text = dest.read_text()
    assert text == B.render({spec.name: sec})
    for r in B.rows(spec, fig):
        assert f"| {r[0]} | {r[1]} | {r[2]} | {r[3]} |" in text
    # another column's section is added beside it, in natural order, and this one kept
    B.write_doc({"dk_col32_conv": "## dk_col32_conv: stand-in\n"}, dest)
    text = dest.read_text()
    assert text.index("dk_col4_conv") < text.index("dk_col32_conv: stand-in") < text.index("## spine")
    assert sec.rstrip() in text
    spine = text[text.index("## spine (before template v2)"):]
    for s in ("220.7 ps", "348.5 ps", "152.4 um2", "4.8 fF", "44.6 fJ", "644 ps", "1058 ps", "762 um2",
              "208 ps", "317 ps", "33 um2", "499 ps", "780 ps", "232 um2"):
        assert s in spine
    assert str(B.ROOT) not in text and not re.search(r"20\d\d-\d\d-\d\d", text)


def test_the_command_line_names_a_missing_netlist(tmp_path, python):
    import subprocess
    r = subprocess.run([python, "-m", "drokeep.char.bench", "--netlist", "magic", "--out", str(tmp_path),
                        "--no-doc"], cwd=B.ROOT, capture_output=True, text=True)
    assert r.returncode == 4 and "pex" in r.stderr
    r = subprocess.run([python, "-m", "drokeep.char.bench", "--netlist", "spice"], cwd=B.ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 2


# ------------------------------------------------------------------------------- the 32-leg column

@pytest.fixture(scope="module")
def spec32():
    return S.load(B.ROOT / "specs" / "col32_conv.yaml")


@pytest.fixture(scope="module")
def dut32(spec32):
    kind = "magic" if B.netlist_path(spec32, "magic").exists() else "schematic"
    return B.dut(spec32, kind)


@pytest.fixture(scope="module")
def fig32(spec32, dut32):
    return B.figures(spec32, dut32, run_root=build_root() / "bench" / f"test32_{dut32.kind}")


@pytest.mark.parametrize("corner", CORNERS)
def test_the_32_leg_columns_clk_to_out_and_precharge_equal_a_hand_bench(spec32, dut32, fig32, corner):
    """The targets' figures of the two-node column: its worst leg's clk-to-out at both corners, and the
    precharge of both dynamic nodes at slow (the later one is the figure)."""
    leg = fig32[f"clk_to_out_{corner}_leg"]
    n = spec32.legs
    pins1 = " ".join("leg" if i == leg else "off" for _ in "AB" for i in range(n))
    pins2 = " ".join(["vdd"] * 2 * n)
    b = own_bench("bench_col32.sp", corner, dut32, ("r1", "lo0", "lo1", "p0", "p1"),
             {"LEG": leg, "PINS1": pins1, "PINS2": pins2})
    assert same_ps(fig32[f"clk_to_out_{corner}_ps"], b["r1"] * 1e12)
    assert fig32[f"clk_to_out_{corner}_ps"] == max(fig32[f"clk_to_out_{corner}_per_leg"].values())
    if corner == "slow":
        vdd = S.CORNERS[corner][1]
        assert b["lo0"] < 0.1 * vdd and b["lo1"] < 0.1 * vdd, "both nodes discharged in the evaluate before"
        pre = {"DYN0": b["p0"] * 1e12, "DYN1": b["p1"] * 1e12}
        for k, v in pre.items():
            assert same_ps(fig32["precharge_slow_per_node"][k], v), k
        assert same_ps(fig32["precharge_slow_ps"], max(pre.values()))
    # the corners are not confused
    other = "slow" if corner == "typ" else "typ"
    assert apart_ps(fig32[f"clk_to_out_{other}_ps"], b["r1"] * 1e12)


# ------------------------------------------------------------------ the other one-node columns

ONE_NODE = ("col8_conv", "col16_conv", "col20_conv")

@pytest.fixture(scope="module", params=ONE_NODE)
def name1(request):
    return request.param


@pytest.fixture(scope="module")
def col1(name1):
    sp = S.load(B.ROOT / "specs" / f"{name1}.yaml")
    kind = "magic" if B.netlist_path(sp, "magic").exists() else "schematic"
    d = B.dut(sp, kind)
    return sp, d, B.figures(sp, d, run_root=build_root() / "bench" / f"test_{sp.name}_{d.kind}")


@pytest.mark.parametrize("corner", CORNERS)
def test_each_one_node_columns_clk_to_out_and_precharge_equal_a_hand_bench(col1, corner):
    """The targets' figures of the 8-, 16- and 20-leg columns: the worst leg's clk-to-out at both
    corners and the precharge at slow, each against its own bench."""
    sp, d, f = col1
    assert sp.halves == 1
    leg = f[f"clk_to_out_{corner}_leg"]
    n = sp.legs
    pins1 = " ".join("leg" if i == leg else "off" for _ in "AB" for i in range(n))
    pins2 = " ".join(["vdd"] * 2 * n)
    b = own_bench("bench_col1node.sp", corner, d, ("r1", "lo", "p"),
             {"CELL": sp.name, "LEGS": n, "LEG": leg, "PINS1": pins1, "PINS2": pins2}, tag=f"_{sp.name}")
    assert same_ps(f[f"clk_to_out_{corner}_ps"], b["r1"] * 1e12)
    assert f[f"clk_to_out_{corner}_ps"] == max(f[f"clk_to_out_{corner}_per_leg"].values())
    if corner == "slow":
        vdd = S.CORNERS[corner][1]
        assert b["lo"] < 0.1 * vdd, "the node discharged in the evaluate before"
        assert same_ps(f["precharge_slow_ps"], b["p"] * 1e12)
    other = "slow" if corner == "typ" else "typ"
    assert apart_ps(f[f"clk_to_out_{other}_ps"], b["r1"] * 1e12)
