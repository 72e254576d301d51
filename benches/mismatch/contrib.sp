Wicorr mismatch contribution bench
* ----------------------------------------------------------------------------
* contrib.sp  Output shift and tilt for 1-sigma device errors
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

.control
set num_threads=1

* ---- devices ---------------------------------------------------------------
set pfets = ( xcore.xma1 xcore.xma2 xcore.xmb1 xcore.xmb2 )
set pfets = ( $pfets xcore.xmref1 xcore.xmref2 xcore.xmref3 xcore.xmref4 )
set pfets = ( $pfets xcore.xmcas1 xcore.xmota1 xcore.xmsns1 )
set pfets = ( $pfets xota.xmpb xota.xmpc xota.xmt1 xota.xmt2 xota.xmt3 xota.xmt4 )
set pfets = ( $pfets xota.xmp1 xota.xmp2 )
set pfets = ( $pfets xota.xmo1 xota.xmo2 xota.xmo3 xota.xmo4 )
set pfets = ( $pfets xstart.xpu1 xstart.xpu2 xstart.xpu3 xstart.xpu4 xstart.xpu5 )
set pfets = ( $pfets xstart.xpu6 xstart.xpu7 xstart.xpu8 xstart.xpu9 xstart.xpu10 )
set lvts = ( xota.xmi1 xota.xmi2 xcore.xdcp )
set lvts = ( $lvts xcore.xca1 xcore.xca2 xcore.xcb1 xcore.xcb2 )
set lvts = ( $lvts xcore.xcref1 xcore.xcref2 xcore.xcref3 xcore.xcref4 )
set lvts = ( $lvts xcore.xccas1 xcore.xcota1 xcore.xcsns1 )
set nfets = ( xota.xmnb1 xota.xmnb2 xota.xmnb3 xota.xmnb4 xota.xmns xota.xmnc xcore.xncp )
set nfets = ( $nfets xota.xmf1 xota.xmf2 xota.xmf3 xota.xmf4 xota.xmf5 xota.xmf6 )
set nfets = ( $nfets xota.xmc1 xota.xmc2 )
set nfets = ( $nfets xota.xml1 xota.xml2 xota.xml3 xota.xml4 xstart.xpd xbank.xd )
set nfets = ( $nfets xbank.xbra xbank.xbrb xbank.xb1a xbank.xb1b xbank.xb2a xbank.xb2b )
set nfets = ( $nfets xbank.xb3a xbank.xb3b xbank.xb4a xbank.xb4b )
set nfets = ( $nfets xbank.xcra1 xbank.xcra2 xbank.xcrb1 xbank.xcrb2 )
set nfets = ( $nfets xbank.xc1a1 xbank.xc1a2 xbank.xc1b1 xbank.xc1b2 )
set nfets = ( $nfets xbank.xc2a1 xbank.xc2a2 xbank.xc2b1 xbank.xc2b2 )
set nfets = ( $nfets xbank.xc3a1 xbank.xc3a2 xbank.xc3b1 xbank.xc3b2 )
set nfets = ( $nfets xbank.xc4a1 xbank.xc4a2 xbank.xc4b1 xbank.xc4b2 )
set nlvts = ( xstart.xk )
set pnps = ( xcore.xq1 xcore.xq2_1 xcore.xq2_2 xcore.xq2_3 xcore.xq2_4 )
set pnps = ( $pnps xcore.xq2_5 xcore.xq2_6 xcore.xq2_7 xcore.xq2_8 )

* One unit stands for every unit of its string segment, and the count scales it.
* The names and counts follow the strings in gen_core.py and must be kept in step.
set resistors = ( xcore.xr2a001 xcore.xr2a390 xcore.xr2b001 xcore.xr2b380 xcore.xr0_001 )
set resistors = ( $resistors xstart.xrs1 xstart.xrs2 xstart.xrs3 xstart.xrs4 )
set counts    = ( 156 234 152 228 30 1 1 1 1 )

* ---- nominal output --------------------------------------------------------
* Output 1 at 27 C, and at both ends of the range from a two-point sweep
op
let now = -i(vo1)
set base = "$&now"
dc temp -40 125 165
let cold = -i(vo1)[0]
let hot = -i(vo1)[1]
set basecold = "$&cold"
set basehot = "$&hot"
echo "nominal $base $basecold $basehot" > contrib.txt

* ---- pfet_01v8, 5.856 mV um ------------------------------------------------
foreach dev $pfets
  let w = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[w]*1e6
  let l = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[l]*1e6
  let before = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  let after = before + 5.856e-3/sqrt(w*l)
  set before = "$&before"
  alter @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = $&after
  op
  let now = -i(vo1)
  set now = "$&now"
  dc temp -40 125 165
  let shift = ($now/$base - 1)*100
  let tilt = (-i(vo1)[1]/$basehot + i(vo1)[0]/$basecold)/165*1e6
  echo "$dev $&shift $&tilt" >> contrib.txt
  alter @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = $before
end

