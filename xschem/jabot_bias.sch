v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -440 -1060 2400 -1060 {}
T {jabot_bias.sch
Beta-multiplier reference and cascode bias generators} -440 -1050 0 0 0.4 0.4 {}
L 4 -440 -980 2400 -980 {}
T {Cell ports} -440 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -360 -800 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -360 -760 0 0 {name=p3 lab=AGND}
C {devices/opin.sym} -360 -720 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -360 -680 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -360 -640 0 0 {name=p6 lab=VCP}
C {devices/opin.sym} -360 -600 0 0 {name=p7 lab=VCN}
C {devices/iopin.sym} -360 -560 0 0 {name=p8 lab=SUB}
C {devices/ipin.sym} -360 -520 0 0 {name=p9 lab=BEH}
C {devices/ipin.sym} -360 -480 0 0 {name=p10 lab=BEL}
C {devices/ipin.sym} -360 -440 0 0 {name=p11 lab=BNH}
C {devices/ipin.sym} -360 -400 0 0 {name=p12 lab=BNL}
C {devices/iopin.sym} -360 -360 0 0 {name=p13 lab=VDDD}
C {devices/opin.sym} -360 -320 0 0 {name=p14 lab=BGOOD}
T {Beta multiplier core} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -780 0 0 {name=MB3 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {4u length keeps the 1:1 PMOS mirror accurate} 100 -788 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -780 0 0 {name=MB4 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -810 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -780 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l7 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 620 -780 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matches MB3 so both branches carry 4.6 uA} 700 -788 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -620 0 0 {name=MB2 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l9 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l11 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {4:1 area ratio with 14 kOhm sets 4.6 uA} 100 -628 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -620 0 0 {name=MB1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 580 -620 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {unit diode, 2u length for matching} 700 -628 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -480 0 0 {name=RB w=1e-6 l=53.6e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l17 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {53.6u of rppd is 14 kOhm} 180 -488 0 0 0.2 0.2 {}
T {Cascode bias} 1200 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -780 0 0 {name=MB5 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -810 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -780 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l21 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 1220 -780 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {copy of MB3 feeds the VCN diode} 1300 -788 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -620 0 0 {name=MB6 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l23 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1180 -620 0 0 {name=l24 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {W/L 30 times below MB1 puts VCN 0.5 V above VBN} 1300 -628 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -780 0 0 {name=MB8 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -810 0 1 {name=l27 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1780 -780 0 0 {name=l28 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l29 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1820 -780 0 1 {name=l30 sig_type=std_logic lab=AGND}
T {diode hangs VCP about 1.05 V below AGND} 1900 -788 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -620 0 0 {name=MB7 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l31 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1780 -620 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 -590 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {copy of MB1 draws 4.6 uA through MB8} 1900 -628 0 0 0.2 0.2 {}
T {Start-up circuit} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MS1A l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l36 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l37 sig_type=std_logic lab=SK1}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {ten 10u steps make L=100u; gates at AGND keep VGS at 1.8 V or less; always on, so no node floats} 100 -268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=MS1B l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l39 sig_type=std_logic lab=SK1}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l40 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l41 sig_type=std_logic lab=SK2}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {one of ten, 10u is the longest kit device} 100 -148 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -20 0 0 {name=MS1C l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l43 sig_type=std_logic lab=SK2}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l44 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 10 0 1 {name=l45 sig_type=std_logic lab=SK3}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {one of ten, 10u is the longest kit device} 100 -28 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MS1D l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l47 sig_type=std_logic lab=SK3}
C {devices/lab_pin.sym} -20 100 0 0 {name=l48 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 130 0 1 {name=l49 sig_type=std_logic lab=SK4}
C {devices/lab_pin.sym} 20 100 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {one of ten, 10u is the longest kit device} 100 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MS1E l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l51 sig_type=std_logic lab=SK4}
C {devices/lab_pin.sym} -20 220 0 0 {name=l52 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 250 0 1 {name=l53 sig_type=std_logic lab=SK5}
C {devices/lab_pin.sym} 20 220 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {one of ten, 10u is the longest kit device} 100 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -260 0 0 {name=MS1F l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l55 sig_type=std_logic lab=SK5}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l56 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l57 sig_type=std_logic lab=SK6}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {one of ten, 10u is the longest kit device} 700 -268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -140 0 0 {name=MS1G l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l59 sig_type=std_logic lab=SK6}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l60 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l61 sig_type=std_logic lab=SK7}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {one of ten, 10u is the longest kit device} 700 -148 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -20 0 0 {name=MS1H l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l63 sig_type=std_logic lab=SK7}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l64 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 10 0 1 {name=l65 sig_type=std_logic lab=SK8}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {one of ten, 10u is the longest kit device} 700 -28 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MS1I l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l67 sig_type=std_logic lab=SK8}
C {devices/lab_pin.sym} 580 100 0 0 {name=l68 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 130 0 1 {name=l69 sig_type=std_logic lab=SK9}
C {devices/lab_pin.sym} 620 100 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {one of ten, 10u is the longest kit device} 700 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 220 0 0 {name=MS1J l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 1 {name=l71 sig_type=std_logic lab=SK9}
C {devices/lab_pin.sym} 580 220 0 0 {name=l72 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 250 0 1 {name=l73 sig_type=std_logic lab=SK10}
C {devices/lab_pin.sym} 620 220 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {one of ten, 10u is the longest kit device} 700 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -260 0 0 {name=MS2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l75 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {copy of MB1 outpulls the stack once the core runs} 1300 -268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l79 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l80 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {small kick device, off once SX reaches VSS; pulls VBP through MB2C} 1300 -108 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 500 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 40 470 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 530 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {port route out of the cell} 130 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 500 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 460 470 0 0 {name=l85 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 460 530 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {port route out of the cell} 550 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 500 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 880 470 0 0 {name=l87 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 880 530 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {port route out of the cell} 970 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 500 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l89 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {port route out of the cell} 1390 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 660 0 0 {name=Cw5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 40 630 0 0 {name=l91 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 40 690 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {port route out of the cell} 130 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 660 0 0 {name=Cw6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 460 630 0 0 {name=l93 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 460 690 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {port route out of the cell} 550 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 660 0 0 {name=Cw7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 630 0 0 {name=l95 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 880 690 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {internal node} 970 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 660 0 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l97 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {internal node} 1390 652 0 0 0.2 0.2 {}
T {Cascodes of the diode feeds} 0 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MB4C l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l201 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} -20 960 0 0 {name=l202 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 990 0 1 {name=l203 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 960 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {gate at AGND holds MB4 below 3 V while the rails ramp} 100 952 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 960 0 0 {name=MB5C l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 1 {name=l205 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 580 960 0 0 {name=l206 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 990 0 1 {name=l207 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 620 960 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {same for MB5} 700 952 0 0 0.2 0.2 {}
T {Bias enable} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1220 0 0 {name=MEP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l302 sig_type=std_logic lab=BEH}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l303 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {holds VBP at VDD, every PMOS bias off} 100 1212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1220 0 0 {name=MES l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1190 0 1 {name=l305 sig_type=std_logic lab=SK10}
C {devices/lab_pin.sym} 580 1220 0 0 {name=l306 sig_type=std_logic lab=BEL}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l307 sig_type=std_logic lab=SWC}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l308 sig_type=std_logic lab=VDD}
T {cuts the start-up chain at its foot while the bias is off; the chain's nodes rest at VDD} 700 1212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1220 0 0 {name=MENB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1190 0 1 {name=l309 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1180 1220 0 0 {name=l310 sig_type=std_logic lab=BNL}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {holds VBN at VSS, every NMOS bias off} 1300 1212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1220 0 0 {name=MENC l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1190 0 1 {name=l313 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1780 1220 0 0 {name=l314 sig_type=std_logic lab=BNL}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1220 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {holds VCN at VSS} 1900 1212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1360 0 0 {name=MENX l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l317 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l318 sig_type=std_logic lab=BNL}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {holds SX low, so MS3 leaves VBP at VDD} 100 1352 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1360 0 0 {name=MECP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l321 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 580 1360 0 0 {name=l322 sig_type=std_logic lab=BNH}
C {devices/lab_pin.sym} 620 1390 0 1 {name=l323 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 620 1360 0 1 {name=l324 sig_type=std_logic lab=AGND}
T {pulls VCP to AGND, the input cascodes off} 700 1352 0 0 0.2 0.2 {}
T {Bias good} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1620 0 0 {name=MGC l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l325 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l326 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l327 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {copy of MB3, the bias current} 100 1612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1620 0 0 {name=MGR l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l329 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 580 1620 0 0 {name=l330 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l331 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 1620 0 1 {name=l332 sig_type=std_logic lab=AGND}
T {0.5/10 at 1.2 V sinks about half the bias current, in the AGND well} 700 1612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1620 0 0 {name=MGIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l333 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1180 1620 0 0 {name=l334 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1220 1650 0 1 {name=l335 sig_type=std_logic lab=BGB}
C {devices/lab_pin.sym} 1220 1620 0 1 {name=l336 sig_type=std_logic lab=VDDD}
T {inverter on VDDD} 1300 1612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1620 0 0 {name=MGIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l337 sig_type=std_logic lab=BGB}
C {devices/lab_pin.sym} 1780 1620 0 0 {name=l338 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l339 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l340 sig_type=std_logic lab=AGND}
T {in the AGND well} 1900 1612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MGOP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l341 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l342 sig_type=std_logic lab=BGB}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l343 sig_type=std_logic lab=BGOOD}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l344 sig_type=std_logic lab=VDDD}
T {final inverter on VDDD} 100 1752 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1760 0 0 {name=MGON l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l345 sig_type=std_logic lab=BGOOD}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l346 sig_type=std_logic lab=BGB}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l347 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 1760 0 1 {name=l348 sig_type=std_logic lab=AGND}
T {in the AGND well} 700 1752 0 0 0.2 0.2 {}
T {Estimated wire loads of the start-up chain} 0 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 1900 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 40 1870 0 0 {name=l400 sig_type=std_logic lab=SK10}
C {devices/lab_pin.sym} 40 1930 0 0 {name=l401 sig_type=std_logic lab=VSS}
T {start-up chain node} 130 1892 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 1900 0 0 {name=Cw10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 1870 0 0 {name=l402 sig_type=std_logic lab=SK1}
C {devices/lab_pin.sym} 460 1930 0 0 {name=l403 sig_type=std_logic lab=VSS}
T {start-up chain node} 550 1892 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 1900 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 1870 0 0 {name=l404 sig_type=std_logic lab=SK2}
C {devices/lab_pin.sym} 880 1930 0 0 {name=l405 sig_type=std_logic lab=VSS}
T {start-up chain node} 970 1892 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1900 0 0 {name=Cw12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 1870 0 0 {name=l406 sig_type=std_logic lab=SK3}
C {devices/lab_pin.sym} 1300 1930 0 0 {name=l407 sig_type=std_logic lab=VSS}
T {start-up chain node} 1390 1892 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 1900 0 0 {name=Cw13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1720 1870 0 0 {name=l408 sig_type=std_logic lab=SK4}
C {devices/lab_pin.sym} 1720 1930 0 0 {name=l409 sig_type=std_logic lab=VSS}
T {start-up chain node} 1810 1892 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 2060 0 0 {name=Cw14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 40 2030 0 0 {name=l410 sig_type=std_logic lab=SK5}
C {devices/lab_pin.sym} 40 2090 0 0 {name=l411 sig_type=std_logic lab=VSS}
T {start-up chain node} 130 2052 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 2060 0 0 {name=Cw15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 2030 0 0 {name=l412 sig_type=std_logic lab=SK6}
C {devices/lab_pin.sym} 460 2090 0 0 {name=l413 sig_type=std_logic lab=VSS}
T {start-up chain node} 550 2052 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 2060 0 0 {name=Cw16 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 2030 0 0 {name=l414 sig_type=std_logic lab=SK7}
C {devices/lab_pin.sym} 880 2090 0 0 {name=l415 sig_type=std_logic lab=VSS}
T {start-up chain node} 970 2052 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 2060 0 0 {name=Cw17 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 2030 0 0 {name=l416 sig_type=std_logic lab=SK8}
C {devices/lab_pin.sym} 1300 2090 0 0 {name=l417 sig_type=std_logic lab=VSS}
T {start-up chain node} 1390 2052 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 2060 0 0 {name=Cw18 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1720 2030 0 0 {name=l418 sig_type=std_logic lab=SK9}
C {devices/lab_pin.sym} 1720 2090 0 0 {name=l419 sig_type=std_logic lab=VSS}
T {start-up chain node} 1810 2052 0 0 0.2 0.2 {}
T {Cascode of the core} 0 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2320 0 0 {name=MB2C l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l420 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 2320 0 0 {name=l421 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l422 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 20 2320 0 1 {name=l423 sig_type=std_logic lab=VSS}
T {gate at AGND splits VDD - VSS with MB2 and MS3 while the bias is off} 100 2312 0 0 0.2 0.2 {}
T {Foot of the start-up chain} 0 2440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2560 0 0 {name=MESC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l424 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l425 sig_type=std_logic lab=BNH}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l426 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l427 sig_type=std_logic lab=VSS}
T {off with the bias: MES, MESK and MESC share VDD - VSS, SW held between them} 100 2552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2560 0 0 {name=MESH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2530 0 1 {name=l428 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 580 2560 0 0 {name=l429 sig_type=std_logic lab=BNH}
C {devices/lab_pin.sym} 620 2590 0 1 {name=l430 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 620 2560 0 1 {name=l431 sig_type=std_logic lab=VDD}
T {holds SW at AGND while the bias is off, so no node floats} 700 2552 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2560 0 0 {name=MESK l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l436 sig_type=std_logic lab=SWC}
C {devices/lab_pin.sym} 1180 2560 0 0 {name=l437 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1220 2590 0 1 {name=l438 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 1220 2560 0 1 {name=l439 sig_type=std_logic lab=VDD}
T {2/0.5 as MES, gate at AGND: SWC stays a threshold above AGND, so MES never sees BEL at VDD against SW at VSS while BNH falls} 1300 2552 0 0 0.2 0.2 {}
T {Estimated wire loads of the new nodes} 0 2680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 2780 0 0 {name=Cw19 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 40 2750 0 0 {name=l432 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 40 2810 0 0 {name=l433 sig_type=std_logic lab=VSS}
T {internal node} 130 2772 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 2780 0 0 {name=Cw20 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 2750 0 0 {name=l434 sig_type=std_logic lab=SW}
C {devices/lab_pin.sym} 460 2810 0 0 {name=l435 sig_type=std_logic lab=VSS}
T {start-up chain node} 550 2772 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 2780 0 0 {name=Cw21 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 2750 0 0 {name=l440 sig_type=std_logic lab=SWC}
C {devices/lab_pin.sym} 880 2810 0 0 {name=l441 sig_type=std_logic lab=VSS}
T {start-up chain node} 970 2772 0 0 0.2 0.2 {}
