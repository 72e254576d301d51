Wicorr quiescent bench
* ----------------------------------------------------------------------------
* quiescent.sp  Supply current, outputs excluded
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

.control
set num_threads=1
save i(vsup)

* taken from a transient because a failed operating point would pass silently
tran 50n 20u
meas tran isupply avg i(vsup) from=10u to=20u
let iq = -isupply*1e6
echo "iq_ua = $&iq"
.endc

.end
