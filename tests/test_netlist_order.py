"""One extraction gives one set of figures, whatever the order of its netlist's lines.

Magic writes the same coupling capacitors in another line order, under other names and some with their
terminals the other way round, from one extraction to the next.  The case c-bench-netlist-order
(tests/fixtures/cases/, copied from shared/cases/) holds two such extractions of dk_col20_conv and the
clk-to-out deck of leg 19 at typ as tests/test_bench.py wrote it at 26ffe61: ngspice 45 gave d19 =
227.99 ps on order_b and stopped ("Timestep too small ... voff#branch") on order_a.

The cause is the deck's abstol (1e-15 A): the current tolerance of Newton's test on VOFF's branch
current lay at the resolution with which ngspice can compute that current at the first time step (VOFF
drives 38 gates, ~0.1 pF at 1.2 V, and the step is 20 fs), so the verdict hung on the rounding of sums
whose order follows the netlist's lines.  The decks drokeep writes (drokeep.char.spice.OPTIONS) and the
benches under tests/benches (written apart from drokeep.char) now use abstol = 1e-12 A; the extraction is also written in one
fixed order (drokeep.signoff.pex.canonical_caps; tests/test_pex.py).  The case's own deck carries its
own options line, so it still stops on order_a: UNMET.md lists it.

Tolerances.  d19 = 228.0 ps is the figure doc/performance.md states to 0.1 ps: a run passes when it
lies within 0.05 ps of it (every value that rounds to 228.0, no other); that rejects a factor of 2
(456 / 114 ps) and the slow corner (361.5 ps).  No delay tolerance can tell this column's legs apart:
the case's deck with leg 0's, 1's, 10's, 18's or 19's pins on ON gave 227.98, 227.99, 227.98, 228.06
and 227.99 ps on order_b (abstol 1e-12, runs made while writing this file).  So a wrong leg is caught
by name: the result read is the deck's d19 (another leg's deck has none and is refused), and the deck
the project writes for the case must be the case's line for line but for the options (leg 18's, or
the slow corner's, is not).  Two orders of one extraction differ only by rounding (in runs made while
writing this file, under 1e-4 relative in every measure of the deck kinds tried, the clock-only VDD
charge near zero included; most equal to every printed digit): their figures must agree within
0.01 ps (50 times under tests/test_bench.py's 0.5 ps), 0.001 fF and 0.01 fJ, and the leakage currents
within 1e-4 of their value.
"""
import filecmp
import hashlib
import re
from pathlib import Path

import pytest

from drokeep import spec as S
from drokeep.char import arcs
from drokeep.char import bench as B
from drokeep.char import spice as SP
from drokeep.signoff import pex

from char_util import BENCHES, build_root, corner_subs, pins, run_text
from order_util import capacitors, other_lines, reordered

REPO = Path(__file__).resolve().parent.parent
CASE = REPO / "tests" / "fixtures" / "cases" / "c-bench-netlist-order"
SHARED_CASE = REPO.parent / "shared" / "cases" / "c-bench-netlist-order"
CASE_FILES = ("README.md", "deck_template.sp", "order_a.spice", "order_b.spice")
ORDERS = ("order_a", "order_b")
# a deliberate test bug (tests/cases/): the case's deck with an abstol no run can meet
NO_CONVERGENCE = REPO / "tests" / "cases" / "netlist_order" / "abstol_below_resolution.txt"

COLUMN = "col20_conv"
LEG, CORNER = 19, "typ"
D19_PS = 228.0           # doc/performance.md: dk_col20_conv, clk-to-out at typ, leg 19
TOL_D19_PS = 0.05        # half the last digit of the stated figure
TOL_ORDER_PS = 0.01      # two orders of one extraction, ps
TOL_ORDER_FF = 0.001     # ... fF
TOL_ORDER_FJ = 0.01      # ... fJ
TOL_ORDER_REL = 1e-4     # ... leakage currents, relative
SEEDS = (1, 2, 3)        # the reordered copies of the extracted column: a fixed count, fixed seeds


# ------------------------------------------------------------------------------- the gates

def is_d19(x_ps: float) -> bool:
    """d19 is the stated 228.0 ps: within 0.05 ps."""
    return abs(x_ps - D19_PS) <= TOL_D19_PS


def same_order_ps(x: float, ref: float) -> bool:
    return abs(x - ref) <= TOL_ORDER_PS


def same_order_ff(x: float, ref: float) -> bool:
    return abs(x - ref) <= TOL_ORDER_FF


def same_order_fj(x: float, ref: float) -> bool:
    return abs(x - ref) <= TOL_ORDER_FJ


