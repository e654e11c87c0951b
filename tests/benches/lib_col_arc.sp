* lib_col_arc: bench for one CLK->OUT arc of any column (cell_rise, cell_fall and both
* transitions at one index point), written apart from drokeep.char.
* One column with one leg on (its A and B = 1 from the start, every other input 0; the test names the
* leg): CLK rises at t1 (evaluate, OUT rises) and falls at t2 (precharge, OUT falls).  50 % delays,
* 20-80 % transitions, CLK a linear ramp whose 20-80 % time is SLEW.
* Filled in by the test: MODEL TEMP VDD SLEW (ns) LOAD (pF), CELL and PINS (the column's pins in its
* .subckt order: CLK on clk, the leg's A and B on `on`, every other input on `off`, then out vdd vss).
* Largest time step 5 ps, as the lib_table benches: against 2 ps, dk_col32_conv's clk-to-out moved by
* 0.02 ps, a setup probe's by 0.03 ps and a hold probe's OUT peak by 0.11 mV (the ds_*.sp benches, same decks
* but for the step); test_char.py gives the same verdicts at both.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
* abstol 1e-12 A: at the first time steps a source's current is a difference of terms C*V/dt,
* resolved to about 1e-15 A per 0.1 pF on its node; a tolerance at that floor made convergence
* hang on the order of the netlist's lines.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17
.include dut.spice
.param vdd={{VDD}} slew={{SLEW}} cl={{LOAD}}
.param tr={slew/0.6*1n} t1=1n t2=3.5n
VON on 0 {vdd}
VOFF off 0 0
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t2-tr/2} {vdd} {t2+tr/2} 0)
X1 {{PINS}} {{CELL}}
C1 out 0 {cl*1p}
.tran 1p 5n 0 5p
.meas tran d_rise trig v(clk) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran d_fall trig v(clk) val={vdd/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran t_rise trig v(out) val={0.2*vdd} rise=1 targ v(out) val={0.8*vdd} rise=1
.meas tran t_fall trig v(out) val={0.8*vdd} fall=1 targ v(out) val={0.2*vdd} fall=1
.end
