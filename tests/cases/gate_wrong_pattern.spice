* Clock-gate stand-in: a phase 2 in cycle 5, where a skip is due, and none in
* cycle 7, where a phase 2 is due

.include gate_parts.spice

* Both overrides change while CLK is high, from a quarter period into one cycle
* to a quarter period into the next.
.subckt tahboost_gate VIN VSS CLK OUTP OUTN REG CLKG CLKC
xlatch VIN VSS CLK OUTP OUTN REG hold ideal_latch
vmask mask VSS pwl(0 1 {5.25/fclk} 1 {5.25/fclk + 1n} 0 {6.25/fclk} 0 {6.25/fclk + 1n} 1)
vforce force VSS pwl(0 0 {7.25/fclk} 0 {7.25/fclk + 1n} {vdd} {8.25/fclk} {vdd} {8.25/fclk + 1n} 0)
bclkg CLKG VSS v = max(max(v(CLK), v(hold)*v(mask)), v(force))
bclkc CLKC VSS v = v(REG) > 0.5*v(VIN) ? v(CLK) : 0
bsupply VIN VSS i = v(REG) > 0.5*v(VIN) ? 30n : 10n
.ends
