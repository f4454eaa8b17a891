* JABOT adjustment factor A against DC output current
* ============================================================================
* afactor.sp     adjustment factor A at one output current
* ============================================================================

.include ../spice/jabot.spice

.include amp_fixed.spice

* supplies, 0 dB range
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 0

* driver under test and its reference; positive iload is pushed into OUT and sunk
vsrc       src  0  dc 0 ac 1
iload      0 out dc {iload}
iload_ref  0 out_ref dc {iload}
rsrc       src  in 100
xamp       sum 0 out 0 vdd vss                 jabot_amp
xfeedback  in sum out gain_pin vdd vss 0       jabot_feedback
rload      out 0 32
cload      out 0 1n

rsrc_ref       src  in_ref 100
xamp_ref       sum_ref 0 out_ref 0 vdd vss            jabot_amp_fixed
xfeedback_ref  in_ref sum_ref out_ref gain_pin vdd vss 0  jabot_feedback
rload_ref      out_ref 0 32
cload_ref      out_ref 0 1n

* starting guess: the operating point at ss and -20 C does not converge without it
.nodeset v(in)=0 v(sum)=0 v(out)=0 v(in_ref)=0 v(sum_ref)=0 v(out_ref)=0

.control
save v(xamp.xstage2.d) v(xamp.out1) v(xamp_ref.xstage2.d) v(xamp_ref.out1)
ac lin 1 1meg 1meg
let active = abs(v(xamp.xstage2.d) / v(xamp.out1))
let fixed = abs(v(xamp_ref.xstage2.d) / v(xamp_ref.out1))
let factor = active / fixed
print factor
.endc

.end
