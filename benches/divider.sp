* tahboost divider: DC ratio, response to a step of VOUT, settling and current

.param vout=1.25 step=50m
.param before=20u window=2m tolerance=0.01
.csparam vout={vout}
.csparam step={step}
.csparam before={before}
.csparam window={window}
.csparam tolerance={tolerance}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/tahboost_div.spice

* VOUT as the converter presents it: COUT behind a transfer switch of 100 Ohm
vsource source 0 pwl(0 {vout} {before} {vout} {before+20n} {vout+step})
rsource source vout 100
cout vout 0 300p
vmeter vout vout_pin 0

xdut vout_pin 0 vdiv tahboost_div

* comparator input: the native gate of tahboost_cmp, with its tail near its
* gate as in reset, which is when a transfer moves VOUT
vtail tail 0 0.3
xload tail vdiv tail 0 sky130_fd_pr__nfet_05v0_nvt L=18 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 m=1

* The run starts from the operating point, so the tap holds its DC ratio from
* the start and any error before the step is the diodes' own.
.option method=gear
.tran 10n {before+window} 0 1u

.control
set num_threads=1
save v(vout) v(vdiv) i(vmeter)
run

let settled = before - 5u
let after = before + 1u
let share = step/4
let tap_error = v(vdiv) - v(vout)/4

* DC ratio and current before the step
meas tran offset_before avg tap_error from=$&settled to=$&before
meas tran current avg i(vmeter) from=$&settled to=$&before
let div_error_mv = 1e3*offset_before
let div_current_na = 1e9*current

* tap 1 us after the step
meas tran tap_before find v(vdiv) at=$&settled
meas tran tap_after find v(vdiv) at=$&after
let div_step_pct = 100*(tap_after - tap_before)/share

* Settling is the last time after the step that the tap error stands more than
* 1 % of the tap's share of the step away from its value before the step.
let band = tolerance*share
let late = time ge before
let outside = late*(abs(tap_error - offset_before) gt band)
let div_settle_us = 1e6*vecmax(outside*abs(time - before))
let points = length(outside)
if outside[points - 1] > 0
  echo "error: the tap has not settled by the end of the run"
end

print div_error_mv div_step_pct div_settle_us div_current_na
.endc

.end
