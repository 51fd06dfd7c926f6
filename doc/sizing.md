# Switch sizing attempts

The switches are sized at ss_cold (ss, VIN 0.5 V, 0 C) with the gate voltage each one really sees, and their length is chosen on the trade between gate charge, paid at every corner, and leakage, paid at ff_hot. `doc/switches.md` has the on-resistance and off current of the present sizes at both corners. Every figure below is from the schematic.

## Attempt 1: lvt PMOS at L 0.5 um

SWvdd1, SWvdd2 and SWi2 are pfet_01v8_lvt 160/0.5, SWvout 320/0.5, SWi1 a pfet_01v8 50/0.35, and the ground switches nfet_01v8_lvt 50/0.5. This puts the VIN-driven switches near 6 to 7 kOhm at ss_cold, close to the 5 kOhm of the specification's budget. The weak-inversion saturation of a 15 kOhm switch (about 2.3 uA against the more than 4 uA that each phase needs) ruled out the 15 kOhm of the first plan.

From `signoff run signoff/tahboost.toml` with the final phase generator, and `signoff sim signoff/tahboost.toml noload --corner ff_hot` for the no-load input at ff_hot:

| corner | Vout at 0.55 V, 2 uA (V) | efficiency (%) | no-load input (uW) |
|---|---|---|---|
| tt | 1.466 | 74.2 | 0.77 |
| ss_cold | 1.428 | 73.9 | not run |
| ff_hot | 1.376 | 33.4 | 6.3 |

At 0.2 uA and 25 kHz it gave 66.1 % at tt, 74.9 % at ss_cold and 4.3 % at ff_hot, where 32.7 pC a cycle flowed back from VOUT. At ss_cold the converter does not hold its output at 0.5 V (`doc/failures/ss-cold-collapse.md`). SWvout (24 kOhm at ss_cold with VIN less 80 mV of drive) and SWi1 (22 kOhm) are the weak ones.

## Attempt 2: lvt PMOS at L 1 um

The lvt PMOS switches went to L 1 um and three times the width, which keeps their on-resistance at ss_cold (412 kOhm against 136 kOhm for 10 um at L 1 and L 0.5). M2 of sw_vdd, M2 and M3 of sw_vout and the kick capacitor were scaled with them.

These runs used the prototype phase generator (10 to 20 ns of dead time), so they compare with attempt 1 run the same way, which gave 73.7 % at tt, 31.9 % at ff_hot and 6.7 uW with no load at ff_hot.

| corner | Vout at 0.55 V, 2 uA (V) | efficiency (%) | no-load input (uW) |
|---|---|---|---|
| tt | 1.441 | 62.3 | not run |
| ff_hot | 1.409 | 30.3 | 10.8 |

The gate charge grew about six times and cost 11 points at tt, while ff_hot did not improve. The loss at ff_hot is therefore not set by the channel leakage of the PMOS switches alone. A split of the no-load current at ff_hot (schematic, prototype phase generator) gave 8.2 uA into tahboost_core and 0.87 uA into the phase generator at VIN 0.6 V. This attempt was dropped, and L 0.5 um stays.

## Attempt 3: every PMOS at L 0.5 um or longer, resistance moved to the NMOS switches

This attempt is aimed at efficiency and efficiency_light at ff_hot without losing vout_min at ss_cold. It starts from four changes that the first cut needed anyway. SWi1 becomes a pfet_01v8_lvt (design review finding 8), and every pfet_01v8_lvt outside the power switches (the six drivers, M2 of sw_vdd and M2 of sw_vout) goes from L 0.35 um to 0.5 um (finding 13). With only those changes (SWi1 at 20/1) the converter gives 1.082 V at ss_cold and 0.5 V, and 44.9 % at ff_hot and 0.55 V.

Single 10 um pfet_01v8_lvt devices set the length of each PMOS switch. The figures below are operating points of a throwaway deck that is not kept in the project, with 150 mV across and 0.45 V of drive at ss, 0 C (the drive that SWvout sees), and with the gate on the source and 0.85 V across at ff, 70 C.

