* Start-up stand-in: output rises to 1.2 V with an 8 us time constant

.subckt tahboost VIN VOUT VSS CLK REG

rin VIN VSS 1meg
rclk CLK VSS 1meg

* 0.2 V dip at 30 us, so the output crosses 90 % a second time near 31.5 us
vdip dip VSS pwl(0 0 30u 0 31u 0.2 32u 0)
bout VOUT VSS v = 1.2*(1 - exp(-time/8e-6)) - v(dip)

.ends
