* Regulated stand-in whose highest node is the SWvout gate, 1 MHz clock

.include regulated_parts.spice

.subckt tahboost VIN VOUT VSS CLK REG

iin VIN VSS 6u
rclk CLK VSS 1meg
rreg REG VSS 1meg

* P2B low for 400 ns from 1.5 us, every 3 us: falls through 0.275 V at 1.505,
* 4.505, 7.505 and 10.505 us
vp2b P2B VSS pulse(0.55 0 1.5u 10n 10n 400n 3u)

* output: steps up by 30 mV over 100 ns at each transfer and droops back over
* the next 2.9 us
vsaw saw VSS pulse(0 1 1.505u 100n 2.9u 1p 3u)
bout VOUT VSS v = 1.23 + 0.03*v(saw)
cwire_vout VOUT VSS 40p

xcore C1T VSS node_stub c1t_peak=1.45 vdd1_peak=1.5 vout_peak=1.62
rc2t C2T VSS 1meg
xreg VOUT VSS reg_stub

.ends
