v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jabot_stage2.sch
Current-mode second stage with adaptive gm} -700 -610 0 0 0.50 0.50 {}
L 4 -700 -530 1700 -530 {}
T {Ports} -700 -460 0 0 0.40 0.40 {}
C {devices/ipin.sym} -640 -380 0 0 {name=p1 lab=OUT1}
C {devices/opin.sym} -640 -340 0 0 {name=p2 lab=GP}
C {devices/opin.sym} -640 -300 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} -640 -260 0 0 {name=p4 lab=CASN}
C {devices/ipin.sym} -640 -220 0 0 {name=p5 lab=VRES1}
C {devices/ipin.sym} -640 -180 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -640 -140 0 0 {name=p7 lab=VCN}
C {devices/iopin.sym} -640 -100 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -640 -60 0 0 {name=p9 lab=VSS}
C {devices/iopin.sym} -640 -20 0 0 {name=p10 lab=SUB}
T {Transconductor} -60 -300 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=M2 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 1 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 20 -150 3 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M2  16/2: weak inversion, 4.4 uA into the mirror} 120 -195 0 0 0.25 0.25 {}
T {Signal steering} -60 -60 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 60 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 1 0 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 60 0 0 {name=l18 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 660 90 3 0 {name=l19 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 660 60 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {M21  2/1: off at idle; on at 25 mA it brings A to about 0.5 at 1 MHz} 760 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 60 0 0 {name=MCAP l=20u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 1 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l22 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1300 90 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MCAP  80/20 in four 20/20 units: 7.0 pF DC block} 1400 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 60 0 0 {name=MBL l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 1 0 {name=l65 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 90 3 0 {name=l67 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1940 60 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {MBL  0.3/40: 1 to 1.5 MOhm, gate at VSS for a firm DC level on Y while M21 is off} 2040 45 0 0 0.25 0.25 {}
T {Current mirror} -60 180 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPD l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 1 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 330 3 0 {name=l27 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MPD  4/1 in two 2/1 fingers: diode, 4.4 uA at VSG 0.9 V; one finger each way, as MPM's units are drawn} 120 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 300 0 0 {name=MPM l=1u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 270 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 300 0 0 {name=l30 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 660 330 3 0 {name=l31 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 660 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MPM  32/1 in sixteen 2/1 fingers: eight times MPD, 35 uA into GP} 760 285 0 0 0.25 0.25 {}
T {Cascoded sink} -60 420 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MNC l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 1 0 {name=l33 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} -20 540 0 0 {name=l34 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 570 3 0 {name=l35 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 20 540 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MNC  20/1: 1/gm 3 kOhm at CASN} 120 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 540 0 0 {name=MSK l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 510 1 0 {name=l37 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 620 540 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 660 570 3 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {MSK  160/2: eight bias units, 35 uA sink} 760 525 0 0 0.25 0.25 {}
T {Ramp clamp} 1220 420 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 540 0 0 {name=MCLAMP l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 510 1 0 {name=l41 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l42 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1300 570 3 0 {name=l43 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1300 540 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MCLAMP  4/1 in two 2/1 fingers: diode, holds Y within 1.5 V of D while MCAP drags Y down in the rail ramp; off in use, where Y rests at D's DC level (one diode, as two in series with their body at VDD let 2.5 V through)} 1400 525 0 0 0.25 0.25 {}
