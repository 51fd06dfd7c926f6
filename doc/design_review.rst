Design review
=============

The plan was broken by working concrete cases through it by hand, at the
worst corner, with real loads and parasitics. Each finding below holds a
failing case, the fix taken, and the test or run that covers it. No limit of
the specification was eased for any of them. Rows marked "open" are not
closed yet and stand in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Switches sized at tt fail the Vout row at ss_cold (VIN 0.5 V, 2 uA,
       250 kHz). A pfet_01v8_lvt loses about 0.2 V of overdrive from tt to
       ss_cold and its conductance falls 5 to 80 times, so Rout reaches 215 to
       430 kOhm and Vout 0.8 to 1.07 V.
     - serious
     - Every switch is sized at ss_cold, 0.5 V, 0 C with the gate voltage it
       really sees. Rout is budgeted with the two-phase expression, not the
       sum of the slow and fast limits.
     - rows ``vout_min`` and ``function`` at ss_cold; the switches bench.
       The first cut collapsed at ss_cold (``doc/failures/ss-cold-collapse.md``),
       which finding 12 mends.
   * - 2
     - PMOS leakage at ff_hot against light-load efficiency (VIN 0.6 V,
       0.2 uA, 25 kHz). The lvt PMOS threshold moves about 0.35 V from
       ss_cold to ff_hot, and the product of on-resistance and off current
       does not depend on width, so four switches leak 0.3 to 1 uW against
       0.33 uW of output.
     - serious
     - The lvt PMOS switches take L of 0.5 um and the highest resistance the
       Vout row allows. SWi1 is a standard pfet_01v8. ``efficiency_light`` at
       ff_hot is expected out of reach (about 40 % at best) and stays pending
       with this analysis until three sizing attempts are recorded.
     - rows ``efficiency_light``, ``efficiency``, ``efficiency_typ``; the
       switches bench at ff_hot.
   * - 3
     - SWvout is driven by the voltage on C1, not by VIN. At ss_cold C1 loses
       90 mV in phase 2, so its source-gate voltage falls to about 0.41 V.
     - serious
     - SWvout is wider than the switches driven from VIN (W 300 um against
       240 um). Its gate charge is returned to C2 rather than to ground.
     - row ``vout_min`` at ss_cold; the switches bench prints its
       on-resistance with the loaded drive (VIN less 80 mV).
   * - 4
     - M3 of sw_vout in the substrate cannot turn SWvout on. Its source sits
       on C2T (about 1 V), and body effect lifts its threshold to about
       0.72 V against 0.42 V of drive.
     - serious
     - M3 has its body on C2T, in an isolated p-well over deep n-well tied to
       VOUT, with L of 0.5 um.
     - rows ``function`` and ``vout_min``; the converter bench prints the
       SWvout gate settling time (``gate_settle_ns``).
   * - 5
     - Minimum-length nfet_01v8_lvt is near threshold at ss_cold (about
       0.65 V), so a pull-down needs microseconds to move a 1 pF gate.
     - serious
     - Every nfet_01v8_lvt takes L of at least 0.5 um.
     - rows ``startup`` and ``function`` at ss_cold; the switches bench.
   * - 6
     - Reverse path from VOUT to VIN at the start of phase 1. SWvout conducts
       backwards as soon as C1T falls below VOUT, and about 1 pC a cycle flows
       back even without the path through SWvdd1.
     - moderate
     - P1D is P1 delayed on its rising edge and closes SWvdd1 and SWvdd2. The
       first cut showed far more than the estimate and two more fixes were
       needed (findings 10 and 11).
     - the converter figure ``qrev_pc``; rows ``efficiency`` and
       ``noload_power``.
   * - 7
     - The turn-off of SWvdd at ss_cold. Its M2 has a source-gate voltage of
       about VIN, so a minimum M2 needs 0.2 us or more against a dead time of
       107 ns.
     - moderate
     - M2 is W 20 um. In the first cut (M1 160 um) the gate of M1 reached
       90 % of its node in 15 ns at ss, 0.5 V, 0 C; the converter bench now
       prints the whole turn-off from P1D (``off_vdd1_ns``). The dead time
       is counted from the fall of P1D.
     - row ``startup_mismatch`` (10 seeds at ss_cold); ``qrev_pc``.

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - PMOS switches sized at 15 kOhm saturate below the current they carry
       at ss_cold. Each switch passes 8 pC in under 2 us, so over 4 uA, but
       a 15 kOhm switch in weak inversion saturates near 2.3 uA.
     - serious
     - The switches are sized near 5 kOhm at ss_cold, as the specification's
       budget gives, not 15 kOhm. The leakage budget at ff_hot grows with
       that and is measured by the switches bench and the efficiency rows.
     - rows ``vout_min`` and ``efficiency`` at ss_cold and ff_hot; the
       switches bench.
   * - 9
     - A start-up run passes when the converter settles at a collapsed
       output. A weak mismatch sample settles near 0.15 V, where the load
       sink has backed off, and reaches 90 % of that at once.
     - serious
     - The startup bench counts start-up only when the final output has
       settled (under 1 % of drift over the last ten cycles) above 2.3 VIN,
       which is 1.15 V at 0.5 V and where the whole load current flows.
       Otherwise ``cycles_to_90`` is 10000.
     - rows ``startup``, ``startup_mismatch``, ``startup_low``; the tests of
       the startup bench in ``tests/test_benches.py``.

