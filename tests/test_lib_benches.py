"""Every Liberty entry type of every column at both corners against benches of its own, and damaged
copies of the committed Liberty that those benches must catch.

The benches (tests/benches/lib_table_*.sp, filled and run by tests/lib_bench_util.py) are decks written
apart from drokeep.char; they include the column netlist the committed Liberty states it was
characterized on and reproduce each figure from its definition (drokeep/char/arcs.py's module text and
the Liberty header): CLK->OUT delays and transitions and OUT's internal energy at every slew x load
point, each the worst (largest) over the probed legs, each leg simulated alone on (the legs by the
tests' own rule, char_util.probed_legs, which the header must name; the worst taken here), pin CLK's
energy at every CLK slew, every pin's rise and fall capacitance, the three leakage states, each the worst
over the data states its `when` covers (found by the bench's own search, tests/lib_bench_util.py: every
number of legs on, every leg at each other level around the worst, a fixed-seed sample of mixed states;
none may leak more than the Liberty's figure), the data state the Liberty's header names for each, and
the largest of the three, and setup and hold at every CLK slew.  The benches run once per column (both
corners) and give one dict per corner; complaints(liberty_text, bench) judges a Liberty text against it
(an empty list: it agrees).  Every table is compared at all its entries (the four corners and the
middle of each 3 x 3 table among them).

A constraint cannot be read off a bench: for each kind, pin kind (A, B) and CLK slew, the bench probes
the probed leg whose own bound set the table's value (build/char's constraint_legs: the table is the
worst over the probed legs) DLT past the committed value (it must pass) and DLT before it (it must
fail).  That gives a bracket [fail end, pass end] around the leg's bound, and a Liberty agrees when its
value lies inside (fail end < value <= pass end).  Setup fall and hold pass when OUT's peak stays under
the column spec's vout_noise (read from its YAML here); setup rise when the clk-to-out is at most 10 %
over a datum 0.8 ns early.

Tolerances (bench against Liberty: |Liberty - bench| <= max(rel * |bench|, abs)), and why:
- time (delays, transitions): max(1 %, 1 ps).  Bench and characterizer differ in their time steps
  (5 ps against 10 ps) and edge times: delays agree within 0.15 %, transitions within 0.85 % (0.6 ps).
  Rise and fall delays lie 28 % or more apart, the transitions a factor 1.8, the fast-slew-large-load
  and slow-slew-small-load entries of a delay table (which trade places when its axes are swapped)
  2.5 % or more: each is caught, and so are a factor 2 and a half.
- energy: max(1 %, 0.05 fJ).  The integrals run over windows of the same definition (2.5 ns from 20 ps
  before each ramp): they agree within 0.45 % (0.03 fJ, pin CLK's 4-13 fJ).  OUT's rise and fall
  energies part by 3 % or more at some entry of every table (on the 16- and 20-leg columns they cross,
  within 0.1 % at one entry: a swap of the tables is caught where they part); pin CLK's differ in sign.
- capacitance: max(0.5 %, 0.01 fF).  Same definition, agreement within 0.11 %; a B pin's rise and fall
  capacitance lie 16 % or more apart, CLK's 1.3 %, an A pin's up to 5 % (the swap is shown on the pin
  where they part most).
- leakage: max(0.5 %, 0.01 pW).  The same DC points: agreement within 0.01 %; the three states' worsts
  lie 13 % or more apart (dk_col4_conv typ, precharge and every leg off), the worst every leg off 1.7x
  or more over every input low.  NOT_OVER = max(0.05 %, 0.01 pW): a data state the bench simulated may
  leak at most that much over the Liberty's figure (the two simulators' agreement, with room).
- constraints: DLT = 1.5 ps either side of the committed value: the characterizer's search ends on a
  bracket under 0.78 ps whose passing end it reports, and the benches' time steps and edge times move
  a bound by under 0.5 ps.  The probed legs of one pin kind often lie within 1 ps of each other (then
  min for max cannot be told from physics); the 32-leg column's halves part by 5-15 ps in hold.
"""
import re

import pytest
import yaml

from drokeep import spec as S
from char_util import (build_root, dut_for, ensure_regenerated, figures, lib_path, library as library_once,
                       probed_legs, worst_over_legs)
import lib_bench_util as U

CORNERS = list(S.CORNERS)
TOL = {"time": (0.01, 0.001),        # ns
       "energy": (0.01, 0.00005),    # pJ
       "cap": (0.005, 0.00001),      # pF
       "leakage": (0.005, 0.01)}     # pW
# a data state the bench simulated may leak at most this much over the Liberty's worst (rel, pW): the same
# DC points agree within 0.01 % between the bench and the characterizer
NOT_OVER = (0.0005, 0.01)
DLT = U.DLT
ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
FAMILIES = ("arc", "power", "capacitance", "leakage", "setup_rise", "setup_fall", "hold_rise")


def agrees(lib_value: float, bench_value: float, tol) -> bool:
    """|Liberty - bench| <= max(rel * |bench|, abs)."""
    rel, ab = tol
    return abs(lib_value - bench_value) <= max(rel * abs(bench_value), ab)


def not_over(x: float, limit: float) -> bool:
    """A data state's leakage x lies at or under the Liberty's worst, within NOT_OVER."""
    return x <= limit + max(NOT_OVER[0] * abs(limit), NOT_OVER[1])


def inside(value: float, bracket: dict) -> bool:
    """The value lies in the bench's bracket: over its fail end, at most its pass end."""
    a, b = bracket["fail"], bracket["pass"]
    return a is not None and b is not None and a < value <= b


# ------------------------------------------------------------------------------------ the judge

def _num(x):
    return f"{x:.6g}" if isinstance(x, float) else str(x)


def _cmp(out, head, what, lib_value, bench_value, tol):
    if lib_value is None:
        out.append(f"{head} {what}: not in the Liberty")
    elif not agrees(lib_value, bench_value, tol):
        out.append(f"{head} {what}: Liberty {_num(lib_value)}, bench {_num(bench_value)} "
                   f"(tolerance {tol[0] * 100:g} % or {tol[1]:g})")


