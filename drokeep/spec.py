"""Slice specs: read, validate, and the corners every run uses.

A bad spec gives one SpecError naming the field; nothing is written before a spec validates.
"""
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import rules as R
from . import template as T

LEGS = (4, 8, 16, 20, 32)
KEEPERS = ("conv",)          # conventional feedback keeper; more keepers come with their slices
DEVICES = ("leg", "foot", "pre", "keep")
# the output stage: an inverter after one dynamic node, a NAND2 merging two
OUT_DEVICES = {1: ("inv_p", "inv_n"), 2: ("nand_p", "nand_n")}
HALVES = (1, 2)
# a device (each finger of it) needs room for one Cont across its width: Cnt.a plus Activ enclosure
W_MIN = round(R.r("Cnt.a") + 2 * R.r("Cnt.c"), 6)
W_MAX = T.W_MAX
# the figures a column is held to (make bench); a missing one is not judged
TARGETS = ("clk_to_out_typ_ps", "clk_to_out_slow_ps", "precharge_slow_ps", "area_um2")

# corners: name -> (model section, VDD, temperature C); names as the Liberty files
CORNERS = {
    "typ": ("mos_tt", 1.20, 25.0),
    "slow": ("mos_ss", 1.08, 125.0),
}
LIB_NAME = {"typ": "drokeep_typ_1p20V_25C", "slow": "drokeep_slow_1p08V_125C"}


class SpecError(ValueError):
    def __init__(self, fld: str, why: str):
        self.field = fld
        super().__init__(f"spec field '{fld}': {why}")


@dataclass(frozen=True)
class Device:
    w: float
    l: float


@dataclass(frozen=True)
class Spec:
    name: str
    legs: int
    keeper: str
    vdd: float
    vbias: float
    devices: dict
    slews_ns: tuple
    loads_pf: tuple
    halves: int = 1
    targets: dict = field(default_factory=dict)
    vout_noise: float = None  # V: the output noise limit (always set by parse)
    source: str = field(default="", compare=False)

    def dev(self, name: str) -> Device:
        return self.devices[name]


def _num(d, key, where):
    if key not in d:
        raise SpecError(where + key, "missing")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(where + key, f"not a number: {v!r}")
    return float(v)


def _grid(v, fld):
    if not R.on_grid(v):
        raise SpecError(fld, f"{v} um is off the {R.GRID} um grid")


