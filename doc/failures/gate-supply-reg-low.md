# Supply of the clock gate with REG low

## What was seen
The first cut of tahboost_gate drew 10.4 nW at tt with REG low (`ngspice -b gate.sp`, supply_low_nw), over the 10 nW that the regulated mode may cost. Early versions with 10 fF of wire on CLKG also had 20 to 21 ns edges at ss_cold, against the 16 ns (10 to 90 %) that the host clock gives through 10 kOhm.

## Causes
1. The phase generator's input takes only 2.4 nW at 0.55 V and 250 kHz, less than the 6 nW estimated from its 80 fF, because its lvt gates are mostly in weak inversion. The CLKG driver that meets 16 ns at ss_cold needs about 28 um of gate on CLKGB, and VIN charges that node in every cycle at tt.
2. The gated reset toggled in every cycle while REG was low (1.1 nA at tt), and the wide devices on CLKGB and CLKG carried their full drain area.
3. With 10 fF of wire on CLKG the driver would need to grow by about a quarter again.

## Fix
1. The reset is gated with DEC as well (MNF2), so RESETB pulses only when the latch holds skip.
2. MPG1, MPG2, MNG1, MPO and MNO have two fingers, which halves the drain on CLKGB and CLKG.
3. The NOR stage takes the width (MPG2 32 um, MPG1 40 um), because the host clock pays for the gates on CLK, and the CLKG driver stays at 19/9 um.

The gate now draws 9.5 nW at tt with REG low, of which 1.0 nW is leakage, and its edges at ss_cold are 15.7 ns. Note that the bench loads CLKG with the phase generator alone. With 10 fF of wire on CLKG as well, a run of the same gate gives 19.7 ns edges at ss_cold and 10.4 nW with REG low at tt.

The whole controller (reference, divider, comparator and gate) was then measured with its own bench, `benches/controller.sp`, which loads CLKG with the drawn phase generator. With this gate it cost 13.1 nW with REG low and 23.4 nW with REG high, a transfer called every cycle, at tt on the phase generator's schematic, against 10 and 20 nW. So the 16 ns edges were given up:

4. The CLKG driver went to MPO/MNO 6/3 um and the NOR to MPG1, MPG2 and MNG1 12/9/2 um, and the divider's current was halved (`doc/sizing.md`). CLKG then has 40 ns edges at ss_cold on the phase generator's schematic, with no pattern error (gate bench), where an 8/4 um driver gave 34 ns, and 54 ns on the drawn phase generator. With the 8/4 um driver the converter at ss_cold, VIN 0.5 V and 2 uA gave 1.2058 V against 1.2057 V with the 16 ns edges, and dead times within 0.6 ns of them (converter bench on the schematic).
5. With the drawn phase generator as load the controller now costs 9.78 nW with REG low and 20.76 nW with REG high (`signoff sim signoff/tahboost.toml controller --corner tt`). The REG-high row stays 0.76 nW over and is listed in `signoff/pending`.


In `signoff run signoff/tahboost.toml` (drawn phase generator, ss_cold with the low resistor and capacitor corner) the gate bench gives CLKG edges of 72.4 ns at ss_cold and 10.4 ns at tt, with no pattern error at any corner.

The row reg_controller_nw (controller supply with REG high, at most 20 nW at tt) has had three attempts, each a `benches/controller.sp` run at tt:

| attempt | change | supply with REG high (nW) |
|---|---|---|
| 1 | CLKG driver 19/9 um for 16 ns edges, phase generator's schematic | 23.4 |
| 2 | CLKG driver 8/4 um, NOR 16/12/3 um, divider current halved, drawn phase generator | 21.24 |
| 3 | CLKG driver 6/3 um, NOR 12/9/2 um, drawn phase generator (kept) | 20.76 |

The row stays in `signoff/pending` with 20.76 nW. The comparator takes about 6.2 nW of it (`benches/comparator.sp` at tt, 250 kHz), the gate and the phase generator's input most of the rest.
