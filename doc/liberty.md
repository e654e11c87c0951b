# The column's CLK->OUT arc in Liberty: combinational or edge arcs

Issue 7, item 4.  A domino column's OUT rises on the CLK rise (evaluate, when a leg is on) and falls on
the CLK fall (precharge).  Its Liberty can say so in two ways, with the same four tables:

| model | timing groups on pin OUT, related_pin CLK |
|---|---|
| combinational (today's lib/) | one group: `timing_type : combinational; timing_sense : positive_unate;` holding cell_rise, rise_transition, cell_fall, fall_transition |
| edge (the block's stand-in Liberty, drokeep/flow/block.py `standin_cell`) | `timing_type : rising_edge;` holding cell_rise and rise_transition (evaluate), and `timing_type : falling_edge;` holding cell_fall and fall_transition (precharge) |

**Decision: the edge model.**  OpenSTA times the paths through the column on the same clock edges with
the same numbers under both models, but only the edge model makes OUT what it is, a clocked output: under
the combinational arc OUT carries the clock (a clock used as data) into the kit latch's data pin, the
column's CLK is no register clock pin (so OpenSTA never checks the column's min_period and
min_pulse_width), and OpenROAD counts every column's OUT net among the clock nets.
The block flow ran to the end without a crash with either model in every run below (15 whole flows:
5 router seeds per model, and 5 more edge runs before OR_K was set; 40 reruns of the CTS stage, 20 per
model); the one CTS SIGSEGV seen with the combinational model before this issue was not reproduced, so
the flows are evidence that the edge model is safe, not that the combinational one crashes.

Everything here is reproducible:

    python -m drokeep.flow.clkout rewrite edge lib/drokeep_typ_1p20V_25C.lib /tmp/typ_edge.lib  # the rewrite
    python -m drokeep.flow.clkout sta [--corner slow]                                           # (a)
    python -m drokeep.flow.block --or-seed N                                                    # (b)

`drokeep.flow.clkout` rewrites a Liberty's CLK->OUT arcs into either model: it finds, on pin OUT, every
timing group related to CLK, takes the four tables by their kind (whatever group holds them) and writes
them, unchanged, into the groups of the other model; nothing else of the file changes
(tests/test_block.py checks the round trip on the committed Liberty and refuses arcs of neither model).
The rewritten copies are for experiments only: lib/ is the Liberty writer's (drokeep/char).

## (a) OpenSTA on the block's own structure

Netlist: `drokeep.flow.clkout.experiment_verilog`, the block's circuit (`block.verilog_text`) for its
first column, dk_col4_conv: four A and four B launch flops (sg13g2_dfrbpq_1) on the inverted clock, the
column on clk, the kit latch sg13g2_dlhq_1 with GATE = clk capturing OUT, and the output flop; behind a
two-level clock tree (u_ckroot feeds u_ckcol, which clocks the column, and u_ckreg, which clocks the
latch, the output flop and the clock inverter), so that launch and capture share a buffer and the
clock's propagated latency, the derates (0.95 / 1.05) and the clock reconvergence pessimism (CRPR) all
show.  SDC: the block's (`block.sdc_text`: 5 ns, uncertainty 50 ps), propagated clocks.  Reports:
`report_checks -format full_clock_expanded -fields {slew capacitance} -digits 4`, setup
(`-path_delay max`) and hold (`-path_delay min`), `-through u_col4/OUT -to u_col4_lat/D`, and the latch
to the output flop; `get_property <pin> clocks` and `is_register_clock`; OpenROAD's
`sta::find_clk_nets` (the nets OpenROAD takes for clock nets) on the same netlist.

| | edge, typ | combinational, typ | edge, slow | combinational, slow |
|---|---|---|---|---|
| setup startpoint | u_col4 (rising edge-triggered flip-flop clocked by clk) | clk (clock source 'clk') | u_col4 (rising edge-triggered ...) | clk (clock source 'clk') |
| setup: launched / captured | clk rise 0 / latch opens, clk rise 0 | clk rise 0 / clk rise 0 | rise 0 / rise 0 | rise 0 / rise 0 |
| setup slack (latch) | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| actual / max time borrow | 0.1713 / 2.3992 ns | 0.1713 / 2.3992 ns | 0.2463 / 2.3372 ns | 0.2463 / 2.3372 ns |
| CRPR credited (setup) | 0.0101 ns | 0.0101 ns | 0.0139 ns | 0.0139 ns |
| hold startpoint | u_col4 (falling edge-triggered flip-flop clocked by clk) | clk (clock source 'clk') | u_col4 (falling edge-triggered ...) | clk (clock source 'clk') |
| hold: launched / captured | clk fall 2.5 / latch closes, clk fall 2.5 | fall 2.5 / fall 2.5 | fall 2.5 / fall 2.5 | fall 2.5 / fall 2.5 |
| hold slack | 0.1341 | 0.1341 | 0.2491 | 0.2491 |
| latch -> output flop: launched / captured, slack | rise 0 / rise 5.0, 4.5184 | the same | rise 0 / rise 5.0, 4.2513 | the same |
| clocks at u_col4/OUT and u_col4_lat/D | none | clk, clk | none | clk, clk |
| u_col4/CLK a register clock pin | yes | no | yes | no |
| OpenROAD clock nets | ck0 ck_col ck_reg clk clk_n | the same and **col4_out** | | |
| the column's own min_period / min_pulse_width on CLK checked (`report_check_types -min_period -min_pulse_width`) | yes | **no** | yes | **no** |
| check_setup -verbose | nothing | nothing | nothing | nothing |

What this shows:

- **The edges.**  Both models launch the setup path on the CLK rise (OUT rises with cell_rise after the
  evaluate edge) and capture it at the latch's opening edge, the same rise, with the latch borrowing the
  arrival (0.17 ns typ, 0.25 ns slow, of 2.34-2.40 ns it may borrow: half the period less the latch's
  setup and the uncertainty).  Both launch the hold path on the CLK fall (OUT falls with cell_fall after
  the precharge edge) and check it against the latch's closing edge, the same fall.  These are the right
  edges: the latch is open while CLK is high, OUT is valid from the evaluate edge until the precharge,
  and the precharge must not reach the latch before it has closed.  The combinational arc gets them by
  its positive unateness (CLK rise -> OUT rise, CLK fall -> OUT fall), so the numbers agree to the last
  digit, CRPR included, and what the latch borrowed it passes on to its output flop alike.
- **What OUT is.**  With the combinational arc the clock propagates through the column: OpenSTA has clk
  at OUT and at the latch's D pin, starts the path at the clock source ("clk (clock source 'clk')"), a
  clock used as data, and the column's CLK is not a register clock pin (the column is not a sequential
  cell to it, only its A/B setup and hold checks are).  OpenROAD's `find_clk_nets` then lists the
  column's OUT net (col4_out) among the clock nets.  With the edge arcs the column is a clocked cell: CLK
  is a register clock pin, the path starts at the column "rising/falling edge-triggered", OUT carries no
  clock and OpenROAD takes it for a data net.
