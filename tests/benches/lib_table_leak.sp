* lib_table_leak: bench for the leakage of one column's data states at one corner, one state after another
* on one copy of the column (tests/lib_bench_util.py leak_run: the worst data state of each leakage `when`).
* Written apart from drokeep.char; it includes the same column netlist (dut.spice).
* CLK and every A and B input on a source of its own.  For each state the .control block sets every input
* source (`alter`) to the state's level and takes the DC operating point.  ngspice expands the column's
* devices once per run, not once per state: that expansion is most of a DC run (0.3 s of 0.31 s for one
* dk_col32_conv), and twelve states took 0.67 s here against 3.75 s as twelve copies in one deck, with
* every current equal to the sixth digit.
* Leakage = VDD * current drawn from VDD.  Results: id_S (A out of VDD), is_S (A into VSS), o_S (OUT, V).
* Filled in by the test: MODEL TEMP VDD CELL, CLK (its level, V), SOURCES (one `V_<pin> <node> 0 0` line
* an input), PINS (the copy's nodes in the .subckt order), NODESET (OUT and the dynamic nodes at the
* bench state's levels) and, per state, S (its name) and ALTER (one `alter V_<pin> = <V>` line an input).
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.options abstol=1e-15 gmin=1e-15
.include dut.spice
.param vdd={{VDD}}
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 {{CLK}}
{{SOURCES}}
X1 {{PINS}} {{CELL}}
C1 out 0 1f
.nodeset {{NODESET}}
.control
*@each STATE
{{ALTER}}
op
let id_{{S}} = -i(VDD)
let is_{{S}} = i(VSS)
let o_{{S}} = v(out)
echo "DKM id_{{S}} = $&id_{{S}}"
echo "DKM is_{{S}} = $&is_{{S}}"
echo "DKM o_{{S}} = $&o_{{S}}"
*@end
.endc
.end