def same_order_rel(x: float, ref: float) -> bool:
    return abs(x - ref) <= TOL_ORDER_REL * abs(ref)


@pytest.mark.parametrize("fn,ref,limit,relative", [
    (lambda x, _r: is_d19(x), D19_PS, TOL_D19_PS, False),
    (same_order_ps, 227.9877, TOL_ORDER_PS, False),
    (same_order_ff, 41.13, TOL_ORDER_FF, False),
    (same_order_fj, 156.0, TOL_ORDER_FJ, False),
    (same_order_fj, 0.0, TOL_ORDER_FJ, False),
    (same_order_rel, 1.5e-10, TOL_ORDER_REL, True),
], ids=["d19", "ps", "fF", "fJ", "fJ_near_zero", "leakage"])
def test_each_tolerance_passes_just_inside_and_fails_just_past_on_each_side(fn, ref, limit, relative):
    lim = limit * abs(ref) if relative else limit
    for s in (1, -1):
        assert fn(ref + s * 0.99 * lim, ref), (ref, s)
        assert not fn(ref + s * 1.01 * lim, ref), (ref, s)


def test_the_d19_gate_rejects_a_factor_of_two_and_the_slow_corner():
    assert is_d19(227.99)
    for x in (2 * D19_PS, D19_PS / 2, 361.5):
        assert not is_d19(x), x


# ------------------------------------------------------------------------------- the case's files

def test_the_case_copies_equal_the_shared_case_and_their_stated_digests():
    """The fixture copy stands in where shared/ is absent; where it is present the two must agree."""
    for f in CASE_FILES:
        assert (CASE / f).is_file(), f
    if SHARED_CASE.is_dir():
        assert sorted(p.name for p in SHARED_CASE.iterdir()) == sorted(CASE_FILES)
        for f in CASE_FILES:
            assert filecmp.cmp(CASE / f, SHARED_CASE / f, shallow=False), f
    stated = {}
    for ln in (CASE / "SOURCE.md").read_text().splitlines():
        t = ln.split()
        if len(t) == 2 and re.fullmatch(r"[0-9a-f]{64}", t[0]):
            stated[t[1]] = t[0]
    assert stated == {f: hashlib.sha256((CASE / f).read_bytes()).hexdigest() for f in CASE_FILES}


def test_the_two_netlists_hold_the_same_devices_and_capacitors_in_another_order():
    a, b = ((CASE / f"{o}.spice").read_text() for o in ORDERS)
    assert other_lines(a) == other_lines(b)
    assert capacitors(a) == capacitors(b)
    assert a != b


# ------------------------------------------------------------------------------- running the case

def case_deck(netlist_name: str, template: str = None) -> str:
    """The case's deck: its template with DUT (the include line's, not XDUT's) replaced by the netlist."""
    text = template if template is not None else (CASE / "deck_template.sp").read_text()
    out, n = re.subn(r"^\.include DUT$", f".include {netlist_name}", text, flags=re.M)
    assert n == 1, "the case's deck has no `.include DUT` line"
    return out


class NotConverged(AssertionError):
    """ngspice stopped: the transient did not converge (the run gives no figure)."""


def run_case(order: str, run_dir: Path, template: str = None) -> dict:
    """The case's deck on one of its netlists, with the kit's .spiceinit beside it (one thread)."""
    name = f"{order}.spice"
    try:
        return run_text("deck.sp", case_deck(name, template), run_dir,
                        {name: (CASE / name).read_text()}, ("d19", "p19_0"))
    except AssertionError as e:
        if re.search(r"(?i)timestep too small", str(e)):
            raise NotConverged(str(e)) from None
        raise


@pytest.fixture(scope="module")
def col20():
    return S.load(REPO / "specs" / f"{COLUMN}.yaml")


@pytest.mark.parametrize("order", [
    "order_b",
    pytest.param("order_a", marks=pytest.mark.xfail(
        strict=True, raises=NotConverged,
        reason="UNMET.md: the case c-bench-netlist-order's deck as given, on order_a "
               "(its own abstol=1e-15: ngspice 45 stops, Timestep too small)")),
])
def test_the_cases_deck_as_given_gives_228_ps_on_each_order(order):
    r = run_case(order, build_root() / "test" / "netlist_order" / f"case_{order}")
    assert is_d19(r["d19"] * 1e12), r["d19"] * 1e12
    assert r["p19_0"] > B.PRE_OK * S.CORNERS[CORNER][1], "DYN precharged before the evaluate"


def test_the_expected_failure_names_a_row_of_unmet():
    assert "the case c-bench-netlist-order's deck as given" in (REPO / "UNMET.md").read_text()


