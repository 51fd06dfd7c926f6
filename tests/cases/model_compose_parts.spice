* Stand-in parts for the model bench's composition

* the cell's own copy, 1 MOhm, which the netlist's 2 MOhm replaces
.subckt tahboost_core a b
r1 a b 1meg
.ends

* a part that is no cell, 1 MOhm, which stays
.subckt kept a b
r1 a b 1meg
.ends
