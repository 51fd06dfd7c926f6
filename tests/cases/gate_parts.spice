* Parts shared by the clock-gate stand-ins

* phase-generator load
.subckt tahboost_nog VIN VSS CLK P1 P1D P2B
cclk CLK VSS 30f
rp1 P1 VSS 1meg
rp1d P1D VSS 1meg
rp2b P2B VSS 1meg
.ends

* decision latch
* HOLD moves only while CLK is above 90 % of VIN. OUTP below 20 % of VIN sets it
* when OUTN and REG are high, and OUTN below 20 % or REG low resets it, each
* within about 1 ns.
.subckt ideal_latch VIN VSS CLK OUTP OUTN REG HOLD
bhold VSS HOLD i = (v(CLK) > 0.9*v(VIN) ? 5m : 0)*(
+ (v(REG) > 0.5*v(VIN) && v(OUTP) < 0.2*v(VIN) && v(OUTN) > 0.5*v(VIN) ? v(VIN) - v(HOLD) : 0)
+ - (v(OUTN) < 0.2*v(VIN) || v(REG) < 0.5*v(VIN) ? v(HOLD) : 0))
chold HOLD VSS 1p
.ends
