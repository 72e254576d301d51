Wicorr mismatch bench
* ----------------------------------------------------------------------------
* mismatch.sp  Output currents of one mismatch sample
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out1 = -i(vo1)
let out2 = -i(vo2)
let out3 = -i(vo3)
let out4 = -i(vo4)
wrdata mismatch.dat out1 out2 out3 out4
.endc

.end
