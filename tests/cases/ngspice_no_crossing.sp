* ngspice measurement that finds no crossing

vclock clock 0 pulse(0 1 0 10n 10n 490n 1u)
rclock clock 0 1k

.tran 1n 4u

.control
set num_threads=1
run
meas tran crossing when v(clock)=2 fall=1
let crossing_us = 1e6*crossing
let peak = 1
print peak crossing_us
.endc

.end
