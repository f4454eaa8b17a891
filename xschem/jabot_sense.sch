v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jabot_sense.sch
Output current sensor for adaptive gm} -700 -610 0 0 0.50 0.50 {}
L 4 -700 -530 1700 -530 {}
T {Ports} -700 -460 0 0 0.40 0.40 {}
C {devices/ipin.sym} -640 -380 0 0 {name=p1 lab=GP}
C {devices/ipin.sym} -640 -340 0 0 {name=p2 lab=GN}
C {devices/opin.sym} -640 -300 0 0 {name=p3 lab=VRES1}
C {devices/ipin.sym} -640 -260 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -640 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -640 -180 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -640 -140 0 0 {name=p7 lab=AGND}
C {devices/iopin.sym} -640 -100 0 0 {name=p8 lab=SUB}
T {Output replicas} -60 -300 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MSP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 -150 3 0 {name=l3 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MSP  2/0.5: MOP over 1000} 120 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -180 0 0 {name=MSN l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -210 1 0 {name=l5 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l6 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 660 -150 3 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MSN  0.7/0.5: MON over 1000, narrowed because a narrow finger carries 1.1 to 1.3 times MON current density} 760 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -180 0 0 {name=MCN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -210 1 0 {name=l94 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 1260 -180 0 0 {name=l95 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1300 -150 3 0 {name=l96 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {MCN  2/0.5: cascode at AGND, keeps 3.6 V off MSN and MM2 at the fast corner} 1400 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -180 0 0 {name=MCP l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -210 1 0 {name=l98 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=l99 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1940 -150 3 0 {name=l100 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1940 -180 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {MCP  20/0.5: cascode at AGND, keeps 3.4 V off MSP; wide, so MSP stays saturated at the slow corner} 2040 -195 0 0 0.25 0.25 {}
T {Replica mirror} -60 -60 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MM1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 1 0 {name=l9 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 90 3 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MM1  4/1: diode for the PMOS replica} 120 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 0 {name=MM2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 1 0 {name=l13 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 620 60 0 0 {name=l14 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 660 90 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MM2  4/1: unity copy of MM1} 760 45 0 0 0.25 0.25 {}
T {Threshold and diodes} -60 180 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MTH l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 1 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 330 3 0 {name=l19 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MTH  3/4: 1.4 uA threshold, three times the idle replica sum, so A falls from 1 to 2.5 mA} 120 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 300 0 0 {name=MD1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 270 1 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 300 0 0 {name=l22 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 660 330 3 0 {name=l23 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 660 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MD1  1/1: narrow, so VRES1 falls steeply past the threshold} 760 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 300 0 0 {name=MD2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 1 0 {name=l25 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l26 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 1300 330 3 0 {name=l27 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MD2  1/1: matches MD1} 1400 285 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1920 300 0 0 {name=CF model=cap_cmim w=18e-6 l=18e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l90 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {CF  2 pF in four 18 x 18 units: keeps the sensor loop slow; without it, 3 MHz limit cycle at the threshold} 2000 285 0 0 0.25 0.25 {}
T {Threshold cascode} -60 420 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=MTC l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 1 0 {name=l201 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} -20 540 0 0 {name=l202 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 570 3 0 {name=l203 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 20 540 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {MTC  3/1: gate at AGND keeps MTH below 3 V when the sensor pulls VRES1 to VSS} 120 525 0 0 0.25 0.25 {}
