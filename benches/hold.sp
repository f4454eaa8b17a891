* JABOT power sequence: holds, bias enable and bias-good
* ============================================================================
* hold.sp        power-up and power-down played by sources
* ============================================================================

.include ../spice/jabot.spice

* GAIN pin level; 0 V or 1.2 V from the row
.param gain_pin_v = 0

* load capacitance beside 32 ohm; 1 nF, or 20 nF from the row
.param cload = 1n

* sequencer's timing at 1 MHz: bias at 20 us, gates 80 us later (bias good
* plus 64 cycles), OUT 128 cycles later, then the reverse
.param t_bias = 20u
.param t_gate = 100u
.param t_out  = 228u
.param t_hold_out  = 350u
.param t_hold_gate = 478u
.param t_stop      = 606u
.param t_end       = 800u
.param edge        = 5n
.param t_en_on     = {t_bias - 5u}
.param t_en_off    = {t_hold_out - 5u}
.csparam t_end      = {t_end}
.csparam t_bias     = {t_bias}
.csparam t_gate     = {t_gate}
.csparam t_out      = {t_out}
.csparam t_hold_out = {t_hold_out}
.csparam t_stop     = {t_stop}
.csparam t_en_on    = {t_en_on}
.csparam t_en_off   = {t_en_off}
.csparam t_hold_gate = {t_hold_gate}

* rails and the digital supply ramped from 0 V in 1 us, all controls low
vdd   vdd  0  pwl(0 0 1u {vdd})
vss   vss  0  pwl(0 0 1u {vneg})
vvddd vddd 0  pwl(0 0 1u 1.2)
vgain gain_pin 0 pwl(0 0 1u {gain_pin_v})

* sequencer's registered outputs through their drivers' resistance
ven     en_src     0 pwl(0 0 {t_en_on} 0 {t_en_on + edge} 1.2
+                      {t_en_off} 1.2 {t_en_off + edge} 0)
vbiasen biasen_src 0 pwl(0 0 {t_bias} 0 {t_bias + edge} 1.2 {t_stop} 1.2 {t_stop + edge} 0)
vrelg   relg_src   0 pwl(0 0 {t_gate} 0 {t_gate + edge} 1.2
+                      {t_hold_gate} 1.2 {t_hold_gate + edge} 0)
vrelo   relo_src   0 pwl(0 0 {t_out} 0 {t_out + edge} 1.2
+                      {t_hold_out} 1.2 {t_hold_out + edge} 0)
ren     en_src     en     100
rbiasen biasen_src biasen 100
rrelg   relg_src   relg   100
rrelo   relo_src   relo   100

* input at AGND through 100 ohm
rsrc  in 0 100

xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 {cload}

.control
save v(out) v(bgood) v(enr) i(vdd) i(vss) v(vdd)
save v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.abp) v(xdut.xamp.abn)
save v(xdut.xamp.xhold.rp) v(xdut.xamp.xhold.rn) v(xdut.xamp.xhold.ro)
save v(xdut.xamp.out1) v(xdut.vbp) v(xdut.vbn)
tran 5n $&t_end 0 20n uic

* bias-good: rise after the bias is enabled, fall after it is cut
meas tran bgood_rise when v(bgood)=0.6 rise=1 from=$&t_bias
meas tran bgood_fall when v(bgood)=0.6 fall=1 from=$&t_stop
let bgood_rise_us = (bgood_rise - t_bias) * 1e6
let bgood_fall_us = (bgood_fall - t_stop) * 1e6

* OUT from 2 us on: its peak excursion, and its settled offset once released
meas tran out_max max v(out) from=2u to=$&t_end
meas tran out_min min v(out) from=2u to=$&t_end
let out_peak_mv = max(abs(out_max), abs(out_min)) * 1000
let settle_from = t_hold_out - 20u
meas tran out_settled avg v(out) from=settle_from to=$&t_hold_out
let release_step_mv = abs(out_settled) * 1000

* power-down current over the last 100 us
let down_from = t_end - 100u
meas tran positive_down avg i(vdd) from=down_from to=$&t_end
meas tran negative_down avg i(vss) from=down_from to=$&t_end
let down_positive_ua = abs(positive_down) * 1e6
let down_negative_ua = abs(negative_down) * 1e6
let down_ua = max(down_positive_ua, down_negative_ua)

print bgood_rise_us bgood_fall_us out_peak_mv release_step_mv
print down_positive_ua down_negative_ua down_ua
* OUT at every raw point for the A-weighted clicks of the post script, and
* the schedule that it reads
wrdata click.dat v(out)
echo "t_en_on $&t_en_on" > schedule.txt
echo "t_bias $&t_bias" >> schedule.txt
echo "t_gate $&t_gate" >> schedule.txt
echo "t_out $&t_out" >> schedule.txt
echo "t_en_off $&t_en_off" >> schedule.txt
echo "t_hold_out $&t_hold_out" >> schedule.txt
echo "t_hold_gate $&t_hold_gate" >> schedule.txt
echo "t_stop $&t_stop" >> schedule.txt
echo "t_end $&t_end" >> schedule.txt
wrdata hold.dat v(out) v(bgood) v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.abp) v(xdut.xamp.abn) v(xdut.xamp.xhold.rp) v(xdut.xamp.xhold.rn) v(xdut.xamp.xhold.ro) v(xdut.xamp.out1) i(vdd) i(vss)
.endc

.end
