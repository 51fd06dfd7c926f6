* Regulated stand-in with a transfer every sixth cycle, 1 MHz clock

.include regulated_parts.spice

.subckt tahboost VIN VOUT VSS CLK REG

iin VIN VSS 6u
rclk CLK VSS 1meg
rreg REG VSS 1meg

* P2B low for 400 ns from 1.5 us, every 6 us: falls through 0.275 V at 1.505
* and 7.505 us
vp2b P2B VSS pulse(0.55 0 1.5u 10n 10n 400n 6u)

* output: steps up by 30 mV over 100 ns at each transfer and droops back over
* the next 5.9 us
vsaw saw VSS pulse(0 1 1.505u 100n 5.9u 1p 6u)
bout VOUT VSS v = 1.23 + 0.03*v(saw)
cwire_vout VOUT VSS 40p

xcore C1T VSS node_stub
rc2t C2T VSS 1meg
xreg VOUT VSS reg_stub

.ends