| L (um) | on at ss_cold (nA) | off at ff_hot (nA) | on / off | gate area per nA on (um^2) |
|---|---|---|---|---|
| 0.35 | 1059 | 590 | 1.8 | 0.0033 |
| 0.5 | 168 | 42.4 | 4.0 | 0.030 |
| 0.75 | 66 | 8.7 | 7.5 | 0.11 |
| 1.0 | 43 | 4.2 | 10.3 | 0.23 |
| two of 20/0.5 in series | 146 | 21.7 | 6.7 | 0.14 |

Going from L 0.5 to 1 um cuts the off current for a given on current 2.6 times, but costs 7.7 times the gate area. The SWvout gate charge is drawn from VOUT in phase 1 and returned to C2T, so it leaves the output like leakage does. The SWvdd1 gate charge is drawn from C1T. For every PMOS switch the sum of the two is least near L 0.5 um, and the runs below bear that out. SWi1 has 2 VIN of drive, so it takes L 1 um at little cost.

Each variant below is the converter bench on the schematic at ss_cold with VIN 0.5 V (vout_min) and at ff_hot with VIN 0.55 V (efficiency), both at 2 uA and 250 kHz (`signoff sim signoff/tahboost.toml converter --corner ss_cold --at vdd=0.5` and `--corner ff_hot --at vdd=0.55`, on a copy of the netlists with the sizes changed). Widths are in um at L 0.5 um unless an L is given. The variants were run only at these two corners, where the trade lies; tt was run for the kept sizes below, and for the later steps in the table after them. Base is the start of this attempt with SWi1 at 40/1 and the ground switches at 150 um.

| variant | Vout at ss_cold, 0.5 V (V) | efficiency at ff_hot (%) |
|---|---|---|
| SWi1 20/1, ground switches 50, rest as attempt 1 | 1.082 | 44.9 |
| base: SWi1 40/1, ground switches 150 | 1.178 | 44.0 |
| base, SWvout 240 | 1.154 | 47.1 |
| base, SWvdd 120 | 1.145 | 45.8 |
| base, SWi2 120 | 1.143 | 44.9 |
| base, ground switches 300 | 1.184 | 43.6 |
| base, SWi1 80/1 | 1.188 | 44.1 |
| base, M3 of sw_vout 120 | 1.173 | 42.8 |
| base, drivers twice as wide | 1.171 | 43.1 |
| base, kick capacitor 0.2 pF | 1.182 | 41.8 |
| base, kick capacitor 1 pF | 1.172 | 44.9 |
| base, SWvout 480/0.6 | 1.145 | 47.2 |
| base, SWvout 800/0.75 | 1.137 | 44.4 |
| base, SWvout 800/0.75, M3 120, kick 1.5 pF | 1.103 | 46.8 |
| base, SWvout 1200/1, M3 120 | 1.117 | 39.7 |
| ground 300, SWi1 80/1, SWvout 240, SWvdd 140 | 1.168 | 46.3 |
| ground 300, SWi1 80/1, SWvout 200 | 1.164 | 47.0 |
| ground 200, SWi1 80/1, SWvout 260 | 1.182 | 45.6 |
| the same, SWvout 220 | 1.169 | 47.0 |
| the same, SWvdd 130 | 1.162 | 46.7 |
| the same, SWi2 130 | 1.154 | 46.0 |
| the same, ground 300 | 1.186 | 45.0 |
| the same, SWi2 200, SWvout 200 | 1.173 | 47.2 |
| the same, SWi2 240, SWvout 180 | 1.170 | 47.5 |
| **ground 200, SWi1 80/1, SWi2 240, SWvout 220 (kept)** | **1.189** | **46.1** |

The NMOS ground switches and SWi1 buy Vout at ss_cold for gate charge alone, since they leak three orders of magnitude less than the lvt PMOS. Of the lvt PMOS switches, SWvout gives the most efficiency at ff_hot for each millivolt of Vout at ss_cold, because its off current from VOUT must be delivered again through the whole stack. SWi2 gives the least, so it is made wider. The front runs out near 1.17 V and 47.5 %. We keep a design with 39 mV over vout_min instead, because the mismatch samples of the start-up row at ss_cold must all settle above 1.15 V and the extracted core adds wiring capacitance.

The kept sizes, from `signoff sim signoff/tahboost.toml converter` and `startup` at each corner on the schematic (the phase generator as in attempt 1):

