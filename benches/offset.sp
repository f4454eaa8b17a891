* JABOT output offset, +6 dB range, one mismatch sample a run
* ============================================================================
* offset.sp      output offset, one mismatch sample
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice

* supplies and GAIN pin
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 {vdd}

* input at AGND through 100 ohm
rsrc  in 0 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32

.control
op
let output_mv = abs(v(out)) * 1000
let bias_v = v(xdut.xamp.xbias.rs) - v(vss)
print output_mv bias_v
.endc

.end
