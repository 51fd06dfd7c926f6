* Start-up stand-in: output still rising at 15 mV per microsecond

.subckt tahboost VIN VOUT VSS CLK REG
rin VIN VSS 1meg
rclk CLK VSS 1meg
vout VOUT VSS pwl(0 0 100u 1.5)
.ends