def _planted(text: str, patch: Path) -> str:
    lines = patch.read_text().splitlines()
    assert "deliberate test bug" in " ".join(lines[:3])
    find = next(ln.split(":", 1)[1].strip() for ln in lines if ln.startswith("find:"))
    repl = next(ln.split(":", 1)[1].strip() for ln in lines if ln.startswith("replace:"))
    assert text.count(find) == 1, find
    return text.replace(find, repl)


def test_a_run_that_cannot_converge_fails_and_gives_no_figure():
    template = _planted((CASE / "deck_template.sp").read_text(), NO_CONVERGENCE)
    with pytest.raises(NotConverged, match="(?i)timestep too small"):
        run_case("order_b", build_root() / "test" / "netlist_order" / "no_convergence", template)


# ------------------------------------------------------------------------------- the project's deck

def _norm(text: str) -> list:
    """A deck's lines with the model library's folder and the netlist's name left out."""
    out = []
    for ln in text.splitlines():
        ln = re.sub(r'^\.lib\s+"?(?:\S*/)?(cornerMOSlv\.lib)"?\s+', r".lib \1 ", ln)
        ln = re.sub(r"^\.include\s+\S+$", ".include DUT", ln)
        if ln.strip() and ln.strip().lower() != ".end":
            out.append(ln)
    return out


def deck_is_the_cases(text: str) -> bool:
    """The project's deck is the case's line for line, but for the options line, which is the project's."""
    case = _norm((CASE / "deck_template.sp").read_text())
    opts = [ln for ln in case if ln.startswith(".options")]
    assert len(opts) == 1
    return _norm(text) == [SP.OPTIONS if ln.startswith(".options") else ln for ln in case]


def _dut(spec, order: str):
    return B.prepare(spec, (CASE / f"{order}.spice").read_text(), "Magic (build/pex/dk_col20_conv.spice)", "magic")


def test_the_projects_deck_for_the_case_is_the_cases_deck_with_the_projects_options(col20):
    assert "abstol=1e-15" in (CASE / "deck_template.sp").read_text() and "abstol=1e-12" in SP.OPTIONS
    for order in ORDERS:
        d = _dut(col20, order)
        assert deck_is_the_cases(SP.deck_text(B.clk_to_out_deck(col20, CORNER, d, LEG)))
        # another leg's deck, or the other corner's, is not the case's
        assert not deck_is_the_cases(SP.deck_text(B.clk_to_out_deck(col20, CORNER, d, 18)))
        assert not deck_is_the_cases(SP.deck_text(B.clk_to_out_deck(col20, "slow", d, LEG)))


def test_the_projects_deck_gives_228_ps_on_both_orders_of_the_case(col20):
    got = {}
    for order in ORDERS:
        deck = B.clk_to_out_deck(col20, CORNER, _dut(col20, order), LEG)
        r = SP.run(deck, build_root() / "test" / "netlist_order" / f"project_{order}")
        got[order] = r[f"d{LEG}"] * 1e12
        assert is_d19(got[order]), (order, got[order])
    assert same_order_ps(got["order_a"], got["order_b"]), got


def test_both_orders_of_the_case_are_written_as_one_text():
    a, b = (pex.canonical_caps((CASE / f"{o}.spice").read_text()) for o in ORDERS)
    assert a == b


# ------------------------------------------------------------------------------- any order, every deck

@pytest.fixture(scope="module")
def extracted(col20):
    p = B.netlist_path(col20, "magic")
    assert p.is_file(), f"no extracted {col20.name} at {p}: run `make pex` first"
    return p.read_text()


def _lib_col_arc(spec, text: str, run_dir: Path) -> dict:
    """tests/benches/lib_col_arc.sp (written apart from drokeep.char): every input but A0, B0 on one
    source, as the case's VOFF; delays and transitions in ps."""
    subs = {**corner_subs(CORNER), "SLEW": spec.slews_ns[0], "LOAD": spec.loads_pf[0], "CELL": spec.name,
            "PINS": pins(text, spec.name, {"CLK": "clk", "A0": "on", "B0": "on", "OUT": "out", "VDD": "vdd",
                                           "VSS": "vss"})}
    deck = (BENCHES / "lib_col_arc.sp").read_text()
    for k, v in subs.items():
        deck = deck.replace("{{" + k + "}}", str(v))
    r = run_text("lib_col_arc.sp", deck, run_dir, {"dut.spice": text}, ("d_rise", "d_fall", "t_rise", "t_fall"))
    return {k: v * 1e12 for k, v in r.items()}


