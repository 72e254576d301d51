* lump_known.spice  Written for the lump tests: two inner nets, a port and vss
.subckt cell vdd vss out
X0 net_1_2 net_3_4 vss sky130_fd_pr__res_high_po_1p41 l=1.98
X1 net_3_4 out vss sky130_fd_pr__res_high_po_1p41 l=1.98
Cw0 net_1_2 net_3_4 2e-16
Cw1 net_3_4 out 3e-16
Cw2 net_1_2 vss 5e-16
.ends cell
