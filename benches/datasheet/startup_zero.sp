Wicorr zero-state start bench
* ----------------------------------------------------------------------------
* startup_zero.sp  Zero-state start with vbp written
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/startup_load.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* ---- zero-state case -------------------------------------------------------
* The zero-state copy of startup.sp alone. vbp is held at vdd for the
* operating point only (no uic), so the transient starts from zero current.
vzero  zero_supply 0  {vdd}
rzero  zero_supply zero_vdd 1
czero  zero_vdd 0 100n
xzero  zero_vdd 0 zero_o1 zero_o2 zero_o3 zero_o4  wicorr
xzl1   zero_vdd zero_o1  startup_load
xzl2   zero_vdd zero_o2  startup_load
xzl3   zero_vdd zero_o3  startup_load
xzl4   zero_vdd zero_o4  startup_load
.ic v(xzero.vbp)={vdd}

* gear, as in startup.sp, because trapezoidal integration rings at the DC point
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled value, the DC solution with .ic ignored
op
let out1 = i(v.xzl1.vmeter)
let out2 = i(v.xzl2.vmeter)
let out3 = i(v.xzl3.vmeter)
let out4 = i(v.xzl4.vmeter)
let vbp = v(xzero.vbp)
wrdata startup_zero_dc.dat out1 out2 out3 out4 vbp

* transient
save i(v.xzl1.vmeter) i(v.xzl2.vmeter) i(v.xzl3.vmeter) i(v.xzl4.vmeter) v(xzero.vbp)
tran 20n 60u
let out1 = i(v.xzl1.vmeter)
let out2 = i(v.xzl2.vmeter)
let out3 = i(v.xzl3.vmeter)
let out4 = i(v.xzl4.vmeter)
let vbp = v(xzero.vbp)
wrdata startup_zero.dat out1 out2 out3 out4 vbp
.endc

.end
