* tahboost clock gate: CLKG pulses against the decision pattern, late decisions, REG changes, supply and power-up

.param vdd=0.55 fclk=250k
.csparam vdd={vdd}
.csparam fclk={fclk}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/tahboost_gate.spice
.include ../build/tahboost_nog.spice

* supply of the gate: 10 Ohm source, 1 nF at the pin
vsupply supply 0 {vdd}
rsupply supply pin 10
cpin pin 0 1n
vpin pin vin 0

* clock at VIN level through 10 kOhm, 20 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
rclock clock_source clk 10k

* comparator outputs
* Both sit high while CLK is low. A decision pulls one of them down over 10 ns,
* 300 ns after CLK starts to rise, and the reset lifts it again from 20 ns after
* CLK starts to fall. Cycle by cycle (P pump, S skip, N no decision, late ones
* timed from the start of the CLK fall, half ones stopping at 0.4 VIN):
*   0-4 P, 5 S, 6 N, 7 P, 8 N, 9 S, 10 P at -400 ns, 11 S at -400 ns
*   12 P at -50 ns, 13 S, 14 P at -25 ns, 15 S, 16 P at -10 ns, 17 S, 18 P at 0 ns, 19 P
*   20 S at -50 ns, 21 P, 22 S at -25 ns, 23 P, 24 S at -10 ns, 25 P, 26 S at 0 ns, 27 S
*   28 both half, 29 P, 30 both half, 31 S, 32 OUTN half, 33 P, 34 OUTP half
*   35-65 S, 66-69 N, 70-71 S
voutp_source outp_source 0 pwl(0 {vdd}
+ {5/fclk + 300n} {vdd} {5/fclk + 310n} 0 {(5 + 0.5)/fclk + 20n} 0 {(5 + 0.5)/fclk + 30n} {vdd}
+ {9/fclk + 300n} {vdd} {9/fclk + 310n} 0 {(9 + 0.5)/fclk + 20n} 0 {(9 + 0.5)/fclk + 30n} {vdd}
+ {(11 + 0.5)/fclk - 400n} {vdd} {(11 + 0.5)/fclk - 390n} 0 {(11 + 0.5)/fclk + 20n} 0 {(11 + 0.5)/fclk + 30n} {vdd}
+ {13/fclk + 300n} {vdd} {13/fclk + 310n} 0 {(13 + 0.5)/fclk + 20n} 0 {(13 + 0.5)/fclk + 30n} {vdd}
+ {15/fclk + 300n} {vdd} {15/fclk + 310n} 0 {(15 + 0.5)/fclk + 20n} 0 {(15 + 0.5)/fclk + 30n} {vdd}
+ {17/fclk + 300n} {vdd} {17/fclk + 310n} 0 {(17 + 0.5)/fclk + 20n} 0 {(17 + 0.5)/fclk + 30n} {vdd}
+ {(20 + 0.5)/fclk - 50n} {vdd} {(20 + 0.5)/fclk - 40n} 0 {(20 + 0.5)/fclk + 20n} 0 {(20 + 0.5)/fclk + 30n} {vdd}
+ {(22 + 0.5)/fclk - 25n} {vdd} {(22 + 0.5)/fclk - 15n} 0 {(22 + 0.5)/fclk + 20n} 0 {(22 + 0.5)/fclk + 30n} {vdd}
+ {(24 + 0.5)/fclk - 10n} {vdd} {(24 + 0.5)/fclk} 0 {(24 + 0.5)/fclk + 20n} 0 {(24 + 0.5)/fclk + 30n} {vdd}
+ {(26 + 0.5)/fclk} {vdd} {(26 + 0.5)/fclk + 10n} 0 {(26 + 0.5)/fclk + 20n} 0 {(26 + 0.5)/fclk + 30n} {vdd}
+ {27/fclk + 300n} {vdd} {27/fclk + 310n} 0 {(27 + 0.5)/fclk + 20n} 0 {(27 + 0.5)/fclk + 30n} {vdd}
+ {(28 + 0.5)/fclk - 20n} {vdd} {(28 + 0.5)/fclk + 20n} {0.4*vdd} {(28 + 0.5)/fclk + 30n} {vdd}
+ {(30 + 0.5)/fclk - 20n} {vdd} {(30 + 0.5)/fclk + 20n} {0.4*vdd} {(30 + 0.5)/fclk + 30n} {vdd}
+ {31/fclk + 300n} {vdd} {31/fclk + 310n} 0 {(31 + 0.5)/fclk + 20n} 0 {(31 + 0.5)/fclk + 30n} {vdd}
+ {(34 + 0.5)/fclk - 20n} {vdd} {(34 + 0.5)/fclk + 20n} {0.4*vdd} {(34 + 0.5)/fclk + 30n} {vdd}
+ {35/fclk + 300n} {vdd} {35/fclk + 310n} 0 {(35 + 0.5)/fclk + 20n} 0 {(35 + 0.5)/fclk + 30n} {vdd}
+ {36/fclk + 300n} {vdd} {36/fclk + 310n} 0 {(36 + 0.5)/fclk + 20n} 0 {(36 + 0.5)/fclk + 30n} {vdd}
+ {37/fclk + 300n} {vdd} {37/fclk + 310n} 0 {(37 + 0.5)/fclk + 20n} 0 {(37 + 0.5)/fclk + 30n} {vdd}
+ {38/fclk + 300n} {vdd} {38/fclk + 310n} 0 {(38 + 0.5)/fclk + 20n} 0 {(38 + 0.5)/fclk + 30n} {vdd}
+ {39/fclk + 300n} {vdd} {39/fclk + 310n} 0 {(39 + 0.5)/fclk + 20n} 0 {(39 + 0.5)/fclk + 30n} {vdd}
+ {40/fclk + 300n} {vdd} {40/fclk + 310n} 0 {(40 + 0.5)/fclk + 20n} 0 {(40 + 0.5)/fclk + 30n} {vdd}
+ {41/fclk + 300n} {vdd} {41/fclk + 310n} 0 {(41 + 0.5)/fclk + 20n} 0 {(41 + 0.5)/fclk + 30n} {vdd}
+ {42/fclk + 300n} {vdd} {42/fclk + 310n} 0 {(42 + 0.5)/fclk + 20n} 0 {(42 + 0.5)/fclk + 30n} {vdd}
+ {43/fclk + 300n} {vdd} {43/fclk + 310n} 0 {(43 + 0.5)/fclk + 20n} 0 {(43 + 0.5)/fclk + 30n} {vdd}
+ {44/fclk + 300n} {vdd} {44/fclk + 310n} 0 {(44 + 0.5)/fclk + 20n} 0 {(44 + 0.5)/fclk + 30n} {vdd}
+ {45/fclk + 300n} {vdd} {45/fclk + 310n} 0 {(45 + 0.5)/fclk + 20n} 0 {(45 + 0.5)/fclk + 30n} {vdd}
+ {46/fclk + 300n} {vdd} {46/fclk + 310n} 0 {(46 + 0.5)/fclk + 20n} 0 {(46 + 0.5)/fclk + 30n} {vdd}
+ {47/fclk + 300n} {vdd} {47/fclk + 310n} 0 {(47 + 0.5)/fclk + 20n} 0 {(47 + 0.5)/fclk + 30n} {vdd}
+ {48/fclk + 300n} {vdd} {48/fclk + 310n} 0 {(48 + 0.5)/fclk + 20n} 0 {(48 + 0.5)/fclk + 30n} {vdd}
+ {49/fclk + 300n} {vdd} {49/fclk + 310n} 0 {(49 + 0.5)/fclk + 20n} 0 {(49 + 0.5)/fclk + 30n} {vdd}
+ {50/fclk + 300n} {vdd} {50/fclk + 310n} 0 {(50 + 0.5)/fclk + 20n} 0 {(50 + 0.5)/fclk + 30n} {vdd}
+ {51/fclk + 300n} {vdd} {51/fclk + 310n} 0 {(51 + 0.5)/fclk + 20n} 0 {(51 + 0.5)/fclk + 30n} {vdd}
+ {52/fclk + 300n} {vdd} {52/fclk + 310n} 0 {(52 + 0.5)/fclk + 20n} 0 {(52 + 0.5)/fclk + 30n} {vdd}
+ {53/fclk + 300n} {vdd} {53/fclk + 310n} 0 {(53 + 0.5)/fclk + 20n} 0 {(53 + 0.5)/fclk + 30n} {vdd}
+ {54/fclk + 300n} {vdd} {54/fclk + 310n} 0 {(54 + 0.5)/fclk + 20n} 0 {(54 + 0.5)/fclk + 30n} {vdd}
+ {55/fclk + 300n} {vdd} {55/fclk + 310n} 0 {(55 + 0.5)/fclk + 20n} 0 {(55 + 0.5)/fclk + 30n} {vdd}
+ {56/fclk + 300n} {vdd} {56/fclk + 310n} 0 {(56 + 0.5)/fclk + 20n} 0 {(56 + 0.5)/fclk + 30n} {vdd}
+ {57/fclk + 300n} {vdd} {57/fclk + 310n} 0 {(57 + 0.5)/fclk + 20n} 0 {(57 + 0.5)/fclk + 30n} {vdd}
+ {58/fclk + 300n} {vdd} {58/fclk + 310n} 0 {(58 + 0.5)/fclk + 20n} 0 {(58 + 0.5)/fclk + 30n} {vdd}
+ {59/fclk + 300n} {vdd} {59/fclk + 310n} 0 {(59 + 0.5)/fclk + 20n} 0 {(59 + 0.5)/fclk + 30n} {vdd}
+ {60/fclk + 300n} {vdd} {60/fclk + 310n} 0 {(60 + 0.5)/fclk + 20n} 0 {(60 + 0.5)/fclk + 30n} {vdd}
+ {61/fclk + 300n} {vdd} {61/fclk + 310n} 0 {(61 + 0.5)/fclk + 20n} 0 {(61 + 0.5)/fclk + 30n} {vdd}
+ {62/fclk + 300n} {vdd} {62/fclk + 310n} 0 {(62 + 0.5)/fclk + 20n} 0 {(62 + 0.5)/fclk + 30n} {vdd}
+ {63/fclk + 300n} {vdd} {63/fclk + 310n} 0 {(63 + 0.5)/fclk + 20n} 0 {(63 + 0.5)/fclk + 30n} {vdd}
+ {64/fclk + 300n} {vdd} {64/fclk + 310n} 0 {(64 + 0.5)/fclk + 20n} 0 {(64 + 0.5)/fclk + 30n} {vdd}
+ {65/fclk + 300n} {vdd} {65/fclk + 310n} 0 {(65 + 0.5)/fclk + 20n} 0 {(65 + 0.5)/fclk + 30n} {vdd}
+ {70/fclk + 300n} {vdd} {70/fclk + 310n} 0 {(70 + 0.5)/fclk + 20n} 0 {(70 + 0.5)/fclk + 30n} {vdd}
+ {71/fclk + 300n} {vdd} {71/fclk + 310n} 0 {(71 + 0.5)/fclk + 20n} 0 {(71 + 0.5)/fclk + 30n} {vdd})
routp outp_source outp 5k
cwire_outp outp 0 5f