Findings from the first transistor cut
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At the start of phase 1 both ground switches closed together, so C2T
       fell with C1T. M3 of sw_vout kept its gate drive and dragged the
       SWvout gate down with C2T, which held SWvout on while C1T fell below
       VOUT. At tt, 0.55 V and 2 uA, 3.3 pC of the 8 pC delivered flowed back
       each cycle, and with a short dead time the output collapsed every
       seven cycles.
     - serious
     - SWgnd2 closes on P1D, after SWgnd1. C2T then stays at 2 VIN while
       C1T collapses, so M3 turns off at once.
     - ``qrev_pc`` in the converter bench; ``doc/failures/reverse-charge-swvout.md``.
   * - 11
     - With SWgnd2 delayed, SWvout still conducted backwards while C1T fell,
       because its gate sat at C2T (2 VIN) and only M2 could lift it, once
       C1T was a threshold below VOUT. SWgnd1 then pulled the reverse current
       from VOUT through SWvout and C1.
     - serious
     - A 0.5 pF cap_mim_m3_1 from the SWgnd1 gate to the SWvout gate lifts
       that gate by about 0.13 V as phase 1 starts. In the schematic run at
       tt the reverse charge fell from 3.2 pC to 0.6 pC a cycle.
     - ``qrev_pc`` in the converter bench.

Findings from the review of the first cut
-----------------------------------------

