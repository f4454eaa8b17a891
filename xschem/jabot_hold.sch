v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jabot_hold.sch
Gate and output holds with slow ramps} -700 -610 0 0 0.50 0.50 {}
L 4 -700 -530 1700 -530 {}
T {Ports} -700 -460 0 0 0.40 0.40 {}
C {devices/iopin.sym} -640 -380 0 0 {name=p1 lab=GP}
C {devices/iopin.sym} -640 -340 0 0 {name=p2 lab=GN}
C {devices/iopin.sym} -640 -300 0 0 {name=p3 lab=ABP}
C {devices/iopin.sym} -640 -260 0 0 {name=p4 lab=ABN}
C {devices/iopin.sym} -640 -220 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -640 -180 0 0 {name=p6 lab=GUL}
C {devices/ipin.sym} -640 -140 0 0 {name=p7 lab=GDH}
C {devices/ipin.sym} -640 -100 0 0 {name=p8 lab=OUH}
C {devices/ipin.sym} -640 -60 0 0 {name=p9 lab=ODH}
C {devices/iopin.sym} -640 -20 0 0 {name=p10 lab=OUT1}
C {devices/ipin.sym} -640 20 0 0 {name=p11 lab=BNL}
C {devices/iopin.sym} -640 60 0 0 {name=p12 lab=AGND}
C {devices/iopin.sym} -640 100 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -640 140 0 0 {name=p14 lab=VSS}
C {devices/ipin.sym} -640 180 0 0 {name=p15 lab=VBP}
C {devices/ipin.sym} -640 220 0 0 {name=p16 lab=BEL}
T {Gate ramp for the PMOS holds} -60 -300 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MRPU l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=GUL}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MRPU  0.5/10: starved switch, ramps RP up to release} 120 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -180 0 0 {name=MRPS l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l5 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l6 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l7 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MRPS  0.5/10: gate at AGND, starves the ramp further} 1220 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -180 0 0 {name=MRPT l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -210 0 1 {name=l9 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l11 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MRPT  0.5/10: gate at VDD, starves the fall} 2320 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MRPT2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l13 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l15 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MRPT2  0.5/10: NMOS carry three times the PMOS current} 120 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -40 0 0 {name=MRPT3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l17 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l19 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 1120 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MRPT3  0.5/10: so three make the fall as slow as the rise} 1220 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -40 0 0 {name=MRPD l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l21 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l22 sig_type=std_logic lab=GUL}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l23 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MRPD  0.5/10: starved switch, ramps RP down to hold} 2320 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 20 100 0 0 {name=CRP model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l25 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 20 130 0 0 {name=l26 sig_type=std_logic lab=AGND}
T {CRP  4 pF: with about 0.3 uA, a ramp of some 20 us} 120 85 0 0 0.25 0.25 {}
T {Gate ramp for the NMOS holds} -60 280 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MRNU l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} -20 400 0 0 {name=l28 sig_type=std_logic lab=GDH}
C {devices/lab_pin.sym} 20 430 0 1 {name=l29 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l30 sig_type=std_logic lab=AGND}
T {MRNU  0.5/10: starved switch, ramps RN up to hold} 120 385 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 0 {name=MRNS l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l31 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l33 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l34 sig_type=std_logic lab=AGND}
T {MRNS  0.5/10: gate at VSS, starves the rise} 1220 385 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MRNT l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l35 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l36 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l37 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {MRNT  0.5/10: gate at AGND, starves the fall} 2320 385 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MRNT2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l39 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} -20 540 0 0 {name=l40 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=RN4}
C {devices/lab_pin.sym} 20 540 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {MRNT2  0.5/10: NMOS carry three times the PMOS current} 120 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 540 0 0 {name=MRNT3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l43 sig_type=std_logic lab=RN4}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l44 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l45 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {MRNT3  0.5/10: so three make the fall as slow as the rise} 1220 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 540 0 0 {name=MRND l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l47 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 2180 540 0 0 {name=l48 sig_type=std_logic lab=GDH}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 540 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {MRND  0.5/10: starved switch, ramps RN down to release} 2320 525 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 20 680 0 0 {name=CRN model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 0 {name=l51 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 710 0 0 {name=l52 sig_type=std_logic lab=AGND}
T {CRN  4 pF: as CRP} 120 665 0 0 0.25 0.25 {}
T {Output hold ramp, full swing through a stack} -60 860 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=MROU l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 980 0 0 {name=l54 sig_type=std_logic lab=OUH}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l55 sig_type=std_logic lab=RO1}
C {devices/lab_pin.sym} 20 980 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {MROU  0.5/2: drives RO to VDD in about 2 us, no ramp needed as the closed loop holds OUT; sixteen times weaker than MROS, so RO1 settles near 1 V as RO leaves VSS (at 2/0.5 RO1 rose to 1.51 V and MROS saw 3.30 V at fast)} 120 965 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 980 0 0 {name=MROS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l57 sig_type=std_logic lab=RO1}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l58 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l59 sig_type=std_logic lab=RO}
C {devices/lab_pin.sym} 1120 980 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MROS  2/0.5: gate at AGND keeps 3.6 V off MROU} 1220 965 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 980 0 0 {name=MROT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 950 0 1 {name=l61 sig_type=std_logic lab=RO}
C {devices/lab_pin.sym} 2180 980 0 0 {name=l62 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2220 1010 0 1 {name=l63 sig_type=std_logic lab=RO3}
C {devices/lab_pin.sym} 2220 980 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MROT  2/0.5: gate at AGND keeps 3.6 V off MROD} 2320 965 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MROT2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l65 sig_type=std_logic lab=RO3}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l66 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l67 sig_type=std_logic lab=RO4}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MROT2  2/0.5: a firm DC level at RO, so MHO stays off with OUT held at -0.8 V} 120 1105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1120 0 0 {name=MROT3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1090 0 1 {name=l69 sig_type=std_logic lab=RO4}
C {devices/lab_pin.sym} 1080 1120 0 0 {name=l70 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=l71 sig_type=std_logic lab=RO2}
C {devices/lab_pin.sym} 1120 1120 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MROT3  2/0.5: third of the stack} 1220 1105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1120 0 0 {name=MROD l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1090 0 1 {name=l73 sig_type=std_logic lab=RO2}
C {devices/lab_pin.sym} 2180 1120 0 0 {name=l74 sig_type=std_logic lab=ODH}
C {devices/lab_pin.sym} 2220 1150 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1120 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MROD  2/0.5: drives RO to VSS to release} 2320 1105 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 20 1260 0 0 {name=CRO model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l77 sig_type=std_logic lab=RO}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {CRO  4 pF: RO follows VDD up as the rails ramp} 120 1245 0 0 0.25 0.25 {}
T {Holds} -60 1440 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MHGP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l80 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l81 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {MHGP  0.5/4: weak; holds GP at VDD with the bias off, MPM does once it is on} 120 1545 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1560 0 0 {name=MHAP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 1560 0 0 {name=l84 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 1120 1590 0 1 {name=l85 sig_type=std_logic lab=ABP}
C {devices/lab_pin.sym} 1120 1560 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {MHAP  1/0.5: outdrives MRPS, ABP at VDD, MFP off; no wider, so ABP lets go near ABN} 1220 1545 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1560 0 0 {name=MHGN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1530 0 1 {name=l87 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2180 1560 0 0 {name=l88 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2220 1590 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1560 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {MHGN  2/0.5: holds GN at VSS, MON off} 2320 1545 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=MHAN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l91 sig_type=std_logic lab=ABN}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l92 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {MHAN  2/0.5: outdrives MRNS, ABN at VSS, MFN off} 120 1685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1700 0 0 {name=MHO l=0.45u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1670 0 1 {name=l95 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l96 sig_type=std_logic lab=RO}
C {devices/lab_pin.sym} 1120 1730 0 1 {name=l97 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1120 1700 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {MHO  200/0.45: tens of ohm from OUT to AGND at every corner} 1220 1685 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1700 0 0 {name=MHI l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1670 0 1 {name=l99 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 2180 1700 0 0 {name=l100 sig_type=std_logic lab=BNL}
C {devices/lab_pin.sym} 2220 1730 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1700 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {MHI  1/1: OUT1 at VSS while the bias is off, so M2 and its mirror draw nothing} 2320 1685 0 0 0.25 0.25 {}
T {Wire loads} -60 1880 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cpara.sym} 20 2000 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l103 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l104 sig_type=std_logic lab=AGND}
T {Cw1  10f: ramp line} 200 1985 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 2000 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 440 1970 0 0 {name=l105 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 440 2030 0 0 {name=l106 sig_type=std_logic lab=AGND}
T {Cw2  10f: ramp line} 620 1985 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 2000 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 860 1970 0 0 {name=l107 sig_type=std_logic lab=RO}
C {devices/lab_pin.sym} 860 2030 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {Cw3  20f: ramp line} 1040 1985 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2000 0 0 {name=Cw4 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1970 0 0 {name=l109 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 2030 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {Cw4  50f: output bus tap} 1460 1985 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 2140 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l111 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {Cw5  5f: stack node} 200 2125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 2140 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l113 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 440 2170 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {Cw6  5f: stack node} 620 2125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 2140 0 0 {name=Cw7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 860 2110 0 0 {name=l115 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {Cw7  5f: stack node} 1040 2125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2140 0 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2110 0 0 {name=l117 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 1280 2170 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {Cw8  5f: stack node} 1460 2125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 2280 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l119 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {Cw9  5f: stack node} 200 2265 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 2280 0 0 {name=Cw10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 440 2250 0 0 {name=l121 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 440 2310 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {Cw10  5f: stack node} 620 2265 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 2280 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 860 2250 0 0 {name=l123 sig_type=std_logic lab=RN3}
C {devices/lab_pin.sym} 860 2310 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {Cw11  5f: stack node} 1040 2265 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2280 0 0 {name=Cw12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2250 0 0 {name=l125 sig_type=std_logic lab=RN4}
C {devices/lab_pin.sym} 1280 2310 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {Cw12  5f: stack node} 1460 2265 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 2420 0 0 {name=Cw13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l127 sig_type=std_logic lab=RO1}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {Cw13  5f: stack node} 200 2405 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 2420 0 0 {name=Cw14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 440 2390 0 0 {name=l129 sig_type=std_logic lab=RO2}
C {devices/lab_pin.sym} 440 2450 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {Cw14  5f: stack node} 620 2405 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 2420 0 0 {name=Cw15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 860 2390 0 0 {name=l131 sig_type=std_logic lab=RO3}
C {devices/lab_pin.sym} 860 2450 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {Cw15  5f: stack node} 1040 2405 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2420 0 0 {name=Cw16 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2390 0 0 {name=l133 sig_type=std_logic lab=RO4}
C {devices/lab_pin.sym} 1280 2450 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {Cw16  5f: stack node} 1460 2405 0 0 0.25 0.25 {}
T {Park of OUT1 while the gates are held} -60 2600 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2720 0 0 {name=MPK l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l136 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l137 sig_type=std_logic lab=PKC}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {MPK  10/4: one bias unit, the 4.4 uA that M2 draws at balance} 120 2705 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2720 0 0 {name=MKR l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2690 0 1 {name=l139 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 1080 2720 0 0 {name=l140 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 1120 2750 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 2720 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {MKR  16/2: copy of M2; PK is where 8 times its current meets MSK} 1220 2705 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2720 0 0 {name=MKS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 2690 0 1 {name=l143 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 2180 2720 0 0 {name=l144 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2220 2750 0 1 {name=l145 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 2220 2720 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {MKS  2/1: park switch, fades as PG falls} 2320 2705 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=MKE l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l148 sig_type=std_logic lab=BEL}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l149 sig_type=std_logic lab=PU2}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {MKE  1/1: no pull on PG while the bias is off} 120 2845 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2860 0 0 {name=MKU l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2830 0 1 {name=l151 sig_type=std_logic lab=PU2}
C {devices/lab_pin.sym} 1080 2860 0 0 {name=l152 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 1120 2890 0 1 {name=l153 sig_type=std_logic lab=PU1}
C {devices/lab_pin.sym} 1120 2860 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {MKU  0.5/10: PG up while RP holds, off as MHGP lets go} 1220 2845 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2860 0 0 {name=MKC l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 2830 0 1 {name=l155 sig_type=std_logic lab=PU1}
C {devices/lab_pin.sym} 2180 2860 0 0 {name=l156 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2220 2890 0 1 {name=l157 sig_type=std_logic lab=PU0}
C {devices/lab_pin.sym} 2220 2860 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {MKC  4/10: gate at AGND keeps the rail span off MKU; eight times MKU's width, so it passes MKU's current with PU1 near AGND + |Vt|, not at VDD, and bears less than 3.3 V while the keeper MKPU0 holds PU0 at PG} 2320 2845 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MKT l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l159 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l160 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l161 sig_type=std_logic lab=PK1}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {MKT  1/1: gate at AGND keeps the rail span off MKD and MKB; short, so MKB lowers PG at once} 120 2985 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3000 0 0 {name=MKD l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2970 0 1 {name=l163 sig_type=std_logic lab=PK1}
C {devices/lab_pin.sym} 1080 3000 0 0 {name=l164 sig_type=std_logic lab=GDH}
C {devices/lab_pin.sym} 1120 3030 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 3000 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {MKD  0.5/10: starved switch, lowers PG once the gates are released} 1220 2985 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 3000 0 0 {name=MKB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 2970 0 1 {name=l167 sig_type=std_logic lab=PK1}
C {devices/lab_pin.sym} 2180 3000 0 0 {name=l168 sig_type=std_logic lab=BNL}
C {devices/lab_pin.sym} 2220 3030 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 3000 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {MKB  1/1: PG low while the bias is off, so MKS never sees the rail span} 2320 2985 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 20 3140 0 0 {name=CPG model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 3110 0 0 {name=l171 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {CPG  1 pF: PG falls over some us} 120 3125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 3140 0 0 {name=Cw17 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 440 3110 0 0 {name=l173 sig_type=std_logic lab=PK1}
C {devices/lab_pin.sym} 440 3170 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {Cw17  5f: stack node} 620 3125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 3140 0 0 {name=Cw18 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 860 3110 0 0 {name=l175 sig_type=std_logic lab=PU1}
C {devices/lab_pin.sym} 860 3170 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {Cw18  5f: stack node} 1040 3125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 3140 0 0 {name=Cw19 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 3110 0 0 {name=l177 sig_type=std_logic lab=PU2}
C {devices/lab_pin.sym} 1280 3170 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {Cw19  5f: stack node} 1460 3125 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3280 0 0 {name=MPKC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l200 sig_type=std_logic lab=PKC}
C {devices/lab_pin.sym} -20 3280 0 0 {name=l201 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l202 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 20 3280 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {MPKC  4/1: gate at AGND keeps the rail span off MPK while the bias is off} 120 3265 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 3280 0 0 {name=MKP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3250 0 1 {name=l204 sig_type=std_logic lab=PU0}
C {devices/lab_pin.sym} 1080 3280 0 0 {name=l205 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1120 3310 0 1 {name=l206 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1120 3280 0 1 {name=l207 sig_type=std_logic lab=VDD}
T {MKP  1/1: diode, PG one drop below VDD, so MKS stays under 3 V as OUT1 falls} 1220 3265 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 3140 0 0 {name=Cw20 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1700 3110 0 0 {name=l208 sig_type=std_logic lab=PKC}
C {devices/lab_pin.sym} 1700 3170 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {Cw20  5f: stack node} 1880 3125 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 3420 0 0 {name=Cw21 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 3390 0 0 {name=l210 sig_type=std_logic lab=PU0}
C {devices/lab_pin.sym} 20 3450 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {Cw21  5f: stack node} 200 3405 0 0 0.25 0.25 {}
T {Keepers of the PMOS stacks' inner nodes} -60 3520 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3640 0 0 {name=MKRP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3610 0 1 {name=l900 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} -20 3640 0 0 {name=l901 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l902 sig_type=std_logic lab=RP1}
C {devices/lab_pin.sym} 20 3640 0 1 {name=l903 sig_type=std_logic lab=VSS}
T {MKRP1  0.5/1: diode from AGND, keeps RP1 from following VSS while its stack is off} 120 3625 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3640 0 0 {name=MKRO1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3610 0 1 {name=l904 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1080 3640 0 0 {name=l905 sig_type=std_logic lab=OUH}
C {devices/lab_pin.sym} 1120 3670 0 1 {name=l906 sig_type=std_logic lab=RO1}
C {devices/lab_pin.sym} 1120 3640 0 1 {name=l907 sig_type=std_logic lab=VSS}
T {MKRO1  0.5/1: gate at OUH, holds RO1 at AGND once released, so it never floats} 1220 3625 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 3640 0 0 {name=MKPU2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 3610 0 1 {name=l908 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2180 3640 0 0 {name=l909 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2220 3670 0 1 {name=l910 sig_type=std_logic lab=PU2}
C {devices/lab_pin.sym} 2220 3640 0 1 {name=l911 sig_type=std_logic lab=VSS}
T {MKPU2  0.5/1: diode from AGND, keeps PU2 from following VSS while its stack is off} 2320 3625 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3780 0 0 {name=MKPU1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3750 0 1 {name=l912 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} -20 3780 0 0 {name=l913 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 20 3810 0 1 {name=l914 sig_type=std_logic lab=PU1}
C {devices/lab_pin.sym} 20 3780 0 1 {name=l915 sig_type=std_logic lab=VSS}
T {MKPU1  0.5/1: gate at RP, holds PU1 at AGND once the gates are released} 120 3765 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3780 0 0 {name=MKPKC l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3750 0 1 {name=l916 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1080 3780 0 0 {name=l917 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1120 3810 0 1 {name=l918 sig_type=std_logic lab=PKC}
C {devices/lab_pin.sym} 1120 3780 0 1 {name=l919 sig_type=std_logic lab=VSS}
T {MKPKC  0.5/1: diode from AGND, keeps PKC from following VSS while its stack is off} 1220 3765 0 0 0.25 0.25 {}
T {Keepers of the released state's inner nodes} -60 3900 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4020 0 0 {name=MKRN1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3990 0 1 {name=l960 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} -20 4020 0 0 {name=l961 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 4050 0 1 {name=l962 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 4020 0 1 {name=l963 sig_type=std_logic lab=VSS}
T {MKRN1  0.5/10: RN1 follows RN once released, so it never floats} 120 4005 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 4020 0 0 {name=MKPU0 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3990 0 1 {name=l964 sig_type=std_logic lab=PU0}
C {devices/lab_pin.sym} 1080 4020 0 0 {name=l965 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1120 4050 0 1 {name=l966 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1120 4020 0 1 {name=l967 sig_type=std_logic lab=VSS}
T {MKPU0  0.5/1: PU0 follows PG once the park is off} 1220 4005 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 4020 0 0 {name=MKRP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 3990 0 1 {name=l968 sig_type=std_logic lab=RP2}
C {devices/lab_pin.sym} 2180 4020 0 0 {name=l969 sig_type=std_logic lab=GUL}
C {devices/lab_pin.sym} 2220 4050 0 1 {name=l970 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 2220 4020 0 1 {name=l971 sig_type=std_logic lab=VDD}
T {MKRP2  0.5/1: RP2 follows RP while GUL is low} 2320 4005 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4160 0 0 {name=MKRP3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4130 0 1 {name=l972 sig_type=std_logic lab=RP3}
C {devices/lab_pin.sym} -20 4160 0 0 {name=l973 sig_type=std_logic lab=GUL}
C {devices/lab_pin.sym} 20 4190 0 1 {name=l974 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 20 4160 0 1 {name=l975 sig_type=std_logic lab=VDD}
T {MKRP3  0.5/1: RP3 follows RP while GUL is low} 120 4145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 4160 0 0 {name=MKRP4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 4130 0 1 {name=l976 sig_type=std_logic lab=RP4}
C {devices/lab_pin.sym} 1080 4160 0 0 {name=l977 sig_type=std_logic lab=GUL}
C {devices/lab_pin.sym} 1120 4190 0 1 {name=l978 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 1120 4160 0 1 {name=l979 sig_type=std_logic lab=VDD}
T {MKRP4  0.5/1: RP4 follows RP while GUL is low} 1220 4145 0 0 0.25 0.25 {}