voutn_source outn_source 0 pwl(0 {vdd}
+ {0/fclk + 300n} {vdd} {0/fclk + 310n} 0 {(0 + 0.5)/fclk + 20n} 0 {(0 + 0.5)/fclk + 30n} {vdd}
+ {1/fclk + 300n} {vdd} {1/fclk + 310n} 0 {(1 + 0.5)/fclk + 20n} 0 {(1 + 0.5)/fclk + 30n} {vdd}
+ {2/fclk + 300n} {vdd} {2/fclk + 310n} 0 {(2 + 0.5)/fclk + 20n} 0 {(2 + 0.5)/fclk + 30n} {vdd}
+ {3/fclk + 300n} {vdd} {3/fclk + 310n} 0 {(3 + 0.5)/fclk + 20n} 0 {(3 + 0.5)/fclk + 30n} {vdd}
+ {4/fclk + 300n} {vdd} {4/fclk + 310n} 0 {(4 + 0.5)/fclk + 20n} 0 {(4 + 0.5)/fclk + 30n} {vdd}
+ {7/fclk + 300n} {vdd} {7/fclk + 310n} 0 {(7 + 0.5)/fclk + 20n} 0 {(7 + 0.5)/fclk + 30n} {vdd}
+ {(10 + 0.5)/fclk - 400n} {vdd} {(10 + 0.5)/fclk - 390n} 0 {(10 + 0.5)/fclk + 20n} 0 {(10 + 0.5)/fclk + 30n} {vdd}
+ {(12 + 0.5)/fclk - 50n} {vdd} {(12 + 0.5)/fclk - 40n} 0 {(12 + 0.5)/fclk + 20n} 0 {(12 + 0.5)/fclk + 30n} {vdd}
+ {(14 + 0.5)/fclk - 25n} {vdd} {(14 + 0.5)/fclk - 15n} 0 {(14 + 0.5)/fclk + 20n} 0 {(14 + 0.5)/fclk + 30n} {vdd}
+ {(16 + 0.5)/fclk - 10n} {vdd} {(16 + 0.5)/fclk} 0 {(16 + 0.5)/fclk + 20n} 0 {(16 + 0.5)/fclk + 30n} {vdd}
+ {(18 + 0.5)/fclk} {vdd} {(18 + 0.5)/fclk + 10n} 0 {(18 + 0.5)/fclk + 20n} 0 {(18 + 0.5)/fclk + 30n} {vdd}
+ {19/fclk + 300n} {vdd} {19/fclk + 310n} 0 {(19 + 0.5)/fclk + 20n} 0 {(19 + 0.5)/fclk + 30n} {vdd}
+ {21/fclk + 300n} {vdd} {21/fclk + 310n} 0 {(21 + 0.5)/fclk + 20n} 0 {(21 + 0.5)/fclk + 30n} {vdd}
+ {23/fclk + 300n} {vdd} {23/fclk + 310n} 0 {(23 + 0.5)/fclk + 20n} 0 {(23 + 0.5)/fclk + 30n} {vdd}
+ {25/fclk + 300n} {vdd} {25/fclk + 310n} 0 {(25 + 0.5)/fclk + 20n} 0 {(25 + 0.5)/fclk + 30n} {vdd}
+ {(28 + 0.5)/fclk - 20n} {vdd} {(28 + 0.5)/fclk + 20n} {0.4*vdd} {(28 + 0.5)/fclk + 30n} {vdd}
+ {29/fclk + 300n} {vdd} {29/fclk + 310n} 0 {(29 + 0.5)/fclk + 20n} 0 {(29 + 0.5)/fclk + 30n} {vdd}
+ {(30 + 0.5)/fclk - 20n} {vdd} {(30 + 0.5)/fclk + 20n} {0.4*vdd} {(30 + 0.5)/fclk + 30n} {vdd}
+ {(32 + 0.5)/fclk - 20n} {vdd} {(32 + 0.5)/fclk + 20n} {0.4*vdd} {(32 + 0.5)/fclk + 30n} {vdd}
+ {33/fclk + 300n} {vdd} {33/fclk + 310n} 0 {(33 + 0.5)/fclk + 20n} 0 {(33 + 0.5)/fclk + 30n} {vdd})
routn outn_source outn 5k
cwire_outn outn 0 5f

