# UNMET: what Drokeep does not yet build or meet

The one list of what is not met: every part, cell, proof and fault of the requirement (shared/SPEC.md)
not built or not checked yet, and every figure not met. CI prints it at the end of every run. What is
built and how it is checked is in `doc/requirement.md`, item by item: the two together cover the
requirement (tests/test_requirement.py checks that every item of the requirement is in one or the other).
A test may be skipped only by naming a row of this file; nothing else is skipped. No release while it
holds a row.

## Parts, cells, proofs and faults not built

| row | requirement | what is missing |
|---|---|---|
| rate-sensing head | part 1's fourth central slice: the head with the rate-sensing keeper (keeper M1, feedback M2, precharge M3, subthreshold reference M4 on VBIAS, shutoffs M5 and M6), R_ref = a*R_dynon + b*R_dynleak, I_ref = R_ref*C_ref; VBIAS and the keeper reference on their own Metal3 track; the proof "R_ref lies between R_dynleak and R_dynon at every corner" | no `dk_head_rsk` slice, CDL or spec, so no column with it (every column is `*_conv`); the Metal3 line each head row keeps for VBIAS is reserved and blocked in the LEF, but nothing runs on it; R_ref, I_ref and the rates are not extracted |
| keeper sizing | keeper width from the linear-region current = Ioff x Wpd at the output noise limit, designed at the fast-NMOS/slow-PMOS corner, with Ioff and the rates from this kit's models | the keeper is a chosen value: W 0.30 um, L 0.26 um (keeper ratio 0.112 typ, 0.117 slow with the v2 legs of 1.5 um); only C_dyn is extracted (doc/performance.md) |
| output bump | proof: output bump with all legs off and the inputs at a stated noise voltage, typ and slow, on the extracted column | not measured (no noise bench on the extracted column); setup fall and hold use the output noise limit `vout_noise`, but no figure of the bump with every leg off is given |
| UGDN | proof: UGDN (unity-gain DC noise) of the column, per keeper | not measured |
| hold test | proof: with all legs leaking at the hot fast-NMOS corner, the dynamic node stays above the output inverter trip point through the evaluation window | not measured (the Liberty's `hold` is a data-input constraint, not this test) |
| fault, sense node contact | fault that must fail: the only contact on the sense node removed | no such damage: the sense node is the rate-sensing keeper's, which is not built; CI removes contacts on other nodes (the inverter's input, leg A0's gate, the keeper feedback via, the footer's jumper via) |
| fault, VBIAS onto VDD | fault that must fail: VBIAS moved onto VDD | no such damage: no cell carries VBIAS |
| next release | part 2: conditional keeper (weak PK1, delayed strong PK2 via inverter chain and NAND), leakage-replica current-mirror keeper with a shared bias slice, voltage-regulated static keeper, dual keeper against charge sharing, clock driver, tie and fill slices, up to 20 cells | none built |
| Monte Carlo | part 3 and its proof: a make target over the kit's MOS mismatch parameters, 200 samples per keeper at 20 and 32 legs (20 in CI), reporting the failing fraction and the delay spread per keeper | none built |
| CI time | CI ends within 60 minutes, on the smallest machine CI may run on (2 cores) | not on 2 cores of this machine's kind, where the time depends on how fast the host runs: at 180d5ec, with the host quiet, the char step alone took 728 s (1447 s of ngspice CPU) and the tests 2733 s (`make pytest JOBS=2` under `taskset -c 0,1`), 61 minutes with the set-up; at 07a0d15, with the host slower, the char step took 1137 s (2258 s of ngspice CPU for the same runs) and the whole `.ci/run` 4673 s, 78 minutes (README.md, "CI's time"). About half of each ngspice run here is ngspice setting up the kit's device subcircuits (sg13_lv_nmos and sg13_lv_pmos bring their model cards into every device, in every run); sharing one set-up among the probes of a search is not built. Every CI run prints its time against the limit (`.ci/within`); while this row stands, a run past it does not fail |

## Figures not met

None: every target of the column specs is met (doc/performance.md, `make bench`).

## Cases that fail

A given case whose run fails stays in the tests as an expected failure that names its row here.

| case | expected | what comes out | why |
|---|---|---|---|
| the case c-bench-netlist-order's deck as given (its own `.options ... abstol=1e-15`) on its order_a.spice | d19 = 228.0 ps, as on order_b.spice | ngspice 45 stops: `Timestep too small; time = 2e-14 ... trouble with node "voff#branch"`, exit 1 (tests/test_netlist_order.py, an expected failure) | the deck's own abstol lies at the resolution of VOFF's current at the first time step, so convergence hangs on the order of the netlist's lines; every input of that run (deck, netlist, the kit's .spiceinit, ngspice) comes from the case, so no change of the project reaches it. The decks the project writes use abstol=1e-12 and give 228.0 ps on both orders |
