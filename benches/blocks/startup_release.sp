startup_release  Start-up pull-down current against isense
* ----------------------------------------------------------------------------
* startup_release.sp  Start-up release point and pull-down strength
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/wicorr_startup.spice

.param vdd = 1.8
.temp 27

* ---- supply and swept sense current ----------------------------------------
vdd   vdd   0     {vdd}
isen  0     sweep 0
vsw   sweep 0     0

* ---- three cells, vbp held low, at mid-supply and at vdd -------------------
* Each cell takes an exact copy of the swept current, so one sweep serves all.
flow  vdd isense_low  vsw 1
fmid  vdd isense_mid  vsw 1
fhigh vdd isense_high vsw 1
vlow  vbp_low  0 0.3
vmid  vbp_mid  0 {vdd/2}
vhigh vbp_high 0 {vdd}
xlow  vdd 0 vbp_low  isense_low  wicorr_startup
xmid  vdd 0 vbp_mid  isense_mid  wicorr_startup
xhigh vdd 0 vbp_high isense_high wicorr_startup

.control
set num_threads=1

* ---- up and down sweeps ----------------------------------------------------
* Release is taken where the pull-down falls to 0.1 uA, far below any OTA load
* current, and the down sweep checks that it engages again at the same point.
dc isen 0 4u 5n
foreach level low mid high
  let ipd = -i(v$level)
  meas dc pull    find ipd at=0
  meas dc hold    when ipd=0.9*pull cross=1
  meas dc release when ipd=100n cross=1
  meas dc left    find ipd at=2.2u
  let pull_ua     = pull*1e6
  let hold_ua     = hold*1e6
  let release_ua  = release*1e6
  let residual_na = left*1e9
  echo "pull_ua_$level = $&pull_ua"
  echo "hold_ua_$level = $&hold_ua"
  echo "release_ua_$level = $&release_ua"
  echo "residual_na_$level = $&residual_na"
end

dc isen 4u 0 -5n
foreach level low mid high
  let ipd = -i(v$level)
  meas dc engage when ipd=100n cross=1
  let engage_ua = engage*1e6
  echo "engage_ua_$level = $&engage_ua"
end

* ---- sense voltage and bias current at 2.5 uA ------------------------------
alter isen dc = 2.5u
op
let vsense_v = v(isense_low)
let bias_na  = (-i(vdd) - 7.5u)*1e9/3
echo "vsense_v = $&vsense_v"
echo "bias_na = $&bias_na"

.endc

.end
