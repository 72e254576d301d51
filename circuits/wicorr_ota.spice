* ----------------------------------------------------------------------------
* wicorr_ota.spice  Folded-cascode Miller OTA, PMOS input, drives vbp
* ----------------------------------------------------------------------------

.subckt wicorr_ota vdd vss inp inn out ibias hold

* ---- bias from ibias -------------------------------------------------------
* iota into four NMOS units, which every NMOS source of the first stage repeats
xmnb1     ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ iota diode unit, long for a low gm/Id, wide for the sinks' Vdsat
xmnb2     ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ iota diode unit
xmnb3     ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ iota diode unit
xmnb4     ibias  ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ iota diode unit
xmns      pb     ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ quarter of iota into the tail diode
xmpb      pb     pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2  l=4   nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ tail diode

* ---- cascode gate ---------------------------------------------------------
xmpc      vcn    pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2  l=4   nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ quarter of iota
xmnc      vcn    vcn    vss    vss   sky130_fd_pr__nfet_01v8      w=1  l=16  nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ W/L 1/16 puts the folding nodes 60 mV or more above the sinks' Vdsat

* ---- first stage -----------------------------------------------------------
xmt1      tail   pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2  l=4   nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ tail unit, 2.5 uA for four
xmt2      tail   pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2  l=4   nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ tail unit, four in all
xmt3      tail   pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2  l=4   nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ tail unit, four in all
xmt4      tail   pb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2  l=4   nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ tail unit, four in all
xmi1      f1     inn    tail   vdd   sky130_fd_pr__pfet_01v8_lvt  w=40 l=10  nf=1 ad=11.600 as=11.600 pd=80.58 ps=80.58  $ 400 um2 for offset, body on vdd
xmi2      f2     inp    tail   vdd   sky130_fd_pr__pfet_01v8_lvt  w=40 l=10  nf=1 ad=11.600 as=11.600 pd=80.58 ps=80.58  $ 400 um2 for offset, body on vdd

* Folding sinks, three units a side: half the tail plus the folded current
xmf1      f1     ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xmf2      f1     ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xmf3      f1     ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xmf4      f2     ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xmf5      f2     ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xmf6      f2     ibias  vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
* During hold the folding nodes sit at vss, so the input pair stays in
* saturation with its tail at its operating level. From the zero state the tail
* and folding nodes otherwise start at vdd with the pair in triode, and its
* 800 um2 of channel take microseconds to discharge after the release.
xmh1      f1     hb     vss    vss   sky130_fd_pr__nfet_01v8      w=0.5 l=1   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ folding node hold, holds the node near vss against the tail current
xmh2      f2     hb     vss    vss   sky130_fd_pr__nfet_01v8      w=0.5 l=1   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ folding node hold
xmhc      vcn    hb     vss    vss   sky130_fd_pr__nfet_01v8      w=0.5 l=1   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ cascode gate hold, so the held first stage drives nothing into o1
xmc1      g1     vcn    f1     vss   sky130_fd_pr__nfet_01v8      w=4  l=1   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ cascode, weak inversion
xmc2      o1     vcn    f2     vss   sky130_fd_pr__nfet_01v8      w=4  l=1   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ cascode, weak inversion

* PMOS mirror load, so o1 sits one Vsg below vdd
xmp1      g1     g1     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10 l=16  nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ W/L 0.6 keeps its Vsg low enough for the cascode at sf, 1.62 V, -40 C
xmp2      o1     g1     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10 l=16  nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ load

* ---- output hold ---------------------------------------------------------
* hold is the start-up's pull-down gate. A skewed inverter turns it into kb and
* hb with a threshold well above the pull-down's own, so the OTA is let go while
* the pull-down still pulls, and the core is driven past the release point at
* once rather than dwelling at it. While hb is high the folding nodes and the
* cascode gate sit at vss, so the first stage is biased but drives nothing, and
* a switch ties o1 to a diode of four output units. o1 then sits where the
* output units just conduct, so the OTA sources nothing into vbp against the
* pull-down, and when hold falls o1 moves only from the edge of conduction to
* its operating level rather than a whole Vsg from vdd.
xmvp      kb     hold   vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.5 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ inverter, a strong lvt pfet puts its threshold well above the pull-down's
xmvn      kb     hold   vss    vss   sky130_fd_pr__nfet_01v8      w=0.5 l=4  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ inverter, weak nfet
xmbp      hb     kb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.5 l=1  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ buffer, hb follows hold
xmbn      hb     kb     vss    vss   sky130_fd_pr__nfet_01v8      w=0.5 l=1  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ buffer
xmkp      o1     kb     oc     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.5 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ clamp switch, lvt so it conducts early in a ramp
xmkn      o1     hb     oc     vss   sky130_fd_pr__nfet_01v8      w=2  l=0.5 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ clamp switch, passes o1 below the pfet's threshold
xmkd1     oc     oc     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10 l=1   nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ clamp unit, a copy of the output unit so its threshold matches
xmkd2     oc     oc     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10 l=1   nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ clamp unit
xmkd3     oc     oc     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10 l=1   nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ clamp unit
xmkd4     oc     oc     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10 l=1   nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ clamp unit

