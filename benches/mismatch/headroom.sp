Wicorr headroom bench
* ----------------------------------------------------------------------------
* headroom.sp  Saturation margins of the core and OTA in the loop
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

.control
set num_threads=1
op

* ---- core legs, Vsd minus Vdsat --------------------------------------------
foreach dev xma1 xma2 xmb1 xmb2 xmref1 xmref2 xmref3 xmref4 xmcas1 xmota1 xmsns1
  let margin = abs(@m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "mirror_margin_v = $&margin"
end
foreach dev xca1 xca2 xcb1 xcb2 xcref1 xcref2 xcref3 xcref4 xccas1 xcota1
  let margin = abs(@m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "cascode_margin_v = $&margin"
end
let margin = abs(@m.xdut.xcore.xcsns1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcsns1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "sense_cascode_margin_v = $&margin"
let margin = @m.xdut.xcore.xncp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xncp.msky130_fd_pr__nfet_01v8[vdsat]
echo "bias_sink_margin_v = $&margin"

* ---- OTA -------------------------------------------------------------------
foreach dev xmt1 xmt2 xmt3 xmt4
  let margin = abs(@m.xdut.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "tail_margin_v = $&margin"
end
foreach dev xmi1 xmi2
  let margin = abs(@m.xdut.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "pair_margin_v = $&margin"
end
foreach dev xmf1 xmf2 xmf3 xmf4 xmf5 xmf6 xmc1 xmc2
  let margin = @m.xdut.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "fold_margin_v = $&margin"
end
foreach dev xmp1 xmp2
  let margin = abs(@m.xdut.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "load_margin_v = $&margin"
end
foreach dev xmo1 xmo2 xmo3 xmo4
  let margin = abs(@m.xdut.xota.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "stage_margin_v = $&margin"
end
foreach dev xml1 xml2 xml3 xml4 xml5 xml6 xml7 xml8
  let margin = @m.xdut.xota.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "sink_margin_v = $&margin"
end

* ---- bias levels -----------------------------------------------------------
let vbp = v(xdut.vbp)
let vcp = v(xdut.vcp)
let isense = v(xdut.isense)
echo "vbp_v = $&vbp"
echo "vcp_v = $&vcp"
echo "isense_v = $&isense"

* ---- passive values -------------------------------------------------------
let unit = (@r.xdut.xcore.xr0_001.rbody[resistance] + @r.xdut.xcore.xr0_001.rhead[resistance])/1e3
let head = @r.xdut.xcore.xr0_001.rhead[resistance]/(unit*1e3)*100
let rz = (@r.xdut.xota.xrz.rbody[resistance] + @r.xdut.xota.xrz.rhead[resistance])/1e3
let cc = @c.xdut.xota.xcc.c1[capacitance]*1e12
echo "unit_kohm = $&unit"
echo "head_pct = $&head"
echo "rz_kohm = $&rz"
echo "cc_pf = $&cc"
.endc

.end
