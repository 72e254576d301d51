Worst-case deck on four resistors, known currents
* each output sinks its supply over its resistor, so the change from
* 1.62 V to 1.98 V is 22.2% on every output

v1    a 0  1.8
r1    a 0  180k
r2    a 0  160k
r3    a 0  200k
r4    a 0  170k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc v1 1.62 1.98 0.02
let out1 = v(a)/180k
let out2 = v(a)/160k
let out3 = v(a)/200k
let out4 = v(a)/170k
wrdata worst_divider.dat out1 out2 out3 out4
.endc

.end
