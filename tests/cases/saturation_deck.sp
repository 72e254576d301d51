saturation test deck
* ----------------------------------------------------------------------------
* saturation_deck.sp  Small hierarchy for the saturation extractor
* ----------------------------------------------------------------------------

.subckt pair vdd vss a b
xn1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xp1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pair

.subckt top vdd vss
xpair  vdd vss n1 n2 pair
xdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1  $ dummy
xres   n1  n2  vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends top

xdut vdd 0 top
.end
