"""Schematic netlists from the slice CDLs (cdl/*.cdl), the written schematic.

The slice CDLs hold the topology, written apart from the layout code; the sizes are filled in from the
slice spec.  The column CDL is composed from the slice CDLs by the spec (order and count of slices,
template.column_rows), never from the layout.
"""
import re
from pathlib import Path

from . import template as T

CDL_DIR = Path(__file__).resolve().parent.parent / "cdl"


def _fmt(x: float) -> str:
    return f"{x:.3f}".rstrip("0").rstrip(".")


def sizes(spec) -> dict:
    out = {}
    for d, dev in spec.devices.items():
        out[f"{d}_w"] = _fmt(dev.w)
        out[f"{d}_l"] = _fmt(dev.l)
    return out


def slice_cdl(name: str, spec) -> str:
    text = (CDL_DIR / f"{name}.cdl").read_text()
    return text.format_map(_Sizes(sizes(spec)))


class _Sizes(dict):
    """Sizes for str.format_map; a size the spec does not have (the other output stage) is an error
    only if the slice asks for it."""

    def __missing__(self, key):
        raise KeyError(f"the spec has no device size {key!r}")


def slice_pins(name: str) -> list[str]:
    """Port order of a slice from its CDL (cdl/)."""
    for ln in (CDL_DIR / f"{name}.cdl").read_text().splitlines():
        tok = ln.split()
        if len(tok) >= 2 and tok[0].upper() == ".SUBCKT" and tok[1] == name:
            return tok[2:]
    raise ValueError(f"cdl/{name}.cdl has no .SUBCKT {name}")


def out_stage(spec) -> str:
    return "dk_inv" if spec.halves == 1 else "dk_nand2"


def slice_names(spec) -> list[str]:
    """The column's distinct slices, in the order they first appear from the bottom."""
    out = []
    for sl, _r, _m, _role in T.column_rows(spec.legs, spec.halves, spec.keeper):
        if sl not in out:
            out.append(sl)
    return out


def column_pins(spec) -> list[str]:
    n = spec.legs
    return ["CLK"] + [f"A{i}" for i in range(n)] + [f"B{i}" for i in range(n)] + ["OUT", "VDD", "VSS"]


def internal_nets(spec) -> dict:
    """The column's named internal nets by half: {'DYN': [..], 'FOOT': [..]}."""
    if spec.halves == 1:
        return {"DYN": ["DYN"], "FOOT": ["FOOT"]}
    return {"DYN": ["DYN0", "DYN1"], "FOOT": ["FOOT0", "FOOT1"]}


def column_instances(spec) -> list[dict]:
    """Every slice instance bottom to top, as the tiler places it: {inst, slice, row, mirrored, role,
    nets: {slice pin: column net}}."""
    nets = internal_nets(spec)
    out = []
    j = 0                                     # dk_pd2 rows so far: legs 2j, 2j+1
    for sl, row, mir, role in T.column_rows(spec.legs, spec.halves, spec.keeper):
        h = int(role[-1]) if role[-1].isdigit() else None
        m = {"VDD": "VDD", "VSS": "VSS"}
        if sl == "dk_pd2":
            m.update(DYN=nets["DYN"][h], FOOTL=nets["FOOT"][h], FOOTR=nets["FOOT"][h],
                     A0=f"A{2 * j}", B0=f"B{2 * j}", A1=f"A{2 * j + 1}", B1=f"B{2 * j + 1}")
            inst = f"XPD{j}"
            j += 1
        elif sl == "dk_end":
            m.update(FOOT=nets["FOOT"][h], CLK="CLK", DYN=nets["DYN"][h])
            inst = f"XEND{h}"
        elif sl.startswith("dk_head"):
            m.update(DYN=nets["DYN"][h], CLK="CLK", OUT="OUT")
            inst = f"XHEAD{h}"
        elif sl == "dk_inv":
            m.update(DYN=nets["DYN"][0], OUT="OUT")
            inst = "XINV"
        elif sl == "dk_nand2":
            # its DYN0 comes from the edge drawn at the bottom: the lower half's, unless mirrored
            lo, hi = (1, 0) if mir else (0, 1)
            m.update(DYN0=nets["DYN"][lo], DYN1=nets["DYN"][hi], CLK="CLK", OUT="OUT")
            inst = "XNAND"
        else:
            raise ValueError(f"no composition rule for slice {sl}")
        pins = slice_pins(sl)
        if sorted(pins) != sorted(m):
            raise ValueError(f"{sl}: CDL pins {pins} against the composition's {sorted(m)}")
        out.append({"inst": inst, "slice": sl, "row": row, "mirrored": mir, "role": role, "nets": m})
    return out


def column_cdl(spec) -> str:
    parts = [f"* {spec.name}: column composed from the slice CDLs (cdl/) by spec {Path(spec.source).name}\n"]
    for sl in slice_names(spec):
        parts.append(slice_cdl(sl, spec))
    pins = column_pins(spec)
    lines = [f".SUBCKT {spec.name} {' '.join(pins)}",
             "*.PININFO " + " ".join(f"{p}:{'O' if p == 'OUT' else 'B' if p in ('VDD', 'VSS') else 'I'}"
                                     for p in pins)]
    for i in column_instances(spec):
        lines.append(f"{i['inst']} {' '.join(i['nets'][p] for p in slice_pins(i['slice']))} {i['slice']}")
    lines.append(".ENDS")
    parts.append("\n".join(lines) + "\n")
    return "\n".join(parts)


_M = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)


def spice_from_cdl(text: str) -> str:
    """CDL -> ngspice: MOS lines become subcircuit calls of the kit's models (X prefix, m=1 dropped)."""
    out = []
    for ln in text.splitlines():
        m = _M.match(ln)
        if m:
            params = " ".join(p for p in m.group(7).split() if not p.lower().startswith("m="))
            ln = f"XM{m.group(1)} {m.group(2)} {m.group(3)} {m.group(4)} {m.group(5)} {m.group(6)} {params}"
        elif ln.startswith("*.PININFO"):
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def write_cdls(spec, out_dir) -> dict[str, Path]:
    """Filled slice CDLs and the column CDL under out_dir/cdl."""
    out = Path(out_dir) / "cdl"
    out.mkdir(parents=True, exist_ok=True)
    paths = {}
    for sl in slice_names(spec):
        paths[sl] = out / f"{sl}.cdl"
        paths[sl].write_text(slice_cdl(sl, spec))
    paths[spec.name] = out / f"{spec.name}.cdl"
    paths[spec.name].write_text(column_cdl(spec))
    return paths
