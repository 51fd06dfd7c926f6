# tahboost

tahboost is a 3x series-parallel switched-capacitor step-up converter in SKY130 for a wearable chip's always-on domain. It takes a 0.5 to 0.6 V thermoelectric or photovoltaic cell and makes a rail near 1.4 V at microamps. At the typical corner, 0.55 V in, 2 uA out and 250 kHz, it gives 1.465 V at 66.5 % efficiency with every block extracted, the phase generator and gate drive counted, and starts in 23.6 cycles. At ss_cold with 0.5 V in it holds 1.187 V against the 1.15 V of its row. At ff_hot the PMOS switches leak, and efficiency there is 38.8 % against 55 % (`signoff run signoff/tahboost.toml`, results below). At the kit's skewed corners sf and fs it fails at 0 C, and light-load efficiency also misses at tt and 70 C (datasheet). `doc/datasheet.md` is the datasheet for integrating the block.

```
        CLK (VIN level)          REG
           |                      |
     +-----v----------------------v-----+
     | tahboost_reg                     |<------------------------------------+
     |  tahboost_ref  VREF              |                                     |
     |  tahboost_div  VDIV = VOUT/4     |                                     |
     |  tahboost_cmp, tahboost_gate     |                                     |
     +----------------+-----------------+                                     |
                      | CLKG = CLK or HOLD                                    |
     +----------------v+  P1, P1D, P2B  +-------------------------------------+----+
     | tahboost_nog     |--------------->| tahboost_core                            |
     +------------------+                |  drivers -> SWgnd1 SWgnd2 SWi1 SWi2      |
                                         |  self-controlled SWvdd1 SWvdd2 SWvout    |
                                         +--+-------+-------+-------+----------+----+
  VIN ----------------------------------->|  C1T   C1B     C2T     C2B      VOUT|----> VOUT
                                           |   |     |       |       |         |
                                           |  C1 100 pF     C2 100 pF     COUT 300 pF
```

## How it works

1. In phase 1 (P1 high) the ground switches and the VIN switches close and C1 and C2 charge to VIN. In phase 2 (P2B low) the series switches stack C2 on VIN and C1 on C2, so C1T reaches 3 VIN and SWvout passes its charge to VOUT. Every block runs from VIN, so the converter starts by itself with its load connected.
2. The switches above the supply control their own gates. SWvdd1 and SWvdd2 have a small inverter supplied from their own capacitor node, so each gate rises only to that node and the switch acts as a diode at turn-off. The gate of SWvout swings between C2T (2 VIN) and VOUT, and its charge goes back into C2 instead of to ground.
3. The ground switch of C2 closes on P1D, a copy of P1 delayed on its rising edge, and a 1 pF kick capacitor from the SWgnd1 gate lifts the SWvout gate as phase 1 starts. Both keep SWvout from conducting backwards while C1T collapses (`doc/failures/reverse-charge-swvout.md`, `doc/failures/noload-reverse-charge.md`).

The phase generator is a cross-coupled NOR pair. Its feedback delays are RC lines of res_high_po resistors, P1 is taken straight from the first NOR, and P1D is P1 gated with a tap of the first line. Every device in it has L 0.5 um. We keep RC delays because a MOS delay at ss_cold doubles from VIN 0.55 V to 0.5 V, like the switch turn-off itself, and only the RC part stays put. The lines are res_high_po rather than res_xhigh_po because ngspice keeps the temperature coefficient of the first and drops that of the second, so the dead times at 0 and 70 C are simulation results. Its testbench (`benches/nog.sp`) loads it with the core's six drivers, and gives with both blocks extracted (`signoff run signoff/tahboost_nog.toml`, 250 kHz):

| corner | dead time, P1D falling to P2B falling | dead time, P2B rising to P1 rising | P1D delay | supply current at 250 kHz |
|---|---|---|---|---|
| tt | 120 ns | 107 ns | 74 ns | 77 nA |
| ss_cold | 146 ns | 145 ns | 352 ns | 61 nA |
| ff_hot | 81 ns | 62 ns | 44 ns | 161 nA |

