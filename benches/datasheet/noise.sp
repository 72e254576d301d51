Wicorr noise bench
* ----------------------------------------------------------------------------
* noise.sp  Output current noise of one output
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice

* ---- supply ----------------------------------------------------------------
* vsup is the input of the noise analysis, which aborts if its input source
* has no AC value. The output noise does not depend on that choice.
vsup   supply 0      {vdd} ac 1
rsup   supply vdd    1
cdec   vdd    0      100n

xdut   vdd 0 o1 o2 o3 o4  wicorr

* ---- outputs ---------------------------------------------------------------
* Output 1 is read as the voltage across a noiseless 100 ohm sense resistor in
* series with its 0.9 V source, divided by 100 ohm. The output resistance is
* near 100 Mohm, so all of the output's noise current flows in the sense
* resistor, and noisy=0 keeps the resistor's own 4kT/R out of the reading.
vo1    h1 0  0.9
rsense h1 o1 100 noisy=0
vo2    h2 0  0.9
vo3    h3 0  0.9
vo4    h4 0  0.9
ro2    h2 o2 100
ro3    h3 o3 100
ro4    h4 o4 100

.control
set num_threads=1

* With KLU this ngspice returns no noise vectors at all, so Sparse is set
option sparse

noise v(h1,o1) vsup dec 10 1 1meg 1

* ---- densities -------------------------------------------------------------
* meas does not take a noise plot. Ten points a decade from 1 Hz put 1 Hz,
* 1 kHz and 100 kHz at points 0, 30 and 50.
setplot noise1
let density_1hz    = onoise_spectrum[0]/100*1e12
let density_1khz   = onoise_spectrum[30]/100*1e12
let density_100khz = onoise_spectrum[50]/100*1e12
echo "density_1hz_pa = $&density_1hz"
echo "density_1khz_pa = $&density_1khz"
echo "density_100khz_pa = $&density_100khz"

* ---- integrated, 1 Hz to 1 MHz ---------------------------------------------
* Every generator's integrated noise goes to a file for the post script, which
* sums them by device group.
setplot noise2
print all > noise_totals.txt
let integrated = onoise_total/100*1e9
echo "integrated_na = $&integrated"
.endc

.end
