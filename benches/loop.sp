* JABOT main loop gain by voltage injection between OUT and Rf
* ============================================================================
* loop.sp        main loop gain by voltage injection
* ============================================================================

.include ../spice/jabot.spice


* supplies and GAIN pin
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}
vgain gain_pin 0 {gain * vdd}

* input at AGND through 100 ohm
rsrc  in 0 100

* amplifier and feedback network, opened at OUT
xamp       sum 0 out 0 vdd vss               jabot_amp
xfeedback  in sum fbk gain_pin vdd vss 0     jabot_feedback
vinj       fbk out dc 0 ac 1

* receiver; positive iload is pushed into OUT, so the NMOS output device sinks it
rload out 0 32
cl    out 0 {cload}
iload 0 out dc {iload}

* starting guess: the operating point at ss and -20 C does not converge without it
.nodeset v(in)=0 v(sum)=0 v(out)=0 v(fbk)=0

.control
save v(out) v(fbk)
ac dec 40 10 100meg
let t = -v(out) / v(fbk)
wrdata loop.dat t
.endc

.end
