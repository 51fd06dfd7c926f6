* Clock-gate stand-in: HOLD jumps to VIN for 100 ns in the middle of the phase 2
* of cycle 1, while CLKG still follows the latch

.include gate_parts.spice

.subckt tahboost_gate VIN VSS CLK OUTP OUTN REG CLKG CLKC
xlatch VIN VSS CLK OUTP OUTN REG latch ideal_latch
vbump bump VSS pwl(0 0 {1.75/fclk} 0 {1.75/fclk + 1n} {vdd} {1.75/fclk + 100n} {vdd} {1.75/fclk + 101n} 0)
bhold hold VSS v = max(v(latch), v(bump))
bclkg CLKG VSS v = max(v(CLK), v(latch))
bclkc CLKC VSS v = v(REG) > 0.5*v(VIN) ? v(CLK) : 0
bsupply VIN VSS i = v(REG) > 0.5*v(VIN) ? 30n : 10n
.ends
