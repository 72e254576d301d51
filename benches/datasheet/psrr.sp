Wicorr supply rejection bench
* ----------------------------------------------------------------------------
* psrr.sp  Supply to output 1, small signal
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

.control
set num_threads=1
save v(vdd) i(vo1)

* ---- operating point -------------------------------------------------------
op
let current = i(vo1)
let supply = v(vdd)
set current = "$&current"
set supply = "$&supply"

* ---- supply to output ------------------------------------------------------
* The source drives vdd through the fixture's 1 ohm and 100 nF, so every
* figure is taken against the ripple at the IP's own vdd pin. relative_db is
* the relative output change over the relative supply change, in dB, and
* transfer_na_v the output change in nA per volt at vdd.
alter @vsup[acmag] = 1
ac dec 10 1 1e7
let transfer = abs(i(vo1)/v(vdd))*1e9
let relative = db((i(vo1)/$current)/(v(vdd)/$supply))
meas ac transfer_10hz_na_v   find transfer at=10
meas ac transfer_1khz_na_v   find transfer at=1e3
meas ac transfer_100khz_na_v find transfer at=1e5
meas ac transfer_1mhz_na_v   find transfer at=1e6
meas ac relative_10hz_db     find relative at=10
meas ac relative_1khz_db     find relative at=1e3
meas ac relative_100khz_db   find relative at=1e5
meas ac relative_1mhz_db     find relative at=1e6
.endc

.end
