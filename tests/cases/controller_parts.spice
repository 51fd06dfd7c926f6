* Controller stand-in: 10 nA from VIN, 1 nA from VOUT at 1.1 V, and CLKG low
* for 300 ns of every 1 us cycle

.subckt tahboost_reg VIN VOUT VSS CLK REG CLKG
iin VIN VSS 10n
rdiv VOUT VSS 1.1g
rclk CLK VSS 1meg
rreg REG VSS 1meg
vclkg CLKG VSS pulse(0.55 0 600n 1p 1p 300n 1u)
.ends

.subckt tahboost_nog VIN VSS CLK P1 P1D P2B
rclk CLK VSS 1meg
rp1 P1 VSS 1meg
rp1d P1D VSS 1meg
rp2b P2B VSS 1meg
.ends