* REG at VIN level through 10 kOhm, 20 ns edges
* From cycle 35 on, four cycles for each point j/8 of a cycle (j = 0 to 7): a
* skip with REG high, REG falling at j/8, one cycle with REG low, REG rising at
* j/8. REG stays low for four more cycles at j = 7, for the supply with REG low.
vreg_source reg_source 0 pwl(0 {vdd}
+ {(36 + 0/8)/fclk} {vdd} {(36 + 0/8)/fclk + 20n} 0
+ {(38 + 0/8)/fclk} 0 {(38 + 0/8)/fclk + 20n} {vdd}
+ {(40 + 1/8)/fclk} {vdd} {(40 + 1/8)/fclk + 20n} 0
+ {(42 + 1/8)/fclk} 0 {(42 + 1/8)/fclk + 20n} {vdd}
+ {(44 + 2/8)/fclk} {vdd} {(44 + 2/8)/fclk + 20n} 0
+ {(46 + 2/8)/fclk} 0 {(46 + 2/8)/fclk + 20n} {vdd}
+ {(48 + 3/8)/fclk} {vdd} {(48 + 3/8)/fclk + 20n} 0
+ {(50 + 3/8)/fclk} 0 {(50 + 3/8)/fclk + 20n} {vdd}
+ {(52 + 4/8)/fclk} {vdd} {(52 + 4/8)/fclk + 20n} 0
+ {(54 + 4/8)/fclk} 0 {(54 + 4/8)/fclk + 20n} {vdd}
+ {(56 + 5/8)/fclk} {vdd} {(56 + 5/8)/fclk + 20n} 0
+ {(58 + 5/8)/fclk} 0 {(58 + 5/8)/fclk + 20n} {vdd}
+ {(60 + 6/8)/fclk} {vdd} {(60 + 6/8)/fclk + 20n} 0
+ {(62 + 6/8)/fclk} 0 {(62 + 6/8)/fclk + 20n} {vdd}
+ {(64 + 7/8)/fclk} {vdd} {(64 + 7/8)/fclk + 20n} 0
+ {(70 + 7/8)/fclk} 0 {(70 + 7/8)/fclk + 20n} {vdd})
rreg reg_source reg 10k

