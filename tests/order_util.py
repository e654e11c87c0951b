"""Helper of the netlist-order tests: another order of the same extraction, as Magic writes one.

From one extraction to the next Magic writes the same coupling capacitors (same node pairs, same
values) in another line order, numbered C0, C1, ... in that order, some with their two terminals the
other way round (the case c-bench-netlist-order shows all three).  reordered() makes such an order from
a fixed seed; devices and every other line keep their place and text."""
import random
import re

CAP = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(.*)$")


def reordered(text: str, seed: int) -> str:
    rnd = random.Random(seed)
    lines = text.splitlines()
    at = [i for i, ln in enumerate(lines) if CAP.match(ln)]
    assert at, "no capacitor lines to reorder"
    caps = [CAP.match(lines[i]).groups()[1:] for i in at]
    rnd.shuffle(caps)
    out = list(lines)
    for k, (i, (a, b, rest)) in enumerate(zip(at, caps)):
        if rnd.random() < 0.5:
            a, b = b, a
        out[i] = f"C{k} {a} {b} {rest}"
    return "\n".join(out) + "\n"


def capacitors(text: str) -> list:
    """The capacitors as sorted (terminal pair, value and the rest of the line): what an order keeps."""
    return sorted((tuple(sorted(m.group(2, 3))), m.group(4)) for m in map(CAP.match, text.splitlines()) if m)


def other_lines(text: str) -> list:
    """Every line that is not a capacitor, in order."""
    return [ln for ln in text.splitlines() if not CAP.match(ln)]