The first cut was read as netlists and as waveforms of its last cycle at tt,
ss_cold and ff_hot, and single devices were run again at their operating
points.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - SWi1 as a standard pfet_01v8 collapses the output at ss_cold (VIN
       0.5 V, 2 uA). With 0.9 V of drive it is near its threshold (122 kOhm
       for 10 um at L 0.35 um), C1T reaches only 0.94 V in phase 2, and M3 of
       sw_vout has no drive left for the SWvout gate. The output settles at
       0.60 V.
     - serious
     - SWi1 is a pfet_01v8_lvt 80/1. With 2 VIN of drive it measures 0.69 kOhm
       at ss_cold, and at L 1 um it leaks ten times less than at 0.5 um.
     - rows ``vout_min``, ``startup`` and ``startup_mismatch`` at ss_cold;
       ``doc/sizing.md`` attempt 3.
   * - 13
     - The lvt PMOS window between ss_cold and ff_hot is narrow. The ratio of
       on current at ss_cold to off current at ff_hot does not depend on width
       and is 4 at L 0.5 um with the 0.45 V that SWvout sees. At ff_hot and
       2 uA SWvout, SWvdd1 and SWi2 leak 2.2, 1.1 and 0.7 uA, and the first
       cut reached 33 % against 55 %.
     - serious
     - A loss table at each corner (``make losses``, ``doc/losses.md``) splits
       the input by device. Each switch got its own width and length from it
       (``doc/sizing.md`` attempt 3): resistance moves to the NMOS ground
       switches and SWi1, SWvout is kept narrow, and every PMOS switch stays
       at L 0.5 um, where leakage and gate charge sum least. Efficiency at
       ff_hot reached 46 % on the schematic and is 39.6 % on the extracted
       core, after width was spent on Vout at ss_cold. The row stays pending
       after three attempts, with the loss table as its analysis.
     - rows ``efficiency``, ``efficiency_typ`` and ``efficiency_light``; the
       loss table; the switches bench.
   * - 14
     - The phase generator's supply current at ff_hot was not known. Slow RC
       ramps into NOR inputs draw crowbar current, and its lvt PMOS leak.
       Against 0.28 uW of output at 0.2 uA and 25 kHz, half a microwatt would
       cap efficiency_light near 35 % alone.
     - moderate
     - The phase generator has its own bench, which prints its supply
       current at 25 and 250 kHz, and the loss table shows it as a line.
     - the nog bench at every corner; ``doc/losses.md``.
   * - 15
     - No run checked the dead time at ss_cold, where the design-time figure
       was 185 to 196 ns against 200 ns, and ngspice drops the temperature
       coefficient of res_xhigh_po, so the delay across temperature was not a
       simulation result.
     - moderate
     - The nog bench prints both dead times and the P1D delay with the six
       drivers as load, and the converter bench prints the dead times that the
       core sees against its slowest switch turn-off. Rows of the project's
       own hold them.
     - the project's rows ``dead_time_phase1_end``, ``dead_time_phase2_end``
       and ``dead_time_margin``. The margin is open at ss_cold (``signoff/pending``).
   * - 16
     - VIN 0.6 V at tt with no load takes VOUT to 1.77 V and the SWvdd1 gate
       to 1.80 V, the rating of the 1.8 V devices.
     - moderate
     - No circuit change. The no-load bench prints the highest node voltage
       (``node_max``), and the README gives the input range with it.
     - ``signoff sim signoff/tahboost.toml noload --corner tt --at vdd=0.6``
       and the same at ff_hot.
   * - 17
     - The drivers and gate control leak through short lvt PMOS at ff_hot.
       Their pfet_01v8_lvt had L 0.35 um, which leaks 42 nA per um with
       0.55 V across, against 3.3 nA at 0.5 um, and about 100 um of them is
       off at any time.
     - serious
     - Every pfet_01v8_lvt outside the power switches takes L of at least
       0.5 um, in the drivers, sw_vdd, sw_vout and the phase generator.
     - rows ``efficiency`` and ``efficiency_light`` at ff_hot; the gate-drive
       lines of the loss table.

Findings on the drawn core, the model and the datasheet
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Every row of ``signoff run signoff/tahboost.toml`` read "on the
       schematic". The core was extracted, but the phase generator and the
       MIM capacitors had no layout, and the binding rows ask for the
       extracted layout.
     - serious
     - tahboost_nog and the capacitor block tahboost_caps (C1, C2 and COUT)
       are drawn by Magic scripts like the core's. Each has its layout key in
       ``signoff/tahboost.toml`` and a configuration of kind analog of its
       own. The estimated bottom-plate capacitance and plate wiring of the
       capacitors give way to their extraction.
     - DRC and LVS in ``signoff/tahboost_nog.toml`` and
       ``signoff/tahboost_caps.toml``; the Status column of the results table.
   * - 19
     - The phase generator's delays were RC lines of res_xhigh_po, whose
       temperature coefficient ngspice drops, so the dead times at 0 and
       70 C were not simulation results. At ss, 0 C, VIN 0.5 V with the high
       resistor corner they reached 324 and 312 ns against 200 ns.
     - serious
     - The lines are res_high_po, whose temperature coefficient ngspice
       keeps, and the NOR pull-ups that drive them are wider
       (``doc/failures/nog-high-po-line-loading.md``). The spread of the
       resistor and capacitor corners is left, so the crossing with the high
       resistor corner at ss_cold still misses (``signoff/pending``).
     - the nog bench at every corner; rows ``dead_time_phase1_end``,
       ``dead_time_phase2_end`` and ``dead_time_margin``; ``make crossings``.
   * - 20
     - With no load at VIN 0.6 V the highest node (C1T and the SWvdd1 gate)
       sits 12 mV under the 1.8 V rating at ss_cold, and no row held it.
     - moderate
     - A row of the project's own, ``node_max``, holds the highest node
       with no load at VIN 0.6 V to 1.8 V at every corner.
     - row ``node_max``.
   * - 21
     - Efficiency at ff_hot is out of reach in the specified gate control.
       Every PMOS switch is off at zero gate-source voltage and on at VIN of
       drive, so the window between its on current at ss_cold and its off
       current at ff_hot is set by pfet_01v8_lvt and its length.
     - recorded
     - None in this architecture. Three attempts reach 47.5 % (efficiency)
       and 12.6 % (efficiency_light) on the schematic. Both rows carry
       their out_of_reach records in the locked limits.
     - rows ``efficiency`` and ``efficiency_light``, printed as unmet;
       ``doc/sizing.md``; ``doc/losses.md``.
   * - 22
     - The locked out_of_reach records of ``efficiency`` and
       ``efficiency_light`` were sentences, and sign-off reads each record
       as a file, so both rows reported an error rather than standing as
       out of reach, and the pending list blamed the tool.
     - moderate
     - The locked limits name six record files, ``doc/attempts/ROW-1.md``
       to ``-3.md``, one attempt each, with what was changed, its figure at
       ff_hot and the run that gave it. The pending rows of both lost their
       'tool:' reasons.
     - rows ``efficiency`` and ``efficiency_light``, printed as unmet and
       out of reach.

