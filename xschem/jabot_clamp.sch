v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jabot_clamp.sch
Output clipping clamp into the noise-gain node} -700 -610 0 0 0.50 0.50 {}
L 4 -700 -530 1700 -530 {}
T {Ports} -700 -460 0 0 0.40 0.40 {}
C {devices/iopin.sym} -640 -380 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} -640 -340 0 0 {name=p2 lab=RCC}
C {devices/ipin.sym} -640 -300 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -640 -260 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -640 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -640 -180 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -640 -140 0 0 {name=p7 lab=AGND}
C {devices/iopin.sym} -640 -100 0 0 {name=p8 lab=SUB}
T {Positive clamp} -60 -300 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MRP l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MRP  10/4: copy of MB3, one 4.6 uA bias unit into REFP} 120 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 640 -180 0 0 {name=RRP1 w=1e-6 l=185e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -210 0 0 {name=l5 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 640 -150 0 0 {name=l6 sig_type=std_logic lab=RPM}
T {RRP1  1/185: half of 95 kOhm, REFP near 0.44 V; the PTAT bias current offsets the clamp VSG drift, so the knee stays near 1.15 V} 820 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1280 -180 0 0 {name=RRP2 w=1e-6 l=185e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -210 0 0 {name=l7 sig_type=std_logic lab=RPM}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l8 sig_type=std_logic lab=AGND}
T {RRP2  1/185: second half} 1460 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -180 0 0 {name=CRP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -210 0 0 {name=l9 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l10 sig_type=std_logic lab=AGND}
T {CRP  30x30: 1.4 pF holds REFP against the clamp gate coupling} 2100 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MCP l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l12 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=RCC}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {MCP  80/0.5: weak inversion up to 40 uA; its drain feeds RCC, where CC shunts the clamp current above 100 kHz} 120 -75 0 0 0.25 0.25 {}
T {Negative clamp} -60 60 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MRN l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l15 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} -20 180 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {MRN  20/2: copy of MB1, one 4.6 uA bias unit out of REFN} 120 165 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 640 180 0 0 {name=RRN1 w=1e-6 l=185e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 150 0 0 {name=l19 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 640 210 0 0 {name=l20 sig_type=std_logic lab=RNM}
T {RRN1  1/185: half of 95 kOhm, REFN near -0.44 V} 820 165 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1280 180 0 0 {name=RRN2 w=1e-6 l=185e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l21 sig_type=std_logic lab=RNM}
C {devices/lab_pin.sym} 1280 210 0 0 {name=l22 sig_type=std_logic lab=REFN}
T {RRN2  1/185: second half} 1460 165 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1920 180 0 0 {name=CRN model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l23 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1920 210 0 0 {name=l24 sig_type=std_logic lab=AGND}
T {CRN  30x30: 1.4 pF holds REFN} 2100 165 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MCN l=0.5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=RCC}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MCN  32/0.5: the NMOS twin of MCP} 120 285 0 0 0.25 0.25 {}
T {Source degeneration} -60 420 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=RS w=1e-6 l=7.5e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 510 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 570 0 0 {name=l30 sig_type=std_logic lab=CS}
T {RS  1/7.5: 2 kOhm caps the clamp transconductance near 0.4 mS, which keeps the clamped loop stable with 20 nF} 180 525 0 0 0.25 0.25 {}
T {Wire loads} -60 660 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cpara.sym} 20 780 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l31 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 20 810 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {Cw1  20f: reference line} 200 765 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 780 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 0 {name=l33 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 440 810 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {Cw2  20f: reference line} 620 765 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 780 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 0 {name=l35 sig_type=std_logic lab=RCC}
C {devices/lab_pin.sym} 860 810 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {Cw3  20f: port wiring to the noise-gain node} 1040 765 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 780 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {Cw4  20f: port wiring} 1460 765 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 20 920 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 0 {name=l39 sig_type=std_logic lab=RPM}
C {devices/lab_pin.sym} 20 950 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Cw5  5f: local wiring} 200 905 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 920 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 440 890 0 0 {name=l41 sig_type=std_logic lab=RNM}
C {devices/lab_pin.sym} 440 950 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {Cw6  5f: local wiring} 620 905 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 860 920 0 0 {name=Cw7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 860 890 0 0 {name=l43 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 860 950 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {Cw7  20f: clamp sources} 1040 905 0 0 0.25 0.25 {}
