* lib_setup_fall: bench written apart from drokeep.char for the Liberty's setup_rising fall_constraint of one
* A pin and one B pin (any legs of any column).
* The datum's leg is on through the precharge (datum and partner 1); the datum falls and must leave early
* enough that OUT stays under 10 % of VDD through the evaluation (no false evaluate).  Per pin: a column
* with the fall at the offset *_IN (must pass) and one at *_OUT (must fail).
* Setup x: the datum's 50 % point lies x before CLK's rising 50 % point (x < 0: after it).
* Filled in by the test: MODEL TEMP VDD SLEW DSLEW LOAD A_IN A_OUT B_IN B_OUT (ns, pF), CELL and the node
* lists PINS_AI PINS_AO PINS_BI PINS_BO (as in lib_setup_rise.sp).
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
.param vdd={{VDD}} slew={{SLEW}} dslew={{DSLEW}} cl={{LOAD}}
.param ain={{A_IN}} aout={{A_OUT}} bin={{B_IN}} bout={{B_OUT}}
.param tr={slew/0.6*1n} dtr={dslew/0.6*1n} tc=1.5n
VON on 0 {vdd}
VOFF off 0 0
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 {tc-tr/2} 0 {tc+tr/2} {vdd})
VAI ai 0 PWL(0 {vdd} {tc-ain*1n-dtr/2} {vdd} {tc-ain*1n+dtr/2} 0)
VAO ao 0 PWL(0 {vdd} {tc-aout*1n-dtr/2} {vdd} {tc-aout*1n+dtr/2} 0)
VBI bi 0 PWL(0 {vdd} {tc-bin*1n-dtr/2} {vdd} {tc-bin*1n+dtr/2} 0)
VBO bo 0 PWL(0 {vdd} {tc-bout*1n-dtr/2} {vdd} {tc-bout*1n+dtr/2} 0)
XAI {{PINS_AI}} {{CELL}}
XAO {{PINS_AO}} {{CELL}}
XBI {{PINS_BI}} {{CELL}}
XBO {{PINS_BO}} {{CELL}}
CAI outai 0 {cl*1p}
CAO outao 0 {cl*1p}
CBI outbi 0 {cl*1p}
CBO outbo 0 {cl*1p}
.tran 1p 3.5n 0 5p
.meas tran pk_ai max v(outai) from={tc-tr/2} to=3.5n
.meas tran pk_ao max v(outao) from={tc-tr/2} to=3.5n
.meas tran pk_bi max v(outbi) from={tc-tr/2} to=3.5n
.meas tran pk_bo max v(outbo) from={tc-tr/2} to=3.5n
.end
