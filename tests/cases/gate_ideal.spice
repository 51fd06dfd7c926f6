* Clock-gate stand-in: ideal logic, 30 nA from VIN with REG high and 10 nA with REG low

.include gate_parts.spice

.subckt tahboost_gate VIN VSS CLK OUTP OUTN REG CLKG CLKC
xlatch VIN VSS CLK OUTP OUTN REG hold ideal_latch
bclkg CLKG VSS v = max(v(CLK), v(hold))
bclkc CLKC VSS v = v(REG) > 0.5*v(VIN) ? v(CLK) : 0
bsupply VIN VSS i = v(REG) > 0.5*v(VIN) ? 30n : 10n
.ends