def _tables(lib, pin, kinds, group="timing"):
    """{table kind: [table groups]} of the groups related to CLK on a pin (whatever their timing_type)."""
    got = {k: [] for k in kinds}
    for g in pin.sub(group):
        if g.attrs.get("related_pin") == "CLK":
            for k in kinds:
                got[k] += g.sub(k)
    return got


def _table(lib, g, out, head, what):
    """The table of group g, or None with a complaint when it does not read (shape, indexes, template)."""
    try:
        return U.table(lib, g)
    except (AssertionError, KeyError, ValueError) as e:
        out.append(f"{head} {what}: the table does not read: {e}")
        return None


def _arc(lib, cell, b, head):
    out = []
    pins = cell.sub("pin", "OUT")
    if len(pins) != 1:
        return [f"{head}: {len(pins)} pins OUT"]
    for kind, gs in _tables(lib, pins[0], ARC_TABLES).items():
        if len(gs) != 1:
            out.append(f"{head} OUT {kind}: {len(gs)} tables related to CLK")
            continue
        t = _table(lib, gs[0], out, head, f"OUT {kind}")
        for (s, c), f in (b["arc"].items() if t else ()):
            _cmp(out, head, f"OUT {kind} [slew {s}, load {c}]", U.entry(t, slew=s, load=c), f[kind], TOL["time"])
    return out


def _power(lib, cell, b, head):
    out = []
    pins = {p: cell.sub("pin", p) for p in ("OUT", "CLK")}
    for p, found in pins.items():
        if len(found) != 1:
            return [f"{head}: {len(found)} pins {p}"]
    for kind in ("rise_power", "fall_power"):
        # OUT's: the arc's edges, related to CLK; pin CLK's own: related to no other pin
        gs = {"OUT": _tables(lib, pins["OUT"][0], (kind,), "internal_power")[kind],
              "CLK": [t for g in pins["CLK"][0].sub("internal_power") if not g.attrs.get("related_pin")
                      for t in g.sub(kind)]}
        for p, found in gs.items():
            if len(found) != 1:
                out.append(f"{head} {p} {kind}: {len(found)} internal_power tables")
                continue
            t = _table(lib, found[0], out, head, f"{p} {kind}")
            if t is None:
                continue
            if p == "OUT":
                for (s, c), f in b["arc"].items():
                    _cmp(out, head, f"OUT {kind} [slew {s}, load {c}]", U.entry(t, slew=s, load=c), f[kind],
                         TOL["energy"])
            else:
                for s, f in b["clk_power"].items():
                    _cmp(out, head, f"CLK {kind} [slew {s}]", U.entry(t, slew=s), f[kind], TOL["energy"])
    return out


def _float(x):
    try:
        return float(x)
    except (TypeError, ValueError):
        return None


def _capacitance(lib, cell, b, head):
    out = []
    for p, f in b["cap"].items():
        pins = cell.sub("pin", p)
        if len(pins) != 1:
            out.append(f"{head}: {len(pins)} pins {p}")
            continue
        a = pins[0].attrs
        _cmp(out, head, f"{p} rise_capacitance", _float(a.get("rise_capacitance")), f["rise"], TOL["cap"])
        _cmp(out, head, f"{p} fall_capacitance", _float(a.get("fall_capacitance")), f["fall"], TOL["cap"])
        # the pin's one figure: the mean of its edges (as the Liberty writer states it)
        _cmp(out, head, f"{p} capacitance", _float(a.get("capacitance")), (f["rise"] + f["fall"]) / 2, TOL["cap"])
    return out


when_holds = U.when_holds


def _leakage(lib, cell, b, head):
    """Each leakage_power: its `when` holds in one bench state; its value is that state's worst (the
    bench's own search); no data state the bench simulated there leaks more (NOT_OVER); the data state
    the Liberty's header names for it is the one benched, at its value.  cell_leakage_power: the largest
    of the bench's worsts."""
    out = []
    covered = {st: 0 for st in b["leakage"]}
    named = getattr(lib, "leak_states", {}).get(b["cell"], {})
    for g in cell.sub("leakage_power"):
        w = g.attrs.get("when")
        if w is None:
            out.append(f"{head} leakage_power without when")
            continue
        try:
            states = [st for st, f in b["leakage"].items() if when_holds(w, f["levels"])]
        except AssertionError as e:
            out.append(f"{head} leakage_power when {w}: {e}")
            continue
        if len(states) != 1:
            out.append(f"{head} leakage_power when {w}: holds in {len(states)} bench states {states}")
            continue
        st = states[0]
        covered[st] += 1
        f, v = b["leakage"][st], _float(g.attrs.get("value"))
        _cmp(out, head, f"leakage_power when {w} ({st}, the worst data state)", v, f["value"], TOL["leakage"])
        if v is not None:
            over = [(x, s) for s, x in f["seen"].items() if not not_over(x, v)]
            if over:
                x, s = max(over)
                out.append(f"{head} leakage_power when {w}: {len(over)} of the bench's {len(f['seen'])} data "
                           f"states leak more than the Liberty's {_num(v)}, up to {_num(x)} in {''.join(s)}")
        if w not in named:
            out.append(f"{head} leakage_power when {w}: the header names no data state")
        elif w not in b["leak_named"] or named[w] != b["leak_named"][w][0]:
            out.append(f"{head} leakage_power when {w}: the header names a data state the bench did not "
                       f"simulate: {named[w]}")
        else:
            _cmp(out, head, f"leakage_power when {w} at the header's data state", v, b["leak_named"][w][1],
                 TOL["leakage"])
    for st, n in covered.items():
        if n != 1:
            out.append(f"{head} leakage state {st}: {n} leakage_power groups")
    worst = max(f["value"] for f in b["leakage"].values())
    _cmp(out, head, "cell_leakage_power (the largest state's worst)", _float(cell.attrs.get("cell_leakage_power")),
         worst, TOL["leakage"])
    return out


