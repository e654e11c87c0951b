# UNMET: figures not yet met

The one list of figures Drokeep does not yet meet. CI prints it at the end of every run. A test may be
skipped only by naming a row of this table; nothing else is skipped.

| figure | target | measured | why |
|---|---|---|---|
| keeper width by the documents' method (linear-region current = Ioff x Wpd at the output noise limit, fast-N/slow-P corner) | sized from this kit's models | chosen value: W 0.30 um, L 0.26 um (keeper ratio 0.112 typ, 0.117 slow with the v2 legs of 1.5 um) | the sizing method is a later issue |
| output bump with all legs off, inputs at a stated noise voltage | below the output noise limit, typ and slow | not measured | a later issue (noise bench on the extracted column) |
| UGDN (unity-gain DC noise) of the column | stated per keeper | not measured | a later issue |
| hold test: all legs leaking at the hot fast-NMOS corner, DYN above the inverter trip point through evaluation | holds | not measured | a later issue |
| dk_col32_conv: Liberty, LEF, Verilog timing (specify), datasheet and its place in the routed block | every view, as dk_col4_conv | DRC, LVS, both extractions and the vector check pass; its Verilog module is function only; no Liberty, LEF macro, datasheet or block | the next issue (columns with every view in one library and one block) |
| 20- and 32-leg columns beside the paper's delay/power table | N = 20, 32 in the datasheets | dk_col32_conv built and benched (doc/performance.md); no 20-leg column; no datasheet beside the paper's table | the next issue |
