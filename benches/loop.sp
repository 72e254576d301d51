Wicorr loop bench
* ----------------------------------------------------------------------------
* loop.sp  Regulation loop phase margin, broken at vbp
* ----------------------------------------------------------------------------

.include benches/opened.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* ---- supply and outputs ----------------------------------------------------
vsup  vdd_s 0     {vdd}
rsup  vdd_s vdd   1
vout1 iout1 0     0.9
vout2 iout2 0     0.9
vout3 iout3 0     0.9
vout4 iout4 0     0.9

* ---- circuit, opened at the OTA output ------------------------------------
xdut   vdd 0 iout1 iout2 iout3 iout4 inb inb vbp vbp_ota  wicorr_opened

* ---- loop-gain probe -------------------------------------------------------
* Both sources are zero at DC, so the operating point is that of the closed loop.
* The first AC run drives the series source and the second the shunt current.
vprobe vbp vbp_ota dc 0 ac 1
iprobe 0   vbp     dc 0 ac 0

.control
set num_threads=1
save v(vbp) v(vbp_ota) i(vprobe)
op
ac dec 40 10 1e9
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1e9

* i(vprobe) flows from vbp into the OTA output, so the OTA sources -i(vprobe)
let tv = -ac1.v(vbp_ota)/ac1.v(vbp)
let ti = i(vprobe)/(1 - i(vprobe))
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_ugf
let dc_gain_db = gain_db[0]
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm"
.endc

.end
