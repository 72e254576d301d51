* ----------------------------------------------------------------------------
* wicorr_startup.spice  Core start-up pull-down on vbp
* ----------------------------------------------------------------------------

.subckt wicorr_startup vdd vss vbp isense gate

* ---- sense resistor --------------------------------------------------------
* The same res_high_po as the core resistors, so isense times this string
* tracks the resistor corner and the release is set by the detector threshold.
xrs1 isense sense1 vss sky130_fd_pr__res_high_po w=0.35 l=92  $ 370 kohm string, 0.92 V at 2.5 uA and tt
xrs2 sense1 sense2 vss sky130_fd_pr__res_high_po w=0.35 l=92  $ 370 kohm string
xrs3 sense2 sense3 vss sky130_fd_pr__res_high_po w=0.35 l=92  $ 370 kohm string
xrs4 sense3 vss    vss sky130_fd_pr__res_high_po w=0.35 l=92  $ 370 kohm string

* ---- release detector ------------------------------------------------------
* Low threshold, so the string can stay short enough to leave the core's isense
* cascode in saturation at 125 C. The long channel keeps its pull on the gate
* weak while isense overshoots during the first pull.
xk gate isense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ release at 0.59 to 0.74 of isense at -40 C

* ---- gate bias and timing --------------------------------------------------
* Ten long pfets in series, gates on vss, give 31 to 106 nA over corners. The
* current stays on after release, so it counts in the quiescent budget.
xpu1  bias1 vss vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/200 in total, w=0.42 at l=20 stops ngspice at ss (Pclm < 0)
xpu2  bias2 vss bias1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/200 in total
xpu3  bias3 vss bias2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/200 in total
xpu4  bias4 vss bias3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/200 in total
xpu5  bias5 vss bias4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/200 in total
xpu6  bias6 vss bias5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/200 in total
xpu7  bias7 vss bias6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/200 in total
xpu8  bias8 vss bias7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/200 in total
xpu9  bias9 vss bias8 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/200 in total
xpu10 gate  vss bias9 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/200 in total

* The gate node holds its charge across the release, so the core dwells near the
* release point for microseconds and the OTA second stage can take over. The
* capacitor goes to vdd, so the gate follows a supply ramp and the pull-down is
* on from the start. Tied to vss it held the gate low through the ramp.
xcg gate vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, release over several us

* ---- pull-down -------------------------------------------------------------
xpd vbp gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ over 3 uA at vbp 0.3 V, ss and 125 C

* ---- wire-load estimates ---------------------------------------------------
cw_gate   gate   vss  5f
cw_sense  sense1 vss  5f

.ends wicorr_startup
