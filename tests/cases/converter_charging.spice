* Converter stand-in whose output is still charging, 1 MHz clock

.include stand_in_parts.spice

.subckt tahboost VIN VOUT VSS CLK REG

iin VIN VSS 60u
rclk CLK VSS 1meg
vp2b P2B VSS pulse(0.55 0 50n 10n 10n 440n 1u)

* output rises by 25 mV every cycle
vout VOUT VSS pwl(0 1.3 8u 1.5)

* gates slow from 6 us
xcore VSS core_stub slow_from=6e-6 slow_until=1

cout VOUT VSS 300p
cwire_vout VOUT VSS 40p

xphases P1 P1D C1T C2T VSS phase_stub

.ends
