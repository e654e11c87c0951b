"""Helpers of the function, Verilog-view and datasheet tests (not fixtures: plain functions)."""
from pathlib import Path

from drokeep import netlist as NL
from drokeep import spec as S

REPO = Path(__file__).resolve().parent.parent


def standin_liberty(spec, rise_ns: float, fall_ns: float) -> str:
    """A STAND-IN typ Liberty for the Verilog view while lib/ has none: every delay entry is the one
    clk-to-out measured by the vector run (middle slew and load), setup and hold are 0.  Written under
    build/ only; never committed, never read when lib/ has the real file."""
    sl = ", ".join(f"{x:g}" for x in spec.slews_ns)
    ld = ", ".join(f"{x:g}" for x in spec.loads_pf)
    n1, n2 = len(spec.slews_ns), len(spec.loads_pf)

    def tab(kind, tmpl, v, n_a, n_b):
        row = '"' + ", ".join([f"{v:.6g}"] * n_b) + '"'
        rows = ", \\\n            ".join([row] * n_a)
        return (f"        {kind} ({tmpl}) {{\n"
                f"          values ( \\\n            {rows} \\\n          );\n        }}\n")

    L = [f"library ({S.LIB_NAME['typ']}) {{",
         '  comment : "STAND-IN for the Verilog view tests: not characterised";',
         "  delay_model : table_lookup;",
         '  time_unit : "1ns";',
         '  voltage_unit : "1V";',
         "  capacitive_load_unit (1,pf);",
         f"  lu_table_template (delay_{n1}x{n2}) {{",
         "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{sl}");',
         f'    index_2 ("{ld}");',
         "  }",
         f"  lu_table_template (constraint_{n1}x{n1}) {{",
         "    variable_1 : related_pin_transition;",
         "    variable_2 : constrained_pin_transition;",
         f'    index_1 ("{sl}");',
         f'    index_2 ("{sl}");',
         "  }",
         f"  cell ({spec.name}) {{",
         "    pin (OUT) {",
         "      direction : output;",
         "      timing () {",
         '        related_pin : "CLK";',
         "        timing_type : rising_edge;",
         tab("cell_rise", f"delay_{n1}x{n2}", rise_ns, n1, n2).rstrip("\n"),
         tab("rise_transition", f"delay_{n1}x{n2}", 0.05, n1, n2).rstrip("\n"),
         "      }",
         "      timing () {",
         '        related_pin : "CLK";',
         "        timing_type : falling_edge;",
         tab("cell_fall", f"delay_{n1}x{n2}", fall_ns, n1, n2).rstrip("\n"),
         tab("fall_transition", f"delay_{n1}x{n2}", 0.05, n1, n2).rstrip("\n"),
         "      }",
         "    }",
         "    pin (CLK) {", "      direction : input;", "      clock : true;", "    }"]
    for p in NL.column_pins(spec):
        if p[0] not in "AB":
            continue
        L += [f"    pin ({p}) {{", "      direction : input;"]
        for tt in ("setup_rising", "hold_falling"):
            L += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {tt};",
                  tab("rise_constraint", f"constraint_{n1}x{n1}", 0.0, n1, n1).rstrip("\n"),
                  tab("fall_constraint", f"constraint_{n1}x{n1}", 0.0, n1, n1).rstrip("\n"),
                  "      }"]
        L.append("    }")
    L += ["  }", "}"]
    return "\n".join(L) + "\n"


# ----------------------------------------------------------------- the benches of tests/benches

import re  # noqa: E402
import shutil  # noqa: E402
import subprocess  # noqa: E402

from drokeep import kit  # noqa: E402

BENCHES = REPO / "tests" / "benches"


def build_root() -> Path:
    import os
    env = os.environ.get("DROKEEP_BUILD")
    return Path(env) if env else REPO / "build"


def dut_text(spec) -> tuple[str, str]:
    """The column netlist the Liberty files were characterised on (their header names it): the extracted
    one (build/pex, `make pex`) or the schematic."""
    heads = {re.search(r"from the (\w+) netlist", (REPO / "lib" / f"{S.LIB_NAME[c]}.lib").read_text()[:2000])
             for c in S.CORNERS}
    kinds = {m.group(1) if m else None for m in heads}
    assert len(kinds) == 1 and None not in kinds, f"Liberty headers name no single netlist: {kinds}"
    kind = kinds.pop()
    pex = build_root() / "pex" / f"{spec.name}.spice"
    if kind == "extracted":
        assert pex.exists(), f"the Liberty is from the extracted column but {pex} is missing (make pex)"
        return pex.read_text(), "extracted"
    assert kind == "schematic", kind
    return NL.spice_from_cdl(NL.column_cdl(spec)), "schematic"


def corner_subs(corner: str) -> dict:
    model, vdd, temp = S.CORNERS[corner]
    return {"MODEL": model, "VDD": f"{vdd:g}", "TEMP": f"{temp:g}"}


