Wicorr supply rejection bench
* ----------------------------------------------------------------------------
* psrr.sp  Supply rejection of every output, 10 kHz to 10 MHz
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

.control
set num_threads=1
save v(vdd) i(vo1) i(vo2) i(vo3) i(vo4)

* ---- operating point -------------------------------------------------------
op
let current1 = i(vo1)
let current2 = i(vo2)
let current3 = i(vo3)
let current4 = i(vo4)
let supply = v(vdd)
set current1 = "$&current1"
set current2 = "$&current2"
set current3 = "$&current3"
set current4 = "$&current4"
set supply = "$&supply"

* ---- supply to outputs -----------------------------------------------------
* The ripple is taken at the IP's own vdd pin, behind the fixture's 1 ohm and
* 100 nF. psrr_db is the worst relative output change over the relative
* supply change, (di/i)/(dvdd/vdd) in dB, one figure for each output. The
* sweep covers 10 kHz to 10 MHz and no more, so vecmax is the worst over it.
alter @vsup[acmag] = 1
ac dec 40 1e4 1e7
let relative1 = db((i(vo1)/$current1)/(v(vdd)/$supply))
let relative2 = db((i(vo2)/$current2)/(v(vdd)/$supply))
let relative3 = db((i(vo3)/$current3)/(v(vdd)/$supply))
let relative4 = db((i(vo4)/$current4)/(v(vdd)/$supply))
let worst1 = vecmax(relative1)
let worst2 = vecmax(relative2)
let worst3 = vecmax(relative3)
let worst4 = vecmax(relative4)
echo "psrr_db = $&worst1"
echo "psrr_db = $&worst2"
echo "psrr_db = $&worst3"
echo "psrr_db = $&worst4"
.endc

.end
