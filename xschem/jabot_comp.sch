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
C {devices/iopin.sym} -640 -340 0 0 {name=p5 lab=CASP}
C {devices/iopin.sym} -640 -300 0 0 {name=p2 lab=CASN}
C {devices/iopin.sym} -640 -260 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -640 -220 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -640 -180 0 0 {name=p6 lab=SUB}
T {Miller branch to OUT1} -60 -300 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cmim.sym} 20 -180 0 0 {name=CM1 model=cap_cmim w=72e-6 l=72e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l1 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l2 sig_type=std_logic lab=OUT}
T {CM1  72x72, two plates: 15.6 pF, the share that OUT1 sees directly} 200 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 660 -180 0 0 {name=RZ w=1e-6 l=92e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 660 -210 0 0 {name=l3 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l4 sig_type=std_logic lab=OUT1}
T {RZ  1/92: 24 kOhm, zero near 420 kHz for phase at crossover} 840 -195 0 0 0.25 0.25 {}
T {Ahuja branch to CASP} -60 -60 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cmim.sym} 20 60 0 0 {name=CM1A model=cap_cmim w=72e-6 l=72e-6 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=CZA}
C {devices/lab_pin.sym} 20 90 0 0 {name=l16 sig_type=std_logic lab=OUT}
T {CM1A  72x72, three plates: 23.4 pF, carries no VSS ripple into OUT1} 200 45 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 660 60 0 0 {name=RZA w=1e-6 l=53.9e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 660 30 0 0 {name=l17 sig_type=std_logic lab=CZA}
C {devices/lab_pin.sym} 660 90 0 0 {name=l18 sig_type=std_logic lab=CASP}
T {RZA  1/53.9: 14 kOhm, with 1/gm of MC2 a little under the RZ time constant, for gain margin with ss devices and bcs passives} 840 45 0 0 0.25 0.25 {}
T {Ahuja branch to CASN} -60 180 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cmim.sym} 20 300 0 0 {name=CM2 model=cap_cmim w=72e-6 l=72e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6 sig_type=std_logic lab=OUT}
T {CM2  72x72, four plates: 31 pF into CASN} 200 285 0 0 0.25 0.25 {}
T {Wire loads} -60 420 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cpara.sym} 20 540 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l7 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 20 570 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Cw1  5f: local wiring} 200 525 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 540 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 0 {name=l9 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 440 570 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {Cw2  20f: port wiring} 620 525 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 540 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 860 510 0 0 {name=l11 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 860 570 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Cw3  20f: port wiring} 1040 525 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 540 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 510 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {Cw4  20f: port wiring} 1460 525 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 680 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 0 {name=l19 sig_type=std_logic lab=CZA}
C {devices/lab_pin.sym} 20 710 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {Cw5  5f: local wiring} 200 665 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 680 0 0 {name=Cw6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 440 650 0 0 {name=l21 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 440 710 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {Cw6  20f: port wiring} 620 665 0 0 0.25 0.25 {}
