* JABOT 1 kHz distortion at 0.8 V peak into the receiver load
* ============================================================================
* thd.sp         1 kHz distortion at 0.8 V peak
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice

.param vin_peak = {0.8 / (1 + gain)}

* supplies and GAIN pin
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 {gain * vdd}

* source through 100 ohm
vsrc  src  0  sin(0 {vin_peak} 1k)
rsrc  src  in 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 1n

.control
save v(out)
tran 0.2u 4m 2m 0.2u
wrdata thd.dat v(out)
.endc

.end
