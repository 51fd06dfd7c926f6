* tahboost loss table: input energy per cycle split by device dissipation

.param vdd=0.55 iload=2u fclk=250k
.param settle=40 window=20
.csparam vdd={vdd}
.csparam iload={iload}
.csparam fclk={fclk}
.csparam settle={settle}
.csparam window={window}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tahboost.spice

* supply, clock and load as in the converter bench
vsupply supply 0 {vdd}
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

vclock clock_source 0 pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
rclock clock_source clk 10k

xdut vin vout 0 clk 0 tahboost

vload vout load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.2, 1)

* output capacitor current, from a bench copy of COUT as in the converter bench
.param cout={300p*sw_cap_mim_ca/2e-15}
ecout_copy vout_copy 0 vout 0 1
ccout_copy vout_copy 0 {cout}

* bottom plates of C1 and C2
* The capacitor block's schematic has none, so the bench puts the kit's metal-3
* estimate on the DUT's plate nets: 51076 um^2 x 12.37 aF/um^2 + 904 um x 40.99 aF/um.
cbottom1 xdut.c1b 0 0.669p
cbottom2 xdut.c2b 0 0.669p

.ic v(vout)={3*vdd-iload*1e5} v(vout_copy)={3*vdd-iload*1e5} v(xdut.c1t)={vdd} v(xdut.c2t)={vdd} v(vin)={vdd} v(pin)={vdd}
.option method=gear
.tran {0.0025/fclk} {(settle+window)/fclk} uic

.control
set num_threads=1

* probed devices, each after the line of the table it belongs to
* A kit transistor is a subcircuit whose one device is named m plus the kit
* device, and ngspice takes no wildcard in a device probe. A device that changes
* type (SWi1 to pfet_01v8_lvt) or a redrawn phase generator is therefore changed
* in this list and nowhere else. A name that no longer exists stops the run.
set n = msky130_fd_pr__nfet_01v8_lvt
set p = msky130_fd_pr__pfet_01v8_lvt
set devices = ( sw_gnd1 xcore.xswgnd1.$n sw_gnd2 xcore.xswgnd2.$n
+ sw_vdd1 xcore.xswvdd1.xm1.$p sw_vdd2 xcore.xswvdd2.xm1.$p
+ sw_i1 xcore.xswi1.$p sw_i2 xcore.xswi2.$p sw_vout xcore.xswvout.xm1.$p
+ gate_gnd1 xcore.xdrv_gnd1.xp1.$p gate_gnd1 xcore.xdrv_gnd1.xn1.$n gate_gnd1 xcore.xdrv_gnd1.xp2.$p gate_gnd1 xcore.xdrv_gnd1.xn2.$n
+ gate_gnd2 xcore.xdrv_gnd2.xp1.$p gate_gnd2 xcore.xdrv_gnd2.xn1.$n gate_gnd2 xcore.xdrv_gnd2.xp2.$p gate_gnd2 xcore.xdrv_gnd2.xn2.$n
+ gate_i1 xcore.xdrv_i1.xp1.$p gate_i1 xcore.xdrv_i1.xn1.$n gate_i1 xcore.xdrv_i1.xp2.$p gate_i1 xcore.xdrv_i1.xn2.$n
+ gate_i2 xcore.xdrv_i2.xp1.$p gate_i2 xcore.xdrv_i2.xn1.$n gate_i2 xcore.xdrv_i2.xp2.$p gate_i2 xcore.xdrv_i2.xn2.$n
+ gate_vdd1 xcore.xdrv_vdd1.xp1.$p gate_vdd1 xcore.xdrv_vdd1.xn1.$n gate_vdd1 xcore.xdrv_vdd1.xp2.$p gate_vdd1 xcore.xdrv_vdd1.xn2.$n
+ gate_vdd1 xcore.xswvdd1.xm2.$p gate_vdd1 xcore.xswvdd1.xm3.$n
+ gate_vdd2 xcore.xdrv_vdd2.xp1.$p gate_vdd2 xcore.xdrv_vdd2.xn1.$n gate_vdd2 xcore.xdrv_vdd2.xp2.$p gate_vdd2 xcore.xdrv_vdd2.xn2.$n
+ gate_vdd2 xcore.xswvdd2.xm2.$p gate_vdd2 xcore.xswvdd2.xm3.$n
+ gate_vout xcore.xswvout.xm2.$p gate_vout xcore.xswvout.xm3.$n
+ nog xnog.xmp0.$p nog xnog.xmn0.$n nog xnog.xmp1a.$p nog xnog.xmp1b.$p nog xnog.xmn1a.$n nog xnog.xmn1b.$n
+ nog xnog.xmp4a.$p nog xnog.xmp4b.$p
+ nog xnog.xmn4a.$n nog xnog.xmn4b.$n nog xnog.xmp5.$p nog xnog.xmn5.$n nog xnog.xmp6a.$p nog xnog.xmp6b.$p
+ nog xnog.xmn6a.$n nog xnog.xmn6b.$n nog xnog.xmp7.$p nog xnog.xmn7.$n )
set groups = ( sw_gnd1 sw_gnd2 sw_vdd1 sw_vdd2 sw_i1 sw_i2 sw_vout
+ gate_gnd1 gate_gnd2 gate_i1 gate_i2 gate_vdd1 gate_vdd2 gate_vout nog )

