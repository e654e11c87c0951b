* lib_table_dc: bench for one column's DC states at one corner: the leakage of the fixed states below,
* and the DC currents that the energy of each edge leaves out (the state that follows the edge).  (The
* leakage search over data states runs on lib_table_leak.sp.)
* Written apart from drokeep.char; it includes the same column netlist (dut.spice).
* One column per state, each on its own supplies, at the DC operating point; the fixed states:
*   PRE     precharged: CLK = 0, every input 0
*   EOFF    evaluating with every leg off: CLK = 1, every input 0, OUT low (the keeper loop holds
*           either level: started where an evaluation leaves it, OUT low and the dynamic nodes high)
*   EON     evaluating with leg 0 on: CLK = 1, A0 = B0 = 1, OUT high
*   and, after the arc's edges, EON<leg> and PREON<leg> with that leg alone on (lib_bench_util.arc_states)
* Leakage = VDD * current drawn from VDD.  Results: id_S (A out of VDD), is_S (A into VSS), o_S (OUT, V).
* Filled in by the test: MODEL TEMP VDD CELL, PINS_S (nodes in the .subckt order) and NODESET.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.options abstol=1e-15 gmin=1e-15
.include dut.spice
.param vdd={{VDD}}
VON on 0 {vdd}
VOFF off 0 0
*@each STATE
VDD_{{S}} vdd_{{S}} 0 {vdd}
VSS_{{S}} vss_{{S}} 0 0
X_{{S}} {{PINS}} {{CELL}}
C_{{S}} out_{{S}} 0 1f
*@end
.nodeset {{NODESET}}
.control
op
*@each STATE
let id_{{S}} = -i(VDD_{{S}})
let is_{{S}} = i(VSS_{{S}})
let o_{{S}} = v(out_{{S}})
echo "DKM id_{{S}} = $&id_{{S}}"
echo "DKM is_{{S}} = $&is_{{S}}"
echo "DKM o_{{S}} = $&o_{{S}}"
*@end
.endc
.end
