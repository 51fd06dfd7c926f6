* tahboost_reg: pulse-skipping controller

.include ../build/tahboost_ref.spice
.include ../build/tahboost_div.spice
.include ../build/tahboost_cmp.spice
.include ../build/tahboost_gate.spice

.subckt tahboost_reg VIN VOUT VSS CLK REG CLKG

xref VIN VSS VREF tahboost_ref
xdiv VOUT VSS VDIV tahboost_div
xcmp VIN VSS CLKC VDIV VREF OUTP OUTN tahboost_cmp
xgate VIN VSS CLK OUTP OUTN REG CLKG CLKC tahboost_gate

* wire loads
* The controller is not drawn. About 100 um of metal 1 and 2 joins its cells at
* 0.05 fF/um, and the two comparator inputs are routed alike, so that the
* kickback lands alike on both.
cwire_vref VREF VSS 5f
cwire_vdiv VDIV VSS 5f
cwire_outp OUTP VSS 5f
cwire_outn OUTN VSS 5f
cwire_clkc CLKC VSS 5f

.ends
