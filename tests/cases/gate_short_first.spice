* Clock-gate stand-in: the phase 2 of cycle 1 starts 0.4 and that of cycle 3
* 0.2 of half a period late

.include gate_parts.spice

* CLK crosses VIN/2 10 ns after each half period. A trim pulse holds CLKG high
* and ends over 1 ns, so CLKG crosses VIN/2 0.5 ns after its last point but one.
.subckt tahboost_gate VIN VSS CLK OUTP OUTN REG CLKG CLKC
xlatch VIN VSS CLK OUTP OUTN REG hold ideal_latch
vtrim trim VSS pwl(0 0
+ {1.5/fclk - 50n} 0 {1.5/fclk - 49n} {vdd} {(1.5 + 0.2)/fclk + 9.5n} {vdd} {(1.5 + 0.2)/fclk + 10.5n} 0
+ {3.5/fclk - 50n} 0 {3.5/fclk - 49n} {vdd} {(3.5 + 0.1)/fclk + 9.5n} {vdd} {(3.5 + 0.1)/fclk + 10.5n} 0)
bclkg CLKG VSS v = max(max(v(CLK), v(hold)), v(trim))
bclkc CLKC VSS v = v(REG) > 0.5*v(VIN) ? v(CLK) : 0
bsupply VIN VSS i = v(REG) > 0.5*v(VIN) ? 30n : 10n
.ends
