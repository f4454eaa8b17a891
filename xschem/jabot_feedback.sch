v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -440 -1060 3700 -1060 {}
T {jabot_feedback.sch
Gain-select feedback network with level shifter} -440 -1050 0 0 0.4 0.4 {}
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
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=RCB w=1e-6 l=12.2e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l401 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l402 sig_type=std_logic lab=RCS}
T {3.2 kOhm with its switch in parallel with RC makes 1.48 kOhm in the 0 dB range} 1360 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -400 0 0 {name=SCN l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l403 sig_type=std_logic lab=RCS}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l404 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l405 sig_type=std_logic lab=RCC}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l406 sig_type=std_logic lab=VSS}
T {on in the 0 dB range, 180 Ohm with SCP, so corners move the 0 dB Rc by under 1 %} 1900 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=SCP l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l407 sig_type=std_logic lab=RCC}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l408 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l409 sig_type=std_logic lab=RCS}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l410 sig_type=std_logic lab=VDD}
T {twice SCN, the switch node sits at AGND} 2500 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -400 0 0 {name=Cw30 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=l411 sig_type=std_logic lab=RCS}
C {devices/lab_pin.sym} 3000 -370 0 0 {name=l412 sig_type=std_logic lab=VSS}
T {internal node} 3090 -408 0 0 0.2 0.2 {}
T {GAIN level shifter} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=LI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l38 sig_type=std_logic lab=GAIN}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l39 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {2u PMOS balances the 1u NMOS} 100 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=LI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l41 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l42 sig_type=std_logic lab=GAIN}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l43 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {1u pull-down, PMOS twice as wide} 100 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -180 0 0 {name=LP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l46 sig_type=std_logic lab=GAIN}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l47 sig_type=std_logic lab=LA}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {2u matches LI1, outpulls the sink} 700 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -40 0 0 {name=LQ1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l49 sig_type=std_logic lab=LA}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l50 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l51 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {same as LP, holds the LP drain above AGND} 700 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=LC1 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l53 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 580 100 0 0 {name=l54 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 130 0 1 {name=l55 sig_type=std_logic lab=LC}
C {devices/lab_pin.sym} 620 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {12u keeps LC high near threshold when cold} 700 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=LN1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 1 {name=l57 sig_type=std_logic lab=LC}
C {devices/lab_pin.sym} 580 240 0 0 {name=l58 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 620 270 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 240 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {0.3u/20u sink of 1 to 3 uA, not a latch, so the DC state is unique} 700 232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -180 0 0 {name=LP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l62 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l63 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {2u matches LI1, outpulls the sink} 1300 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -40 0 0 {name=LQ2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l65 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l66 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l67 sig_type=std_logic lab=LF}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {same as LP, holds the LP drain above AGND} 1300 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=LC2 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l69 sig_type=std_logic lab=LF}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l70 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l71 sig_type=std_logic lab=LD}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {12u keeps LD high near threshold when cold} 1300 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=LN2 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l73 sig_type=std_logic lab=LD}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l74 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {0.3u/20u sink of 1 to 3 uA, not a latch, so the DC state is unique} 1300 232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -180 0 0 {name=A1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l78 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l79 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {2u PMOS balances the 1u NMOS} 1900 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -40 0 0 {name=A2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l81 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l82 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l83 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {same as the top PMOS, splits the rail span} 1900 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=A3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l85 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l86 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l87 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {same as the pull-down, splits the rail span} 1900 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 240 0 0 {name=A4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l89 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l90 sig_type=std_logic lab=LC}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {1u pull-down, PMOS twice as wide} 1900 232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -180 0 0 {name=B1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -180 0 0 {name=l94 sig_type=std_logic lab=GAIN}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l95 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {2u PMOS balances the 1u NMOS} 2500 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -40 0 0 {name=B2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l97 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 2380 -40 0 0 {name=l98 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2420 -10 0 1 {name=l99 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 2420 -40 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {same as the top PMOS, splits the rail span} 2500 -48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=B3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l101 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l102 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l103 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {same as the pull-down, splits the rail span} 2500 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 240 0 0 {name=B4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 210 0 1 {name=l105 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l106 sig_type=std_logic lab=LD}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 240 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {1u pull-down, PMOS twice as wide} 2500 232 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 500 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 40 470 0 0 {name=l109 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 40 530 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {port route out of the cell} 130 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 500 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 460 470 0 0 {name=l111 sig_type=std_logic lab=GAIN}
C {devices/lab_pin.sym} 460 530 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {port route out of the cell} 550 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 500 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 880 470 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 530 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {port route out of the cell} 970 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 500 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l115 sig_type=std_logic lab=AGND}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {port route out of the cell} 1390 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 500 0 0 {name=Cw5 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l117 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {summing node} 1810 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 500 0 0 {name=Cw6 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2140 470 0 0 {name=l119 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2140 530 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {feedback resistor end} 2230 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 500 0 0 {name=Cw7 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2560 470 0 0 {name=l121 sig_type=std_logic lab=RF0}
C {devices/lab_pin.sym} 2560 530 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {feedback resistor end} 2650 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2980 500 0 0 {name=Cw8 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2980 470 0 0 {name=l123 sig_type=std_logic lab=RF6}
C {devices/lab_pin.sym} 2980 530 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {feedback resistor end} 3070 492 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 660 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 40 630 0 0 {name=l125 sig_type=std_logic lab=RIND}
C {devices/lab_pin.sym} 40 690 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {internal node} 130 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 660 0 0 {name=Cw10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 630 0 0 {name=l127 sig_type=std_logic lab=RF6M}
C {devices/lab_pin.sym} 460 690 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {internal node} 550 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 660 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 630 0 0 {name=l129 sig_type=std_logic lab=RCC}
C {devices/lab_pin.sym} 880 690 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {internal node} 970 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 660 0 0 {name=Cw12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l131 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {internal node} 1390 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 660 0 0 {name=Cw13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l133 sig_type=std_logic lab=SEL6B}
C {devices/lab_pin.sym} 1720 690 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {internal node} 1810 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 660 0 0 {name=Cw14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2140 630 0 0 {name=l135 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 2140 690 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {internal node} 2230 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 660 0 0 {name=Cw15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2560 630 0 0 {name=l137 sig_type=std_logic lab=LA}
C {devices/lab_pin.sym} 2560 690 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {internal node} 2650 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2980 660 0 0 {name=Cw16 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2980 630 0 0 {name=l139 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 2980 690 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {internal node} 3070 652 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 820 0 0 {name=Cw17 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 40 790 0 0 {name=l141 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 40 850 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {internal node} 130 812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 820 0 0 {name=Cw18 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 790 0 0 {name=l143 sig_type=std_logic lab=LF}
C {devices/lab_pin.sym} 460 850 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {internal node} 550 812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 820 0 0 {name=Cw19 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 790 0 0 {name=l145 sig_type=std_logic lab=LC}
C {devices/lab_pin.sym} 880 850 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {internal node} 970 812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 820 0 0 {name=Cw20 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 790 0 0 {name=l147 sig_type=std_logic lab=LD}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {internal node} 1390 812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 820 0 0 {name=Cw21 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l149 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 1720 850 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {internal node} 1810 812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 820 0 0 {name=Cw22 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2140 790 0 0 {name=l151 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 2140 850 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {internal node} 2230 812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 820 0 0 {name=Cw23 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2560 790 0 0 {name=l153 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 2560 850 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {internal node} 2650 812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2980 820 0 0 {name=Cw24 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2980 790 0 0 {name=l155 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 2980 850 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {internal node} 3070 812 0 0 0.2 0.2 {}
