"""Extraction of the column, flattened: Magic (C only) as the upper bound of the parasitics and
klayout-pex 2.5D as the lower; both keep the hand schematic's devices and pins, and the extracted
clk-to-out lies between the schematic's and Magic's with klayout-pex's in between."""
import re
from collections import Counter

import pytest

from drokeep import netlist
from drokeep.char import vectors as V
from drokeep.layout import column
from drokeep.signoff import pex


@pytest.fixture(scope="module")
def work(spec, build_root):
    d = build_root / "test" / "pex"
    gds = column.build(spec, d)[spec.name]
    cdl = netlist.write_cdls(spec, d)[spec.name]
    return d, gds, cdl


@pytest.fixture(scope="module")
def extracted(spec, work):
    d, gds, _ = work
    return pex.extract(gds, spec.name, netlist.column_pins(spec), d / f"{spec.name}.spice", d / "run")


@pytest.fixture(scope="module")
def extracted_kpex(spec, work):
    d, gds, cdl = work
    return pex.extract_kpex(gds, spec.name, netlist.column_pins(spec), cdl, d / f"{spec.name}_kpex.spice",
                            d / "kpex_run")


def _devices(text):
    out = Counter()
    for ln in text.replace("\n+", " ").splitlines():
        m = re.match(r"^[XM]\S*\s+(\S+\s+){4}(sg13_lv_[np]mos)\s+(.*)$", ln, re.I)
        if m:
            def um(k):
                v = re.search(rf"\b{k}=([\d.e+-]+)(u?)", m.group(3))
                return float(v.group(1)) * (1.0 if v.group(2) else 1e6)
            out[(m.group(2).lower(), round(um("w"), 3), round(um("l"), 3))] += 1
    return out


def _schematic_devices(spec):
    want = Counter()
    per_slice = {s: _devices(netlist.slice_cdl(s, spec)) for s in netlist.slice_names(spec)}
    for _inst, sl, _nets in netlist.column_instances(spec):
        want.update(per_slice[sl])
    return want


@pytest.mark.parametrize("which", ["magic", "kpex"])
def test_extraction_keeps_every_device_of_the_hand_schematic(extracted, extracted_kpex, spec, which):
    path = extracted if which == "magic" else extracted_kpex
    assert _devices(path.read_text()) == _schematic_devices(spec)


@pytest.mark.parametrize("which", ["magic", "kpex"])
def test_the_extracted_subckt_has_the_schematic_pins_in_order(extracted, extracted_kpex, spec, which):
    path = extracted if which == "magic" else extracted_kpex
    head = next(l for l in path.read_text().splitlines() if l.lower().startswith(".subckt"))
    assert head.split()[1:] == [spec.name] + netlist.column_pins(spec)


def test_the_dynamic_node_carries_parasitic_capacitance(extracted):
    text = extracted.read_text()
    caps = [ln for ln in text.splitlines() if re.match(r"^C\d+", ln)]
    assert len(caps) > 20
    total = sum(float(re.sub(r"f$", "e-15", ln.split()[3])) for ln in caps if ln.split()[3].endswith("f"))
    assert total > 1e-15


def test_a_missing_pin_label_is_an_error_not_a_floating_net(spec):
    text = ".subckt dk_col4_conv CLK A0 OUT VDD VSS\n.ends\n"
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
    res = {}
    for tag, text in (("sch", netlist.spice_from_cdl(netlist.column_cdl(spec))),
                      ("kpex", extracted_kpex.read_text()), ("magic", extracted.read_text())):
        r = V.simulate(spec, corner, netlist=text, tag=f"bracket_{tag}", what=tag)
        assert V.compare(r.values(), V.expected(V.vector_set(spec))) == []
        res[tag] = r
    for leg in res["sch"].rise_ns:
        for edge in ("rise_ns", "fall_ns"):
            s, lo, hi = (getattr(res[t], edge)[leg] for t in ("sch", "kpex", "magic"))
            assert bracketed(s, lo, hi), (corner, leg, edge, s, lo, hi)
