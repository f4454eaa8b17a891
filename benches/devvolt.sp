* JABOT device voltages with an overloaded input, from power-up
* ============================================================================
* devvolt.sp     device voltages, overloaded input, power-up
* ============================================================================

.include ../spice/jabot.spice

* rails ramped from 0 V in 1 us, then a 1 kHz input twice full scale
vdd   vdd  0  pwl(0 0 1u {vdd})
vss   vss  0  pwl(0 0 1u {vneg})
vgain gain_pin 0 pwl(0 0 1u {vdd})

vsrc  src  0  sin(0 0.8 1k 10u)
rsrc  src  in 100

xdut  in out gain_pin 0 vdd vss jabot

* receiver
rload out 0 32
cload out 0 1n

.control
tran 1u 1.2m 0 1u uic
linearize
set wr_singlescale
set wr_vecnames
wrdata devvolt.dat all
.endc

.end