save v(vin) i(vpin) v(vout) i(vload) @ccout_copy[i] @c.xdut.cwire_vout[i]
+ v(clk) v(xdut.p1) v(xdut.p1d) v(xdut.p2b) v(xdut.c1b) v(xdut.c2b) v(xdut.c2t)
+ @cbottom1[i] @cbottom2[i]
+ v(xdut.xcore.gate_vout) v(xdut.xcore.gate_gnd1) @c.xdut.xcore.xswvout.xc1.c1[i]
let odd = 1
foreach word $devices
  if odd eq 0
    save @m.xdut.{$word}[id] @m.xdut.{$word}[vds] @m.xdut.{$word}[vbs] @m.xdut.{$word}[ibd] @m.xdut.{$word}[ibs]
  end
  let odd = 1 - odd
end
run

let period = 1/fclk
let start = settle*period
let stop = (settle+window)*period
let half = vdd/2
let to_pj = 1e12/window

* device dissipation
* BSIM4 in ngspice gives the static currents of a device but not its charge
* currents, so each device counts its channel current (always positive, in
* whichever direction it runs) across vds and its two junction currents. The
* charge currents store energy and give it back, and over whole cycles they
* leave only a small part in the remainder.
define dissipation(id, vds, vbs, ibd, ibs) id*abs(vds) + ibd*(vbs - vds) + ibs*vbs

foreach group $groups
  let power_{$group} = 0*time
end
let odd = 1
foreach word $devices
  if odd
    set group = $word
  else
    let power_{$group} = power_{$group} + dissipation(@m.xdut.{$word}[id], @m.xdut.{$word}[vds], @m.xdut.{$word}[vbs], @m.xdut.{$word}[ibd], @m.xdut.{$word}[ibs])
  end
  let odd = 1 - odd
end

* phases
* A switch is on while its own phase signal is asserted: P1 for SWgnd1, P1D for
* SWgnd2, SWvdd1 and SWvdd2, and P2B low for SWi1, SWi2 and SWvout. Dead times
* count as off. The reverse window runs from P2B rising to P1D rising, while
* CLK is high, and covers the dead time and the collapse of C1T.
let phase1 = v(xdut.p1) gt half
let phase1d = v(xdut.p1d) gt half
let phase2 = v(xdut.p2b) lt half
let reverse = (v(clk) gt half)*(1 - phase2)*(1 - phase1d)

* bottom plates
* The plate currents are taken out of the switches that carry them while on:
* the ground switches in phase 1, SWi1 and SWi2 in phase 2.
let plate1 = @cbottom1[i]
let plate2 = @cbottom2[i]
let power_plates_gnd1 = -v(xdut.c1b)*plate1*phase1
let power_plates_gnd2 = -v(xdut.c2b)*plate2*phase1d
let power_plates_i1 = (v(xdut.c2t) - v(xdut.c1b))*plate1*phase2
let power_plates_i2 = (v(vin) - v(xdut.c2b))*(plate1 + plate2)*phase2
let power_plates = power_plates_gnd1 + power_plates_gnd2 + power_plates_i1 + power_plates_i2

