Wicorr startup bench
* ----------------------------------------------------------------------------
* startup.sp  Supply-ramp and zero-state starts
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/startup_load.spice

* ---- ramp case -------------------------------------------------------------
* 10 us supply ramp from 0 V; op takes the dc value, the final supply
vramp  ramp_supply 0  dc {vdd} pwl(0 0 10u {vdd})
rramp  ramp_supply ramp_vdd 1
cramp  ramp_vdd 0 100n
xramp  ramp_vdd 0 ramp_o1 ramp_o2 ramp_o3 ramp_o4  wicorr
xrl1   ramp_vdd ramp_o1  startup_load
xrl2   ramp_vdd ramp_o2  startup_load
xrl3   ramp_vdd ramp_o3  startup_load
xrl4   ramp_vdd ramp_o4  startup_load

* ---- zero-state case -------------------------------------------------------
* Supply at its final value and vbp held at vdd for the operating point only
* (no uic), so the transient starts from the zero-current state. The OTA's sink
* reference is held at zero as well, so it must start too.
vzero  zero_supply 0  {vdd}
rzero  zero_supply zero_vdd 1
czero  zero_vdd 0 100n
xzero  zero_vdd 0 zero_o1 zero_o2 zero_o3 zero_o4  wicorr
xzl1   zero_vdd zero_o1  startup_load
xzl2   zero_vdd zero_o2  startup_load
xzl3   zero_vdd zero_o3  startup_load
xzl4   zero_vdd zero_o4  startup_load
.ic v(xzero.vbp)={vdd} v(xzero.xota.nr)=0 v(xzero.xota.sb)=0

* Trapezoidal integration rings on the output currents at the DC point, by
* more than the 5% band, so the deck integrates with gear
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC solution of the same circuit at the final supply, the settled value
op
let ramp_out1 = i(v.xrl1.vmeter)
let ramp_out2 = i(v.xrl2.vmeter)
let ramp_out3 = i(v.xrl3.vmeter)
let ramp_out4 = i(v.xrl4.vmeter)
let zero_out1 = i(v.xzl1.vmeter)
let zero_out2 = i(v.xzl2.vmeter)
let zero_out3 = i(v.xzl3.vmeter)
let zero_out4 = i(v.xzl4.vmeter)
wrdata startup_dc.dat ramp_out1 ramp_out2 ramp_out3 ramp_out4 zero_out1 zero_out2 zero_out3 zero_out4

* both starts
save i(v.xrl1.vmeter) i(v.xrl2.vmeter) i(v.xrl3.vmeter) i(v.xrl4.vmeter)
save i(v.xzl1.vmeter) i(v.xzl2.vmeter) i(v.xzl3.vmeter) i(v.xzl4.vmeter)
tran 20n 60u
let ramp_out1 = i(v.xrl1.vmeter)
let ramp_out2 = i(v.xrl2.vmeter)
let ramp_out3 = i(v.xrl3.vmeter)
let ramp_out4 = i(v.xrl4.vmeter)
let zero_out1 = i(v.xzl1.vmeter)
let zero_out2 = i(v.xzl2.vmeter)
let zero_out3 = i(v.xzl3.vmeter)
let zero_out4 = i(v.xzl4.vmeter)
wrdata startup.dat ramp_out1 ramp_out2 ramp_out3 ramp_out4 zero_out1 zero_out2 zero_out3 zero_out4
.endc

.end
