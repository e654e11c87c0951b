"""doc/<column>.md, doc/<column>.png and doc/README.md: every number on each committed page, read from the
page's own text by the labels a reader sees, against a source of its own.

read_page and read_index take every number of a page by its table, row and column labels, or in a
sentence by the words around it.  A digit no label takes, a sentence with numbers no grammar reads, or a
label no check owns fails the page (test_every_number_on_the_page_has_a_label_and_a_check_that_reads_it).
Each label has one owner (`owner`), a check that reads it and compares it with a source that is neither
the renderer nor drokeep's Liberty reader:
- c2o, leak, keeper: the benches tests/benches/ds_clk2out.sp, ds_leak.sp (on the netlist
  the Liberty was characterised on) and ds_keeper.sp (single devices): clk-to-out and transitions,
  internal energy per edge and per cycle at the middle and the far table entry (each the worst over the
  probed legs, char_util.probed_legs, each leg alone on; the page must name the same legs), leakage per
  state at the data state the page prints for it (which must lie in the state's `when` and leak no less
  than every input low) and for the cell (the largest), the keeper's and the leg's current and their
  ratio (that each leakage figure is the worst over its `when` is tests/test_lib_benches.py's);
- constraints: ds_setup_rise.sp and ds_glitch.sp probe the page's setup and hold figures: every probed
  pin passes one step past the figure (a smallest-over-pins figure fails), and in each class of pins the
  figure names (A, B) a probed pin fails one step before it (a figure too large, or a class named that
  is not the worst, fails);
- lef: lef/drokeep.lef and the kit's CoreSite read here with regexes (size, area, sites, rows, pins,
  their direction and where they lie), the PNG's own header, the layers in the column's GDS;
- spec and function: the column spec read with yaml.safe_load (name, legs, keeper, dynamic nodes, the
  middle and far CLK slew and load, which the benches run at) and the benches' view of the function;
- rows and corners: the row labels' own numbers (the far entry's slew and load, the 20-80 % of a
  transition, the CLK edge of a constraint) and the conditions the benches ran at;
- papers: the seed files, read here (the papers' numbers are comparison only); ours: this column's
  figures printed beside them, against the same benches, the LEF and the spec;
- definitions: the numbers that define a measurement (DEFINITIONS, by label), each the value the
  benches are given.
The setup and hold probes apply the Liberty's criteria: a rising datum's setup passes while clk-to-out
is at most 10 % longer than with a datum 0.8 ns early; a falling datum's setup and a hold pass while
OUT's peak stays under the column spec's vout_noise (read here with yaml.safe_load).  A timing or power
row no entry of ROWS names (a new figure) fails the page until a check reads it against a bench.
The index's row of each column is checked with that column's benches, its other numbers with the spec
files, the corners and the pages.  Damaged copies of the committed pages (MUTATIONS, INDEX_MUTATIONS:
the OUT rise and fall rows swapped, typ and slow swapped, a setup figure halved, an index number changed,
...) must each be caught by the check named beside it.
"""
import hashlib
import re
import struct
from pathlib import Path

import pytest
import yaml

from drokeep import kit
from drokeep import netlist as NL
from drokeep import spec as S
from drokeep.views import datasheet as D
from pulse_util import LEVEL as PULSE_LEVEL, UNDER as PULSE_UNDER, high_bench, low_bench, period_bench, \
    period_works, reaches as pulse_reaches
from char_util import probed_legs, worst_over_legs
from function_util import (REPO, _lib_blocks, _lib_outer, build_root, corner_subs, dut_text, liberty_tables,
                           run_bench, within)

CORNERS = list(S.CORNERS)
COLUMNS = list(S.COLUMNS)
DOC = REPO / "doc"
LEF_FILE = REPO / "lef" / "drokeep.lef"
INDEX = DOC / "README.md"
# the tests of one column share its module fixtures (ids col4, col8, ...): each column's tests run as
# one unit, on a worker of its own where there is one (tests/conftest.py SPLIT_BY_COLUMN)

# ------------------------------------------------------------------------------------ tolerances
# (relative, absolute): a page number x passes against the bench's b when |x - b| <= max(rel |b|, abs).
# Each holds the largest bench-to-page spread measured over the library's five pages (the benches and
# the characteriser differ in their decks and measurement windows) and the page's rounding, with room,
# and each is below the distance to the figure it could be confused with (the mutations below show each
# such confusion fails, on every page).
TOL_DELAY = (0.02, 0.001)       # ns.  Measured (the benches' largest time step 5 ps): clk-to-out 0.11 %
                                # (0.37 ps), transitions 0.84 % (0.63 ps, dk_col8_conv and dk_col32_conv slow
                                # rise); rounding 0.05 ps.  Nearest confusion: a table's smallest or largest
                                # entry for the middle one, 10 % and more away
TOL_ENERGY = (0.005, 0.0001)    # pJ.  Measured (same run): 0.28 % per edge, 0.18 % per cycle; the clock's
                                # own energy 0.02 fJ off on dk_col4_conv's 1 fJ and 0.08 fJ on dk_col32_conv's
                                # 4.9 fJ (the absolute part); rounding 0.005 fJ.  Nearest confusion: a
                                # table's smallest energy for the middle one, 1.6 % away
TOL_LEAK = (0.01, 0.5)          # pW.  Measured: 0.03 % (the same DC states; the page's rounding, 0.05
                                # pW).  Nearest confusion: two states of one corner, 13 % apart
TOL_RATIO = (0.005, 0.0)        # keeper ratio and its currents.  Measured: 0.23 %, the rounding to three
                                # digits (at most 0.45 % of 0.112); the devices are the same.  Nearest
                                # confusion: typ and slow, 4 % apart
SETUP_STEP = (0.02, 0.002)      # probe offset past a constraint, (relative, ns): the bench finds every
                                # bound within 1 ps of the Liberty, which ends its search on a bracket of
                                # 0.78 ps and reports the passing end
PUSHOUT = 0.10                  # a late rising datum: clk-to-out more than 10 % longer than with
EARLY = 0.8                     # a datum that arrived this long (ns) before CLK
# glitch-type criteria (setup of a falling datum, hold): OUT's peak stays under the column spec's
# vout_noise, read from the spec file below

# --------------------------------------------------------------------------------- definitions
# Numbers in the page's text that define a measurement, each with the value the benches are given.
SLEW_PCT = (20, 80)             # transitions between these % of VDD (ds_clk2out LO, HI; and CLK's ramp)
KEEPER_DYN_DIV = 2              # the keeper and the leg both at DYN = VDD / this (ds_keeper DIV)
KEEPER_GATE_V = 0               # the keeper's gate (ds_keeper KGATE)
DEFINITIONS = {
    ("generated", "slew_def"): f"{SLEW_PCT[0]}-{SLEW_PCT[1]} %",
    ("keeper definition", "dyn"): f"VDD/{KEEPER_DYN_DIV}",
    ("keeper definition", "vds"): f"VDD/{KEEPER_DYN_DIV}",
    ("keeper definition", "gate"): f"{KEEPER_GATE_V} V",
    ("keeper definition", "leg"): "AND2",       # a leg is two series NMOS (ds_keeper XMA, XMB)
    # the levels and the duty of the pulse benches (tests/test_pulse.py)
    ("pulse definition", "out_level"): f"{PULSE_LEVEL * 100:g} %",
    ("pulse definition", "dyn_level"): f"{PULSE_LEVEL * 100:g} %",
    ("pulse definition", "duty"): "50 %",
}


def seeds_dir() -> Path:
    """The seed papers as the tests see them (tests/conftest.py: shared/seeds, else the committed copy)."""
    import os
    from conftest import FIXTURE_SEEDS, SHARED_SEEDS
    return Path(os.environ.get("DROKEEP_SEEDS") or (SHARED_SEEDS if SHARED_SEEDS.is_dir() else FIXTURE_SEEDS))


# ========================================================================= reading a page as a reader

DIGIT = re.compile(r"[0-9]")
Q = r"-?\d+(?:\.\d+)?"


class Page:
    """The numbers of one page by the labels a reader sees: {label: text as printed}.  A label is a
    tuple: (sentence, word) for a number in prose, (table, row, column) for a table cell, row '' for a
    header cell.  problems: sentences no grammar reads, malformed tables, digits no label took."""

    def __init__(self, name, text):
        self.name, self.text = name, text
        self.labels, self.spans, self.problems = {}, [], []

    def put(self, label, raw, start):
        if label in self.labels:
            self.problems.append(f"two cells labelled {label}")
        self.labels[label] = raw
        self.spans.append((start, start + len(raw)))

    def unlabelled_digits(self):
        taken = bytearray(len(self.text))
        for a, b in self.spans:
            taken[a:b] = b"\x01" * (b - a)
        lines = self.text.split("\n")
        out = []
        for m in DIGIT.finditer(self.text):
            if not taken[m.start()]:
                k = self.text.count("\n", 0, m.start())
                out.append(f"line {k + 1}: {lines[k]!r}")
        return out


# Sentences with numbers: each a whole line, every digit inside a named group (the group's name is the
# label's second word).  Lines without a digit are prose no check reads.
PAGE_PROSE = {
    "title": r"# (?P<column>dk_\w+): (?P<legs>\d+)-leg domino read column, (?P<keeper>\w+) keeper",
    "generated": r"Generated by `drokeep\.views\.datasheet` from `specs/(?P<spec_file>[\w.]+)`, "
                 r"`lib/(?P<lib_a>[\w.]+)`, `lib/(?P<lib_b>[\w.]+)`, `lef/drokeep\.lef`, the column's GDS and DC "
                 r"ngspice runs; do not edit\. "
                 r"Timing and power figures are the Liberty's middle table entries: CLK transition (?P<slew>\d+ ps) "
                 r"\((?P<slew_def>\d+-\d+ %)\), OUT load (?P<load>[\d.]+ fF)\. Index of the library: "
                 r"\[README\.md\]\(README\.md\)\.",
    "function": r"CLK low precharges the dynamic nodes?: OUT = (?P<precharged>\d)\. CLK high evaluates: "
                r"OUT = (?P<expression>[^.]+(?:\.\.\.[^.]+)?)\. Once OUT has risen it stays (?P<stays>\d) until CLK "
                r"falls\. Data inputs must be stable from setup before CLK rises until hold after CLK falls\. "
                r"Structure: (?:one dynamic node|(?P<nodes>\d+) dynamic nodes of (?P<legs_per_node>\d+) legs)"
                r"(?:, output inverter|, merged by a (?P<merge>NAND\d+))\.",
    "size": rf"(?P<width>{Q} um) x (?P<height>{Q} um) = (?P<area>{Q} um2) \((?P<sites>\d+) sites of "
            rf"(?P<site>{Q} um) x (?P<rows>\d+) rows of (?P<row>{Q} um)\)\.",
    "picture": r"!\[layout of (?P<column>dk_\w+)\]\((?P<file>dk_\w+\.png)\)",
    "legend": rf"The layout from its GDS \((?P<width>\d+) x (?P<height>\d+) pixels of (?P<pixel>{Q} um), VSS rail at "
              r"the bottom\): (?P<layers>.+)\.",
    "keeper definition": r"I_keeper / I_leg, both at DYN = (?P<dyn>VDD/\d+)\. I_keeper: the keeper PMOS with its gate "
                         r"at (?P<gate>\d+ V) \(OUT low, \|Vgs\| = VDD\), \|Vds\| = (?P<vds>VDD/\d+), precharge off\. "
                         r"I_leg: one (?P<leg>AND\d) leg \(A = B = VDD\) in series with the clock footer "
                         r"\(CLK = VDD\), every other leg off\. DC ngspice run of the schematic slices\.",
    "pulse definition": r"Shortest CLK pulses, OUT at the tables' largest load: high, until each probed leg alone "
                        r"brings OUT to (?P<out_level>\d+ %) of VDD; low, until every dynamic node regains "
                        r"(?P<dyn_level>\d+ %) of VDD after every leg was on\. Shortest period: a (?P<duty>\d+ %) duty "
                        r"clock at the slowest CLK slew over three evaluations \(every leg on, each probed leg alone, "
                        r"none\)\.",
    "probed legs": r"Probed legs: every CLK->OUT figure \(clk-to-out, transitions, the edges' energies\), the shortest "
                   r"CLK high and the shortest period are the worst over legs (?P<legs>\d+(?:, \d+)* and \d+), each "
                   r"alone on \(the legs nearest and farthest from each dynamic node's footer and head, and a middle "
                   r"one\); the Liberty header names the leg that sets each table and the most it lies over leg "
                   r"(?P<base>\d+)\.",
    # a paper's source: the document's title and section, and the column or the caption and row that name
    # its table (never a file name or a line: the documents are known by their titles)
    "from": r"From \*(?P<title>[^*]+)\*, (?:section '(?P<section>[^']+)', )?"
            r"(?:the table with the column '(?P<column>[^']+)'"
            r"|the table '(?P<caption>Table \d+:[^']*)', row '(?P<row>[^']+)')"
            r"(?P<whole>, every column as the paper prints it)?:",
}
INDEX_PROSE = {
    "index generated": r"Generated by `drokeep\.views\.datasheet` from the column specs, `lib/(?P<lib_a>[\w.]+)`, "
                       r"`lib/(?P<lib_b>[\w.]+)` and the template; do not edit\. One page per column of the library; "
                       r"every figure is the page's \(the Liberty's middle table entries: CLK transition "
                       r"(?P<slew>\d+ ps), OUT load (?P<load>[\d.]+ fF)\)\. .*Conditions: "
                       r"(?P<conditions>\w+ = \w+ [\d.]+ V -?\d+ C(?:, \w+ = \w+ [\d.]+ V -?\d+ C)*)\.",
    "index footer": r"The (?P<whole_a>\d+)- and (?P<whole_b>\d+)-leg pages print the seed paper's delay and power "
                    r"table beside their figures \(comparison only\)\. Speed, area and energy against the targets "
                    r"and the yardstick: \[performance\.md\]\(performance\.md\), \[yardstick\.md\]\(yardstick\.md\)\.",
}


def _cells(line, off):
    """(text, offset) of each cell of a table line, split at every | not escaped as \\|."""
    bars = [m.start() for m in re.finditer(r"(?<!\\)\|", line)]
    out = []
    for a, b in zip(bars, bars[1:]):
        raw = line[a + 1:b]
        s = raw.strip()
        out.append((s, off + a + 1 + (raw.index(s) if s else 0)))
    return out


