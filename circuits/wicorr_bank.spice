* ----------------------------------------------------------------------------
* wicorr_bank.spice  Wide-swing cascoded NMOS output bank
* ----------------------------------------------------------------------------

.subckt wicorr_bank vss iref icas out1 out2 out3 out4

* ---- row order -------------------------------------------------------------
* Bottom and cascode rows share one order, left to right:
*   dummy  1a 2a 3a 4a ra rb 4b 3b 2b 1b  dummy
* Every unit is identical, so the row can be drawn from one cell.

* ---- cascode gate bias -----------------------------------------------------
* The diode is sized with the cascode's body effect included, for a bottom Vds
* near 0.30 V at ss and 125 C. At 0.17 V the bottom units sit in their knee
* and the output resistance falls to about 40 Mohm.
xd   icas icas vss vss sky130_fd_pr__nfet_01v8 w=1  l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/L 1/4 at icas, sets Vds of bottom row

* ---- bottom row ------------------------------------------------------------
xbd1 vss  vss  vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ dummy, same as a unit
xb1a n1   iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ half of 180 um2 per output for 0.3% sigma
xb2a n2   iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ half of 180 um2 per output for 0.3% sigma
xb3a n3   iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ half of 180 um2 per output for 0.3% sigma
xb4a n4   iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ half of 180 um2 per output for 0.3% sigma
xbra nref iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ reference unit, 1:1 with each output
xbrb nref iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ reference unit, 1:1 with each output
xb4b n4   iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ half of 180 um2 per output for 0.3% sigma
xb3b n3   iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ half of 180 um2 per output for 0.3% sigma
xb2b n2   iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ half of 180 um2 per output for 0.3% sigma
xb1b n1   iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ half of 180 um2 per output for 0.3% sigma
xbd2 vss  vss  vss vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ dummy, same as a unit

* ---- cascode row -----------------------------------------------------------
xcd1 vss  vss  vss  vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ dummy, same as a unit
xc1a out1 icas n1   vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc2a out2 icas n2   vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc3a out3 icas n3   vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc4a out4 icas n4   vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xcra iref icas nref vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ reference unit, 1:1 with each output
xcrb iref icas nref vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ reference unit, 1:1 with each output
xc4b out4 icas n4   vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc3b out3 icas n3   vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc2b out2 icas n2   vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc1b out1 icas n1   vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xcd2 vss  vss  vss  vss sky130_fd_pr__nfet_01v8 w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ dummy, same as a unit

.ends wicorr_bank
