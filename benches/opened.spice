* ----------------------------------------------------------------------------
* opened.spice  Top-cell wiring with inner pins brought out
* ----------------------------------------------------------------------------

* Joins the leaves and wire loads exactly as the top cell does, except that the
* OTA's non-inverting input (inb_ota) and output (vbp_ota) are separate pins, so
* a bench can place a probe or an offset source between them and the core.
.subckt wicorr_opened vdd vss iout1 iout2 iout3 iout4 inb inb_ota vbp vbp_ota

* ---- leaf blocks -----------------------------------------------------------
xcore  vdd vss vbp vcp ina inb iref icas iota isense  wicorr_core
xota   vdd vss inb_ota ina vbp_ota iota hold      wicorr_ota
xstart vdd vss vbp vcp isense hold                wicorr_startup
xbank  vss iref icas iout1 iout2 iout3 iout4      wicorr_bank

* ---- wire-load estimates, as in the top cell -------------------------------
cw_vbp    vbp    vss  40f
cw_ina    ina    vss  10f
cw_inb    inb    vss  10f
cw_iref   iref   vss  20f
cw_icas   icas   vss  20f
cw_iota   iota   vss  15f
cw_isense isense vss  15f
cw_hold   hold   vss  15f

.ends wicorr_opened

* Joins the leaves and wire loads exactly as the top cell does, except that the
* start-up's vbp pin is a separate pin, vbp_start, so that a bench can read the
* pull-down's current through a 0 V source from vbp.
.subckt wicorr_metered vdd vss iout1 iout2 iout3 iout4 vbp vbp_start

* ---- leaf blocks -----------------------------------------------------------
xcore  vdd vss vbp vcp ina inb iref icas iota isense  wicorr_core
xota   vdd vss inb ina vbp iota hold              wicorr_ota
xstart vdd vss vbp_start vcp isense hold          wicorr_startup
xbank  vss iref icas iout1 iout2 iout3 iout4      wicorr_bank

* ---- wire-load estimates, as in the top cell -------------------------------
cw_vbp    vbp    vss  40f
cw_ina    ina    vss  10f
cw_inb    inb    vss  10f
cw_iref   iref   vss  20f
cw_icas   icas   vss  20f
cw_iota   iota   vss  15f
cw_isense isense vss  15f
cw_hold   hold   vss  15f

.ends wicorr_metered
