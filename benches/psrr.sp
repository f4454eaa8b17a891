* JABOT supply rejection from either rail, 0 dB range
* ============================================================================
* psrr.sp        supply rejection from either rail
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice

* supplies, each with its own AC source
vdd   vdd  0  dc {vdd}  ac 0
vss   vss  0  dc {vneg} ac 0
vgain gain_pin 0 0

* input at AGND through 100 ohm
rsrc  in 0 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 1n

.control
save v(out)
alter vdd ac = 1
ac lin 1 1k 1k
let rejection = -db(v(out))
echo "positive_db = $&rejection"
alter vdd ac = 0
alter vss ac = 1
ac lin 1 1k 1k
let rejection = -db(v(out))
echo "negative_db = $&rejection"
.endc

.end
