# tahboost datasheet

tahboost is a 3x series-parallel switched-capacitor step-up converter in SKY130 for the always-on domain of a wearable chip. It takes a 0.5 to 0.6 V thermoelectric or photovoltaic cell on VIN and makes a rail near 1.4 V on VOUT at microamps, clocked by the host's always-on oscillator. At the typical corner, with 0.55 V in, 2 uA out and a 250 kHz clock, it gives 1.465 V at 66.5 % efficiency with every block of the converter extracted, the phase generator and the gate drive counted, and starts from zero in 23.6 cycles (`signoff run signoff/tahboost.toml`, results below, with REG low). With REG high it holds VOUT near 1.25 V by skipping cycles (Regulated mode, below).

Two 100 pF flying capacitors (C1, C2) charge in parallel from VIN while P1 is high, and are stacked on VIN while P2B is low, so C1T reaches 3 VIN and SWvout passes the charge to the 300 pF output capacitor. The switches above VIN drive their own gates: the gates of SWvdd1 and SWvdd2 rise only to their own capacitor node, and the gate of SWvout swings between C2T (2 VIN) and VOUT and gives its charge back to C2. Everything runs from VIN, so the converter starts by itself with its load connected. The README describes the design in more detail.

The results at each corner, the ratings, the gate swings, the model's agreement, the regulated mode and the area come from ngspice on the extracted layout of the converter's blocks: the core (tahboost_core), the phase generator (tahboost_nog) and the capacitors (tahboost_caps). The regulation controller is not drawn yet, and every run takes it from its schematics, with REG low but for the regulated mode. The load table, the model's parameters, the efficiency curves, the plots and the loss table come from runs made before the phase generator and the capacitors were drawn, on the extracted core with the phase generator's schematic and estimated bottom plates. Each says so, and they were not run again.

## Pins

| pin | direction | description |
|---|---|---|
| VIN | supply input | harvester cell, 0.5 to 0.6 V. It also supplies the phase generator and the drivers. |
| VOUT | output | about 3 VIN less the drop under load. COUT (300 pF) is inside the block. |
| VSS | ground | |
| CLK | input | 50 % square wave at VIN level, 25 to 375 kHz |
| REG | input | VIN level. High: pulse-skipping regulation near 1.25 V. Low: the free-running converter. It may change at any point of the cycle and acts on the next phase 2. |

The drawn core (tahboost_core) has the ports VIN, VOUT, VSS, C1T, C1B, C2T, C2B, P1, P1D and P2B. The drawn capacitor block (tahboost_caps) has C1T, C1B, C2T, C2B, VOUT and VSS, with the bottom (metal-3) plates on C1B, C2B and VSS.

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| VIN | 0.5 | 0.55 | 0.6 | V |
| temperature | 0 | 27 | 70 | C |
| CLK frequency | 25 | 250 | 375 | kHz |
| load current, with the clock at 125 kHz per uA | 0.2 | 2 | 3 | uA |
| load current with REG high, at a fixed 250 kHz | 0 | 2 | 2 | uA |

Every testbench feeds VIN from a 10 Ohm source with 1 nF at the pin, drives CLK and REG through 10 kOhm with 20 ns edges, and loads VOUT with a current sink that holds its value above 0.2 V. The corners are tt (0.55 V, 27 C), ss_cold (ss, 0.5 V, 0 C, low resistors and capacitors) and ff_hot (ff, 0.6 V, 70 C, high resistors and capacitors). The figures hold at these three corners. At the kit's skewed corners the converter fails at 0 C. At sf it does not step up with VIN 0.5 V and 2 uA. At fs and sf the regulation comparator decides the wrong way, so with REG high VOUT does not reach its band. A row that names its own VIN overrides the corner's.

## Absolute maximum ratings

| parameter | max | unit |
|---|---|---|
| VIN | 0.6 | V |
| any node, VOUT included | 1.8 | V |

Every device of the core, the phase generator and the capacitors is a 1.8 V device, and the controller's 5 V devices (its natives and thick-oxide diodes) see under VIN. The highest node is C1T (3 VIN), with the SWvdd1 gate on it, and it is highest with no load. With VIN at 0.6 V it reaches 1.785 V at tt, 1.787 V at ss_cold and 1.743 V at ff_hot with REG low (row node_max of `signoff run signoff/tahboost.toml`, the converter's blocks extracted), and 1.651 V with REG high (row reg_node_max). VIN must therefore stay at or under 0.6 V.