def parse(data: dict, source: str = "") -> Spec:
    if not isinstance(data, dict):
        raise SpecError("(top)", "not a mapping")
    for k in ("name", "legs", "keeper", "vdd", "vbias", "vout_noise", "devices", "char"):
        # halves (default 1) and targets (default none) may be left out
        if k not in data:
            raise SpecError(k, "missing")
    name = data["name"]
    if not isinstance(name, str) or not name.startswith("dk_"):
        raise SpecError("name", f"must be a dk_ cell name, got {name!r}")
    legs = data["legs"]
    if isinstance(legs, bool) or legs not in LEGS:
        raise SpecError("legs", f"{legs!r} is not one of {LEGS}")
    keeper = data["keeper"]
    if keeper not in KEEPERS:
        raise SpecError("keeper", f"unknown keeper {keeper!r} (known: {', '.join(KEEPERS)})")
    vdd = _num(data, "vdd", "")
    if not 0.5 <= vdd <= 1.65:
        raise SpecError("vdd", f"{vdd} V outside 0.5..1.65 V")
    vbias = _num(data, "vbias", "")
    if not 0.0 <= vbias <= vdd:
        raise SpecError("vbias", f"{vbias} V outside 0..VDD ({vdd} V)")
    vout_noise = _num(data, "vout_noise", "")
    if not 0.0 < vout_noise < vdd / 2:
        # a level OUT may reach with its legs off: above 0, and below VDD/2, where it would read as a 1
        raise SpecError("vout_noise", f"{vout_noise} V outside 0..VDD/2 ({vdd / 2:g} V), both ends excluded")
    halves = data.get("halves", 1)
    if isinstance(halves, bool) or halves not in HALVES:
        raise SpecError("halves", f"{halves!r} is not one of {HALVES}")
    if halves == 2 and legs % 8:
        # each half's footer must land on an N row: an even number of leg rows a half
        raise SpecError("halves", f"two halves need a multiple of 8 legs, not {legs}")
    devs = data["devices"]
    if not isinstance(devs, dict):
        raise SpecError("devices", "not a mapping")
    out = {}
    for d in DEVICES + OUT_DEVICES[halves]:
        if d not in devs or not isinstance(devs[d], dict):
            raise SpecError(f"devices.{d}", "missing")
        w = _num(devs[d], "w", f"devices.{d}.")
        l = _num(devs[d], "l", f"devices.{d}.")
        _grid(w, f"devices.{d}.w")
        _grid(l, f"devices.{d}.l")
        if not R.on_grid(l / 2):
            raise SpecError(f"devices.{d}.l", f"{l} um: half a gate must stay on the grid (use a 0.01 um step)")
        if not R.on_grid(w / T.FINGERS[d]):
            raise SpecError(f"devices.{d}.w", f"{w} um in {T.FINGERS[d]} fingers puts a finger off the grid")
        if w / T.FINGERS[d] < W_MIN - 1e-9:
            raise SpecError(f"devices.{d}.w", f"{w} um under the minimum {W_MIN * T.FINGERS[d]:g} um "
                                              f"({T.FINGERS[d]} x (Cnt.a + 2 Cnt.c))")
        if w > W_MAX[d] + 1e-9:
            raise SpecError(f"devices.{d}.w", f"{w} um over the template's {W_MAX[d]} um")
        if l < R.r("Gat.a") - 1e-9:
            raise SpecError(f"devices.{d}.l", f"{l} um under Gat.a {R.r('Gat.a')} um")
        if l > T.L_MAX[d] + 1e-9:
            raise SpecError(f"devices.{d}.l", f"{l} um over the template's {T.L_MAX[d]} um")
        out[d] = Device(w, l)
    extra = set(devs) - set(out)
    if extra:
        x = sorted(extra)[0]
        raise SpecError(f"devices.{x}", "unknown device" if x not in OUT_DEVICES[3 - halves]
                        else f"not a device of a column with halves: {halves}")
    if out["keep"].w > out["pre"].w / T.FINGERS["pre"] + 1e-9:
        raise SpecError("devices.keep.w", "keeper wider than a precharge finger")
    if halves == 1 and abs(out["inv_p"].l - out["inv_n"].l) > 1e-9:
        raise SpecError("devices.inv_n.l", "the inverter's two gates share one poly line: equal lengths")
    if out["leg"].l != T.LEG_L:
        raise SpecError("devices.leg.l", f"the legs' geometry is drawn for l = {T.LEG_L} um")
    tg = data.get("targets", {})
    if not isinstance(tg, dict):
        raise SpecError("targets", "not a mapping")
    targets = {}
    for k, v in tg.items():
        if k not in TARGETS:
            raise SpecError(f"targets.{k}", f"unknown target (known: {', '.join(TARGETS)})")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
            raise SpecError(f"targets.{k}", f"not a positive number: {v!r}")
        targets[k] = float(v)
    ch = data["char"]
    if not isinstance(ch, dict):
        raise SpecError("char", "not a mapping")
    idx = {}
    for k in ("slews_ns", "loads_pf"):
        v = ch.get(k)
        if not isinstance(v, list) or len(v) < 2 or not all(
                isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in v):
            raise SpecError(f"char.{k}", "needs two or more positive numbers")
        if sorted(v) != v or len(set(v)) != len(v):
            raise SpecError(f"char.{k}", "must rise strictly")
        idx[k] = tuple(float(x) for x in v)
    return Spec(name, legs, keeper, vdd, vbias, out, idx["slews_ns"], idx["loads_pf"], halves, targets,
                vout_noise, source)


def read_yaml(path, what: str = "spec"):
    """A spec file's data; a missing or broken file is a SpecError on '(file)'."""
    p = Path(path)
    try:
        return yaml.safe_load(p.read_text())
    except FileNotFoundError:
        raise SpecError("(file)", f"no {what} file {p}")
    except yaml.YAMLError as e:
        raise SpecError("(file)", f"not YAML: {e}")


def load(path) -> Spec:
    return parse(read_yaml(path), str(Path(path)))


def library(specs) -> list:
    """The columns of one library: distinct names, and every slice two columns share drawn alike (a
    slice is one GDS cell and one LEF macro in the library), else a SpecError naming the device."""
    seen, first = {}, {}
    for sp in specs:
        if sp.name in seen:
            raise SpecError("name", f"{sp.name} given twice ({seen[sp.name]} and {sp.source})")
        seen[sp.name] = sp.source
        for sl in dict.fromkeys(n for n, *_ in T.column_rows(sp.legs, sp.halves, sp.keeper)):
            for d in T.SLICES[sl]["devices"]:
                key = (sl, d)
                if key in first and first[key][0] != sp.dev(d):
                    raise SpecError(f"devices.{d}", f"{sl} is one cell of the library: {sp.source} draws "
                                                    f"{d} {sp.dev(d)}, {first[key][1]} {first[key][0]}")
                first.setdefault(key, (sp.dev(d), sp.source))
    return list(specs)


DEFAULT = Path(__file__).resolve().parent.parent / "specs" / "col4_conv.yaml"
# every column of the library, in the order the views list them (the default first)
COLUMNS = ("col4_conv", "col8_conv", "col16_conv", "col20_conv", "col32_conv")
LIBRARY = [DEFAULT.parent / f"{n}.yaml" for n in COLUMNS]


def load_library(paths=None) -> list:
    """The library's columns (spec.LIBRARY, or the given spec files), loaded and checked as one library."""
    return library([load(p) for p in (paths or LIBRARY)])
