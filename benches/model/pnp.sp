Wicorr model, PNP emitter voltage against current and temperature
* ----------------------------------------------------------------------------
* pnp.sp  Vbe of one PNP cell over a grid of emitter currents
* ----------------------------------------------------------------------------
* Run by wicorr.model in its own folder, beside the sign-off header.

.include header.spice

* ---- one cell a current ----------------------------------------------------
* The grid spans the Q2 cells (about 0.3 uA each) and Q1 (about 2.6 uA) with room
* for the corners and for mismatch.
ie01  0 e01  dc 0.05u
ie02  0 e02  dc 0.08u
ie03  0 e03  dc 0.12u
ie04  0 e04  dc 0.18u
ie05  0 e05  dc 0.27u
ie06  0 e06  dc 0.40u
ie07  0 e07  dc 0.60u
ie08  0 e08  dc 0.90u
ie09  0 e09  dc 1.35u
ie10  0 e10  dc 2.00u
ie11  0 e11  dc 3.00u
ie12  0 e12  dc 4.50u
ie13  0 e13  dc 6.80u
xq01  0 0 e01  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq02  0 0 e02  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq03  0 0 e03  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq04  0 0 e04  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq05  0 0 e05  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq06  0 0 e06  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq07  0 0 e07  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq08  0 0 e08  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq09  0 0 e09  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq10  0 0 e10  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq11  0 0 e11  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12  0 0 e12  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq13  0 0 e13  sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
wrdata pnp.dat v(e01) v(e02) v(e03) v(e04) v(e05) v(e06) v(e07) v(e08) v(e09) v(e10) v(e11) v(e12) v(e13)
.endc

.end
