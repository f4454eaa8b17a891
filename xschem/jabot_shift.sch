v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jabot_shift.sch
Bias-free level shifter from the digital domain} -700 -610 0 0 0.50 0.50 {}
L 4 -700 -530 1700 -530 {}
T {Ports} -700 -460 0 0 0.40 0.40 {}
C {devices/ipin.sym} -640 -380 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -640 -340 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -640 -300 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -640 -260 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -640 -220 0 0 {name=p5 lab=AGND}
C {devices/opin.sym} -640 -180 0 0 {name=p6 lab=UH}
C {devices/opin.sym} -640 -140 0 0 {name=p7 lab=UL}
C {devices/opin.sym} -640 -100 0 0 {name=p8 lab=DH}
C {devices/opin.sym} -640 -60 0 0 {name=p9 lab=DL}
T {Input inverter on VDDD} -60 -300 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {MIP  1/0.5: complement of IN} 120 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -180 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l5 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l7 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l8 sig_type=std_logic lab=AGND}
T {MIN  0.5/0.5: in the AGND well} 1220 -195 0 0 0.25 0.25 {}
T {Up latch, AGND to VDD} -60 0 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MPU1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 sig_type=std_logic lab=UH}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 sig_type=std_logic lab=UL}
C {devices/lab_pin.sym} 20 120 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MPU1  1/2: four times MPU2, so UL wins as the rails ramp} 120 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 120 0 0 {name=MPU2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l14 sig_type=std_logic lab=UL}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l15 sig_type=std_logic lab=UH}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MPU2  0.5/4: weak, so MNU2 holds UH low with VDDD at 0 V} 1220 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 120 0 0 {name=MNU1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l17 sig_type=std_logic lab=UL}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l18 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l19 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l20 sig_type=std_logic lab=AGND}
T {MNU1  4/0.5: outdrives MPU1 at 1.2 V gate drive} 2320 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNU2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=UH}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=AGND}
T {MNU2  4/0.5: matches MNU1; its leakage keeps UH low} 120 245 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1120 260 0 0 {name=CU1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l25 sig_type=std_logic lab=UL}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {CU1  150 fF: UL follows VDD up} 1220 245 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2220 260 0 0 {name=CU2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l27 sig_type=std_logic lab=UH}
C {devices/lab_pin.sym} 2220 290 0 0 {name=l28 sig_type=std_logic lab=AGND}
T {CU2  150 fF: UH stays at AGND} 2320 245 0 0 0.25 0.25 {}
T {Down latch, VSS to VDDD} -60 440 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MPD1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l29 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 560 0 0 {name=l30 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 590 0 1 {name=l31 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 20 560 0 1 {name=l32 sig_type=std_logic lab=VDDD}
T {MPD1  8/0.5: outdrives MND1 at 1.2 V} 120 545 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 560 0 0 {name=MPD2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l33 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l34 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 1120 590 0 1 {name=l35 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 1120 560 0 1 {name=l36 sig_type=std_logic lab=VDDD}
T {MPD2  8/0.5: outdrives MND2} 1220 545 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 560 0 0 {name=MND1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l37 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 2180 560 0 0 {name=l38 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 2220 590 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 560 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {MND1  0.5/10: half MND2; one device, as a stack's middle node fell 0.3 V below VSS when DH fell and put 3.3 V on its upper device} 2320 545 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 700 0 0 {name=MND2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l45 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l46 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {MND2  1/10: twice MND1, so DH follows VSS down} 1220 685 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2220 700 0 0 {name=CD1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l49 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l50 sig_type=std_logic lab=AGND}
T {CD1  150 fF: DL stays at AGND} 2320 685 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 20 840 0 0 {name=CD2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l51 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 20 870 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {CD2  150 fF: DH follows VSS down} 120 825 0 0 0.25 0.25 {}
T {Wire loads} -60 1020 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cpara.sym} 20 1140 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l53 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l54 sig_type=std_logic lab=AGND}
T {Cw1  2f: internal node} 200 1125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 1140 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 440 1110 0 0 {name=l55 sig_type=std_logic lab=UH}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l56 sig_type=std_logic lab=AGND}
T {Cw2  10f: port route} 620 1125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 1140 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 860 1110 0 0 {name=l57 sig_type=std_logic lab=UL}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l58 sig_type=std_logic lab=AGND}
T {Cw3  10f: port route} 1040 1125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1140 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1110 0 0 {name=l59 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l60 sig_type=std_logic lab=AGND}
T {Cw4  10f: port route} 1460 1125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 1280 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l61 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l62 sig_type=std_logic lab=AGND}
T {Cw5  10f: port route} 200 1265 0 0 0.25 0.25 {}
