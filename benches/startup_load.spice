* ----------------------------------------------------------------------------
* startup_load.spice  Next-stage load on one output
* ----------------------------------------------------------------------------

* A user's PMOS mirror input, diode-connected, with its ammeter and routing.
* pfet_01v8_lvt keeps the pin inside 0.45 V to 1.5 V from ss and 1.62 V to ff and 1.98 V.
.subckt startup_load supply pin
xdiode gate gate supply supply sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter gate pin 0
cwire  pin  0   200f
.ends startup_load
