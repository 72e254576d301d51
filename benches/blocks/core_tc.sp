core_tc  Reference current against temperature, R2/R0 stepped
* ----------------------------------------------------------------------------
* core_tc.sp  Core and OTA box TC, R2/R0 stepped
* ----------------------------------------------------------------------------

* The default reltol leaves 0.04% between .op and .dc temp at 125 C, which moves
* the box TC by about 0.7 ppm/C, so it is tightened here.
.option reltol=1e-5

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* ---- core and OTA ----------------------------------------------------------
vdd   vdd   0     {vdd}
xcore vdd 0 vbp vcp ina inb iref_c icas iota isense  wicorr_core
xota  vdd 0 inb ina vbp iota 0                   wicorr_ota
vref  iref_c iref 0

* ---- bank and sense string -------------------------------------------------
* The bank is the cell itself with its outputs held at 0.9 V, and isense feeds
* a copy of the start-up's sense string, so every leg sees its own load.
xbank 0 iref icas out1 out2 out3 out4  wicorr_bank
vo1   out1   0  0.9
vo2   out2   0  0.9
vo3   out3   0  0.9
vo4   out4   0  0.9
xrs1  isense sense1 0 sky130_fd_pr__res_high_po w=0.35 l=92
xrs2  sense1 sense2 0 sky130_fd_pr__res_high_po w=0.35 l=92
xrs3  sense2 sense3 0 sky130_fd_pr__res_high_po w=0.35 l=92
xrs4  sense3 0      0 sky130_fd_pr__res_high_po w=0.35 l=92

* There is no start-up here, so the conducting state is reached by a nodeset.
.nodeset v(vbp)=0.6 v(xcore.na)=0.7 v(xcore.nb)=0.7 v(vcp)=0.8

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

* ---- R2/R0 stepped ---------------------------------------------------------
* 0.987 and 1.013 are one step of the strings (five units of each R2 string),
* 0.99 and 1.01 lie inside that step.
* Only the R0 unit bodies are scaled, so the step is set against the body share
* of a unit (the heads carry no TC in the kit's model). Plot vectors do not
* survive a new analysis, so the values are kept in shell variables.
let rbody = @r.xcore.xr0_001.rbody[resistance]
let rhead = @r.xcore.xr0_001.rhead[resistance]
let share = rbody/(rbody + rhead)
set rbody = "$&rbody"
set share = "$&share"
foreach ratio 1.00 0.987 0.99 1.01 1.013
  let rnew = $rbody*(1 + (1/$ratio - 1)/$share)
  set rnew = "$&rnew"
  foreach n 001 002 003 004 005 006 007 008 009 010 011 012 013 014 015 016 017 018 019 020 021 022 023 024 025 026 027 028 029 030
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