xgate vin 0 clk outp outn reg clkg clkc tahboost_gate

* loads
* The comparator's clock input is taken as 20 fF, with 5 fF of wire as in
* tahboost_reg.spice. The phase generator has a supply of its own, which is not
* counted, and 10 fF on each of its outputs. CLKG carries the phase generator's
* input and no wire, which assumes the gate sits next to it.
cclkc clkc 0 25f
vnog nog_vin 0 {vdd}
xnog nog_vin 0 clkg p1 p1d p2b tahboost_nog
cwire_p1 p1 0 10f
cwire_p1d p1d 0 10f
cwire_p2b p2b 0 10f

* power-up
* Two more gates, each with its phase generator, on a supply that ramps from
* zero over 2 and over 40 cycles. CLK and REG follow that supply, and OUTP and
* OUTN sit at the comparator's reset level, so the latch keeps whatever state it
* came up in.
vunit unit 0 pulse(0 1 0 20n 20n {0.5/fclk-20n} {1/fclk})
.subckt powerup_gate unit ramp_cycles=2
vramp ramp 0 pwl(0 0 {ramp_cycles/fclk} {vdd})
rramp ramp vin 10
cpin vin 0 1n
bclock clock_source 0 v = v(unit)*v(vin)
rclock clock_source clk 10k
rreg vin reg 10k
routp vin outp 5k
routn vin outn 5k
xgate vin 0 clk outp outn reg clkg clkc tahboost_gate
cclkc clkc 0 25f
xnog vin 0 clkg p1 p1d p2b tahboost_nog
cwire_p1 p1 0 10f
cwire_p1d p1d 0 10f
cwire_p2b p2b 0 10f
.ends
xfast unit powerup_gate ramp_cycles=2
xslow unit powerup_gate ramp_cycles=40