def run_bench(name: str, subs: dict, run_dir, files=None) -> dict:
    """Fill a bench's {{KEY}} fields, run it alone in run_dir (fresh; the kit's .spiceinit
    with one thread beside it), and return every 'name = value' it printed.  Any ngspice complaint raises."""
    text = (BENCHES / name).read_text()
    for k, v in subs.items():
        text = text.replace("{{" + k + "}}", str(v))
    left = sorted(set(re.findall(r"\{\{(\w+)\}\}", text)))
    if left:
        raise ValueError(f"{name}: fields not filled: {left}")
    d = Path(run_dir)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    (d / ".spiceinit").write_text(kit.path("spiceinit").read_text() + "\nset num_threads=1\n")
    for fn, t in (files or {}).items():
        (d / fn).write_text(t)
    (d / "bench.sp").write_text(text)
    p = subprocess.run([kit.tool("ngspice"), "-b", "bench.sp"], cwd=d, env=kit.spice_env(),
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (d / "bench.out").write_text(p.stdout + "\n---- stderr\n" + p.stderr)
    bad = [ln for ln in p.stdout.splitlines() if re.search(r"error|failed|singular|too small", ln, re.I)]
    # the convergence notes ngspice prints (gmin stepping) are no complaint, as in drokeep.char.spice
    from drokeep.char import spice as SP
    bad += [ln for ln in p.stderr.splitlines() if ln.strip() and not ln.strip().startswith(SP._BENIGN)]
    if p.returncode or bad:
        raise RuntimeError(f"{d}/bench.sp: rc={p.returncode}: {' | '.join(bad[:5])}")
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", p.stdout, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def within(x: float, ref: float, rel: float, abs_: float) -> bool:
    """The comparison gate of the datasheet test: |x - ref| <= max(rel * |ref|, abs_)."""
    return abs(x - ref) <= max(rel * abs(ref), abs_)


# ----------------------------------------------------------------------------- an independent Liberty reading

def _lib_blocks(text: str, head: str) -> list:
    """(argument, body) of every `head (arg) { ... }` group in text, braces matched."""
    out = []
    for m in re.finditer(r"\b" + head + r"\s*\(([^)]*)\)\s*\{", text):
        depth, i = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        out.append((m.group(1).strip().strip('"'), text[m.end():i - 1]))
    return out


def _lib_outer(body: str) -> str:
    """body with every nested {...} group blanked: the attributes of this level only."""
    out, depth = [], 0
    for ch in body:
        if ch == "{":
            depth += 1
        if depth == 0:
            out.append(ch)
        if ch == "}":
            depth -= 1
    return "".join(out)


def liberty_tables(text: str, cell: str) -> dict:
    """{(pin, related pin, timing_type, table kind): rows of floats} of one cell's timing groups, read with
    regexes and brace matching only (not drokeep's Liberty parser); time unit must be 1ns."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    assert re.search(r'time_unit\s*:\s*"1ns"\s*;', text), "the Liberty's time unit is not 1ns"
    cells = [b for n, b in _lib_blocks(text, "cell") if n == cell]
    assert len(cells) == 1, f"{len(cells)} cells {cell}"
    out = {}
    for pin, pb in _lib_blocks(cells[0], "pin"):
        for _n, tb in _lib_blocks(pb, "timing"):
            top = _lib_outer(tb)
            rel = re.search(r'related_pin\s*:\s*"?(\w+)"?\s*;', top).group(1)
            tt = re.search(r"timing_type\s*:\s*(\w+)\s*;", top)
            tt = tt.group(1) if tt else "combinational"
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_constraint", "fall_constraint"):
                for _t, vb in _lib_blocks(tb, kind):
                    m = re.search(r"values\s*\((.*?)\)\s*;", vb, re.S)
                    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))]
                    # every number of the values stands in a quoted row (none outside the quotes)
                    nums = re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", m.group(1).replace("\\", " "))
                    assert sum(len(r) for r in rows) == len(nums), (pin, kind)
                    out[(pin, rel, tt, kind)] = rows
    return out


def mid_entry(rows: list) -> float:
    """The entry at the middle index of each axis of a table."""
    return rows[len(rows) // 2][len(rows[0]) // 2]


def simulate_once(spec, corner: str, netlist=None, tag=None, vectors=None, what="given"):
    """drokeep.char.vectors.simulate, run once per build for one deck.  test_function's vector check and
    test_pex's bracket both simulate the extracted column with the vector set; whichever asks second (on
    another worker, or after) gets the first's result instead of a second identical run.  The key is the
    deck's every line but its comments (the title names the run folder) and the column netlist: a
    different netlist, corner or vector set is another deck and runs.  The result says the netlist as
    this caller names it."""
    import dataclasses
    import fcntl
    import hashlib
    import pickle
    from drokeep.char import spice as SP
    from drokeep.char import vectors as V
    vectors = vectors or V.vector_set(spec)
    dut, named = V.dut_netlist(spec, netlist, what)
    deck = V.deck(spec, corner, dut, vectors, named)
    lines = [ln for ln in SP.deck_text(deck).splitlines() if not ln.lstrip().startswith("*")]
    key = hashlib.sha256(("\n".join(lines) + "\0" + dut).encode()).hexdigest()[:24]
    d = build_root() / "vectors_once"
    d.mkdir(parents=True, exist_ok=True)
    with open(d / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = d / f"{key}.pickle"
        if done.is_file():
            return dataclasses.replace(pickle.loads(done.read_bytes()), netlist=named)
        r = V.simulate(spec, corner, netlist, tag, vectors, what)
        tmp = d / f"{key}.tmp"
        tmp.write_bytes(pickle.dumps(r))
        tmp.replace(done)
        return r