## Results at each corner

From the last `signoff run signoff/tahboost.toml`, with the converter's blocks extracted, the controller from its schematics and REG low. The figures with a row come from that run's `spec/values.csv`, and the ripple and the reverse charge from the converter bench's logs in the same run (`build/signoff/tahboost/spec/converter/CORNER.../run.log`).

| figure | row | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| Vout at VIN 0.55 V | function | at least 1.30 | 1.465 | 1.436 | 1.367 | V |
| Vout at VIN 0.5 V | vout_min | at least 1.15 | 1.317 | 1.187 | 1.228 | V |
| efficiency at VIN 0.55 V | efficiency_typ, efficiency | at least 65 at tt, 55 at every corner | 66.5 | 66.5 | 38.8, missed | % |
| efficiency at 0.2 uA, 25 kHz, VIN of the corner | efficiency_light | at least 50 | 62.6 | 67.8 | 7.2, missed | % |
| output ripple at VIN 0.55 V, last cycle | | | 23.6 | 21.1 | 39.0 | mV |
| reverse charge from VOUT at VIN 0.55 V, per cycle | | | 0.94 | 0.76 | 5.87 | pC |
| start-up to 90 % of final Vout, VIN of the corner | startup | at most 100 | 23.6 | 45.0 | 18.6 | cycles |
| start-up over 10 mismatch samples | startup_mismatch | at most 100 | | 44.0 to 48.1 | | cycles |
| start-up at VIN 0.4 V, 0.2 uA, 25 kHz | startup_low (stretch) | at most 100 | 22.6 | | | cycles |
| input power with no load, VIN of the corner | noload_power | at most 1.5 | 1.337 | | | uW |
| highest node with no load at VIN 0.6 V | node_max | at most 1.8 | 1.785 | 1.787 | 1.743 | V |
| dead time, P1D falling to P2B falling, 25 and 250 kHz | dead_time_phase1_end | at most 200 | 120.1, 120.3 | 146.2, 146.2 | 81.5, 81.5 | ns |
| dead time, P2B rising to P1 rising, 25 and 250 kHz | dead_time_phase2_end | at most 200 | 106.7, 107.0 | 145.2, 145.2 | 62.4, 62.4 | ns |
| dead time less twice the slowest switch turn-off, VIN 0.55 V | dead_time_margin | at least 0 | -0.4, missed | -267.1, missed | 29.3 | ns |

At ff_hot efficiency misses both its rows, at 2 uA and at light load, because the lvt PMOS switches leak at 70 C on the fast corner (see Losses below). At light load it also misses at 70 C on the typical corner. At ss_cold the dead time is shorter than twice the slowest switch turn-off, because the lvt gates run in weak inversion there, and at tt it is 0.4 ns short. All three rows are listed in signoff/pending with their attempts.

### Load at the typical corner

These come from the converter bench at tt and VIN 0.55 V, with the clock scaled at 125 kHz per uA (`signoff sim signoff/tahboost.toml converter --corner tt --at vdd=0.55 --at iload=0.2e-6 --at fclk=25e3`, and so on for each load), run on the extracted core before the phase generator and the capacitors were drawn. These are the transistor points of the efficiency plot below.

| load (uA) | clock (kHz) | Vout (V) | efficiency (%) | ripple (mV) |
|---|---|---|---|---|
| 0.2 | 25 | 1.451 | 63.5 | 28.4 |
| 0.5 | 62.5 | 1.457 | 66.6 | 26.6 |
| 1 | 125 | 1.458 | 67.2 | 25.7 |
| 2 | 250 | 1.459 | 67.3 | 24.7 |
| 3 | 375 | 1.458 | 67.3 | 23.8 |

The slow-switching output resistance falls as the clock rises, so scaling the clock with the load keeps the drop across it, and Vout, nearly constant.

## Regulated mode