def read_text(name, text, prose) -> Page:
    """Every labelled number of a page: sentences by `prose`, table cells by (table, row, column).  A
    table is named by the page's '## ' heading above it, a paper's table by ('from', seed file) of the
    sentence above it; the index's one table is 'index'."""
    P = Page(name, text)
    lines, offs, o = text.split("\n"), [], 0
    for ln in lines:
        offs.append(o)
        o += len(ln) + 1
    section, i = "index", 0
    while i < len(lines):
        ln, off = lines[i], offs[i]
        if ln.startswith("## "):
            section = ln[3:]
        elif ln.startswith("|"):
            j = i
            while j < len(lines) and lines[j].startswith("|"):
                j += 1
            head = _cells(ln, off)
            if j - i < 2 or not re.fullmatch(r"\|(---\|)+", lines[i + 1]) or len(_cells(lines[i + 1], 0)) != len(head):
                P.problems.append(f"line {i + 1}: a table without its header and separator")
            cols = [h for h, _ in head]
            for h, at in head:
                P.put((section, "", h), h, at)
            for k in range(i + 2, j):
                cells = _cells(lines[k], offs[k])
                if len(cells) != len(cols):
                    P.problems.append(f"line {k + 1}: {len(cells)} cells under {len(cols)} headers")
                    continue
                for h, (c, at) in zip(cols, cells):
                    P.put((section, cells[0][0], h), c, at)
            i = j
            continue
        elif DIGIT.search(ln):
            for key, rx in prose.items():
                m = re.fullmatch(rx, ln)
                if m:
                    if key == "from":
                        key = section = ("from", m["title"], m["caption"] or m["column"])
                    for g, v in m.groupdict().items():
                        if v is not None:
                            P.put((key, g), v, off + m.start(g))
                    break
            else:
                P.problems.append(f"line {i + 1}: numbers in a sentence no grammar reads: {ln!r}")
        i += 1
    P.problems += [f"a digit no label took, {d}" for d in P.unlabelled_digits()]
    return P


def read_page(name, text) -> Page:
    return read_text(name, text, PAGE_PROSE)


def read_index(text) -> Page:
    return read_text("README.md", text, INDEX_PROSE)


# Rows of the timing and power tables, by their label as printed: (table, label pattern, check, figure).
# The label's own numbers are named groups, which the `rows` check compares.
ROWS = [
    ("Timing", r"clk-to-out, OUT rise \(CLK rise, evaluate, slowest probed leg\)", "c2o", "d_rise"),
    ("Timing", r"clk-to-out, OUT fall \(CLK fall, precharge\)", "c2o", "d_fall"),
    ("Timing", r"OUT rise transition \((?P<def>\d+-\d+ %)\)", "c2o", "t_rise"),
    ("Timing", r"OUT fall transition \((?P<def>\d+-\d+ %)\)", "c2o", "t_fall"),
    ("Timing", r"setup, rising data to CLK (?P<clk>rise|fall) \(largest over A/B\)", "constraints", "setup_rise"),
    ("Timing", r"setup, falling data to CLK (?P<clk>rise|fall) \(largest over A/B\)", "constraints", "setup_fall"),
    ("Timing", r"hold, rising data after CLK (?P<clk>rise|fall) \(largest over A/B\)", "constraints", "hold_rise"),
    ("Timing", r"CLK high, shortest \(min_pulse_width, each probed leg evaluates\)", "pulse", "mpw_high"),
    ("Timing", r"CLK low, shortest \(min_pulse_width, every leg on, precharge\)", "pulse", "mpw_low"),
    ("Timing", r"clock period, shortest \(min_period, any CLK slew\)", "pulse", "min_period"),
    ("Power", r"evaluate edge, OUT rising \(CLK->OUT rise_power\)", "c2o", "e_eval"),
    ("Power", r"precharge edge, OUT falling \(CLK->OUT fall_power\)", "c2o", "e_pre"),
    ("Power", r"cycle with OUT switching \(sum of the two\)", "c2o", "e_cycle"),
    ("Power", r"evaluate edge at CLK (?P<slew>\d+ ps), load (?P<load>\d+ fF)", "c2o", "e_eval_far"),
    ("Power", r"precharge edge at CLK (?P<slew>\d+ ps), load (?P<load>\d+ fF)", "c2o", "e_pre_far"),
    ("Power", r"cycle with OUT staying low \(pin CLK rise \+ fall\)", "c2o", "e_clk"),
    ("Power", r"leakage when `(?P<when>.+)`, worst data state", "leak", "state"),
    ("Power", r"leakage, cell_leakage_power \(the largest state\)", "leak", "cell"),
    ("Leakage data states", r"`(?P<when>[^`]+)`", "leak", "data state"),
]
LEAK_TABLE = "Leakage data states"
CONSTRAINT_CLK = {"setup_rise": "rise", "setup_fall": "rise", "hold_rise": "fall"}   # the benches' CLK edge


def row_of(table, label):
    """(check, figure, the label's own numbers) of a timing or power row, or None."""
    for t, rx, check, fig in ROWS:
        m = re.fullmatch(rx, label) if t == table else None
        if m:
            return check, fig, m.groupdict()
    return None


def corner_of(head):
    m = re.match(r"(\w+)\b", head or "")
    return m.group(1) if m and m.group(1) in CORNERS else None


def owner(label):
    """(check, corner or None) that reads the label; ('nobody', None) where no check does."""
    sec = label[0]
    if isinstance(sec, tuple):                                # a paper's source sentence or table
        if len(label) == 3 and label[1] and label[2].startswith("ours"):
            return "ours", None
        return "papers", None
    if len(label) == 2:
        if label in DEFINITIONS:
            return "definitions", None
        return {"title": ("spec", None), "function": ("function", None), "size": ("lef", None),
                "picture": ("lef", None), "legend": ("lef", None), "index generated": ("index text", None),
                "index footer": ("index text", None),
                "generated": ("corners", None) if label[1].startswith("lib_") else ("spec", None),
                "probed legs": ("spec", None),
                }.get(sec, ("nobody", None))
    _, row, head = label
    if sec == LEAK_TABLE:
        if row == "":
            return "corners", None
        if head == "leakage when":
            return "rows", None
        r = row_of(sec, row)
        return (r[0], corner_of(head)) if r and corner_of(head) else ("nobody", None)
    if sec in ("Timing", "Power"):
        if row == "":
            return "corners", None
        if head == "figure":
            return "rows", None
        r = row_of(sec, row)
        return (r[0], corner_of(head)) if r and corner_of(head) else ("nobody", None)
    if sec == "Keeper ratio":
        if row == "" or head == "corner":
            return "corners", None
        return ("keeper", corner_of(row)) if corner_of(row) else ("nobody", None)
    if sec == "Pins":
        return "lef", None
    if sec == "index":
        m = re.fullmatch(r"\[(dk_\w+)\]\(\1\.md\)", row)
        return ("index row", m.group(1)) if m else ("index text", None)
    return "nobody", None


class Reader:
    """A page's labels as one check reads them: what it read, and what it found wrong."""

    def __init__(self, page):
        self.page, self.read, self.failures = page, set(), []

    def __getitem__(self, label):
        self.read.add(label)
        return self.page.labels[label]

    def get(self, label):
        self.read.add(label)
        return self.page.labels.get(label)

    def labels(self, pred):
        return [lb for lb in self.page.labels if pred(lb)]

    def fail(self, label, msg):
        self.failures.append(f"{label}: {msg}")

    def check(self, ok, label, msg):
        if not ok:
            self.fail(label, msg)
        return ok


def qty(text, unit):
    """The number of '<number> <unit>' (the whole text), or None."""
    m = re.fullmatch(rf"({Q}) {re.escape(unit)}", text or "")
    return float(m.group(1)) if m else None


def near(R, label, got, want, tol, what=""):
    """got within tol of want, else a failure naming both."""
    if got is None:
        return R.fail(label, f"not a number in the unit expected: {R.page.labels.get(label)!r}")
    R.check(within(got, want, *tol), label, f"page {got:g}, {what or 'bench'} {want:.6g}")


def pins_of(label):
    """Pins as the page names them ('A0..A3, B1'), written out; None if the text is no such list."""
    out = []
    for part in (label or "").split(", "):
        m = re.fullmatch(r"([A-Z]+)(\d+)(?:\.\.\1(\d+))?", part)
        if not m:
            return None
        a, b = int(m.group(2)), int(m.group(3) or m.group(2))
        if b < a:
            return None
        out += [f"{m.group(1)}{i}" for i in range(a, b + 1)]
    return out


# ======================================================================= the sources the checks use

def lef_macro(name, text=None):
    """{size: (w, h), pins: {pin: {direction, use, layers: {layer: [rects um]}}}, obs: [layers]} of
    one macro of lef/drokeep.lef, read with regexes."""
    text = text if text is not None else LEF_FILE.read_text()
    m = re.search(rf"^MACRO {name}\n(.*?)^END {name}\n", text, re.S | re.M)
    assert m, f"no MACRO {name} in {LEF_FILE}"
    body = m.group(1)
    w, h = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body).groups())
    pins = {}
    for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", body, re.S | re.M):
        layers, cur = {}, None
        for ln in pm.group(2).splitlines():
            lm = re.match(r"\s*LAYER (\S+) ;", ln)
            if lm:
                cur = layers.setdefault(lm.group(1), [])
            rm = re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", ln)
            if rm:
                cur.append(tuple(map(float, rm.groups())))
        pins[pm.group(1)] = {"direction": re.search(r"DIRECTION (\S+) ;", pm.group(2)).group(1),
                             "use": re.search(r"USE (\S+) ;", pm.group(2)).group(1), "layers": layers}
    return {"size": (w, h), "pins": pins}


def core_site():
    """(width, height) um of the kit's CoreSite, from the kit's standard-cell LEF."""
    m = re.search(r"^SITE\s+CoreSite\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", kit.path("std_lef").read_text(), re.S | re.M)
    return float(m.group(1)), float(m.group(2))


def png_size(data: bytes):
    """(width, height) from a PNG's IHDR, read here."""
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR", "not a PNG"
    return struct.unpack(">II", data[16:24])


