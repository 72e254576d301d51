Wicorr model, block errors under mismatch
* ----------------------------------------------------------------------------
* blocks_mismatch.sp  String, PNP, leg, bank and OTA errors of one sample
* ----------------------------------------------------------------------------

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

* Each block is a separate instance, so every error is drawn independently.

* ---- resistor strings -----------------------------------------------------
* The legs are off (vbp at vdd) and the string nodes are held at 0.1 V, low
* enough that Q1 and the Q2 array carry under 1e-4 of the string current at 125 C.
xres   vdd 0 vdd rvcp rina rinb riref ricas riota risense  wicorr_core
vrref  riref  0  0
vrcas  ricas  0  0
vrota  riota  0  0
vrsns  risense 0 0
vra    xres.na 0  0.1
vrb    xres.nb 0  0.1
vre    xres.e2 0  0.1

* ---- PNP pair --------------------------------------------------------------
iq1    0 e1  2.6u
iq2    0 e2  2.5u
xq1    0 0 e1  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1  0 0 e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2  0 0 e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3  0 0 e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4  0 0 e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5  0 0 e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6  0 0 e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7  0 0 e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8  0 0 e2  sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- legs and bank ---------------------------------------------------------
* The isense unit is wired as the diode of the legs and fed 2.5 uA, so every
* unit runs near its own current at each temperature.
xlegs  vdd 0 vbp lvcp lina linb lref lcas iota vbp  wicorr_core
ileg   vbp 0  2.5u
viref  lref iref  0
vicas  lcas icas  0
viota  iota iotad  0
* iota into four units of the OTA's bias diode, so the core's cascode bias sink,
* whose gate is on iota, sees its operating level
xnd1   iotad iotad 0 0  sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd2   iotad iotad 0 0  sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd3   iotad iotad 0 0  sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd4   iotad iotad 0 0  sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbank  0 iref icas o1 o2 o3 o4  wicorr_bank
vo1    o1 0  0.9
vo2    o2 0  0.9
vo3    o3 0  0.9
vo4    o4 0  0.9

* ---- OTA -------------------------------------------------------------------
* Inputs at 0.6 of the Q1 emitter, the tap level. The fixture feeds the output
* back to the + input with unity gain against the legs' vbp, so at the operating
* point the output sits at vbp and the input difference is the OTA's offset.
xota   vdd 0 inp inn out obias 0  wicorr_ota
iobias vdd obias  2.5u
einn   inn 0    e1  0    0.6
einp   inp inn  vbp out  1

vsup   vdd 0  {vdd}

.control
set num_threads=1

* ---- strings, 27 C ---------------------------------------------------------
option temp=27
op
let r2a = 1e-4/(-i(vra))
let r2b = 1e-4/(-i(vrb))
let tapa = v(rina)/0.1
let tapb = v(rinb)/0.1
echo "r2a_kohm = $&r2a"
echo "r2b_kohm = $&r2b"
echo "tap_a = $&tapa"
echo "tap_b = $&tapb"
alter vre dc = 0
op
let r0 = 1e-4/i(vre)
echo "r0_kohm = $&r0"

* ---- cold ------------------------------------------------------------------
option temp=-40
op
let dvbe = 1e3*(v(e1) - v(e2))
let iref = 1e6*i(viref)
let icas = 1e6*i(vicas)
let iota = 1e6*i(viota)
let out1 = -1e6*i(vo1)
let out2 = -1e6*i(vo2)
let out3 = -1e6*i(vo3)
let out4 = -1e6*i(vo4)
echo "dvbe_cold_mv = $&dvbe"
echo "iref_cold_ua = $&iref"
echo "icas_cold_ua = $&icas"
echo "iota_cold_ua = $&iota"
echo "out1_cold_ua = $&out1"
echo "out2_cold_ua = $&out2"
echo "out3_cold_ua = $&out3"
echo "out4_cold_ua = $&out4"
let offset = 1e3*(v(inp) - v(inn))
echo "offset_cold_mv = $&offset"

* ---- room ------------------------------------------------------------------
option temp=27
op
let dvbe = 1e3*(v(e1) - v(e2))
let iref = 1e6*i(viref)
let icas = 1e6*i(vicas)
let iota = 1e6*i(viota)
let out1 = -1e6*i(vo1)
let out2 = -1e6*i(vo2)
let out3 = -1e6*i(vo3)
let out4 = -1e6*i(vo4)
echo "dvbe_room_mv = $&dvbe"
echo "iref_room_ua = $&iref"
echo "icas_room_ua = $&icas"
echo "iota_room_ua = $&iota"
echo "out1_room_ua = $&out1"
echo "out2_room_ua = $&out2"
echo "out3_room_ua = $&out3"
echo "out4_room_ua = $&out4"
let offset = 1e3*(v(inp) - v(inn))
echo "offset_room_mv = $&offset"

* ---- hot -------------------------------------------------------------------
option temp=125
op
let dvbe = 1e3*(v(e1) - v(e2))
let iref = 1e6*i(viref)
let icas = 1e6*i(vicas)
let iota = 1e6*i(viota)
let out1 = -1e6*i(vo1)
let out2 = -1e6*i(vo2)
let out3 = -1e6*i(vo3)
let out4 = -1e6*i(vo4)
echo "dvbe_hot_mv = $&dvbe"
echo "iref_hot_ua = $&iref"
echo "icas_hot_ua = $&icas"
echo "iota_hot_ua = $&iota"
echo "out1_hot_ua = $&out1"
echo "out2_hot_ua = $&out2"
echo "out3_hot_ua = $&out3"
echo "out4_hot_ua = $&out4"
let offset = 1e3*(v(inp) - v(inn))
echo "offset_hot_mv = $&offset"
.endc

.end
