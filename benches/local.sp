* JABOT return ratios of the three Miller branches, output current held
* ============================================================================
* local.sp       return ratios of the Miller branches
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

xamp       sum 0 out 0 vdd vss 0 out1 ret1 casp ret2 casn ret3 vbp vbn   jabot_amp_open
xfeedback  in sum out gain_pin vdd vss 0 0 vbp vbn rcc                    jabot_feedback
xwell      vdd vss 0 0                                                  jabot_feedback_well

* Middlebrook injection at each break: a series voltage source and a shunt
* current source, whose two runs give the return ratio exactly
vbrk1  ret1 mid1  dc 0
vinj1  out1 mid1  dc 0 ac 0
iinj1  0 mid1     dc 0 ac 0
vbrk2  ret2 mid2  dc 0
vinj2  casp mid2  dc 0 ac 0
iinj2  0 mid2     dc 0 ac 0
vbrk3  ret3 mid3  dc 0
vinj3  casn mid3  dc 0 ac 0
iinj3  0 mid3     dc 0 ac 0

* receiver
rload out 0 32
cload out 0 {cload}

.control
save v(out1) v(ret1) i(vbrk1) i(vinj1) v(casp) v(ret2) i(vbrk2) i(vinj2)
save v(casn) v(ret3) i(vbrk3) i(vinj3)

* Cm1 to OUT1
alter vinj1 ac = 1
ac dec 40 10k 1g
let tv = -v(ret1) / v(out1)
alter vinj1 ac = 0
alter iinj1 ac = 1
ac dec 40 10k 1g
let ti = i(vbrk1) / i(vinj1)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata local_cm1.dat t
alter iinj1 ac = 0

* Cm1 to CASP
alter vinj2 ac = 1
ac dec 40 10k 1g
let tv = -v(ret2) / v(casp)
alter vinj2 ac = 0
alter iinj2 ac = 1
ac dec 40 10k 1g
let ti = i(vbrk2) / i(vinj2)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
wrdata local_cm1a.dat t
alter iinj2 ac = 0

* Cm2 to CASN
alter vinj3 ac = 1
ac dec 40 10k 1g
let tv = -v(ret3) / v(casn)
alter vinj3 ac = 0
alter iinj3 ac = 1
ac dec 40 10k 1g
let ti = i(vbrk3) / i(vinj3)
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
wrdata local_cm2.dat t
.endc

.end
