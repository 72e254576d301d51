core_tc  Reference current against temperature, R2/R0 stepped
* ----------------------------------------------------------------------------
* core_tc.sp  Core and OTA box TC at tt, R2/R0 stepped by 1%
* ----------------------------------------------------------------------------

* The default reltol leaves 0.04% between .op and .dc temp at 125 C, which moves
* the box TC by about 0.7 ppm/C, so it is tightened here.
.option reltol=1e-5

* ---- core and OTA ----------------------------------------------------------
vdd   vdd   0     {vdd}
xcore vdd 0 vbp ina inb iref_c icas iota isense  wicorr_core
xota  vdd 0 inb ina vbp iota                     wicorr_ota
vref  iref_c iref 0

* ---- bank and start-up stand-ins -------------------------------------------
* Reference diode under a cascode, and plain diodes for icas and isense.
xdcas iref   icas   nref 0 sky130_fd_pr__nfet_01v8 w=22 l=1 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
xdref nref   iref   0    0 sky130_fd_pr__nfet_01v8 w=22 l=3 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
xdc   icas   icas   0    0 sky130_fd_pr__nfet_01v8 w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xds   isense isense 0    0 sky130_fd_pr__nfet_01v8 w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* There is no start-up here, so the conducting state is reached by a nodeset.
.nodeset v(vbp)=0.6 v(xcore.na)=0.7 v(xcore.nb)=0.7 v(xcore.vcp)=0.15

.control
set num_threads=1

* ---- temperature against single operating points ---------------------------
* Checks once that .dc temp gives what .op gives at the same temperature.
foreach t -40 27 125
  option temp=$t
  op
  let iop = i(vref)*1e6
  echo "iref_op_ua_$t = $&iop"
end
option temp=27
dc temp 27 27 1
let idc = i(vref)*1e6
let isup = -i(vdd)*1e6
echo "iref_dc_ua_27 = $&idc"
echo "isupply_ua_27 = $&isup"

* ---- R2/R0 at its drawn value and 1% either side ---------------------------
* Only the R0 unit bodies are scaled, so the step is set against the body share
* of a unit (the heads carry no TC in the kit's model). Plot vectors do not
* survive a new analysis, so the values are kept in shell variables.
let rbody = @r.xcore.xr0_001.rbody[resistance]
let rhead = @r.xcore.xr0_001.rhead[resistance]
let share = rbody/(rbody + rhead)
set rbody = "$&rbody"
set share = "$&share"
foreach ratio 1.00 0.99 1.01
  let rnew = $rbody*(1 + (1/$ratio - 1)/$share)
  set rnew = "$&rnew"
  foreach n 001 002 003 004 005 006 007 008 009 010 011 012 013 014 015
    alter @r.xcore.xr0_{$n}.rbody[resistance] = $rnew
  end
  dc temp -40 125 5
  let iu = i(vref)*1e6
  let imax = maximum(iu)
  let imin = minimum(iu)
  let imean = mean(iu)
  let tc = (imax - imin)/(imean*165)*1e6
  let im40 = iu[0]
  let i125 = iu[33]
  echo "r2_over_r0_step = $ratio"
  echo "tc_ppm = $&tc"
  echo "imean_ua = $&imean"
  echo "iref_dc_ua_-40 = $&im40"
  echo "iref_dc_ua_125 = $&i125"
end
.endc

.end
