# Layout

## The core, tahboost_core

tahboost_core (the seven power switches, the gate control of SWvdd and SWvout, the six drivers and the 1 pF kick capacitor) is drawn by one Magic Tcl script, `layout/tahboost_core.tcl`. Every device comes from the PDK's own generators, and the script places and wires them from the sizes of the generated cells. The MIM flying and output capacitors and the phase generator are blocks of their own, drawn the same way (below). The three scripts share their drawing helpers, which place boxes, vias and labels in microns on Magic's grid, from `layout/drawing.tcl`. `make layout-gds` draws every block into `build/`, and `make layout` then runs the analog configuration of each (`signoff/tahboost_core.toml`, `signoff/tahboost_nog.toml`, `signoff/tahboost_caps.toml`).

![tahboost_core](tahboost_core.png)

The picture is rendered by `make layout-png` from the layout of today's sizes.

### Floorplan

The core is two rows of devices with a routing channel between them. The top row holds the PMOS switches with their gates facing down into the channel. The bottom row holds the NMOS devices, the drivers and the kick capacitor with their gates facing up.

| row | devices, left to right |
|---|---|
| top | SWvout M1 and M2, SWvdd1 M1 and M2, SWvdd2 M1 and M2, SWi1, SWi2 |
| bottom | SWvout M3 (deep n-well), SWvdd1 M3, SWvdd2 M3, SWgnd1, SWgnd2, kick capacitor, drivers gnd1, gnd2, i1, i2, vdd1, vdd2 |

Each device sits in a slot with a riser column for its source on the left and one for its drain on the right. The fingers are strapped on metal 2, the source stripes by a bar across the half of the fingers away from the gate and the drain stripes by a bar across the other half. Every net has its own metal-3 track in the channel. Bottom-row terminals rise to their track on metal 2, and top-row terminals come down on metal 4 through a via stack, so risers from the two rows never meet. The kick capacitor's bottom plate reaches the GATE_GND1 track (the lowest one) directly on metal 3.

Supply and capacitor nets (VIN, VSS, VOUT, C1T, C1B, C2T, C2B) are 1 um wide on every layer, and the other nets 0.5 um. The ports are labelled on their tracks in the top cell.

Placement follows the generated cells, so a new W, L, nf or device kind in the table at the top of the script needs nothing else. We checked that on two scratch copies, with the schematic changed the same way. Both passed `signoff run signoff/tahboost_core.toml --only drc,lvs`:

| copy | changes |
|---|---|
| 1 | SWvout M1 W 640, SWgnd1 W 100, SWi2 L 2, driver P1 W 1, every small PMOS (drivers, M2 of sw_vdd and sw_vout) L 0.5 |
| 2 | SWvdd M1 W 640, SWgnd2 L 2, SWvout M3 W 10, SWi1 as pfet_01v8_lvt 20/0.5, driver N2 4/1 |

### Wells

Every PMOS has its own n-well, tied to its body through the generator's guard ring, so two body nets never share a well.

| body net | n-wells |
|---|---|
| C1T | SWvdd1 M1, SWvdd1 M2 |
| C2T | SWvdd2 M1, SWvdd2 M2, SWi1 |
| VIN | SWi2, the PMOS of the six drivers |
| VOUT | SWvout M1, SWvout M2, and the ring around the deep n-well |

M3 of sw_vout sits in a p-well over deep n-well. Its guard ring taps the p-well to its source (C2T), and an n-well ring with an n-tap along its top ties the deep n-well to VOUT. The ring overlaps the deep n-well by 0.5 um outside and 1.1 um inside, and no other n-well comes within 4.5 um of it. The NMOS of the drivers, the gate control and the ground switches sit in the substrate on VSS.

### Sign-off

From `make layout` (`signoff run signoff/tahboost_core.toml -j 2`) on the sizes in the script (extracted layout):

| check | result |
|---|---|
| drc | PASS, no error in the KLayout deck or in Magic's full rules (antenna and density rules not run) |
| lvs | PASS |
| pex | PASS, capacitance only |
| spec | PASS, vout_min on the extracted core at tt, ss_cold and ff_hot |
| faults | PASS, joined_nwell caught by lvs ("the ports C1T and C2T are shorted") |

The core's area is 17,168 um2 (tahboost_core.area_um2).

The fault `tests/faults/joined_nwell.patch` paints one n-well across SWvdd1 M2 and SWvdd2 M1 in a copy of the script, and signoff redraws it with `make layout-gds`.

### Simulating the extraction

The extracted core is one flat subcircuit, and signoff names its inner nets after the schematic with the hierarchy flattened (a net n inside x1 becomes x1_n). Signoff renames probes only below an instance that the deck itself makes, and the benches reach the core as `xdut.xcore`. The gates that the benches probe are therefore nets of tahboost_core itself (GATE_VDD1, GATE_VDD2, GATE_VOUT and the driver outputs), which keep their names in the extraction.

