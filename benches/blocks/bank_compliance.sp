bank_compliance  Bank output current against output voltage at 125 C
* ----------------------------------------------------------------------------
* bank_compliance.sp  Bank output compliance, 0.45 V to 1.5 V
* ----------------------------------------------------------------------------

* ---- sources ---------------------------------------------------------------
.param iref_src = 11.7u
.param icas_src = {iref_src/4}
.param rsrc     = 300meg

* Core currents, each with the output resistance of a cascoded PMOS leg. The
* pin current is read through vmref because rsrc takes a few nA itself.
vcore core  0       {vdd}
iref  core  srcref  {iref_src}
rref  srcref 0      {rsrc}
vmref srcref iref   0
icas  core  srccas  {icas_src}
rcas  srccas 0      {rsrc}
vmcas srccas icas   0

* ---- bank and outputs ------------------------------------------------------
xbank 0 iref icas out1 out2 out3 out4 wicorr_bank
vo1 out1 0 0.9
vo2 out2 0 0.9
vo3 out3 0 0.9
vo4 out4 0 0.9

.control
set num_threads=1

* ---- value at 0.9 V --------------------------------------------------------
op
let inom1 = -i(vo1)
let inom2 = -i(vo2)
let inom3 = -i(vo3)
let inom4 = -i(vo4)
let pin_ua  = i(vmref)*1e6
let vref_v  = v(iref)
let vcas_v  = v(icas)
echo "iref_pin_ua = $&pin_ua"
foreach k 1 2 3 4
  let iout_ua = inom$k*1e6
  echo "iout_ua = $&iout_ua"
end
echo "vref_v = $&vref_v"
echo "vcas_v = $&vcas_v"

* ---- sweep each output alone -----------------------------------------------
foreach k 1 2 3 4
  dc vo$k 0.45 1.5 0.01
  let dev = 100*abs(-i(vo$k)/op1.inom$k - 1)
  let worst = vecmax(dev)
  echo "dev_pct = $&worst"
end

.endc

.end