With REG high the controller skips phase 2 whenever VOUT is above its trip point, 4 VREF (1.235 V at tt, VREF 308.7 mV in the regulated bench), and VOUT is held near 1.25 V from a fixed 250 kHz clock. The figures come from `signoff run signoff/tahboost.toml`, with the core, the phase generator and the capacitors extracted and the controller (tahboost_ref, tahboost_div, tahboost_cmp, tahboost_gate) from its schematics, as it is not drawn yet. Averages and efficiencies are taken over whole regulation cycles, from one transfer to the last one in a window of 25 cycles (80 at 0.2 uA) after 15 cycles of settling; the ripple is the larger of the window's peak to peak and the step of the last transfer.

| figure | row | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| average Vout at VIN 0.55 V, no load, 0.2 uA, 2 uA | reg_vout | 1.19 to 1.31 | 1.259, 1.260, 1.245 | 1.251, 1.250, 1.226 | 1.232, 1.230, 1.215 | V |
| average Vout at VIN 0.6 V, no load, 0.2 uA, 2 uA | reg_vout | 1.19 to 1.31 | 1.279, 1.278, 1.258 | 1.273, 1.266, 1.238 | 1.248, 1.240, 1.224 | V |
| average Vout at 2 uA over 10 mismatch samples, VIN 0.55 V | reg_vout_mismatch | 1.19 to 1.31 | 1.215 to 1.294 | | | V |
| Vout at VIN 0.5 V, 2 uA | reg_vout_min | at least 1.15 | 1.235 | 1.190 | 1.204 | V |
| ripple at VIN 0.55 V, no load, 0.2 uA, 2 uA | reg_ripple | at most 120 | 62.9, 62.3, 79.2 | 53.0, 54.6, 67.3 | 75.3, 79.7, 89.5 | mV |
| ripple at VIN 0.6 V, no load, 0.2 uA, 2 uA | reg_ripple | at most 120 | 84.5, 89.2, 96.8 | 72.8, 72.6, 88.5 | 82.5, 97.7, 115.5 | mV |
| efficiency at VIN 0.55 V, 2 uA | reg_efficiency | at least 60 | 67.1 | 63.8 | 37.9, missed | % |
| efficiency at VIN 0.55 V, 0.2 uA | reg_efficiency_light | at least 55 | 62.9 | 63.4 | 7.7, missed | % |
| input power with no load, VIN 0.55 V | reg_noload_power | at most 0.5 | 0.067 | | | uW |
| highest node with no load at VIN 0.6 V | reg_node_max | at most 1.7 | 1.619 | 1.583 | 1.579 | V |
| start-up to 90 % of final Vout, 2 uA | reg_startup | at most 100 | 18.6 | 44.1 | 14.5 | cycles |
| comparator decision, 2 mV overdrive, VIN 0.5 V, 375 kHz | reg_decision_ns | at most 1333 | 165 | 821 | 82 | ns |
| shortest CLKG low pulse with REG switched at eight points both ways | reg_mode | at least 90 | 98.7 | 94.9 | 99.3 | % of half a period |
| lowest Vout while REG is switched | reg_mode_vout | at least 1.15 | 1.255 | 1.179 | 1.199 | V |
| divider tap less VOUT/4 at 1.25 V | reg_divider_ratio | -1 to 1 | 0.000 | 0.000 | 0.000 | mV |
| divider tap's step 1 us after a 50 mV step of VOUT | reg_divider_step | at least 90 | 99.85 | 99.18 | 99.88 | % of a quarter |
| phase 2 pulses present or missing against the decisions | reg_gate_pattern | 0 | 0 | 0 | 0 | cycles |
| skipped cycles after power-up | reg_gate_powerup | 0 | 0 | 0 | 0 | cycles |
| controller supply, REG high, a transfer every cycle | reg_controller_nw | at most 20 | 20.76, missed | | | nW |
| controller supply, REG low, VOUT 1.465 V | reg_controller_off_nw | at most 10 | 9.78 | | | nW |

