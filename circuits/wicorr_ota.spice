* ----------------------------------------------------------------------------
* wicorr_ota.spice  Two-stage Miller OTA, PMOS input, drives vbp
* ----------------------------------------------------------------------------

.subckt wicorr_ota vdd vss inp inn out ibias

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
xmi1      d1     inn    tail   vdd   sky130_fd_pr__pfet_01v8_lvt w=16    l=8    nf=1 ad=4.640 as=4.640 pd=32.58 ps=32.58  $ 128 um2 for offset, body on vdd for room at 125 C
xmi2      d2     inp    tail   vdd   sky130_fd_pr__pfet_01v8_lvt w=16    l=8    nf=1 ad=4.640 as=4.640 pd=32.58 ps=32.58  $ 128 um2 for offset, body on vdd for room at 125 C
xmn1      d1     d1     vss    vss   sky130_fd_pr__nfet_01v8  w=20    l=4    nf=1 ad=5.800 as=5.800 pd=40.58 ps=40.58  $ low Vgs keeps the pair saturated at 125 C
xmn2      d2     d1     vss    vss   sky130_fd_pr__nfet_01v8  w=20    l=4    nf=1 ad=5.800 as=5.800 pd=40.58 ps=40.58  $ low Vgs keeps the pair saturated at 125 C

* ---- second stage ----------------------------------------------------------
* Three mirror-load units at three times the half-tail current, so d2 sits at d1
xmo1      out    d2     vss    vss   sky130_fd_pr__nfet_01v8  w=20    l=4    nf=1 ad=5.800 as=5.800 pd=40.58 ps=40.58  $ CS unit, same density as the mirror
xmo2      out    d2     vss    vss   sky130_fd_pr__nfet_01v8  w=20    l=4    nf=1 ad=5.800 as=5.800 pd=40.58 ps=40.58  $ CS unit, same density as the mirror
xmo3      out    d2     vss    vss   sky130_fd_pr__nfet_01v8  w=20    l=4    nf=1 ad=5.800 as=5.800 pd=40.58 ps=40.58  $ CS unit, same density as the mirror
xml1      out    pb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ load unit, sets the most sourced into vbp
xml2      out    pb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ load unit, sets the most sourced into vbp
xml3      out    pb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=2     l=4    nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ load unit, sets the most sourced into vbp

* ---- compensation ----------------------------------------------------------
xrz       d2     cz     vss   sky130_fd_pr__res_high_po w=0.69 l=40  $ nulling resistor, 19 kohm at tt
xcc       cz     out    sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF, 69 degrees or more at every corner

* ---- wire-load estimates ---------------------------------------------------
cw_tail   tail   vss  5f
cw_d1     d1     vss  5f
cw_d2     d2     vss  5f
cw_pb     pb     vss  8f

.ends wicorr_ota