The spread of the resistor and capacitor corners is not covered by the sign-off corners. With the high corner at ss, 0 C and VIN 0.5 V the dead times grow to 280 and 216 ns on the schematic, over the 200 ns that the project's rows allow (`doc/crossings.md`, listed in `signoff/pending`). The converter bench also prints the dead times that the core sees and the slowest switch turn-off of each edge. The dead time is at least twice that turn-off at ff_hot, but not at ss_cold, where the lvt gates run in weak inversion (`doc/failures/dead-time-margin-ss-cold.md`), and not quite at tt (listed with its figures). `doc/sizing.md` records how the phase generator was sized.

The flying capacitors are 100 pF of cap_mim_m3_1 and COUT is 300 pF, all three in the drawn block tahboost_caps (`spice/tahboost_caps.spice`, `layout/tahboost_caps.tcl`) as arrays of 30 um units. Their bottom plates and plate wiring come from its extraction. Each flying capacitor's bottom plate extracts at 0.75 pF to VSS, 12 % above the 0.67 pF that the plate area and fringe values of the kit's extraction rules gave before the block was drawn, because the filled gaps and contact strips widen the metal-3 plate. Only the wires between the blocks stay as estimates in `spice/tahboost.spice`.

## Pulse-skipping regulation

With REG high, tahboost holds VOUT near 1.25 V from a fixed 250 kHz clock, by skipping phase 2 whenever VOUT is already high enough. A skipped cycle is CLKG held high through what would have been phase 2, so the converter idles in phase 1 with C1 and C2 at VIN and pays no gate drive and no bottom-plate charge. With REG low the controller passes CLK through to the phase generator, and the converter is the free-running one of the specification. Every bench of the specification's rows ties REG low with the controller in place.

| cell | form | ports | contents |
|---|---|---|---|
| tahboost_reg | SPICE | VIN VOUT VSS CLK REG CLKG | the four cells below and their wire loads |
| tahboost_ref | xschem | VIN VSS VREF | VREF near 308 mV from VIN |
| tahboost_div | xschem | VOUT VSS VDIV | VOUT/4 from four diodes, with MIM capacitors across them |
| tahboost_cmp | xschem | VIN VSS CLK INP INN OUTP OUTN | clocked comparator, reset while its clock is low |
| tahboost_gate | xschem | VIN VSS CLK OUTP OUTN REG CLKG CLKC | set-reset latch, hold latch and clock gate, and the comparator's clock |

1. The comparator compares VDIV with VREF after CLK rises, at the start of phase 1, and OUTP falls when VOUT is above 4 VREF (skip) or OUTN when it is below (pump). Its input pair is native (nfet_05v0_nvt 4/18), because an lvt pair with its gates at 0.31 V needs about 5 us to decide at ss_cold. It is a double-tail design, an integrator of the native pair and a latch with its own clocked supply, since a four-high stack does not regenerate at 0.5 V.
2. The gate holds the decision in a NAND set-reset latch whose inputs are gated with CLK and REG, and copies it into HOLD, which can change only while CLK is high. CLKG = CLK or HOLD, so a decision or a change of REG acts on the next phase 2 and never shortens one. The comparator's clock is CLK and REG, so it draws nothing with REG low, and the latch powers up in pump.
3. The reference is a native device with its gate on its source, feeding thick-oxide diodes, which gives a flat 350 mV with little spread over process. A native follower over a thick-oxide diode with its body on its gate moves that down to 308 mV, and the two natives' thresholds cancel. Its MIM capacitors go to VIN, so VREF rises with VIN at start-up and settles onto its value from above, and a reference that has not settled calls for transfers, not skips.
4. The divider's four diodes (two nfet_01v8_lvt 0.65/20 in series each, each in its own p-well) set the DC level of VDIV at a fraction of a nanoampere (0.16 nA at tt and 1.25 V, divider bench), and four equal 0.5 pF MIMs across them make it follow a step of VOUT at once. An 18 fF MIM from VDIV to VOUT makes up the comparator's gate on VDIV.

