* Regulated stand-in with no load: one transfer at 5.5 us and idle cycles after it, 1 MHz clock

.include regulated_parts.spice

.subckt tahboost VIN VOUT VSS CLK REG

* input: 1 uA idle and 10 uA more from 5.6 to 6.4 us, with the transfer
iidle VIN VSS 1u
itransfer VIN VSS pulse(0 10u 5.6u 1n 1n 0.8u 1)
rclk CLK VSS 1meg
rreg REG VSS 1meg

* P2B low for 400 ns from 5.5 us only: falls through 0.275 V at 5.505 us
vp2b P2B VSS pulse(0.55 0 5.5u 10n 10n 400n 1)

* output: 1.2 V, up by 30 mV from 5.505 us over 100 ns, then down by 1 mV a microsecond
bout VOUT VSS v = time < 5.505u ? 1.2 : (time < 5.605u ? 1.2 + 0.3e6*(time - 5.505u) : 1.23 - 1e3*(time - 5.605u))
cwire_vout VOUT VSS 40p

xcore C1T VSS node_stub
rc2t C2T VSS 1meg
xreg VOUT VSS reg_stub

.ends
