"""Magic extraction (C only, flattened) of the column: the devices of the hand CDL, with parasitics."""
import re
from collections import Counter

import pytest

from drokeep import netlist
from drokeep.layout import column
from drokeep.signoff import pex


@pytest.fixture(scope="module")
def extracted(spec, build_root):
    d = build_root / "test" / "pex"
    gds = column.build(spec, d)[spec.name]
    return pex.extract(gds, spec.name, netlist.column_pins(spec), d / f"{spec.name}.spice", d / "run")


def _devices(text):
    out = Counter()
    for ln in text.splitlines():
        m = re.match(r"^[XM]\S*\s+(\S+\s+){4}(sg13_lv_[np]mos)\s+(.*)$", ln, re.I)
        if m:
            w = float(re.search(r"\bw=([\d.]+)u", m.group(3)).group(1))
            l = float(re.search(r"\bl=([\d.]+)u", m.group(3)).group(1))
            out[(m.group(2).lower(), round(w, 3), round(l, 3))] += 1
    return out


def test_extraction_keeps_every_device_of_the_hand_schematic(extracted, spec):
    ext = _devices(extracted.read_text())
    # the schematic, flattened by instance count
    want = Counter()
    per_slice = {s: _devices(netlist.slice_cdl(s, spec)) for s in netlist.slice_names(spec)}
    for _inst, sl, _nets in netlist.column_instances(spec):
        want.update(per_slice[sl])
    assert ext == want


def test_the_extracted_subckt_has_the_schematic_pins_in_order(extracted, spec):
    head = next(l for l in extracted.read_text().splitlines() if l.lower().startswith(".subckt"))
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