Findings on the pulse-skipping regulation plan
----------------------------------------------

One reading of the regulation plan against the built converter, at
ordinary operation, at limits and mode changes, and against its budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A latch that closes on the falling edge of CLK samples the
       comparator just as its reset starts, so it holds the reset level
       every cycle: the converter never skips, or never pumps. A gate of
       the form CLK or (REG and SKIP) cuts a phase 2 short when REG rises
       while CLK is low.
     - serious
     - A NAND set-reset latch on the comparator's two outputs holds the
       decision through the reset and powers up in pump. REG and the
       decision reach the latch only while CLK is high, so CLKG = CLK or
       HOLD changes only while CLK is high.
     - rows ``reg_mode`` and ``reg_mode_vout`` (REG switched at eight
       points of a cycle, both ways); the gate bench with late decisions;
       the planted fault ``decision_without_latch``.
   * - 24
     - One transfer lifts VOUT by up to 79 mV at VIN 0.6 V and a skipped
       period at 2 uA drops it by 27 mV, so the ripple reaches about
       110 mV. At the start of a transfer C1T reaches about 1.53 V at tt and
       1.65 V at ss, 0 C. At VIN 0.5 V and ss_cold the free-running output
       (1.19 V) is under the trip point, so the loop never skips there.
     - serious
     - The budgets follow the physics: ripple under 120 mV, the highest
       node under 1.7 V, the band judged on the average over whole cycles
       with the trip point near 1.23 V, and ``vout_min`` held with REG high
       (the loop never skips there).
     - rows ``reg_ripple``, ``reg_node_max``, ``reg_vout`` and
       ``reg_vout_min``.
   * - 25
     - An nfet_01v8_lvt input pair with its gates at 0.31 V sits about
       0.25 V under threshold at ss_cold and needs about 5 us to decide,
       against 1.33 us of half a period at 375 kHz.
     - serious
     - The comparator's input pair is native (nfet_05v0_nvt 4/18),
       and its decision time is measured at VIN 0.5 V and 375 kHz with
       2 mV of overdrive. At ff_hot the latch settles within a few ns,
       so every bench with REG high holds the step to 2 ns over the first
       200 ns of each cycle; with 10 ns steps the regulated rows missed
       there from wrong decisions of the simulator
       (``doc/failures/regulation-ff-hot-decisions.md``).
     - row ``reg_decision_ns`` at every corner; rows ``reg_vout``,
       ``reg_ripple`` and ``reg_startup`` at ff_hot.
   * - 26
     - Four bare diodes sized for a nanoampere at tt carry tens of
       picoamperes at ss_cold, so the tap lags VOUT by several periods and
       the loop swings by several transfers.
     - serious
     - Four equal MIM capacitors across the diodes make the tap follow
       VOUT at once, and the diodes set only its DC level. An 18 fF MIM
       from the tap to VOUT makes up the comparator's gate on the tap, so a
       step reaches it at a quarter and not 94 % of a quarter.
     - the divider bench at every corner (rows ``reg_divider_ratio`` and
       ``reg_divider_step``); the planted fault ``divider_without_capacitors``.
   * - 27
     - With REG low the clock gate drives the phase generator's input
       from VIN, about 6 nW at 0.55 V and 250 kHz that the host's clock
       paid before, and the divider stays on VOUT.
     - moderate
     - The comparator's clock is held low with REG low, and the cost with
       REG low is budgeted at 10 nW. Every specification row is run with
       REG low and the controller in place.
     - rows ``reg_controller_nw`` and ``reg_controller_off_nw``; every
       row of the specification.
