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
DEVICES = ("leg", "foot", "pre", "keep", "inv_p", "inv_n")
# a device needs room for one Cont across its width: Cnt.a plus Activ enclosure on both sides
W_MIN = round(R.r("Cnt.a") + 2 * R.r("Cnt.c"), 6)
W_MAX = {"leg": T.LEG_W_MAX, "foot": T.FOOT_W_MAX, "pre": T.P_W_MAX, "keep": T.P_W_MAX,
         "inv_p": T.P_W_MAX, "inv_n": T.N_INV_W_MAX}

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
    for k in ("name", "legs", "keeper", "vdd", "vbias", "devices", "char"):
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
    devs = data["devices"]
    if not isinstance(devs, dict):
        raise SpecError("devices", "not a mapping")
    out = {}
    for d in DEVICES:
        if d not in devs or not isinstance(devs[d], dict):
            raise SpecError(f"devices.{d}", "missing")
        w = _num(devs[d], "w", f"devices.{d}.")
        l = _num(devs[d], "l", f"devices.{d}.")
        _grid(w, f"devices.{d}.w")
        _grid(l, f"devices.{d}.l")
        if not R.on_grid(l / 2):
            raise SpecError(f"devices.{d}.l", f"{l} um: half a gate must stay on the grid (use a 0.01 um step)")
        if w < W_MIN - 1e-9:
            raise SpecError(f"devices.{d}.w", f"{w} um under the minimum {W_MIN} um (Cnt.a + 2 Cnt.c)")
        if w > W_MAX[d] + 1e-9:
            raise SpecError(f"devices.{d}.w", f"{w} um over the template's {W_MAX[d]} um")
        if l < R.r("Gat.a") - 1e-9:
            raise SpecError(f"devices.{d}.l", f"{l} um under Gat.a {R.r('Gat.a')} um")
        if l > T.L_MAX[d] + 1e-9:
            raise SpecError(f"devices.{d}.l", f"{l} um over the template's {T.L_MAX[d]} um")
        out[d] = Device(w, l)
    extra = set(devs) - set(DEVICES)
    if extra:
        raise SpecError(f"devices.{sorted(extra)[0]}", "unknown device")
    if out["keep"].w > out["pre"].w:
        raise SpecError("devices.keep.w", "keeper wider than the precharge device")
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
    return Spec(name, legs, keeper, vdd, vbias, out, idx["slews_ns"], idx["loads_pf"], source)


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


DEFAULT = Path(__file__).resolve().parent.parent / "specs" / "col4_conv.yaml"
