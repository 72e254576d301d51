Wicorr regulation bench
* ----------------------------------------------------------------------------
* regulation.sp  Output change over supply and output voltage
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* ---- supply ----------------------------------------------------------------
vsup   supply 0      1.8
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

* reference point, 1.8 V supply and 0.9 V output
* held as variables because vectors stay in the op plot
op
let now1 = i(vm1)
let now2 = i(vm2)
let now3 = i(vm3)
let now4 = i(vm4)
set ref1 = $&now1
set ref2 = $&now2
set ref3 = $&now3
set ref4 = $&now4

* grid holds 1.8 V and 0.9 V exactly
dc vout 0.45 1.5 0.15 vsup 1.62 1.98 0.09
let dev1 = vecmax(abs(i(vm1)/$ref1 - 1))*100
let dev2 = vecmax(abs(i(vm2)/$ref2 - 1))*100
let dev3 = vecmax(abs(i(vm3)/$ref3 - 1))*100
let dev4 = vecmax(abs(i(vm4)/$ref4 - 1))*100
echo "dev_pct = $&dev1"
echo "dev_pct = $&dev2"
echo "dev_pct = $&dev3"
echo "dev_pct = $&dev4"
.endc

.end