| corner | Vout at 0.55 V, 2 uA (V) | Vout at 0.5 V, 2 uA (V) | efficiency at 0.55 V, 2 uA (%) | efficiency at 0.2 uA, 25 kHz (%) | start-up (cycles) |
|---|---|---|---|---|---|
| tt | 1.468 | 1.320 | 71.8 | 69.1 | 24.6 |
| ss_cold | 1.438 | 1.189 | 71.3 | 72.1 | 47.0 (10 samples 46.9 to 48.0, Vout 1.171 to 1.185) |
| ff_hot | 1.400 | 1.259 | 46.1 | 10.0 | 19.5 |

The loss table of these sizes (`make losses` on the schematic, since run again for the final sizes in `doc/losses.md`) put 22 % of the input at ff_hot and 2 uA in the switches' off current (SWvout 8.1 %, SWvdd1 6.3 %, SWi2 4.5 %, SWvdd2 2.1 %, SWi1 1.0 %). Reaching 55 % would need the input 3.8 pJ a cycle lower, against 5.3 pJ of leakage, which no width or length above can remove without losing vout_min. At 0.2 uA and 25 kHz leakage and the charge it costs take most of the input, and the best of all variants is 12.6 %. Both rows stay in `signoff/pending` with this attempt as the third.

### After the phase generator and the drawn core

Three later changes moved the figures above. The phase generator now has every device at L 0.5 um and RC delays tuned for the dead-time rows, and its P1D delay at ss_cold and 0.5 V grew from about 160 to 390 ns. The drawn core adds its wiring capacitance. And the no-load input at tt rose over its row (`doc/failures/noload-reverse-charge.md`). The runs below were made on a copy of the schematic with the extracted capacitances lumped on its nets (`signoff sim ... --schematic`), and each kept step was then checked on the extracted core.

| step | Vout at ss_cold, 0.5 V (V) | efficiency at ff_hot (%) | efficiency at tt (%) | no-load input at tt (uW) |
|---|---|---|---|---|
| sizes above, new phase generator | 1.14 | 45.2 | 69.0 | not run |
| SWvout 260, SWvdd 200 | 1.181 | 42.7 | 68.6 | not run |
| SWvout 300, SWvdd 240 | 1.204 | 40.5 | 68.1 | 1.76 |
| the same, sw_vout M2 30 um | not run | not run | not run | 1.64 |
| the same, kick capacitor 1 pF | 1.195 | 40.9 | 67.6 | 1.42 |
| the same, M3 of sw_vout 20 um | 1.187 | 41.1 | 68.2 | 1.23 |
| M3 30 um, driver output stage 24 um (kept) | 1.193 | 40.4 | 67.6 | 1.23 |

On the extracted core the kept sizes give 1.179 V at ss_cold and 0.5 V, 67.3 % at tt, 39.6 % at ff_hot and 1.26 uW with no load (`signoff sim signoff/tahboost.toml converter --corner X --at vdd=0.55` and `noload --corner tt`). Efficiency at ff_hot has fallen from 46.1 % to 39.6 % to buy Vout at ss_cold on the extracted core and the no-load row. This is the design that sign-off judges.

## Dead-time margin at ss_cold

The row dead_time_margin asks for dead times of at least twice the slowest switch turn-off at VIN 0.55 V, and the nog rows for at most 200 ns at every corner, VIN 0.5 V at ss_cold included (`doc/failures/dead-time-margin-ss-cold.md`). Three attempts, each on the lumped copy of the schematic at ss_cold, with the switch sizes of attempt 3 before the drawn core:

| attempt | dead times at 0.55 V (ns) | slowest turn-off at 0.55 V (ns) | margin (ns) | dead times at 0.5 V (ns) |
|---|---|---|---|---|
| 1: phase generator tuned for the margin at tt and ff_hot, drivers 4 and 16 um | 150, 150 | 160 | -170 | 163, 171 |
| 2: drivers 8 and 32 um | 136, 150 | 172 | -208 | 117, 165 |
| 3: drivers 8 and 32 um, phase-generator outputs and NOR pull-ups two to four times wider | 190, 194 | 126 | -63 | 243, 238 |

