* No-load stand-in whose output is still discharging, 1 MHz clock

.include stand_in_parts.spice

.subckt tahboost VIN VOUT VSS CLK REG

iin VIN VSS 20u
rclk CLK VSS 1meg

* output falls by 25 mV every cycle
vout VOUT VSS pwl(0 1.7 8u 1.5)

xcore VSS peak_core vdd1_peak=1.7 vout_peak=1.62

cout VOUT VSS 300p
cwire_vout VOUT VSS 40p

* C1T peaks at 6 us, after a spike before the window
vc1t C1T VSS pwl(0 1.55 2u 1.55 2.01u 2.5 2.1u 2.5 2.11u 1.55 6u 1.55 6.01u 1.75 6.1u 1.75 6.11u 1.55)
rc2t C2T VSS 1meg

.ends
