# Drokeep

Pitch-matched domino read-column slices for IHP SG13G2, generated in Python with gdstk, for
register-file and CAM columns. A column spec (leg count N of 4, 8, 16, 20 or 32, one or two dynamic
nodes, keeper type, device sizes, VBIAS, targets) gives a column macro tiled by script from the
library's slices, each with a written CDL (the schematic, kept apart from the layout code) and a gdstk
layout whose every shape comes from the rule table `drokeep/rules.py`, plus LEF, Liberty from our own
ngspice runs, Verilog with specify blocks, and a one-page datasheet. Every cell is signed off with the
kit's own DRC and LVS, simulated from an extracted netlist at a typical and a slow corner, and placed
and routed by OpenROAD beside sg13g2_stdcell flip-flops and latches. The requirement is
`shared/SPEC.md`.

What is built now, template v2 (`drokeep/template.py`):
- slices `dk_pd2` (two AND2 legs on one diffusion, one DYN contact), `dk_end` (clock footer),
  `dk_head_conv` (precharge and conventional keeper), `dk_inv` (skewed inverter) and `dk_nand2`
  (skewed two-row NAND2 merging two dynamic nodes);
- the library's five conventional columns, one library drawn from the same slices:
  `dk_col4_conv`, `dk_col8_conv`, `dk_col16_conv`, `dk_col20_conv` (one dynamic node) and
  `dk_col32_conv` (two dynamic nodes of 16 legs mirrored about `dk_nand2`); every one through DRC
  (cell, abutment array, flat), LVS, both extractions and the vector check at typ and slow, and with
  every view: one Liberty file per corner holding every column, one LEF, one Verilog file, a
  datasheet per column (`doc/<column>.md`, with a picture of the layout) and their index
  `doc/README.md`; all five in one routed OpenROAD block (`specs/block.yaml`);
- their speed, area and energy beside their targets and the yardstick (the same function synthesized
  and routed from sg13g2_stdcell): `doc/performance.md`, `doc/yardstick.md`.

What is not built yet (`UNMET.md` lists each with what is missing; `doc/requirement.md` goes through the
requirement item by item, each either built, with the tests that check it, or named in `UNMET.md`):
- part 1's head with the rate-sensing keeper (M1..M6 on VBIAS) and every column with it, so nothing runs
  on the Metal3 line each head row keeps for VBIAS, and the proof that R_ref lies between R_dynleak and
  R_dynon;
- the keeper sizing by the documents' method (the keeper is a chosen W/L);
- the proofs output bump, UGDN and the hold test at the hot fast-NMOS corner (power is given as energy
  per cycle and leakage, as the datasheets say);
- two of the five faults that must fail: the only contact on the sense node removed, and VBIAS moved
  onto VDD (both need the rate-sensing head);
- part 2 (conditional, leakage-replica, voltage-regulated and dual keepers, clock driver, tie and fill
  slices) and part 3 (Monte Carlo).

## Two commands

On a fresh machine of the project's kind (Debian 13 with the EDA tools and the kit, see below):

    make          # builds the library's columns, signs them off, benches and characterizes them,
                  # gives every one every view, routes the block, ends with a table per column
    make test     # every check: builds and characterizes what the tests need, runs pytest, and
                  # ends with the wall time of each step and of each test file

`make` ends with `python -m drokeep figures`: for each column a line naming it and where the figures
come from, then a table `figure | typ | slow | unit` (columns two spaces apart): clk-to-out rise (CLK
rise, evaluate) and fall (CLK fall, precharge), OUT rise and fall transitions, internal energy of the
evaluate and the precharge edge and of a clock-only cycle, leakage, the worst setup and hold with their
pins and data edge, the capacitance of CLK and the largest of the A and of the B pins, min period and
min pulse width of CLK high and low where the Liberty holds them, and the area: each the committed
Liberty's middle table entry (ps, fJ, pW, fF, um2); then the bench's figures with a target from
`doc/performance.md` (clk-to-out of the worst leg, precharge, area) as `measured (target T, met)` or
`not met`; then the DRC, LVS and XOR verdicts the build left.