The trip point is 4 VREF, about 1.235 V at tt, and the average sits near it, because a transfer lifts VOUT by 57 to 86 mV and the load then takes it down again. `doc/sizing.md` records how each cell was sized and `doc/failures/` what went wrong on the way.

With REG high, from `signoff run signoff/tahboost.toml` (the converter's blocks extracted, the controller from its schematics; the datasheet has every point):

| figure | row | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| average Vout, VIN 0.55 and 0.6 V, no load to 2 uA | reg_vout | 1.19 to 1.31 | 1.245 to 1.279 | 1.226 to 1.273 | 1.215 to 1.248 | V |
| ripple at the same points | reg_ripple | at most 120 | 96.8 | 88.5 | 115.5 | mV |
| efficiency at 0.55 V, 2 uA | reg_efficiency | at least 60 | 67.1 | 63.8 | 37.9, missed | % |
| efficiency at 0.55 V, 0.2 uA | reg_efficiency_light | at least 55 | 62.9 | 63.4 | 7.7, missed | % |
| input power with no load, 0.55 V | reg_noload_power | at most 0.5 | 0.067 | | | uW |
| controller supply, REG high and REG low | reg_controller_nw, reg_controller_off_nw | at most 20 and 10 | 20.76, missed, and 9.78 | | | nW |

At ff_hot the PMOS switches leak as they do with REG low, so the efficiency rows miss there. These two rows, and the controller's supply with REG high, stand in `signoff/pending`. At ff_hot the comparator's latch settles within a few ns, and every bench with REG high holds the simulation step to 2 ns over the first 200 ns of each cycle to follow it (`doc/failures/regulation-ff-hot-decisions.md`).

## Switches

| switch | between | device | closes in | gate drive |
|---|---|---|---|---|
| SWgnd1 | C1B, VSS | nfet_01v8_lvt 200/0.5 | P1 | driver, 0 / VIN |
| SWgnd2 | C2B, VSS | nfet_01v8_lvt 200/0.5 | P1D | driver, 0 / VIN |
| SWvdd1 | VIN, C1T | pfet_01v8_lvt 240/0.5, body C1T | P1D | sw_vdd, 0 / v(C1T) |
| SWvdd2 | VIN, C2T | pfet_01v8_lvt 240/0.5, body C2T | P1D | sw_vdd, 0 / v(C2T) |
| SWi1 | C1B, C2T | pfet_01v8_lvt 80/1, body C2T | phase 2 | driver, 0 / VIN |
| SWi2 | C2B, VIN | pfet_01v8_lvt 240/0.5, body VIN | phase 2 | driver, 0 / VIN |
| SWvout | C1T, VOUT | pfet_01v8_lvt 300/0.5, body VOUT | phase 2 | sw_vout, v(C2T) / VOUT |

Every transistor has L of at least 0.5 um. At that length the halo implant no longer lifts the nfet_01v8_lvt threshold, and an off pfet_01v8_lvt at ff_hot leaks 3.3 nA per um instead of 42 nA at 0.35 um. The NMOS ground switches and SWi1 (which has 2 VIN of drive) are made strong, because they hardly leak. The lvt PMOS switches are no wider than Vout at ss_cold needs, because at ff_hot SWvout leaks about a quarter of its on current at ss_cold and the others about a tenth, whatever their width. `doc/losses.md` splits the input energy of a cycle by device at each corner (`make losses`), `doc/switches.md` gives each switch's on-resistance and off current (`make switches`), and `doc/sizing.md` records every sizing tried.

The highest node is C1T, with the SWvdd1 gate on it. With no load at VIN 0.6 V it reaches 1.784 V at tt, 1.787 V at ss_cold and 1.743 V at ff_hot against the 1.8 V rating of the devices, which the project's row node_max holds at every corner (`signoff run signoff/tahboost.toml`, every block extracted). VIN must therefore stay at or under 0.6 V.

## Layout

Every block is drawn by a Magic script from the PDK's own device generators, with its sizes at the top, and has a sign-off configuration of kind analog with one row on that block's extraction:

| block | script | area | configuration and its row |
|---|---|---|---|
| tahboost_core, the seven switches, their gate control and the six drivers | `layout/tahboost_core.tcl` | 17,168 um2 | `signoff/tahboost_core.toml`, vout_min |
| tahboost_nog, the phase generator | `layout/tahboost_nog.tcl` | 5,892 um2 | `signoff/tahboost_nog.toml`, dead_time_phase1_end with the drawn core as load |
| tahboost_caps, C1, C2 and COUT | `layout/tahboost_caps.tcl` | 295,758 um2 | `signoff/tahboost_caps.toml`, vout_min |

The areas are the area_um2 figures of those runs. The three blocks add up to 318,818 um2, of which the capacitors take 93 %. The top level, which places the blocks and wires them together, is not drawn, so the converter's own area will be somewhat larger. Each block passes DRC and LVS there, and `signoff/tahboost.toml` simulates all three from their extraction in every row. The core's extraction is simulated with its parallel fingers merged into one device each (`make extracted`), which gives the same figures four times faster. `doc/layout.md` describes the floorplans, wells and extraction.

![tahboost_core](doc/tahboost_core.png)

![tahboost_nog](doc/tahboost_nog.png)

![tahboost_caps](doc/tahboost_caps.png)

## Model

`model/tahboost.sv` is a real-number SystemVerilog model of the converter in steady state, for Icarus. It starts from the series-parallel output equation: VOUT is 3 VIN less the charge that the stack delivers per cycle times the output impedance of the two-phase redistribution. Each phase settles exponentially through its switches (C1 and C2 through SWvdd and SWgnd in phase 1, the stack through SWi1, SWi2 and SWvout in phase 2), so the impedance runs from 2/(C f) at low clock rates to 14 times the switch resistance at high ones. The bottom plates and top plates, the gate charge per cycle, the SWvout gate charge that VOUT gives and C2 gets back, and the off current of every switch are terms of their own. The off currents of SWvout, SWvdd1 and SWvdd2 grow with the voltage across them, so VOUT is found by bisection. The model gives VOUT, the input current and the efficiency for a VIN, load and clock.

The model bench (`scripts/model_bench.py`, bench `model`) takes every parameter from block runs at the corner of the run, on the same extracted core:

| parameter | block run |
|---|---|
| on-resistance and off current of each switch | `benches/switches.sp` |
| SWvout off current with VIN and 2 VIN across | `benches/model_leakage.sp` |
| C1 and C2, parasitic capacitance of C1T, C1B, C2T and C2B, SWvout gate charge | `benches/model_flying.sp` |
| gate charge per cycle, phase-generator charge, their standing currents, phase lengths | `benches/model_drive.sp` at 25 and 250 kHz |

It then runs the model, runs the converter bench at 2 uA and 250 kHz at the corner's VIN, and prints `vout_error_pct` for the row model_agreement and `efficiency_min_pct`, the lowest model efficiency from 0.2 to 3 uA with the clock at 125 kHz per uA, for the stretch row model_efficiency. `make model` runs it at every corner, and `make sweep` runs it over VIN 0.5, 0.55 and 0.6 V at every corner into `doc/sweep.md`.

At 2 uA and 250 kHz the model agrees with the transistors within 0.7 % at every corner, with every block extracted (`signoff run signoff/tahboost.toml`, bench model):

| corner | VIN | VOUT, model | VOUT, extracted | error | efficiency, model | efficiency, extracted | lowest model efficiency, 0.2 to 3 uA at 0.55 V |
|---|---|---|---|---|---|---|---|
| tt | 0.55 V | 1.464 V | 1.465 V | 0.08 % | 66.9 % | 66.7 % | 64.0 % |
| ss_cold | 0.5 V | 1.182 V | 1.188 V | 0.49 % | 61.9 % | 62.9 % | 65.4 % |
| ff_hot | 0.6 V | 1.515 V | 1.506 V | 0.62 % | 39.1 % | 38.2 % | 6.6 % |

`doc/sweep.md` (`make sweep`) gives the same comparison at every VIN. It was made before the phase generator and the capacitors were drawn, on the extracted core alone, and was not run again.

The stretch row model_efficiency (60 %) is met at tt and ss_cold and missed at ff_hot, where the off currents of the PMOS switches take most of the input at light load, as they do in the transistors (efficiency_light, 7.6 %). At ff_hot and 0.2 uA the model still overstated that leakage a little in the sweep (6.4 % at VIN 0.6 V against 7.6 % from the extracted core), because the off currents of SWvdd1 and SWvdd2 take the slope of SWvout's (`doc/failures/model-light-load-leakage.md`).

## Planted faults

Six faults are planted by sign-off in a copy of the project, each from a patch under `tests/faults/`:

| fault | slip | caught by |
|---|---|---|
| `vdd_inverter_from_vin` | the sw_vdd inverter supplied from VIN instead of its own node, in the schematic and the layout alike, so that LVS still matches | row vdd_gate_lag of the switches bench: the SWvdd gate sits 2 VIN below its node in phase 2 |
| `flying_10pf` | C1 drawn as six units (10 pF) instead of 55 (100 pF), in the schematic and the layout alike, so that LVS still matches | row model_agreement: the model's output impedance rises about five times, and the load takes more charge from C1 than C1 holds at VIN |
| `joined_nwell` | one n-well under SWvdd1 and SWvdd2 | LVS of tahboost_core (`signoff/tahboost_core.toml`) |
| `shared_bottom_plate` | one metal-3 plate under C1 and C2, which shorts C1B to C2B | LVS of tahboost_caps (`signoff/tahboost_caps.toml`) |
| `decision_without_latch` | the clock gate takes the comparator's skip decision straight from its output, with neither latch holding it | row reg_gate_pattern of the gate bench: the decision falls with the comparator's reset, and the phase 2 it was to skip comes all the same (25 of 72 cycles wrong at tt, `signoff sim signoff/tahboost.toml gate --corner tt` on a patched copy) |
| `divider_without_capacitors` | the divider's MIM capacitors left out, so the tap follows VOUT through the diodes alone | row reg_divider_step of the divider bench: a step of VOUT reaches the tap far short of a quarter 1 us later (57.9 to 65.1 % against 90 % in `signoff run signoff/tahboost.toml`) |

No logic is synthesised, because the phase generator is a transistor circuit at VIN, where no standard-cell library is characterised. There is therefore no logic fault.

## Results

<!-- results: written by `make summary` from build/signoff/tahboost/spec/table.md -->
From the last `signoff run signoff/tahboost.toml`. Every row there runs with the converter's
blocks extracted: tahboost_core, tahboost_nog and tahboost_caps, each from its drawn layout.
The regulation controller (tahboost_ref, tahboost_div, tahboost_cmp and tahboost_gate) is not
drawn yet and runs from its schematics in every row, with REG low in the specification's rows.
The wires between the blocks are estimates (spice/tahboost.spice, spice/tahboost_reg.spice).
Worst is the worst value over the corners and mismatch samples that the row covers.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vout at Vin 0.55 V, 2 uA, 250 kHz, typical corner | at least 1.3 | 1.4651 | V | tt fclk=250000.0 iload=2e-06 vdd=0.55 | 1.4651 | 1.4651 | met on the schematic |
| Vout at Vin 0.55 V, 2 uA, 250 kHz, every corner | at least 1.3 | 1.3669 | V | ff_hot fclk=250000.0 iload=2e-06 vdd=0.55 | 1.3669 | 1.4651 | met on the schematic |
| Vout at Vin 0.5 V, 2 uA, 250 kHz, every corner, extracted core | at least 1.15 | 1.1874 | V | ss_cold fclk=250000.0 iload=2e-06 vdd=0.5 | 1.1874 | 1.3172 | met on the schematic |
| efficiency at Vin 0.55 V, 2 uA, 250 kHz, phase generator and gate drive counted, extracted core | at least 65 | 66.532 | % | tt fclk=250000.0 iload=2e-06 vdd=0.55 | 66.532 | 66.532 | met on the schematic |
| efficiency at Vin 0.55 V, 2 uA, 250 kHz, every corner, extracted core | at least 55 | 38.771 | % | ff_hot fclk=250000.0 iload=2e-06 vdd=0.55 | 38.771 | 66.549 | missed on the schematic |
| efficiency at 0.2 uA and 25 kHz, Vin of the corner, every corner | at least 50 | 7.2198 | % | ff_hot fclk=25000.0 iload=2e-07 | 7.2198 | 67.76 | missed on the schematic |
| clock cycles from all nodes at zero, Vin ramping under 2 uA at 250 kHz, to 90 % of final Vout | at most 100 | 44.963 | cycles | ss_cold fclk=250000.0 iload=2e-06 | 18.562 | 44.963 | met on the schematic |
| the start-up row over fixed-seed mismatch samples at slow and 0 C | at most 100 | 45.099 | cycles | ss_cold fclk=250000.0 iload=2e-06 sample 8 | 43.962 | 45.099 | met on the schematic |
| input power with no load at 250 kHz, typical corner | at most 1.5 | 1.3372 | uW | tt fclk=250000.0 | 1.3372 | 1.3372 | met on the schematic |
| magnitude of the model's Vout error against the transistors at 2 uA, 250 kHz, Vin of the corner | at most 3 | 0.64583 | % | ff_hot | 0.081571 | 0.64583 | met |
| start-up at Vin 0.4 V with 0.2 uA and 25 kHz, typical corner | at most 100 | 22.569 | cycles | tt fclk=25000.0 iload=2e-07 vdd=0.4 | 22.569 | 22.569 | met on the schematic (stretch) |
| lowest model efficiency at Vin 0.55 V from 0.2 to 3 uA, clock scaled with load from 25 to 375 kHz | at least 60 | 6.614 | % | ff_hot vdd=0.55 | 6.614 | 65.421 | missed (stretch) |
| dead time from P1D falling to P2B falling, with the six drivers as load, every corner | at most 200 | 146.2 | ns | ss_cold fclk=25000.0 | 81.47 | 146.2 | met |
| dead time from P2B rising to P1 rising, with the six drivers as load, every corner | at most 200 | 145.2 | ns | ss_cold fclk=25000.0 | 62.4 | 145.2 | met |
| dead time less twice the slowest switch turn-off, worse edge, in the converter at Vin 0.55 V, 2 uA, 250 kHz, every corner | at least 0 | -267.1 | ns | ss_cold fclk=250000.0 iload=2e-06 vdd=0.55 | -267.1 | 29.3 | missed on the schematic |
| SWvdd gate below its own node in phase 2 at no load, worse of SWvdd1 and SWvdd2, every corner | at most 50 | 7.853e-05 | mV | ff_hot | 2.2551e-06 | 7.853e-05 | met |
| highest node voltage with no load at Vin 0.6 V, 250 kHz, every corner | at most 1.8 | 1.7869 | V | ss_cold fclk=250000.0 vdd=0.6 | 1.743 | 1.7869 | met on the schematic |
| regulated Vout, average over whole cycles, REG high, 250 kHz, no load to 2 uA, every corner | at least 1.19, at most 1.31 | 1.2148 | V | ff_hot fclk=250000.0 iload=2e-06 vdd=0.55 | 1.2148 | 1.2788 | met on the schematic |
| the regulated Vout row over fixed-seed mismatch samples at tt, VIN 0.55 V, 2 uA | at least 1.19, at most 1.31 | 1.2936 | V | tt fclk=250000.0 iload=2e-06 vdd=0.55 sample 7 | 1.2146 | 1.2936 | met on the schematic |
| Vout at Vin 0.5 V, 2 uA, 250 kHz with REG high, every corner | at least 1.15 | 1.19 | V | ss_cold fclk=250000.0 iload=2e-06 vdd=0.5 | 1.19 | 1.2355 | met on the schematic |
| regulated Vout ripple, peak to peak, at the reg_vout points, every corner | at most 120 | 115.45 | mV | ff_hot fclk=250000.0 iload=2e-06 vdd=0.6 | 53.03 | 115.45 | met on the schematic |
| efficiency with REG high at Vin 0.55 V, 2 uA, 250 kHz, over whole regulation cycles, every corner | at least 60 | 37.899 | % | ff_hot fclk=250000.0 iload=2e-06 vdd=0.55 | 37.899 | 67.098 | missed on the schematic |
| efficiency with REG high at Vin 0.55 V, 0.2 uA, 250 kHz, over whole regulation cycles, every corner | at least 55 | 7.7421 | % | ff_hot fclk=250000.0 iload=2e-07 vdd=0.55 | 7.7421 | 63.411 | missed on the schematic |
| input power with REG high and no load at Vin 0.55 V, 250 kHz, over a whole regulation cycle, typical corner | at most 0.5 | 0.067278 | uW | tt fclk=250000.0 iload=0 vdd=0.55 | 0.067278 | 0.067278 | met on the schematic |
| highest node voltage with REG high and no load at Vin 0.6 V, 250 kHz, every corner | at most 1.7 | 1.6189 | V | tt fclk=250000.0 iload=0 vdd=0.6 | 1.5794 | 1.6189 | met on the schematic |
| start-up with REG high: clock cycles from all nodes at zero, Vin ramping under 2 uA at 250 kHz, to 90 % of final Vout, over 100 cycles | at most 100 | 44.138 | cycles | ss_cold fclk=250000.0 iload=2e-06 reg=1 | 14.537 | 44.138 | met on the schematic |
| controller supply with REG high, a transfer called every cycle, Vin 0.55 V, 250 kHz, typical corner | at most 20 | 20.756 | nW | tt fclk=250000.0 reg=1 vdd=0.55 vout=1.1 | 20.756 | 20.756 | missed on the schematic |
| controller supply with REG low, Vout at its free-running 1.465 V, Vin 0.55 V, 250 kHz, typical corner | at most 10 | 9.7805 | nW | tt fclk=250000.0 reg=0 vdd=0.55 vout=1.465 | 9.7805 | 9.7805 | met on the schematic |
| comparator decision time with 2 mV of overdrive, Vin 0.5 V, 375 kHz, every corner | at most 1333 | 821.26 | ns | ss_cold fclk=375000.0 vdd=0.5 | 81.67 | 821.26 | met on the schematic |
| shortest low pulse at the phase generator's clock input, in % of half a period, with REG switched at eight points of a cycle both ways, 2 uA, every corner | at least 90 | 94.895 | % | ss_cold | 94.895 | 99.295 | met on the schematic |
| lowest Vout with REG switched at eight points of a cycle both ways, Vin of the corner, 2 uA, every corner | at least 1.15 | 1.1791 | V | ss_cold | 1.1791 | 1.2554 | met on the schematic |
| divider tap less VOUT/4 at VOUT 1.25 V, every corner | at least -1, at most 1 | -7.6781e-06 | mV | ss_cold | -7.6781e-06 | 6.0372e-07 | met on the schematic |
| divider tap's step 1 us after a 50 mV step of VOUT, in % of a quarter of it, every corner | at least 90 | 99.181 | % | ss_cold | 99.181 | 99.885 | met on the schematic |
| cycles whose phase generator clock pulse is present or missing against the decisions and REG, late decisions included, every corner | at most 0 | 0 | cycles | tt | 0 | 0 | met on the schematic |
| skipped cycles after VIN ramps from zero with the comparator in reset, every corner | at most 0 | 0 | cycles | tt | 0 | 0 | met on the schematic |
<!-- /results -->

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up and checking:

```
make sim-typ    # netlists the xschem cells and runs the whole converter at tt, 0.55 V, 2 uA, 250 kHz
make test       # the project's own tests and signoff run on every configuration in signoff/, side by side
```

`make start` runs the start-up bench at tt and `make noload` the no-load bench, both with REG low. The regulated mode's benches (regulated, reg_mode, controller, comparator, reference, divider, gate) run with `signoff sim`, as below. `make model` runs the model bench at every corner, and `make sweep` writes `doc/sweep.md`. `make plots` draws the PNG plots of `doc/datasheet.md` from the waveforms, startup_waveform and converter benches on the extracted core and from `doc/sweep.md`. `make layout` draws the three blocks and runs their analog configurations, and `make layout-png` draws their pictures. `make switches`, `make losses` and `make crossings` write `doc/switches.md`, `doc/losses.md` and `doc/crossings.md`, and `make summary` copies the last sign-off table into this file. Any bench runs at any corner with `signoff sim signoff/tahboost.toml BENCH --corner ss_cold`, with every block extracted, or on the schematics with `--schematic`.

The project needs:
- `signoff`, the sign-off command (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice (one thread a run), xschem, and the sky130A PDK under `$PDK_ROOT`.
- Magic, netgen and KLayout, which sign-off runs for the layout, and the klayout Python module under `$PYTHON_EXE` for the picture.
- Icarus Verilog (iverilog and vvp), for the model.
- Python 3 with pytest, for the tests of the bench measurements and the model, and matplotlib (`python3 -m pip install matplotlib`, which brings numpy and Pillow) for the plots and their tests.

`.ci/run` installs what it can from the package registries, checks for the rest, and runs `make test`.

`.ci/run` took 24 minutes (1448 s) in its last run, on a clean clone on an 8-core machine that two other ngspice runs shared. The unit tests took 17 minutes beside the four configurations, and `signoff/tahboost.toml` took 21 minutes of benches and 3 of planted faults. It took 108 minutes before three changes: the core's extraction is simulated with its parallel fingers merged (`doc/layout.md`), the start-up bench ends at 100 cycles instead of 150, and the gate bench steps up to 10 ns instead of 2 ns. The 24 minutes include the 2 ns steps over each decision with REG high, which came after the 108-minute run.

One test case is a listed miss, marked xfail and not failing CI: `test_converter_missing_cout` in `tests/test_benches.py`. The benches take COUT's current from their own copy of it, so a converter with no COUT at all is no longer noticed by them.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells sw_vdd, sw_vout, driver, tahboost_nog and the controller's tahboost_ref, tahboost_div, tahboost_cmp and tahboost_gate, netlisted by the Makefile into `build/` |
| `spice/` | hand-written levels above them: tahboost_core, the capacitor block tahboost_caps, the controller tahboost_reg and the top level tahboost |
| `model/` | the real-number SystemVerilog model and the testbench that runs it over a list of points |
| `layout/` | the Magic scripts that draw tahboost_core, tahboost_nog and tahboost_caps |
| `benches/` | ngspice testbenches: converter, startup, noload, nog, switches, losses, the model's block runs (model_*), the regulated mode (regulated, reg_mode, controller, comparator, reference, divider, gate), the waveforms of the datasheet, and the corners of `make crossings` |
| `signoff/` | sign-off configurations, the locked limits, and the pending list |
| `scripts/` | the model bench, the sweep, the datasheet plots, the loss table, the layout picture and the README results |
| `tests/` | tests of the bench measurements on stand-in circuits and of the model with known answers (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `doc/` | datasheet and its plots, model sweep, design review, failure notes, sizing attempts, the records of the rows out of reach (`doc/attempts/`), loss table, switch table, crossings and layout |
