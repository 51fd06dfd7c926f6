* Converter stand-in without P1 and P1D, 1 MHz clock

.include stand_in_parts.spice

.subckt tahboost VIN VOUT VSS CLK REG

iin VIN VSS 6u
rclk CLK VSS 1meg

* P2B low from 50 ns to 500 ns of every cycle
vp2b P2B VSS pulse(0.55 0 50n 10n 10n 440n 1u)

* output dip
* The dip is 200 mV deep up to 4 us, 40 mV up to 6 us and 20 mV after that.
* Each dip falls for 100 ns, stays down for 100 ns and recovers over 300 ns.
vdip dip VSS pulse(0 1 200n 100n 300n 100n 1u)
bout VOUT VSS v = 1.5 - (time < 4e-6 ? 0.2 : (time < 6e-6 ? 0.04 : 0.02))*v(dip)

* gates slow up to 6 us
xcore VSS core_stub slow_until=6e-6

* COUT is a plain capacitor of the value the bench assumes at tt. The wire load
* is made large, so that its current left out of the sums shows in the figures.
cout VOUT VSS 300p
cwire_vout VOUT VSS 40p

rc1t C1T VSS 1meg
rc2t C2T VSS 1meg


.ends
