Wicorr dc bench
* ----------------------------------------------------------------------------
* dc.sp  Output currents at 0.9 V
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

.control
set num_threads=1
op

let out1 = -i(vo1)*1e6
let out2 = -i(vo2)*1e6
let out3 = -i(vo3)*1e6
let out4 = -i(vo4)*1e6
echo "iout_ua = $&out1"
echo "iout_ua = $&out2"
echo "iout_ua = $&out3"
echo "iout_ua = $&out4"
.endc

.end
