* JABOT GAIN receiver swept from AGND to VDD, both ways
* ============================================================================
* receiver.sp    GAIN receiver DC sweep
* ============================================================================

.include ../spice/jabot.spice

.csparam top = {vdd}
.csparam bottom = {vneg}

* Give the feedback cell rails of its own, apart from the bias generator's,
* so that their sources read the receiver's current alone.
vdd    vdd   0  {vdd}
vss    vss   0  {vneg}
vddr   vddr  0  {vdd}
vssr   vssr  0  {vneg}
vagnd  agnd  0  0
vgain  gain_pin 0 0

* bias enabled: the enable inputs at the levels the level shifter gives with
* BIASEN high, VDDD at 1.2 V
xbias      vdd vss 0 vbp vbn vcp vcn 0 vdd 0 vddd vss vddd bgood  jabot_bias
vvddd      vddd 0 1.2
xfeedback  agnd agnd agnd gain_pin vddr vssr agnd 0 vbp vbn rcc   jabot_feedback
xwell      vddr vssr 0 agnd                                   jabot_feedback_well

.control
set wr_singlescale
set wr_vecnames

* rising
dc vgain 0 $&top 0.005
wrdata receiver.dat all
let idd = -i(vddr)
meas dc trip_v when v(xfeedback.sel6)=0 rise=1
meas dc idd_0 find idd at=0
meas dc idd_0p3 find idd at=0.3
meas dc idd_0p6 find idd at=0.6
meas dc idd_1p0 find idd at=1.0
meas dc idd_1p2 find idd at=1.2
let idd_top = idd[length(idd) - 1]
meas dc idd_peak max idd
meas dc sel6_low find v(xfeedback.sel6) at=0.3
meas dc sel6b_high find v(xfeedback.sel6b) at=0.3
meas dc sel6_high find v(xfeedback.sel6) at=1.0
meas dc sel6b_low find v(xfeedback.sel6b) at=1.0
let sel6_low_mv = abs(sel6_low - bottom) * 1000
let sel6b_high_mv = abs(sel6b_high - top) * 1000
let sel6_high_mv = abs(sel6_high - top) * 1000
let sel6b_low_mv = abs(sel6b_low - bottom) * 1000
let idd_0_ua = idd_0 * 1e6
let idd_0p3_ua = idd_0p3 * 1e6
let idd_0p6_ua = idd_0p6 * 1e6
let idd_1p0_ua = idd_1p0 * 1e6
let idd_1p2_ua = idd_1p2 * 1e6
let idd_top_ua = idd_top * 1e6
let idd_peak_ua = idd_peak * 1e6
print trip_v sel6_low_mv sel6b_high_mv sel6_high_mv sel6b_low_mv
print idd_0_ua idd_0p3_ua idd_0p6_ua idd_1p0_ua idd_1p2_ua idd_top_ua idd_peak_ua
let rising_v = trip_v

* falling
dc vgain $&top 0 -0.005
meas dc trip_down_v when v(xfeedback.sel6)=0 fall=1
let hysteresis_mv = abs(dc1.rising_v - trip_down_v) * 1000
print trip_down_v hysteresis_mv
.endc

.end
