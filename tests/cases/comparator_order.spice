* Comparator stand-in with the slower measured cycles in the other order, 1 MHz clock

* As comparator_known.spice, with OUTP now the slower output and the
* slower cycle of each output first.
.subckt tahboost_cmp VIN VSS CLK INP INN OUTP OUTN
* 20 nA to VSS, and 1 uA for 100 ns of every cycle from 0.6 us
rsupply VIN VSS 25meg
isupply VIN VSS pulse(0 1u 0.6u 1n 1n 99n 1u)
vgate_p gate_p VSS pwl(0 0 0.7050u 0 0.7150u 1 1.0300u 1 1.0400u 0 1.7050u 0 1.7150u 1 2.0300u 1
+ 2.0400u 0 2.9050u 0 2.9150u 1 3.0750u 1 3.0850u 0 3.7050u 0 3.7150u 1 4.0300u 1
+ 4.0400u 0 4.7050u 0 4.7150u 1 5.0300u 1 5.0400u 0 5.7050u 0 5.7150u 1 6.0300u 1
+ 6.0400u 0 6.7050u 0 6.7150u 1 7.0300u 1 7.0400u 0 7.7050u 0 7.7150u 1 8.0300u 1
+ 8.0400u 0 8.8550u 0 8.8650u 1 9.0500u 1 9.0600u 0 9.7050u 0 9.7150u 1 10.0300u 1
+ 10.0400u 0 10.7050u 0 10.7150u 1 11.0300u 1 11.0400u 0 11.7050u 0 11.7150u 1 12.0300u 1
+ 12.0400u 0)
vgate_n gate_n VSS pwl(0 0 0.8250u 0 0.8350u 1 1.0550u 1 1.0650u 0 1.8250u 0 1.8350u 1 2.0550u 1
+ 2.0650u 0 2.8250u 0 2.8350u 1 3.0550u 1 3.0650u 0 3.8250u 0 3.8350u 1 4.0550u 1
+ 4.0650u 0 4.8250u 0 4.8350u 1 5.0550u 1 5.0650u 0 5.6050u 0 5.6150u 1 6.0200u 1
+ 6.0300u 0 6.8250u 0 6.8350u 1 7.0550u 1 7.0650u 0 7.8250u 0 7.8350u 1 8.0550u 1
+ 8.0650u 0 8.8250u 0 8.8350u 1 9.0550u 1 9.0650u 0 9.8250u 0 9.8350u 1 10.0550u 1
+ 10.0650u 0 10.8250u 0 10.8350u 1 11.0550u 1 11.0650u 0 11.6850u 0 11.6950u 1 12.0400u 1
+ 12.0500u 0)
bp OUTP VSS v = v(VIN)*(1 - v(gate_p)*(v(INP) > v(INN)))
bn OUTN VSS v = v(VIN)*(1 - v(gate_n)*(v(INN) > v(INP)))
.ends
