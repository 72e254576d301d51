* ----------------------------------------------------------------------------
* fixture.spice  Supply and outputs held at 0.9 V
* ----------------------------------------------------------------------------

* ---- supply ----------------------------------------------------------------
* 1 ohm source resistance and a board decoupling capacitor
vsup   supply 0      {vdd}
rsup   supply vdd    1
cdec   vdd    0      100n

xdut   vdd 0 o1 o2 o3 o4  wicorr

* ---- outputs ---------------------------------------------------------------
vo1    h1 0  0.9
vo2    h2 0  0.9
vo3    h3 0  0.9
vo4    h4 0  0.9
ro1    h1 o1 100
ro2    h2 o2 100
ro3    h3 o3 100
ro4    h4 o4 100
