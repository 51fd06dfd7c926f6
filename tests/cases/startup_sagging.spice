* Start-up stand-in: output peaks at 1.6 V and then sags by 2.5 mV per microsecond

.subckt tahboost VIN VOUT VSS CLK REG
rin VIN VSS 1meg
rclk CLK VSS 1meg
vout VOUT VSS pwl(0 0 10u 1.6 150u 1.25)
.ends
