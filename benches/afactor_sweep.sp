* JABOT adjustment factor A over a sweep of DC output current
* ============================================================================
* afactor_sweep.sp adjustment factor A over output current
* ============================================================================

.include ../spice/jabot.spice

.include amp_fixed.spice

* supplies, 0 dB range
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 0

* driver under test and its reference; positive iload is pushed into OUT and sunk
vsrc       src  0  dc 0 ac 1
iload      0 out dc 0
iload_ref  0 out_ref dc 0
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
let currents = vector(13)
let factors = vector(13)
let point = 0
foreach iload -25m -20m -15m -10m -5m -2.5m 0 2.5m 5m 10m 15m 20m 25m
  alter iload dc = $iload
  alter iload_ref dc = $iload
  ac lin 1 1meg 1meg
  let active = abs(v(xamp.xstage2.d) / v(xamp.out1))
  let fixed = abs(v(xamp_ref.xstage2.d) / v(xamp_ref.out1))
  let const.currents[point] = $iload
  let const.factors[point] = active / fixed
  let point = point + 1
end
setplot new
let iload = const.currents
let factor = const.factors
setscale iload
wrdata afactor.dat factor
.endc

.end
