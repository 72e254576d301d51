* ----------------------------------------------------------------------------
* area_known.spice  One device of each kind, known footprint
* ----------------------------------------------------------------------------

.subckt area_known a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ 16 um2
xm2 b b a a sky130_fd_pr__pfet_01v8_lvt w=5
+ l=4 nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 40 um2, continued line
xr1 a b vss sky130_fd_pr__res_high_po w=1.41 l=1.98  $ 1.89 by 7.80 um
xc1 a b nokit_cap_mim w=20 l=20  $ 21.86 by 20.40 um
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 6.44 by 6.44 um
xsub a b vss wicorr_other  $ counted in its own file
cw_a a vss 5f
.ends area_known
