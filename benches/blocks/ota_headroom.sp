ota_headroom  OTA saturation margins, inputs at the closed-loop tap voltage
* ----------------------------------------------------------------------------
* ota_headroom.sp  OTA tail, pair and output margins in its own bias
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* ---- OTA alone -------------------------------------------------------------
* The tap, vbp and iota levels are copied from the whole circuit's operating
* point below. A servo on inp holds the output at vbp, so the input offset
* appears as v(inp) - v(inn).
vota  vdd_ota 0       {vdd}
vinn  inn     0       0.5
vvbp  vout    0       0.5
ibias vdd_ota bias    2.5u
xota  vdd_ota 0 inp inn out bias 0  wicorr_ota
cload out     0       0.5p
eserv inp     0       vol='v(inn) + 0.05*(v(vout) - v(out))'

.control
set num_threads=1

* ---- closed-loop levels ----------------------------------------------------
* Needs --schematic, because iota is read from the core's iota leg by name.
op
let vtap_v = v(xdut.ina)
let vbp_v  = v(xdut.vbp)
let iota   = abs(@m.xdut.xcore.xcota1.msky130_fd_pr__pfet_01v8_lvt[id])
let iota_ua = iota*1e6
echo "loop_vtap_v = $&vtap_v"
echo "loop_vbp_v = $&vbp_v"
echo "loop_iota_ua = $&iota_ua"
alter vinn  dc = $&vtap_v
alter vvbp  dc = $&vbp_v
alter ibias dc = $&iota

* The joined circuit is switched off, so only the OTA alone is solved again.
alter vsup dc = 0
op

* ---- margins, Vsd minus Vdsat ----------------------------------------------
foreach dev xmt1 xmt2 xmt3 xmt4 xmp1 xmp2 xmo1 xmo2 xmo3 xmo4 xmpb xmpc
  let vsd = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vsat = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = vsd - vsat
  echo "margin_v_$dev = $&margin"
end
foreach dev xmi1 xmi2
  let vsd = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vsat = abs(@m.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin = vsd - vsat
  echo "margin_v_$dev = $&margin"
end
foreach dev xmf1 xmf2 xmf3 xmf4 xmf5 xmf6 xmc1 xmc2 xml1 xml2 xml3 xml4 xml5 xml6 xml7 xml8 xmns
  let vds = @m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vsat = @m.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = vds - vsat
  echo "margin_v_$dev = $&margin"
end

* ---- operating point -------------------------------------------------------
let offset_mv = (v(inp) - v(inn))*1e3
let stage_ua = abs(@m.xota.xmo1.msky130_fd_pr__pfet_01v8[id] + @m.xota.xmo2.msky130_fd_pr__pfet_01v8[id] + @m.xota.xmo3.msky130_fd_pr__pfet_01v8[id] + @m.xota.xmo4.msky130_fd_pr__pfet_01v8[id])*1e6
let tail_ua = abs(@m.xota.xmt1.msky130_fd_pr__pfet_01v8[id] + @m.xota.xmt2.msky130_fd_pr__pfet_01v8[id] + @m.xota.xmt3.msky130_fd_pr__pfet_01v8[id] + @m.xota.xmt4.msky130_fd_pr__pfet_01v8[id])*1e6
let supply_ua = -i(vota)*1e6
let vtail = v(xota.tail)
let vf1 = v(xota.f1)
let vf2 = v(xota.f2)
let vg1 = v(xota.g1)
let vo1 = v(xota.o1)
let vo = v(out)
echo "offset_mv = $&offset_mv"
echo "stage_ua = $&stage_ua"
echo "tail_ua = $&tail_ua"
echo "supply_ua = $&supply_ua"
echo "v_tail = $&vtail"
echo "v_f1 = $&vf1"
echo "v_f2 = $&vf2"
echo "v_g1 = $&vg1"
echo "v_o1 = $&vo1"
echo "v_out = $&vo"
.endc

.end
