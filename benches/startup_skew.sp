* JABOT start-up with the negative rail one ramp behind the positive
* ============================================================================
* startup_skew.sp start-up with the rails one ramp apart
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice

.csparam tstop = {2 * ramp + 300u}
.csparam vneg_rail = {vneg}

* positive rail first, negative rail one ramp later
vdd   vdd  0  pwl(0 0 {ramp} {vdd})
vss   vss  0  pwl(0 0 {ramp} 0 {2 * ramp} {vneg})
vgain gain_pin 0 0

* input at AGND through 100 ohm
rsrc  in 0 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 1n

.control
save v(vdd) v(vss) v(xdut.xamp.xbias.rs) v(out)
tran 0.1u $&tstop uic
let reference = v(xdut.xamp.xbias.rs) - v(vss)
let threshold = 0.9 * vneg_rail
meas tran rails_up when v(vss)=threshold fall=1
let final = reference[length(reference) - 1]
let outside = abs(reference - final) gt 0.1 * final
let last_out = vecmax(time * outside)
let settle_us = max(last_out - rails_up, 0) * 1e6
let quiet_from = tstop - 100u
meas tran out_swing pp v(out) from=quiet_from to=tstop
let out_pp_mv = out_swing * 1000
print settle_us out_pp_mv
.endc

.end
