* Start-up stand-in: output shorted to VSS

.subckt tahboost VIN VOUT VSS CLK REG
rin VIN VSS 1meg
rclk CLK VSS 1meg
rshort VOUT VSS 1
.ends
