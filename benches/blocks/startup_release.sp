startup_release  Start-up pull-down current against isense
* ----------------------------------------------------------------------------
* startup_release.sp  Start-up release point against the operating isense
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* ---- swept sense current ---------------------------------------------------
* The cells under test have their own supply so that their bias current can be read
vcell cell_vdd 0  {vdd}
isen  0     sweep 0
vsw   sweep 0     0

* ---- three cells, vbp held low, at mid-supply and at vdd -------------------
* Each cell takes an exact copy of the swept current, so one sweep serves all.
flow  cell_vdd isense_low  vsw 1
fmid  cell_vdd isense_mid  vsw 1
fhigh cell_vdd isense_high vsw 1
vlow  vbp_low  0 0.3
vmid  vbp_mid  0 {vdd/2}
vhigh vbp_high 0 {vdd}
* vcp is on vss, so the cascode gate pull-down carries nothing
xlow  cell_vdd 0 vbp_low  0 isense_low  gate_low  wicorr_startup
xmid  cell_vdd 0 vbp_mid  0 isense_mid  gate_mid  wicorr_startup
xhigh cell_vdd 0 vbp_high 0 isense_high gate_high wicorr_startup

.control
set num_threads=1

* ---- operating point of the whole circuit ----------------------------------
* Needs --schematic, because the leg and load currents are read by device name.
op
let isense_op = abs(@m.xdut.xcore.xcsns1.msky130_fd_pr__pfet_01v8_lvt[id])
let source = abs(@m.xdut.xota.xmo1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xota.xmo2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xota.xmo3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xota.xmo4.msky130_fd_pr__pfet_01v8[id])
let isense_op_ua  = isense_op*1e6
let isense_op_v   = v(xdut.isense)
let ota_source_ua = source*1e6
set isense_op = "$&isense_op"
set ota_source = "$&source"
echo "isense_op_ua = $&isense_op_ua"
echo "isense_op_v = $&isense_op_v"
echo "ota_source_ua = $&ota_source_ua"

* The joined circuit is switched off for the sweeps. Left on, it needs gmin
* stepping at every point and the bench takes minutes instead of seconds.
alter vsup dc = 0

* ---- up and down sweeps ----------------------------------------------------
* Release is taken where the pull-down falls to 0.1 uA, far below any OTA load
* current, and the down sweep checks that it engages again at the same point.
dc isen 0 4u 5n
foreach level low mid high
  let ipd = -i(v$level)
  meas dc pull    find ipd at=0
  meas dc hold    when ipd=0.9*pull cross=1
  meas dc release when ipd=100n cross=1
  meas dc left    find ipd at=$isense_op
  let pull_ua           = pull*1e6
  let hold_ua           = hold*1e6
  let release_ua        = release*1e6
  let residual_na       = left*1e9
  let hold_fraction     = hold/$isense_op
  let release_fraction  = release/$isense_op
  let pull_over_source  = pull/$ota_source
  echo "pull_ua_$level = $&pull_ua"
  echo "hold_ua_$level = $&hold_ua"
  echo "release_ua_$level = $&release_ua"
  echo "residual_na_$level = $&residual_na"
  echo "hold_fraction_$level = $&hold_fraction"
  echo "release_fraction_$level = $&release_fraction"
  echo "pull_over_source_$level = $&pull_over_source"
end

dc isen 4u 0 -5n
foreach level low mid high
  let ipd = -i(v$level)
  meas dc engage when ipd=100n cross=1
  let engage_ua = engage*1e6
  echo "engage_ua_$level = $&engage_ua"
end

* ---- sense voltage and bias current at the operating isense ----------------
alter isen dc = $isense_op
op
let vsense_v = v(isense_low)
let bias_na  = (-i(vcell) - 3*$isense_op)*1e9/3
echo "vsense_v = $&vsense_v"
echo "bias_na = $&bias_na"

.endc

.end