def kit_layers():
    """{layer name: (GDS layer, datatype)} of the kit's drawing layers (its KLayout layer properties)."""
    text = (kit.root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp").read_text()
    return {m.group(1): (int(m.group(2)), int(m.group(3)))
            for m in re.finditer(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>", text)}


SEED_HEADING = re.compile(r"^(?:[IVX]+|\d+(?:\.\d+)*)\.\s+[A-Z][^.]{0,80}$")


def seed_tables(path):
    """Independent reading of one seed file: (title, [tables]); a table: {line (1-based, its header),
    header cells, rows of cells, section (the nearest numbered heading above: Roman or dotted Arabic, a
    short title with no full stop), caption (a 'Table N: ...' line below)}.  A table is a tab-separated
    header followed by rows of as many cells."""
    lines = path.read_text().splitlines()
    title = next(ln.strip() for ln in lines if ln.strip() and ln.strip() != ln.strip().upper())
    out, i = [], 0
    while i < len(lines):
        cols = [c.strip() for c in lines[i].split("\t")]
        if len(cols) > 2:
            rows, j = [], i + 1
            while j < len(lines) and len(lines[j].split("\t")) == len(cols):
                rows.append([c.strip() for c in lines[j].split("\t")])
                j += 1
            sec = next((lines[k].strip() for k in range(i, -1, -1) if SEED_HEADING.match(lines[k].strip())), None)
            cap = next((lines[k].strip() for k in range(j, min(j + 4, len(lines)))
                        if re.match(r"^Table\s+\d+", lines[k].strip())), None)
            out.append({"line": i + 1, "header": cols, "rows": rows, "section": sec, "caption": cap})
            i = j
        else:
            i += 1
    return title, out


def seed_papers():
    """{title: (file, tables)} of the seed documents as the tests see them, each known by its title."""
    out = {}
    for f in sorted(seeds_dir().glob("*.txt")):
        title, tables = seed_tables(f)
        assert title not in out, f"two seed documents titled {title!r}"
        out[title] = (f, tables)
    return out


def _edge_energy(b, d, s, vdd, c_pf):
    """pJ: VDD * (Q_VDD + Q_VSS) / 2 - C VDD^2 / 2 (i(V) is positive into the source's + node)."""
    return (vdd * (-b[d] + b[s]) / 2 - c_pf * 1e-12 * vdd * vdd / 2) * 1e12


def _pwl(v0, vdd, edges):
    """Levels from v0, toggling at each (t50 ns, 20-80 % slew ns), linear ramps."""
    pts, v = [(0.0, v0)], v0
    for t50, s in edges:
        r = s / ((SLEW_PCT[1] - SLEW_PCT[0]) / 100)
        nv = vdd if v == 0 else 0.0
        pts += [(t50 - r / 2, v), (t50 + r / 2, nv)]
        v = nv
    return "PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")"


def _partner(p):
    return ("B" if p[0] == "A" else "A") + p[1:]


def data_pins(col):
    return [p for p in NL.column_pins(col) if p[0] in "AB"]


def wired(col, on=()):
    """The column's A.. B.. pins in port order, on the net `on` if named, else `off`."""
    return " ".join("on" if p in on else "off" for p in data_pins(col))


def at_levels(col, levels):
    """The column's A.. B.. pins in port order, each on `on` or `off` as its leg's level 'AB' gives."""
    return " ".join("on" if levels[int(p[1:])]["AB".index(p[0])] == "1" else "off" for p in data_pins(col))


def read_state(text, legs):
    """A data state as the page prints it ('A=1 B=1: legs 0..1; A=0 B=0: legs 2..19'): one level 'AB' per
    leg, every leg once; None if it is not one."""
    state = [None] * legs
    for part in (text or "").split("; "):
        m = re.fullmatch(r"A=([01]) B=([01]): legs? (\d+(?:\.\.\d+)?(?:, \d+(?:\.\.\d+)?)*)", part)
        if not m:
            return None
        for run in m.group(3).split(", "):
            a, _, b = run.partition("..")
            for i in range(int(a), int(b or a) + 1):
                if i >= legs or state[i] is not None:
                    return None
                state[i] = m.group(1) + m.group(2)
    return tuple(state) if None not in state else None


def probe_pins(col, named):
    """Every data pin up to 8 legs; else the A and B of the first, middle and last leg of each dynamic
    node; and the pins named if none of them is among those."""
    if col.legs <= 8:
        pins = data_pins(col)
    else:
        per = col.legs // col.halves
        legs = sorted({h * per + k for h in range(col.halves) for k in (0, per // 2, per - 1)})
        pins = [f"{x}{i}" for i in legs for x in "AB"]
    return pins if set(named) & set(pins) else pins + list(named)


class Bench:
    """The benches of one column, each run when a check first asks for it, then kept."""

    def __init__(self, col):
        self.col = col
        self.y = yaml.safe_load(Path(col.source).read_text())
        self.slews, self.loads = self.y["char"]["slews_ns"], self.y["char"]["loads_pf"]
        self._dut, self._runs, self._probes = None, {}, {}

    @property
    def dut(self):
        if self._dut is None:
            self._dut = dut_text(self.col)[0]
        return self._dut

    def dir(self, tag):
        return build_root() / "dsbench" / self.col.name / tag

    def cond(self, where):
        """The CLK slew and OUT load of the table's middle entry, or of its far one (slowest, largest)."""
        k = {"mid": (len(self.slews) // 2, len(self.loads) // 2), "far": (-1, -1)}[where]
        return {"SLEW": self.slews[k[0]], "LOAD": self.loads[k[1]]}

    def c2o(self, corner, where="mid", leg=0):
        """ds_clk2out with `leg` alone on (column 1) beside a column with every leg off (column 2)."""
        key = ("c2o", corner, where, leg)
        if key not in self._runs:
            self._runs[key] = run_bench(
                "ds_clk2out.sp", {**corner_subs(corner), **self.cond(where), "COL": self.col.name,
                                  "ON": wired(self.col, (f"A{leg}", f"B{leg}")), "OFF": wired(self.col),
                                  "LO": SLEW_PCT[0] / 100, "HI": SLEW_PCT[1] / 100},
                self.dir(f"clk2out_{where}_{corner}_leg{leg}"), {"dut.spice": self.dut})
        return self._runs[key]

    def leak(self, corner, states=None):
        """ds_leak at one corner: the fixed states (p_*, o_*) and the data states the page prints (w_*,
        ow_*), states = {'pre' | 'eoff' | 'eon': one level 'AB' per leg}; without them, the fixed ones."""
        n = self.col.legs
        fixed = {"pre": ("00",) * n, "eoff": ("00",) * n, "eon": ("11",) + ("00",) * (n - 1)}
        at = {k: tuple((states or {}).get(k) or v) for k, v in fixed.items()}
        key = ("leak", corner, tuple(at.values()))
        if key not in self._runs:
            vdd = S.CORNERS[corner][1]
            ns = " ".join(f"v(xe.{d.lower()})={vdd:g} v(xo.{d.lower()})=0 v(xwe.{d.lower()})={vdd:g} "
                          f"v(xwo.{d.lower()})=0" for d in NL.internal_nets(self.col)["DYN"])
            self._runs[key] = run_bench(
                "ds_leak.sp", {**corner_subs(corner), "COL": self.col.name, "ON": wired(self.col, ("A0", "B0")),
                               "OFF": wired(self.col), "WP": at_levels(self.col, at["pre"]),
                               "WE": at_levels(self.col, at["eoff"]), "WO": at_levels(self.col, at["eon"]),
                               "NODESET": ns},
                self.dir(f"leak_{corner}_{hashlib.sha256(repr(key).encode()).hexdigest()[:8]}"),
                {"dut.spice": self.dut})
        return self._runs[key]

    def keeper(self, corner):
        key = ("keeper", corner)
        if key not in self._runs:
            subs = {**corner_subs(corner), "DIV": KEEPER_DYN_DIV, "KGATE": KEEPER_GATE_V}
            for dev, k in (("keep", "KEEP"), ("leg", "LEG"), ("foot", "FOOT")):
                subs[f"{k}_W"], subs[f"{k}_L"] = self.y["devices"][dev]["w"], self.y["devices"][dev]["l"]
            self._runs[key] = run_bench("ds_keeper.sp", subs, self.dir(f"keeper_{corner}"))
        return self._runs[key]

    def pulse(self, corner, fig, i, w):
        """[works at w, works 5 % under w] of a CLK pulse (mpw_high, mpw_low) or period (min_period) at
        CLK slew index i, by tests/test_pulse.py's benches."""
        key = ("pulse", corner, fig, i, w)
        if key not in self._runs:
            vdd = S.CORNERS[corner][1]
            pts = [(i, w), (i, PULSE_UNDER * w)]
            if fig == "mpw_high":
                ok = [pulse_reaches(v, vdd) for v in high_bench(self.col, corner, pts, f"dspulse/{w:.6g}")]
            elif fig == "mpw_low":
                ok = [pulse_reaches(v, vdd) for v in low_bench(self.col, corner, pts, f"dspulse/{w:.6g}")]
            else:
                ok = [period_works(r, vdd, self.vout_noise())
                      for r in period_bench(self.col, corner, pts, f"dspulse/{w:.6g}")]
            self._runs[key] = ok
        return self._runs[key]

    # ---- setup and hold probes
    def vout_noise(self):
        return float(self.y["vout_noise"])

    def passes_known(self, corner, kind, pin, x):
        """Whether a probe at x passes where an earlier probe decides it (a pass at x0 <= x, a fail at
        x0 >= x: more time for the datum never hurts), else None."""
        seen = self._probes.get((corner, kind, pin), {})
        if any(ok and x0 <= x + 1e-12 for x0, (ok, _m) in seen.items()):
            return True
        if any(not ok and x0 >= x - 1e-12 for x0, (ok, _m) in seen.items()):
            return False
        return None

    def passes(self, corner, kind, pin, x):
        """Does a probe of `kind` on `pin` at x ns pass (setup: t(CLK rise) - t(data); hold: t(data) -
        t(CLK fall))?  Run only where no earlier probe decides it.  (One probe a deck: N copies of a
        column in one deck cost more than N decks, 65 s against 41 s for 24 probes of dk_col32_conv.)"""
        known = self.passes_known(corner, kind, pin, x)
        if known is not None:
            return known
        seen = self._probes.setdefault((corner, kind, pin), {})
        m = self._probe_run(corner, kind, pin, x)
        seen[x] = (probe_ok(kind, m), m)
        return seen[x][0]

    def margin(self, corner, kind, pin, x):
        """How near the probe at x came to failing (1 or more fails); 0 where it was not run."""
        return self._probes.get((corner, kind, pin), {}).get(x, (None, 0.0))[1]

    def _run(self, kind, corner, pin, x, tag):
        """One probe of the Liberty's definitions; x None: the reference datum of a setup-rise probe."""
        vdd = S.CORNERS[corner][1]
        s, tc = self.cond("mid")["SLEW"], 1.5
        subs = {**corner_subs(corner), "LOAD": self.cond("mid")["LOAD"], "COL": self.col.name,
                "PINS": " ".join(p.lower() for p in data_pins(self.col)), "TSTOP": "3.5n"}
        src = {p: "0" for p in data_pins(self.col)}
        src[_partner(pin)] = f"{vdd:g}"
        if kind == "setup_rise":        # the reference datum arrives EARLY ns before CLK
            src[pin] = _pwl(0.0, vdd, [(tc - (EARLY if x is None else x), s)])
            subs["CLK"] = _pwl(0.0, vdd, [(tc, s)])
            bench = "ds_setup_rise.sp"
        elif kind == "setup_fall":
            src[pin] = _pwl(vdd, vdd, [(tc - x, s)])
            subs.update(CLK=_pwl(0.0, vdd, [(tc, s)]), PK_FROM=f"{tc - s / 1.2:.6g}n")
            bench = "ds_glitch.sp"
        else:                           # hold_rise: CLK rises at 0.3 ns (evaluate) and falls at tc
            ta = 0.3
            src[pin] = _pwl(0.0, vdd, [(tc + x, s)])
            subs.update(CLK=_pwl(0.0, vdd, [(ta, s), (tc, s)]), PK_FROM=f"{ta:.6g}n")
            bench = "ds_glitch.sp"
        subs["SOURCES"] = "\n".join(f"V{p} {p.lower()} 0 {v}" for p, v in src.items())
        r = run_bench(bench, subs, self.dir(f"{kind}_{corner}_{pin}_{tag}"), {"dut.spice": self.dut})
        return r["d"] if kind == "setup_rise" else r["pk"]

    def _probe_run(self, corner, kind, pin, x):
        """The margin of one probe: the bench's figure over its limit."""
        n = len(self._probes[(corner, kind, pin)])
        if kind == "setup_rise":
            # the reference is the leg's: with its datum 0.8 ns early both its inputs are high at CLK, so
            # Ai and Bi give one delay (measured: within 0.01 %, 0.03 ps)
            ref = ("ref", corner, pin[1:])
            if ref not in self._runs:
                self._runs[ref] = self._run(kind, corner, pin, None, "ref")
            return self._run(kind, corner, pin, x, n) / ((1 + PUSHOUT) * self._runs[ref])
        return self._run(kind, corner, pin, x, n) / self.vout_noise()


def probe_ok(kind, m):
    """A probe passes at a margin m (the bench's figure over the limit): clk-to-out at most 10 % longer
    than with the early datum; OUT's peak under vout_noise."""
    return m <= 1 if kind == "setup_rise" else m < 1


def step_of(val):
    return max(SETUP_STEP[0] * abs(val), SETUP_STEP[1])


def first_failing(B, corner, kind, pins, x):
    """The first of the pins whose probe at x fails, or None; pins an earlier probe decides first (they
    cost nothing), so a damaged figure is seen at once."""
    known = [p for p in pins if B.passes_known(corner, kind, p, x) is not None]
    for p in known + [p for p in pins if p not in known]:
        if not B.passes(corner, kind, p, x):
            return p
    return None


def constraint_holds(R, label, B, corner, kind, val, named):
    """The bench's reading of a setup or hold figure `val` (ns) and the pins it names: every probed pin
    passes one step past it; in each class of pins named (A, B) a probed pin fails one step before it,
    tried from the one that came nearest to failing.  The named pins are whole classes: the Liberty
    gives every A pin the worst over the probed A pins, every B pin over the B pins (its header)."""
    col = B.col
    if named is None or not set(named) <= set(data_pins(col)):
        return R.fail(label, f"names no data pins of {col.name}: {named}")
    classes = sorted({p[0] for p in named})
    R.check(set(named) == {p for p in data_pins(col) if p[0] in classes}, label,
            f"names {len(named)} pins, not every pin of its classes {classes}")
    st = step_of(val)
    pins = probe_pins(col, named)
    bad = first_failing(B, corner, kind, pins, val + st)
    R.check(not bad, label, f"{kind} {corner}: {bad} fails at {(val + st) * 1e3:.1f} ps, one step past "
                            f"{val * 1e3:.1f} ps (a figure smaller than the bench's)")
    for c in classes:
        tried = []
        for p in sorted((p for p in pins if p[0] == c), key=lambda p: -B.margin(corner, kind, p, val + st)):
            tried.append(p)
            if not B.passes(corner, kind, p, val - st):
                break
        else:
            R.fail(label, f"{kind} {corner}: {tried} still pass at {(val - st) * 1e3:.1f} ps, one step before "
                          f"{val * 1e3:.1f} ps (a figure larger than the bench's, or class {c} is not the worst)")


# ================================================================================ the checks

def check_spec(R, B, corner=None):
    y = B.y
    R.check(R[("title", "column")] == y["name"], ("title", "column"), f"spec names {y['name']}")
    R.check(R[("title", "legs")] == str(y["legs"]), ("title", "legs"), f"spec has {y['legs']} legs")
    R.check(R[("title", "keeper")] == y["keeper"], ("title", "keeper"), f"spec keeper {y['keeper']}")
    f = R[("generated", "spec_file")]
    R.check(f == Path(B.col.source).name and (REPO / "specs" / f).is_file(), ("generated", "spec_file"),
            f"the column's spec is {Path(B.col.source).name}")
    mid = B.cond("mid")
    near(R, ("generated", "slew"), qty(R[("generated", "slew")], "ps"), mid["SLEW"] * 1e3, (0, 1e-6), "spec")
    near(R, ("generated", "load"), qty(R[("generated", "load")], "fF"), mid["LOAD"] * 1e3, (0, 1e-6), "spec")
    # the legs the CLK->OUT figures, the high pulse and the period are the worst of: the benches' legs
    legs = [int(x) for x in re.split(r", | and ", R[("probed legs", "legs")])]
    R.check(legs == probed_legs(B.col), ("probed legs", "legs"), f"the benches run legs {probed_legs(B.col)}")
    R.check(R[("probed legs", "base")] == "0", ("probed legs", "base"), "the header compares with leg 0")


def _conditions(text):
    m = re.fullmatch(r"(\w+) \((\w+) ([\d.]+) V (-?\d+) C\)", text or "")
    return m and (m.group(1), m.group(2), float(m.group(3)), float(m.group(4)))


def same_conditions(corner, model, vdd, temp):
    c = corner_subs(corner)
    return (model, vdd, temp) == (c["MODEL"], float(c["VDD"]), float(c["TEMP"]))


def check_lib_names(R, labels):
    """The Liberty files named: one per corner, each named by the corner's conditions, each in lib/."""
    got = set()
    for lb in labels:
        m = re.fullmatch(r"drokeep_(\w+?)_(\d+)p(\d+)V_(-?\d+)C\.lib", R[lb])
        if R.check(m and m.group(1) in CORNERS and (REPO / "lib" / R[lb]).is_file(), lb,
                   "no Liberty of a corner in lib/"):
            c = corner_subs(m.group(1))
            R.check(float(f"{m.group(2)}.{m.group(3)}") == float(c["VDD"]) and float(m.group(4)) == float(c["TEMP"]),
                    lb, f"the {m.group(1)} benches run at {c['VDD']} V {c['TEMP']} C")
            got.add(m.group(1))
    R.check(got == set(CORNERS), labels[0] if labels else "lib", f"Liberty files of {sorted(got)}")


def check_corners(R, B, corner=None):
    """The corners' conditions as printed are those the benches ran at; the column headers name each
    corner once."""
    check_lib_names(R, [("generated", "lib_a"), ("generated", "lib_b")])
    for table in ("Timing", "Power"):
        heads = R.labels(lambda lb: lb[0] == table and lb[1] == "")
        R.check(len(heads) == len(CORNERS) + 1 and R[heads[0]] == "figure", heads[0] if heads else table,
                "a figure column and one per corner")
        seen = []
        for lb in heads[1:]:
            if table == "Power":
                seen.append(R[lb])
                continue
            c = _conditions(R[lb])
            if R.check(c and c[0] in CORNERS, lb, "no corner with its conditions") and \
                    R.check(same_conditions(*c), lb, f"the benches' {c[0]} is {corner_subs(c[0])}"):
                seen.append(c[0])
        R.check(seen == CORNERS, (table, "", "corners"), f"columns {seen}")
    heads = [R[lb] for lb in R.labels(lambda lb: lb[0] == LEAK_TABLE and lb[1] == "")]
    R.check(heads == ["leakage when"] + CORNERS, (LEAK_TABLE, "", "leakage when"), f"{heads}")
    heads = [R[lb] for lb in R.labels(lambda lb: lb[0] == "Keeper ratio" and lb[1] == "")]
    R.check(heads == ["corner", "I_keeper", "I_leg", "keeper ratio"], ("Keeper ratio", "", "corner"), f"{heads}")
    seen = []
    for lb in R.labels(lambda lb: lb[0] == "Keeper ratio" and lb[1] and lb[2] == "corner"):
        c = _conditions(R[lb])
        if R.check(c and c[0] in CORNERS and same_conditions(*c), lb, "not a corner as the benches ran it"):
            seen.append(c[0])
    R.check(seen == CORNERS, ("Keeper ratio", "", "corner"), f"rows {seen}")


def check_definitions(R, B=None, corner=None):
    for lb, want in DEFINITIONS.items():
        R.check(R[lb] == want, lb, f"the benches measure {want!r}")


def check_rows(R, B, corner=None):
    """Every row of the timing and power tables is a figure a bench measures, once; the numbers in a
    row's label are the bench's: the transitions' thresholds, the far entry's slew and load, the CLK
    edge a constraint is measured to."""
    far = B.cond("far")
    seen = []
    for lb in R.labels(lambda lb: lb[0] in ("Timing", "Power") and lb[1] and lb[2] == "figure"):
        r = row_of(lb[0], R[lb])
        if not R.check(r, lb, "a row no bench measures"):
            continue
        check, fig, g = r
        seen.append(fig)
        if "def" in g:
            R.check(g["def"] == DEFINITIONS[("generated", "slew_def")], lb, f"the bench measures {SLEW_PCT}")
        if "slew" in g:
            near(R, lb, qty(g["slew"], "ps"), far["SLEW"] * 1e3, (0, 1e-6), "the far entry's CLK slew")
            near(R, lb, qty(g["load"], "fF"), far["LOAD"] * 1e3, (0, 1e-6), "the far entry's load")
        if "clk" in g:
            R.check(g["clk"] == CONSTRAINT_CLK[fig], lb, f"the bench measures {fig} to CLK {CONSTRAINT_CLK[fig]}")
    need = [f for t, rx, ch, f in ROWS if ch in ("c2o", "pulse")] + ["cell"]
    R.check(all(seen.count(f) == 1 for f in need), ("rows",), f"rows {seen}: want each of {need} once")
    R.check(all(seen.count(f) <= 1 for f in set(seen) - {"state"}), ("rows",), f"a row twice: {seen}")
    R.check(seen.count("state") == 3, ("rows",), "three leakage states (the bench's)")
    whens = [row_of("Power", R[lb])[2]["when"] for lb in R.labels(lambda lb: lb[0] == "Power" and lb[1]
                                                                 and lb[2] == "figure")
             if row_of("Power", R[lb]) and row_of("Power", R[lb])[1] == "state"]
    named = []
    for lb in R.labels(lambda lb: lb[0] == LEAK_TABLE and lb[1] and lb[2] == "leakage when"):
        r = row_of(LEAK_TABLE, R[lb])
        if R.check(r, lb, "not a `when`"):
            named.append(r[2]["when"])
    R.check(sorted(named) == sorted(whens) and len(set(named)) == len(named), (LEAK_TABLE, "", "leakage when"),
            f"data states of {named}, leakage rows of {whens}")
    R.check(any(f.startswith("setup") for f in seen) and any(f.startswith("hold") for f in seen), ("rows",),
            "no setup or no hold row")


def _bench_c2o(B, corner):
    """The page's CLK->OUT figures by ds_clk2out: each the worst (largest) over the probed legs, each leg
    alone on; the cycle the sum of the two edges' worst (as the page sums the Liberty's); the clock's
    own energy (every leg off) from leg 0's run."""
    vdd, ld, ldf = S.CORNERS[corner][1], B.cond("mid")["LOAD"], B.cond("far")["LOAD"]
    per = {}
    for leg in probed_legs(B.col):
        b, far = B.c2o(corner, "mid", leg), B.c2o(corner, "far", leg)
        per[leg] = {"d_rise": b["d_rise"] * 1e9, "d_fall": b["d_fall"] * 1e9, "t_rise": b["t_rise"] * 1e9,
                    "t_fall": b["t_fall"] * 1e9,
                    "e_eval": _edge_energy(b, "qd1e", "qs1e", vdd, ld), "e_pre": _edge_energy(b, "qd1p", "qs1p", vdd, ld),
                    "e_eval_far": _edge_energy(far, "qd1e", "qs1e", vdd, ldf),
                    "e_pre_far": _edge_energy(far, "qd1p", "qs1p", vdd, ldf)}
    e = {f: worst_over_legs({leg: v[f] for leg, v in per.items()})[1] for f in per[0]}
    b = B.c2o(corner, "mid", 0)
    e["e_clk"] = _edge_energy(b, "qd2e", "qs2e", vdd, 0) + _edge_energy(b, "qd2p", "qs2p", vdd, 0)
    e["e_cycle"] = e["e_eval"] + e["e_pre"]
    return e


def check_c2o(R, B, corner):
    """Clk-to-out, transitions (ps) and internal energies (fJ) of one corner's column against ds_clk2out."""
    e = _bench_c2o(B, corner)
    for lb in R.labels(lambda lb: owner(lb) == ("c2o", corner)):
        fig = row_of(lb[0], lb[1])[1]
        if fig.startswith("e_"):
            near(R, lb, qty(R[lb], "fJ"), e[fig] * 1e3, (TOL_ENERGY[0], TOL_ENERGY[1] * 1e3), f"ds_clk2out {fig}")
        else:
            near(R, lb, qty(R[lb], "ps"), e[fig] * 1e3, (TOL_DELAY[0], TOL_DELAY[1] * 1e3), f"ds_clk2out {fig}")


def _state_of(when, states):
    """The bench states in which a Liberty `when` expression (as printed) is true."""
    py = when.replace("\\|", "|").replace("!", " not ").replace("&", " and ").replace("|", " or ")
    if not re.fullmatch(r"[\w\s()]+", py):
        return []
    try:
        return [n for n, env in states.items() if eval(py, {"__builtins__": {}}, dict(env))]  # noqa: S307
    except (NameError, SyntaxError):
        return []


FIXED_ENV = {"pre": {"CLK": False, "OUT": False}, "eoff": {"CLK": True, "OUT": False},
             "eon": {"CLK": True, "OUT": True}}


def page_states(R, corner, legs):
    """{`when` as printed: (bench state 'pre' | 'eoff' | 'eon', data state or None, its label)} of the
    page's leakage data states at one corner; the bench state is the one of the fixed states whose CLK
    and OUT make the `when` true."""
    out = {}
    for lb in R.labels(lambda lb: lb[0] == LEAK_TABLE and lb[1] and lb[2] == corner):
        w = lb[1].strip("`")
        hit = _state_of(w, FIXED_ENV)
        out[w] = (hit[0] if len(hit) == 1 else None, read_state(R[lb], legs), lb)
    return out


def check_leak(R, B, corner):
    """Leakage per state and for the cell (pW): each state's figure is ds_leak's at the data state the
    page prints for it, a data state its `when` covers (CLK, the bench's OUT and the data levels make the
    `when` true), and no less than ds_leak's fixed state (every input low; leg 0 alone on with OUT high);
    the cell's is the largest of the three."""
    n = B.col.legs
    st = page_states(R, corner, n)
    for w, (k, state, lb) in st.items():
        R.check(k and state, lb, f"`{w}`: not a data state of {n} legs in one bench state")
    b = B.leak(corner, {k: state for k, state, _ in st.values() if k and state})
    vdd = S.CORNERS[corner][1]
    used = []
    for lb in R.labels(lambda lb: owner(lb) == ("leak", corner) and lb[0] == "Power"):
        fig, g = row_of(lb[0], lb[1])[1:]
        if fig == "cell":
            near(R, lb, qty(R[lb], "pW"), max(b[f"w_{k}"] for k in FIXED_ENV) * 1e12, TOL_LEAK,
                 "ds_leak, the largest of the page's data states")
            continue
        k, state, slb = st.get(g["when"], (None, None, None))
        if not R.check(k and state, lb, f"`{g['when']}`: no data state printed for it"):
            continue
        used.append(k)
        env = {**{f"{x}{i}": lv[j] == "1" for i, lv in enumerate(state) for j, x in enumerate("AB")},
               "CLK": FIXED_ENV[k]["CLK"], "OUT": b[f"ow_{k}"] > vdd / 2}
        R.check(_state_of(g["when"], {k: env}) == [k], slb, f"the data state lies outside `{g['when']}` at the "
                                                            f"bench (OUT {b[f'ow_{k}']:.3f} V)")
        v, want = qty(R[lb], "pW"), b[f"w_{k}"] * 1e12
        near(R, lb, v, want, TOL_LEAK, f"ds_leak at the page's data state ({k})")
        R.check(v is None or within(v, want, *TOL_LEAK), slb, f"ds_leak gives {want:.1f} pW at this data state, "
                                                               f"not the page's {v} pW")
        R.check(v is not None and v >= b[f"p_{k}"] * 1e12 - max(TOL_LEAK[0] * b[f"p_{k}"] * 1e12, TOL_LEAK[1]), lb,
                f"under ds_leak's fixed state {b[f'p_{k}'] * 1e12:.1f} pW: not the worst")
    R.check(sorted(used) == sorted(FIXED_ENV), (("Power", "leakage"), corner), f"states {used}")


def check_keeper(R, B, corner):
    b = B.keeper(corner)
    want = {"I_keeper": b["ik"] * 1e6, "I_leg": b["il"] * 1e6, "keeper ratio": b["ik"] / b["il"]}
    for lb in R.labels(lambda lb: owner(lb) == ("keeper", corner)):
        got = R[lb] if lb[2] == "keeper ratio" else None
        v = float(got) if got and re.fullmatch(Q, got) else qty(R[lb], "uA")
        near(R, lb, v, want[lb[2]], TOL_RATIO, "ds_keeper")


def check_constraints(R, B, corner):
    for lb in R.labels(lambda lb: owner(lb) == ("constraints", corner)):
        fig = row_of(lb[0], lb[1])[1]
        m = re.fullmatch(rf"({Q} ps) \((.+)\)", R[lb])
        if R.check(m, lb, "not '<figure> ps (<pins>)'"):
            constraint_holds(R, lb, B, corner, fig, qty(m.group(1), "ps") / 1e3, pins_of(m.group(2)))


def check_pulse(R, B, corner):
    """Pin CLK's shortest pulses (the middle CLK slew) and period (the slowest) as printed: each works at
    the page's figure and fails 5 % under it, at tests/test_pulse.py's benches."""
    vdd = S.CORNERS[corner][1]
    mid, last = len(B.slews) // 2, len(B.slews) - 1
    for lb in R.labels(lambda lb: owner(lb) == ("pulse", corner)):
        fig = row_of(lb[0], lb[1])[1]
        w = qty(R[lb], "ps") / 1e3
        ok = B.pulse(corner, fig, (mid, last)[fig == "min_period"], w)
        R.check(ok == [True, False], lb, f"{fig} {w * 1e3:.1f} ps: works at it / 5 % under it: {ok}, want "
                                         f"[True, False] ({vdd:g} V)")


def check_function(R, B, corner=None):
    """The function as printed: the legs the spec gives, the LEF's pins; OUT = 0 when precharged and 1
    from evaluate until CLK falls, as the benches see it; the dynamic nodes the spec gives."""
    y, lef = B.y, lef_macro(B.col.name)
    lb = ("function", "expression")
    terms = R[lb].split(" | ")
    idx = []
    for t in terms:
        m = re.fullmatch(r"\(A(\d+) & B(\d+)\)", t)
        if t == "...":
            idx.append(None)
        elif R.check(m and m.group(1) == m.group(2), lb, f"{t!r} is no leg Ai & Bi"):
            idx.append(int(m.group(1)))
    n = y["legs"]
    if None in idx:
        k = idx.index(None)
        ok = idx[:k] == list(range(k)) and idx[k + 1:] == list(range(n - len(idx) + k + 1, n)) and k < n
    else:
        ok = idx == list(range(n))
    R.check(ok, lb, f"not the legs 0..{n - 1} of the spec")
    R.check(all(f"{x}{i}" in lef["pins"] for i in idx if i is not None for x in "AB"), lb, "a pin the LEF lacks")
    for c in CORNERS:
        vdd, vn = S.CORNERS[c][1], B.vout_noise()
        lk, b = B.leak(c), B.c2o(c, "mid")
        R.check(R[("function", "precharged")] == "0" and lk["o_pre"] < vn and b["out2pk"] < vn,
                ("function", "precharged"), f"{c}: OUT precharged {lk['o_pre']:.3f} V, legs off {b['out2pk']:.3f} V")
        R.check(R[("function", "stays")] == "1" and lk["o_eon"] > vdd - vn and b["d_rise"] > 0 and b["d_fall"] > 0,
                ("function", "stays"), f"{c}: OUT {lk['o_eon']:.3f} V evaluating, falls {b['d_fall']:.3g} s after CLK")
    h = y["halves"]
    nodes, per, merge = R.get(("function", "nodes")), R.get(("function", "legs_per_node")), R.get(("function", "merge"))
    if h == 1:
        R.check(nodes is None and merge is None, ("function", "nodes"), "the spec has one dynamic node")
    else:
        R.check(nodes == str(h) and per == str(n // h) and merge == f"NAND{h}", ("function", "nodes"),
                f"the spec has {h} dynamic nodes of {n // h} legs")


def check_lef(R, B, corner=None):
    """Size, area, sites and rows against the LEF macro and the kit's CoreSite; the picture's size
    against its PNG and the macro; the legend's layers against the kit's and the GDS; the pins table
    against the macro's pins, directions, layers and the edges their shapes touch."""
    name = B.col.name
    lef = lef_macro(name)
    w, h = lef["size"]
    sw, sh = core_site()
    g = {k: R[("size", k)] for k in ("width", "height", "area", "sites", "site", "rows", "row")}
    near(R, ("size", "width"), qty(g["width"], "um"), w, (0, 1e-9), "LEF SIZE")
    near(R, ("size", "height"), qty(g["height"], "um"), h, (0, 1e-9), "LEF SIZE")
    near(R, ("size", "area"), qty(g["area"], "um2"), w * h, (0, 0.005 + 1e-9), "LEF width x height")
    near(R, ("size", "site"), qty(g["site"], "um"), sw, (0, 1e-9), "the kit's CoreSite")
    near(R, ("size", "row"), qty(g["row"], "um"), sh, (0, 1e-9), "the kit's CoreSite")
    R.check(g["sites"] == str(round(w / sw)) and abs(w / sw - round(w / sw)) < 1e-9, ("size", "sites"), f"{w} / {sw}")
    R.check(g["rows"] == str(round(h / sh)) and abs(h / sh - round(h / sh)) < 1e-9, ("size", "rows"), f"{h} / {sh}")
    # the picture
    R.check(R[("picture", "column")] == name and R[("picture", "file")] == f"{name}.png", ("picture", "file"), name)
    png = DOC / f"{name}.png"
    pw, ph = png_size(png.read_bytes()) if png.is_file() else (None, None)
    R.check(R[("legend", "width")] == str(pw), ("legend", "width"), f"{png.name} is {pw} pixels wide")
    R.check(R[("legend", "height")] == str(ph), ("legend", "height"), f"{png.name} is {ph} pixels high")
    px = qty(R[("legend", "pixel")], "um")
    R.check(px and pw and abs(pw * px - w) < 1e-9 and abs(ph * px - h) < 1e-9, ("legend", "pixel"),
            f"{pw} x {ph} pixels of {px} um are not the macro's {w} x {h} um")
    layers, kl = R[("legend", "layers")].split(", "), kit_layers()
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(build_root() / "gds" / f"{name}.gds"))
    top = ly.cell(name)
    for item in layers:
        lay = item.rsplit(" ", 1)[0]
        li = ly.find_layer(*kl[lay]) if lay in kl else None
        R.check(li is not None and not top.begin_shapes_rec(li).at_end(), ("legend", "layers"),
                f"{lay}: not a kit layer the column's GDS draws on")
    # the pins table
    rows = R.labels(lambda lb: lb[0] == "Pins" and lb[1])
    heads = [R[lb] for lb in R.labels(lambda lb: lb[0] == "Pins" and lb[1] == "")]
    R.check(heads == ["pin", "direction", "where"], ("Pins", "", "pin"), f"{heads}")
    listed = []
    for row in dict.fromkeys(lb[1] for lb in rows):
        ps = pins_of(R[("Pins", row, "pin")]) or R[("Pins", row, "pin")].split(", ")
        d, wh = R[("Pins", row, "direction")], R[("Pins", row, "where")]
        lab = ("Pins", row, "where")
        for p in ps:
            listed.append(p)
            pin = lef["pins"].get(p)
            if not R.check(pin, ("Pins", row, "pin"), f"{p} is no pin of the LEF macro"):
                continue
            if pin["use"] in ("POWER", "GROUND"):
                R.check(d == "supply", ("Pins", row, "direction"), f"{p} is USE {pin['use']}")
                m = re.fullmatch(r"(\w+) rails on row edges, (\w+) straps", wh)
                if R.check(m and set(pin["layers"]) == {m.group(1)}, lab, f"{p}'s LEF layers {set(pin['layers'])}"):
                    rails = pin["layers"][m.group(1)]
                    R.check(all(r[0] <= 0 and r[2] >= w and abs((r[1] + r[3]) / 2 / sh - round((r[1] + r[3]) / 2 / sh))
                                < 1e-9 for r in rails), lab, f"{p}: a {m.group(1)} shape that is no rail on a row edge")
                    li = ly.find_layer(*kl[m.group(2)]) if m.group(2) in kl else None
                    R.check(li is not None and not top.begin_shapes_rec(li).at_end(), lab,
                            f"no {m.group(2)} in the GDS")
                continue
            R.check(d == pin["direction"].lower(), ("Pins", row, "direction"), f"{p} is {pin['direction']}")
            parts = wh.split("; ")
            R.check(len(parts) == len(pin["layers"]), lab, f"{p} has shapes on {list(pin['layers'])} in the LEF")
            for (layer, rs), part in zip(pin["layers"].items(), parts):
                edges = [e for e, hit in (("left", any(r[0] <= 0 for r in rs)), ("right", any(r[2] >= w for r in rs)),
                                          ("bottom", any(r[1] <= 0 for r in rs)), ("top", any(r[3] >= h for r in rs)))
                         if hit]
                m = re.fullmatch(r"(\w+), ((?:\w+)(?: and \w+)*) edges?( \(runs through\))?", part)
                R.check(m and m.group(1) == layer and m.group(2).split(" and ") == edges
                        and bool(m.group(3)) == ({"left", "right"} <= set(edges)), lab,
                        f"{p} is on {layer} at the {edges} edges in the LEF")
    R.check(sorted(listed) == sorted(lef["pins"]), ("Pins", "", "pin"),
            f"pins listed {sorted(listed)}, LEF {sorted(lef['pins'])}")


def _paper_table(R, src):
    """(title, the seed table the sentence names, how it is printed) or None: the document by its title,
    the table by its section and the column, or the caption and row, the sentence names."""
    papers = seed_papers()
    title = R[(src, "title")]
    if not R.check(title in papers, (src, "title"), f"no seed document titled {title!r} in {seeds_dir()}"):
        return None
    tables = papers[title][1]
    col, cap, row = R.get((src, "column")), R.get((src, "caption")), R.get((src, "row"))
    if col:
        t = next((t for t in tables if col in t["header"]), None)
        R.check(t, (src, "column"), f"no table of {title!r} has a column {col!r}")
        how = "whole" if R.get((src, "whole")) else "column"
    else:
        t = next((t for t in tables if t["caption"] == cap.strip()), None)
        R.check(t, (src, "caption"), f"no table of {title!r} is captioned {cap!r}")
        R.check(t and any(r[0] == row for r in t["rows"]), (src, "row"), f"no row {row!r} in that table")
        how = "row"
    R.check(t and R.get((src, "section")) == t["section"], (src, "section"),
            f"the seed's section {t and t['section']!r}")
    return title, t, how


PAPER_HEADS = ["parameter", "paper (comparison only)", "ours, for comparison only"]


def check_papers(R, B, corner=None):
    """The papers' numbers as printed (comparison only) against the seed files, read here: each table
    the page names, at the line it names, with every row the seed gives; printed whole (every keeper
    beside ours) where the seed gives a delay at the column's leg count, else its conventional keeper's
    column (or its 'Standard keeper' row)."""
    srcs = sorted({lb[0] for lb in R.page.labels if isinstance(lb[0], tuple)})
    named = set()
    for src in srcs:
        got = _paper_table(R, src)
        if not got or not got[1]:
            continue
        title, t, how = got
        named.add((title, t["line"]))
        heads = [R[lb] for lb in R.labels(lambda lb: lb[0] == src and len(lb) == 3 and lb[1] == "")]
        body = R.labels(lambda lb: lb[0] == src and len(lb) == 3 and lb[1])
        rows = list(dict.fromkeys(lb[1] for lb in body))
        legs = {int(m.group(1)) for r in t["rows"] for m in [re.match(r"Delay \((\d+) legs\)", r[0])] if m}
        if how == "whole":
            R.check(B.y["legs"] in legs, (src, "whole"),
                    f"printed whole, but the seed gives no delay at {B.y['legs']} legs")
            R.check(heads == t["header"] + [f"ours: {B.y['name']} (conventional keeper, this kit; comparison only)"],
                    (src, "", "header"), f"the seed's header {t['header']}")
            want = {r[0]: dict(zip(t["header"], r)) for r in t["rows"]}
        elif how == "column":
            R.check(B.y["legs"] not in legs, (src, "column"), "the seed gives a delay at this leg count: print it whole")
            col = R[(src, "column")]
            R.check(col in t["header"], (src, "column"), f"no column {col!r} in the seed's header")
            j = t["header"].index(col) if col in t["header"] else 1
            R.check(heads == PAPER_HEADS, (src, "", "header"), f"{heads}")
            want = {r[0]: {"parameter": r[0], "paper (comparison only)": r[j]} for r in t["rows"]}
        else:
            r = next((r for r in t["rows"] if r[0] == R[(src, "row")]), t["rows"][0])
            R.check(heads == PAPER_HEADS, (src, "", "header"), f"{heads}")
            want = {hh: {"parameter": hh, "paper (comparison only)": v} for hh, v in zip(t["header"][1:], r[1:])}
        R.check(rows == list(want), (src, "rows"), f"rows {rows}, the seed's {list(want)}")
        for lb in body:
            if lb[2].startswith("ours"):
                continue
            w = want.get(lb[1], {}).get(lb[2])
            R.check(R[lb] == w, lb, f"the seed prints {w!r}")
    # every table of the seeds with a conventional keeper column, and every 'Standard keeper' row
    expect = set()
    for title, (_f, tables) in seed_papers().items():
        for t in tables:
            if any(c.lower().startswith("conventional keeper") for c in t["header"]):
                expect.add((title, t["line"]))
            if any(r[0].lower() == "standard keeper" for r in t["rows"]):
                expect.add((title, t["line"]))
    R.check(named == expect, ("papers",), f"tables printed {sorted(named)}, the seeds' {sorted(expect)}")


def check_ours(R, B, corner=None):
    """This column's figures beside the papers', by the paper's parameter: legs from the spec, the
    delay (typ and slow, or typ) from ds_clk2out, or a link to the column of the leg count the paper
    names, the keeper ratio from ds_keeper, the energy per cycle from ds_clk2out, the area from the LEF."""
    legs, name = B.y["legs"], B.y["name"]
    e = {c: _bench_c2o(B, c) for c in CORNERS}
    ratio = B.keeper("typ")["ik"] / B.keeper("typ")["il"]
    w, h = lef_macro(name)["size"]
    library = {yaml.safe_load(p.read_text())["legs"]: yaml.safe_load(p.read_text())["name"]
               for p in (REPO / "specs").glob("col*.yaml")}
    tol_ps = (TOL_DELAY[0], TOL_DELAY[1] * 1e3)
    for lb in R.labels(lambda lb: owner(lb) == ("ours", None)):
        param, v = lb[1].lower(), R[lb]
        md = re.fullmatch(r"delay \((\d+) legs\)", param)
        if param == "number of legs":
            R.check(v == str(legs), lb, f"the spec has {legs} legs")
        elif md and int(md.group(1)) == legs:
            m = re.fullmatch(rf"({Q} ps) typ, ({Q} ps) slow \(clk-to-out rise, slowest probed leg\)", v)
            if R.check(m, lb, "not '<typ> ps typ, <slow> ps slow (clk-to-out rise, slowest probed leg)'"):
                near(R, lb, qty(m.group(1), "ps"), e["typ"]["d_rise"] * 1e3, tol_ps, "ds_clk2out typ")
                near(R, lb, qty(m.group(2), "ps"), e["slow"]["d_rise"] * 1e3, tol_ps, "ds_clk2out slow")
        elif md:
            n = int(md.group(1))
            want = f"- ({n} legs: [{library[n]}]({library[n]}.md))" if n in library else "-"
            R.check(v == want and (n not in library or (DOC / f"{library[n]}.md").is_file()), lb, f"want {want!r}")
        elif "delay" in param:
            m = re.fullmatch(rf"({Q} ps) \(clk-to-out rise, (\d+) legs, typ\)", v)
            if R.check(m and m.group(2) == str(legs), lb, "not '<typ> ps (clk-to-out rise, <legs> legs, typ)'"):
                near(R, lb, qty(m.group(1), "ps"), e["typ"]["d_rise"] * 1e3, tol_ps, "ds_clk2out typ")
        elif "keeper ratio" in param:
            m = re.fullmatch(rf"({Q}) \(typ, defined above\)", v)
            if R.check(m, lb, "not '<ratio> (typ, defined above)'"):
                near(R, lb, float(m.group(1)), ratio, TOL_RATIO, "ds_keeper typ")
        elif param.startswith("power"):
            m = re.fullmatch(rf"({Q} fJ) per switching cycle \(typ; an energy per cycle, not a power\)", v)
            if R.check(m, lb, "not '<energy> fJ per switching cycle (typ; ...)'"):
                near(R, lb, qty(m.group(1), "fJ"), e["typ"]["e_cycle"] * 1e3, (TOL_ENERGY[0], TOL_ENERGY[1] * 1e3),
                     "ds_clk2out typ")
        elif "area" in param:
            m = re.fullmatch(rf"({Q} um2) \((\d+) legs\)", v)
            if R.check(m and m.group(2) == str(legs), lb, "not '<area> um2 (<legs> legs)'"):
                near(R, lb, qty(m.group(1), "um2"), w * h, (0, 0.005 + 1e-9), "LEF width x height")
        else:
            R.check(v == "-", lb, "we have no figure for this parameter")


PAGE_CHECKS = {"spec": check_spec, "corners": check_corners, "definitions": check_definitions,
               "rows": check_rows, "function": check_function, "lef": check_lef, "papers": check_papers,
               "ours": check_ours, "c2o": check_c2o, "leak": check_leak, "keeper": check_keeper,
               "constraints": check_constraints, "pulse": check_pulse}
PER_CORNER = ("c2o", "leak", "keeper", "constraints", "pulse")


def run_check(page, name, B, corner=None):
    """The failures of one check on a page; an error (a label missing, a cell unreadable) is one too."""
    R = Reader(page)
    try:
        (PAGE_CHECKS.get(name) or INDEX_CHECKS[name])(R, B, corner)
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        R.fail((name, corner), f"unreadable: {type(e).__name__} {e}")
    return R


def check_page(page, B, corner_checks=None):
    """{(check, corner): failures} of every check on a page (only those that fail)."""
    out = {}
    for name in PAGE_CHECKS:
        for c in (CORNERS if name in PER_CORNER else [None]):
            if corner_checks is not None and (name, c) not in corner_checks:
                continue
            R = run_check(page, name, B, c)
            if R.failures:
                out[(name, c)] = R.failures
    return out


# ============================================================================= the index's checks

INDEX_COLS = ["column", "legs", "dynamic nodes", "area", "clk-to-out typ", "clk-to-out slow", "energy per cycle typ",
              "energy per cycle slow", "leakage typ", "leakage slow", "worst setup", "worst hold"]
WORST = {"setup": ("setup_rise", "setup_fall"), "hold": ("hold_rise",)}   # the figures the benches define


def check_index_row(R, B, corner=None):
    """The column's row: legs and dynamic nodes from the spec, area from the LEF, clk-to-out, energy per
    cycle and cell leakage at each corner from the benches, and the worst setup and hold: the bench's
    reading of the figure at the data edge and corner named, with its pins, and every other data edge
    and corner passing one step past it (the largest)."""
    name = B.y["name"]
    row = f"[{name}]({name}.md)"
    lb = lambda c: ("index", row, c)          # noqa: E731
    R.check(R[lb("column")] == row and (DOC / f"{name}.md").is_file(), lb("column"), "no page")
    R.check(R[lb("legs")] == str(B.y["legs"]), lb("legs"), f"the spec has {B.y['legs']} legs")
    R.check(R[lb("dynamic nodes")] == str(B.y["halves"]), lb("dynamic nodes"), f"the spec has {B.y['halves']}")
    w, h = lef_macro(name)["size"]
    near(R, lb("area"), qty(R[lb("area")], "um2"), w * h, (0, 0.005 + 1e-9), "LEF width x height")
    for c in CORNERS:
        e = _bench_c2o(B, c)
        near(R, lb(f"clk-to-out {c}"), qty(R[lb(f"clk-to-out {c}")], "ps"), e["d_rise"] * 1e3,
             (TOL_DELAY[0], TOL_DELAY[1] * 1e3), f"ds_clk2out {c}")
        near(R, lb(f"energy per cycle {c}"), qty(R[lb(f"energy per cycle {c}")], "fJ"), e["e_cycle"] * 1e3,
             (TOL_ENERGY[0], TOL_ENERGY[1] * 1e3), f"ds_clk2out {c}")
        lk = B.leak(c, {k: state for k, state, _ in page_states(Reader(read_page(f"{name}.md", (DOC / f"{name}.md")
                                                                              .read_text())), c, B.col.legs).values()})
        near(R, lb(f"leakage {c}"), qty(R[lb(f"leakage {c}")], "pW"),
             max(lk["w_pre"], lk["w_eoff"], lk["w_eon"]) * 1e12, TOL_LEAK,
             f"ds_leak {c}, the largest of the page's data states")
    for kind, figs in WORST.items():
        L = lb(f"worst {kind}")
        m = re.fullmatch(rf"({Q} ps) \((.+), (rising|falling) data, (\w+)\)", R[L])
        if not R.check(m and m.group(4) in CORNERS, L, "not '<figure> ps (<pins>, <edge> data, <corner>)'"):
            continue
        val, edge, c = qty(m.group(1), "ps") / 1e3, "rise" if m.group(3) == "rising" else "fall", m.group(4)
        fig = f"{kind}_{edge}"
        if not R.check(fig in figs, L, f"no bench defines {fig}"):
            continue
        constraint_holds(R, L, B, c, fig, val, pins_of(m.group(2)))
        st = step_of(val)
        for c2 in CORNERS:
            for f2 in figs:
                if (c2, f2) == (c, fig):
                    continue
                bad = first_failing(B, c2, f2, probe_pins(B.col, []), val + st)
                R.check(not bad, L, f"{f2} {c2}: {bad} fails at {(val + st) * 1e3:.1f} ps: larger than the worst")


def check_index_text(R, specs, corner=None):
    """The index's sentences and header: the Liberty files and conditions of the corners, the middle
    slew and load of every column's spec, the columns in the library's order, and the leg counts whose
    pages print the seed paper's whole table (the pages, and the seed's delay rows)."""
    check_lib_names(R, [("index generated", "lib_a"), ("index generated", "lib_b")])
    ys = [yaml.safe_load(Path(sp.source).read_text()) for sp in specs]
    for k, key, unit in (("slew", "slews_ns", "ps"), ("load", "loads_pf", "fF")):
        mids = {y["char"][key][len(y["char"][key]) // 2] * 1e3 for y in ys}
        R.check(len(mids) == 1, ("index generated", k), f"the columns' middle {k}s differ: {mids}")
        near(R, ("index generated", k), qty(R[("index generated", k)], unit), min(mids), (0, 1e-6), "the specs")
    conds = [re.fullmatch(r"(\w+) = (\w+) ([\d.]+) V (-?\d+) C", s)
             for s in R[("index generated", "conditions")].split(", ")]
    R.check(all(conds) and [m.group(1) for m in conds] == CORNERS
            and all(same_conditions(m.group(1), m.group(2), float(m.group(3)), float(m.group(4))) for m in conds),
            ("index generated", "conditions"), "not the conditions the benches ran at")
    heads = [R[lb] for lb in R.labels(lambda lb: lb[0] == "index" and lb[1] == "")]
    R.check(heads == INDEX_COLS, ("index", "", "column"), f"{heads}")
    rows = list(dict.fromkeys(lb[1] for lb in R.page.labels if lb[0] == "index" and lb[1]))
    R.check(rows == [f"[{y['name']}]({y['name']}.md)" for y in ys], ("index", "rows"), f"{rows}")
    whole = set()
    for y in ys:
        p = read_page(y["name"], (DOC / f"{y['name']}.md").read_text())
        if any(lb[1] == "whole" for lb in p.labels if isinstance(lb[0], tuple) and len(lb) == 2):
            whole.add(y["legs"])
    seed_legs = {int(m.group(1)) for f in sorted(seeds_dir().glob("*.txt")) for t in seed_tables(f)[1]
                 if any(c.lower().startswith("conventional keeper") for c in t["header"])
                 for r in t["rows"] for m in [re.match(r"Delay \((\d+) legs\)", r[0])] if m}
    said = {int(R[("index footer", "whole_a")]), int(R[("index footer", "whole_b")])}
    R.check(said == whole == seed_legs & {y["legs"] for y in ys}, ("index footer", "whole_a"),
            f"the index says {sorted(said)}, the pages print it whole at {sorted(whole)}, "
            f"the seed at {sorted(seed_legs)}")


INDEX_CHECKS = {"index row": check_index_row, "index text": check_index_text}


# ==================================================================================== fixtures

@pytest.fixture(scope="module", params=COLUMNS, ids=[c.split("_")[0] for c in COLUMNS])
def col(request, library):
    """Each column of the library in turn."""
    return next(sp for sp in library if sp.name == f"dk_{request.param}")


def doc(col):
    return DOC / f"{col.name}.md"


@pytest.fixture(scope="module")
def bench(col):
    return Bench(col)


@pytest.fixture(scope="module")
def page(col):
    return read_page(doc(col).name, doc(col).read_text())


def _assert_check(page, name, bench, corner=None):
    R = run_check(page, name, bench, corner)
    assert not R.failures, "\n".join([f"{page.name}: {name} {corner or ''}"] + R.failures)
    mine = (name, corner) if name != "index row" else (name, bench.y["name"])
    own = {lb for lb in page.labels if owner(lb) == mine}
    assert own <= R.read, f"{name} {corner}: labels it owns but did not read: {sorted(own - R.read, key=str)}"


# ================================================================================ the page's tests

def test_every_number_on_the_page_has_a_label_and_a_check_that_reads_it(col, page):
    assert not page.problems, "\n".join(page.problems)
    nobody = [lb for lb in page.labels if owner(lb)[0] == "nobody"]
    assert not nobody, f"labels no check reads: {nobody}"
    checks = {owner(lb) for lb in page.labels}
    assert checks == {(n, c) for n in PAGE_CHECKS for c in (CORNERS if n in PER_CORNER else [None])}, checks


def test_the_column_spec_names_the_title_the_legs_and_the_benches_conditions(col, page, bench):
    _assert_check(page, "spec", bench)


def test_the_corners_conditions_are_those_the_benches_ran_at(col, page, bench):
    _assert_check(page, "corners", bench)


def test_the_texts_definitions_are_what_the_benches_measure(col, page, bench):
    _assert_check(page, "definitions", bench)


def test_every_timing_and_power_row_is_a_bench_figure_and_its_label_the_benchs_condition(col, page, bench):
    _assert_check(page, "rows", bench)


def test_the_function_and_structure_are_the_specs_and_the_benches(col, page, bench):
    _assert_check(page, "function", bench)


def test_size_pins_and_picture_equal_the_lef_the_kit_site_and_the_png(col, page, bench, built_gds):
    _assert_check(page, "lef", bench)


def test_the_papers_numbers_are_the_seed_files(col, page, bench):
    _assert_check(page, "papers", bench)


def test_our_figures_beside_the_papers_equal_the_benches(col, page, bench):
    _assert_check(page, "ours", bench)


@pytest.mark.parametrize("corner", CORNERS)
def test_clk_to_out_transitions_and_energies_equal_the_clk_to_out_bench(col, page, bench, corner):
    _assert_check(page, "c2o", bench, corner)
    e = _bench_c2o(bench, corner)
    print(f"\n{col.name} {corner} ds_clk2out (ps, fJ): " + ", ".join(f"{k} {v * 1e3:.2f}" for k, v in e.items()))


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_per_state_and_for_the_cell_equals_the_leakage_bench(col, page, bench, corner):
    _assert_check(page, "leak", bench, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_keeper_ratio_and_its_currents_equal_a_bench_of_single_devices(col, page, bench, corner):
    _assert_check(page, "keeper", bench, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_and_hold_figures_and_their_pins_hold_at_the_probe_benches(col, page, bench, corner):
    _assert_check(page, "constraints", bench, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_shortest_clk_pulses_and_period_work_at_their_figure_and_fail_5_percent_under(col, page, bench, corner):
    _assert_check(page, "pulse", bench, corner)


# ------------------------------------------------------------------------------ the index's tests

def test_every_number_of_the_index_has_a_label_and_a_check_that_reads_it(library):
    idx = read_index(INDEX.read_text())
    assert not idx.problems, "\n".join(idx.problems)
    nobody = [lb for lb in idx.labels if owner(lb)[0] == "nobody"]
    assert not nobody, f"labels no check reads: {nobody}"
    assert {owner(lb) for lb in idx.labels} == {("index text", None)} | {("index row", sp.name) for sp in library}
    R = Reader(idx)
    check_index_text(R, library)
    assert not R.failures, "\n".join(R.failures)
    own = {lb for lb in idx.labels if owner(lb) == ("index text", None)}
    assert own <= R.read, sorted(own - R.read, key=str)


def test_the_columns_index_row_equals_its_benches(col, bench):
    _assert_check(read_index(INDEX.read_text()), "index row", bench)


# ============================================================================ damaged pages are caught

def _edit(text, pred, fn):
    """text with fn applied to each line pred picks (at least one)."""
    out, n = [], 0
    for ln in text.split("\n"):
        if pred(ln):
            ln, n = fn(ln), n + 1
        out.append(ln)
    assert n, "the mutation found nothing to damage"
    return "\n".join(out)


def _row_cells(ln):
    return ln[2:-2].split(" | ")


def _row(cells):
    return "| " + " | ".join(cells) + " |"


def swap_rows(text, a, b):
    """The cells after the label swapped between the rows labelled a and b."""
    la = next(ln for ln in text.split("\n") if ln.startswith(f"| {a} |"))
    lb = next(ln for ln in text.split("\n") if ln.startswith(f"| {b} |"))
    ca, cb = _row_cells(la), _row_cells(lb)
    return text.replace(la, _row([ca[0]] + cb[1:])).replace(lb, _row([cb[0]] + ca[1:]))


def swap_corners(text, heading, i=1, j=2):
    """Cells i and j swapped in every body row of the table under a '## ' heading."""
    sec = text.split(f"\n## {heading}\n", 1)[1].split("\n## ", 1)[0]
    rows = [ln for ln in sec.split("\n") if ln.startswith("| ")][1:]        # the header row stays

    def sw(ln):
        c = _row_cells(ln)
        c[i], c[j] = c[j], c[i]
        return _row(c)
    return _edit(text, lambda ln: ln in rows, sw)


def set_cell(text, row, k, fn):
    def ed(ln):
        c = _row_cells(ln)
        c[k] = fn(c[k])
        return _row(c)
    return _edit(text, lambda ln: ln.startswith(f"| {row} |"), ed)


def scale_number(s, f, fmt="{:.1f}"):
    """The first number of a cell, times f, in the page's format."""
    m = re.search(Q, s)
    return s[:m.start()] + fmt.format(float(m.group(0)) * f) + s[m.end():]


def _lib_out_tables(corner, cell):
    """The CLK->OUT tables of OUT (any timing_type) and its internal energy, read here from lib/ with
    regexes: {figure: rows}; only to damage a page with a table's smallest or largest entry."""
    text = (REPO / "lib" / f"{S.LIB_NAME[corner]}.lib").read_text()
    t = liberty_tables(text, cell)
    out = {}
    for (pin, rel, _tt, kind), rows in t.items():
        if pin == "OUT" and rel == "CLK":
            out[{"cell_rise": "d_rise", "cell_fall": "d_fall", "rise_transition": "t_rise",
                 "fall_transition": "t_fall"}[kind]] = rows
    cbody = next(b for n, b in _lib_blocks(re.sub(r"/\*.*?\*/", "", text, flags=re.S), "cell") if n == cell)
    pbody = next(b for n, b in _lib_blocks(cbody, "pin") if n == "OUT")
    for _n, ib in _lib_blocks(pbody, "internal_power"):
        if re.search(r'related_pin\s*:\s*"?CLK"?\s*;', _lib_outer(ib)):
            for kind, fig in (("rise_power", "e_eval"), ("fall_power", "e_pre")):
                vb = _lib_blocks(ib, kind)[0][1]
                vals = re.search(r"values\s*\((.*?)\)\s*;", vb, re.S).group(1)
                out[fig] = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', vals)]
    return out


TIMING_ROW = {fig: rx.replace("\\", "") for t, rx, ch, fig in ROWS if "?P" not in rx}
TIMING_ROW.update({"t_rise": "OUT rise transition (20-80 %)", "t_fall": "OUT fall transition (20-80 %)"})


def table_extreme(text, col, which):
    """Every clk-to-out, transition and middle-entry energy figure replaced by its table's smallest
    (which=min) or largest (max) entry: a min or a max printed for the middle entry."""
    for k, c in enumerate(CORNERS, start=1):
        tabs = _lib_out_tables(c, col.name)
        for fig in ("d_rise", "d_fall", "t_rise", "t_fall", "e_eval", "e_pre"):
            v = which(x for r in tabs[fig] for x in r)
            s = f"{v * 1e3:.2f} fJ" if fig.startswith("e_") else f"{v * 1e3:.1f} ps"
            text = set_cell(text, TIMING_ROW[fig], k, lambda _old, s=s: s)
    return text


def ours_slow_for_typ(text):
    """Beside the papers, the slow clk-to-out printed where the typ one stands."""
    ty, sl = _row_cells(next(ln for ln in text.split("\n") if ln.startswith(f"| {TIMING_ROW['d_rise']} |")))[1:3]
    text = text.replace(f"| {ty} typ, {sl} slow (", f"| {sl} typ, {ty} slow (")
    return text.replace(f"| {ty} (clk-to-out rise, ", f"| {sl} (clk-to-out rise, ")


SETUP_RISE_ROW = "setup, rising data to CLK rise (largest over A/B)"
HOLD_ROW = "hold, rising data after CLK fall (largest over A/B)"
OTHER_CLASS = {"A": "B", "B": "A"}

# (name, damage(text, col), the checks that must catch it)
def _swap_far_energies(t, c):
    return swap_rows(t, *(ln[2:].split(" | ")[0] for ln in t.split("\n") if " edge at CLK " in ln))


def _other_class(s):
    """A0..A3 for B0..B3 and the other way round."""
    return re.sub(r"\b([AB])(\d)", lambda m: OTHER_CLASS[m.group(1)] + m.group(2), s)


def _one_pin_short(s):
    """A0..A2 for A0..A3."""
    return re.sub(r"\.\.([AB])(\d+)", lambda m: f"..{m.group(1)}{int(m.group(2)) - 1}", s)


def _area_up(t, c):
    return re.sub(r" = ([\d.]+) um2 \(", lambda m: f" = {float(m.group(1)) + 0.01:.2f} um2 (", t, count=1)


def _last_leg_renumbered(t, c):
    return re.sub(r"\(A(\d+) & B\1\)\. Once", lambda m: f"(A{int(m.group(1)) - 1} & B{int(m.group(1)) - 1}). Once", t)


def _picture_taller(t, c):
    return re.sub(r"\((\d+) x (\d+) pixels", lambda m: f"({m.group(1)} x {int(m.group(2)) + 1} pixels", t)


def BOTH(check):
    return {(check, c) for c in CORNERS}


# (name, damage(text, column), the checks that must catch it)
MUTATIONS = [
    ("the OUT rise and fall rows swapped", lambda t, c: swap_rows(t, TIMING_ROW["d_rise"], TIMING_ROW["d_fall"]),
     BOTH("c2o")),
    ("typ and slow swapped in the timing table", lambda t, c: swap_corners(t, "Timing"),
     BOTH("c2o") | BOTH("constraints") | BOTH("pulse")),
    ("the shortest period halved", lambda t, c: set_cell(t, TIMING_ROW["min_period"], 1,
                                                          lambda s: scale_number(s, 0.5)), {("pulse", "typ")}),
    ("the CLK high and low rows swapped",
     lambda t, c: swap_rows(t, TIMING_ROW["mpw_high"], TIMING_ROW["mpw_low"]), BOTH("pulse")),
    ("typ and slow swapped in the power table", lambda t, c: swap_corners(t, "Power"), BOTH("c2o") | BOTH("leak")),
    ("typ and slow swapped in the keeper table", lambda t, c: swap_corners(t, "Keeper ratio", 2, 3), BOTH("keeper")),
    ("a setup figure halved", lambda t, c: set_cell(t, SETUP_RISE_ROW, 1, lambda s: scale_number(s, 0.5)),
     {("constraints", "typ")}),
    ("the OUT rise and fall transition rows swapped",
     lambda t, c: swap_rows(t, TIMING_ROW["t_rise"], TIMING_ROW["t_fall"]), BOTH("c2o")),
    ("evaluate and precharge energies swapped at the far entry", _swap_far_energies, BOTH("c2o")),
    ("two leakage states swapped", lambda t, c: swap_rows(t, "leakage when `!CLK`, worst data state",
                                                         "leakage when `CLK&!OUT`, worst data state"), BOTH("leak")),
    ("the every-leg-off leakage a third of itself (about the every-input-low figure)",
     lambda t, c: set_cell(t, "leakage when `CLK&!OUT`, worst data state", 1, lambda s: scale_number(s, 1 / 3)),
     {("leak", "typ")}),
    ("cell_leakage_power printed as the smallest state (min for max)",
     lambda t, c: set_cell(t, "leakage, cell_leakage_power (the largest state)", 1,
                           lambda s: _row_cells(next(ln for ln in t.split("\n")
                                                     if ln.startswith("| leakage when `CLK&OUT`")))[1]),
     {("leak", "typ")}),
    ("the precharge data state with its last legs left out",
     lambda t, c: set_cell(t, "`!CLK`", 1, lambda s: s.split("; ")[0]), {("leak", "typ")}),
    ("the every-leg-off data state printed as every input low",
     lambda t, c: set_cell(t, "`CLK&!OUT`", 1, lambda s: f"A=0 B=0: legs 0..{c.legs - 1}"), {("leak", "typ")}),
    ("each figure a min for the middle entry", lambda t, c: table_extreme(t, c, min), BOTH("c2o")),
    ("each figure a max for the middle entry", lambda t, c: table_extreme(t, c, max), BOTH("c2o")),
    ("the cycle energy 2 % off the sum of its edges",
     lambda t, c: set_cell(t, TIMING_ROW["e_cycle"], 1, lambda s: scale_number(s, 1.02, "{:.2f}")), {("c2o", "typ")}),
    ("the hold names the other class of pins", lambda t, c: set_cell(t, HOLD_ROW, 1, _other_class),
     {("constraints", "typ")}),
    ("the hold names one pin short of its class", lambda t, c: set_cell(t, HOLD_ROW, 1, _one_pin_short),
     {("constraints", "typ")}),
    ("the area one in its last digit", _area_up, {("lef", None)}),
    ("a paper's number changed", lambda t, c: t.replace("| 49 μ W |", "| 94 μ W |").replace("| 234ps |", "| 243ps |"),
     {("papers", None)}),
    ("a cited table's caption renumbered", lambda t, c: t.replace("the table 'Table 1:", "the table 'Table 2:"),
     {("papers", None)}),
    ("a cited section renumbered", lambda t, c: t.replace("section '3. Simulation", "section '2. Simulation"),
     {("papers", None)}),
    ("ours: the slow delay printed for the typ one", lambda t, c: ours_slow_for_typ(t), {("ours", None)}),
    ("the far entry's slew in its label", lambda t, c: t.replace("edge at CLK 320 ps", "edge at CLK 80 ps"),
     {("rows", None)}),
    ("the setup measured to the other CLK edge in its label",
     lambda t, c: t.replace("data to CLK rise", "data to CLK fall"), {("rows", None)}),
    ("the slow corner's voltage", lambda t, c: t.replace("slow (mos_ss 1.08 V", "slow (mos_ss 1.20 V"),
     {("corners", None)}),
    ("the keeper's bias point", lambda t, c: t.replace("both at DYN = VDD/2", "both at DYN = VDD/3"),
     {("definitions", None)}),
    ("OUT's direction", lambda t, c: t.replace("| OUT | output |", "| OUT | input |"), {("lef", None)}),
    ("the last leg's number in the function", _last_leg_renumbered, {("function", None)}),
    ("a probed leg renumbered", lambda t, c: t.replace("are the worst over legs 0, ", "are the worst over legs 1, "),
     {("spec", None)}),
    ("the picture's height", _picture_taller, {("lef", None)}),
]


def changed_labels(a, b):
    """The labels of b whose text differs from a's in the same place (pages read in text order)."""
    assert len(a.labels) == len(b.labels), "the damage added or removed a number"
    return {lb for (_la, va), (lb, vb) in zip(a.labels.items(), b.labels.items()) if va != vb}


def flagged(failures):
    return [f for fs in failures.values() for f in fs]


@pytest.mark.parametrize("name,damage,catchers", MUTATIONS, ids=[m[0] for m in MUTATIONS])
def test_a_damaged_copy_of_the_page_is_caught_by_the_page_vs_bench_checks(col, page, bench, built_gds, name, damage,
                                                                         catchers):
    bad = read_page(page.name, damage(page.text, col))
    changed = changed_labels(page, bad)
    assert changed, "the damage changed no number"
    assert not bad.problems, bad.problems
    run = {owner(lb) for lb in changed} | set(catchers)
    fails = check_page(bad, bench, run)
    assert catchers <= set(fails), \
        f"{name}: caught by {sorted(fails, key=str)}, not by {sorted(catchers - set(fails), key=str)}"
    # every number damaged is named by a failure
    missed = [lb for lb in changed if not any(f.startswith(f"{lb}:") for f in flagged(fails))]
    assert not missed, f"{name}: not caught at {missed}"
    print(f"\n{col.name}: {name}: caught by {sorted(fails, key=str)}")


@pytest.mark.parametrize("damage", ["| clk-to-out, OUT rise at the far entry | 1.0 ps | 2.0 ps |",
                                    "The column is 5 % faster than the yardstick."])
def test_a_number_no_check_reads_fails_the_page(col, page, bench, damage):
    t = page.text.replace("| OUT fall transition", damage + "\n| OUT fall transition", 1) if damage.startswith("|") \
        else page.text.replace("\n## Power\n", f"\n{damage}\n\n## Power\n", 1)
    bad = read_page(page.name, t)
    nobody = [lb for lb in bad.labels if owner(lb)[0] == "nobody"]
    assert bad.problems or nobody
    if damage.startswith("|"):
        R = run_check(bad, "rows", bench)
        assert any(f.startswith("('Timing', 'clk-to-out, OUT rise at the far entry', 'figure'): a row no bench")
                   for f in R.failures), R.failures


def _index_mutations(col):
    """{name: damage(index text)} on the column's row of the index."""
    row = f"[{col.name}]({col.name}.md)"

    def on_row(fn):
        return lambda t: _edit(t, lambda ln: ln.startswith(f"| {row} |"), lambda ln: _row(fn(_row_cells(ln))))

    def cell(k, fn):
        return on_row(lambda cs: [fn(c) if i == k else c for i, c in enumerate(cs)])

    def swap(i, j):
        return on_row(lambda cs: [cs[{i: j, j: i}.get(k, k)] for k in range(len(cs))])

    def other_corner(s):
        return s.replace(", typ)", ", slow)") if ", typ)" in s else s.replace(", slow)", ", typ)")
    return {"clk-to-out typ 10 % longer": cell(4, lambda s: scale_number(s, 1.1)),
            "energy per cycle typ and slow swapped": swap(6, 7),
            "leakage typ and slow swapped": swap(8, 9),
            "the legs": cell(1, lambda s: str(int(s) * 2)),
            "the area one in its last digit": cell(3, lambda s: f"{float(s.split()[0]) + 0.01:.2f} um2"),
            "the worst setup's corner": cell(10, other_corner),
            "the worst hold halved": cell(11, lambda s: scale_number(s, 0.5))}


INDEX_MUTATIONS = ["clk-to-out typ 10 % longer", "energy per cycle typ and slow swapped",
                   "leakage typ and slow swapped", "the legs", "the area one in its last digit",
                   "the worst setup's corner", "the worst hold halved"]


@pytest.mark.parametrize("name", INDEX_MUTATIONS)
def test_a_damaged_copy_of_the_index_is_caught_by_the_row_vs_bench_check(col, bench, name):
    good = read_index(INDEX.read_text())
    damage = _index_mutations(col)[name]
    bad = read_index(damage(INDEX.read_text()))
    changed = changed_labels(good, bad)
    assert changed and not bad.problems
    R = run_check(bad, "index row", bench)
    missed = [lb for lb in changed if not any(f.startswith(f"{lb}:") for f in R.failures)]
    assert not missed, f"{name}: not caught at {missed}; failures {R.failures}"


@pytest.mark.parametrize("damage", [lambda t: t.replace("The 20- and 32-leg", "The 16- and 32-leg"),
                                    lambda t: t.replace("slow = mos_ss 1.08 V 125 C", "slow = mos_ss 1.08 V 25 C"),
                                    lambda t: t.replace("OUT load 8 fF", "OUT load 32 fF")],
                         ids=["the whole-table leg counts", "the slow temperature", "the middle load"])
def test_a_damaged_index_sentence_is_caught(library, damage):
    bad = read_index(damage(INDEX.read_text()))
    assert not bad.problems
    R = Reader(bad)
    check_index_text(R, library)
    assert R.failures


# ====================================================== the committed files are the regenerated ones
# (the page against its renderer: it is up to date with the Liberty, the LEF and the GDS; the checks
# above read the page against the benches)

def test_the_committed_datasheet_is_the_regenerated_one(col):
    assert doc(col).exists(), f"{doc(col)} missing (python -m drokeep views)"
    assert doc(col).read_text() == D.page(col, D.figures(col))


def test_the_committed_picture_is_the_one_the_gds_gives(col, built_gds):
    png = DOC / f"{col.name}.png"
    assert png.exists(), f"{png} missing (python -m drokeep views)"
    img = D.picture(built_gds / f"{col.name}.gds", col.name)
    w, h, px = D.png_pixels(png.read_bytes())
    assert (w, h) == (img.shape[1], img.shape[0]) == D.picture_size(col)
    assert px == img.tobytes(), f"{png} is stale (python -m drokeep views)"


def test_the_picture_shows_metal3_at_every_metal3_pin_and_a_removed_shape_changes_it(col, built_gds, tmp_path):
    """Independent of the rasteriser's code path: the LEF's pin rectangles; a pixel whose centre lies in
    a Metal3 pin is Metal3's colour blended over something, which a pixel without Metal3 is not."""
    import numpy as np
    w, h, px = D.png_pixels((DOC / f"{col.name}.png").read_bytes())
    img = np.frombuffer(px, np.uint8).reshape(h, w, 3)
    _name, _l, _d, rgb, alpha = next(x for x in D.LAYERS if x[0] == "Metal3")
    over = [{(b * (255 - alpha) + rgb[k] * alpha + 127) // 255 for b in range(256)} for k in range(3)]
    n = 0
    for pin, p in lef_macro(col.name)["pins"].items():
        for x0, y0, x1, y1 in p["layers"].get("Metal3", []):
            i, j = int((x0 + x1) / 2 * 1000) // D.PX_NM, h - 1 - int((y0 + y1) / 2 * 1000) // D.PX_NM
            assert all(int(img[j, i, k]) in over[k] for k in range(3)), (pin, img[j, i])
            n += 1
    assert n >= 2 * col.legs + 2
    # the picture follows the layout: the same cell without its Metal3 is drawn otherwise
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(built_gds / f"{col.name}.gds"))
    top = ly.cell(col.name)
    ly.flatten(top.cell_index(), -1, True)
    top.shapes(ly.find_layer(30, 0)).clear()
    ly.write(str(tmp_path / f"{col.name}.gds"))
    assert D.picture(tmp_path / f"{col.name}.gds", col.name).tobytes() != px


def test_the_committed_index_is_the_regenerated_one(library):
    assert INDEX.exists(), f"{INDEX} missing (python -m drokeep views)"
    figs = {sp.name: D.index_figures(sp) for sp in library}
    assert INDEX.read_text() == D.render_index(library, figs)
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b|/work/|/tmp/", INDEX.read_text())


def test_no_page_holds_a_date_or_a_machine_path(library):
    for sp in library:
        assert not re.search(r"\b20\d\d-\d\d-\d\d\b|/work/|/tmp/", doc(sp).read_text()), sp.name


def test_the_committed_seed_copies_hold_the_shared_seed_papers_texts_whatever_their_file_names():
    """The fixture copy stands in only where shared/ is absent; where it is present they hold the same texts
    (compared by content: a document is known by its title, its file name is the folder's business)."""
    from conftest import FIXTURE_SEEDS, SHARED_SEEDS
    ours = sorted(hashlib.sha256(f.read_bytes()).hexdigest() for f in FIXTURE_SEEDS.glob("*.txt"))
    assert ours, "no committed seed copies"
    if SHARED_SEEDS.is_dir():
        assert ours == sorted(hashlib.sha256(f.read_bytes()).hexdigest() for f in SHARED_SEEDS.glob("*.txt"))
    listed = sorted(ln.split()[0] for ln in (FIXTURE_SEEDS / "SOURCE.md").read_text().splitlines()
                    if re.fullmatch(r"[0-9a-f]{64}  \S+", ln))
    assert listed == ours, "SOURCE.md lists other digests than the copies have"


def test_the_seed_documents_come_from_the_named_folder_shared_or_the_committed_copy(monkeypatch, tmp_path):
    monkeypatch.setenv("DROKEEP_SEEDS", str(tmp_path / "none"))
    with pytest.raises(FileNotFoundError, match="DROKEEP_SEEDS"):
        D.seeds_dir()
    monkeypatch.delenv("DROKEEP_SEEDS")
    shared = REPO.parent / "shared" / "seeds"
    assert D.seeds_dir() == (shared if shared.is_dir() else D.SEEDS_COPY)
    monkeypatch.setenv("DROKEEP_SEEDS", str(D.SEEDS_COPY))
    assert [t for t, _ in D.seed_documents()] == [
        "Adaptive Keeper Design for Dynamic Logic Circuits Using Rate Sensing Technique",
        "Comparative Analysis of Keeper Techniques for Domino Circuits"]


def test_renaming_the_seed_files_changes_no_table_the_pages_print(monkeypatch, tmp_path):
    """The pages' tables and their citations come from the documents' texts, never their file names:
    copies under other names, in the other order of names, give the same tables."""
    monkeypatch.setenv("DROKEEP_SEEDS", str(D.SEEDS_COPY))
    want = D.paper_conventional(), D.paper_keeper_table()
    files = sorted(D.SEEDS_COPY.glob("*.txt"))
    for names in (["b.txt", "a.txt"], ["000_x.txt", "001_y.txt"]):
        d = tmp_path / names[0].split(".")[0]
        d.mkdir()
        for f, n in zip(files, names):
            (d / n).write_bytes(f.read_bytes())
        monkeypatch.setenv("DROKEEP_SEEDS", str(d))
        assert (D.paper_conventional(), D.paper_keeper_table()) == want, names


def test_two_seed_documents_with_one_title_are_refused(monkeypatch, tmp_path):
    f = sorted(D.SEEDS_COPY.glob("*.txt"))[0]
    for n in ("a.txt", "b.txt"):
        (tmp_path / n).write_bytes(f.read_bytes())
    monkeypatch.setenv("DROKEEP_SEEDS", str(tmp_path))
    with pytest.raises(ValueError, match="have the title"):
        D.paper_conventional()


def test_a_page_cites_the_papers_by_title_and_section_never_by_file_name_or_line(library):
    from conftest import FIXTURE_SEEDS, SHARED_SEEDS
    names = {f.name for d in (FIXTURE_SEEDS, SHARED_SEEDS) if d.is_dir() for f in d.glob("*.txt")}
    for p in [doc(sp) for sp in library] + [INDEX]:
        text = p.read_text()
        assert not re.search(r"seeds/|\.txt\b", text), f"{p.name} names a file of the seed folder"
        assert not [n for n in names if n in text], p.name
        assert not re.search(r"\bline \d+", text), f"{p.name} cites a line of a paper"
    titles = [t for t, _ in D.seed_documents()]
    for sp in library:
        cites = re.findall(r"^From \*([^*]+)\*, section '[^']+', ", doc(sp).read_text(), re.M)
        assert sorted(set(cites)) == sorted(titles), sp.name


def test_the_datasheet_and_its_picture_are_written_only_on_change(spec, built_gds, tmp_path):
    # a build root of this test's own (its keeper runs may not share the column tests' run folders)
    root = tmp_path / "build"
    root.mkdir()
    (root / "gds").symlink_to(built_gds)
    dest = tmp_path / "ds.md"
    D.write(spec, root, dest=dest)
    png = tmp_path / f"{spec.name}.png"
    t0, p0 = dest.stat().st_mtime_ns, png.stat().st_mtime_ns
    D.write(spec, root, dest=dest)
    assert dest.stat().st_mtime_ns == t0 and png.stat().st_mtime_ns == p0
    assert dest.read_text() == doc(spec).read_text()
    assert D.png_pixels(png.read_bytes()) == D.png_pixels((DOC / f"{spec.name}.png").read_bytes())
    assert (root / "datasheet" / spec.name / "keeper_typ").is_dir()


def test_the_png_reader_refuses_what_the_writer_does_not_write():
    import numpy as np
    img = np.zeros((2, 3, 3), dtype=np.uint8)
    img[1, 2] = (1, 2, 3)
    data = D.png_bytes(img)
    assert D.png_pixels(data) == (3, 2, img.tobytes()) and png_size(data) == (3, 2)
    with pytest.raises(ValueError):
        D.png_pixels(b"GIF89a" + data[6:])
    bad = bytearray(data)
    bad[24] = 16                                 # IHDR bit depth 16
    with pytest.raises(ValueError):
        D.png_pixels(bytes(bad))


def test_the_index_worst_picks_the_largest_and_would_not_pass_for_the_smallest():
    g = {c: {"setup_rise": (0.010, "A0", "rising", ["A0"])} for c in CORNERS}
    g["slow"]["setup_fall"] = (0.010 + 1e-6, "B1", "rising", ["B1"])
    assert D.worst(g, "setup") == (0.010 + 1e-6, "B1", "fall", "slow")
    g["slow"]["setup_fall"] = (0.010 - 1e-6, "B1", "rising", ["B1"])
    assert D.worst(g, "setup") == (0.010, "A0", "rise", "typ")


# ================================================================= the helpers and the gates' limits

def test_pin_lists_read_as_the_page_writes_them():
    for pins in (["A0", "A1", "A2", "A3"], ["B1"], ["A0", "A2", "A3", "B3"], [f"B{i}" for i in range(32)]):
        assert pins_of(D.pin_label(pins)) == pins
    assert D.pin_label(["A0", "A2", "A3", "B3"]) == "A0, A2..A3, B3"
    assert pins_of("A3..A1") is None and pins_of("A0..B3") is None and pins_of("VDD") is None


def test_the_probed_pins_cover_each_dynamic_node_and_every_pin_of_a_narrow_column(library):
    for sp in library:
        ps = probe_pins(sp, ["A0"])
        if sp.legs <= 8:
            assert ps == data_pins(sp)
        else:
            per = sp.legs // sp.halves
            for h in range(sp.halves):
                assert {f"A{h * per}", f"B{h * per + per // 2}", f"A{h * per + per - 1}"} <= set(ps)
            assert len(ps) == 6 * sp.halves
        # pins named are probed when none of them is among those
        assert "B3" in probe_pins(sp, ["B3"]) and "A1" in probe_pins(sp, ["A1"])


def test_a_liberty_whose_header_names_no_data_state_for_a_leakage_figure_is_refused(tmp_path):
    """The page prints each leakage figure's data state from the Liberty header: without it, no page."""
    spec = S.load_library()[0]
    for c in CORNERS:
        text = (REPO / "lib" / f"{S.LIB_NAME[c]}.lib").read_text()
        if c == "typ":
            text = re.sub(rf"^   {spec.name} leakage when CLK&OUT: .*\n", "", text, count=1, flags=re.M)
        (tmp_path / f"{S.LIB_NAME[c]}.lib").write_text(text)
    assert D.liberty_figures(spec, "slow", tmp_path)["leakage_state"]["CLK&OUT"]
    with pytest.raises(D.VV.LibertyError, match="names no data state of leakage when CLK&OUT"):
        D.liberty_figures(spec, "typ", tmp_path)


def test_the_comparison_gate_has_just_past_cases_on_each_side_of_each_kind():
    """within(x, ref, rel, abs): each tolerance of this file at a reference where its relative part
    decides and at one where its absolute part does, just inside (passes) and just past (fails), above
    and below; a factor of 2 fails each."""
    for rel, ab in (TOL_DELAY, TOL_ENERGY, TOL_LEAK, TOL_RATIO, (0, 0.005 + 1e-9)):
        # a reference where the relative part decides, and one where the absolute part does
        refs = [10 * ab / rel, ab / rel / 10] if rel and ab else [0.112] if rel else [1.0]
        for ref in refs:
            lim = max(rel * ref, ab)
            for sign in (1, -1):
                assert within(ref + sign * lim * 0.999, ref, rel, ab)
                assert not within(ref + sign * lim * 1.001, ref, rel, ab)
            if lim < ref / 2:
                assert not within(2 * ref, ref, rel, ab) and not within(ref / 2, ref, rel, ab)


def test_each_check_fails_just_past_its_tolerance_and_passes_just_inside(col, page, bench):
    """The page-vs-bench check itself, on copies of the committed page with one figure moved to just
    inside and just past its tolerance around the bench's value, above and below (delay, energy,
    leakage, keeper ratio)."""
    e = _bench_c2o(bench, "typ")
    lk = bench.leak("typ", {k: state for k, state, _ in page_states(Reader(page), "typ", col.legs).values()})
    kp = bench.keeper("typ")
    cases = [("c2o", TIMING_ROW["d_rise"], 1, e["d_rise"] * 1e3, (TOL_DELAY[0], TOL_DELAY[1] * 1e3), "{:.4f} ps"),
             ("c2o", TIMING_ROW["e_eval"], 1, e["e_eval"] * 1e3, (TOL_ENERGY[0], TOL_ENERGY[1] * 1e3), "{:.5f} fJ"),
             ("leak", "leakage, cell_leakage_power (the largest state)", 1,
              max(lk["w_pre"], lk["w_eoff"], lk["w_eon"]) * 1e12, TOL_LEAK, "{:.4f} pW")]
    for check, row, k, want, tol, fmt in cases:
        lim = max(tol[0] * abs(want), tol[1])
        for f, ok in ((0.99, True), (1.01, False)):
            for sign in (1, -1):
                t = set_cell(page.text, row, k, lambda s: fmt.format(want + sign * f * lim))
                R = run_check(read_page(page.name, t), check, bench, "typ")
                assert (not R.failures) == ok, (row, sign * f, R.failures)
    ratio = kp["ik"] / kp["il"]
    for f, ok in ((0.99, True), (1.01, False)):
        for sign in (1, -1):
            t = set_cell(page.text, next(r for r in (ln[2:].split(" | ")[0] for ln in page.text.split("\n"))
                                         if r.startswith("typ (")), 3,
                         lambda s: f"{ratio * (1 + sign * f * TOL_RATIO[0]):.6f}")
            R = run_check(read_page(page.name, t), "keeper", bench, "typ")
            assert (not R.failures) == ok, (sign * f, R.failures)


def test_the_probe_gate_and_its_step_have_just_past_cases():
    """A setup-rise probe passes at 10 % push-out and fails just past it; a glitch probe passes just
    under vout_noise and fails at it.  The step is 2 % of the figure or 2 ps, whichever is larger."""
    assert probe_ok("setup_rise", 1.0) and not probe_ok("setup_rise", 1.0 + 1e-9)
    for kind in ("setup_fall", "hold_rise"):
        assert probe_ok(kind, 1.0 - 1e-9) and not probe_ok(kind, 1.0)
    assert step_of(0.050) == pytest.approx(0.002) and step_of(-0.050) == pytest.approx(0.002)
    assert step_of(0.101) == pytest.approx(0.00202) and step_of(-0.099) == pytest.approx(0.002)


def test_a_probe_is_inferred_only_on_the_side_its_neighbour_decides(monkeypatch):
    """A pass at x decides every x' >= x, a fail at x every x' <= x; nothing else is inferred."""
    B = Bench.__new__(Bench)
    B._probes, B._runs = {}, {}
    ran = []

    def fake(corner, kind, pin, x):
        ran.append((pin, x))
        return 0.5 if x >= 0 else 2.0
    monkeypatch.setattr(B, "_probe_run", fake)
    assert B.passes("typ", "hold_rise", "A0", 0.010) and not B.passes("typ", "hold_rise", "A0", -0.010)
    ran.clear()
    assert B.passes("typ", "hold_rise", "A0", 0.0101) and not B.passes("typ", "hold_rise", "A0", -0.0101)
    assert ran == []
    B.passes("typ", "hold_rise", "A0", 0.0099), B.passes("typ", "hold_rise", "A0", -0.0099)
    B.passes("typ", "hold_rise", "B0", 0.0101), B.passes("typ", "setup_fall", "A0", 0.0101)
    assert ran == [("A0", 0.0099), ("A0", -0.0099), ("B0", 0.0101), ("A0", 0.0101)]


@pytest.mark.parametrize("corner", CORNERS)
def test_a_constraint_figure_just_over_two_steps_off_either_way_is_caught(col, page, bench, corner):
    """The constraint check brackets the bench's bound between the figure less a step (a probed pin
    fails) and the figure plus a step (every probed pin passes): the committed figure is inside; a
    figure just over two steps larger or smaller is past it, whatever the bound inside the bracket."""
    row = SETUP_RISE_ROW
    k = 1 + CORNERS.index(corner)
    val = qty(_row_cells(next(ln for ln in page.text.split("\n") if ln.startswith(f"| {row} |")))[k].split(" (")[0],
              "ps") / 1e3
    st = step_of(val)
    for sign in (1, -1):
        x = val + sign * 2 * st
        while (x - step_of(x) <= val + st) if sign > 0 else (x + step_of(x) >= val - st):
            x += sign * 1e-5
        t = set_cell(page.text, row, k, lambda s: re.sub(rf"^{Q} ps", f"{x * 1e3:.2f} ps", s))
        R = run_check(read_page(page.name, t), "constraints", bench, corner)
        assert R.failures, (corner, sign, x)
