* lump_no_subckt.spice  Written for the lump tests: no subcircuit at all
Cw0 net_1_2 net_3_4 2e-16
