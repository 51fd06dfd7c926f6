* Dissipation of kit devices by the losses bench's formula against their terminal power

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70

* Drain and source swing past each other, so each channel runs both ways, and
* each body is forward-biased for 100 ns of every 500 ns.
vdn dn 0 sin(0.6 0.5 1Meg 0 0 0)
vsn sn 0 sin(0.6 0.4 1Meg 0 0 90)
vgn gn 0 pulse(0 1.2 0 20n 20n 230n 500n)
vbn bn 0 pulse(-0.2 1.1 100n 10n 10n 80n 500n)
xn dn gn sn bn sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

vdp dp 0 sin(0.6 0.5 1Meg 0 0 0)
vsp sp 0 sin(0.6 0.4 1Meg 0 0 90)
vgp gp 0 pulse(1.2 0 0 20n 20n 230n 500n)
vbp bp 0 pulse(1.3 0 300n 10n 10n 80n 500n)
xp dp gp sp bp sky130_fd_pr__pfet_01v8_lvt W=50 L=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

.tran 0.5n 4u

.control
set num_threads=1
set n = m.xn.msky130_fd_pr__nfet_01v8_lvt
set p = m.xp.msky130_fd_pr__pfet_01v8_lvt
save dn gn sn bn dp gp sp bp vdn#branch vgn#branch vsn#branch vbn#branch vdp#branch vgp#branch vsp#branch vbp#branch
save @{$n}[id] @{$n}[vds] @{$n}[vbs] @{$n}[ibd] @{$n}[ibs] @{$p}[id] @{$p}[vds] @{$p}[vbs] @{$p}[ibd] @{$p}[ibs]
run

* dissipation formula of the losses bench

let terminal_n = -(v(dn)*i(vdn) + v(gn)*i(vgn) + v(sn)*i(vsn) + v(bn)*i(vbn))
let terminal_p = -(v(dp)*i(vdp) + v(gp)*i(vgp) + v(sp)*i(vsp) + v(bp)*i(vbp))
let formula_n = dissipation(@{$n}[id], @{$n}[vds], @{$n}[vbs], @{$n}[ibd], @{$n}[ibs])
let formula_p = dissipation(@{$p}[id], @{$p}[vds], @{$p}[vbs], @{$p}[ibd], @{$p}[ibs])

* whole cycles, after the first
meas tran energy_terminal_n integ terminal_n from=1u to=4u
meas tran energy_formula_n integ formula_n from=1u to=4u
meas tran energy_terminal_p integ terminal_p from=1u to=4u
meas tran energy_formula_p integ formula_p from=1u to=4u
let terminal_n_pj = 1e12*energy_terminal_n
let formula_n_pj = 1e12*energy_formula_n
let terminal_p_pj = 1e12*energy_terminal_p
let formula_p_pj = 1e12*energy_formula_p
print terminal_n_pj formula_n_pj terminal_p_pj formula_p_pj
.endc

.end
