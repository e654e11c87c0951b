# Drokeep

Pitch-matched domino read-column slices for IHP SG13G2, generated in Python with gdstk, for
register-file and CAM columns. A column spec (leg count N of 4, 8, 16, 20 or 32, one or two dynamic
nodes, keeper type, device sizes, VBIAS, targets) gives a column macro tiled by script from the
library's slices, each with a hand-written CDL and a gdstk layout whose every shape comes from the rule
table `drokeep/rules.py`, plus LEF, Liberty from our own ngspice runs, Verilog with specify blocks, and a
one-page datasheet. Every cell is signed off with the kit's own DRC and LVS, simulated from an
extracted netlist at a typical and a slow corner, and placed and routed by OpenROAD beside
sg13g2_stdcell flip-flops and latches. The requirement is `shared/SPEC.md`.

What is built now, template v2 (`drokeep/template.py`):
- slices `dk_pd2` (two AND2 legs on one diffusion, one DYN contact), `dk_end` (clock footer),
  `dk_head_conv` (precharge and conventional keeper), `dk_inv` (skewed inverter) and `dk_nand2`
  (skewed two-row NAND2 merging two dynamic nodes);
- the library's columns `dk_col4_conv` (4 legs, one dynamic node) and `dk_col32_conv` (32 legs, two
  dynamic nodes of 16 legs mirrored about `dk_nand2`), both through DRC, LVS, both extractions and the
  vector check; `dk_col4_conv` also with Liberty, LEF, Verilog, datasheet and the routed block
  (`dk_col32_conv`'s views and block come next: `UNMET.md`).
- their speed, area and energy beside their targets and the yardstick (the same function synthesized
  and routed from sg13g2_stdcell): `doc/performance.md`, `doc/yardstick.md`.

## Two commands

On a fresh machine of the project's kind (Debian 13 with the EDA tools and the kit, see below):

    make          # builds the library's columns, signs them off, benches them, gives the default
                  # column (specs/col4_conv.yaml) every view and its routed block, prints its figures
    make test     # every check: builds what the tests need, then runs pytest

Both create the Python venvs with the pinned packages first (`make setup`). `make help` lists the
steps, each its own target: `build abut drc lvs pex vectors bench lib views block xor figures`. They run
in parallel where they do not share a run folder; `JOBS=N` caps the cores (default: `nproc`).
`COLUMNS` names the library's columns (default `col4_conv col32_conv`, files `specs/<column>.yaml`).
CI (`.ci/run`) installs the Debian packages it needs, then runs `make test` with an empty HOME on every
core `nproc` gives (`DROKEEP_JOBS=N` caps it), prints each step's wall time and `UNMET.md`, the list of
figures not yet met. Test files run side by side (pytest-xdist, one file per worker), so each test
file keeps its own run folders under `build/`.

The same steps by hand: `python -m drokeep <command> [--spec FILE ...] [--out DIR] [--jobs N]`, with
commands `build abut drc lvs pex vectors bench lib views block xor figures all`; `--spec` once per
column (the columns of one library: the slices two columns share must be drawn alike, else one line
naming the device and exit 2). Each command first checks the specs (a bad field: one line naming it,
exit 2, nothing written) and the kit (missing or unknown: `nokit`, exit 3). `lib`, `views`, `block` and
`figures` take one column. The yardstick: `python -m drokeep.flow.yardstick --legs 4 32` (about 1.5
minutes; not part of `make test`).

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

Taken from the machine, not installed by the project (on PATH, or as named):
- KLayout (the `klayout` program the kit's run_drc.py / run_lvs.py call; they run with `$PYTHON_EXE`
  when set, else the venv's Python),
- Magic and Netgen (extraction with Magic, C only, flattened),
- ngspice (one thread per run, the kit's `.spiceinit` copied beside each deck),
- OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` (ihp-sg13g2 platform), OpenSTA (`sta`), Yosys,
- Icarus Verilog (`iverilog`, the Verilog model against the simulated vectors),
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (or the folder `$DROKEEP_KIT` names): models,
  DRC/LVS decks, Magic and Netgen set-up, sg13g2_stdcell.

Extraction: both extractors the requirement names. Magic (C only, flattened) gives the netlist the
Liberty and the bench run on (the upper bound of the parasitics); klayout-pex 2.5D (pinned 0.6.12, in a
venv of its own, `.kpex`, made from Debian's Python 3.13 since it needs 3.12 or newer) gives the lower
bound, and a test checks the clk-to-out of the two brackets the extracted delay. Nothing is substituted.
Debian packages `.ci/run` installs: make, git, ca-certificates, python3, python3-venv.

## Where things land

- `build/` (git-ignored): `gds/` slice, column and abutment-array (`dk_abut`) GDS; `cdl/` the filled
  hand CDLs; `drc/<cell>[_flat]/`, `lvs/<cell>/` the kit's reports; `pex/` the extracted columns;
  `vectors/` the ngspice runs; `bench/` the bench runs; `block/` the OpenROAD block and its sign-off;
  `xor/report.txt` the kit-cell XOR; `yardstick/` the yardstick's flow runs.
- Committed views, rewritten by `make` only when their text changes: `lef/drokeep.lef`,
  `lib/drokeep_typ_1p20V_25C.lib`, `lib/drokeep_slow_1p08V_125C.lib`, `verilog/drokeep.v` (every
  column; a column without Liberty yet has no specify block), `doc/dk_col4_conv.md`,
  `doc/performance.md`, `doc/yardstick.md`.
- `UNMET.md`: figures not yet met.
