* Phase-generator stand-in with both dead times positive, 1 MHz clock

.include nog_parts.spice

* P2B crosses 0.275 V at 620 ns (falling) and 40 ns, P1 at 80 ns and 530 ns,
* P1D at 140 ns and 550 ns of every cycle
.subckt tahboost_nog VIN VSS CLK P1 P1D P2B
rclk CLK VSS 1meg
vp2b P2B VSS pulse(0.55 0 610n 20n 40n 390n 1u)
vp1 P1 VSS pulse(0 0.55 70n 20n 20n 430n 1u)
vp1d P1D VSS pulse(0 0.55 120n 40n 40n 370n 1u)
xsupply VIN VSS supply_stub
.ends
