Wicorr resistor noise bench
* ----------------------------------------------------------------------------
* resistor_noise.sp  Thermal noise of one res_high_po unit
* ----------------------------------------------------------------------------

* ---- unit segment ----------------------------------------------------------
* An ideal current source is noiseless and leaves the node at the resistor's
* own impedance, so the node's noise is that of the unit alone.
ibias 0    top  dc 1u ac 1
xr    top  0    0   sky130_fd_pr__res_high_po w=1.41 l=1.98

.control
set num_threads=1

* With KLU this ngspice returns no noise vectors at all, so Sparse is set
option sparse

* ---- resistance at the run temperature -------------------------------------
op
let resistance = v(top)/1u
let kelvin = @r.xr.rbody[temp] + 273.15
set resistance = "$&resistance"
set kelvin = "$&kelvin"
echo "resistance_ohm = $resistance"

* ---- noise against 4kT/R ---------------------------------------------------
noise v(top) ibias dec 10 1 1meg
setplot noise1
let density = onoise_spectrum[30]
let expected = sqrt(4*1.380649e-23*$kelvin*$resistance)
let ratio = density/expected
let density_nv = density*1e9
let expected_nv = expected*1e9
let hertz = frequency[30]
echo "frequency_hz = $&hertz"
echo "density_nv = $&density_nv"
echo "expected_nv = $&expected_nv"
echo "ratio = $&ratio"
.endc

.end
