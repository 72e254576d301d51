* lump_garbled.spice  Written for the lump tests: a capacitance that is not a number
.subckt cell vdd vss out
Cw0 net_1_2 net_3_4 two_femto
.ends cell
