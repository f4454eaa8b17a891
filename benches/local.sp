* JABOT return ratios of the two Miller branches, output current held
* ============================================================================
* local.sp       return ratios of Cm1 and Cm2
* ============================================================================

.include ../spice/jabot.spice

.include amp_open.spice

.param vin_hold = {iload * 32 / (1 + gain)}

* supplies and GAIN pin
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 {gain * vdd}

* input held so that OUT carries iload into the receiver
vsrc  src  0  {vin_hold}
rsrc  src  in 100

xamp       sum 0 out 0 vdd vss out1 ret1 casn ret2   jabot_amp_open
xfeedback  in sum out gain_pin vdd vss 0             jabot_feedback

* Middlebrook injection at each break: a series voltage source and a shunt
* current source, from which the return ratio follows exactly
vbrk1  ret1 mid1  dc 0
vinj1  out1 mid1  dc 0 ac 0
iinj1  0 mid1     dc 0 ac 0
vbrk2  ret2 mid2  dc 0
vinj2  casn mid2  dc 0 ac 0
iinj2  0 mid2     dc 0 ac 0

* receiver
rload out 0 32
cload out 0 {cload}

.nodeset v(in)=0 v(out)=0 v(sum)=0

.control
save v(out1) v(ret1) i(vbrk1) i(vinj1) v(casn) v(ret2) i(vbrk2) i(vinj2) v(out)
op
print v(out)

alter vinj1 ac = 1
ac dec 40 10k 1g
let tv1 = -v(ret1) / v(out1)
alter vinj1 ac = 0
alter iinj1 ac = 1
ac dec 40 10k 1g
let ti1 = ac2.i(vbrk1) / i(vinj1)
let t1 = (ac1.tv1 * ti1 - 1) / (ac1.tv1 + ti1 + 2)
wrdata local_cm1.dat t1
alter iinj1 ac = 0

alter vinj2 ac = 1
ac dec 40 10k 1g
let tv2 = -v(ret2) / v(casn)
alter vinj2 ac = 0
alter iinj2 ac = 1
ac dec 40 10k 1g
let ti2 = ac4.i(vbrk2) / i(vinj2)
let t2 = (ac3.tv2 * ti2 - 1) / (ac3.tv2 + ti2 + 2)
wrdata local_cm2.dat t2
.endc

.end