Attempt 3 comes closest but breaks the 200 ns rows at 0.5 V, and its wider outputs cost 1.4 points at ff_hot. The kept design is attempt 1 with the later sw_vout and driver changes, at -269 ns. The row stays in `signoff/pending`.

## Phase generator delays over temperature

The dead times came from RC lines of res_xhigh_po, whose temperature coefficient ngspice drops, so the dead times at 0 and 70 C were not simulation results. The lines are now res_high_po_0p35, which keeps its coefficient in ngspice: a 100 um resistor in a scratch deck reads 99.2, 100.5 and 102.9 kOhm at 0, 27 and 70 C, where a res_xhigh_po_0p35 of the same length reads 737 kOhm at all three. At about 320 Ohm per square against 2000, the lines are longer and their own capacitance dominates the delay.

Each step below is the nog bench at 250 kHz at three corners (`signoff sim signoff/tahboost.toml nog --corner X --at fclk=250e3`), with the schematic phase generator and the extracted core as load. The figures are the P1D-to-P2B and P2B-to-P1 dead times in ns. R1A, R1B and R2 are line lengths in um, and W is the width of the four series pull-ups of the NORs.

| step | tt | ss_cold | ff_hot |
|---|---|---|---|
| res_xhigh_po 120, 660, 830, W 3 (before) | 111, 116 | 152, 180 | 80, 74 |
| res_high_po 330, 1800, 2250, W 3 | 130, 120 | 322, 221 | 90, 76 |
| 250, 1350, 1800, W 3 | 81, 84 | 228, 157 | 57, 54 |
| 250, 1350, 1800, W 8 | 76, 81 | 154, 114 | 53, 50 |
| 250, 1500, 2400, W 8 | 91, 127 | 205, 180 | 63, 77 |
| 250, 1450, 2300, W 12 | 85, 116 | 133, 135 | 59, 69 |
| 250, 1700, 2500, W 12 | 106, 133 | 164, 162 | 72, 78 |
| 250, 1850, 2200, W 12 | 117, 110 | 170, 129 | 78, 64 |

The head of a res_high_po line loads the NOR that drives it, and the series pull-ups were too weak for it at ss_cold (`doc/failures/nog-high-po-line-loading.md`). Widening them restored the ratio of the ss_cold to the tt dead time to about 1.4. With 1700 and 2500 um the converter at tt gave a margin of -7.1 ns on the P1D-to-P2B edge against twice the SWgnd1 turn-off (56 ns), so that line was made longer and R2 shorter.

The drawn phase generator then added its wiring. With both the phase generator and the core extracted (`signoff sim signoff/tahboost_nog.toml nog --corner X --at fclk=250e3`, which lists both blocks), the last step gave 137 and 132 ns at tt, 191 and 181 ns at ss_cold and 91 and 76 ns at ff_hot, 9 ns under the 200 ns row at ss_cold. The P1D delay at ss_cold rose from 357 to 596 ns, because the two NAND transistors (0.5/0.5) pull P1DB down in weak inversion and its wiring adds about 19 ns per fF. The lines were shortened to 1650 and 1900 um and the NAND widened to 4 um.

On the whole extracted converter these sizes then missed vout_min at ss_cold (1.148 V, `signoff run signoff/tahboost.toml`), and 9 of the 10 mismatch samples of the start-up row did not settle above 2.3 VIN. The cause was the minimum clock inverter, which now drove a 12 um pull-up (`doc/failures/nog-clock-inverter-mismatch.md`). The runs below are the converter at ss_cold and VIN 0.5 V, 2 uA, 250 kHz, on a copy of the tree with every block extracted (`signoff sim signoff/tahboost.toml converter --corner ss_cold --at vdd=0.5` and `startup --corner ss_cold --samples 10 --at vdd=0.5`).