Every row is met at tt and ss_cold but the controller's supply with REG high, 0.76 nW over after three attempts, and at ff_hot but the two efficiency rows, which miss there for the leakage of the PMOS switches, as with REG low. These three stand in signoff/pending. At ff_hot the comparator's latch settles within a few ns, and every bench with REG high holds the simulation step to 2 ns over the first 200 ns of each cycle to follow it. With the 10 ns steps of the other benches the latch landed on either side after a skipped cycle, and VOUT settled at 1.35 V at VIN 0.6 V (`doc/failures/regulation-ff-hot-decisions.md`). The divider's DC error is zero to the bench's precision because its four diodes are alike without mismatch; its mismatch is judged through reg_vout_mismatch. The 5 V devices of the controller (the natives of the reference and the comparator, and the reference's thick-oxide diodes) see at most VIN.

![regulated mode](regulated.png)

VOUT and CLKG (the phase generator's clock, low for a transfer) over 20 cycles at tt, VIN 0.55 V, 250 kHz, at 0.2 and 2 uA, after 15 cycles of settling, from `signoff sim signoff/tahboost.toml reg_waveforms --corner tt --at iload=0.2e-6` and `--at iload=2e-6` (converter blocks extracted, controller from its schematics), drawn by `python3 scripts/datasheet_plots.py --runs --plots regulated`.

## Model

`model/tahboost.sv` is a real-number SystemVerilog model of the converter in steady state, for Icarus (`iverilog -g2012`). Its module `tahboost` has real ports `vin`, `iload` and `fclk` in, and `vout`, `iin` and `efficiency` out, and it is configured with the parameters below through its task `configure(name, value)`. `model/tahboost_tb.sv` runs it over a list of points.

The model is the series-parallel output equation. In phase 1 each flying capacitor recharges towards VIN through its VIN and ground switches, and in phase 2 the stack of VIN, C2 and C1 settles into VOUT through SWi2, SWi1 and SWvout. Each phase settles exponentially, so with R1 and R2 the resistance of each phase and t1, t2 the phase lengths, the drop per coulomb of delivered charge is

    Rout = (x1/(1 - x1))/(C f) for each capacitor + (1/(1 - x2))/(Cs f),   x1 = exp(-t1/(R1 C)),  x2 = exp(-t2/(R2 Cs))

with Cs the series capacitance of C1 and C2. For slow clocks this is the slow-switching limit 2/(C f), 80 kOhm at 250 kHz, and for fast ones 14 times the switch resistance. The charge delivered per cycle is the load's, plus what SWvout lets back from VOUT into C1 in phase 1, plus the SWvout gate charge, which VOUT gives and C2 gets back. The off currents of SWvdd1, SWvdd2 and SWgnd1 drain the stack during phase 2, and the parasitic capacitance of C1B and C1T takes charge from C2 each cycle. The input charge adds the bottom plates (5 Cbp VIN^2 f for equal plates), the gate charge per cycle, the phase generator, and the leakage from VIN to ground. The off currents of SWvout, SWvdd1 and SWvdd2 grow with the voltage across them, so VOUT is found by bisection.

Every parameter comes from block runs that the model bench (`scripts/model_bench.py`) makes at the same corner and VIN, on the extracted core:

| parameter | tt, 0.55 V | ss_cold, 0.5 V | ff_hot, 0.6 V | block run |
|---|---|---|---|---|
| C1, C2 | 100.0, 100.0 pF | 88.9, 88.9 pF | 111.6, 111.6 pF | `benches/model_flying.sp` |
| parasitic capacitance of C1T, C1B, C2T, C2B | 0.68, 0.93, 0.44, 1.03 pF | 0.63, 0.93, 0.47, 1.04 pF | 0.78, 0.86, 0.22, 1.01 pF | `benches/model_flying.sp` |
| SWvout gate charge per cycle | 0.85 pC | 0.70 pC | 0.88 pC | `benches/model_flying.sp` |
| on-resistance of SWgnd1, SWvdd1, SWi1, SWi2, SWvout | 0.25, 0.39, 0.39, 0.41, 0.84 kOhm | 1.53, 4.58, 0.69, 5.01, 26.91 kOhm | 0.09, 0.15, 0.29, 0.15, 0.18 kOhm | `benches/switches.sp` |
| off current of SWvdd1, SWi2, SWvout | 11.1, 7.13, 13.9 nA | 0.108, 0.0603, 0.138 nA | 1710, 1110, 2140 nA | `benches/switches.sp`, `benches/model_leakage.sp` |
| gate charge per cycle and standing current | 2.17 pC, 6.35 nA | 1.73 pC, -0.354 nA | 3.21 pC, 589 nA | `benches/model_drive.sp` |

These are from `make model` (`signoff sim signoff/tahboost.toml model`), each corner at its own VIN, run on the extracted core before the phase generator and the capacitors were drawn. With the drawn capacitor block the capacitor deck reads C1 and C2 as 104.5 pF at tt, because Magic's extraction also counts metal 4 over metal 3 under the MIM (`doc/layout.md`). The bottom-plate fraction, the parasitic capacitance of C1B over C1, is 0.93 % at tt, 1.05 % at ss_cold and 0.77 % at ff_hot. The drive deck runs at 25 and 250 kHz, and the standing current is the difference of the two charges per cycle. At ss_cold it is below what that split resolves and reads slightly negative. The same runs compare the model with the converter bench at 2 uA and 250 kHz:

| corner | VIN | Vout, model | Vout, converter blocks extracted | error (row model_agreement, at most 3 %) | efficiency, model | efficiency, converter blocks extracted |
|---|---|---|---|---|---|---|
| tt | 0.55 V | 1.464 V | 1.465 V | 0.08 % | 66.9 % | 66.5 % |
| ss_cold | 0.5 V | 1.182 V | 1.187 V | 0.43 % | 61.9 % | 62.8 % |
| ff_hot | 0.6 V | 1.515 V | 1.505 V | 0.65 % | 39.1 % | 37.6 % |

This comparison is from the model bench of the last `signoff run signoff/tahboost.toml` (converter blocks extracted, controller from its schematics, REG low). The model is within 0.7 % of the transistors on Vout at every corner, and within 1.5 points on efficiency. `doc/sweep.md` gives the same comparison at every VIN. At ff_hot and light load it overstates the leakage a little (6.4 % against 7.6 % at 0.2 uA, 25 kHz and VIN 0.6 V), because the off currents of SWvdd1 and SWvdd2 take the voltage slope of SWvout's.

## Efficiency over load and VIN

The curves come from the real-number model over the grid of `make sweep` (doc/sweep.md), with the transistor points of the table above as markers. At tt and ss_cold the efficiency stays within 64 to 68 % from 0.2 to 3 uA at 0.55 V, because the clock scales with the load and the gate charge, bottom plates and slow-switching drop scale with it. At ss_cold and VIN 0.5 V it falls to 54 % at 3 uA, where the weak switches add their fast-switching drop. At ff_hot the off currents do not scale with the clock, so efficiency falls from 47 % at 3 uA to 6.5 % at 0.2 uA. The stretch row model_efficiency (at least 60 % from 0.2 to 3 uA at 0.55 V) is therefore met at tt (63.9 %) and ss_cold (65.5 %) and missed at ff_hot (6.5 %).

![efficiency against load](efficiency_load.png)

Model efficiency at VIN 0.55 V with the clock at 125 kHz per uA, from doc/sweep.md (`make sweep`), and the five converter runs of the table above at tt (extracted core) as markers, drawn by `make plots`.

![efficiency against VIN](efficiency_vin.png)

Model efficiency at 2 uA and 250 kHz against VIN, from doc/sweep.md (`make sweep`), drawn by `make plots`.

## Output ripple

COUT carries the load while P1 is high and is recharged from C1 as phase 2 begins, so VOUT is a sawtooth at the clock frequency. At tt, 0.55 V, 2 uA and 250 kHz its peak-to-peak ripple was 24.8 mV over the two cycles drawn below (ripple_mv of the waveforms bench, before the phase generator and the capacitors were drawn), and it is 23.6 mV over the last cycle of the converter bench with every block extracted (results above). The small steps of a few millivolts fall on the edges of P1.

![output ripple](ripple.png)

VOUT over the last two of 42 cycles at tt, 0.55 V, 2 uA, 250 kHz, from `signoff sim signoff/tahboost.toml waveforms --corner tt` (extracted core), drawn by `make plots`.

## Gate swings

The gates of SWvdd1 and SWvdd2 are pulled to VSS while P1D is high and follow their own capacitor node while it is low, so each switch turns off as a diode. The gate of SWvout sits at VOUT in phase 1 and falls to C2T in phase 2. Its swing is VOUT less 2 VIN, about 0.5 V, and is the only gate charge that goes back into the converter.

![gate swings](gate_swings.png)

The three self-controlled gates with their own nodes, and the phases at the core's inputs, over the last two of 42 cycles at tt, 0.55 V, 2 uA, 250 kHz (`signoff sim signoff/tahboost.toml waveforms --corner tt`, extracted core, drawn by `make plots`).

The converter bench prints each swing over the last cycle at VIN 0.55 V, 2 uA, 250 kHz (from the same `signoff run signoff/tahboost.toml` as the results above, the converter's blocks extracted, REG low):

| gate | swings between | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| SWvdd1 | VSS and C1T | 1.627 | 1.624 | 1.567 | V |
| SWvdd2 | VSS and C2T | 1.086 | 1.084 | 1.061 | V |
| SWvout | C2T and VOUT | 0.483 | 0.446 | 0.440 | V |

## Start-up

The converter starts from all nodes at zero with its load connected, because every block runs from VIN. In the plot below VOUT begins to rise when VIN passes about 0.4 V at tt, and at ss_cold only once VIN has reached 0.5 V. It reaches 90 % of its final Vout in 23.6 cycles at tt, 45.0 at ss_cold and 18.6 at ff_hot, against 100 cycles (the startup row in the results above). The plot was drawn before the phase generator and the capacitors were drawn.

![start-up](startup.png)

VIN ramps from zero over 10 clock cycles with 2 uA connected and every node at zero, at tt (0.55 V) and ss_cold (0.5 V), from `signoff sim signoff/tahboost.toml startup_waveform --corner tt` and `--corner ss_cold` (extracted core), drawn by `make plots`.

## Losses

`doc/losses.md` splits the input energy of a cycle by device and by phase, on the schematic (`make losses`, which runs the losses bench with `--schematic` at the four points below). Its lines add up to the input. The table below groups them, the switch lines being summed over the seven switches, as shares of the input energy in %.

| part | tt, 0.55 V, 2 uA, 250 kHz | ss_cold, 0.55 V, 2 uA, 250 kHz | ff_hot, 0.55 V, 2 uA, 250 kHz | ff_hot, 0.6 V, 0.2 uA, 25 kHz |
|---|---|---|---|---|
| load | 70.2 | 70.3 | 41.4 | 8.2 |
| conduction of the closed switches | 14.6 | 15.9 | 18.8 | 43.8 |
| leakage of the open switches | 0.9 | 0.2 | 25.3 | 31.7 |
| gate drive | 7.9 | 7.4 | 10.7 | 16.5 |
| bottom plates | 5.4 | 5.7 | 2.9 | 0.6 |
| reverse charge through SWvout | 0.5 | 0.0 | 0.7 | 0.0 |
| phase generator | 0.3 | 0.3 | 0.6 | 1.2 |

At tt and ss_cold the conduction of the switches, their gate drive and the bottom plates take most of what the load does not. At ff_hot the open lvt PMOS switches leak a quarter of the input away, SWvout and SWvdd1 most (9.5 % and 8.2 %), and that is why efficiency misses its row there. Note that the schematic gave 70.5 % at tt where the extracted core gave 67.3 %. The table was made by `make losses` before the phase generator and the capacitors were drawn, and was not run again. The loss bench now adds its own bottom-plate estimate (0.669 pF on C1B and on C2B), because the capacitor block's schematic has none.

## Area

Each block is drawn, and the figures are the area_um2 of its own sign-off run (`signoff run signoff/tahboost_core.toml`, `signoff/tahboost_nog.toml`, `signoff/tahboost_caps.toml`):

| block | contents | area (um2) |
|---|---|---|
| tahboost_core | the seven switches, their gate control, the six drivers and the kick capacitor | 17,168 |
| tahboost_nog | the phase generator with its three res_high_po delay lines | 5,892 |
| tahboost_caps | C1 and C2 (55 units of 30 um each) and COUT (165 units) | 295,758 |
| all three blocks | | 318,818 |

The capacitors take 93 % of it. The top level, which places the blocks and wires them together, is not drawn, so the converter needs somewhat more than the sum.

![tahboost_core](tahboost_core.png)

![tahboost_nog](tahboost_nog.png)

![tahboost_caps](tahboost_caps.png)

## Plots

The PNG files in doc/ are drawn by `make plots` (scripts/datasheet_plots.py, with matplotlib), which runs the benches named under each plot with `--out build/plots/NAME`, two at a time, and reads the model sweep from doc/sweep.md. They were last drawn before the phase generator and the capacitors were drawn, except the three layout pictures, which `make layout-png` draws from today's scripts.