Both create the Python venvs with the pinned packages first (`make setup`). `make help` lists the
steps, each its own target: `build abut drc lvs pex vectors bench char lib views block xor figures`.
They run in parallel where they do not share a run folder; `JOBS=N` caps the cores (default: `nproc`).
`COLUMNS` names the library's columns (default `col4_conv col8_conv col16_conv col20_conv col32_conv`,
files `specs/<column>.yaml`). `char` characterizes every column at both corners in one ngspice pool and
regenerates the Liberty under `build/lib`; `lib` renders the committed `lib/` from the same runs.
CI (`.ci/run`) installs the Debian packages it needs, checks every tool the build uses (`.ci/tools`, see
"What comes from where"), then runs `make test` with an empty HOME on every
core `nproc` gives (`DROKEEP_JOBS=N` caps it), prints each step's wall time and `UNMET.md`, the list of
what is not built or not met. Test files run side by side (pytest-xdist, one file per worker; the files whose
fixtures are made per column, `SPLIT_BY_COLUMN` in `tests/conftest.py`, one column per worker), so
each keeps its own run folders under `build/`.

CI's time. The requirement gives CI 60 minutes; on 2 cores, the fewest CI may run on, this CI does not
keep to them. `.ci/run` ends by judging its own wall time, from its first line to its exit trap
(`.ci/within`, with the requirement's 60): the last line says the time and whether it is within the
limit. A run past the limit fails unless `UNMET.md` lists the limit as not met (row `CI time`, as it
does now); then the line says so and the run keeps its exit code. Measured, each in a fresh clone with
`CI=true HOME=$(mktemp -d) bash .ci/run` (2 cores: under `taskset -c 0,1`), or the steps named:

| commit | cores | what ran | wall | of which |
|---|---|---|---|---|
| 180d5ec | 8 | `.ci/run` | 913 s | char 183 s, pytest 692 s |
| 180d5ec | 2 | the char step alone (`python -m drokeep ... char --jobs 2`), host quiet | 728 s | 1447 s of ngspice CPU |
| 180d5ec | 2 | `make pytest JOBS=2`, host quiet | 2733 s | |
| 07a0d15 | 2 | `.ci/run`, host slower (and for its last 15 minutes another CI on the other 6 cores) | 4673 s | char 1137 s (2258 s of ngspice CPU for the same runs), pytest 3427 s: 2544 passed, 1 failed (a new test that called `bash` by name, which the tool check does not list; mended in fd6704b) |
| fd6704b | 6 | `.ci/run` (under `taskset -c 2-7`, beside the run above for its first 15 minutes) | 1443 s | char 393 s (2324 s of ngspice CPU), pytest 985 s: 2553 passed, 1 expected failure |

The same ngspice runs took 1.56 times as long in the last run as in the quiet one: this machine's speed
varies with its host's load, and so does CI's time on it. What 041507f and ab44b35 changed for time:
the tests' own benches step at most 5 ps, as the Liberty benches (2 ps before: the figures they check
moved by under 0.2 ps, and the datasheet test took 0.55 times as long); the leakage search of
test_lib_benches runs one copy of the column with its inputs set by `alter` for each data state, where
it ran one copy per state (5.6 times faster, the same currents); test_function and test_pex no longer
simulate one deck twice; and pytest-xdist hands out the slowest units first (`SLOW_UNITS` in
`tests/conftest.py`), so that no long unit is handed out last. About half of each ngspice run is
ngspice setting up the kit's device subcircuits, once per device and per run: that set-up is not shared
among runs.