| step, from lines 250, 1650, 1900 um, NAND 1, P1D inverter PMOS 1, clock inverter 0.42 | Vout at ss_cold, 0.5 V (V) | start-up samples, settled Vout (V) | efficiency at tt (%) |
|---|---|---|---|
| as stated | 1.148 | 9 of 10 not settled | 66.7 |
| R1A 120, P1D inverter PMOS 3 | 1.157 | not run | not run |
| NAND 4 | 1.152 | not run | not run |
| R2 1600, NAND 2, P1D inverter PMOS 2 | 1.158 | not run | 66.7 |
| R1B 1800, R2 1600, NAND 2, P1D inverter PMOS 2, NOR pull-ups 20 | 1.136 | not run | 66.5 |
| R1A 400, R1B 1500, NAND 4, P1D inverter PMOS 4 | 1.156 | not run | 66.7 |
| NAND 4, P1D inverter PMOS 4 | 1.156 | not run | 66.6 |
| NAND 4, P1D inverter 4/2.6, NOR pull-downs 6, P2B inverter 2/4 | 1.145 | not run | 66.7 |
| the same, NOR pull-ups 20, R1B 1800 | 1.124 | not run | 66.6 |
| NAND 4, SWvout 360 in the core | 1.166 | not run | 66.4 |
| NAND 4, SWvout 360 and SWvdd 280 in the core (junction areas of SWvdd left at 240 um) | 1.170 | not run | 66.1 |
| NAND 4, SWvout 400 in the core | 1.172 | 0.948 to 1.201, 5 of 10 not settled | 66.2 |
| NAND 4, clock inverter 2/2, SWvout 360 in the core | 1.200 | 1.189 to 1.214 | not run |
| **NAND 4, clock inverter 2/2, core unchanged (kept)** | **1.188** | **1.174 to 1.198** | **66.7** |

These variants were run at ss_cold, where the row was missed, and most of them at tt too. ff_hot was run for the three core variants (38.1, 37.1 and 37.3 % against 39.4 % for the kept design). The kept design was run at every corner in `signoff run signoff/tahboost.toml` (README, results).

The core keeps its sizes. The kept phase generator gives on the extraction, with the extracted core as load (`signoff run signoff/tahboost_nog.toml`):

| nog bench at 250 kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| P1D-to-P2B dead time (ns) | 120.3 | 146.2 | 81.5 |
| P2B-to-P1 dead time (ns) | 107.0 | 145.2 | 62.4 |
| P1D delay (ns) | 73.5 | 352.4 | 44.0 |
| supply current (nA) | 76.9 | 61.3 | 160.5 |

The spread of the resistor and capacitor corners remains. At ss, 0 C and VIN 0.5 V with the high corner the dead times reach 280 and 216 ns on the schematic (`make crossings`, `doc/crossings.md`), past the 200 ns rows, against 324 and 312 ns with res_xhigh_po.

## Regulation controller

The controller's blocks run from VIN, and their figures below come from their own benches on the schematic, one bench at one corner with plain ngspice (the bench's `.lib` section, `.temp` and vdd changed for ss_cold and ff_hot). The corners are the sign-off ones unless a column says otherwise.

### Reference

The first cut was a single stage: a native nfet_05v0_nvt W 2 L 8 with its gate on its source (Vgs 0) as the current source from VIN, over a diode-connected nfet_g5v0d10v5 to VSS. Among the pairs that were tried, only the native over the thick-oxide NMOS at L 1 tracks over process, under 2 mV from ss to ff at 27 C. But its level at zero temperature coefficient is near 343 mV, and the trip point needs about 307 mV. VREF in mV at tt 0, 27 and 70 C, ss and ff at 27 C, ss_cold (0.5 V) and ff_hot (0.6 V):

| variant | tt 0 | tt 27 | tt 70 | ss 27 | ff 27 | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| native 2/8 over thick-oxide 3/1 | 342.3 | 343.2 | 341.6 | 343.4 | 342.5 | 341.3 | 339.8 |
| native 2/8 over thick-oxide 8/1 | 309.1 | 305.6 | 297.0 | 304.7 | 306.1 | 307.2 | 296.4 |
| native 2/8 over thick-oxide 2/0.5 | 310.9 | 310.3 | 306.7 | 326.1 | 293.9 | 325.5 | 289.1 |
| native 2/8 over thick-oxide 16/4 | 334.6 | 331.5 | 324.7 | 326.0 | 338.2 | 329.5 | 331.5 |
| native 4/16 over thick-oxide 4/1 | 330.5 | 330.3 | 326.8 | 331.7 | 328.5 | 330.9 | 323.8 |
| two stages, second diode 1/1 with its body on its gate | 302.6 | 304.7 | 302.9 | 305.5 | 303.5 | 302.5 | 301.7 |

