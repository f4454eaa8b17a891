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

* substrate at AGND through a current probe
vsub  sub 0 0

xdut  in out gain_pin 0 vdd vss sub jabot

* receiver
rload out 0 32
cload out 0 1n

.control
tran 1u 1.2m 0 1u uic
let isub = abs(i(vsub))
meas tran sub_ramp max isub from=0 to=5u
meas tran sub_peak max isub from=5u to=1.2m
let sub_ramp_ua = sub_ramp * 1e6
let sub_ua = sub_peak * 1e6
print sub_ua sub_ramp_ua
linearize
set wr_singlescale
set wr_vecnames
wrdata devvolt.dat all
.endc

.end
