v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jabot_comp.sch
Miller and Ahuja compensation network} -700 -610 0 0 0.50 0.50 {}
L 4 -700 -530 1700 -530 {}
T {Ports} -700 -460 0 0 0.40 0.40 {}
C {devices/iopin.sym} -640 -380 0 0 {name=p1 lab=OUT1}
C {devices/iopin.sym} -640 -340 0 0 {name=p2 lab=CASN}
C {devices/iopin.sym} -640 -300 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -640 -260 0 0 {name=p4 lab=VSS}
T {Miller branch} -60 -300 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cmim.sym} 20 -180 0 0 {name=CM1 model=cap_cmim w=72e-6 l=72e-6 m=5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l1 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l2 sig_type=std_logic lab=OUT}
T {CM1  72x72, five plates: 39 pF, gm1/2pi Cm1 1.5 MHz} 200 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 660 -180 0 0 {name=RZ w=1e-6 l=34.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 660 -210 0 0 {name=l3 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l4 sig_type=std_logic lab=OUT1}
T {RZ  1/34.35: 9.0 kOhm nulling, from the loop sweep at typical} 840 -195 0 0 0.25 0.25 {}
T {Ahuja branch} -60 -60 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cmim.sym} 20 60 0 0 {name=CM2 model=cap_cmim w=72e-6 l=72e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 20 90 0 0 {name=l6 sig_type=std_logic lab=OUT}
T {CM2  72x72, four plates: 31 pF into CASN} 200 45 0 0 0.25 0.25 {}
T {Wire loads} -60 180 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cpara.sym} 20 300 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l7 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 20 330 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Cw1  5f: local wiring} 200 285 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 300 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 0 {name=l9 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 440 330 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {Cw2  20f: port wiring} 620 285 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 300 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 0 {name=l11 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 860 330 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Cw3  20f: port wiring} 1040 285 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 300 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {Cw4  20f: port wiring} 1460 285 0 0 0.25 0.25 {}
