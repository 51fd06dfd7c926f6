* Parts shared by the phase-generator stand-ins, for a 1 MHz clock

* core load
.subckt tahboost_core VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B
rp1 P1 VSS 1meg
rp1d P1D VSS 1meg
rp2b P2B VSS 1meg
.ends

* supply draw
* 30 nA steady and 1 uA for 100 ns of every cycle, so 130 nA on average, with
* 500 nA more up to 4 us.
.subckt supply_stub VIN VSS
isteady VIN VSS 30n
ipulse VIN VSS pulse(0 1u 300n 1n 1n 99n 1u)
iearly VIN VSS pwl(0 500n 3.9u 500n 4u 0)
.ends
