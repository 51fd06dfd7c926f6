* Parts shared by the switch stand-ins

* SWvdd gate, a fixed lag under its node while C1T and VOUT are held equal (phase
* 2 at no load), and 0.2 V further under it with 20 mV across SWvout (phase 2, on)
.subckt gate_stub gate node c1t vout vss lag=0
bgate gate vss v = v(node) - {lag} - 10*(v(c1t) - v(vout))
.ends

* every terminal draws current, so that no on-resistance divides by zero
.subckt terminal_loads vin vout c1t c1b c2t c2b vss
rvin vin vss 1meg
rvout vout vss 1meg
rc1t c1t vss 1meg
rc1b c1b vss 1meg
rc2t c2t vss 1meg
rc2b c2b vss 1meg
.ends
