* JABOT adjustment factor A with the output current held by a DC input
* ============================================================================
* afactor.sp     adjustment factor A at one output current
* ============================================================================

.include ../spice/jabot.spice

.include amp_fixed.spice
.include sequenced.spice

* OUT settles at -iload x 32 ohm, so a positive iload is sunk by the NMOS
.param vin_hold = {iload * 32}
.csparam target = {-iload * 32}

* supplies, 0 dB range
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 0

* driver under test and its reference with A held at 1, from one source
vsrc       src  0  dc {vin_hold} ac 1
rsrc       src  in 100
* sequencer's final state: bias on, gates and OUT released, as in the benches on the top cell
xamp       sum 0 out 0 vdd vss 0 vbp vbn vddd bgood biasen relg relo  jabot_amp
xfeedback  in sum out gain_pin vdd vss 0 0 vbp vbn rcc      jabot_feedback
xwell      vdd vss 0 0                                  jabot_feedback_well
rload      out 0 32
cload      out 0 1n

rsrc_ref       src  in_ref 100
xamp_ref       sum_ref 0 out_ref 0 vdd vss 0 vbp_ref vbn_ref                jabot_amp_fixed
xfeedback_ref  in_ref sum_ref out_ref gain_pin vdd vss 0 0 vbp_ref vbn_ref rcc_ref   jabot_feedback
xwell_ref      vdd vss 0 0                                                  jabot_feedback_well
rload_ref      out_ref 0 32
cload_ref      out_ref 0 1n

.control
save v(out) v(out_ref) v(xamp.xstage2.d) v(xamp.out1) v(xamp_ref.xstage2.d) v(xamp_ref.out1)
op
let hold_error_mv = max(abs(v(out) - target), abs(v(out_ref) - target)) * 1000
print hold_error_mv
if hold_error_mv > 50
  echo "afactor: OUT is off its target of $&target V; the operating point is wrong"
  quit 1
end
ac lin 1 1meg 1meg
let active = abs(v(xamp.xstage2.d) / v(xamp.out1))
let fixed = abs(v(xamp_ref.xstage2.d) / v(xamp_ref.out1))
let factor = active / fixed
print factor
.endc

.end
