* ----------------------------------------------------------------------------
* wicorr_core.spice  Banba bandgap core with cascoded PMOS legs
* ----------------------------------------------------------------------------
* Typed out by gen_core.py beside this file. Edit the sizes there and rerun it.

.subckt wicorr_core vdd vss vbp ina inb iref icas iota isense

* ---- PNP array -------------------------------------------------------------
* 3x3 common-centroid array with Q1 in the centre and the eight Q2 cells around it
*   q2_1 q2_2 q2_3
*   q2_8  q1  q2_4
*   q2_7 q2_6 q2_5
xq1       vss    vss    na     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ unit emitter, centre cell
xq2_1     vss    vss    e2     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one of eight, N = 8 sets the dVbe
xq2_2     vss    vss    e2     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one of eight, N = 8 sets the dVbe
xq2_3     vss    vss    e2     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one of eight, N = 8 sets the dVbe
xq2_4     vss    vss    e2     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one of eight, N = 8 sets the dVbe
xq2_5     vss    vss    e2     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one of eight, N = 8 sets the dVbe
xq2_6     vss    vss    e2     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one of eight, N = 8 sets the dVbe
xq2_7     vss    vss    e2     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one of eight, N = 8 sets the dVbe
xq2_8     vss    vss    e2     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one of eight, N = 8 sets the dVbe

