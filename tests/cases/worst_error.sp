Worst-case deck that names an ammeter it does not hold
* ngspice runs it to the end and exits with 0, and only its log holds the errors

v1    a 0  1
r1    a 0  1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc v1 1.62 1.98 0.02
let out1 = -i(vo1)
wrdata worst_error.dat out1
.endc

.end
