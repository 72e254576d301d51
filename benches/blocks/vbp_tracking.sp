vbp_tracking  Mirror gate following supply ripple, loop closed
* ----------------------------------------------------------------------------
* vbp_tracking.sp  Supply ripple carried across the PMOS mirror gates
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

.control
set num_threads=1
save v(vdd) v(xdut.vbp)
op

* ---- gate-source ripple over supply ripple ---------------------------------
* The ripple is taken at the IP's own vdd pin. A figure of 0 means that vbp
* follows vdd exactly and every PMOS leg sees a constant Vsg, 1 that vbp
* stands still.
alter @vsup[acmag] = 1
ac dec 40 1e4 1e7
let tracking = abs((v(vdd) - v(xdut.vbp))/v(vdd))
meas ac tracking_10khz  find tracking at=1e4
meas ac tracking_100khz find tracking at=1e5
meas ac tracking_1mhz   find tracking at=1e6
meas ac tracking_3mhz   find tracking at=3e6
meas ac tracking_10mhz  find tracking at=1e7
* The sweep covers 10 kHz to 10 MHz and no more, so vecmax is the worst over
* it, end points included
let worst = vecmax(tracking)
echo "tracking_worst = $&worst"
.endc

.end