def _constraint(kind):
    def judge(lib, cell, b, head):
        out = []
        ttype, tkind, _ = U.CKINDS[kind]
        for p in b["data_pins"]:
            try:
                t = U.constraint_table(lib, b["cell"], p, kind)
            except (AssertionError, KeyError, ValueError) as e:
                out.append(f"{head} {p} {ttype} {tkind}: the table does not read: {e}")
                continue
            if t is None:
                out.append(f"{head} {p} {ttype} {tkind}: no single table related to CLK")
                continue
            for s in b["slews"]:
                br = b["constraints"][(kind, p[0], s)]
                v = U.entry(t, data_slew=b["data_slew"], slew=s)
                what = f"{p} {ttype} {tkind} [CLK slew {s}]"
                if v is None:
                    out.append(f"{head} {what}: not in the Liberty")
                elif not inside(v, br):
                    out.append(f"{head} {what}: Liberty {_num(v)} outside the bench's bracket "
                               f"[fail {_num(br['fail'])}, pass {_num(br['pass'])}] of {br['pin']}")
        return out
    return judge


JUDGES = {"arc": _arc, "power": _power, "capacitance": _capacitance, "leakage": _leakage,
          **{k: _constraint(k) for k in U.CKINDS}}


def complaints(liberty_text: str, bench: dict, families=FAMILIES) -> list:
    """Everything in the Liberty text that disagrees with one column-corner's bench (empty: agrees)."""
    head = f"{bench['cell']} {bench['corner']}"
    try:
        lib = U.parse_liberty(liberty_text)
    except AssertionError as e:
        return [f"{head}: the Liberty does not read: {e}"]
    lib.leak_states = U.header_states(liberty_text)
    cells = lib.sub("cell", bench["cell"])
    if len(cells) != 1:
        return [f"{head}: {len(cells)} cells named {bench['cell']}"]
    out = []
    for f in families:
        out += JUDGES[f](lib, cells[0], bench, head)
    return out


# ------------------------------------------------------------------------------------ the benches

@pytest.fixture(scope="module", params=S.COLUMNS)
def col(request):
    """One column's benches at both corners: (spec, {corner: bench}), run when its tests first ask
    (each column's tests may run on a worker of their own: tests/conftest.py SPLIT_BY_COLUMN)."""
    spec = next(s for s in library_once() if s.source.endswith(f"{request.param}.yaml"))
    ensure_regenerated(library_once())
    out = {}
    for c in CORNERS:
        out[c] = U.bench(spec, c, dut_for(spec, c), lib_path(c).read_text(), figures(spec, c)["constraint_legs"],
                         build_root() / "libbench" / f"{spec.name}_{c}")
    return spec, out


def committed_text(corner: str) -> str:
    return lib_path(corner).read_text()


@pytest.mark.parametrize("family", FAMILIES)
@pytest.mark.parametrize("corner", CORNERS)
def test_the_committed_liberty_agrees_with_every_bench(col, corner, family):
    spec, b = col
    bad = complaints(committed_text(corner), b[corner], (family,))
    assert not bad, "\n".join(bad)


