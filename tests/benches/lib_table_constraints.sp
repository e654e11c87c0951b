* lib_table_constraints: bench written apart from drokeep.char for the setup and hold tables of one column at
* one corner: probes of single data pins at given offsets, every CLK slew, in one run.  Written apart from
* drokeep.char; it includes the same column netlist.  Every probe is a column of its own with the datum
* on the probed pin, its partner input at 1 and every other input 0, OUT on the middle load; the data
* ramp has the constraint tables' data slew (DSLEW), CLK the probe's slew.  The edge of CLK that counts
* has its 50 % point at TC for every probe; the run ends at TSTOP, at least 0.8 ns after the last edge.
* The test runs one deck per constraint kind and CLK slew: copies whose edges lie close together (a
* deck's time steps serve every copy in it; copies with edges far apart would share each other's).
* Block RISE (setup_rising rise_constraint, and its references): CLK rises at tc; the datum rises with
*   its 50 % point X before tc (X = 0.8 ns: the reference, a datum well before CLK).  Result d_K: CLK
*   50 % to OUT 50 % rise.  The test passes a probe whose delay is at most 10 % over its reference's.
* Block FALL (setup_rising fall_constraint): the datum's leg is on through the precharge; CLK rises at
*   tc and the datum falls with its 50 % point X before tc (X < 0: after it).  Result pk_K: OUT's peak
*   from the start of CLK's ramp on; the test passes a probe whose peak stays under the output noise
*   limit (no false evaluate).
* Block HOLD (hold_falling rise_constraint): from a settled evaluation (the DC point with CLK high, the
*   datum's leg off, OUT low, the dynamic nodes high), CLK falls at tc and the datum rises with its
*   50 % point X after tc (X < 0: before it).  Result pk_K: OUT's peak over the whole run; passes under
*   the output noise limit.
* Filled in by the test: MODEL TEMP VDD CELL DSLEW (ns) LOAD (pF) TC TSTOP (ns); per item K (tag), SLEW (CLK, ns),
* X (ns), PINS (nodes in the .subckt order: CLK on c_K, the datum on d_K, OUT on o_K) and, for HOLD,
* NODESET (OUT low, the dynamic nodes high).
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
* itl1: the DC point of a dozen held evaluations (HOLD) takes Newton more than the default 100 iterations
* abstol 1e-12 A: at the first time steps a source's current is a difference of terms C*V/dt,
* resolved to about 1e-15 A per 0.1 pF on its node; a tolerance at that floor made convergence
* hang on the order of the netlist's lines.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17 itl1=500
.include dut.spice
.param vdd={{VDD}} dtr={{{DSLEW}}*1n/0.6} cl={{{LOAD}}*1p} tc={{TC}}n tstop={{TSTOP}}n
VON on 0 {vdd}
VOFF off 0 0
VDD vdd 0 {vdd}
VSS vss 0 0
*@each RISE
.param tr_{{K}}={{{SLEW}}*1n/0.6}
VC_{{K}} c_{{K}} 0 PWL(0 0 {tc-tr_{{K}}/2} 0 {tc+tr_{{K}}/2} {vdd})
VD_{{K}} d_{{K}} 0 PWL(0 0 {tc-({{X}})*1n-dtr/2} 0 {tc-({{X}})*1n+dtr/2} {vdd})
X_{{K}} {{PINS}} {{CELL}}
C_{{K}} o_{{K}} 0 {cl}
.meas tran d_{{K}} trig v(c_{{K}}) val={vdd/2} rise=1 targ v(o_{{K}}) val={vdd/2} rise=1
*@end
*@each FALL
.param tr_{{K}}={{{SLEW}}*1n/0.6}
VC_{{K}} c_{{K}} 0 PWL(0 0 {tc-tr_{{K}}/2} 0 {tc+tr_{{K}}/2} {vdd})
VD_{{K}} d_{{K}} 0 PWL(0 {vdd} {tc-({{X}})*1n-dtr/2} {vdd} {tc-({{X}})*1n+dtr/2} 0)
X_{{K}} {{PINS}} {{CELL}}
C_{{K}} o_{{K}} 0 {cl}
.meas tran pk_{{K}} max v(o_{{K}}) from={tc-tr_{{K}}/2} to={tstop}
*@end
*@each HOLD
.param tr_{{K}}={{{SLEW}}*1n/0.6}
VC_{{K}} c_{{K}} 0 PWL(0 {vdd} {tc-tr_{{K}}/2} {vdd} {tc+tr_{{K}}/2} 0)
VD_{{K}} d_{{K}} 0 PWL(0 0 {tc+({{X}})*1n-dtr/2} 0 {tc+({{X}})*1n+dtr/2} {vdd})
X_{{K}} {{PINS}} {{CELL}}
C_{{K}} o_{{K}} 0 {cl}
.nodeset {{NODESET}}
.meas tran o0_{{K}} find v(o_{{K}}) at=0
.meas tran pk_{{K}} max v(o_{{K}}) from=0 to={tstop}
*@end
.tran 1p {tstop} 0 {{TMAX}}
.end
