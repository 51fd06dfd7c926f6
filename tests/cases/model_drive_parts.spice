* Stand-ins for the model's drive bench, for a 1 MHz clock

* phases
* P1 high from 80 to 560 ns, P1D from 140 to 550 ns, P2B low from 620 ns to
* 40 ns into the next cycle. The supply gives 30 nA and 100 fC a cycle.
.subckt tahboost_nog VIN VSS CLK P1 P1D P2B
vp1 P1 VSS pulse(0 0.55 80n 1p 1p 480n 1u)
vp1d P1D VSS pulse(0 0.55 140n 1p 1p 410n 1u)
vp2b P2B VSS pulse(0.55 0 620n 1p 1p 420n 1u)
isteady VIN VSS 30n
ipulse VIN VSS pulse(0 1u 300n 1n 1n 99n 1u)
.ends

* drivers and gates
* VIN gives 20 nA and 1 pC a cycle, C1T 0.5 pC and VOUT 0.25 pC, so 1.77 pC in
* all at 1 MHz. C1B takes 2 uA, which must not count.
.subckt tahboost_core VIN VOUT VSS C1T C1B C2T C2B P1 P1D P2B
isteady VIN VSS 20n
idrive VIN VSS pulse(0 10u 200n 1n 1n 99n 1u)
itop C1T VSS pulse(0 5u 600n 1n 1n 99n 1u)
iout VOUT VSS pulse(0 2.5u 700n 1n 1n 99n 1u)
iground C1B VSS 2u
.ends
