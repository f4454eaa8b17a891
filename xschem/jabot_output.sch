v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jabot_output.sch
Class-AB push-pull output stage} -700 -610 0 0 0.50 0.50 {}
L 4 -700 -530 1700 -530 {}
T {Ports} -700 -460 0 0 0.40 0.40 {}
C {devices/ipin.sym} -640 -380 0 0 {name=p1 lab=GP}
C {devices/ipin.sym} -640 -340 0 0 {name=p2 lab=GN}
C {devices/opin.sym} -640 -300 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -640 -260 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -640 -220 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} -640 -180 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -640 -140 0 0 {name=p7 lab=VSS}
C {devices/iopin.sym} -640 -100 0 0 {name=p8 lab=ABP}
C {devices/iopin.sym} -640 -60 0 0 {name=p9 lab=ABN}
C {devices/ipin.sym} -640 -20 0 0 {name=p10 lab=GUH}
C {devices/ipin.sym} -640 20 0 0 {name=p11 lab=GDH}
C {devices/iopin.sym} -640 60 0 0 {name=p12 lab=AGND}
T {Output devices} -60 -300 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MOP l=0.5u w=2000u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 -150 3 0 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MOP  2000/0.5: 25.5 mA at VSG 1.26 V, VSD 0.84 V} 120 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -180 0 0 {name=MON l=0.5u w=800u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -210 1 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l6 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 660 -150 3 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MON  800/0.5: 25.5 mA at VGS 1.16 V, VDS 0.84 V} 760 -195 0 0 0.25 0.25 {}
T {Floating class-AB pair} -60 -60 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MFP1 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 1 0 {name=l9 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=ABP}
C {devices/lab_pin.sym} 20 90 3 0 {name=l11 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MFP1  16/1: twice MRP2, 17 uA} 120 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 0 {name=MFN1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 1 0 {name=l13 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 620 60 0 0 {name=l14 sig_type=std_logic lab=ABN}
C {devices/lab_pin.sym} 660 90 3 0 {name=l15 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 660 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MFN1  8/1: twice MRN2, 18 uA} 760 45 0 0 0.25 0.25 {}
T {PMOS translinear stack} -60 180 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MRP1 l=0.5u w=150u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 1 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 330 3 0 {name=l19 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MRP1  150/0.5: MOP over 13.3, 186 uA idle} 120 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 300 0 0 {name=MRP2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 270 1 0 {name=l21 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 620 300 0 0 {name=l22 sig_type=std_logic lab=ABP}
C {devices/lab_pin.sym} 660 330 3 0 {name=l23 sig_type=std_logic lab=ABP}
C {devices/lab_pin.sym} 660 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MRP2  8/1: half of MFP} 760 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 300 0 0 {name=MRPS l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 1 0 {name=l25 sig_type=std_logic lab=RPC}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1300 330 3 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MRPS  40/2: two bias units, 9.7 uA} 1400 285 0 0 0.25 0.25 {}
T {NMOS translinear stack} -60 420 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MRN1 l=0.5u w=60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 1 0 {name=l29 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -20 540 0 0 {name=l30 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 20 570 3 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 540 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MRN1  60/0.5: MON over 13.3, 185 uA idle} 120 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 540 0 0 {name=MRN2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 510 1 0 {name=l33 sig_type=std_logic lab=ABN}
C {devices/lab_pin.sym} 620 540 0 0 {name=l34 sig_type=std_logic lab=ABN}
C {devices/lab_pin.sym} 660 570 3 0 {name=l35 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 660 540 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MRN2  4/1: half of MFN} 760 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 540 0 0 {name=MRNS l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 510 1 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1300 570 3 0 {name=l39 sig_type=std_logic lab=RNC}
C {devices/lab_pin.sym} 1300 540 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MRNS  20/4: two bias units, 9.2 uA} 1400 525 0 0 0.25 0.25 {}
T {Wire loads} -60 660 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cpara.sym} 20 780 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l41 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 810 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {Cw1  5f: local wiring} 200 765 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 780 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 0 {name=l43 sig_type=std_logic lab=ABP}
C {devices/lab_pin.sym} 440 810 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {Cw2  5f: local wiring} 620 765 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 780 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 0 {name=l45 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 860 810 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {Cw3  5f: local wiring} 1040 765 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 780 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l47 sig_type=std_logic lab=ABN}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {Cw4  5f: local wiring} 1460 765 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 780 0 0 {name=Cw5 model=cparasitic C=200f spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l49 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {Cw5  200f: gate wiring} 1880 765 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 920 0 0 {name=Cw6 model=cparasitic C=200f spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 0 {name=l51 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 950 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {Cw6  200f: gate wiring} 200 905 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 920 0 0 {name=Cw7 model=cparasitic C=300f spiceprefix=X}
C {devices/lab_pin.sym} 440 890 0 0 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 440 950 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {Cw7  300f: output bus} 620 905 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 920 0 0 {name=Cw8 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 860 890 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 860 950 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {Cw8  20f: port wiring} 1040 905 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 920 0 0 {name=Cw9 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 890 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {Cw9  20f: port wiring} 1460 905 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 920 0 0 {name=Cw10 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1700 890 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {Cw10  20f: port wiring} 1880 905 0 0 0.25 0.25 {}
T {Series devices of the class-AB pair} -60 1100 0 0 0.40 0.40 {}
T {Held, their gates sit at AGND and split the rail span that GP and GN put across the pair} -60 1150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MFP2 l=0.5u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l61 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l62 sig_type=std_logic lab=STACKP}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l63 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MFP2  32/0.5: gate at VSS, a cascode that leaves MFP1 saturated} 100 1272 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1280 0 0 {name=MFN2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1250 0 1 {name=l65 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l66 sig_type=std_logic lab=GUH}
C {devices/lab_pin.sym} 660 1310 0 1 {name=l67 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 660 1280 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MFN2  16/0.5: gate at VDD from the gate shifter, AGND while held} 740 1272 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1420 0 0 {name=MSTP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l69 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l70 sig_type=std_logic lab=GDH}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l71 sig_type=std_logic lab=STACKP}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {MSTP  1/0.5: STACKP at AGND while the gates are held} 100 1412 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1420 0 0 {name=MSTN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1390 0 1 {name=l73 sig_type=std_logic lab=STACKP}
C {devices/lab_pin.sym} 620 1420 0 0 {name=l74 sig_type=std_logic lab=GDH}
C {devices/lab_pin.sym} 660 1450 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 1420 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MSTN  1/0.5: STACKP at VSS once released} 740 1412 0 0 0.25 0.25 {}
T {Cascodes of the bias feeds} -60 1540 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1660 0 0 {name=MRPC l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l77 sig_type=std_logic lab=ABP}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l78 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l79 sig_type=std_logic lab=RPC}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MRPC  20/1: gate at AGND keeps ABP held at VDD off MRPS} 100 1652 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1660 0 0 {name=MRNC l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l81 sig_type=std_logic lab=RNC}
C {devices/lab_pin.sym} 620 1660 0 0 {name=l82 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 660 1690 0 1 {name=l83 sig_type=std_logic lab=ABN}
C {devices/lab_pin.sym} 660 1660 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MRNC  40/1: gate at AGND keeps ABN held at VSS off MRNS} 740 1652 0 0 0.25 0.25 {}
T {Wire loads of the new nodes} -60 1780 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cpara.sym} 20 1900 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l85 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {Cw11  5f: stack node} 110 1892 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 1900 0 0 {name=Cw12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 440 1870 0 0 {name=l87 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 440 1930 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {Cw12  5f: stack node} 530 1892 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 1900 0 0 {name=Cw13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 860 1870 0 0 {name=l89 sig_type=std_logic lab=STACKP}
C {devices/lab_pin.sym} 860 1930 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {Cw13  5f: stack node} 950 1892 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1900 0 0 {name=Cw14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1870 0 0 {name=l91 sig_type=std_logic lab=RPC}
C {devices/lab_pin.sym} 1280 1930 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {Cw14  5f: stack node} 1370 1892 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1900 0 0 {name=Cw15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1700 1870 0 0 {name=l93 sig_type=std_logic lab=RNC}
C {devices/lab_pin.sym} 1700 1930 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {Cw15  5f: stack node} 1790 1892 0 0 0.25 0.25 {}
