* Phase-generator stand-in that leaves P1D undriven, 1 MHz clock

.include nog_parts.spice

.subckt tahboost_nog VIN VSS CLK P1 P1D P2B
rclk CLK VSS 1meg
vp2b P2B VSS pulse(0.55 0 610n 20n 40n 390n 1u)
vp1 P1 VSS pulse(0 0.55 70n 20n 20n 430n 1u)
xsupply VIN VSS supply_stub
.ends
