v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -440 -1060 3700 -1060 {}
T {jabot_feedback.sch
Gain-select feedback network with GAIN receiver} -440 -1050 0 0 0.4 0.4 {}
L 4 -440 -980 3700 -980 {}
T {Cell ports} -440 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 -840 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -360 -800 0 0 {name=p2 lab=SUM}
C {devices/iopin.sym} -360 -760 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -360 -720 0 0 {name=p4 lab=GAIN}
C {devices/iopin.sym} -360 -680 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -360 -640 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -360 -600 0 0 {name=p7 lab=AGND}
C {devices/iopin.sym} -360 -560 0 0 {name=p8 lab=SUB}
C {devices/ipin.sym} -360 -520 0 0 {name=p9 lab=VBP}
C {devices/ipin.sym} -360 -480 0 0 {name=p10 lab=VBN}
C {devices/iopin.sym} -360 -440 0 0 {name=p11 lab=RCC}
T {Gain network} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -720 0 0 {name=RIN w=1e-6 l=76.65e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -750 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 -690 0 0 {name=l2 sig_type=std_logic lab=RIND}
T {one 20 kOhm unit, common to both gains} 160 -728 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -800 0 0 {name=SDN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l3 sig_type=std_logic lab=RIND}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l5 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {two 4u fingers, twin of S0N, double S6N} 700 -808 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -640 0 0 {name=SDP l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l7 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 580 -640 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -610 0 1 {name=l9 sig_type=std_logic lab=RIND}
C {devices/lab_pin.sym} 620 -640 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {two 8u fingers, twin of S0P, double S6P} 700 -648 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -720 0 0 {name=RF0 w=1e-6 l=76.65e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -750 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1200 -690 0 0 {name=l12 sig_type=std_logic lab=RF0}
T {one unit sets 0 dB} 1360 -728 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -800 0 0 {name=S0N l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l13 sig_type=std_logic lab=RF0}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l14 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l15 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {equals SDN so 0 dB is an exact ratio} 1900 -808 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -640 0 0 {name=S0P l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l17 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1780 -640 0 0 {name=l18 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 1820 -610 0 1 {name=l19 sig_type=std_logic lab=RF0}
C {devices/lab_pin.sym} 1820 -640 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {equals SDP so 0 dB is an exact ratio} 1900 -648 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -800 0 0 {name=RF6A w=1e-6 l=76.65e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -830 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2400 -770 0 0 {name=l22 sig_type=std_logic lab=RF6M}
T {first of two series units for +6 dB} 2560 -808 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -640 0 0 {name=RF6B w=1e-6 l=76.65e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -670 0 0 {name=l23 sig_type=std_logic lab=RF6M}
C {devices/lab_pin.sym} 2400 -610 0 0 {name=l24 sig_type=std_logic lab=RF6}
T {second series unit for +6 dB} 2560 -648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -800 0 0 {name=S6N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -830 0 1 {name=l25 sig_type=std_logic lab=RF6}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l26 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 3020 -770 0 1 {name=l27 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 3020 -800 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {one 4u finger doubles the SDN resistance} 3100 -808 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -640 0 0 {name=S6P l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -670 0 1 {name=l29 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 2980 -640 0 0 {name=l30 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 3020 -610 0 1 {name=l31 sig_type=std_logic lab=RF6}
C {devices/lab_pin.sym} 3020 -640 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {one 8u finger doubles the SDP resistance} 3100 -648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -800 0 0 {name=H0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -830 0 1 {name=l301 sig_type=std_logic lab=RF0}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l302 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 3620 -770 0 1 {name=l303 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 3620 -800 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {holds the unused 0 dB end at AGND, so the off S0N and S0P never see the full swing} 3700 -808 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -640 0 0 {name=H6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -670 0 1 {name=l305 sig_type=std_logic lab=RF6}
C {devices/lab_pin.sym} 3580 -640 0 0 {name=l306 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 3620 -610 0 1 {name=l307 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 3620 -640 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {same for the unused +6 dB end} 3700 -648 0 0 0.2 0.2 {}
T {Noise gain network} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RC w=1e-6 l=10e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l33 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l34 sig_type=std_logic lab=RCC}
T {2.64 kOhm alone in the +6 dB range sets its noise gain near the 0 dB range's 15} 160 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CC model=cap_cmim w=72e-6 l=72e-6 m=18 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l35 sig_type=std_logic lab=RCC}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l36 sig_type=std_logic lab=AGND}
T {140 pF puts the Rc zero at 0.77 MHz in the 0 dB range and 0.43 MHz in the +6 dB range, eighteen plates under the MIM area limit} 760 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=RCB w=1e-6 l=12.0e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l601 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l602 sig_type=std_logic lab=RCS}
T {3.2 kOhm with its switch in parallel with RC makes 1.48 kOhm in the 0 dB range} 1360 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -400 0 0 {name=SCN l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l603 sig_type=std_logic lab=RCS}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l604 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l605 sig_type=std_logic lab=RCC}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l606 sig_type=std_logic lab=VSS}
T {on in the 0 dB range, 220 to 290 Ohm with its node at AGND, so corners move the 0 dB Rc by under 1 %; NMOS only, to keep gate load off SEL6} 1900 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -400 0 0 {name=Cw40 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=l611 sig_type=std_logic lab=RCS}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=l612 sig_type=std_logic lab=VSS}
T {internal node} 3090 -408 0 0 0.2 0.2 {}
T {GAIN receiver} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=RI1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l401 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l402 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l403 sig_type=std_logic lab=GBU}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l404 sig_type=std_logic lab=VDD}
T {1/20 of the 10u/4u bias diode, 0.27 uA} 100 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=RI2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l405 sig_type=std_logic lab=GBU}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l406 sig_type=std_logic lab=GAIN}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l407 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l408 sig_type=std_logic lab=AGND}
T {well at AGND; trips where it sinks RI1, 0.55 V to 0.70 V} 100 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -180 0 0 {name=RU1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l409 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l410 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l411 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l412 sig_type=std_logic lab=VDD}
T {as RI1, limits GU and the SEL6 pull-up} 700 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -40 0 0 {name=RU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l413 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l414 sig_type=std_logic lab=GBU}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l415 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l416 sig_type=std_logic lab=VDD}
T {pulls GU up while GBU is low} 700 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=RU3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l417 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 580 100 0 0 {name=l418 sig_type=std_logic lab=GBU}
C {devices/lab_pin.sym} 620 130 0 1 {name=l419 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 100 0 1 {name=l420 sig_type=std_logic lab=AGND}
T {pulls GU to AGND, in the AGND well} 700 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -180 0 0 {name=RV1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l421 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l422 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l423 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l424 sig_type=std_logic lab=VDD}
T {as RI1, limits GV and the SEL6B pull-up} 1300 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -40 0 0 {name=RV2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l425 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l426 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l427 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l428 sig_type=std_logic lab=VDD}
T {pulls GV up while GU is low} 1300 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=RV3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l429 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l430 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l431 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l432 sig_type=std_logic lab=AGND}
T {pulls GV to AGND, in the AGND well} 1300 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -180 0 0 {name=RL1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l433 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l434 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l435 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l436 sig_type=std_logic lab=VDD}
T {1/10 of the bias diode, three times the RL6 sink} 1900 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -40 0 0 {name=RL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l437 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l438 sig_type=std_logic lab=GBU}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l439 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l440 sig_type=std_logic lab=VDD}
T {feeds GL from RL1 while GBU is low} 1900 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=RL3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l441 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l442 sig_type=std_logic lab=GBU}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l443 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l444 sig_type=std_logic lab=AGND}
T {holds L2 at AGND otherwise, in the AGND well} 1900 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 240 0 0 {name=RL4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l445 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l446 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l447 sig_type=std_logic lab=L4}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l448 sig_type=std_logic lab=VDD}
T {gate at AGND splits the rail span} 1900 232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 380 0 0 {name=RL5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l449 sig_type=std_logic lab=L4}
C {devices/lab_pin.sym} 1780 380 0 0 {name=l450 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l451 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l452 sig_type=std_logic lab=VSS}
T {gate at AGND holds GL below AGND; 2u lifts it} 1900 372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 520 0 0 {name=RL6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l453 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l454 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l455 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l456 sig_type=std_logic lab=VSS}
T {1/40 of the 20u/2u bias diode, 0.16 uA} 1900 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -180 0 0 {name=RM1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l457 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -180 0 0 {name=l458 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l459 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l460 sig_type=std_logic lab=VDD}
T {same as RL1} 2500 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -40 0 0 {name=RM2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l461 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2380 -40 0 0 {name=l462 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 2420 -10 0 1 {name=l463 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2420 -40 0 1 {name=l464 sig_type=std_logic lab=VDD}
T {feeds GBL from RM1 while GU is low} 2500 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=RM3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l465 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l466 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l467 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l468 sig_type=std_logic lab=AGND}
T {same as RL3} 2500 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 240 0 0 {name=RM4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 210 0 1 {name=l469 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l470 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l471 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2420 240 0 1 {name=l472 sig_type=std_logic lab=VDD}
T {same as RL4} 2500 232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 380 0 0 {name=RM5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l473 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 2380 380 0 0 {name=l474 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2420 410 0 1 {name=l475 sig_type=std_logic lab=GBL}
C {devices/lab_pin.sym} 2420 380 0 1 {name=l476 sig_type=std_logic lab=VSS}
T {same as RL5} 2500 372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 520 0 0 {name=RM6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l477 sig_type=std_logic lab=GBL}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l478 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l479 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l480 sig_type=std_logic lab=VSS}
T {same as RL6} 2500 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -40 0 0 {name=RA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -70 0 1 {name=l481 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 2980 -40 0 0 {name=l482 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 3020 -10 0 1 {name=l483 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 3020 -40 0 1 {name=l484 sig_type=std_logic lab=VDD}
T {passes GU to SEL6; gate at AGND splits the span} 3100 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 100 0 0 {name=RA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l485 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l486 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l487 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l488 sig_type=std_logic lab=VSS}
T {gate at AGND splits the rail span} 3100 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 240 0 0 {name=RA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 210 0 1 {name=l489 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2980 240 0 0 {name=l490 sig_type=std_logic lab=GBL}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l491 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 3020 240 0 1 {name=l492 sig_type=std_logic lab=VSS}
T {pulls SEL6 down while GBL is high} 3100 232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 380 0 0 {name=RA4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 350 0 1 {name=l493 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2980 380 0 0 {name=l494 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3020 410 0 1 {name=l495 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 380 0 1 {name=l496 sig_type=std_logic lab=VSS}
T {1/20 of the 20u/2u bias diode limits the pull-down} 3100 372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -40 0 0 {name=RB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l497 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 3580 -40 0 0 {name=l498 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 3620 -10 0 1 {name=l499 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 3620 -40 0 1 {name=l500 sig_type=std_logic lab=VDD}
T {passes GV to SEL6B; gate at AGND splits the span} 3700 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 100 0 0 {name=RB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l501 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l502 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l503 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l504 sig_type=std_logic lab=VSS}
T {gate at AGND splits the rail span} 3700 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 240 0 0 {name=RB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 210 0 1 {name=l505 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 3580 240 0 0 {name=l506 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l507 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 3620 240 0 1 {name=l508 sig_type=std_logic lab=VSS}
T {pulls SEL6B down while GL is high} 3700 232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 380 0 0 {name=RB4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 350 0 1 {name=l509 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 3580 380 0 0 {name=l510 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3620 410 0 1 {name=l511 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 380 0 1 {name=l512 sig_type=std_logic lab=VSS}
T {same as RA4} 3700 372 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 800 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 40 770 0 0 {name=l513 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 40 830 0 0 {name=l514 sig_type=std_logic lab=VSS}
T {port route out of the cell} 130 792 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 800 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 460 770 0 0 {name=l515 sig_type=std_logic lab=GAIN}
C {devices/lab_pin.sym} 460 830 0 0 {name=l516 sig_type=std_logic lab=VSS}
T {port route out of the cell} 550 792 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 800 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 880 770 0 0 {name=l517 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 830 0 0 {name=l518 sig_type=std_logic lab=VSS}
T {port route out of the cell} 970 792 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l519 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l520 sig_type=std_logic lab=VSS}
T {port route out of the cell} 1390 792 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 800 0 0 {name=Cw5 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l521 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l522 sig_type=std_logic lab=VSS}
T {summing node} 1810 792 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 800 0 0 {name=Cw6 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2140 770 0 0 {name=l523 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2140 830 0 0 {name=l524 sig_type=std_logic lab=VSS}
T {feedback resistor end} 2230 792 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 800 0 0 {name=Cw7 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2560 770 0 0 {name=l525 sig_type=std_logic lab=RF0}
C {devices/lab_pin.sym} 2560 830 0 0 {name=l526 sig_type=std_logic lab=VSS}
T {feedback resistor end} 2650 792 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2980 800 0 0 {name=Cw8 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2980 770 0 0 {name=l527 sig_type=std_logic lab=RF6}
C {devices/lab_pin.sym} 2980 830 0 0 {name=l528 sig_type=std_logic lab=VSS}
T {feedback resistor end} 3070 792 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 960 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 40 930 0 0 {name=l529 sig_type=std_logic lab=RIND}
C {devices/lab_pin.sym} 40 990 0 0 {name=l530 sig_type=std_logic lab=VSS}
T {internal node} 130 952 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 960 0 0 {name=Cw10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 930 0 0 {name=l531 sig_type=std_logic lab=RF6M}
C {devices/lab_pin.sym} 460 990 0 0 {name=l532 sig_type=std_logic lab=VSS}
T {internal node} 550 952 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 960 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 930 0 0 {name=l533 sig_type=std_logic lab=RCC}
C {devices/lab_pin.sym} 880 990 0 0 {name=l534 sig_type=std_logic lab=VSS}
T {internal node} 970 952 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 960 0 0 {name=Cw12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l535 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l536 sig_type=std_logic lab=VSS}
T {internal node} 1390 952 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 960 0 0 {name=Cw13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l537 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 1720 990 0 0 {name=l538 sig_type=std_logic lab=VSS}
T {internal node} 1810 952 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 960 0 0 {name=Cw14 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2140 930 0 0 {name=l539 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2140 990 0 0 {name=l540 sig_type=std_logic lab=VSS}
T {port route out of the cell} 2230 952 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 960 0 0 {name=Cw15 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2560 930 0 0 {name=l541 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2560 990 0 0 {name=l542 sig_type=std_logic lab=VSS}
T {port route out of the cell} 2650 952 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2980 960 0 0 {name=Cw16 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2980 930 0 0 {name=l543 sig_type=std_logic lab=GBU}
C {devices/lab_pin.sym} 2980 990 0 0 {name=l544 sig_type=std_logic lab=VSS}
T {internal node} 3070 952 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 1120 0 0 {name=Cw17 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 40 1090 0 0 {name=l545 sig_type=std_logic lab=GU}
C {devices/lab_pin.sym} 40 1150 0 0 {name=l546 sig_type=std_logic lab=VSS}
T {internal node} 130 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 1120 0 0 {name=Cw18 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 1090 0 0 {name=l547 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 460 1150 0 0 {name=l548 sig_type=std_logic lab=VSS}
T {internal node} 550 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 1120 0 0 {name=Cw19 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 1090 0 0 {name=l549 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 880 1150 0 0 {name=l550 sig_type=std_logic lab=VSS}
T {internal node} 970 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1120 0 0 {name=Cw20 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 1090 0 0 {name=l551 sig_type=std_logic lab=GBL}
C {devices/lab_pin.sym} 1300 1150 0 0 {name=l552 sig_type=std_logic lab=VSS}
T {internal node} 1390 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 1120 0 0 {name=Cw21 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1720 1090 0 0 {name=l553 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} 1720 1150 0 0 {name=l554 sig_type=std_logic lab=VSS}
T {internal node} 1810 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 1120 0 0 {name=Cw22 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2140 1090 0 0 {name=l555 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 2140 1150 0 0 {name=l556 sig_type=std_logic lab=VSS}
T {internal node} 2230 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 1120 0 0 {name=Cw23 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2560 1090 0 0 {name=l557 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 2560 1150 0 0 {name=l558 sig_type=std_logic lab=VSS}
T {internal node} 2650 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2980 1120 0 0 {name=Cw24 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2980 1090 0 0 {name=l559 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 2980 1150 0 0 {name=l560 sig_type=std_logic lab=VSS}
T {internal node} 3070 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 1280 0 0 {name=Cw25 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 40 1250 0 0 {name=l561 sig_type=std_logic lab=L4}
C {devices/lab_pin.sym} 40 1310 0 0 {name=l562 sig_type=std_logic lab=VSS}
T {internal node} 130 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 1280 0 0 {name=Cw26 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 1250 0 0 {name=l563 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 460 1310 0 0 {name=l564 sig_type=std_logic lab=VSS}
T {internal node} 550 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 1280 0 0 {name=Cw27 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l565 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 880 1310 0 0 {name=l566 sig_type=std_logic lab=VSS}
T {internal node} 970 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1280 0 0 {name=Cw28 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 1250 0 0 {name=l567 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1300 1310 0 0 {name=l568 sig_type=std_logic lab=VSS}
T {internal node} 1390 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 1280 0 0 {name=Cw29 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1720 1250 0 0 {name=l569 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1720 1310 0 0 {name=l570 sig_type=std_logic lab=VSS}
T {internal node} 1810 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 1280 0 0 {name=Cw30 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2140 1250 0 0 {name=l571 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2140 1310 0 0 {name=l572 sig_type=std_logic lab=VSS}
T {internal node} 2230 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 1280 0 0 {name=Cw31 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2560 1250 0 0 {name=l573 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2560 1310 0 0 {name=l574 sig_type=std_logic lab=VSS}
T {internal node} 2650 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2980 1280 0 0 {name=Cw32 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2980 1250 0 0 {name=l575 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2980 1310 0 0 {name=l576 sig_type=std_logic lab=VSS}
T {internal node} 3070 1272 0 0 0.2 0.2 {}
