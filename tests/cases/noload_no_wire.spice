* No-load stand-in without the VOUT wire capacitance, 1 MHz clock

.include stand_in_parts.spice

.subckt tahboost VIN VOUT VSS CLK REG

iin VIN VSS 20u
rclk CLK VSS 1meg

* output falls by 25 mV every cycle
vout VOUT VSS pwl(0 1.7 8u 1.5)

xcore VSS peak_core vdd1_peak=1.7 vout_peak=1.62

cout VOUT VSS 300p

rc1t C1T VSS 1meg
rc2t C2T VSS 1meg

.ends
