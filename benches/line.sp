Wicorr line step bench
* ----------------------------------------------------------------------------
* line.sp  Supply steps while the IP runs
* ----------------------------------------------------------------------------

.include benches/opened.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* Each source ramp is 1.25 times the edge wanted from 10% to 90% at the vdd pin.
* The decoupling is 10 nF, not the fixture's 100 nF, so that its 10 ns time
* constant behind 1 ohm lengthens a 100 ns edge by about 1 ns.

* ---- large case ------------------------------------------------------------
* 1.62 V to 1.98 V and back, 1 us edges
vlarge     large_supply 0  dc 1.62  pwl(0 1.62 5u 1.62 6.25u 1.98 30u 1.98 31.25u 1.62)
rlarge     large_supply large_vdd  1
clarge     large_vdd    0          10n
xlarge     large_vdd 0 large_o1 large_o2 large_o3 large_o4 large_vbp large_vbp_start  wicorr_metered
vlarge_pd  large_vbp    large_vbp_start  0

vlarge_hold large_hold 0         0.9
vlarge1     large_hold large_m1  0
vlarge2     large_hold large_m2  0
vlarge3     large_hold large_m3  0
vlarge4     large_hold large_m4  0
rlarge1     large_m1   large_o1  100
rlarge2     large_m2   large_o2  100
rlarge3     large_m3   large_o3  100
rlarge4     large_m4   large_o4  100

* ---- small case ------------------------------------------------------------
* 1.75 V to 1.85 V and back, 100 ns edges
vsmall     small_supply 0  dc 1.75  pwl(0 1.75 5u 1.75 5.125u 1.85 30u 1.85 30.125u 1.75)
rsmall     small_supply small_vdd  1
csmall     small_vdd    0          10n
xsmall     small_vdd 0 small_o1 small_o2 small_o3 small_o4 small_vbp small_vbp_start  wicorr_metered
vsmall_pd  small_vbp    small_vbp_start  0

vsmall_hold small_hold 0         0.9
vsmall1     small_hold small_m1  0
vsmall2     small_hold small_m2  0
vsmall3     small_hold small_m3  0
vsmall4     small_hold small_m4  0
rsmall1     small_m1   small_o1  100
rsmall2     small_m2   small_o2  100
rsmall3     small_m3   small_o3  100
rsmall4     small_m4   small_o4  100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- DC solutions at both supplies -----------------------------------------
* The final value of every output after each edge
alter vlarge dc = 1.62
alter vsmall dc = 1.75
op
let large_out1 = i(vlarge1)
let large_out2 = i(vlarge2)
let large_out3 = i(vlarge3)
let large_out4 = i(vlarge4)
let small_out1 = i(vsmall1)
let small_out2 = i(vsmall2)
let small_out3 = i(vsmall3)
let small_out4 = i(vsmall4)
wrdata line_low.dat large_vdd small_vdd large_out1 large_out2 large_out3 large_out4 small_out1 small_out2 small_out3 small_out4

alter vlarge dc = 1.98
alter vsmall dc = 1.85
op
let large_out1 = i(vlarge1)
let large_out2 = i(vlarge2)
let large_out3 = i(vlarge3)
let large_out4 = i(vlarge4)
let small_out1 = i(vsmall1)
let small_out2 = i(vsmall2)
let small_out3 = i(vsmall3)
let small_out4 = i(vsmall4)
wrdata line_high.dat large_vdd small_vdd large_out1 large_out2 large_out3 large_out4 small_out1 small_out2 small_out3 small_out4

* ---- both steps ------------------------------------------------------------
alter vlarge dc = 1.62
alter vsmall dc = 1.75
save v(large_vdd) v(small_vdd)
save i(vlarge1) i(vlarge2) i(vlarge3) i(vlarge4) i(vsmall1) i(vsmall2) i(vsmall3) i(vsmall4)
save i(vlarge_pd) i(vsmall_pd)
* Steps may grow to 20 ns between edges, a fifth of the fastest edge
tran 5n 56u 0 20n
let large_out1 = i(vlarge1)
let large_out2 = i(vlarge2)
let large_out3 = i(vlarge3)
let large_out4 = i(vlarge4)
let small_out1 = i(vsmall1)
let small_out2 = i(vsmall2)
let small_out3 = i(vsmall3)
let small_out4 = i(vsmall4)
let large_pulldown = i(vlarge_pd)
let small_pulldown = i(vsmall_pd)
wrdata line.dat large_vdd small_vdd large_out1 large_out2 large_out3 large_out4 small_out1 small_out2 small_out3 small_out4 large_pulldown small_pulldown
.endc

.end
