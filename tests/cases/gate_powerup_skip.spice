* Clock-gate stand-in that comes up in skip: HOLD follows VIN while VIN is under
* 0.5 V, and then nothing resets it while the comparator outputs sit high

.include gate_parts.spice

.subckt tahboost_gate VIN VSS CLK OUTP OUTN REG CLKG CLKC
xlatch VIN VSS CLK OUTP OUTN REG hold ideal_latch
bpowerup VSS hold i = v(VIN) < 0.5 ? 0.1m*(v(VIN) - v(hold)) : 0
bclkg CLKG VSS v = max(v(CLK), v(hold))
bclkc CLKC VSS v = v(REG) > 0.5*v(VIN) ? v(CLK) : 0
bsupply VIN VSS i = v(REG) > 0.5*v(VIN) ? 30n : 10n
.ends
