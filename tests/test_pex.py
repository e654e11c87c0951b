"""Extraction of each column, flattened: Magic (C only) as the upper bound of the parasitics and
klayout-pex 2.5D as the lower; both keep the written schematic's devices and pins, name the dynamic
nodes, and the extracted clk-to-out lies between the schematic's and Magic's with klayout-pex's in
between.  Magic's capacitors are written in one fixed order, so one layout gives one netlist text."""
import re
from collections import Counter

import pytest

from drokeep import netlist
from drokeep import spec as S
from drokeep.char import vectors as V
from drokeep.layout import column
from drokeep.signoff import pex

from function_util import simulate_once
from order_util import capacitors, reordered


@pytest.fixture(scope="module", params=range(len(S.COLUMNS)), ids=[c.split("_")[0] for c in S.COLUMNS])
def spec(request, library):
    """Each column of the library in turn."""
    return library[request.param]


@pytest.fixture(scope="module")
def work(spec, build_root):
    d = build_root / "test" / "pex" / spec.name
    gds = column.build(spec, d)[spec.name]
    cdl = netlist.write_cdls(spec, d)[spec.name]
    return d, gds, cdl


def _internal(spec):
    return [n for ns in netlist.internal_nets(spec).values() for n in ns]


@pytest.fixture(scope="module")
def extracted(spec, work):
    d, gds, _ = work
    return pex.extract(gds, spec.name, netlist.column_pins(spec), d / f"{spec.name}.spice", d / "run",
                       _internal(spec))


@pytest.fixture(scope="module")
def extracted_kpex(spec, work):
    d, gds, cdl = work
    return pex.extract_kpex(gds, spec.name, netlist.column_pins(spec), cdl, d / f"{spec.name}_kpex.spice",
                            d / "kpex_run", _internal(spec))


def _devices(text):
    """Devices as (model, total width, length), the fingers of one device (same terminals: drain and
    source either way round, gate, bulk) merged as the kit's LVS merges them."""
    merged = Counter()
    for ln in text.replace("\n+", " ").splitlines():
        m = re.match(r"^[XM]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", ln, re.I)
        if m:
            def um(k):
                v = re.search(rf"\b{k}=([\d.e+-]+)(u?)", m.group(6))
                return float(v.group(1)) * (1.0 if v.group(2) else 1e6)
            d, g, s_, b = m.group(1), m.group(2), m.group(3), m.group(4)
            merged[(m.group(5).lower(), tuple(sorted((d, s_))), g, b, round(um("l"), 3))] += um("w")
    return Counter((k[0], round(w, 3), k[4]) for k, w in merged.items())


def _schematic_devices(spec):
    """The column's devices from the slice CDLs, each slice instance's with its nets (so fingers of
    one device in two slices stay two devices)."""
    per_slice = {}
    for sl in netlist.slice_names(spec):
        body = netlist.slice_cdl(sl, spec)
        per_slice[sl] = [ln for ln in body.splitlines() if ln.startswith("M")]
    lines = []
    for it in netlist.column_instances(spec):
        for ln in per_slice[it["slice"]]:
            tok = ln.split()
            tok[1:5] = [it["nets"].get(t, f"{it['inst']}.{t}") for t in tok[1:5]]
            lines.append(" ".join(tok))
    return _devices("\n".join(lines))


@pytest.mark.parametrize("which", ["magic", "kpex"])
def test_extraction_keeps_every_device_of_the_hand_schematic(extracted, extracted_kpex, spec, which):
    path = extracted if which == "magic" else extracted_kpex
    assert _devices(path.read_text()) == _schematic_devices(spec)


@pytest.mark.parametrize("which", ["magic", "kpex"])
def test_the_extracted_subckt_has_the_schematic_pins_in_order(extracted, extracted_kpex, spec, which):
    path = extracted if which == "magic" else extracted_kpex
    heads = [l.split()[1:] for l in path.read_text().splitlines() if l.lower().startswith(".subckt")]
    assert [spec.name] + netlist.column_pins(spec) in heads


@pytest.mark.parametrize("which", ["magic", "kpex"])
def test_the_dynamic_nodes_and_feet_are_named_in_the_extracted_netlist(extracted, extracted_kpex, spec, which):
    """The benches reach v(XDUT.DYN): the column's labels name its internal nets."""
    text = (extracted if which == "magic" else extracted_kpex).read_text()
    for net in _internal(spec):
        assert re.search(rf"(^|\s){net}(\s|$)", text, re.M), net


def test_only_the_internal_nets_may_be_extra_ports_and_a_wrapper_keeps_the_pins(spec):
    pins = netlist.column_pins(spec)
    text = f".subckt {spec.name} {' '.join(pins)} DYNX\n.ends\n"
    with pytest.raises(RuntimeError, match="extra"):
        pex.reorder_pins(text, spec.name, pins, _internal(spec))
    text = f".subckt {spec.name} {' '.join(pins)} {_internal(spec)[0]}\n.ends\n"
    out = pex.reorder_pins(text, spec.name, pins, _internal(spec))
    assert f".subckt {spec.name}_core {' '.join(pins)} {_internal(spec)[0]}" in out
    assert f".subckt {spec.name} {' '.join(pins)}" in out


def test_the_dynamic_node_carries_parasitic_capacitance(extracted):
    text = extracted.read_text()
    caps = [ln for ln in text.splitlines() if re.match(r"^C\d+", ln)]
    assert len(caps) > 20
    total = sum(float(re.sub(r"f$", "e-15", ln.split()[3])) for ln in caps if ln.split()[3].endswith("f"))
    assert total > 1e-15