The same steps one at a time: `python -m drokeep <command> [--spec FILE ...] [--out DIR] [--jobs N]`,
with commands `build abut drc lvs pex vectors bench char lib views block xor figures all`; `--spec` once
per column, default every column of the library (the columns of one library: the slices two columns
share must be drawn alike, else one line naming the device and exit 2). Each command first checks the
specs (a bad field: one line naming it, exit 2, nothing written) and the kit (missing or unknown:
`nokit`, exit 3). An LVS run that reaches no verdict (a missing, empty or cut GDS or CDL, a top cell the
GDS lacks, a crash, a log without exactly one verdict line) is never a pass: the step stops with one
line naming it, exit 4 (no `klayout` program: `nokit`, exit 3), and in the block's sign-off it is a
failed LVS that says why. Not seen: a CDL cut where it loses only subcircuits the top cell does not call
(or trailing comments) still holds a whole schematic of the top cell, and LVS gives that schematic's
verdict. The block takes exactly the columns `specs/block.yaml` names; its sign-off times every corner
with the SDC the spec gives (OpenSTA reads it back in a test), checks the limits, the columns' CLK pulse
widths and period, and the router seed is the spec's `or_seed` (or `python -m drokeep.flow.block
--or-seed N`, with `OR_K 1.0`: without it the router ignores the seed). The yardstick: `python -m
drokeep.flow.yardstick` (every leg count of the library, about 4 minutes; not part of `make test`).

## Characterization, in short

Every column on its Magic-extracted netlist, at typ (mos_tt 1.20 V 25 C) and slow (mos_ss 1.08 V
125 C), in one pool of ngspice runs (one thread each; the results do not depend on the worker count).
CLK->OUT as a clocked output, a `rising_edge` arc (evaluate) and a `falling_edge` arc (precharge), with
transitions and internal energy over the spec's slews x loads (`doc/liberty.md` says why not one
combinational arc), each entry the worst (largest) over the representative legs below, each simulated
alone on (the Liberty header names, per table, the leg that sets it and the most it lies over leg 0:
on the 32-leg column the upper half's legs set OUT's fall transition); pin
capacitance of every pin; leakage in three states named by CLK and OUT, each the worst over every
data state its `when` covers (a search over the legs' levels; the Liberty header and the datasheet name
the data state) and cell_leakage_power the largest of the three; pin CLK's `min_pulse_width`
(high: each representative leg alone brings OUT to 90 % of VDD, the largest over them; low: every
dynamic node regains 90 % with every leg on; per CLK slew) and `min_period` (a 50 % duty clock over
three evaluations at the slowest CLK slew, the second with one representative leg alone, the largest
over them), OUT at the largest load. Legs between the representatives are not simulated for the
Liberty: a test re-simulates one of them per column (fixed seed) and finds its clk-to-out and
transitions within the tables (at the middle entry). Setup rise is the push-out of clk-to-out
(10 %); setup fall and hold keep OUT's peak under the column spec's output noise limit `vout_noise`
(0.12 V), the figure the keeper sizing uses.
Setup and hold at every CLK slew on representative legs only: the legs nearest and farthest from the
footer and head of each dynamic node and one middle leg (3 legs on a one-node column, 5 on the 32-leg
one); each A pin takes the worst over the probed A pins, each B pin over the B pins, as the Liberty
header states. Each bound is a bracketed search (false position on a continuous margin, bisection on a
stall) that ends on a bracket of at most 0.78 ps and reports its passing end, within 40 probes. A test
re-simulates one other leg per column (fixed seed) and shows it inside the bound.

Simulator options of every deck drokeep writes (`drokeep/char/spice.py`): Gear, `reltol=1e-4`,
`abstol=1e-12` (A), `vntol=1e-7`, `chgtol=1e-17`, `gmin=1e-15`; the benches under `tests/benches` that
set options take the same abstol in a transient (the others keep ngspice's default, also 1e-12;
`lib_table_dc.sp` and `lib_table_leak.sp`, operating points with no time step, keep 1e-15). abstol is also the tolerance of Newton's test on each voltage source's current, and at the first time
steps ngspice resolves that current only to about 1e-15 A per 0.1 pF on the source's node (it is a
difference of terms C*V/dt). With `abstol=1e-15`, as before, convergence hung on the rounding of those
sums, whose order follows the netlist's lines: the clk-to-out deck of dk_col20_conv leg 19 at typ
(VOFF on 38 gates) stopped with `Timestep too small ... voff#branch` on one Magic order of an unchanged
extraction and gave 227.99 ps on another. At 1e-12 every deck the tests try converges on every order
tried, with the same figures (tests/test_netlist_order.py); leakage and that deck's clk-to-out read the
same to every printed digit at both values. Cannot be mended: the case `c-bench-netlist-order`'s own
deck keeps the options line it was written with (`abstol=1e-15`), so on its `order_a` it still stops
under ngspice 45; every input of that run (deck, netlist, the kit's `.spiceinit`, ngspice) comes from
the case, so no change of the project reaches it (UNMET.md; the test that runs it is an expected
failure naming that row).

## The template, in short

One slice a kit row (3.78 um), rows alternating N/FS so every row lines up with a row of kit latches
beside the column; 7 sites (3.36 um) wide. Leg rows hold NMOS only (no NWell): two legs of up to
1.66 um on one diffusion, `FOOT | B0 | A0 | DYN | A1 | B1 | FOOT`. Metal2 tracks at fixed x carry DYN
(centred, alone), FOOT, CLK and OUT (two pitches from DYN) and the two power straps; a slice's tracks
stop short of its top and bottom edges and the tiler stitches them where both neighbours carry the same
net, so nothing but the supplies reaches a column's outer edges. Metal3 lines sit at four heights a row:
`A<i>` enters at the left edge, `B<i>` (read select) and `CLK` run edge to edge, so columns abutted side
by side share them; `OUT` leaves at the left edge. Each head row keeps one Metal3 line for VBIAS / the
keeper reference free (the LEF blocks it). Tap policy: every slice carries its own substrate tap under
VSS and every NWell its own tap under VDD, so LU.a/LU.b hold for any N. The abutment array
(`drokeep/layout/abut.py`, the kit's `check_abutment.py` for multi-row macros) puts every column beside
and on top of every column in every legal orientation, with kit cells on both sides of every row.

## What comes from where

Python packages, pinned in the Makefile and installed into `.venv` from PyPI: gdstk 1.0.2, klayout
0.30.12 (the `klayout.db` module), NumPy, PyYAML, pytest, pytest-xdist (runs test files side by side).

Taken from the machine, not installed by the project (on PATH, or as named). `.ci/run` checks each
before the build with `.ci/tools`: a program missing from PATH that Debian 13 packages is installed
with apt-get (the package is named below); anything else missing stops it at once with one line naming
what is missing and where it looked, exit 1 (`.ci/tools --check` only checks, never installs):
- KLayout (`klayout`, Debian package `klayout`): the program the kit's run_drc.py / run_lvs.py call;
  they run with `$PYTHON_EXE` when it names a program, which must then import `klayout.db`, else with
  the venv's Python (klayout pinned above),
- Magic (`magic`, not packaged by Debian 13) and Netgen (`netgen`, Debian package `netgen-lvs`):
  extraction with Magic, C only, flattened,
- ngspice (`ngspice`, Debian package `ngspice`): one thread per run, the kit's `.spiceinit` copied
  beside each deck,
- OpenROAD (`openroad`, not packaged by Debian 13) and OpenROAD-flow-scripts in `$FLOW_HOME` (its
  `Makefile` and `platforms/ihp-sg13g2/config.mk`; not packaged), OpenSTA (`sta`, Debian package
  `opensta`), Yosys (`yosys`, Debian package `yosys`),
- Icarus Verilog (`iverilog` and `vvp`, Debian package `iverilog`): the Verilog model against the
  simulated vectors,
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (or the folder `$DROKEEP_KIT` names; not packaged):
  models, DRC/LVS decks, Magic and Netgen set-up, sg13g2_stdcell; checked for the files
  `drokeep/kit.py` names,
- `make` (Debian package `make`), `git` (Debian package `git`: the committed-file check) and `python3`
  (Debian package `python3`, make setup's venv), and the
  Python for `.kpex`: `$KPEX_PY` (default `/usr/bin/python3`), 3.12 or newer with `venv` (Debian
  packages `python3`, `python3-venv`).

Extraction: both extractors the requirement names. Magic (C only, flattened) gives the netlist the
Liberty and the bench run on (the upper bound of the parasitics); klayout-pex 2.5D (pinned 0.6.12, in a
venv of its own, `.kpex`, made from Debian's Python 3.13 since it needs 3.12 or newer) gives the lower
bound, and a test checks the clk-to-out of the two brackets the extracted delay. Nothing is substituted.
Magic writes the same coupling capacitors in another order (other names, terminals swapped) from one
extraction to the next; `pex` writes them in one fixed order (terminals in name order, sorted by
terminals and value, renamed C0, C1, ...), so one layout gives one netlist text.
Debian packages `.ci/run` installs: make, git, ca-certificates, python3, python3-venv.

## Where things land

- `build/` (git-ignored): `gds/` slice, column and abutment-array (`dk_abut`) GDS; `cdl/` the slice and
  column CDLs with the spec's sizes filled in; `drc/<cell>[_flat]/`, `lvs/<cell>/` the kit's reports;
  `pex/` the extracted columns; `vectors/` the ngspice runs; `bench/` the bench runs;
  `char/<corner>/<column>.json` the characterized figures (with what they were made from) and `lib/` the
  Liberty regenerated from them; `block/` the OpenROAD block and its sign-off; `xor/report.txt` the
  kit-cell XOR; `yardstick/` the yardstick's flow runs; `times.tsv` each step's start and end (`make
  test` prints them).
- Committed views, rewritten by `make` only when their text changes: `lef/drokeep.lef` (every slice and
  column), `lib/drokeep_typ_1p20V_25C.lib` and `lib/drokeep_slow_1p08V_125C.lib` (every column),
  `verilog/drokeep.v` (every column, specify blocks from the typ Liberty), `doc/<column>.md` and
  `doc/<column>.png` (a datasheet and its layout picture per column; the 20- and 32-leg ones with the
  seed paper's delay and power table beside them), `doc/README.md` (the index: one row per column),
  `doc/performance.md`, `doc/yardstick.md`; `doc/liberty.md` (why CLK->OUT is a pair of edge arcs: the
  OpenSTA and block-flow evidence, reproducible with `python -m drokeep.flow.clkout`).
- `UNMET.md`: what is not built or not met (parts, cells, proofs, faults and figures of the requirement);
  `doc/requirement.md`: the requirement item by item, built (with the tests that check it) or not.
- `tests/cases/damages/`: the deliberate test bugs, each a patch whose first line says so, applied by
  `tests/damage_util.py` to a copy (never to the file): the rule table with M1.b one grid step low (DRC),
  schematic damages of the column CDL (a leg's gate off its input, a leg's two gates swapped, the
  keeper's gate tied to VDD or VSS: LVS; CLK wired into a leg: the vector check), and the damages only
  LVS can see, run on every column: the keeper's W or L just past the LVS tolerance either way and just
  inside it (the kit's deck sets none for MOS devices; KLayout's built-in compare takes two values within
  1e-6 of their mean as equal, `drokeep/signoff/lvs.py` `MOS_REL_TOL`), and two ports of dk_pd2 swapped
  in its `.SUBCKT` line (ports swapped in a top cell's own `.SUBCKT` line are no damage: the kit's LVS
  pairs top-level ports by name).  Shapes removed from a copy of a column's GDS (LVS) are made by
  `tests/damage_util.py` too.  The product (`drokeep/`) has no option, switch or function that plants a
  fault.  `tests/fixtures/`: files from elsewhere, copied by command (`SOURCE.md` in each says from
  where, with sha256 sums): the seed papers, the requirement (`tests/fixtures/SPEC.md`) and the cases given under `shared/cases`
  (`tests/fixtures/cases`, run by the tests).