* ---- pfet_01v8_lvt, 10.89 mV um --------------------------------------------
foreach dev $lvts
  let w = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[w]*1e6
  let l = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[l]*1e6
  let before = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let after = before + 10.89e-3/sqrt(w*l)
  set before = "$&before"
  alter @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&after
  op
  let now = -i(vo1)
  set now = "$&now"
  dc temp -40 125 165
  let shift = ($now/$base - 1)*100
  let tilt = (-i(vo1)[1]/$basehot + i(vo1)[0]/$basecold)/165*1e6
  echo "$dev $&shift $&tilt" >> contrib.txt
  alter @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $before
end

* ---- nfet_01v8, 3.356 mV um ------------------------------------------------
* The kit scales the nfet_01v8 mismatch term by its own size factor, repeated here
foreach dev $nfets
  let w = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[w]*1e6
  let l = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[l]*1e6
  let size = (0.008*8/l + 0.992)*(0.035*7/w + 0.965)*(0.001*56/(w*l) + 0.999)
  let before = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  let after = before + 3.356e-3*size/sqrt(w*l)
  set before = "$&before"
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = $&after
  op
  let now = -i(vo1)
  set now = "$&now"
  dc temp -40 125 165
  let shift = ($now/$base - 1)*100
  let tilt = (-i(vo1)[1]/$basehot + i(vo1)[0]/$basecold)/165*1e6
  echo "$dev $&shift $&tilt" >> contrib.txt
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = $before
end

* ---- nfet_01v8_lvt, 5.456 mV um --------------------------------------------
foreach dev $nlvts
  let w = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[w]*1e6
  let l = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[l]*1e6
  let before = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  let after = before + 5.456e-3/sqrt(w*l)
  set before = "$&before"
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&after
  op
  let now = -i(vo1)
  set now = "$&now"
  dc temp -40 125 165
  let shift = ($now/$base - 1)*100
  let tilt = (-i(vo1)[1]/$basehot + i(vo1)[0]/$basecold)/165*1e6
  echo "$dev $&shift $&tilt" >> contrib.txt
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $before
end

* ---- pnp_05v5 cells, 0.25% of Is -------------------------------------------
* The kit draws Is (0.216%) and beta (2.49%) for each cell. Beta moves the
* emitter current of a diode-connected cell by 1/(beta + 1) of its error, so the
* two are taken together as an emitter-area error of 0.25%.
foreach dev $pnps
  let before = @q.xdut.{$dev}.qsky130_fd_pr__pnp_05v5_W3p40L3p40[area]
  let after = before*1.0025
  set before = "$&before"
  alter @q.xdut.{$dev}.qsky130_fd_pr__pnp_05v5_W3p40L3p40[area] = $&after
  op
  let now = -i(vo1)
  set now = "$&now"
  dc temp -40 125 165
  let shift = ($now/$base - 1)*100
  let tilt = (-i(vo1)[1]/$basehot + i(vo1)[0]/$basecold)/165*1e6
  echo "$dev $&shift $&tilt" >> contrib.txt
  alter @q.xdut.{$dev}.qsky130_fd_pr__pnp_05v5_W3p40L3p40[area] = $before
end

* ---- res_high_po body, 2.06% um and head, 6.3% um^0.5 ----------------------
* The model's body is 0.247 um longer than drawn, and its heads carry no TC,
* so body and head are moved one after the other.
set index = 0
foreach dev $resistors
  let index = $index + 1
  set index = "$&index"
  let scale = sqrt($counts[$index])
  set scale = "$&scale"
  let w = @r.xdut.{$dev}.rbody[w]*1e6
  let l = @r.xdut.{$dev}.rbody[l]*1e6 - 0.247
  let sigma = 2.06e-2/sqrt(w*l)
  set sigmabody = "$&sigma"
  let sigma = 6.3e-2/sqrt(w)
  set sigmahead = "$&sigma"

  let before = @r.xdut.{$dev}.rbody[resistance]
  let after = before*(1 + $sigmabody)
  set before = "$&before"
  alter @r.xdut.{$dev}.rbody[resistance] = $&after
  op
  let now = -i(vo1)
  set now = "$&now"
  dc temp -40 125 165
  let shift = ($now/$base - 1)*100*$scale
  let tilt = (-i(vo1)[1]/$basehot + i(vo1)[0]/$basecold)/165*1e6*$scale
  echo "{$dev}.body $&shift $&tilt" >> contrib.txt
  alter @r.xdut.{$dev}.rbody[resistance] = $before

  let before = @r.xdut.{$dev}.rhead[resistance]
  let after = before*(1 + $sigmahead)
  set before = "$&before"
  alter @r.xdut.{$dev}.rhead[resistance] = $&after
  op
  let now = -i(vo1)
  set now = "$&now"
  dc temp -40 125 165
  let shift = ($now/$base - 1)*100*$scale
  let tilt = (-i(vo1)[1]/$basehot + i(vo1)[0]/$basecold)/165*1e6*$scale
  echo "{$dev}.head $&shift $&tilt" >> contrib.txt
  alter @r.xdut.{$dev}.rhead[resistance] = $before
end
.endc

.end
