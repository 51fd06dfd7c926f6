* Clock-gate stand-in: CLKG stays at VIN, so no cycle has a phase 2

.include gate_parts.spice

.subckt tahboost_gate VIN VSS CLK OUTP OUTN REG CLKG CLKC
xlatch VIN VSS CLK OUTP OUTN REG hold ideal_latch
bclkg CLKG VSS v = v(VIN)
bclkc CLKC VSS v = v(REG) > 0.5*v(VIN) ? v(CLK) : 0
bsupply VIN VSS i = v(REG) > 0.5*v(VIN) ? 30n : 10n
.ends