* ---- sink bias -----------------------------------------------------------
* The sink has a reference of its own. A sink that follows iota lets vbp run
* away while the loop has no direction near half current at -40 C, and one fed
* by a resistor from vdd follows the supply. The beta multiplier (8:1, 120 kohm)
* gives about 0.6 uA. It runs from power-up, so the sink pulls vbp down with the
* start-up during hold and is already running when hold falls.
xmr1      pr     pr     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2  l=4   nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ reference mirror diode
xmr2      nr     pr     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2  l=4   nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ reference mirror
xmr3      sb     pr     vdd    vdd   sky130_fd_pr__pfet_01v8      w=2  l=4   nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ copy to the sink diode
xmq1      nr     nr     vss    vss   sky130_fd_pr__nfet_01v8      w=4  l=4   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ reference unit
xmq2a     pr     nr     qs     vss   sky130_fd_pr__nfet_01v8      w=4  l=4   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ eight units of the reference unit
xmq2b     pr     nr     qs     vss   sky130_fd_pr__nfet_01v8      w=4  l=4   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ reference, eight units
xmq2c     pr     nr     qs     vss   sky130_fd_pr__nfet_01v8      w=4  l=4   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ reference, eight units
xmq2d     pr     nr     qs     vss   sky130_fd_pr__nfet_01v8      w=4  l=4   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ reference, eight units
xmq2e     pr     nr     qs     vss   sky130_fd_pr__nfet_01v8      w=4  l=4   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ reference, eight units
xmq2f     pr     nr     qs     vss   sky130_fd_pr__nfet_01v8      w=4  l=4   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ reference, eight units
xmq2g     pr     nr     qs     vss   sky130_fd_pr__nfet_01v8      w=4  l=4   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ reference, eight units
xmq2h     pr     nr     qs     vss   sky130_fd_pr__nfet_01v8      w=4  l=4   nf=1 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ reference, eight units
xrq1      qs     qm     vss   sky130_fd_pr__res_high_po w=0.35 l=60  $ 120 kohm in all
xrq2      qm     vss    vss   sky130_fd_pr__res_high_po w=0.35 l=60  $ reference resistor
xmj1      qc1    vss    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.5 l=20  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ start chain, 0.5/80 in all
xmj2      qc2    vss    qc1    vdd   sky130_fd_pr__pfet_01v8      w=0.5 l=20  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ start chain
xmj3      qc3    vss    qc2    vdd   sky130_fd_pr__pfet_01v8      w=0.5 l=20  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ start chain
xmj4      nr     vss    qc3    vdd   sky130_fd_pr__pfet_01v8      w=0.5 l=20  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ start chain
xmjs      nr     kb     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.5 l=20  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ start during hold, about ten times the chain, off once hold falls
xmsd1     sb     sb     vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink diode, one unit
xcs       sb     vss    sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, holds the sink's gate to vss above the loop's crossover

* ---- second stage ----------------------------------------------------------
* The output device has its source on vdd and the Miller capacitor closes
* around it, so above the crossover vbp is held to vdd, and the capacitor to
* vdd carries it past the output's own reach.
xmo1      out    o1     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10 l=1   nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ output unit, weak inversion for the most gm
xmo2      out    o1     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10 l=1   nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ output unit
xmo3      out    o1     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10 l=1   nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ output unit
xmo4      out    o1     vdd    vdd   sky130_fd_pr__pfet_01v8      w=10 l=1   nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ output unit
xml1      out    sb     vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit, eight times the reference
xml2      out    sb     vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xml3      out    sb     vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xml4      out    sb     vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xml5      out    sb     vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xml6      out    sb     vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xml7      out    sb     vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit
xml8      out    sb     vss    vss   sky130_fd_pr__nfet_01v8      w=3  l=16  nf=1 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ sink unit

xcv       out    vdd    sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, bottom plate on vdd

* ---- compensation ----------------------------------------------------------
xrz       o1     cz     vss   sky130_fd_pr__res_high_po w=0.69 l=80  $ nulling resistor, 38 kohm at tt, 85 degrees or more
xcc       cz     out    sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF, slow enough for the core nodes through a start

* ---- wire-load estimates ---------------------------------------------------
cw_tail   tail   vss  5f
cw_f1     f1     vss  5f
cw_f2     f2     vss  5f
cw_o1     o1     vss  5f
cw_pb     pb     vss  8f

.ends wicorr_ota
