* Controller stand-in with the phase generator only

.subckt tahboost_nog VIN VSS CLK P1 P1D P2B
rclk CLK VSS 1meg
rp1 P1 VSS 1meg
rp1d P1D VSS 1meg
rp2b P2B VSS 1meg
.ends
