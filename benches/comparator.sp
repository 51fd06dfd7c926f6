* tahboost_cmp clocked comparator: decision time both ways, reset time, quiet current and supply power

.param vdd=0.5 fclk=375k vov=2m vcm=0.31
.csparam vdd={vdd}
.csparam fclk={fclk}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/tahboost_cmp.spice

* supply: 10 Ohm source, 1 nF at the pin
vsupply supply 0 {vdd}
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

* clock at VIN level through 10 kOhm, 20 ns edges
* The first rise comes half a period in, so the run starts in reset.
vclock clock_source 0 pulse(0 {vdd} {0.5/fclk} 20n 20n {0.5/fclk-20n} {1/fclk})
rclock clock_source clk 10k

* inputs: reference and divider nodes, 0.5 pF of MIM each behind 1 MOhm
* INP sits above INN for cycles 0 to 2 and 6 to 8 and below it for 3 to 5 and
* 9 to 11. It steps in the middle of a reset, and only the last cycle of each
* three is measured, about eight time constants after the step.
vref ref_source 0 {vcm}
rref ref_source inn 1meg
xcref inn 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
vdiv div_source 0 pulse({vcm+vov} {vcm-vov} {3.25/fclk} 1n 1n {3/fclk-1n} {6/fclk})
rdiv div_source inp 1meg
xcdiv inp 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

xdut vin 0 clk inp inn outp outn tahboost_cmp

* load: the NAND set-reset latch that holds the decision, on a supply of its own
vlatch latch_vin 0 {vdd}
xq_pull1 q outp latch_vin latch_vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.0933 nrs=0.0933 sa=0 sb=0 sd=0 mult=1 m=1
xq_pull2 q qb latch_vin latch_vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.0933 nrs=0.0933 sa=0 sb=0 sd=0 mult=1 m=1
xq_down1 q outp q_stack 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
xq_down2 q_stack qb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
xqb_pull1 qb outn latch_vin latch_vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.0933 nrs=0.0933 sa=0 sb=0 sd=0 mult=1 m=1
xqb_pull2 qb q latch_vin latch_vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.0933 nrs=0.0933 sa=0 sb=0 sd=0 mult=1 m=1
xqb_down1 qb outn qb_stack 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
xqb_down2 qb_stack q 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1

.ic v(pin)={vdd} v(vin)={vdd} v(inp)={vcm+vov} v(inn)={vcm}
.option method=gear
.tran {0.002/fclk} {12.5/fclk} 0 2n uic

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(vin) i(vpin)
run

let period = 1/fclk
let half = vdd/2
let power = v(vin)*i(vpin)
let lower = (v(outp) + v(outn) - abs(v(outp) - v(outn)))/2

* Each measured cycle must start with both outputs high, and the output that
* must stay high is watched from CLK rising to the middle of the next reset.
* A cycle that breaks either gets an empty window, so its decision measure
* fails, as does one whose output does not fall before CLK falls. Every name
* is used once, so a failed measure leaves no older value behind.

* cycle 2, INP above INN
let start2 = 2.25*period
let stop2 = 3.25*period
meas tran clk_up2 when v(clk)=$&half rise=1 from=$&start2
meas tran clk_down2 when v(clk)=$&half fall=1 from=$&clk_up2
meas tran ready2 min lower from=$&start2 to=$&clk_up2
meas tran other2 min v(outn) from=$&clk_up2 to=$&stop2
let valid2 = (ready2 gt half)*(other2 gt half)
let window2 = valid2*clk_down2 + (1 - valid2)*clk_up2
meas tran fall2 when v(outp)=$&half fall=1 from=$&clk_up2 to=$&window2
meas tran back2 when v(outp)=$&half rise=1 from=$&clk_down2

* cycle 5, INP below INN
let start5 = 5.25*period
let stop5 = 6.25*period
meas tran clk_up5 when v(clk)=$&half rise=1 from=$&start5
meas tran clk_down5 when v(clk)=$&half fall=1 from=$&clk_up5
meas tran ready5 min lower from=$&start5 to=$&clk_up5
meas tran other5 min v(outp) from=$&clk_up5 to=$&stop5
let valid5 = (ready5 gt half)*(other5 gt half)
let window5 = valid5*clk_down5 + (1 - valid5)*clk_up5
meas tran fall5 when v(outn)=$&half fall=1 from=$&clk_up5 to=$&window5
meas tran back5 when v(outn)=$&half rise=1 from=$&clk_down5

* cycle 8, INP above INN
let start8 = 8.25*period
let stop8 = 9.25*period
meas tran clk_up8 when v(clk)=$&half rise=1 from=$&start8
meas tran clk_down8 when v(clk)=$&half fall=1 from=$&clk_up8
meas tran ready8 min lower from=$&start8 to=$&clk_up8
meas tran other8 min v(outn) from=$&clk_up8 to=$&stop8
let valid8 = (ready8 gt half)*(other8 gt half)
let window8 = valid8*clk_down8 + (1 - valid8)*clk_up8
meas tran fall8 when v(outp)=$&half fall=1 from=$&clk_up8 to=$&window8
meas tran back8 when v(outp)=$&half rise=1 from=$&clk_down8

* cycle 11, INP below INN
let start11 = 11.25*period
let stop11 = 12.25*period
meas tran clk_up11 when v(clk)=$&half rise=1 from=$&start11
meas tran clk_down11 when v(clk)=$&half fall=1 from=$&clk_up11
meas tran ready11 min lower from=$&start11 to=$&clk_up11
meas tran other11 min v(outp) from=$&clk_up11 to=$&stop11
let valid11 = (ready11 gt half)*(other11 gt half)
let window11 = valid11*clk_down11 + (1 - valid11)*clk_up11
meas tran fall11 when v(outn)=$&half fall=1 from=$&clk_up11 to=$&window11
meas tran back11 when v(outn)=$&half rise=1 from=$&clk_down11

* supply current once the decision is held, and late in the reset
let from_high = 10.75*period
let to_high = 11*period
let from_low = 11.25*period
let to_low = 11.5*period
meas tran quiet_high avg i(vpin) from=$&from_high to=$&to_high
meas tran quiet_low avg i(vpin) from=$&from_low to=$&to_low

* supply power over ten whole cycles
let from_cycle = 1.5*period
let to_cycle = 11.5*period
meas tran supply avg power from=$&from_cycle to=$&to_cycle

* slower of each pair
let decision2 = fall2 - clk_up2
let decision5 = fall5 - clk_up5
let decision8 = fall8 - clk_up8
let decision11 = fall11 - clk_up11
let release2 = back2 - clk_down2
let release5 = back5 - clk_down5
let release8 = back8 - clk_down8
let release11 = back11 - clk_down11
let decision_p_ns = 1e9*(decision2 + decision8 + abs(decision2 - decision8))/2
let decision_n_ns = 1e9*(decision5 + decision11 + abs(decision5 - decision11))/2
let decision_ns = (decision_p_ns + decision_n_ns + abs(decision_p_ns - decision_n_ns))/2
let release_p = (release2 + release8 + abs(release2 - release8))/2
let release_n = (release5 + release11 + abs(release5 - release11))/2
let reset_ns = 1e9*(release_p + release_n + abs(release_p - release_n))/2
let quiet_na = 1e9*(quiet_high + quiet_low + abs(quiet_high - quiet_low))/2
let supply_nw = 1e9*supply
print decision_ns
print decision_p_ns
print decision_n_ns
print reset_ns
print quiet_na
print supply_nw
.endc

.end
