# tahboost

tahboost is a 3x series-parallel switched-capacitor step-up converter in SKY130 for a wearable chip's always-on domain. It takes a 0.5 to 0.6 V thermoelectric or photovoltaic cell and makes a rail near 1.4 V at microamps. At the typical corner, 0.55 V in, 2 uA out and 250 kHz, the schematic gives 1.466 V at 74.2 % efficiency, with the phase generator and gate drive counted, and starts in 34 cycles (`signoff run signoff/tahboost.toml`, results below). The slow and fast corners are not closed yet.

```
         CLK (VIN level)
           |
     +-----v------+  P1, P1D, P2B  +------------------------------------------+
     | tahboost_  |--------------->| tahboost_core                            |
     | nog        |                |  drivers -> SWgnd1 SWgnd2 SWi1 SWi2      |
     +------------+                |  self-controlled SWvdd1 SWvdd2 SWvout    |
                                   +--+-------+-------+-------+----------+----+
  VIN ------------------------------>|  C1T   C1B     C2T     C2B      VOUT|----> VOUT
                                      |   |     |       |       |         |
                                      |  C1 100 pF     C2 100 pF     COUT 300 pF
```

## How it works

1. In phase 1 (P1 high) the ground switches and the VIN switches close and C1 and C2 charge to VIN. In phase 2 (P2B low) the series switches stack C2 on VIN and C1 on C2, so C1T reaches 3 VIN and SWvout passes its charge to VOUT. Every block runs from VIN, so the converter starts by itself with its load connected.
2. The switches above the supply control their own gates. SWvdd1 and SWvdd2 have a small inverter supplied from their own capacitor node, so each gate rises only to that node and the switch acts as a diode at turn-off. The gate of SWvout swings between C2T (2 VIN) and VOUT, and its charge goes back into C2 instead of to ground.
3. The ground switch of C2 closes on P1D, a copy of P1 delayed on its rising edge, and a 0.5 pF kick capacitor from the SWgnd1 gate lifts the SWvout gate as phase 1 starts. Both keep SWvout from conducting backwards while C1T collapses (`doc/failures/reverse-charge-swvout.md`).

The phase generator is a cross-coupled NOR pair whose feedback delays are RC ramps of res_xhigh_po resistors into gate capacitance, and P1D is P1 gated with a tap of the first ramp. Its dead times are 88 ns at tt, 185 to 196 ns at ss_cold and 42 to 51 ns at ff_hot, and P1D rises 76 ns after P1 at tt (schematic, from a standalone testbench of the phase generator with 40 fF on each output and the resistors at their nominal corner, run while it was designed; that testbench is not in the project yet). It switches at 250 kHz from VIN 0.4 V, and at 0.3 V only with a 25 kHz clock. The margin against the 200 ns allowed at ss_cold is thin, and the phase generator alone has not been run with the resistor corners that sign-off pairs with ss_cold and ff_hot. Note also that ngspice drops the temperature coefficient of res_xhigh_po, so these delays across temperature are a simulation estimate.

