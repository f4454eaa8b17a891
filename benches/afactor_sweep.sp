* JABOT adjustment factor A over a sweep of held output current
* ============================================================================
* afactor_sweep.sp adjustment factor A over output current
* ============================================================================

.include ../spice/jabot.spice

.include amp_fixed.spice
.include sequenced.spice

* supplies, 0 dB range
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 0

* driver under test and its reference with A held at 1, from one source;
* OUT settles at -iload x 32 ohm, so a positive iload is sunk by the NMOS
vsrc       src  0  dc 0 ac 1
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
let currents = vector(17)
let factors = vector(17)
let point = 0
foreach current -25m -18m -12m -8m -5m -2.5m -1m -0.5m 0 0.5m 1m 2.5m 5m 8m 12m 18m 25m
  let vin = $current * 32
  alter vsrc dc = $&vin
  op
  let hold_error = max(abs(v(out) + vin), abs(v(out_ref) + vin))
  if hold_error > 0.05
    echo "afactor_sweep: OUT is off its target at $current A; the operating point is wrong"
    quit 1
  end
  ac lin 1 1meg 1meg
  let active = abs(v(xamp.xstage2.d) / v(xamp.out1))
  let fixed = abs(v(xamp_ref.xstage2.d) / v(xamp_ref.out1))
  let const.currents[point] = $current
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
