* ----------------------------------------------------------------------------
* wicorr_startup.spice  Core start-up pull-down on vbp and vcp
* ----------------------------------------------------------------------------

.subckt wicorr_startup vdd vss vbp vcp isense gate

* ---- sense resistor --------------------------------------------------------
* The same res_high_po as the core resistors, so isense times this string
* tracks the resistor corner and the release is set by the detector threshold.
xrs1 isense sense1 vss sky130_fd_pr__res_high_po w=0.35 l=92  $ 370 kohm string, 0.92 V at 2.5 uA and tt
xrs2 sense1 sense2 vss sky130_fd_pr__res_high_po w=0.35 l=92  $ 370 kohm string
xrs3 sense2 sense3 vss sky130_fd_pr__res_high_po w=0.35 l=92  $ 370 kohm string
xrs4 sense3 vss    vss sky130_fd_pr__res_high_po w=0.35 l=92  $ 370 kohm string

* ---- release detector ------------------------------------------------------
* Low threshold, so the string can stay short enough to leave the core's isense
* cascode in saturation at 125 C. Once isense passes the release point it pulls
* the small gate node down quickly, so the first pull stops near
* the operating point.
xk gate isense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ release at 0.55 to 0.70 of isense at -40 C, l=8 for a prompt release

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

* The capacitor goes to vdd, so the gate follows a supply ramp and the pull-down
* is on from the start. Tied to vss it held the gate low through the ramp. It is
* small, so the release is prompt and the chain re-arms the gate within a few us
* after a collapse; the OTA is already running when the gate falls.
xcg gate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, four times the gate's other load

* ---- pull-down -------------------------------------------------------------
xpd vbp gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ over 3 uA at vbp 0.3 V, ss and 125 C

* ---- cascode gate pull-down -----------------------------------------------
* With no core current the core's cascode gate vcp floats up to vdd, and every
* cascode is off. While the gate is high this switch holds vcp at vss, so each
* leg conducts as soon as vbp falls, and off after release it draws nothing.
xpc vcp gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ far above the bias diode's pull with vcp at vss

* ---- wire-load estimates ---------------------------------------------------
cw_gate   gate   vss  5f
cw_sense  sense1 vss  5f

.ends wicorr_startup
