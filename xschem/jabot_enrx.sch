v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jabot_enrx.sch
EN receiver on the digital supply} -700 -610 0 0 0.50 0.50 {}
L 4 -700 -530 1700 -530 {}
T {Ports} -700 -460 0 0 0.40 0.40 {}
C {devices/ipin.sym} -640 -380 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -640 -340 0 0 {name=p2 lab=ENR}
C {devices/iopin.sym} -640 -300 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} -640 -260 0 0 {name=p4 lab=AGND}
T {Input inverter} -60 -300 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MEP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {MEP1  1/1: off above 1.0 V, and with EN at VDD} 120 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -180 0 0 {name=MEN1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l7 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l8 sig_type=std_logic lab=AGND}
T {MEN1  1/1: off below 0.3 V, in the AGND well; trip near 0.55 V} 1220 -195 0 0 0.25 0.25 {}
T {Output inverter} -60 0 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MEP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 sig_type=std_logic lab=ENR}
C {devices/lab_pin.sym} 20 120 0 1 {name=l12 sig_type=std_logic lab=VDDD}
T {MEP2  1/0.5: drives ENR to the sequencer} 120 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 120 0 0 {name=MEN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l13 sig_type=std_logic lab=ENR}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l15 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l16 sig_type=std_logic lab=AGND}
T {MEN2  0.5/0.5: in the AGND well} 1220 105 0 0 0.25 0.25 {}
T {Wire loads} -60 300 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cpara.sym} 20 420 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 450 0 0 {name=l18 sig_type=std_logic lab=AGND}
T {Cw1  2f: internal node} 200 405 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 420 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 440 390 0 0 {name=l19 sig_type=std_logic lab=ENR}
C {devices/lab_pin.sym} 440 450 0 0 {name=l20 sig_type=std_logic lab=AGND}
T {Cw2  20f: route to the sequencer} 620 405 0 0 0.25 0.25 {}
