* JABOT device voltages at power-up and with an overloaded input
* ============================================================================
* devvolt.sp     device voltages, power-up and overloaded input
* ============================================================================

.include ../spice/jabot.spice

* power-up run (overload=0) and overload run (overload=1)
.param overload=0

* The power-up run plays the sequencer: rails and VDDD from 0 V in 1 us with
* every control low, BIASEN at 3 us, the gates released 64 cycles after bias
* good, OUT 128 cycles later. The overload run starts in the final state.
.param t_bias = 3u
.param t_gate = 70u
.param t_out  = 198u
.param edge   = 5n
.param on = {1.2*overload}
vvddd    vddd       0 pwl(0 {on} 1u 1.2)
ven      en_src     0 pwl(0 {on} {t_bias - 1u} {on} {t_bias - 1u + edge} 1.2)
vbiasen  biasen_src 0 pwl(0 {on} {t_bias} {on} {t_bias + edge} 1.2)
vrelg    relg_src   0 pwl(0 {on} {t_gate} {on} {t_gate + edge} 1.2)
vrelo    relo_src   0 pwl(0 {on} {t_out} {on} {t_out + edge} 1.2)
ren      en_src     en     100
rbiasen  biasen_src biasen 100
rrelg    relg_src   relg   100
rrelo    relo_src   relo   100

* rails ramped from 0 V in 1 us; held at their values in the overload run
vdd   vdd  0  pwl(0 {vdd*overload} 1u {vdd})
vss   vss  0  pwl(0 {vneg*overload} 1u {vneg})
vgain gain_pin 0 pwl(0 {vdd*overload} 1u {vdd})

* 1 kHz input twice full scale in the overload run, quiet at power-up
vsrc  src  0  sin(0 {0.8*overload} 1k 10u)
rsrc  src  in 100

* substrate at AGND through a current probe
vsub  sub 0 0

xdut  in out gain_pin en 0 vdd vss sub vddd enr bgood biasen relg relo jabot

* receiver
rload out 0 32
cload out 0 1n

* every net on a terminal of an sg13_hv device, and the substrate current
.save v(vdd) v(vss) v(gain_pin) v(out) v(xdut.sum) i(vsub)
.save v(xdut.xamp.out1) v(xdut.xamp.casp) v(xdut.xamp.casn) v(xdut.xamp.gp)
.save v(xdut.xamp.gn) v(xdut.xamp.vres1) v(xdut.vbp) v(xdut.vbn)
.save v(xdut.xamp.vcp) v(xdut.xamp.vcn)
.save v(xdut.xamp.xbias.n4) v(xdut.xamp.xbias.n5) v(xdut.xamp.xbias.rs)
.save v(xdut.xamp.xbias.sx) v(xdut.xamp.xbias.sk1) v(xdut.xamp.xbias.sk2)
.save v(xdut.xamp.xbias.sk3) v(xdut.xamp.xbias.sk4) v(xdut.xamp.xbias.sk5)
.save v(xdut.xamp.xbias.sk6) v(xdut.xamp.xbias.sk7) v(xdut.xamp.xbias.sk8)
.save v(xdut.xamp.xbias.sk9)
.save v(xdut.xamp.xinput.tail) v(xdut.xamp.xinput.casd) v(xdut.xamp.xinput.d1)
.save v(xdut.xamp.xinput.n1) v(xdut.xamp.xinput.n2)
.save v(xdut.xamp.xstage2.d) v(xdut.xamp.xstage2.y)
.save v(xdut.xamp.xoutput.a1) v(xdut.xamp.xoutput.b1)
.save v(xdut.xamp.xsense.sp) v(xdut.xamp.xsense.sn) v(xdut.xamp.xsense.p1)
.save v(xdut.xamp.xsense.s2) v(xdut.xamp.xsense.th) v(xdut.xamp.xsense.rn)
.save v(xdut.xamp.xsense.qn) v(xdut.xamp.xsense.stack)
.save v(xdut.xfeedback.rind) v(xdut.xfeedback.rf0) v(xdut.xfeedback.rf6) v(xdut.xfeedback.rcs)
.save v(xdut.xfeedback.sel6) v(xdut.xfeedback.sel6b) v(xdut.xfeedback.gbu) v(xdut.xfeedback.gu)
.save v(xdut.xfeedback.gv) v(xdut.xfeedback.gl) v(xdut.xfeedback.gbl) v(xdut.xfeedback.u1)
.save v(xdut.xfeedback.v1) v(xdut.xfeedback.l1) v(xdut.xfeedback.l2) v(xdut.xfeedback.l4)
.save v(xdut.xfeedback.m1) v(xdut.xfeedback.m2) v(xdut.xfeedback.m4) v(xdut.xfeedback.a2)
.save v(xdut.xfeedback.a3) v(xdut.xfeedback.b2) v(xdut.xfeedback.b3)
.save v(xdut.rcc) v(xdut.xclamp.refp) v(xdut.xclamp.refn) v(xdut.xclamp.cs)
.save v(bgood) v(biasen) v(en) v(enr) v(relg) v(relo) v(vddd) v(xdut.xenrx.enb)
.save v(xdut.xamp.abp) v(xdut.xamp.abn) v(xdut.xamp.xbias.bg) v(xdut.xamp.xbias.bgb)
.save v(xdut.xamp.xbias.sk10) v(xdut.xamp.xbias.sw) v(xdut.xamp.xbias.swc) v(xdut.xamp.xbias.nb2)
.save v(xdut.xamp.xoutput.xp) v(xdut.xamp.xoutput.xn) v(xdut.xamp.xoutput.stackp)
.save v(xdut.xamp.xoutput.rpc) v(xdut.xamp.xoutput.rnc)
.save v(xdut.xamp.beh) v(xdut.xamp.bel) v(xdut.xamp.bnh) v(xdut.xamp.bnl)
.save v(xdut.xamp.guh) v(xdut.xamp.gul) v(xdut.xamp.gdh) v(xdut.xamp.gdl)
.save v(xdut.xamp.ouh) v(xdut.xamp.oul) v(xdut.xamp.odh) v(xdut.xamp.odl)
.save v(xdut.xamp.xshift_bias.inb)
.save v(xdut.xamp.xshift_gate.inb)
.save v(xdut.xamp.xshift_out.inb)
.save v(xdut.xamp.xhold.rp) v(xdut.xamp.xhold.rp1) v(xdut.xamp.xhold.rp2)
.save v(xdut.xamp.xhold.rp3) v(xdut.xamp.xhold.rp4)
.save v(xdut.xamp.xhold.rn) v(xdut.xamp.xhold.rn1) v(xdut.xamp.xhold.rn2)
.save v(xdut.xamp.xhold.rn3) v(xdut.xamp.xhold.rn4)
.save v(xdut.xamp.xhold.ro) v(xdut.xamp.xhold.ro1) v(xdut.xamp.xhold.ro2)
.save v(xdut.xamp.xhold.ro3) v(xdut.xamp.xhold.ro4)
.save v(xdut.xamp.xhold.pk) v(xdut.xamp.xhold.pkc) v(xdut.xamp.xhold.pg)
.save v(xdut.xamp.xhold.pu0) v(xdut.xamp.xhold.pu1) v(xdut.xamp.xhold.pu2)
.save v(xdut.xamp.xhold.pk1)

.control
set wr_singlescale
set wr_vecnames

* power-up from zero rails through the sequence
tran 2n 230u 0 2n uic
wrdata devvolt_up.dat all

* overload from the operating point with the rails up
alterparam overload=1
reset
tran 20n 1.2m 0 20n
wrdata devvolt_clip.dat all
.endc

.end