- **The column's clock limits.**  OpenSTA checks min_period and min_pulse_width only on a register clock
  pin.  With the combinational arc the column's CLK is none, so the min_period and min_pulse_width that
  item 3 adds to it are never checked: a copy of the typ Liberty with min_period 1.2 ns and
  min_pulse_width 0.40 / 0.50 ns on dk_col4_conv's CLK, clocked at 0.9 ns, reports nothing for the
  column with the combinational arc, and both its period (-0.30 ns) and its low pulse (-0.05 ns) with
  the edge arcs.  The block sign-off's pulse check (and item 3's "OpenSTA reports a violation on a block
  clocked faster") needs the edge arcs.
- Nothing else differs: check_setup is silent for both, and the A/B setup (CLK rise) and hold (CLK fall)
  checks are the same.

So the edges and the borrow are right in both; the edge model is right for the right reason, does not
turn a data net into a clock net, and is the only one under which the column's own clock limits are
checked at all.  The tests `test_with_edge_arcs_out_is_a_column_output_launched_on_
evaluate_and_precharge` and `test_with_a_combinational_arc_opensta_times_out_as_the_clock_used_as_data`
(tests/test_block.py) rerun this at both corners on whichever model lib/ holds (the rewrite makes the
other one); `test_with_a_combinational_arc_opensta_checks_no_min_period_or_pulse_width_of_the_column`
shows the skipped clock limits.

## (b) The block flow with five router seeds

