* JABOT output noise from 20 Hz to 20 kHz, 0 dB range
* ============================================================================
* noise.sp       output noise, 20 Hz to 20 kHz
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice

* supplies and GAIN pin
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 0

* silent source through 100 ohm
vsrc  src  0  dc 0 ac 1
rsrc  src  in 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 1n

.control
noise v(out) vsrc dec 50 20 20k
setplot noise2
let output_uv = onoise_total * 1e6
print output_uv
.endc

.end
