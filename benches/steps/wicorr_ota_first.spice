* ----------------------------------------------------------------------------
* wicorr_ota_first.spice  First OTA, NMOS output, before the vdd-referred one
* ----------------------------------------------------------------------------

* Kept only to show the supply steps of the IP before the output stage was
* referred to vdd. No sign-off bench includes it.

* hold is the start-up's gate, which the present top cell joins to the OTA.
* The first OTA had no such input, so the pin is left unconnected inside.
.subckt wicorr_ota vdd vss inp inn out ibias hold

* ---- bias from ibias -------------------------------------------------------
* iota into four NMOS units, one unit mirrors a quarter of it to the PMOS bias diode
xmnb1     ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ iota diode, four units
xmnb2     ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ iota diode, four units
xmnb3     ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ iota diode, four units
xmnb4     ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ iota diode, four units
xmns      pb     ibias  vss    vss   sky130_fd_pr__nfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ quarter of iota
xmpb      pb     pb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ bias diode, the unit of tail and load

* ---- first stage -----------------------------------------------------------
xmt1      tail   pb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ tail unit, 1.25 uA for two
xmt2      tail   pb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ tail unit, 1.25 uA for two
xmi1      d1     inn    tail   vdd   sky130_fd_pr__pfet_01v8_lvt w=40    l=10   nf=1 ad=11.600 as=11.600 pd=80.58 ps=80.58  $ 400 um2 for offset, body on vdd for room at 125 C
xmi2      d2     inp    tail   vdd   sky130_fd_pr__pfet_01v8_lvt w=40    l=10   nf=1 ad=11.600 as=11.600 pd=80.58 ps=80.58  $ 400 um2 for offset, body on vdd for room at 125 C
xmn1      d1     d1     vss    vss   sky130_fd_pr__nfet_01v8  w=6     l=12   nf=1 ad=1.740 as=1.740 pd=12.58 ps=12.58  $ W/L 0.5 lowers gm/Id and the offset it adds, Vgs still low at 125 C
xmn2      d2     d1     vss    vss   sky130_fd_pr__nfet_01v8  w=6     l=12   nf=1 ad=1.740 as=1.740 pd=12.58 ps=12.58  $ W/L 0.5 lowers gm/Id and the offset it adds, Vgs still low at 125 C

* ---- second stage ----------------------------------------------------------
* Three mirror-load units at three times the half-tail current, so d2 sits at d1
xmo1      out    d2     vss    vss   sky130_fd_pr__nfet_01v8  w=6     l=12   nf=1 ad=1.740 as=1.740 pd=12.58 ps=12.58  $ CS unit, same as the load
xmo2      out    d2     vss    vss   sky130_fd_pr__nfet_01v8  w=6     l=12   nf=1 ad=1.740 as=1.740 pd=12.58 ps=12.58  $ CS unit, same as the load
xmo3      out    d2     vss    vss   sky130_fd_pr__nfet_01v8  w=6     l=12   nf=1 ad=1.740 as=1.740 pd=12.58 ps=12.58  $ CS unit, same as the load
xml1      out    pb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ load unit, sets the most sourced into vbp
xml2      out    pb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ load unit, sets the most sourced into vbp
xml3      out    pb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ load unit, sets the most sourced into vbp

* ---- compensation ----------------------------------------------------------
xrz       d2     cz     vss   sky130_fd_pr__res_high_po w=0.69 l=240  $ nulling resistor, 114 kohm at tt
xcc       cz     out    sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.81 pF, 71 degrees or more at every corner

* ---- wire-load estimates ---------------------------------------------------
cw_tail   tail   vss  5f
cw_d1     d1     vss  5f
cw_d2     d2     vss  5f
cw_pb     pb     vss  8f

.ends wicorr_ota
