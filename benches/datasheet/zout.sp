Wicorr output impedance bench
* ----------------------------------------------------------------------------
* zout.sp  Output impedance of output 1
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

.control
set num_threads=1
save v(o1) i(vo1)

* ---- DC slope, 0.45 V to 1.5 V ---------------------------------------------
dc vo1 0.45 1.5 0.01
let rslope = abs(deriv(v(o1))/deriv(i(vo1)))/1e6
let rmin = vecmin(rslope)
let rmax = vecmax(rslope)
echo "rout_min_mohm = $&rmin"
echo "rout_max_mohm = $&rmax"
print v(o1) rslope > zout_dc.txt

* ---- AC at 0.9 V -----------------------------------------------------------
alter @vo1[acmag] = 1
ac dec 10 10 1e6
let zmag = abs(v(o1)/i(vo1))/1e6
meas ac z_1khz find zmag at=1e3
meas ac z_100khz find zmag at=1e5
echo "zout_1khz_mohm = $&z_1khz"
echo "zout_100khz_mohm = $&z_100khz"
.endc

.end