* ---- R2a, node A to vss ----------------------------------------------------
* 196 units of the unit segment w=0.69 l=2, tapped at half height (ina)
xr2a001   na     r2a001 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a002   r2a001 r2a002 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a003   r2a002 r2a003 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a004   r2a003 r2a004 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a005   r2a004 r2a005 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a006   r2a005 r2a006 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a007   r2a006 r2a007 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a008   r2a007 r2a008 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a009   r2a008 r2a009 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a010   r2a009 r2a010 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a011   r2a010 r2a011 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a012   r2a011 r2a012 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a013   r2a012 r2a013 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a014   r2a013 r2a014 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a015   r2a014 r2a015 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a016   r2a015 r2a016 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a017   r2a016 r2a017 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a018   r2a017 r2a018 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a019   r2a018 r2a019 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a020   r2a019 r2a020 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a021   r2a020 r2a021 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a022   r2a021 r2a022 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a023   r2a022 r2a023 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a024   r2a023 r2a024 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a025   r2a024 r2a025 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a026   r2a025 r2a026 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a027   r2a026 r2a027 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a028   r2a027 r2a028 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a029   r2a028 r2a029 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a030   r2a029 r2a030 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a031   r2a030 r2a031 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a032   r2a031 r2a032 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a033   r2a032 r2a033 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a034   r2a033 r2a034 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a035   r2a034 r2a035 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a036   r2a035 r2a036 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a037   r2a036 r2a037 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a038   r2a037 r2a038 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a039   r2a038 r2a039 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a040   r2a039 r2a040 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a041   r2a040 r2a041 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a042   r2a041 r2a042 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a043   r2a042 r2a043 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a044   r2a043 r2a044 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a045   r2a044 r2a045 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a046   r2a045 r2a046 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a047   r2a046 r2a047 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a048   r2a047 r2a048 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a049   r2a048 r2a049 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a050   r2a049 r2a050 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a051   r2a050 r2a051 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a052   r2a051 r2a052 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a053   r2a052 r2a053 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a054   r2a053 r2a054 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a055   r2a054 r2a055 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a056   r2a055 r2a056 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a057   r2a056 r2a057 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a058   r2a057 r2a058 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a059   r2a058 r2a059 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a060   r2a059 r2a060 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a061   r2a060 r2a061 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a062   r2a061 r2a062 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a063   r2a062 r2a063 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a064   r2a063 r2a064 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a065   r2a064 r2a065 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a066   r2a065 r2a066 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a067   r2a066 r2a067 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a068   r2a067 r2a068 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a069   r2a068 r2a069 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a070   r2a069 r2a070 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a071   r2a070 r2a071 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a072   r2a071 r2a072 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a073   r2a072 r2a073 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a074   r2a073 r2a074 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a075   r2a074 r2a075 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a076   r2a075 r2a076 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a077   r2a076 r2a077 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a078   r2a077 r2a078 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a079   r2a078 r2a079 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a080   r2a079 r2a080 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a081   r2a080 r2a081 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a082   r2a081 r2a082 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a083   r2a082 r2a083 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a084   r2a083 r2a084 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a085   r2a084 r2a085 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a086   r2a085 r2a086 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a087   r2a086 r2a087 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a088   r2a087 r2a088 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a089   r2a088 r2a089 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a090   r2a089 r2a090 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a091   r2a090 r2a091 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a092   r2a091 r2a092 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a093   r2a092 r2a093 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a094   r2a093 r2a094 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a095   r2a094 r2a095 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a096   r2a095 r2a096 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a097   r2a096 r2a097 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a098   r2a097 ina    vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a099   ina    r2a099 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a100   r2a099 r2a100 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a101   r2a100 r2a101 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a102   r2a101 r2a102 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a103   r2a102 r2a103 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a104   r2a103 r2a104 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a105   r2a104 r2a105 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a106   r2a105 r2a106 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a107   r2a106 r2a107 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a108   r2a107 r2a108 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a109   r2a108 r2a109 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a110   r2a109 r2a110 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a111   r2a110 r2a111 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a112   r2a111 r2a112 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a113   r2a112 r2a113 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a114   r2a113 r2a114 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a115   r2a114 r2a115 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a116   r2a115 r2a116 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a117   r2a116 r2a117 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a118   r2a117 r2a118 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a119   r2a118 r2a119 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a120   r2a119 r2a120 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a121   r2a120 r2a121 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a122   r2a121 r2a122 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a123   r2a122 r2a123 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a124   r2a123 r2a124 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a125   r2a124 r2a125 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a126   r2a125 r2a126 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a127   r2a126 r2a127 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a128   r2a127 r2a128 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a129   r2a128 r2a129 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a130   r2a129 r2a130 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a131   r2a130 r2a131 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a132   r2a131 r2a132 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a133   r2a132 r2a133 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a134   r2a133 r2a134 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a135   r2a134 r2a135 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a136   r2a135 r2a136 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a137   r2a136 r2a137 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a138   r2a137 r2a138 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a139   r2a138 r2a139 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a140   r2a139 r2a140 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a141   r2a140 r2a141 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a142   r2a141 r2a142 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a143   r2a142 r2a143 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a144   r2a143 r2a144 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a145   r2a144 r2a145 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a146   r2a145 r2a146 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a147   r2a146 r2a147 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a148   r2a147 r2a148 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a149   r2a148 r2a149 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a150   r2a149 r2a150 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a151   r2a150 r2a151 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a152   r2a151 r2a152 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a153   r2a152 r2a153 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a154   r2a153 r2a154 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a155   r2a154 r2a155 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a156   r2a155 r2a156 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a157   r2a156 r2a157 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a158   r2a157 r2a158 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a159   r2a158 r2a159 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a160   r2a159 r2a160 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a161   r2a160 r2a161 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a162   r2a161 r2a162 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a163   r2a162 r2a163 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a164   r2a163 r2a164 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a165   r2a164 r2a165 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a166   r2a165 r2a166 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a167   r2a166 r2a167 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a168   r2a167 r2a168 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a169   r2a168 r2a169 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a170   r2a169 r2a170 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a171   r2a170 r2a171 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a172   r2a171 r2a172 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a173   r2a172 r2a173 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a174   r2a173 r2a174 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a175   r2a174 r2a175 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a176   r2a175 r2a176 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a177   r2a176 r2a177 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a178   r2a177 r2a178 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a179   r2a178 r2a179 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a180   r2a179 r2a180 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a181   r2a180 r2a181 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a182   r2a181 r2a182 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a183   r2a182 r2a183 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a184   r2a183 r2a184 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a185   r2a184 r2a185 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a186   r2a185 r2a186 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a187   r2a186 r2a187 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a188   r2a187 r2a188 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a189   r2a188 r2a189 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a190   r2a189 r2a190 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a191   r2a190 r2a191 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a192   r2a191 r2a192 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a193   r2a192 r2a193 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a194   r2a193 r2a194 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a195   r2a194 r2a195 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2a196   r2a195 vss    vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0