Magic writes each 5 um finger of the switches and drivers as a device of its own, 408 in all, and these made every converter run about four times slower than the schematic. The netlist that every configuration simulates is therefore Magic's with each set of parallel fingers merged into one device (`scripts/merge_fingers.py`, `make extracted`, `build/merged/tahboost_core.spice`). Fingers merge where they share gate, bulk, length and width, and their drain and source are the same two nets in either order. The merged device keeps the finger's width, because the kit's threshold terms depend on w, and takes m and mult set to the finger count, so that one mismatch draw has the spread of the whole switch. Junction areas and perimeters are summed per net and shared out again. Every wiring capacitor is kept, and signoff checks the merged netlist against the schematic (37 devices) and against Magic's capacitance, besides the layout's own LVS. On a 6-cycle converter run at tt, 0.55 V and 2 uA (ngspice on the deck of `signoff sim signoff/tahboost.toml converter`, with the core swapped), the merged netlist ran in 6.1 s against 26.7 s and gave the same VOUT to 0.1 mV, efficiency within 0.04 points and every switch turn-off within 0.4 ns. A 40-finger NMOS written both ways gave the same off current and gate charging to four digits, where one device of the summed width (w 200, nf 40) leaked 10 % less.

The wiring costs Vout at ss_cold. At VIN 0.5 V and 2 uA the schematic gives 1.189 V and the extracted core 1.158 V (`signoff run signoff/tahboost_core.toml`). Lumped capacitors of the extracted values on the schematic's nets account for 22 mV of the 31 mV, about half on the capacitor nodes (C1T, C2T, C1B, C2B, VOUT, 86 to 168 fF each) and half on the gate nets (45 to 94 fF each).

## The phase generator, tahboost_nog

`layout/tahboost_nog.tcl` draws the phase generator from the kit's generators in the same way, with every size at the top of the script. The logic sits in two rows on either side of the delay resistors. On the left are the clock inverter, the P1D gate (NAND and inverter) and the phase-1 NOR, and on the right the phase-2 NOR and the P2B inverter, each with its PMOS above and its NMOS below a channel of metal-3 tracks. The three res_high_po_0p35 lines stand in a column between them, each drawn as one kit snake turned on its side. Each NOR output (P1 or PH2) reaches the near end of its line, and each far end (P1_DLY, PH2_DLY) the gate it feeds, within a few microns. Only CLK, VIN and VSS cross the column. The series pairs of each stack (MP1A and MP1B, MP6A and MP6B, MN4B and MN4A) share one side of their guard ring.

Magic extracts a kit snake of nx fingers of length l as nx l + 0.13 (nx - 1) - 4.16 um, so the script sets the finger length from that and the extracted length equals the schematic's. A new length or width in the table needs nothing else.

The phase generator takes 5,892 um2 and its wiring 141 fF (tahboost_nog.area_um2 and wiring_fF of `signoff run signoff/tahboost_nog.toml`). That wiring costs time at ss_cold. The P1D delay grew most, by about 19 ns for each fF on P1DB, because the NAND pulls P1DB down in weak inversion there, so the NAND transistors were made wider (`doc/sizing.md`).

![tahboost_nog](tahboost_nog.png)

## The capacitors, tahboost_caps

`layout/tahboost_caps.tcl` draws C1, C2 and COUT as arrays of 30 um cap_mim_m3_1 units, the largest that the kit's generator draws, to keep the unit count and Magic's extraction time low (18 s for 275 units). A unit is 1.818 pF by the kit's model. C1 and C2 are 55 units each (5 columns by 11 rows, 99.99 pF) and COUT is 165 units (15 by 11, 299.98 pF). The three arrays sit in one row, 837 um by 353 um, inside a tap ring on VSS, so that the plates' capacitance to the substrate ends on VSS in the extraction. Each array has one metal-3 bottom plate, on C1B, C2B and VSS.

| net | to VSS, extracted | estimate before the drawing |
|---|---|---|
| C1B | 0.749 pF | 0.669 pF |
| C2B | 0.746 pF | 0.669 pF |
| C1T | 30 fF | none |
| C2T | 24 fF | none |
| VOUT | 13.76 pF | none |

The bottom plates come out about 12 % above the estimate from the plate area and fringe, because the filled gaps and contact strips make each metal-3 plate larger. Note that Magic also counts metal 4 over metal 3 under the MIM (84 aF/um2), where the top plate in fact shields it. That adds 4.55 pF between the plates of C1 and of C2 and most of the 13.76 pF on VOUT, so the extracted converter simulates C1 and C2 at about 104.5 pF and COUT at about 313 pF, which flatters Vout by a few millivolts. These figures come from `signoff extract signoff/tahboost_caps.toml tahboost_caps` (build/extracted/tahboost_caps.spice).

The block takes 295,758 um2 (tahboost_caps.area_um2).

![tahboost_caps](tahboost_caps.png)

The fault `tests/faults/shared_bottom_plate.patch` paints one metal-3 plate under C1 and C2, and LVS refuses it ("the ports C1B and C2B are shorted").