A native nfet_03v3_nvt 4/0.9 gave 547 mV (499 at ss_cold, 590 at ff_hot), a body-on-gate thick-oxide diode alone 266 to 313 mV depending on its size, and a native follower as the second stage about 277 mV for every size. The kept circuit has two stages. The first (V1) is the flat 350 mV pair, and the second is a native follower from V1 over a thick-oxide diode whose body sits on its gate in an isolated p-well, which lowers its voltage to 308 mV and keeps the flatness. The two stages' natives see the same body effect, so their thresholds cancel. The second diode at 1/1 gave a mismatch sigma of 2.8 mV and at 2/2 1.1 to 1.5 mV. With the first native at W 8 L 16 and the first diode as two strings of three W 9 L 1 it gives 304.1 to 309.6 mV over the columns above at 963 pA, and a sigma of 0.96 mV over 30 seeds at tt. A 16 um MIM from V1 to VIN keeps V1 from lagging VIN at start-up, where W 12 let VREF dip 5.1 mV under its final value at ss_cold with the low MIM corner and W 14 0.3 mV.

### Divider

Each diode is two nfet_01v8_lvt in series in its own p-well. Current in nA at VOUT 1.25, 1.47 and 1.79 V:

| each device | tt | ss_cold | ff_hot |
|---|---|---|---|
| nfet_01v8_lvt 1/4 | 1.94, 8.5, 59 | 0.42, 2.3, 21 | 9.3, 32, 156 |
| pfet_01v8_lvt 1/4 | 2.50, 7.1, 28 | 0.085, 0.34, 2.0 | 42, 82, 178 |
| nfet_01v8 1/4 | 0.147, 0.60, 4.4 | 0.027, 0.13, 1.2 | 0.95, 3.2, 17 |
| nfet_01v8_lvt 1/20 | 0.517, 2.21, 14.7 | 0.120, 0.63, 5.6 | 2.32, 7.8, 36 |
| two nfet_01v8_lvt 1.3/20 in series | 0.379, 1.63, 10.3 | 0.088, 0.47, 4.1 | 1.69, 5.6, 24 |

The divider stays on VOUT with the regulation off, so at 1.47 V it is a cost of the mode. With 1.3 um devices and the rest of the controller the cost with REG low came to 13.1 nW at tt against 10 nW (`benches/controller.sp`), so the devices went to 0.65 um, which halves the current (0.99 nW from VOUT at 1.465 V) and with it doubles the DC time constant of the tap, about 46 us at tt before. Four equal 0.5 pF MIMs carry a step of VOUT to the tap at 93.8 % of its quarter with the comparator's gate on VDIV, so an 18 fF MIM from VDIV to VOUT makes up that gate (99.9 %, `doc/failures/divider-ac-ratio.md`).

### Comparator

A double-tail comparator: a clocked integrator of a native pair (nfet_05v0_nvt 4/18) with PMOS precharge, then a latch with its own clocked supply, whose release devices hold it until the integrator's outputs fall. A four-high StrongARM did not regenerate at VIN 0.5 V (`doc/failures/comparator-strongarm-stage.md`). Decision time at ss_cold and energy at tt, 250 kHz:

| variant | decision at ss_cold, 375 kHz, 2 mV (ns) | supply at tt (nW) |
|---|---|---|
| first double tail, pair 4/18, latch supply 0.42/4 | decisions backwards at 2 mV | 7.9 |
| tail cut by the outputs, precharge 0.42/1 | no decision | not run |
| precharge 1/0.5, fast CLKB | 552 | 7.0 |
| CLKB pull-down L 8, L 16 | 1165, 1204 | 5.35, 5.6 |
| no hold devices, CLKB pull-down L 2, 4, 8, 12 | 506, 506, 515, 690 | 6.7, 6.4, 5.8, 5.1 |
| hold and clear devices, CLKB pull-down L 6, release 0.42/1 | 587 | 4.96 |
| the same, latch PMOS and release 1/1, hold 1/0.5 (kept) | 857 | 6.24 |