def test_every_pin_and_every_slew_load_point_is_benched(col):
    spec, b = col
    for c in CORNERS:
        x = b[c]
        assert sorted(x["arc"]) == sorted((s, l) for s in spec.slews_ns for l in spec.loads_pf)
        # every point with each probed leg alone on: one or more legs of each dynamic node
        assert x["legs"] == probed_legs(spec)
        per_node = spec.legs // spec.halves
        assert {leg // per_node for leg in x["legs"]} == set(range(spec.halves))
        assert all(sorted(v) == x["legs"] for v in x["arc_legs"].values())
        assert sorted(x["clk_power"]) == sorted(spec.slews_ns)
        assert sorted(x["cap"]) == sorted(["CLK"] + [f"{k}{i}" for k in "AB" for i in range(spec.legs)])
        assert sorted(x["constraints"]) == sorted((kd, k, s) for kd in U.CKINDS for k in "AB" for s in spec.slews_ns)
        assert x["vout_noise"] == yaml.safe_load(open(spec.source))["vout_noise"]


# ------------------------------------------------------------------------- damaged copies

def _rows(g):
    return [U.numbers(r) for r in g.complex["values"]]


def _set_rows(text: str, g, rows) -> str:
    """The text with table group g's values replaced by rows."""
    seg = text[g.start:g.end]
    m = re.search(r"\bvalues\s*\(.*?\)\s*;", seg, re.S)
    assert m, f"{g}: no values"
    new = "values (" + ", ".join('"' + ", ".join(f"{v:.6g}" for v in r) + '"' for r in rows) + ");"
    return text[:g.start] + seg[:m.start()] + new + seg[m.end():] + text[g.end:]


def _edit(text: str, find, change) -> str:
    """Parse the text, find one table group (find(lib) -> group), replace its rows by change(rows)."""
    g = find(U.parse_liberty(text))
    return _set_rows(text, g, change(_rows(g)))


def _cell(lib, b):
    return lib.sub("cell", b["cell"])[0]


def _out_table(b, kind, group="timing"):
    def find(lib):
        gs = _tables(lib, _cell(lib, b).sub("pin", "OUT")[0], (kind,), group)[kind]
        assert len(gs) == 1, (kind, gs)
        return gs[0]
    return find


def _clk_power(b, kind):
    def find(lib):
        pin = _cell(lib, b).sub("pin", "CLK")[0]
        gs = [t for g in pin.sub("internal_power") if not g.attrs.get("related_pin") for t in g.sub(kind)]
        assert len(gs) == 1
        return gs[0]
    return find


def _constraint_table(b, pin, kind):
    def find(lib):
        ttype, tkind, _ = U.CKINDS[kind]
        gs = [t for g in _cell(lib, b).sub("pin", pin)[0].sub("timing")
              if g.attrs.get("related_pin") == "CLK" and g.attrs.get("timing_type") == ttype for t in g.sub(tkind)]
        assert len(gs) == 1 and U.table(lib, gs[0])["axes"] == ("data_slew", "slew"), gs
        return gs[0]
    return find


def _swap_rows(text, find_a, find_b):
    ra, rb = _rows(find_a(U.parse_liberty(text))), _rows(find_b(U.parse_liberty(text)))
    text = _edit(text, find_a, lambda _: rb)
    return _edit(text, find_b, lambda _: ra)


def _new_complaints(b, corner, damaged):
    """The complaints the damaged text adds to those of the committed one."""
    before = set(complaints(committed_text(corner), b))
    return [c for c in complaints(damaged, b) if c not in before]


def _caught(b, corner, damaged, *names):
    new = _new_complaints(b, corner, damaged)
    assert damaged != committed_text(corner)
    for n in names:
        assert any(n in c for c in new), f"no complaint names {n!r}; new complaints: {new[:6]}"


def _at(b, which):
    """(slew, load) of a named point: mid, or a corner of the table like (0, -1)."""
    s, l = b["slews"], b["loads"]
    if which == "mid":
        return len(s) // 2, len(l) // 2
    return which[0] % len(s), which[1] % len(l)


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("corner", CORNERS)
def test_a_delay_table_with_its_slew_and_load_axes_swapped_is_caught(col, corner, kind):
    """Values transposed under unchanged indexes: the slow-slew-small-load corner and the
    fast-slew-large-load corner trade places (they lie 2.5 % or more apart)."""
    _, b = col
    damaged = _edit(committed_text(corner), _out_table(b[corner], kind), lambda r: [list(x) for x in zip(*r)])
    s, l = b[corner]["slews"], b[corner]["loads"]
    _caught(b[corner], corner, damaged, f"OUT {kind} [slew {s[0]}, load {l[-1]}]", f"OUT {kind} [slew {s[-1]}, load {l[0]}]")


@pytest.mark.parametrize("kind", ["setup_rise", "setup_fall"])
@pytest.mark.parametrize("corner", CORNERS)
def test_a_setup_entry_at_the_fastest_clk_slew_holding_the_middle_slews_value_is_caught(col, corner, kind):
    """On A0 (every pin is judged): the fast slew's setup lies 20 ps or more from the middle one's."""
    _, b = col
    mid = len(b[corner]["slews"]) // 2

    def change(r):
        r = [list(x) for x in r]
        r[0][0] = r[0][mid]
        return r
    damaged = _edit(committed_text(corner), _constraint_table(b[corner], "A0", kind), change)
    ttype, tkind, _ = U.CKINDS[kind]
    _caught(b[corner], corner, damaged, f"A0 {ttype} {tkind} [CLK slew {b[corner]['slews'][0]}]")


@pytest.mark.parametrize("factor,kind,where", [(2.0, "cell_rise", "mid"), (0.5, "cell_fall", (-1, -1)),
                                               (2.0, "fall_transition", (0, 0)), (0.5, "rise_transition", "mid")])
@pytest.mark.parametrize("corner", CORNERS)
def test_a_delay_or_transition_doubled_or_halved_is_caught(col, corner, factor, kind, where):
    _, b = col
    i, j = _at(b[corner], where)

    def change(r):
        r = [list(x) for x in r]
        r[i][j] *= factor
        return r
    damaged = _edit(committed_text(corner), _out_table(b[corner], kind), change)
    _caught(b[corner], corner, damaged, f"OUT {kind} [slew {b[corner]['slews'][i]}, load {b[corner]['loads'][j]}]")


@pytest.mark.parametrize("corner", CORNERS)
def test_cell_rise_and_cell_fall_swapped_is_caught(col, corner):
    """The evaluate edge for the precharge edge (28 % or more apart)."""
    _, b = col
    damaged = _swap_rows(committed_text(corner), _out_table(b[corner], "cell_rise"), _out_table(b[corner], "cell_fall"))
    _caught(b[corner], corner, damaged, "OUT cell_rise", "OUT cell_fall")


@pytest.mark.parametrize("corner", CORNERS)
def test_rise_transition_in_place_of_fall_transition_is_caught(col, corner):
    _, b = col
    rise = _rows(_out_table(b[corner], "rise_transition")(U.parse_liberty(committed_text(corner))))
    damaged = _edit(committed_text(corner), _out_table(b[corner], "fall_transition"), lambda _: rise)
    _caught(b[corner], corner, damaged, "OUT fall_transition")


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_rise_and_fall_constraints_swapped_is_caught(col, corner):
    """The datum's edge (sense) swapped: a rising datum's push-out bound for a falling datum's noise
    bound, on A0 and B0 (they lie 97 ps or more apart)."""
    _, b = col
    text = committed_text(corner)
    for p in ("A0", "B0"):
        text = _swap_rows(text, _constraint_table(b[corner], p, "setup_rise"),
                          _constraint_table(b[corner], p, "setup_fall"))
    _caught(b[corner], corner, text, "A0 setup_rising rise_constraint", "A0 setup_rising fall_constraint",
            "B0 setup_rising rise_constraint", "B0 setup_rising fall_constraint")


@pytest.mark.parametrize("corner", CORNERS)
def test_hold_holding_the_setup_values_is_caught(col, corner):
    """Setup rise for hold on A0 and B1 (they lie 5.8 ps or more apart at every CLK slew)."""
    _, b = col
    text = committed_text(corner)
    for p in ("A0", "B1"):
        setup = _rows(_constraint_table(b[corner], p, "setup_rise")(U.parse_liberty(text)))
        text = _edit(text, _constraint_table(b[corner], p, "hold_rise"), lambda _, s=setup: s)
    _caught(b[corner], corner, text, "A0 hold_falling rise_constraint", "B1 hold_falling rise_constraint")


@pytest.mark.parametrize("corner", CORNERS)
def test_a_constraint_table_holding_the_best_probed_leg_instead_of_the_worst_is_caught(col, corner):
    """Every pin of one kind takes, slew by slew, the smallest of the probed legs' bounds (build/char)
    instead of the largest, for the constraint kind and pin kind where the probed legs part most.  On
    one dynamic node the probed legs often lie within 1-2 ps (the search's resolution plus the bench's
    steps): where even the widest spread stays within DLT the two tables cannot be told apart by
    physics: there the test states that spread and ends (no table could tell them apart); the 32-leg
    column's halves part by 5-15 ps in hold, and every column's at slow."""
    spec, b = col
    legs = figures(spec, corner)["constraint_legs"]
    n = len(b[corner]["slews"])

    def spread(kind, k):
        per = [v for p, v in legs[kind].items() if p[0] == k]
        return [max(x[i] for x in per) - min(x[i] for x in per) for i in range(n)]
    kind, k = max(((kd, k) for kd in U.CKINDS for k in "AB"), key=lambda kk: max(spread(*kk)))
    widest = spread(kind, k)
    if max(widest) <= DLT:
        # best and worst lie within the bench's own step: nothing to tell apart at this column and corner
        assert min(widest) >= 0
        return
    best = [min(v[i] for p, v in legs[kind].items() if p[0] == k) for i in range(n)]
    text = committed_text(corner)
    for p in [q for q in b[corner]["data_pins"] if q[0] == k]:
        text = _edit(text, _constraint_table(b[corner], p, kind), lambda _: [list(best)])
    ttype, tkind, _ = U.CKINDS[kind]
    names = [f"{p} {ttype} {tkind} [CLK slew {b[corner]['slews'][i]}]" for p in (f"{k}0", f"{k}{spec.legs - 1}")
             for i in range(n) if widest[i] > DLT]
    _caught(b[corner], corner, text, *names)


@pytest.mark.parametrize("corner", CORNERS)
def test_rise_and_fall_capacitance_swapped_is_caught(col, corner):
    """On the pin whose edges part most (a B pin: 16 % or more; CLK's lie 1.3 % apart, an A pin's up
    to 5 %: the swap is shown where it is seen best)."""
    _, b = col
    caps = b[corner]["cap"]
    p = max(caps, key=lambda q: abs(caps[q]["rise"] - caps[q]["fall"]) / caps[q]["rise"])
    text = committed_text(corner)
    lib = U.parse_liberty(text)
    g = _cell(lib, b[corner]).sub("pin", p)[0]
    seg = text[g.start:g.end]
    r, f = g.attrs["rise_capacitance"], g.attrs["fall_capacitance"]
    seg = re.sub(r"\brise_capacitance\s*:\s*[^;]+;", "rise_capacitance : @F@;", seg, count=1)
    seg = re.sub(r"\bfall_capacitance\s*:\s*[^;]+;", f"fall_capacitance : {r};", seg, count=1)
    damaged = text[:g.start] + seg.replace("@F@", f) + text[g.end:]
    _caught(b[corner], corner, damaged, f"{p} rise_capacitance", f"{p} fall_capacitance")


def _leak_groups(text, b):
    return {g.attrs["when"]: g for g in _cell(U.parse_liberty(text), b).sub("leakage_power")}


def _set_attr(text, g, name, value):
    seg = text[g.start:g.end]
    seg, n = re.subn(rf"\b{name}\s*:\s*[^;]+;", f"{name} : {value};", seg, count=1)
    assert n == 1
    return text[:g.start] + seg + text[g.end:]


@pytest.mark.parametrize("pair", [(0, 1), (0, 2), (1, 2)])
@pytest.mark.parametrize("corner", CORNERS)
def test_a_leakage_state_swapped_with_another_is_caught(col, corner, pair):
    """Every pair of the three states (their worsts lie 13 % or more apart)."""
    _, b = col
    text = committed_text(corner)
    whens = sorted(_leak_groups(text, b[corner]))
    wa, wb = whens[pair[0]], whens[pair[1]]
    va, vb = (_leak_groups(text, b[corner])[w].attrs["value"] for w in (wa, wb))
    text = _set_attr(text, _leak_groups(text, b[corner])[wa], "value", vb)
    text = _set_attr(text, _leak_groups(text, b[corner])[wb], "value", va)
    _caught(b[corner], corner, text, f"leakage_power when {wa} ", f"leakage_power when {wb} ")


@pytest.mark.parametrize("corner", CORNERS)
def test_cell_leakage_power_holding_the_smallest_state_is_caught(col, corner):
    _, b = col
    text = committed_text(corner)
    low = min(_leak_groups(text, b[corner]).values(), key=lambda g: float(g.attrs["value"])).attrs["value"]
    cell = _cell(U.parse_liberty(text), b[corner])
    seg = text[cell.start:cell.end]
    seg, n = re.subn(r"\bcell_leakage_power\s*:\s*[^;]+;", f"cell_leakage_power : {low};", seg, count=1)
    assert n == 1
    _caught(b[corner], corner, text[:cell.start] + seg + text[cell.end:], "cell_leakage_power")


WHEN_OF = {"PRE": "!CLK", "EOFF": "CLK&!OUT", "EON": "CLK&OUT"}    # the committed Liberty's `when` of each


def _leak_group(text, b, st):
    """The committed Liberty's leakage_power group whose `when` holds in bench state st."""
    gs = [g for g in _cell(U.parse_liberty(text), b).sub("leakage_power")
          if when_holds(g.attrs["when"], b["leakage"][st]["levels"])]
    assert len(gs) == 1, gs
    return gs[0]


@pytest.mark.parametrize("st", list(U.LEAK_BENCH))
@pytest.mark.parametrize("corner", CORNERS)
def test_a_leakage_figure_holding_the_fixed_data_states_value_is_caught(col, corner, st):
    """The figure as it was measured before it was the worst: every input low (precharge, every leg
    off), leg 0 alone on (OUT high).  Where the two lie within the tolerance of each other (with OUT high
    on one dynamic node, DYN is held low and no data state moves the figure by 0.01 pW), the test
    shows that every data state the bench simulated there lies that close to the worst, and ends."""
    _, b = col
    f, low = b[corner]["leakage"][st], b[corner]["leak_fixed"][st]
    if agrees(low, f["value"], TOL["leakage"]):
        assert st == "EON" and all(agrees(x, f["value"], TOL["leakage"]) for x in f["seen"].values())
        return
    text = committed_text(corner)
    w = _leak_group(text, b[corner], st).attrs["when"]
    _caught(b[corner], corner, _set_attr(text, _leak_group(text, b[corner], st), "value", f"{low:.6g}"),
            f"leakage_power when {w} ({st}, the worst data state)", f"leakage_power when {w} at the header's")


@pytest.mark.parametrize("st", list(U.LEAK_BENCH))
@pytest.mark.parametrize("corner", CORNERS)
def test_a_leakage_figure_holding_the_least_data_state_instead_of_the_worst_is_caught(col, corner, st):
    """Min for max over the data states the bench simulated; where they all lie within the tolerance of
    each other (OUT high on one dynamic node) the test shows it and ends."""
    _, b = col
    f = b[corner]["leakage"][st]
    least = min(f["seen"].values())
    if agrees(least, f["value"], TOL["leakage"]):
        assert st == "EON" and b[corner]["leak_fixed"]["EON"] <= f["value"]
        return
    text = committed_text(corner)
    g = _leak_group(text, b[corner], st)
    _caught(b[corner], corner, _set_attr(text, g, "value", f"{least:.6g}"),
            f"leakage_power when {g.attrs['when']} ({st}, the worst data state)",
            f"leakage_power when {g.attrs['when']}: ")


@pytest.mark.parametrize("corner", CORNERS)
def test_one_data_state_alone_over_the_liberty_figure_is_a_complaint(col, corner):
    """Every leg off: the worst state's per-leg neighbours leak 3 % or more less than it, so a figure
    just under the worst (inside the comparison tolerance, past NOT_OVER) has that one state alone over
    it; just inside NOT_OVER it is no complaint."""
    _, b = col
    f = b[corner]["leakage"]["EOFF"]
    top = f["value"]
    text = committed_text(corner)
    g = _leak_group(text, b[corner], "EOFF")
    at = top / (1 + NOT_OVER[0]) if NOT_OVER[0] * top / (1 + NOT_OVER[0]) >= NOT_OVER[1] else top - NOT_OVER[1]
    past, inside_ = at - 0.01 * (top - at), at + 0.01 * (top - at)
    assert not not_over(top, past) and not_over(top, inside_) and agrees(past, top, TOL["leakage"])
    new = _new_complaints(b[corner], corner, _set_attr(text, g, "value", f"{past:.9g}"))
    assert [c for c in new if f"leakage_power when {g.attrs['when']}: 1 of the bench's" in c], new
    new = _new_complaints(b[corner], corner, _set_attr(text, g, "value", f"{inside_:.9g}"))
    assert not [c for c in new if "leak more than" in c], new


@pytest.mark.parametrize("corner", CORNERS)
def test_no_per_leg_or_sampled_data_state_leaks_more_than_the_liberty_figure(col, corner):
    """The evidence that each figure is the worst its `when` covers: every leg of the worst state at each
    of its other levels (the per-leg states) and a fixed-seed sample of mixed states, simulated, none over
    the Liberty's figure (NOT_OVER); and the search's starts, every number of legs on."""
    spec, b = col
    nodes = U.leg_nodes(dut_for(spec, corner), spec.name, spec.legs)
    assert sorted(i for n in nodes for i in n) == list(range(spec.legs)) and len(nodes) == spec.halves
    for st, f in b[corner]["leakage"].items():
        v = float(_leak_group(committed_text(corner), b[corner], st).attrs["value"])
        per_leg = U.per_leg(f["state"], st)
        assert len(per_leg) >= spec.legs and all(s in f["seen"] for s in per_leg), st
        assert all(s in f["seen"] for s in U.leak_sample(nodes, st, spec.legs)), st
        over = {s: x for s, x in f["seen"].items() if not not_over(x, v)}
        assert not over, (st, v, over)


@pytest.mark.parametrize("corner", CORNERS)
def test_a_header_naming_another_data_state_is_caught(col, corner):
    """The every-leg-off figure's data state renamed to every input low (the value kept)."""
    spec, b = col
    text = committed_text(corner)
    named = U.header_states(text)[spec.name]["CLK&!OUT"]
    low = f"A=0 B=0: legs 0..{spec.legs - 1}"
    assert named != low
    line = f"{spec.name} leakage when CLK&!OUT: "
    damaged = text.replace(f"{line}{named}\n", f"{line}{low}\n", 1)
    _caught(b[corner], corner, damaged, "leakage_power when CLK&!OUT: the header names a data state the bench did not")
    dropped = text.replace(f"  {line}{named}\n", "", 1)
    assert dropped != text
    _caught(b[corner], corner, dropped, "leakage_power when CLK&!OUT: the header names no data state")


def test_the_worst_data_state_is_the_largest_in_either_order():
    """The bench's pick among unequal figures, given in both orders (min for max fails it)."""
    for vals in ({"a": 1.0, "b": 3.0, "c": 2.0}, {"c": 2.0, "b": 3.0, "a": 1.0}):
        assert U.largest(vals) == "b"
    assert U.largest({"x": 5.0, "y": 5.0}) == "x" and U.largest({}) is None


def test_a_data_state_reads_back_as_the_liberty_header_writes_it_and_a_bad_one_is_refused():
    assert U.parse_state("A=1 B=1: legs 0..1; A=0 B=0: legs 2..3", 4) == ("11", "11", "00", "00")
    assert U.parse_state("A=1 B=1: leg 0; A=1 B=0: legs 1..2, 4; A=0 B=1: leg 3", 5) == ("11", "10", "10", "01", "10")
    for bad in ("A=1 B=1: legs 0..2; A=0 B=0: legs 2..3", "A=1 B=1: legs 0..2", "A=2 B=1: legs 0..3", "legs 0..3"):
        with pytest.raises(AssertionError):
            U.parse_state(bad, 4)


@pytest.mark.parametrize("st,state,ok", [("PRE", ("00", "00"), True), ("PRE", ("11", "11"), True),
                                         ("EOFF", ("01", "10"), True), ("EOFF", ("11", "00"), False),
                                         ("EON", ("11", "00"), True), ("EON", ("01", "10"), False)])
def test_a_bench_state_holds_the_data_states_its_when_covers(st, state, ok):
    assert U.leak_holds(st, state) is ok
    assert all(U.leak_holds(st, s) for s in U.leak_starts([[0], [1]], st, 2) + U.per_leg(state, st)
               + U.leak_sample([[0], [1]], st, 2, n=4))


def test_not_over_passes_just_inside_and_fails_just_past_on_each_kind():
    rel, ab = NOT_OVER
    for limit in (1000 * ab / rel, ab / rel / 10):        # where the relative part decides, and the absolute
        lim = max(rel * limit, ab)
        assert not_over(limit + 0.999 * lim, limit) and not not_over(limit + 1.001 * lim, limit)
        assert not_over(limit / 2, limit) and not not_over(2 * limit, limit)
    assert not not_over(float("nan"), 1.0)


@pytest.mark.parametrize("pin", ["OUT", "CLK"])
@pytest.mark.parametrize("corner", CORNERS)
def test_rise_and_fall_power_swapped_is_caught(col, corner, pin):
    """OUT's evaluate and precharge energies (3 % or more apart at some entry of every table: on the 16-
    and 20-leg columns they cross, within 0.1 % at one entry, and the swap is caught where they part),
    pin CLK's (opposite signs)."""
    _, b = col
    if pin == "OUT":
        fa, fb = _out_table(b[corner], "rise_power", "internal_power"), _out_table(b[corner], "fall_power", "internal_power")
    else:
        fa, fb = _clk_power(b[corner], "rise_power"), _clk_power(b[corner], "fall_power")
    _caught(b[corner], corner, _swap_rows(committed_text(corner), fa, fb), f"{pin} rise_power", f"{pin} fall_power")


# ------------------------------------------------------------- the worst over the probed legs

@pytest.mark.parametrize("corner", CORNERS)
def test_the_liberty_header_names_the_benches_probed_legs(col, corner):
    """The legs the header says every CLK->OUT table is the worst of are the ones the benches run."""
    spec, b = col
    m = re.search(rf"^\s+{spec.name}: ((?:\d+ \([^)]*\)(?:, )?)+);", committed_text(corner), re.M)
    assert m, f"the {corner} Liberty header lists no probed legs of {spec.name}"
    assert [int(x) for x in re.findall(r"(\d+) \(", m.group(1))] == b[corner]["legs"] == probed_legs(spec)


def test_the_worst_over_the_legs_is_the_largest_in_either_order_and_the_least_where_smaller_is_worse():
    """Unequal legs in both orders: the largest delay wins wherever it sits (a min in its place gives
    the other leg); a level that must be reached takes the smallest."""
    assert worst_over_legs({0: 0.1034, 16: 0.1113}) == (16, 0.1113)
    assert worst_over_legs({0: 0.1113, 16: 0.1034}) == (0, 0.1113)
    assert worst_over_legs({"0": 2.0, "8": 3.0, "31": 1.0}) == ("8", 3.0)
    assert worst_over_legs({0: 1.08, 16: 1.05}, larger_is_worse=False) == (16, 1.05)
    assert worst_over_legs({0: 1.05, 16: 1.08}, larger_is_worse=False) == (0, 1.05)
    # a tie goes to the lowest leg
    assert worst_over_legs({31: 5.0, 0: 5.0, 16: 4.0}) == (0, 5.0)


def _arc_group(kind):
    return "internal_power" if kind.endswith("_power") else "timing"


def _leg0_tables(spec, corner):
    """build/char's own tables of leg 0 alone and its entry-by-entry best (smallest) over the probed
    legs, by table kind: what a Liberty made from leg 0 (or from the best leg) would hold."""
    legs = figures(spec, corner)["arc_legs"]
    out = {}
    for kind, per in legs.items():
        rows = per["0"]
        best = [[min(per[g][i][j] for g in per) for j in range(len(rows[0]))] for i in range(len(rows))]
        out[kind] = {"leg 0": rows, "best leg": best}
    return out


@pytest.mark.parametrize("which", ["leg 0", "best leg"])
@pytest.mark.parametrize("corner", CORNERS)
def test_a_clk_to_out_table_holding_leg_0s_or_the_best_legs_values_where_another_leg_is_worse_is_caught(
        col, corner, which):
    """Each CLK->OUT table of a damaged copy holds leg 0's own values (what the Liberty held before it
    took the worst leg), or the best of the probed legs: every entry where the bench's worst leg lies
    past the tolerance from it is caught.  On one dynamic node the legs may agree within the tolerance
    everywhere (then nothing can be told apart, and none is expected); on the 32-leg column an upper
    leg's OUT fall transition lies 4-7 % over leg 0's, which must be caught."""
    spec, b = col
    bb = b[corner]
    want_any = []
    for kind, rows in ((k, t[which]) for k, t in _leg0_tables(spec, corner).items()):
        tol = TOL["energy"] if kind.endswith("_power") else TOL["time"]
        names = [f"OUT {kind} [slew {s}, load {c}]" for i, s in enumerate(bb["slews"]) for j, c in enumerate(bb["loads"])
                 if not agrees(rows[i][j], bb["arc"][(s, c)][kind], tol)]
        damaged = _edit(committed_text(corner), _out_table(bb, kind, _arc_group(kind)), lambda _, r=rows: r)
        if names:
            _caught(bb, corner, damaged, *names)
            want_any.append(kind)
    if spec.halves == 2:
        assert "fall_transition" in want_any, f"{spec.name} {corner}: leg 0's fall transition is not told apart"


# -------------------------------------------------------------------------- the gates themselves

@pytest.mark.parametrize("kind", list(TOL))
def test_each_tolerance_passes_just_inside_and_fails_just_past_on_each_side_and_of_each_kind(kind):
    rel, ab = TOL[kind]
    big = 1000 * ab / rel            # the relative limit is the larger one
    small = ab / rel / 10            # the absolute limit is the larger one
    for bench in (big, -big):
        lim = rel * abs(bench)
        assert agrees(bench + 0.999 * lim, bench, TOL[kind]) and agrees(bench - 0.999 * lim, bench, TOL[kind])
        assert not agrees(bench + 1.001 * lim, bench, TOL[kind]) and not agrees(bench - 1.001 * lim, bench, TOL[kind])
    for bench in (small, -small):
        assert agrees(bench + 0.999 * ab, bench, TOL[kind]) and agrees(bench - 0.999 * ab, bench, TOL[kind])
        assert not agrees(bench + 1.001 * ab, bench, TOL[kind]) and not agrees(bench - 1.001 * ab, bench, TOL[kind])
    assert not agrees(float("nan"), big, TOL[kind])


def test_a_constraint_lies_in_the_bracket_just_inside_each_end_and_not_just_past_it():
    v = -0.0131
    br = {"fail": v - DLT, "pass": v + DLT, "pin": "A0"}
    eps = 1e-7
    assert inside(br["fail"] + eps, br) and inside(br["pass"], br) and inside(br["pass"] - eps, br)
    assert not inside(br["fail"], br) and not inside(br["fail"] - eps, br) and not inside(br["pass"] + eps, br)
    assert not inside(float("nan"), br)
    # a bench whose two probes both passed (or both failed) has no bracket: nothing lies inside
    assert not inside(v, {**br, "fail": None}) and not inside(v, {**br, "pass": None})


def test_a_deck_block_is_written_once_per_copy_and_a_placeholder_left_over_is_an_error():
    deck = "V {{A}}\n*@each C\nX{{K}} {{A}}\n*@end\n.end\n"
    assert U.expand(deck, {"A": "a"}, {"C": [{"K": 1}, {"K": 2}]}) == "V a\nX1 a\nX2 a\n.end\n"
    assert U.expand(deck, {"A": "a"}, {"C": []}) == "V a\n.end\n"
    with pytest.raises(AssertionError, match="placeholders left"):
        U.expand(deck, {}, {"C": [{"K": 1}]})


@pytest.mark.parametrize("when,levels,holds", [
    ("!CLK", {"CLK": 0, "OUT": 0}, True), ("!CLK", {"CLK": 1, "OUT": 0}, False),
    ("CLK&!OUT", {"CLK": 1, "OUT": 0}, True), ("CLK&!OUT", {"CLK": 1, "OUT": 1}, False),
    ("CLK&OUT", {"CLK": 1, "OUT": 1}, True), ("CLK * OUT'", {"CLK": 1, "OUT": 1}, False),
    ("!(CLK|A0)", {"CLK": 0, "A0": 0}, True), ("CLK + A0", {"CLK": 0, "A0": 1}, True),
])
def test_a_leakage_when_is_evaluated_on_the_bench_states_pin_levels(when, levels, holds):
    assert when_holds(when, levels) is holds


def test_the_benches_pass_rules_and_state_checks_pass_just_inside_and_fail_just_past_their_limits():
    # setup rise: clk-to-out at most 10 % over the reference's (relative)
    assert U.setup_rise_passes(0.0999) and U.setup_rise_passes(-0.05) and not U.setup_rise_passes(0.1001)
    # setup fall and hold: OUT's peak under the noise limit (absolute, V); at the limit is a fail
    for vn in (0.12, 0.05):
        assert U.noise_passes(vn - 1e-4, vn) and not U.noise_passes(vn, vn) and not U.noise_passes(vn + 1e-4, vn)
    # a bench's own states: OUT low under 10 % of VDD, high over 90 % (relative to VDD)
    for vdd in (1.2, 1.08):
        assert U.is_low(0.0999 * vdd, vdd) and not U.is_low(0.1001 * vdd, vdd)
        assert U.is_high(0.9001 * vdd, vdd) and not U.is_high(0.8999 * vdd, vdd)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_judge_reads_the_clk_to_out_arc_in_rising_edge_and_falling_edge_groups(col, corner):
    """The tables are found on pin OUT by what they hold, in the committed Liberty's rising_edge and
    falling_edge groups; pin CLK's min_period and min_pulse_width are not the benches' (test_pulse's)."""
    _, b = col
    text = committed_text(corner)
    lib = U.parse_liberty(text)
    groups = [g.attrs["timing_type"] for g in _cell(lib, b[corner]).sub("pin", "OUT")[0].sub("timing")]
    assert groups == ["rising_edge", "falling_edge"]
    # a damaged edge group is caught there
    damaged = _edit(text, _out_table(b[corner], "cell_fall"), lambda r: [[2 * v for v in x] for x in r])
    assert any("OUT cell_fall" in c for c in complaints(damaged, b[corner]))


@pytest.mark.parametrize("corner", CORNERS)
def test_a_table_that_does_not_read_lacks_a_benched_point_or_a_leakage_state_is_a_complaint(col, corner):
    _, b = col
    text = committed_text(corner)
    short = _edit(text, _out_table(b[corner], "cell_rise"), lambda r: [list(x) for x in r[:-1]] + [list(r[-1][:-1])])
    _caught(b[corner], corner, short, "OUT cell_rise: the table does not read")
    g = _out_table(b[corner], "cell_fall")(U.parse_liberty(text))
    seg = text[g.start:g.end]
    s0 = b[corner]["slews"][0]
    moved = text[:g.start] + re.sub(r'index_1\s*\("' + re.escape(f"{s0:g}"), f'index_1 ("{s0 * 1.5:g}', seg, count=1) \
        + text[g.end:]
    _caught(b[corner], corner, moved, f"OUT cell_fall [slew {s0}, load {b[corner]['loads'][0]}]: not in the Liberty")
    leak = min(_leak_groups(text, b[corner]).values(), key=lambda x: x.start)
    dropped = text[:leak.start] + text[leak.end:]
    _caught(b[corner], corner, dropped, ": 0 leakage_power groups")
