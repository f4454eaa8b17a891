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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MSP l=0.5u w=8.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 -150 3 0 {name=l3 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MSP  8.7/0.5: 4.35 um2 for matching, MOP over 230; 9 % over MSN's share, as MSN's 8 um finger carries more than MON's current density} 120 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -180 0 0 {name=MSN l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -210 1 0 {name=l5 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l6 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 660 -150 3 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MSN  8/0.5: 4 um2 for matching, MON over 100; MP1:MP2 and MM1:MM2 take it on to 1/1000} 760 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -180 0 0 {name=MCP l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -210 1 0 {name=l9 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1260 -180 0 0 {name=l10 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1300 -150 3 0 {name=l11 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MCP  120/0.5: cascode at AGND, keeps 3.4 V off MSP; wide, so MSP stays saturated at the slow corner} 1400 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -180 0 0 {name=MCS l=0.5u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -210 1 0 {name=l13 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=l14 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1940 -150 3 0 {name=l15 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1940 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MCS  120/0.5: cascode at AGND, holds MSN near MON's drain voltage and keeps 3.6 V off it} 2040 -195 0 0 0.25 0.25 {}
T {Replica mirrors} -60 -60 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MM1 l=1u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 1 0 {name=l17 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l18 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 90 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MM1  16/1 in eight 2/1 units: diode for both replicas} 120 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 0 {name=MM2 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 1 0 {name=l21 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 620 60 0 0 {name=l22 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 660 90 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MM2  4/1 in two units: a quarter of MM1 into the sum} 760 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 60 0 0 {name=MP1 l=1u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 1 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l26 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1300 90 3 0 {name=l27 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MP1  40/1 in five 8/1 units: diode for the NMOS replica} 1400 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 60 0 0 {name=MP2 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l30 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1940 90 3 0 {name=l31 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 1940 60 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MP2  16/1 in two units: MSN's current at MSP's scale into MM1} 2040 45 0 0 0.25 0.25 {}
T {Threshold and diodes} -60 180 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MTH l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 1 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 330 3 0 {name=l35 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {MTH  3/4: 1.4 uA threshold, three times the idle replica sum, so A falls from 1 to 2.5 mA} 120 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 300 0 0 {name=MD1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 270 1 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 300 0 0 {name=l38 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 660 330 3 0 {name=l39 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 660 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MD1  1/1: narrow, so VRES1 falls steeply past the threshold} 760 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 300 0 0 {name=MD2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 1 0 {name=l41 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l42 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 1300 330 3 0 {name=l43 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MD2  1/1: matches MD1} 1400 285 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1920 300 0 0 {name=CF model=cap_cmim w=18e-6 l=18e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l45 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {CF  2 pF in four 18 x 18 units: keeps the sensor loop slow; without it, 3 MHz limit cycle at the threshold} 2000 285 0 0 0.25 0.25 {}
T {Cascodes} -60 420 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=MTC l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 1 0 {name=l47 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} -20 540 0 0 {name=l48 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 570 3 0 {name=l49 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 20 540 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {MTC  3/1: gate at AGND keeps MTH below 3 V when the sensor pulls VRES1 to VSS} 120 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 540 0 0 {name=MCN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 510 1 0 {name=l51 sig_type=std_logic lab=VRES1}
C {devices/lab_pin.sym} 620 540 0 0 {name=l52 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 660 570 3 0 {name=l53 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 660 540 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {MCN  2/0.5: cascode at AGND, keeps 3.6 V off MM2 at the fast corner} 760 525 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 540 0 0 {name=MP2C l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 510 1 0 {name=l55 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l56 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1300 570 3 0 {name=l57 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1300 540 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {MP2C  120/0.5: cascode at AGND, as MCP; keeps MP2 off the rail span while QN floats to VDD and P1 to VSS} 1400 525 0 0 0.25 0.25 {}