* Every node but the supply starts from zero, so no operating point can leave
* a latch between its states.
.ic v(vin)={vdd} v(pin)={vdd}
.option method=gear
* A quarter of a period past the 72 cycles, so that a phase 2 which the last
* cycle keeps against its decision still ends inside the run and is timed.
* Steps of up to 10 ns time the edges to about 2 ns (CLKG 74.4 ns at ss_cold,
* against 72.4 ns with 2 ns steps), and the rows only count pulses.
.tran 10n {72.25/fclk} uic

.control
set num_threads=1
save v(vin) i(vpin) v(clk) v(reg) v(clkg) v(clkc) v(xgate.hold) v(xfast.clkg) v(xslow.clkg)
run

let period = 1/fclk
let half = vdd/2
let low_level = 0.1*vdd
let high_level = 0.9*vdd

* expected phase 2 of each cycle: 1 a CLKG low pulse, 0 none, 2 either
* A cycle may go either way when its decision or its REG change meets the fall
* of CLK, but even then CLKG must make a whole pulse or none.
compose expected values 1 1 1 1 1 0 0 1 1 0 1 0 2 0 2 0 2 0 2 1 2 1
+ 2 1 2 1 2 0 2 1 2 0 2 1 2 0 1 1 0 0 1 1 0 0
+ 1 1 0 0 1 1 0 0 2 1 2 0 0 1 1 0 0 1 1 0 0 1
+ 1 1 1 1 1 0
let cycles = length(expected)

