* lib_table_pincap: bench for the input capacitance (rise and fall) of every data pin of one
* column at one corner.  Written apart from drokeep.char; it includes the same column netlist.
* Block PIN, one item per data pin: one column precharged (CLK = 0: when data change in use) with the
* pin's partner input at 1 (B<i> for A<i>, A<i> for B<i>) and every other input 0; the pin ramps up with
* its 50 % point at t1 and down at t2 = t1 + 1.5 ns (FOOT floats in precharge and settles slowly: the
* edges are far enough apart for the fall to start from a settled node), at the middle CLK slew of the
* spec.  Capacitance = charge the pin's source delivers over its own 0-100 % ramp / VDD (the kit's
* convention, checked on sg13g2_inv_1 by kit_inv1.sp).  OUT, on the middle load, must stay low.
* Filled in by the test: MODEL TEMP VDD CELL SLEW (ns) LOAD (pF) TMAX NODESET (OUT low, the dynamic nodes
* high: the precharged DC point); per item K (tag) and PINS (nodes in
* the .subckt order: the pin on p_K, its partner on `on`, OUT on out_K).
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
* abstol 1e-12 A: at the first time steps a source's current is a difference of terms C*V/dt,
* resolved to about 1e-15 A per 0.1 pF on its node; a tolerance at that floor made convergence
* hang on the order of the netlist's lines.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17
.include dut.spice
.param vdd={{VDD}} tr={{{SLEW}}*1n/0.6} t1={0.1n+tr/2} t2={t1+1.5n} tstop={t2+tr/2+10p}
VON on 0 {vdd}
VOFF off 0 0
VDD vdd 0 {vdd}
VSS vss 0 0
*@each PIN
VP_{{K}} p_{{K}} 0 PWL(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t2-tr/2} {vdd} {t2+tr/2} 0)
X_{{K}} {{PINS}} {{CELL}}
C_{{K}} out_{{K}} 0 {{{LOAD}}*1p}
.meas tran qr_{{K}} integ i(VP_{{K}}) from={t1-tr/2} to={t1+tr/2}
.meas tran qf_{{K}} integ i(VP_{{K}}) from={t2-tr/2} to={t2+tr/2}
.meas tran pk_{{K}} max v(out_{{K}}) from=0 to={tstop}
*@end
.nodeset {{NODESET}}
.tran 1p {tstop} 0 {{TMAX}}
.end