* reverse charge
* Charge that SWvout lets back from VOUT in the reverse window runs on through
* C1 and SWgnd1, so its share of the SWgnd1 loss moves to this line as well.
let current_stored = @ccout_copy[i] + @c.xdut.cwire_vout[i]
let current_out = i(vload) + current_stored
let current_back = (abs(current_out) - current_out)/2
let power_reverse_gnd1 = v(xdut.c1b)*current_back*reverse*phase1
let power_reverse = power_sw_vout*reverse + power_reverse_gnd1

* on and off split of each switch
let power_gnd1_on = power_sw_gnd1*phase1 - power_plates_gnd1 - power_reverse_gnd1
let power_gnd1_off = power_sw_gnd1*(1 - phase1)
let power_gnd2_on = power_sw_gnd2*phase1d - power_plates_gnd2
let power_gnd2_off = power_sw_gnd2*(1 - phase1d)
let power_vdd1_on = power_sw_vdd1*phase1d
let power_vdd1_off = power_sw_vdd1*(1 - phase1d)
let power_vdd2_on = power_sw_vdd2*phase1d
let power_vdd2_off = power_sw_vdd2*(1 - phase1d)
let power_i1_on = power_sw_i1*phase2 - power_plates_i1
let power_i1_off = power_sw_i1*(1 - phase2)
let power_i2_on = power_sw_i2*phase2 - power_plates_i2
let power_i2_off = power_sw_i2*(1 - phase2)
let power_vout_on = power_sw_vout*phase2
let power_vout_off = power_sw_vout*(1 - phase2 - reverse)

* kick capacitor of the SWvout gate
let power_kick = (v(xdut.xcore.gate_vout) - v(xdut.xcore.gate_gnd1))*@c.xdut.xcore.xswvout.xc1.c1[i]
let power_gate_vout = power_gate_vout + power_kick

* input, load and output capacitor
let power_in = v(vin)*i(vpin)
let power_load = v(vout)*i(vload)
let power_stored = v(vout)*current_stored
meas tran energy_in integ power_in from=$&start to=$&stop

* energy per cycle over the window
foreach part load stored plates reverse nog
  meas tran energy_{$part} integ power_{$part} from=$&start to=$&stop
end
foreach switch gnd1 gnd2 vdd1 vdd2 i1 i2 vout
  meas tran energy_{$switch}_on integ power_{$switch}_on from=$&start to=$&stop
  meas tran energy_{$switch}_off integ power_{$switch}_off from=$&start to=$&stop
  meas tran energy_{$switch}_gate integ power_gate_{$switch} from=$&start to=$&stop
end

* table in pJ per cycle
let input_pj = energy_in*to_pj
let remainder_pj = input_pj
foreach part load stored plates reverse nog
  let {$part}_pj = energy_{$part}*to_pj
  let remainder_pj = remainder_pj - {$part}_pj
end
foreach switch gnd1 gnd2 vdd1 vdd2 i1 i2 vout
  let {$switch}_on_pj = energy_{$switch}_on*to_pj
  let {$switch}_off_pj = energy_{$switch}_off*to_pj
  let {$switch}_gate_pj = energy_{$switch}_gate*to_pj
  let remainder_pj = remainder_pj - {$switch}_on_pj - {$switch}_off_pj - {$switch}_gate_pj
end
let efficiency_pct = 100*energy_load/(energy_in - energy_stored)

* A plate net that the DUT lacks is made by the bench's own capacitor and stays
* at 0 V, so the table is printed only if both plates swing.
meas tran swing_c1b pp v(xdut.c1b) from=$&start to=$&stop
meas tran swing_c2b pp v(xdut.c2b) from=$&start to=$&stop
let swing_least = vdd/4
if swing_c1b > swing_least and swing_c2b > swing_least
  print input_pj load_pj stored_pj
  + gnd1_on_pj gnd1_off_pj gnd1_gate_pj gnd2_on_pj gnd2_off_pj gnd2_gate_pj
  + vdd1_on_pj vdd1_off_pj vdd1_gate_pj vdd2_on_pj vdd2_off_pj vdd2_gate_pj
  + i1_on_pj i1_off_pj i1_gate_pj i2_on_pj i2_off_pj i2_gate_pj
  + vout_on_pj vout_off_pj vout_gate_pj
  + reverse_pj plates_pj nog_pj remainder_pj efficiency_pct
else
  echo "error: bottom plate xdut.c1b or xdut.c2b does not swing"
end
.endc

.end
