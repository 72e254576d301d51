Wicorr model, res_high_po unit against temperature
* ----------------------------------------------------------------------------
* resistor.sp  One core resistor unit, heads and body
* ----------------------------------------------------------------------------

.include header.spice

* ---- unit segment of R2a, R2b and R0 ---------------------------------------
vunit  top 0 dc 10m
xunit  top 0 0 sky130_fd_pr__res_high_po w=1.41 l=1.98

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
let unit_ohm = 10m/(-i(vunit))
wrdata resistor.dat unit_ohm
.endc

.end