`python -m drokeep.flow.block --or-seed N` (or the block spec's `or_seed`, default -1 = unset) writes
`OR_SEED = N` into the flow's config.mk, which ORFS's detail_route.tcl passes to `detailed_route
-or_seed`.  Before this issue the flow took whatever OR_SEED the caller's environment held, unrecorded,
and a new value did not rerun anything (ORFS does not track it); now the seed is in config.mk, a new
seed reruns the whole flow from synthesis, and an OR_SEED or OR_K in the environment is dropped.

**OR_SEED alone does nothing.**  The first five runs (edge model, seeds 1-5, OR_K unset; each ran to
the end with no crash and every sign-off check met) gave a bit-identical routed database: ORFS logged the same 5_2_route.odb hash (1529eafa9280) in all five, the
same 3171 vias and the same sign-off reports byte for byte.  The router shuffles its net order only with
OR_K > 0; with `OR_K = 1.0` (as ORFS's own util/genMassive.py sets it beside OR_SEED) seeds 1 and 2 gave
3180 and 3182 vias and different databases.  The flow therefore writes `OR_K = 1.0` with every seed.
The runs in the table below are with OR_K = 1.0.

Each run is a whole fresh flow (synthesis to 6_final, 2 cores, NUM_CORES=2) on this worktree's lib/
rewritten to the model (`clkout rewrite`; restored with `git checkout lib/` afterwards), then the
sign-off STA (sta.tcl: OpenRCX parasitics per corner; the worst setup and hold margin over every
endpoint, where a latch that borrows counts the borrow it may still take; check_setup, the limits, the
pulse widths, the power grid).  "crash": any `Signal 11`, `SIGSEGV`, `Segmentation`, `Stack trace` or
`core dumped` in any stage log.

Worst setup: the least margin over every endpoint (a flop's slack; for a latch that borrows, the
borrow it may still take); worst hold: the least hold slack.  Every run ended at 6_report with 0
detailed-route violations left and every sign-off STA check empty.  The worst setup endpoint is a
launch flop's D (u_col16_fa1, u_col16_fa11, u_col16_fb0 or u_col20_fa10), the worst hold one a col4
input (u_col4/A2 edge, u_col4/A1 combinational); no latch is the worst: each could still borrow at
least 1.8 ns more.

| model | OR_SEED | stage reached | crash | router DRC left | vias | worst setup typ / slow (ns) | worst hold typ / slow (ns) | largest latch borrow (ns, slow corner) | check_setup, limits, pulse, power grid, STA warnings | OUT nets among OpenROAD's clock nets | flow (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| edge | 1 | 6_report (done) | none | 0 | 3180 | 1.6450 / 1.7179 | 0.1157 / 0.2013 | 0.5356 | all empty | none (212 clock nets) | 138 |
| edge | 2 | 6_report (done) | none | 0 | 3182 | 1.6390 / 1.7076 | 0.1155 / 0.2010 | 0.5347 | all empty | none (212 clock nets) | 129 |
| edge | 3 | 6_report (done) | none | 0 | 3200 | 1.6425 / 1.7136 | 0.1147 / 0.1995 | 0.5365 | all empty | none (212 clock nets) | 135 |
| edge | 4 | 6_report (done) | none | 0 | 3187 | 1.6471 / 1.7240 | 0.1167 / 0.2031 | 0.5323 | all empty | none (212 clock nets) | 132 |
| edge | 5 | 6_report (done) | none | 0 | 3180 | 1.6424 / 1.7136 | 0.1155 / 0.2010 | 0.5344 | all empty | none (212 clock nets) | 143 |
| combinational | 1 | 6_report (done) | none | 0 | 3126 | 1.6542 / 1.7371 | 0.1150 / 0.2005 | 0.5352 | all empty | col16_out, col20_out, col32_out, col4_out, col8_out (217 clock nets) | 123 |
| combinational | 2 | 6_report (done) | none | 0 | 3144 | 1.6545 / 1.7356 | 0.1129 / 0.1980 | 0.5371 | all empty | col16_out, col20_out, col32_out, col4_out, col8_out (217 clock nets) | 135 |
| combinational | 3 | 6_report (done) | none | 0 | 3132 | 1.6521 / 1.7297 | 0.1151 / 0.2006 | 0.5355 | all empty | col16_out, col20_out, col32_out, col4_out, col8_out (217 clock nets) | 114 |
| combinational | 4 | 6_report (done) | none | 0 | 3141 | 1.6552 / 1.7356 | 0.1117 / 0.1973 | 0.5357 | all empty | col16_out, col20_out, col32_out, col4_out, col8_out (217 clock nets) | 120 |
| combinational | 5 | 6_report (done) | none | 0 | 3140 | 1.6555 / 1.7355 | 0.1148 / 0.2002 | 0.5372 | all empty | col16_out, col20_out, col32_out, col4_out, col8_out (217 clock nets) | 117 |

The router seed moves the numbers by a few ps (vias 3180-3200 edge, 3126-3144 combinational): routing
differs from seed to seed (a different 5_2_route.odb hash in each run).  The two models part earlier,
at timing-driven global placement (3_3_place_gp gives a different database), so the two models'
numbers differ by more than the seeds' do; that difference is no sign of either being better.  Every
combinational run has all five column OUT nets (col4_out ... col32_out) among OpenROAD's clock nets, as
in (a); no edge run has any.

The seed runs stop at the sign-off STA (no LVS or DRC per seed).  tests/test_block.py in full (the flow
with the spec's seed, the kit's DRC flat and LVS of the merged GDS, every sign-off check, the column
wiring and every endpoint constrained) passed with each model's Liberty: 225 tests, 254 s with the edge
arcs, 247 s with the combinational arc (one worker, 2 cores).

CTS, where the SIGSEGV was seen, is deterministic here: every run of a model logged the same
4_1_cts.odb hash (edge 1d32a0dfe1e0, combinational 8a71b52943e0), since the seed acts only after it.
So that any run-to-run variation (threads) got more chances, the CTS stage was also rerun 20 times on
the placed block of each model (`make clean_cts do-cts`, NUM_CORES=2): 20 of 20 reruns ended normally
for each model (exit 0, no crash line, and the same 4_1_cts.odb hash every time).

## Why the edge model, in short

1. OpenSTA: the right launch and capture edges and the right latch borrow with either model (a); the
   tables and the numbers are the same.
2. Only the edge model keeps the clock out of the data path: no clock used as data, OUT a data net to
   OpenROAD (not in its list of clock nets), the column a clocked cell with CLK a register clock pin,
   as the stand-in Liberty the block used before characterisation already had it.
3. Only with the edge model does OpenSTA check the column's min_period and min_pulse_width (item 3):
   with the combinational arc they are silently skipped.
4. The flow: 5 of 5 seeds with the edge model ran to the end with every sign-off check met and no
   crash, as did 20 CTS reruns (b).  No run of either model crashed, so (b) is no evidence against the
   combinational arc; (2) and (3) decide.

What the lead's Liberty writer needs for it (drokeep/char, not changed here): on pin OUT, a `timing ()`
group `related_pin : "CLK"; timing_type : rising_edge;` with cell_rise and rise_transition, and one with
`timing_type : falling_edge;` with cell_fall and fall_transition (no timing_sense: an edge arc has
none); OUT's internal_power stays as it is.  drokeep/flow/block.py and tests/test_block.py read either
model (nothing there looks an arc up by its timing_type).

## Also found on the way (block sign-off)

- `report_check_types -violators` leaves out a pin past its limit by less than OpenSTA's fuzzy
  tolerance (1e-15 in SI units): a 0.2002 pF load against the 0.2 pF limit was not listed, 0.201 pF
  was; `-verbose` (the worst pin of each check, compared exactly) reports even 0.00001 pF over.  The
  sign-off's limit check (`block.limits_tcl`) now prints both and fails on any VIOLATED line.
- OpenSTA checks the least of the SDC's limit and the library's default: the kit Liberty's
  `default_max_fanout : 8` made the spec's `max_fanout: 16` a figure nobody checked (16 loads on a kit
  buffer were reported against 8).  The block spec now says 8, and a test keeps every spec limit at or
  under the kit's defaults.
- The sign-off now also runs `report_check_types -min_pulse_width -min_period -violators` (the kit
  flops' and latch's own min_pulse_width today; the columns' min_pulse_width and min_period once the
  Liberty has them with the edge arcs, see (a)) and fails on any line it prints.