The minimum latch gave an offset sigma of 8.7 mV over 10 seeds at tt, because the integrator's gain is only about 5 at 0.5 V and the latch PMOS (24 mV of threshold sigma at 0.42/0.5) sets the trip point (`doc/failures/comparator-latch-offset.md`). The kept latch gives 3.5 mV over seeds 1 to 10. At VOUT that is 14 mV, against the 60 mV half-band.

In the loop the comparator is fastest at ff_hot. There OUTP or OUTN falls through VIN/2 37 to 41 ns after CLKC rises through it, at VIN 0.6 V with 1.3 to 31 mV at the input (the reg_waveforms deck at ff_hot run with `ngspice -b` and 2 ns steps), against 165 ns at tt and 821 ns at ss_cold in the comparator bench. DP and DN pass the release point of MRP and MRN at about 30 mV/ns, so both sides of the latch are let go within a fraction of a nanosecond, and the latch settles within a few ns. A run of the whole converter with REG high must therefore step at most 2 ns over the decision, or it lands the latch on the wrong side in the cycles after a skip (`doc/failures/regulation-ff-hot-decisions.md`). With those steps the regulated bench gives, in `signoff run signoff/tahboost.toml` (converter blocks extracted, controller from its schematics):

| VIN, load | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.6 V, no load: Vout, ripple | 1.279 V, 84.5 mV | 1.273 V, 72.8 mV | 1.248 V, 82.5 mV |
| 0.55 V, 2 uA: Vout, ripple | 1.245 V, 79.2 mV | 1.226 V, 67.3 mV | 1.215 V, 89.5 mV |

### Clock gate

The gate catches the decision in a NAND set-reset latch whose inputs are gated with CLK, copies it into a hold latch while CLK is high, and drives CLKG = CLK or HOLD. Its versions, from the gate bench at tt unless named (`benches/gate.sp`):

| version | shortest CLKG low pulse (% of half a period) | HOLD moving after CLK falls (% of VIN) | supply with REG low (nW) |
|---|---|---|---|
| latch buffered straight onto the NOR | 3.4 | 103 | 10.4 |
| HOLD cross-coupled with CLKGB | late decisions lost at ss_cold | not run | 10.8 |
| reset input gated with the decision | not run | not run | 10.1 |
| clocked HOLD without a keeper | a 684 ns phase 2 at tt, 2 errors at ss_cold | not run | not run |
| keeper 2 um | 98.6 | 69 | not run |
| faster CLKCB, keeper 3 or 4 um | 99.1 to 99.9 | 58, 48, 32 | not run |
| output stage for 16 ns CLKG edges at ss_cold (MPO/MNO 19/9, NOR 40/32/8) | 99.7 | 39.4 | 9.54 |
| output stage for 34 ns edges (MPO/MNO 8/4, NOR 16/12/3) | 99.3 | 70.8 | 5.85 |
| output stage for 40 ns edges (MPO/MNO 6/3, NOR 12/9/2, kept), drawn phase generator as load, in `signoff run signoff/tahboost.toml` | 99.2 | 77.8 | 7.71 |

The 16 ns stage matched the edges of the host's clock through 10 kOhm, but the controller then cost 13.1 nW with REG low and 23.4 nW with REG high against 10 and 20 nW (`benches/controller.sp` at tt). With the 8/4 stage CLKG had 34 ns edges at ss_cold, and the converter at ss_cold, VIN 0.5 V, 2 uA gave 1.2058 V against 1.2057 V and the same dead times to 0.6 ns (converter bench on the schematic), while the controller came to 8.0 and 19.0 nW on the phase generator's schematic and 21.24 nW with REG high on the drawn one. The kept 6/3 stage gives 40 ns edges at ss_cold on the phase generator's schematic (gate bench), and with the drawn phase generator 72.4 ns in the sign-off run, where the controller costs 9.78 nW with REG low and 20.76 nW with REG high, 0.76 nW over its row (`doc/failures/gate-supply-reg-low.md`). With it the specification's rows with REG low gave vout_min 1.1874 V and dead times of 146.2 and 145.2 ns at ss_cold (same run). HOLD moves part way when a decision reaches the gate within about 25 ns of the CLK fall, but a whole phase 2 still comes or is skipped at every corner (`doc/failures/gate-hold-caught-part-way.md`).