* CLKG and HOLD, cycle by cycle
* A CLKG that reaches below 10 % of VIN between the fall of CLK and the next
* rise counts as a pulse, one that stays above 90 % as a skip, and anything
* between as a pattern error. Every pulse that crosses VIN/2 is timed, at VIN/2,
* from its fall to the rise that follows. HOLD must not move once CLK has
* fallen below 10 % of VIN, up to the start of the next rise.
let pulses = 0
let shortest = period
let pattern_errors = 0
let slowest_edge = 0
let hold_swing = 0
let k = 0
while k lt cycles
  let search = (k + 0.25)*period
  let phase2_start = (k + 0.5)*period
  let phase2_end = (k + 1)*period
  meas tran clk_fallen when v(clk)=$&low_level fall=1 from=$&phase2_start
  meas tran clkg_floor min v(clkg) from=$&phase2_start to=$&phase2_end
  meas tran hold_pp pp v(xgate.hold) from=$&clk_fallen to=$&phase2_end
  if hold_pp gt hold_swing
    let hold_swing = hold_pp
  end

  let is_pulse = clkg_floor lt low_level
  let is_skip = clkg_floor gt high_level
  let due = expected[k]
  if (is_pulse + is_skip) eq 0
    let pattern_errors = pattern_errors + 1
  else
    if ((due eq 1)*is_skip + (due eq 0)*is_pulse) gt 0
      let pattern_errors = pattern_errors + 1
    end
  end

  if clkg_floor lt half
    meas tran pulse_fall when v(clkg)=$&half fall=1 from=$&search
    meas tran pulse_rise when v(clkg)=$&half rise=1 from=$&pulse_fall
    let width = pulse_rise - pulse_fall
    if width lt shortest
      let shortest = width
    end
    let pulses = pulses + 1
  end

  if is_pulse
    meas tran fall_top when v(clkg)=$&high_level fall=1 from=$&search
    meas tran fall_bottom when v(clkg)=$&low_level fall=1 from=$&fall_top
    meas tran rise_bottom when v(clkg)=$&low_level rise=1 from=$&fall_bottom
    meas tran rise_top when v(clkg)=$&high_level rise=1 from=$&rise_bottom
    let edge = fall_bottom - fall_top
    if (rise_top - rise_bottom) gt edge
      let edge = rise_top - rise_bottom
    end
    if edge gt slowest_edge
      let slowest_edge = edge
    end
  end
  let k = k + 1
end

* CLKC
* It must follow CLK while REG is high and stay low while REG is low. It is read
* 0.35 of a period into each cycle, away from every REG change, against REG at
* that moment, and again 0.75 of a period in, where CLK is low.
let clkc_errors = 0
let k = 0
while k lt cycles
  let high_time = (k + 0.35)*period
  let low_time = (k + 0.75)*period
  meas tran clkc_high find v(clkc) at=$&high_time
  meas tran reg_level find v(reg) at=$&high_time
  meas tran clkc_low find v(clkc) at=$&low_time
  if abs(clkc_high - reg_level) gt 0.2*vdd
    let clkc_errors = clkc_errors + 1
  end
  if clkc_low gt low_level
    let clkc_errors = clkc_errors + 1
  end
  let k = k + 1
end

* supply over whole cycles
* REG is high in cycles 1 to 4, each a pump decision, so CLKG and CLKC toggle
* every cycle. REG is low and still in cycles 66 to 69.
let power = v(vin)*i(vpin)
let high_start = 1*period
let high_stop = 5*period
let low_start = 66*period
let low_stop = 70*period
meas tran energy_high integ power from=$&high_start to=$&high_stop
meas tran energy_low integ power from=$&low_start to=$&low_stop

* power-up
* Four cycles are read after each ramp ends: cycles 3 to 6 of the fast one and
* 41 to 44 of the slow one. Every one of them must have its CLKG low pulse.
let powerup_skips = 0
let k = 3
while k le 6
  let phase2_start = (k + 0.5)*period
  let phase2_end = (k + 1)*period
  meas tran fast_floor min v(xfast.clkg) from=$&phase2_start to=$&phase2_end
  if fast_floor ge low_level
    let powerup_skips = powerup_skips + 1
  end
  let k = k + 1
end
let k = 41
while k le 44
  let phase2_start = (k + 0.5)*period
  let phase2_end = (k + 1)*period
  meas tran slow_floor min v(xslow.clkg) from=$&phase2_start to=$&phase2_end
  if slow_floor ge low_level
    let powerup_skips = powerup_skips + 1
  end
  let k = k + 1
end

let clkg_edge_ns = 1e9*slowest_edge
let hold_swing_pct = 100*hold_swing/vdd
let supply_nw = 1e9*energy_high/(high_stop - high_start)
let supply_low_nw = 1e9*energy_low/(low_stop - low_start)
print pattern_errors clkc_errors clkg_edge_ns hold_swing_pct supply_nw supply_low_nw powerup_skips

* A run with no low pulse shows nothing of the gate's timing.
if pulses eq 0
  echo "error: CLKG made no low pulse"
else
  let clkg_low_min_pct = 100*shortest/(period/2)
  print clkg_low_min_pct
end
.endc

.end
