# Drokeep

Pitch-matched domino read-column slices for IHP SG13G2, generated in Python with gdstk, for
register-file and CAM columns. A slice spec (leg count N of 4, 8, 16, 20 or 32, keeper type, device
sizes, VBIAS) gives slices and a column macro tiled by script, each with a hand-written CDL, a gdstk
layout whose every shape comes from the rule table `drokeep/rules.py`, LEF, Liberty from our own
ngspice runs, Verilog with specify blocks, and a one-page datasheet. Every cell is signed off with the
kit's own DRC and LVS, simulated from an extracted netlist at a typical and a slow corner, and placed
and routed by OpenROAD beside sg13g2_stdcell flip-flops and latches. The requirement is
`shared/SPEC.md`; what is built now is the 4-leg conventional-keeper column `dk_col4_conv`
(slices `dk_end`, `dk_pd2`, `dk_head_conv`, `dk_inv`).

## Two commands

On a fresh machine of the project's kind (Debian 13 with the EDA tools and the kit, see below):

    make          # builds the default column (specs/col4_conv.yaml) with every view, prints its figures
    make test     # every check: builds what the tests need, then runs pytest

Both create the Python venv `.venv` with the pinned packages first (`make setup`). `make help` lists
the steps, each its own target: `build drc lvs pex vectors lib views block xor figures`. They run in
parallel where they do not share a run folder; `JOBS=N` caps the cores (default: `nproc`).
CI (`.ci/run`) installs the Debian packages it needs, then runs `make test` with an empty HOME on
every core `nproc` gives (`DROKEEP_JOBS=N` caps it) and prints `UNMET.md`, the list of figures not yet
met. Test files run side by side (pytest-xdist, one file per worker), so each test file keeps its own
run folders under `build/`.

The same steps by hand: `python -m drokeep <command> [--spec FILE] [--out DIR] [--jobs N]`, with
commands `build drc lvs pex vectors lib views block xor figures all`. Each first checks the spec (a bad
field: one line naming it, exit 2, nothing written) and the kit (missing or unknown: `nokit`, exit 3).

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
Liberty is characterised on (the upper bound of the parasitics); klayout-pex 2.5D (pinned 0.6.12, in a
venv of its own, `.kpex`, made from Debian's Python 3.13 since it needs 3.12 or newer) gives the lower
bound, and a test checks the clk-to-out of the two brackets the extracted delay. Nothing is substituted.
Debian packages `.ci/run` installs: make, git, ca-certificates, python3, python3-venv.

## Where things land

- `build/` (git-ignored): `gds/` slice, column and abutment-array GDS; `cdl/` the filled hand CDLs;
  `drc/<cell>[_flat]/`, `lvs/<cell>/` the kit's reports; `pex/` the extracted column; `vectors/` the
  ngspice runs; `block/` the OpenROAD block and its sign-off; `xor/report.txt` the kit-cell XOR.
- Committed views, rewritten by `make` only when their text changes: `lef/drokeep.lef`,
  `lib/drokeep_typ_1p20V_25C.lib`, `lib/drokeep_slow_1p08V_125C.lib`, `verilog/drokeep.v`,
  `doc/dk_col4_conv.md`.
- `UNMET.md`: figures not yet met.
