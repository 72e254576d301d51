* ----------------------------------------------------------------------------
* wicorr_bank.spice  Wide-swing cascoded NMOS output bank
* ----------------------------------------------------------------------------

.subckt wicorr_bank vss iref icas out1 out2 out3 out4

* ---- row order -------------------------------------------------------------
* Bottom and cascode rows share one order, left to right:
*   dummy  1a 2a 3a 4a ra rb 4b 3b 2b 1b  dummy
* Every unit is identical, so each row is drawn from one generator cell.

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
* Each 24 um by 1.2 um cascode unit is drawn as two 12 um halves side by side
* in its column, which halves the height of the cascode row.
xcd11 vss  vss  vss  vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ dummy, same as a half
xcd12 vss  vss  vss  vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ dummy, same as a half
xc1a1 out1 icas n1   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc1a2 out1 icas n1   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc2a1 out2 icas n2   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc2a2 out2 icas n2   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc3a1 out3 icas n3   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc3a2 out3 icas n3   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc4a1 out4 icas n4   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc4a2 out4 icas n4   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xcra1 iref icas nref vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ reference unit, 1:1 with each output
xcra2 iref icas nref vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ reference unit, 1:1 with each output
xcrb1 iref icas nref vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ reference unit, 1:1 with each output
xcrb2 iref icas nref vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ reference unit, 1:1 with each output
xc4b1 out4 icas n4   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc4b2 out4 icas n4   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc3b1 out3 icas n3   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc3b2 out3 icas n3   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc2b1 out2 icas n2   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc2b2 out2 icas n2   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc1b1 out1 icas n1   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xc1b2 out1 icas n1   vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Vdsat 0.087 V at ss, 125 C, 11.7 uA
xcd21 vss  vss  vss  vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ dummy, same as a half
xcd22 vss  vss  vss  vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ dummy, same as a half

.ends wicorr_bank
