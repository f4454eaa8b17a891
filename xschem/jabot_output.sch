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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MFP l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 1 0 {name=l9 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=ABP}
C {devices/lab_pin.sym} 20 90 3 0 {name=l11 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MFP  16/1: twice MRP2, 17 uA} 120 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 0 {name=MFN l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 1 0 {name=l13 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 620 60 0 0 {name=l14 sig_type=std_logic lab=ABN}
C {devices/lab_pin.sym} 660 90 3 0 {name=l15 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 660 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MFN  8/1: twice MRN2, 18 uA} 760 45 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1300 270 1 0 {name=l25 sig_type=std_logic lab=ABP}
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
C {devices/lab_pin.sym} 1300 570 3 0 {name=l39 sig_type=std_logic lab=ABN}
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