* ---- R2b, node B to vss ----------------------------------------------------
* 192 units, 2% below R2a so that node A leads node B with the PNPs off
xr2b001   nb     r2b001 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b002   r2b001 r2b002 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b003   r2b002 r2b003 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b004   r2b003 r2b004 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b005   r2b004 r2b005 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b006   r2b005 r2b006 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b007   r2b006 r2b007 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b008   r2b007 r2b008 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b009   r2b008 r2b009 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b010   r2b009 r2b010 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b011   r2b010 r2b011 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b012   r2b011 r2b012 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b013   r2b012 r2b013 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b014   r2b013 r2b014 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b015   r2b014 r2b015 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b016   r2b015 r2b016 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b017   r2b016 r2b017 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b018   r2b017 r2b018 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b019   r2b018 r2b019 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b020   r2b019 r2b020 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b021   r2b020 r2b021 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b022   r2b021 r2b022 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b023   r2b022 r2b023 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b024   r2b023 r2b024 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b025   r2b024 r2b025 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b026   r2b025 r2b026 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b027   r2b026 r2b027 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b028   r2b027 r2b028 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b029   r2b028 r2b029 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b030   r2b029 r2b030 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b031   r2b030 r2b031 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b032   r2b031 r2b032 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b033   r2b032 r2b033 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b034   r2b033 r2b034 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b035   r2b034 r2b035 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b036   r2b035 r2b036 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b037   r2b036 r2b037 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b038   r2b037 r2b038 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b039   r2b038 r2b039 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b040   r2b039 r2b040 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b041   r2b040 r2b041 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b042   r2b041 r2b042 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b043   r2b042 r2b043 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b044   r2b043 r2b044 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b045   r2b044 r2b045 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b046   r2b045 r2b046 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b047   r2b046 r2b047 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b048   r2b047 r2b048 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b049   r2b048 r2b049 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b050   r2b049 r2b050 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b051   r2b050 r2b051 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b052   r2b051 r2b052 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b053   r2b052 r2b053 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b054   r2b053 r2b054 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b055   r2b054 r2b055 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b056   r2b055 r2b056 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b057   r2b056 r2b057 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b058   r2b057 r2b058 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b059   r2b058 r2b059 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b060   r2b059 r2b060 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b061   r2b060 r2b061 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b062   r2b061 r2b062 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b063   r2b062 r2b063 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b064   r2b063 r2b064 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b065   r2b064 r2b065 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b066   r2b065 r2b066 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b067   r2b066 r2b067 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b068   r2b067 r2b068 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b069   r2b068 r2b069 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b070   r2b069 r2b070 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b071   r2b070 r2b071 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b072   r2b071 r2b072 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b073   r2b072 r2b073 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b074   r2b073 r2b074 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b075   r2b074 r2b075 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b076   r2b075 r2b076 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b077   r2b076 r2b077 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b078   r2b077 r2b078 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b079   r2b078 r2b079 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b080   r2b079 r2b080 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b081   r2b080 r2b081 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b082   r2b081 r2b082 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b083   r2b082 r2b083 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b084   r2b083 r2b084 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b085   r2b084 r2b085 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b086   r2b085 r2b086 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b087   r2b086 r2b087 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b088   r2b087 r2b088 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b089   r2b088 r2b089 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b090   r2b089 r2b090 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b091   r2b090 r2b091 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b092   r2b091 r2b092 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b093   r2b092 r2b093 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b094   r2b093 r2b094 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b095   r2b094 r2b095 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b096   r2b095 inb    vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b097   inb    r2b097 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b098   r2b097 r2b098 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b099   r2b098 r2b099 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b100   r2b099 r2b100 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b101   r2b100 r2b101 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b102   r2b101 r2b102 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b103   r2b102 r2b103 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b104   r2b103 r2b104 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b105   r2b104 r2b105 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b106   r2b105 r2b106 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b107   r2b106 r2b107 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b108   r2b107 r2b108 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b109   r2b108 r2b109 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b110   r2b109 r2b110 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b111   r2b110 r2b111 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b112   r2b111 r2b112 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b113   r2b112 r2b113 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b114   r2b113 r2b114 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b115   r2b114 r2b115 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b116   r2b115 r2b116 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b117   r2b116 r2b117 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b118   r2b117 r2b118 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b119   r2b118 r2b119 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b120   r2b119 r2b120 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b121   r2b120 r2b121 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b122   r2b121 r2b122 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b123   r2b122 r2b123 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b124   r2b123 r2b124 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b125   r2b124 r2b125 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b126   r2b125 r2b126 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b127   r2b126 r2b127 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b128   r2b127 r2b128 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b129   r2b128 r2b129 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b130   r2b129 r2b130 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b131   r2b130 r2b131 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b132   r2b131 r2b132 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b133   r2b132 r2b133 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b134   r2b133 r2b134 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b135   r2b134 r2b135 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b136   r2b135 r2b136 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b137   r2b136 r2b137 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b138   r2b137 r2b138 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b139   r2b138 r2b139 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b140   r2b139 r2b140 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b141   r2b140 r2b141 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b142   r2b141 r2b142 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b143   r2b142 r2b143 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b144   r2b143 r2b144 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b145   r2b144 r2b145 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b146   r2b145 r2b146 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b147   r2b146 r2b147 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b148   r2b147 r2b148 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b149   r2b148 r2b149 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b150   r2b149 r2b150 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b151   r2b150 r2b151 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b152   r2b151 r2b152 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b153   r2b152 r2b153 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b154   r2b153 r2b154 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b155   r2b154 r2b155 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b156   r2b155 r2b156 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b157   r2b156 r2b157 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b158   r2b157 r2b158 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b159   r2b158 r2b159 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b160   r2b159 r2b160 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b161   r2b160 r2b161 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b162   r2b161 r2b162 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b163   r2b162 r2b163 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b164   r2b163 r2b164 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b165   r2b164 r2b165 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b166   r2b165 r2b166 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b167   r2b166 r2b167 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b168   r2b167 r2b168 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b169   r2b168 r2b169 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b170   r2b169 r2b170 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b171   r2b170 r2b171 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b172   r2b171 r2b172 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b173   r2b172 r2b173 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b174   r2b173 r2b174 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b175   r2b174 r2b175 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b176   r2b175 r2b176 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b177   r2b176 r2b177 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b178   r2b177 r2b178 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b179   r2b178 r2b179 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b180   r2b179 r2b180 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b181   r2b180 r2b181 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b182   r2b181 r2b182 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b183   r2b182 r2b183 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b184   r2b183 r2b184 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b185   r2b184 r2b185 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b186   r2b185 r2b186 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b187   r2b186 r2b187 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b188   r2b187 r2b188 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b189   r2b188 r2b189 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b190   r2b189 r2b190 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b191   r2b190 r2b191 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0
xr2b192   r2b191 vss    vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, 1% steps of R2/R0

