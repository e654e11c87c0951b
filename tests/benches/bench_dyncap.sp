* bench_dyncap: bench written apart from drokeep.char for tests/test_bench.py.  Small-signal capacitance of
* DYN of one dk_col4_conv in evaluate (CLK high, every A and B low, 8 fF on OUT): DYN held by a source at
* VDD - 25 mV (the middle of the bench's 50 mV step) with a 1 V AC part; C = -Im(I) / (2 pi f) at 1 MHz.
* Beside it, the output inverter alone (sizes filled in from the netlist by the test), its gate held the
* same way, its drain on its own 8 fF: the gate part.
* Filled in by the test: MODEL TEMP VDD PW PL NW NL (inverter widths and lengths, um).
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}}

VSUP vdd 0 {vdd}
VCK clk 0 {vdd}
*  pins:  CLK A0 A1 A2 A3 B0 B1 B2 B3 OUT VDD VSS
X1        clk 0  0  0  0  0  0  0  0  out vdd 0 dk_col4_conv
CL out 0 8f
VDYN x1.dyn 0 DC {vdd-0.025} AC 1

XP gout g vdd vdd sg13_lv_pmos w={{PW}}u l={{PL}}u ng=1
XN gout g 0 0 sg13_lv_nmos w={{NW}}u l={{NL}}u ng=1
CG gout 0 8f
VG g 0 DC {vdd-0.025} AC 1

.control
ac lin 1 1e6 1e6
let cdyn = -imag(i(vdyn)) / (2 * pi * 1e6)
let cgate = -imag(i(vg)) / (2 * pi * 1e6)
echo "DKM cdyn = $&cdyn"
echo "DKM cgate = $&cgate"
.endc
.end
