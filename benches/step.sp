* JABOT small step into 32 ohm and 20 nF
* ============================================================================
* step.sp        0.2 V step into 20 nF
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice

.param vin_step = {-0.2 / (1 + gain)}

* supplies and GAIN pin
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 {gain * vdd}

* 0.2 V output step with 50 ns edges, through 100 ohm
vsrc  src  0  pulse(0 {vin_step} 5u 50n 50n 40u 80u)
rsrc  src  in 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 20n

.control
save v(out)
tran 10n 40u
meas tran settled avg v(out) from=35u to=40u
meas tran peak max v(out) from=5u to=35u
let overshoot_pct = (peak - settled) / settled * 100
meas tran ripple pp v(out) from=30u to=40u
let ringing_mv = ripple * 1000
print overshoot_pct ringing_mv
.endc

.end