# ---- one layout, one netlist text: the capacitors in one fixed order ----------------------------------
def test_the_extraction_writes_its_capacitors_in_one_fixed_order(extracted):
    text = extracted.read_text()
    assert pex.canonical_caps(text) == text
    caps = [ln.split() for ln in text.splitlines() if re.match(r"^C\d+\s", ln)]
    assert [c[0] for c in caps] == [f"C{k}" for k in range(len(caps))]
    assert all(c[1] <= c[2] for c in caps), "terminals in name order"
    assert [c[1:3] for c in caps] == sorted(c[1:3] for c in caps)


@pytest.mark.parametrize("seed", (1, 2, 3))
def test_any_order_of_the_same_capacitors_is_written_as_the_extractions_text(extracted, seed):
    """Magic's orders of one extraction (lines shuffled, renamed, terminals swapped: fixed seeds)."""
    text = extracted.read_text()
    other = reordered(text, seed)
    assert other != text and capacitors(other) == capacitors(text)
    assert pex.canonical_caps(other) == text


def test_two_extractions_of_one_layout_are_one_text(spec, work, extracted):
    d, gds, _ = work
    again = pex.extract(gds, spec.name, netlist.column_pins(spec), d / "again" / f"{spec.name}.spice",
                        d / "again" / "run", _internal(spec))
    assert again.read_text() == extracted.read_text()


def test_the_capacitors_are_sorted_by_terminals_then_value_each_subckt_apart():
    text = ("* t\n.subckt a P Q R\nX1 P Q R R nm\nC7 Q P 10f\nC3 P R 0\nC9 P Q 9f $ **FLOATING\n"
            "R1 P Q 1\nC1 R Q 0.5f\n.ends\n.subckt b P Q\nC4 Q P 1f\n.ends\n")
    assert pex.canonical_caps(text) == (
        "* t\n.subckt a P Q R\nX1 P Q R R nm\nC0 P Q 9f $ **FLOATING\nC1 P Q 10f\nC2 P R 0\nC3 Q R 0.5f\n"
        "R1 P Q 1\n.ends\n.subckt b P Q\nC0 P Q 1f\n.ends\n")


@pytest.mark.parametrize("bad,what", [
    ("C5 P Q\n", "line 3: not a capacitor"),
    ("C5 P Q 1x\n", "line 3: capacitor value '1x'"),
    ("C5 P Q\n+ 1f\n", "line 3: not a capacitor"),
    ("C5 P Q 1f\n+ m=2\n", "line 3: not a capacitor on one line"),
])
def test_a_capacitor_line_that_does_not_read_is_refused_by_its_line(bad, what):
    with pytest.raises(RuntimeError, match=re.escape(what)):
        pex.canonical_caps("* t\n.subckt a P Q\n" + bad + ".ends\n")


def test_capacitors_outside_a_subckt_are_refused():
    with pytest.raises(RuntimeError, match="after the last .ends"):
        pex.canonical_caps("* t\n.subckt a P Q\n.ends\nC1 P Q 1f\n")


def test_a_missing_pin_label_is_an_error_not_a_floating_net(spec):
    text = f".subckt {spec.name} CLK A0 OUT VDD VSS\n.ends\n"
    with pytest.raises(RuntimeError, match="missing"):
        pex.reorder_pins(text, spec.name, netlist.column_pins(spec))


# ---- the bracket: schematic < klayout-pex 2.5D <= Magic (C only), one leg on, both corners ------------
def bracketed(sch: float, lo: float, hi: float) -> bool:
    """Parasitics only add delay, and klayout-pex's are the lower bound of Magic's."""
    return sch < lo <= hi


@pytest.mark.parametrize("sch,lo,hi,ok", [
    (100.0, 150.0, 180.0, True),
    (100.0, 180.0, 180.0, True),       # equal bounds: inside
    (100.0, 180.001, 180.0, False),    # lower bound just past the upper
    (150.0, 150.0, 180.0, False),      # no parasitic delay at all: just past
    (150.001, 150.0, 180.0, False),
])
def test_the_bracket_gate_fails_just_past_each_side(sch, lo, hi, ok):
    assert bracketed(sch, lo, hi) is ok


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_clk_to_out_of_the_extracted_column_lies_in_the_bracket(spec, extracted, extracted_kpex, corner):
    from concurrent.futures import ThreadPoolExecutor
    nets = {"sch": netlist.spice_from_cdl(netlist.column_cdl(spec)), "kpex": extracted_kpex.read_text(),
            "magic": extracted.read_text()}
    with ThreadPoolExecutor(3) as ex:       # three ngspice runs at once, one run folder each
        # the Magic netlist's run is test_function's vector check, once per build (simulate_once)
        futs = {tag: ex.submit(simulate_once, spec, corner, text, f"bracket_{tag}", None, tag)
                for tag, text in nets.items()}
        res = {tag: f.result() for tag, f in futs.items()}
    for r in res.values():
        assert V.compare(r.values(), V.expected(V.vector_set(spec))) == []
    for leg in res["sch"].rise_ns:
        for edge in ("rise_ns", "fall_ns"):
            s, lo, hi = (getattr(res[t], edge)[leg] for t in ("sch", "kpex", "magic"))
            assert bracketed(s, lo, hi), (corner, leg, edge, s, lo, hi)
