Wicorr startup bench
* ----------------------------------------------------------------------------
* startup.sp  Supply-ramp and zero-state starts, and a collapse
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/startup_load.spice
.include benches/opened.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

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

* ---- collapse case ---------------------------------------------------------
* From the operating point, a pfet in the bench pulls vbp to vdd for 1 us,
* from 2 us to 3 us, so every leg stops and the core must start again. The
* opened top brings vbp out, and its split pins are joined here.
vcol   col_supply 0  {vdd}
rcol   col_supply col_vdd 1
ccol   col_vdd 0 100n
xcol   col_vdd 0 col_o1 col_o2 col_o3 col_o4 col_inb col_inb col_vbp col_vbp  wicorr_opened
xcl1   col_vdd col_o1  startup_load
xcl2   col_vdd col_o2  startup_load
xcl3   col_vdd col_o3  startup_load
xcl4   col_vdd col_o4  startup_load
xpull  col_vbp col_pull col_vdd col_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tens of uA, far above the OTA's sink
vpull  col_pull 0  pulse({vdd} 0 2u 10n 10n 1u 100u)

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
let col_out1 = i(v.xcl1.vmeter)
let col_out2 = i(v.xcl2.vmeter)
let col_out3 = i(v.xcl3.vmeter)
let col_out4 = i(v.xcl4.vmeter)
wrdata startup_dc.dat ramp_out1 ramp_out2 ramp_out3 ramp_out4 zero_out1 zero_out2 zero_out3 zero_out4 col_out1 col_out2 col_out3 col_out4

* both starts and the collapse
save i(v.xrl1.vmeter) i(v.xrl2.vmeter) i(v.xrl3.vmeter) i(v.xrl4.vmeter)
save i(v.xzl1.vmeter) i(v.xzl2.vmeter) i(v.xzl3.vmeter) i(v.xzl4.vmeter)
save i(v.xcl1.vmeter) i(v.xcl2.vmeter) i(v.xcl3.vmeter) i(v.xcl4.vmeter)
* Steps may grow to 100 ns where nothing moves, which shortens the run by a fifth
tran 20n 60u 0 100n
let ramp_out1 = i(v.xrl1.vmeter)
let ramp_out2 = i(v.xrl2.vmeter)
let ramp_out3 = i(v.xrl3.vmeter)
let ramp_out4 = i(v.xrl4.vmeter)
let zero_out1 = i(v.xzl1.vmeter)
let zero_out2 = i(v.xzl2.vmeter)
let zero_out3 = i(v.xzl3.vmeter)
let zero_out4 = i(v.xzl4.vmeter)
let col_out1 = i(v.xcl1.vmeter)
let col_out2 = i(v.xcl2.vmeter)
let col_out3 = i(v.xcl3.vmeter)
let col_out4 = i(v.xcl4.vmeter)
wrdata startup.dat ramp_out1 ramp_out2 ramp_out3 ramp_out4 zero_out1 zero_out2 zero_out3 zero_out4 col_out1 col_out2 col_out3 col_out4
.endc

.end
