* lib_hold: bench written apart from drokeep.char for the Liberty's hold_falling rise_constraint of one A pin
* and one B pin (any legs of any column).
* CLK rises at ta (evaluate, the datum's leg off: OUT stays low) and falls at tc, 3 ns later (the
* evaluation settles: at 125 C the bound still moves by ps up to about 2 ns, by under 0.5 ps from 2 to
* 5 ns); the datum (partner 1) rises near CLK's fall and must cause no OUT glitch above 10 % of VDD.  Per pin: a column with the rise
* at the offset *_IN (must pass) and one at *_OUT (must fail).
* Hold x: the datum's 50 % point lies x after CLK's falling 50 % point (x < 0: before it).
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
.param tr={slew/0.6*1n} dtr={dslew/0.6*1n} ta=0.3n tc=3.3n
VON on 0 {vdd}
VOFF off 0 0
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 {ta-tr/2} 0 {ta+tr/2} {vdd} {tc-tr/2} {vdd} {tc+tr/2} 0)
VAI ai 0 PWL(0 0 {tc+ain*1n-dtr/2} 0 {tc+ain*1n+dtr/2} {vdd})
VAO ao 0 PWL(0 0 {tc+aout*1n-dtr/2} 0 {tc+aout*1n+dtr/2} {vdd})
VBI bi 0 PWL(0 0 {tc+bin*1n-dtr/2} 0 {tc+bin*1n+dtr/2} {vdd})
VBO bo 0 PWL(0 0 {tc+bout*1n-dtr/2} 0 {tc+bout*1n+dtr/2} {vdd})
XAI {{PINS_AI}} {{CELL}}
XAO {{PINS_AO}} {{CELL}}
XBI {{PINS_BI}} {{CELL}}
XBO {{PINS_BO}} {{CELL}}
CAI outai 0 {cl*1p}
CAO outao 0 {cl*1p}
CBI outbi 0 {cl*1p}
CBO outbo 0 {cl*1p}
.tran 1p 4.7n 0 5p
.meas tran pk_ai max v(outai) from={ta-tr/2} to=4.7n
.meas tran pk_ao max v(outao) from={ta-tr/2} to=4.7n
.meas tran pk_bi max v(outbi) from={ta-tr/2} to=4.7n
.meas tran pk_bo max v(outbo) from={ta-tr/2} to=4.7n
.end
