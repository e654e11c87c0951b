* bench_energy: bench written apart from drokeep.char for tests/test_bench.py.  Five dk_col4_conv on their
* own supplies and clocks (PULSE, 2 ns period, CLK 50 % rise at 1 ns + k 2 ns, 80 ps 20-80 %): columns
* 1_0 .. 1_3 each with one leg on all along (leg k on column 1_k: OUT rises and falls every cycle), column
* 2 with every leg off.  Energy per cycle: VDD x the charge a supply delivers from one CLK 50 % rise to the next, in
* the third cycle (5-7 ns).  CLK input: VDD x the charge a column's CLK source delivers from 0.25 ns
* before to 0.5 ns after its rise at 7 ns.
* Filled in by the test: MODEL TEMP VDD.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}} tr={80p/0.6}

V1_0 vdd1_0 0 {vdd}
V1_1 vdd1_1 0 {vdd}
V1_2 vdd1_2 0 {vdd}
V1_3 vdd1_3 0 {vdd}
V2 vdd2 0 {vdd}
VON on 0 {vdd}
VC1_0 clk1_0 0 PULSE(0 {vdd} {1n-tr/2} {tr} {tr} {1n-tr} 2n)
VC1_1 clk1_1 0 PULSE(0 {vdd} {1n-tr/2} {tr} {tr} {1n-tr} 2n)
VC1_2 clk1_2 0 PULSE(0 {vdd} {1n-tr/2} {tr} {tr} {1n-tr} 2n)
VC1_3 clk1_3 0 PULSE(0 {vdd} {1n-tr/2} {tr} {tr} {1n-tr} 2n)
VC2 clk2 0 PULSE(0 {vdd} {1n-tr/2} {tr} {tr} {1n-tr} 2n)
*  pins:  CLK    A0 A1 A2 A3 B0 B1 B2 B3 OUT    VDD    VSS
X1_0      clk1_0 on 0  0  0  on 0  0  0  out1_0 vdd1_0 0 dk_col4_conv
X1_1      clk1_1 0  on 0  0  0  on 0  0  out1_1 vdd1_1 0 dk_col4_conv
X1_2      clk1_2 0  0  on 0  0  0  on 0  out1_2 vdd1_2 0 dk_col4_conv
X1_3      clk1_3 0  0  0  on 0  0  0  on out1_3 vdd1_3 0 dk_col4_conv
X2        clk2   0  0  0  0  0  0  0  0  out2   vdd2   0 dk_col4_conv
C1_0 out1_0 0 8f
C1_1 out1_1 0 8f
C1_2 out1_2 0 8f
C1_3 out1_3 0 8f
C2 out2 0 8f

.tran 1p 7.6n 0 1p
.meas tran q1_0 integ i(V1_0) from=5n to=7n
.meas tran q1_1 integ i(V1_1) from=5n to=7n
.meas tran q1_2 integ i(V1_2) from=5n to=7n
.meas tran q1_3 integ i(V1_3) from=5n to=7n
.meas tran qc1_0 integ i(VC1_0) from=6.75n to=7.5n
.meas tran qc1_1 integ i(VC1_1) from=6.75n to=7.5n
.meas tran qc1_2 integ i(VC1_2) from=6.75n to=7.5n
.meas tran qc1_3 integ i(VC1_3) from=6.75n to=7.5n
.meas tran q2 integ i(V2) from=5n to=7n
.meas tran qc2 integ i(VC2) from=6.75n to=7.5n
.meas tran o1hi_0 max v(out1_0) from=5n to=7n
.meas tran o1lo_0 min v(out1_0) from=5n to=7n
.meas tran o1hi_3 max v(out1_3) from=5n to=7n
.meas tran o1lo_3 min v(out1_3) from=5n to=7n
.end