def _char(spec, text: str, run_dir: Path) -> tuple:
    """drokeep.char's CLK->OUT deck at its first slew and load (ps) and its leakage deck (A)."""
    ctx = arcs.Ctx(spec, CORNER, text, "extracted", run_dir)
    t = SP.run(arcs._timing_deck(ctx, 0, 0), run_dir / "timing")
    k = SP.run(arcs._leak_deck(ctx), run_dir / "leak")
    return ({m: v * 1e12 for m, v in t.items() if m.split("_")[1] in ("dr", "df", "tr", "tf")},
            {m: v for m, v in k.items() if m.split("_")[1] in ("d", "s")})


def _all(spec, text: str, tag: str) -> dict:
    root = build_root() / "test" / "netlist_order" / f"any_{tag}"
    fig = B.figures(spec, text, "reordered", "magic", run_root=root / "bench", jobs=SP.default_jobs())
    timing, leak = _char(spec, text, root / "char")
    return {"bench": fig, "hand": _lib_col_arc(spec, text, root / "hand"), "timing": timing, "leak": leak}


def _differences(got: dict, ref: dict) -> list:
    bad = []
    fg, fr = got["bench"], ref["bench"]
    for c in ("typ", "slow"):
        for leg, v in fr[f"clk_to_out_{c}_per_leg"].items():
            if not same_order_ps(fg[f"clk_to_out_{c}_per_leg"][leg], v):
                bad.append(f"clk-to-out {c} leg {leg}")
    for n, v in fr["precharge_slow_per_node"].items():
        if not same_order_ps(fg["precharge_slow_per_node"][n], v):
            bad.append(f"precharge {n}")
    for n, c in fr["dyn_cap_typ"].items():
        for k in ("total_ff", "wiring_ff", "gate_ff"):
            if not same_order_ff(fg["dyn_cap_typ"][n][k], c[k]):
                bad.append(f"{n} {k}")
    for k in ("energy_switch_typ_fj", "energy_clock_typ_fj", "energy_clk_input_switch_typ_fj",
              "energy_clk_input_typ_fj"):
        if not same_order_fj(fg[k], fr[k]):
            bad.append(k)
    for part in ("hand", "timing"):
        bad += [f"{part} {k}" for k, v in ref[part].items() if not same_order_ps(got[part][k], v)]
    bad += [f"leak {k}" for k, v in ref["leak"].items() if not same_order_rel(got["leak"][k], v)]
    return bad


def test_the_comparison_names_a_figure_that_moved():
    fig = {"clk_to_out_typ_per_leg": {0: 200.0}, "clk_to_out_slow_per_leg": {0: 300.0},
           "precharge_slow_per_node": {"DYN": 800.0}, "dyn_cap_typ": {"DYN": {"total_ff": 40.0, "wiring_ff": 15.0,
                                                                                "gate_ff": 3.0}},
           "energy_switch_typ_fj": 150.0, "energy_clock_typ_fj": 16.0, "energy_clk_input_switch_typ_fj": 19.0,
           "energy_clk_input_typ_fj": 16.0}
    ref = {"bench": fig, "hand": {"d_rise": 100.0}, "timing": {"l0_dr": 90.0}, "leak": {"k0_d": 1.5e-10}}
    assert _differences(ref, ref) == []
    import copy
    for path, value, name in ((("bench", "clk_to_out_slow_per_leg", 0), 300.02, "clk-to-out slow leg 0"),
                              (("bench", "dyn_cap_typ", "DYN", "gate_ff"), 3.002, "DYN gate_ff"),
                              (("bench", "energy_clock_typ_fj"), 16.02, "energy_clock_typ_fj"),
                              (("hand", "d_rise"), 99.98, "hand d_rise"),
                              (("leak", "k0_d"), 1.5003e-10, "leak k0_d")):
        got = copy.deepcopy(ref)
        d = got
        for k in path[:-1]:
            d = d[k]
        d[path[-1]] = value
        assert _differences(got, ref) == [name]


@pytest.fixture(scope="module")
def reference(col20, extracted):
    return _all(col20, extracted, "extracted")


@pytest.mark.parametrize("seed", SEEDS)
def test_every_affected_deck_gives_the_same_figures_on_another_order_of_the_extraction(col20, extracted,
                                                                                      reference, seed):
    """The bench's decks (clk-to-out of every measured leg at typ and slow, precharge, DYN capacitance,
    energy), the lib_col_arc bench (written apart from drokeep.char), and drokeep.char's CLK->OUT and leakage decks, on the
    extracted dk_col20_conv with its capacitors in another order (fixed seed): every run converges and
    every figure equals the extraction's own."""
    text = reordered(extracted, seed)
    assert capacitors(text) == capacitors(extracted) and text != extracted
    assert _differences(_all(col20, text, f"seed{seed}"), reference) == []
