* JABOT main loop gain by voltage injection between OUT and Rf
* ============================================================================
* loop.sp        main loop gain by voltage injection
* ============================================================================

.include ../spice/jabot.spice
.include sequenced.spice


* supplies and GAIN pin
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 {gain * vdd}

* input held so that OUT sits at -iload x 32 ohm; a positive iload is sunk
* by the NMOS output device
.param vin_hold = {iload * 32 / (1 + gain)}
.csparam target = {-iload * 32}
vsrc  src  0  {vin_hold}
rsrc  src  in 100

* amplifier and feedback network, opened at OUT; the clipping clamp is left
* out, since below its knee it carries under 1 nA (row clamp_leakage)
* sequencer's final state: bias on, gates and OUT released, as in the benches on the top cell
xamp       sum 0 out 0 vdd vss 0 vbp vbn vddd bgood biasen relg relo  jabot_amp
xfeedback  in sum fbk gain_pin vdd vss 0 0 vbp vbn rcc   jabot_feedback
xwell      vdd vss 0 0                                jabot_feedback_well
vinj       fbk out dc 0 ac 1

* receiver
rload out 0 32
cl    out 0 {cload}

.control
save v(out) v(fbk)
op
let hold_error_mv = abs(v(out) - target) * 1000
print hold_error_mv
if hold_error_mv > 50
  echo "loop: OUT is off its target of $&target V; the operating point is wrong"
  quit 1
end
ac dec 40 10 100meg
let t = -v(out) / v(fbk)
wrdata loop.dat t
.endc

.end
