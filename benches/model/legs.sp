Wicorr model, core legs and bank with vbp held
* ----------------------------------------------------------------------------
* legs.sp  Output current and OTA offset against b-leg current
* ----------------------------------------------------------------------------
* vbp is swept from a source in place of the OTA. The b-leg current is taken
* from node voltages and the resistor unit, so the ratio of output to b leg
* is known at every b-leg current without closing the loop.

.include header.spice
.include cells.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

.param vout = 0.9

* ---- blocks ----------------------------------------------------------------
xcore  vdd 0 vbp vcp ina inb iref icas iota isense  wicorr_core
xbank  0 iref icas o1 o2 o3 o4                  wicorr_bank

* ---- supply and gate drive -------------------------------------------------
vsup   vdd  0    {vdd}
vsg    vdd  vbp  dc 0.9

* ---- OTA -------------------------------------------------------------------
* Biased from the iota leg with its inputs at the core's A tap. The fixture
* feeds its output back to the + input against vbp with unity gain, so at every
* point its output sits at vbp and its input difference is its systematic offset
* at that supply, temperature and leg current.
xota   vdd 0 inp ina out iota 0  wicorr_ota
einp   inp ina  vbp out  1

* ---- start-up sense leg ----------------------------------------------------
* The sense string sits near this level at tt
vsense isense 0  dc 0.9

* ---- outputs ---------------------------------------------------------------
vo1    o1 0  {vout}
vo2    o2 0  {vout}
vo3    o3 0  {vout}
vo4    o4 0  {vout}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.nb) v(xcore.e2) v(inp) v(ina) i(vo1) i(vo2) i(vo3) i(vo4)
foreach supply 1.62 1.8 1.98
  alterparam vdd = $supply
  reset
  dc vsg 1.62 0.90 -0.03 temp -40 125 20.625
  wrdata legs_{$supply}.dat v(xcore.nb) v(xcore.e2) v(inp) v(ina) i(vo1) i(vo2) i(vo3) i(vo4)
end

* the ends of the output range, at 1.8 V
alterparam vdd = 1.8
foreach level 0.45 1.5
  alterparam vout = $level
  reset
  dc vsg 1.62 0.90 -0.03 temp -40 125 20.625
  wrdata vout_{$level}.dat v(xcore.nb) v(xcore.e2) v(inp) v(ina) i(vo1) i(vo2) i(vo3) i(vo4)
end
.endc

.end
