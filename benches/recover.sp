* JABOT clipping and recovery with a held overload
* ============================================================================
* recover.sp     clamp headroom and recovery from overload
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice

* input ramped to twice full scale in 10 us, held, and ramped back to AGND;
* 10 us is the slope of a 16 kHz full-scale sine, the fastest edge of audio
.param vover = {1.6 / (1 + gain)}
.csparam rail_pos = {vdd}
.csparam rail_neg = {vneg}

* supplies and GAIN pin
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 {gain * vdd}

vsrc  src  0  pwl(0 0 2u 0 12u {-vover} 40u {-vover} 50u 0
+                 80u 0 90u {vover} 118u {vover} 128u 0)
rsrc  src  in 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 {cload}

.control
save v(out) v(vdd) v(vss)
tran 5n 160u 0 5n
meas tran out_high max v(out) from=2u to=50u
meas tran out_low min v(out) from=80u to=128u
* recovery: the last time |OUT| passes 10 mV after each return, so the
* undershoot that follows the return counts; the search starts at the start
* of the return, where OUT is clipped, so a crossing always exists
let out_mag = abs(v(out))
meas tran back_high when out_mag=0.01 cross=last from=40u to=80u
meas tran back_low when out_mag=0.01 cross=last from=118u to=160u
meas tran end_high find out_mag at=80u
meas tran end_low find out_mag at=160u
meas tran tail_high pp v(out) from=70u to=80u
meas tran tail_low pp v(out) from=150u to=160u
let room_high = rail_pos - out_high
let room_low = out_low - rail_neg
let headroom_v = (room_high + room_low - abs(room_high - room_low)) / 2
* time after the end of each return, 0 if OUT is within 10 mV by then, and
* the whole 30 us window if OUT is still outside 10 mV at its end
let after_high = (back_high - 50e-6 + abs(back_high - 50e-6)) / 2
let after_low = (back_low - 128e-6 + abs(back_low - 128e-6)) / 2
if end_high > 0.01
  let after_high = 30e-6
end
if end_low > 0.01
  let after_low = 32e-6
end
let recovery_us = (after_high + after_low + abs(after_high - after_low)) / 2 * 1e6
let tail_mv = (tail_high + tail_low + abs(tail_high - tail_low)) / 2 * 1000
print headroom_v recovery_us tail_mv
.endc

.end
