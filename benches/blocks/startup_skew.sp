startup_skew  Zero-state start with the OTA offset skewed both ways
* ----------------------------------------------------------------------------
* startup_skew.sp  Zero-state start with a skewed OTA offset
* ----------------------------------------------------------------------------

.include benches/startup_load.spice
.include benches/opened.spice

.option method=gear

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* ---- offset ----------------------------------------------------------------
* A fixed skew at the OTA input, both ways. The sign that favours less core
* current moves the operating isense towards the release point.
.param skew = 5.65m

* ---- supply ----------------------------------------------------------------
vsup   supply 0      {vdd}
rsup   supply vdd    1
cdec   vdd    0      100n

* ---- circuit, skew source at the OTA's non-inverting input ----------------
xdut   vdd 0 o1 o2 o3 o4 inb inb_ota vbp vbp  wicorr_opened
vskew  inb inb_ota  {skew}

* ---- next stages -----------------------------------------------------------
xl1    vdd o1  startup_load
xl2    vdd o2  startup_load
xl3    vdd o3  startup_load
xl4    vdd o4  startup_load

* held for the operating point only, so the transient starts from zero current
.ic v(vbp)={vdd}

.control
set num_threads=1
save i(v.xl1.vmeter)

foreach offset 5.65m -5.65m
  alterparam skew = $offset
  reset
  op
  let final = i(v.xl1.vmeter)
  let low   = 0.95*final
  let high  = 1.05*final
  let final_ua = final*1e6
  set low  = $&low
  set high = $&high
  set final = $&final
  echo "skew_v = $offset"
  echo "dc_ua = $&final_ua"
  tran 20n 60u
  meas tran last_below when i(v.xl1.vmeter)=$low cross=last
  meas tran last_above when i(v.xl1.vmeter)=$high cross=last
  let end_ratio = i(v.xl1.vmeter)[length(time)-1]/$final
  echo "end_ratio = $&end_ratio"
end
.endc

.end
