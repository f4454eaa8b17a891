* JABOT 10 mV step with the output current held by a DC input
* ============================================================================
* heldstep.sp    held-current step, 5 ns steps
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice

* OUT settles at -iload x 32 ohm, so a positive iload is sunk by the NMOS
.param vin_hold = {iload * 32 / (1 + gain)}
.param vin_step = {vin_hold + 0.01}
.csparam target = {-iload * 32}

* supplies and GAIN pin
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 {gain * vdd}

* input held from the operating point on, then a 10 mV step at 10 us
vsrc  src  0  pwl(0 {vin_hold} 10u {vin_hold} 10.02u {vin_step})
rsrc  src  in 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 {cload}

.control
save v(out)
tran 5n 40u 0 5n
meas tran before pp v(out) from=5u to=10u
meas tran after pp v(out) from=30u to=40u
meas tran held avg v(out) from=5u to=10u
let before_mv = before * 1000
let after_mv = after * 1000
let hold_error_mv = abs(held - target) * 1000
print before_mv after_mv hold_error_mv
wrdata heldstep.dat v(out)
.endc

.end
