# Layout of tahboost_core

tahboost_core (the seven power switches, the gate control of SWvdd and SWvout, the six drivers and the 1 pF kick capacitor) is drawn by one Magic Tcl script, `layout/tahboost_core.tcl`. Every device comes from the PDK's own generators, and the script places and wires them from the sizes of the generated cells. The MIM flying and output capacitors stay outside the core. `make layout-gds` draws `build/tahboost_core.gds`, and `make layout` then runs `signoff run signoff/tahboost_core.toml`.

![tahboost_core](tahboost_core.png)

The picture is rendered by `make layout-png` from the layout of today's sizes.

## Floorplan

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

## Wells

Every PMOS has its own n-well, tied to its body through the generator's guard ring, so two body nets never share a well.

| body net | n-wells |
|---|---|
| C1T | SWvdd1 M1, SWvdd1 M2 |
| C2T | SWvdd2 M1, SWvdd2 M2, SWi1 |
| VIN | SWi2, the PMOS of the six drivers |
| VOUT | SWvout M1, SWvout M2, and the ring around the deep n-well |

M3 of sw_vout sits in a p-well over deep n-well. Its guard ring taps the p-well to its source (C2T), and an n-well ring with an n-tap along its top ties the deep n-well to VOUT. The ring overlaps the deep n-well by 0.5 um outside and 1.1 um inside, and no other n-well comes within 4.5 um of it. The NMOS of the drivers, the gate control and the ground switches sit in the substrate on VSS.

## Sign-off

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

## Simulating the extraction

The extracted core is one flat subcircuit, and signoff names its inner nets after the schematic with the hierarchy flattened (a net n inside x1 becomes x1_n). Signoff renames probes only below an instance that the deck itself makes, and the benches reach the core as `xdut.xcore`. The gates that the benches probe are therefore nets of tahboost_core itself (GATE_VDD1, GATE_VDD2, GATE_VOUT and the driver outputs), which keep their names in the extraction.

The wiring costs Vout at ss_cold. At VIN 0.5 V and 2 uA the schematic gives 1.189 V and the extracted core 1.158 V (`signoff run signoff/tahboost_core.toml`). Lumped capacitors of the extracted values on the schematic's nets account for 22 mV of the 31 mV, about half on the capacitor nodes (C1T, C2T, C1B, C2B, VOUT, 86 to 168 fF each) and half on the gate nets (45 to 94 fF each).
