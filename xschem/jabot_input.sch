v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jabot_input.sch
PMOS telescopic input stage} -700 -610 0 0 0.50 0.50 {}
L 4 -700 -530 1700 -530 {}
T {Ports} -700 -460 0 0 0.40 0.40 {}
C {devices/ipin.sym} -640 -380 0 0 {name=p1 lab=INM}
C {devices/ipin.sym} -640 -340 0 0 {name=p2 lab=INP}
C {devices/opin.sym} -640 -300 0 0 {name=p3 lab=OUT1}
C {devices/iopin.sym} -640 -60 0 0 {name=p9 lab=CASP}
C {devices/ipin.sym} -640 -260 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -640 -220 0 0 {name=p5 lab=VCP}
C {devices/ipin.sym} -640 -180 0 0 {name=p6 lab=VCN}
C {devices/iopin.sym} -640 -140 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -640 -100 0 0 {name=p8 lab=VSS}
C {devices/iopin.sym} -640 -20 0 0 {name=p10 lab=SUB}
T {Tail source} -60 -300 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MT l=4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -150 3 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MT  100/4: ten bias units, 46 uA tail} 120 -195 0 0 0.25 0.25 {}
T {Input pair} -60 -60 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MI1 l=1.2u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 1 0 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 20 90 3 0 {name=l7 sig_type=std_logic lab=CASD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {MI1  240/1.2: gm/ID 15.6 at 22.9 uA, 288 um2 for offset} 120 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 60 0 0 {name=MI2 l=1.2u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 1 0 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 60 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 660 90 3 0 {name=l11 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 660 60 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {MI2  240/1.2: matches MI1} 760 45 0 0 0.25 0.25 {}
T {PMOS cascodes} -60 180 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MC1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 1 0 {name=l13 sig_type=std_logic lab=CASD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 330 3 0 {name=l15 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MC1  40/1: scaled with the pair current, holds the pair VSD} 120 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 300 0 0 {name=MC2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 270 1 0 {name=l17 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 620 300 0 0 {name=l18 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 660 330 3 0 {name=l19 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 660 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MC2  40/1: matches MC1} 760 285 0 0 0.25 0.25 {}
T {NMOS cascodes} -60 420 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MN3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 1 0 {name=l21 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -20 540 0 0 {name=l22 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 570 3 0 {name=l23 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 540 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MN3  20/2: scaled with the pair current, holds the mirror VDS} 120 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 540 0 0 {name=MN4 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 510 1 0 {name=l25 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 620 540 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 660 570 3 0 {name=l27 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 660 540 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MN4  20/2: matches MN3} 760 525 0 0 0.25 0.25 {}
T {Mirror load} -60 660 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN1 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 1 0 {name=l29 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l30 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 810 3 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MN1  80/4: 320 um2 for match} 120 765 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=MN2 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 750 1 0 {name=l33 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 620 780 0 0 {name=l34 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 660 810 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 780 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MN2  80/4: matches MN1} 760 765 0 0 0.25 0.25 {}
T {Output damping} 1200 -60 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 1280 60 0 0 {name=RD w=1e-6 l=61.6e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l63 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 1280 90 0 0 {name=l64 sig_type=std_logic lab=DMP}
T {RD  1/61.6: 16 kOhm, OUT1 resistive above 320 kHz, damps the Miller loops} 1460 45 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1280 300 0 0 {name=CD model=cap_cmim w=72e-6 l=72e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l65 sig_type=std_logic lab=DMP}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {CD  72x72, four plates: 31 pF, corner 320 kHz with RD} 1460 285 0 0 0.25 0.25 {}
T {Wire loads} -60 900 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cpara.sym} 20 1020 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {Cw1  5f: local wiring} 200 1005 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 1020 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 440 990 0 0 {name=l39 sig_type=std_logic lab=CASD}
C {devices/lab_pin.sym} 440 1050 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Cw2  5f: local wiring} 620 1005 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 1020 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 860 990 0 0 {name=l41 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 860 1050 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {Cw3  5f: local wiring} 1040 1005 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1020 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l43 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1280 1050 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {Cw4  5f: local wiring} 1460 1005 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1020 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1700 990 0 0 {name=l45 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1700 1050 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {Cw5  5f: local wiring} 1880 1005 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 1160 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l47 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {Cw6  5f: local wiring} 200 1145 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 1160 0 0 {name=Cw7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l49 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 440 1190 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {Cw7  20f: port wiring} 620 1145 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 1160 0 0 {name=Cw8 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l51 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 860 1190 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {Cw8  20f: port wiring} 1040 1145 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1160 0 0 {name=Cw9 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l53 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 1280 1190 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {Cw9  20f: port wiring} 1460 1145 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1160 0 0 {name=Cw10 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1700 1190 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {Cw10  20f: port wiring} 1880 1145 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 1300 0 0 {name=Cw11 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l57 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {Cw11  20f: port wiring} 200 1285 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 1300 0 0 {name=Cw12 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l59 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {Cw12  20f: port wiring} 620 1285 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 1300 0 0 {name=Cw13 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {Cw13  20f: port wiring} 1040 1285 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1300 0 0 {name=Cw14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l67 sig_type=std_logic lab=DMP}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {Cw14  5f: local wiring} 1460 1285 0 0 0.25 0.25 {}
