* JABOT 1 kHz full-scale transient into the receiver load
* ============================================================================
* tran.sp        1 kHz full-scale transient
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice

.param vin_peak = {0.8 * 1.02329 / (1 + gain)}
.csparam ratio = {1 + gain}

* supplies and GAIN pin, by default at the logic level gain x vdd
.param gain_pin_v = {gain * vdd}
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 {gain_pin_v}

* source through 100 ohm
vsrc  src  0  sin(0 {vin_peak} 1k)
rsrc  src  in 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 1n

.control
save v(in) v(out)
tran 0.5u 3m 1m
meas tran vrms rms v(out) from=2m to=3m
wrdata tran.dat v(in) v(out)
meas tran vrms_in rms v(in) from=2m to=3m
let pout_mw = vrms * vrms / 32 * 1000
let gain_error_pct = abs(vrms / vrms_in / ratio - 1) * 100
print pout_mw gain_error_pct
.endc

.end
