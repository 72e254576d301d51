saturation  Operating point of every MOS, outputs at 0.9 V
* ----------------------------------------------------------------------------
* saturation.sp  Vds and Vdsat of every MOS in the top cell
* ----------------------------------------------------------------------------

.include circuits/wicorr.spice
.include benches/fixture.spice

* The extracted core's matrix factors about twice as fast with KLU as with
* the default solver. The noise decks keep the default, because KLU breaks .noise.
.option klu

.control
set num_threads=1
op

* The post script reads this table and the deck's netlist. Device names are
* matched by prefix, because show cuts them to 21 characters.
show m : vds vdsat vgs id > saturation.txt
.endc

.end
