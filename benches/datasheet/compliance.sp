Wicorr output compliance bench
* ----------------------------------------------------------------------------
* compliance.sp  Output current against output voltage
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* ---- supply ----------------------------------------------------------------
vsup   supply 0      {vdd}
rsup   supply vdd    1
cdec   vdd    0      100n

xdut   vdd 0 o1 o2 o3 o4  wicorr

* ---- outputs ---------------------------------------------------------------
* One swept source holds all four pins, each through its own ammeter
vout   hold   0      0.9
vm1    hold   o1     0
vm2    hold   o2     0
vm3    hold   o3     0
vm4    hold   o4     0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vout 0 1.8 0.01
let out1 = i(vm1)
let out2 = i(vm2)
let out3 = i(vm3)
let out4 = i(vm4)
wrdata compliance.dat out1 out2 out3 out4

* output 1 at the ends of the specified range and at 0.9 V
meas dc low_a find out1 at=0.45
meas dc mid_a find out1 at=0.9
meas dc high_a find out1 at=1.5
let low_ua = low_a * 1e6
let mid_ua = mid_a * 1e6
let high_ua = high_a * 1e6
echo "iout_045_ua = $&low_ua"
echo "iout_090_ua = $&mid_ua"
echo "iout_150_ua = $&high_ua"
.endc

.end
