* lib_table_arcs: bench written apart from drokeep.char for every CLK->OUT entry of one column's Liberty at
* one corner (cell_rise, cell_fall, rise_transition, fall_transition, OUT's rise_power and fall_power) at
* every slew x load point, and for pin CLK's internal power (every CLK slew) and capacitance.  Written apart
* from drokeep.char; it includes the same column netlist (dut.spice).
* Block POINT, one item per slew x load point and leg: one column with that one leg on (its A and B at 1
*   from the start, every other input 0) on its own CLK source, supplies and OUT load; CLK rises with
*   its 50 % point at t1 (evaluate: OUT rises) and falls at t2 = t1 + 2.5 ns (precharge: OUT falls).
* Block CLOCK: the same CLK on a column with every leg off (OUT stays low).
* The test runs one deck per CLK slew and leg, its loads (and, in one leg's deck, the CLOCK copy):
* copies whose edges coincide share their time steps.
* Conventions (the kit's Liberty): 50 % in to 50 % out delays, 20-80 % transitions, a linear CLK ramp
* whose 20-80 % time is the slew (0-100 % in slew / 0.6).  The charge each supply moves is integrated
* over two windows of 2.5 ns, each from 20 ps before its CLK ramp starts (the windows tile the run);
* the test turns charges into energies.  A CLK copy's clock source charge over its own 0-100 % ramps
* is pin CLK's capacitance.
* i(V) flows into a source's + node: VDD's delivered charge is -integral, VSS's sunk charge +integral.
* Filled in by the test: MODEL TEMP VDD CELL TMAX; per item K (tag), SLEW (ns), LOAD (pF), PINS (the
* column's nodes in its .subckt order: CLK on clk_K, the leg's A and B on on, OUT on out_K, VDD on vdd_K,
* VSS on vss_K).
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
* abstol 1e-12 A: at the first time steps a source's current is a difference of terms C*V/dt,
* resolved to about 1e-15 A per 0.1 pF on its node; a tolerance at that floor made convergence
* hang on the order of the netlist's lines.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17
.include dut.spice
.param vdd={{VDD}} t1=0.6n t2=3.1n win=2.5n
* the last window (fastest slew) ends at t2 - 20 ps + win, under 5.6 ns
.param tstop=5.6n
VON on 0 {vdd}
VOFF off 0 0
*@each POINT
.param tr_{{K}}={{{SLEW}}*1n/0.6}
VCLK_{{K}} clk_{{K}} 0 PWL(0 0 {t1-tr_{{K}}/2} 0 {t1+tr_{{K}}/2} {vdd} {t2-tr_{{K}}/2} {vdd} {t2+tr_{{K}}/2} 0)
VDD_{{K}} vdd_{{K}} 0 {vdd}
VSS_{{K}} vss_{{K}} 0 0
X_{{K}} {{PINS}} {{CELL}}
C_{{K}} out_{{K}} 0 {{{LOAD}}*1p}
.meas tran dr_{{K}} trig v(clk_{{K}}) val={vdd/2} rise=1 targ v(out_{{K}}) val={vdd/2} rise=1
.meas tran df_{{K}} trig v(clk_{{K}}) val={vdd/2} fall=1 targ v(out_{{K}}) val={vdd/2} fall=1
.meas tran tr_{{K}} trig v(out_{{K}}) val={0.2*vdd} rise=1 targ v(out_{{K}}) val={0.8*vdd} rise=1
.meas tran tf_{{K}} trig v(out_{{K}}) val={0.8*vdd} fall=1 targ v(out_{{K}}) val={0.2*vdd} fall=1
.meas tran qde_{{K}} integ i(VDD_{{K}}) from={t1-tr_{{K}}/2-20p} to={t1-tr_{{K}}/2-20p+win}
.meas tran qse_{{K}} integ i(VSS_{{K}}) from={t1-tr_{{K}}/2-20p} to={t1-tr_{{K}}/2-20p+win}
.meas tran qdp_{{K}} integ i(VDD_{{K}}) from={t2-tr_{{K}}/2-20p} to={t2-tr_{{K}}/2-20p+win}
.meas tran qsp_{{K}} integ i(VSS_{{K}}) from={t2-tr_{{K}}/2-20p} to={t2-tr_{{K}}/2-20p+win}
*@end
*@each CLOCK
.param tr_{{K}}={{{SLEW}}*1n/0.6}
VCLK_{{K}} clk_{{K}} 0 PWL(0 0 {t1-tr_{{K}}/2} 0 {t1+tr_{{K}}/2} {vdd} {t2-tr_{{K}}/2} {vdd} {t2+tr_{{K}}/2} 0)
VDD_{{K}} vdd_{{K}} 0 {vdd}
VSS_{{K}} vss_{{K}} 0 0
X_{{K}} {{PINS}} {{CELL}}
C_{{K}} out_{{K}} 0 {{{LOAD}}*1p}
.meas tran qcr_{{K}} integ i(VCLK_{{K}}) from={t1-tr_{{K}}/2} to={t1+tr_{{K}}/2}
.meas tran qcf_{{K}} integ i(VCLK_{{K}}) from={t2-tr_{{K}}/2} to={t2+tr_{{K}}/2}
.meas tran qde_{{K}} integ i(VDD_{{K}}) from={t1-tr_{{K}}/2-20p} to={t1-tr_{{K}}/2-20p+win}
.meas tran qse_{{K}} integ i(VSS_{{K}}) from={t1-tr_{{K}}/2-20p} to={t1-tr_{{K}}/2-20p+win}
.meas tran qdp_{{K}} integ i(VDD_{{K}}) from={t2-tr_{{K}}/2-20p} to={t2-tr_{{K}}/2-20p+win}
.meas tran qsp_{{K}} integ i(VSS_{{K}}) from={t2-tr_{{K}}/2-20p} to={t2-tr_{{K}}/2-20p+win}
.meas tran pk_{{K}} max v(out_{{K}}) from=0 to={tstop}
*@end
.tran 1p {tstop} 0 {{TMAX}}
.end
