* clk_pulse: bench of pin CLK's shortest pulses and period (the Liberty's min_pulse_width
* and min_period), written apart from drokeep.char.
* Copies of one column side by side, each with its own CLK wave and data inputs: the test writes each
* copy's sources, instance, load and measures into COPIES (tests/test_pulse.py says what each copy is).
* Every OUT carries LOAD, the Liberty's largest load; every copy shares the supplies.
* Filled in by the test: MODEL TEMP VDD TSTOP (ns) COPIES.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
* abstol 1e-12 A: at the first time steps a source's current is a difference of terms C*V/dt,
* resolved to about 1e-15 A per 0.1 pF on its node; a tolerance at that floor made convergence
* hang on the order of the netlist's lines.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17
.include dut.spice
VON on 0 {{VDD}}
VOFF off 0 0
VDD vdd 0 {{VDD}}
VSS vss 0 0
{{COPIES}}
.tran 1p {{TSTOP}}n 0 5p
.end
