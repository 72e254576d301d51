* ----------------------------------------------------------------------------
* wicorr.spice  Wicorr top cell, four 10 uA sinks
* ----------------------------------------------------------------------------

.subckt wicorr vdd vss iout1 iout2 iout3 iout4

* ---- leaf blocks -----------------------------------------------------------
xcore  vdd vss vbp vcp ina inb iref icas iota isense  wicorr_core
xota   vdd vss inb ina vbp iota hold              wicorr_ota
xstart vdd vss vbp vcp isense hold                wicorr_startup
xbank  vss iref icas iout1 iout2 iout3 iout4      wicorr_bank

* ---- wire-load estimates ---------------------------------------------------
* Routing between blocks, 0.1 fF/um on met1/met2 over field, lengths from the floorplan guess
cw_vbp    vbp    vss  40f
cw_ina    ina    vss  10f
cw_inb    inb    vss  10f
cw_iref   iref   vss  20f
cw_icas   icas   vss  20f
cw_iota   iota   vss  15f
cw_isense isense vss  15f
cw_hold   hold   vss  15f

.ends wicorr
