# UNMET: figures not yet met

The one list of figures Drokeep does not yet meet. CI prints it at the end of every run. A test may be
skipped only by naming a row of this table; nothing else is skipped.

| figure | target | measured | why |
|---|---|---|---|
| keeper width by the documents' method (linear-region current = Ioff x Wpd at the output noise limit, fast-N/slow-P corner) | sized from this kit's models | chosen value: W 0.30 um, L 0.26 um (keeper ratio 0.112 typ, 0.117 slow with the v2 legs of 1.5 um) | the sizing method is a later issue |
| output bump with all legs off, inputs at a stated noise voltage | below the output noise limit, typ and slow | not measured | a later issue (noise bench on the extracted column) |
| UGDN (unity-gain DC noise) of the column | stated per keeper | not measured | a later issue |
| hold test: all legs leaking at the hot fast-NMOS corner, DYN above the inverter trip point through evaluation | holds | not measured | a later issue |
| the case c-bench-netlist-order's deck as given (its own `.options ... abstol=1e-15`) on its order_a.spice | d19 = 228.0 ps, as on order_b.spice | ngspice 45 stops: `Timestep too small; time = 2e-14 ... trouble with node "voff#branch"`, exit 1 (tests/test_netlist_order.py, an expected failure) | the deck's own abstol lies at the resolution of VOFF's current at the first time step, so convergence hangs on the order of the netlist's lines; every input of that run (deck, netlist, the kit's .spiceinit, ngspice) comes from the case, so no change of the project reaches it. The decks the project writes use abstol=1e-12 and give 228.0 ps on both orders |