* ---- R0, node B to the Q2 emitters -----------------------------------------
xr0_001   nb     r0_001 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_002   r0_001 r0_002 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_003   r0_002 r0_003 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_004   r0_003 r0_004 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_005   r0_004 r0_005 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_006   r0_005 r0_006 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_007   r0_006 r0_007 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_008   r0_007 r0_008 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_009   r0_008 r0_009 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_010   r0_009 r0_010 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_011   r0_010 r0_011 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_012   r0_011 r0_012 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_013   r0_012 r0_013 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_014   r0_013 r0_014 vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T
xr0_015   r0_014 e2     vss   sky130_fd_pr__res_high_po w=0.69 l=2  $ unit, same as R2 so the ratio holds over T

* ---- PMOS legs -------------------------------------------------------------
* Unit leg of 2.5 uA: mirror device on vbp, cascode on vcp, both in the vdd well
xma1      sa1    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xca1      na     vcp    sa1    vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd
xma2      sa2    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xca2      na     vcp    sa2    vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd

xmb1      sb1    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xcb1      nb     vcp    sb1    vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd
xmb2      sb2    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xcb2      nb     vcp    sb2    vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd

xmref1    sref1  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xcref1    iref   vcp    sref1  vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd
xmref2    sref2  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xcref2    iref   vcp    sref2  vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd
xmref3    sref3  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xcref3    iref   vcp    sref3  vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd
xmref4    sref4  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xcref4    iref   vcp    sref4  vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd

xmcas1    scas1  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xccas1    icas   vcp    scas1  vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd

xmota1    sota1  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xcota1    iota   vcp    sota1  vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd

xmsns1    ssns1  vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xcsns1    isense vcp    ssns1  vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd

xmcp1     scp1   vbp    vdd    vdd   sky130_fd_pr__pfet_01v8   w=5     l=2    nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58  $ 2.5 uA, 0.11 V over Vdsat at ss_cold
xccp1     vcp    vcp    scp1   vdd   sky130_fd_pr__pfet_01v8   w=10    l=1    nf=1 ad=2.900 as=2.900 pd=20.58 ps=20.58  $ wide, low Vsg leaves the mirror its Vsd

* ---- cascode gate bias -----------------------------------------------------
* vcp is the vcp leg current into a poly resistor, so it tracks the unit resistors over
* corner and temperature and sits near 0.15 V
xrcp      vcp    vss    vss   sky130_fd_pr__res_high_po w=0.69 l=120  $ vcp 0.14 to 0.15 V over the corners

* ---- wire-load estimates ---------------------------------------------------
cw_vbp    vbp    vss  60f  $ gate line along twelve legs
cw_vcp    vcp    vss  60f

.ends wicorr_core
