* JABOT output stage open-loop DC transfer into 32 ohm
* ============================================================================
* outstage.sp    output stage open-loop DC transfer
* ============================================================================

* second stage, output stage, sensor and bias, driven at OUT1
* bias enabled: the enable inputs at the levels the level shifter gives with
* BIASEN high, VDDD at 1.2 V
xbias    vdd vss 0 vbp vbn vcp vcn 0 vdd 0 vddd vss vddd bgood  jabot_bias
vvddd    vddd 0 1.2
xstage2  out1 gp gn casn vres1 vbn vcn vdd vss 0    jabot_stage2
xoutput  gp gn out vbp vbn vdd vss abp abn vdd vddd 0  jabot_output
xsense   gp gn vres1 vbp vdd vss 0 0               jabot_sense

* supplies
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}

* Test fixture, not part of the driver: a DC servo sets OUT1 so that OUT sits
* at the swept target, which traces the open-loop transfer OUT against OUT1.
vtarget target 0 0
vref    ref 0 {vneg + 0.8}
eservo  drive ref out target 30
rdrive  drive out1 100

* receiver
rload out 0 32

.nodeset v(out1)={vneg + 0.67} v(out)=0

.control
save v(out) v(out1)
dc vtarget 0 0.85 0.01
wrdata outstage_up.dat v(out1) v(out)
dc vtarget 0 -0.85 -0.01
wrdata outstage_down.dat v(out1) v(out)
.endc

.end
