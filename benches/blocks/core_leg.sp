core_leg  Core leg current against temperature, ideal error amplifier
* ----------------------------------------------------------------------------
* core_leg.sp  Core alone, leg current and its box TC
* ----------------------------------------------------------------------------

* The default reltol leaves 0.04% between .op and .dc temp at 125 C, which moves
* the box TC by about 0.7 ppm/C, so it is tightened here.
.option reltol=1e-5

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* ---- core ------------------------------------------------------------------
vdd   vdd    0      {vdd}
xcore vdd 0 vbp vcp ina inb iref icas iota isense  wicorr_core

* ---- error amplifier -------------------------------------------------------
* An ideal amplifier closes the loop, so the figure belongs to the core alone.
* vbp falls when node A stands above node B, which is the case below the
* operating point.
ebp   vbp    vmid   inb  ina  1e5
vmid  vmid   0      {vdd/2}

* ---- leg loads -------------------------------------------------------------
* Each leg drains into a fixed level near its own in the whole IP. iota feeds
* four units of the OTA's bias diode, so the cascode bias sink sees its level.
viref iref   0      0.8
vicas icas   0      0.8
visns isense 0      0.5
xnd1  iota iota 0 0  sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd2  iota iota 0 0  sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd3  iota iota 0 0  sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd4  iota iota 0 0  sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58

* With no leg current the cascode bias diode holds vcp at vdd and every cascode
* is off, so the conducting state is reached by a nodeset.
.nodeset v(vcp)=0.8 v(iota)=0.6

.control
set num_threads=1

* ---- leg current over temperature ------------------------------------------
* iref carries four unit legs, so one leg is a quarter of it.
dc temp -40 125 5
let leg = i(viref)/4*1e6
let legmax = maximum(leg)
let legmin = minimum(leg)
let legmean = mean(leg)
let tc = (legmax - legmin)/(legmean*165)*1e6
let cold = leg[0]
let hot = leg[33]
echo "leg_tc_ppm = $&tc"
echo "leg_mean_ua = $&legmean"
echo "leg_cold_ua = $&cold"
echo "leg_hot_ua = $&hot"
.endc

.end