The flying capacitors are 100 pF cap_mim_m3_1 and COUT is 300 pF. Each MIM has its bottom-plate capacitance in the top-level netlist (0.67 pF, from the metal-3 area and fringe values of the kit's extraction rules).

## Switches

| switch | between | device | closes in | gate drive |
|---|---|---|---|---|
| SWgnd1 | C1B, VSS | nfet_01v8_lvt 50/0.5 | P1 | driver, 0 / VIN |
| SWgnd2 | C2B, VSS | nfet_01v8_lvt 50/0.5 | P1D | driver, 0 / VIN |
| SWvdd1 | VIN, C1T | pfet_01v8_lvt 160/0.5, body C1T | P1D | sw_vdd, 0 / v(C1T) |
| SWvdd2 | VIN, C2T | pfet_01v8_lvt 160/0.5, body C2T | P1D | sw_vdd, 0 / v(C2T) |
| SWi1 | C1B, C2T | pfet_01v8 50/0.35, body C2T | phase 2 | driver, 0 / VIN |
| SWi2 | C2B, VIN | pfet_01v8_lvt 160/0.5, body VIN | phase 2 | driver, 0 / VIN |
| SWvout | C1T, VOUT | pfet_01v8_lvt 320/0.5, body VOUT | phase 2 | sw_vout, v(C2T) / VOUT |

Every nfet_01v8_lvt has L of at least 0.5 um, where the halo implant no longer lifts its threshold. `doc/switches.md` gives each switch's on-resistance and off current at ss_cold and ff_hot (`make switches`), and `doc/sizing.md` the sizing attempts.

## Results

<!-- results: written by `make summary` from build/signoff/tahboost/spec/table.md -->
From the last `signoff run signoff/tahboost.toml`. The Status column says whether a figure
comes from the schematic or the extracted layout; Worst is the worst value over the corners
and mismatch samples that the row covers.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vout at Vin 0.55 V, 2 uA, 250 kHz, typical corner | at least 1.3 | 1.4662 | V | tt fclk=250000.0 iload=2e-06 vdd=0.55 | 1.4662 | 1.4662 | met on the schematic |
| Vout at Vin 0.55 V, 2 uA, 250 kHz, every corner | at least 1.3 | 1.3756 | V | ff_hot fclk=250000.0 iload=2e-06 vdd=0.55 | 1.3756 | 1.4662 | met on the schematic |
| Vout at Vin 0.5 V, 2 uA, 250 kHz, every corner, extracted core | at least 1.15 | 0.60386 | V | ss_cold fclk=250000.0 iload=2e-06 vdd=0.5 | 0.60386 | 1.3144 | missed on the schematic |
| efficiency at Vin 0.55 V, 2 uA, 250 kHz, phase generator and gate drive counted, extracted core | at least 65 | 74.155 | % | tt fclk=250000.0 iload=2e-06 vdd=0.55 | 74.155 | 74.155 | met on the schematic |
| efficiency at Vin 0.55 V, 2 uA, 250 kHz, every corner, extracted core | at least 55 | 33.369 | % | ff_hot fclk=250000.0 iload=2e-06 vdd=0.55 | 33.369 | 74.155 | missed on the schematic |
| efficiency at 0.2 uA and 25 kHz, Vin of the corner, every corner | at least 50 | 4.2595 | % | ff_hot fclk=25000.0 iload=2e-07 | 4.2595 | 74.868 | missed on the schematic |
| clock cycles from all nodes at zero, Vin ramping under 2 uA at 250 kHz, to 90 % of final Vout | at most 100 | 10000 | cycles | ss_cold fclk=250000.0 iload=2e-06 | 20.55 | 10000 | missed on the schematic |
| the start-up row over fixed-seed mismatch samples at slow and 0 C | at most 100 | 10000 | cycles | ss_cold fclk=250000.0 iload=2e-06 sample 1 | 10000 | 10000 | missed on the schematic |
| input power with no load at 250 kHz, typical corner | at most 1.5 | 0.76939 | uW | tt fclk=250000.0 | 0.76939 | 0.76939 | met on the schematic |
| magnitude of the model's Vout error against the transistors at 2 uA, 250 kHz, Vin of the corner | at most 3 |  | % |  |  |  | not measured |
| start-up at Vin 0.4 V with 0.2 uA and 25 kHz, typical corner | at most 100 | 10000 | cycles | tt fclk=25000.0 iload=2e-07 vdd=0.4 | 10000 | 10000 | missed on the schematic (stretch) |
| lowest model efficiency at Vin 0.55 V from 0.2 to 3 uA, clock scaled with load from 25 to 375 kHz | at least 60 |  | % |  |  |  | not measured (stretch) |
<!-- /results -->

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up and checking:

```
make sim-typ    # netlists the xschem cells and runs the whole converter at tt, 0.55 V, 2 uA, 250 kHz
make test       # the project's own tests, then signoff run on every configuration in signoff/
```

`make start` runs the start-up bench at tt, `make noload` the no-load bench, `make switches` writes `doc/switches.md`, and `make summary` copies the last sign-off table into this file. Any bench runs at any corner with `signoff sim signoff/tahboost.toml BENCH --corner ss_cold`.

The project needs:
- `signoff`, the sign-off command (read `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice (one thread a run), xschem, and the sky130A PDK under `$PDK_ROOT`.
- Python 3 with pytest, for the tests of the bench measurements.

`.ci/run` installs what it can from the package registries, checks for the rest, and runs `make test`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells sw_vdd, sw_vout, driver and tahboost_nog, netlisted by the Makefile into `build/` |
| `spice/` | hand-written levels above them: tahboost_core and the top level tahboost |
| `benches/` | ngspice testbenches: converter, startup, noload, switches |
| `signoff/` | sign-off configuration, the locked limits, and the pending list |
| `tests/` | tests of the bench measurements on stand-in circuits (`tests/cases/`) |
| `doc/` | design review, failure notes, switch tables and sizing attempts |
