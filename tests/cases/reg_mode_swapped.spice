* Mode-change stand-in with its shorter clock pulse last, 1 MHz clock

.subckt tahboost VIN VOUT VSS CLK REG first_end=20.8u second_end=40.7u

iin VIN VSS 6u
rclk CLK VSS 1meg
rreg REG VSS 1meg

* phase generator clock: low from 505 ns to 1005 ns of every cycle, skipped in
* cycles 10 to 12, and cut short at first_end and second_end
vbase base VSS pulse(0.55 0 500n 10n 10n 490n 1u)
bclkg clkg VSS v = (time > 10u && time < 13.1u) || (time > {first_end} && time < {first_end} + 400n)
+ || (time > {second_end} && time < {second_end} + 400n) ? 0.55 : v(base)

* output: 1.3 V, with a dip to 1.0 V at 2 us before the settling and to 1.2 V at 30 us
vdip1 dip1 VSS pulse(0 1 2u 10n 10n 100n 100u)
vdip2 dip2 VSS pulse(0 1 30u 10n 10n 100n 100u)
bout VOUT VSS v = 1.3 - 0.3*v(dip1) - 0.1*v(dip2)

* controller nodes that the bench starts from
xreg VOUT VSS reg_stub
rc1t C1T VSS 1meg
rc2t C2T VSS 1meg

.ends

.include regulated_parts.spice
