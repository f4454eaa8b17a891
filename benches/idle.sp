* JABOT quiescent supply current from a settled transient
* ============================================================================
* idle.sp        quiescent supply current
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice

* supplies and GAIN pin, by default low
.param gain_pin_v = 0
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 {gain_pin_v}

* input at AGND through 100 ohm
rsrc  in 0 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 1n

.control
save i(vdd) i(vss) v(vdd) v(xdut.xamp.vres1)
tran 1u 300u
meas tran positive_a avg i(vdd) from=200u to=300u
meas tran negative_a avg i(vss) from=200u to=300u
let supply_ua = max(abs(positive_a), abs(negative_a)) * 1e6
print supply_ua
* the sensor's output at rest: the threshold holds the MOS resistors' gate near VDD
meas tran vres1_v avg v(xdut.xamp.vres1) from=200u to=300u
meas tran vdd_v avg v(vdd) from=200u to=300u
let vres1_drop_mv = (vdd_v - vres1_v) * 1000
print vres1_drop_mv
.endc

.end
