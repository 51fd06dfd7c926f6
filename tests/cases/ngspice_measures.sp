* ngspice measurement behaviour that the benches rely on

* a later .param overrides an earlier one, also behind .csparam
.param level=1
.csparam level={level}
.param level=2

* clock falls through 0.5 V at 0.505 us, 1.505 us, 2.505 us and so on
vclock clock 0 pulse(0 1 0 10n 10n 490n 1u)
rclock clock 0 1k

vtriangle triangle 0 pwl(0 0 1u 1 2u 3 3u 0)
rtriangle triangle 0 1k

.tran 1n 4u

.control
set num_threads=1
run
let after = 2.2e-6
meas tran first_fall when v(clock)=0.5 fall=1 from=$&after
meas tran swing pp v(triangle) from=0.5u to=2.5u
meas tran mean avg v(triangle) from=0 to=2u
meas tran area integ v(triangle) from=0 to=2u
let first_fall_us = 1e6*first_fall
let area_us = 1e6*area
let last_level = level
print first_fall_us swing mean area_us last_level
.endc

.end
