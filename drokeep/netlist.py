"""Schematic netlists from the hand-written slice CDLs (cdl/*.cdl).

The slice CDLs hold the topology, written by hand; the sizes are filled in from the slice spec.  The
column CDL is composed from the slice CDLs by the spec (order and count of slices), never from the layout.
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
    return text.format(**sizes(spec))


def slice_names(spec) -> list[str]:
    return ["dk_end", "dk_pd2", f"dk_head_{spec.keeper}", "dk_inv"]


def column_pins(spec) -> list[str]:
    n = spec.legs
    return ["CLK"] + [f"A{i}" for i in range(n)] + [f"B{i}" for i in range(n)] + ["OUT", "VDD", "VSS"]


def column_instances(spec) -> list[tuple[str, str, list[str]]]:
    """(instance, slice, nets in the slice's pin order) bottom to top, as the tiler places them."""
    out = []
    leg = 0
    for sl, row, _mir in T.column_rows(spec.legs):
        if sl == "dk_end":
            out.append(("XEND", sl, ["FOOT", "CLK", "VDD", "VSS"]))
        elif sl == "dk_pd2":
            i = leg // 2
            out.append((f"XPD{i}", sl, ["DYN", "FOOT", "CLK", f"A{leg}", f"B{leg}", f"A{leg + 1}",
                                        f"B{leg + 1}", "VDD", "VSS"]))
            leg += 2
        elif sl.startswith("dk_head"):
            out.append(("XHEAD", f"dk_head_{spec.keeper}", ["DYN", "CLK", "OUT", "VDD", "VSS"]))
        elif sl == "dk_inv":
            out.append(("XINV", sl, ["DYN", "OUT", "VDD", "VSS"]))
    return out


def column_cdl(spec) -> str:
    parts = [f"* {spec.name}: column composed from the hand-written slice CDLs by spec {Path(spec.source).name}\n"]
    for sl in slice_names(spec):
        parts.append(slice_cdl(sl, spec))
    pins = column_pins(spec)
    lines = [f".SUBCKT {spec.name} {' '.join(pins)}",
             "*.PININFO " + " ".join(f"{p}:{'O' if p == 'OUT' else 'B' if p in ('VDD', 'VSS') else 'I'}"
                                     for p in pins)]
    for inst, sl, nets in column_instances(spec):
        lines.append(f"{inst} {' '.join(nets)} {sl}")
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
