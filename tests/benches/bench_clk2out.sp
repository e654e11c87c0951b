* bench_clk2out: hand-written bench for tests/test_bench.py.  Four dk_col4_conv columns on one CLK, one
* per leg: column Xi measures leg i after a cycle in which its dk_pd2 partner p (1, 0, 3, 2) discharges DYN.
* Cycle 1 (0-2 ns): every input low, CLK rises at 1 ns.  Cycle 2 (2-4 ns): the partner's inputs rise at
* 2.5 ns (the middle of the precharge), CLK rises at 3 ns.  Cycle 3 (4-6 ns): at 4.5 ns the partner's
* inputs fall and leg i's rise; CLK rises at 5 ns: that is the edge measured, the second rise of OUT.
* CLK 80 ps 20-80 % (linear 0-100 % ramp of 80/0.6 ps), 8 fF on OUT.
* Filled in by the test: MODEL TEMP VDD.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}} tr={80p/0.6}

VSUP vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {1n-tr/2} {tr} {tr} {1n-tr} 2n)
* the partner's inputs: high from 2.5 ns to 4.5 ns; the measured leg's: high from 4.5 ns
VPART part 0 PWL(0 0 {2.5n-tr/2} 0 {2.5n+tr/2} {vdd} {4.5n-tr/2} {vdd} {4.5n+tr/2} 0)
VLEG leg 0 PWL(0 0 {4.5n-tr/2} 0 {4.5n+tr/2} {vdd})

*  pins:  CLK A0   A1   A2   A3   B0   B1   B2   B3   OUT  VDD VSS
X0        clk leg  part 0    0    leg  part 0    0    out0 vdd 0 dk_col4_conv
X1        clk part leg  0    0    part leg  0    0    out1 vdd 0 dk_col4_conv
X2        clk 0    0    leg  part 0    0    leg  part out2 vdd 0 dk_col4_conv
X3        clk 0    0    part leg  0    0    part leg  out3 vdd 0 dk_col4_conv
C0 out0 0 8f
C1 out1 0 8f
C2 out2 0 8f
C3 out3 0 8f

.tran 1p 6.5n 0 1p
* CLK's third rise is the measured evaluate (OUT's second rise); OUT's first fall follows CLK's second fall
.meas tran r0 trig v(clk) val={vdd/2} rise=3 targ v(out0) val={vdd/2} rise=2
.meas tran r1 trig v(clk) val={vdd/2} rise=3 targ v(out1) val={vdd/2} rise=2
.meas tran r2 trig v(clk) val={vdd/2} rise=3 targ v(out2) val={vdd/2} rise=2
.meas tran r3 trig v(clk) val={vdd/2} rise=3 targ v(out3) val={vdd/2} rise=2
.meas tran f0 trig v(clk) val={vdd/2} fall=2 targ v(out0) val={vdd/2} fall=1
.end
