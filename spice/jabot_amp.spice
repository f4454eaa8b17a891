* ============================================================================
* jabot_amp.spice   three-stage nested Miller amplifier
* ============================================================================

* Isolated p-wells of the leaf cells, which hold every NMOS body at VSS inside
* an n-well ring and buried layer at VDD, over the chip's substrate SUB. The
* drawn cells' boxes are their buried layers as drawn; the others are sized
* from their cells' NMOS area.
.subckt jabot_amp_wells VDD VSS SUB
xwell_bias    VSS VDD SUB    isolbox  l=32u     w=32u
xwell_input   VSS VDD SUB    isolbox  l=44u     w=44u
xwell_stage2  VSS VDD SUB    isolbox  l=99.2u   w=77.9u
xwell_output  VSS VDD SUB    isolbox  l=48u     w=48u
xwell_sense   VSS VDD SUB    isolbox  l=66.8u   w=66.5u
.ends jabot_amp_wells

.subckt jabot_amp INM INP OUT AGND VDD VSS SUB VBP VBN

* bias
xbias    VDD VSS AGND VBP VBN VCP VCN SUB                  jabot_bias

* signal path
xinput   INM INP OUT1 CASP VBP VCP VCN VDD VSS SUB         jabot_input
xstage2  OUT1 GP GN CASN VRES1 VBN VCN VDD VSS SUB         jabot_stage2
xoutput  GP GN OUT VBP VBN VDD VSS                         jabot_output

* dynamic transconductance control
xsense   GP GN VRES1 VBP VDD VSS AGND SUB                  jabot_sense

* compensation
xcomp    OUT1 CASP CASN OUT VSS SUB                        jabot_comp

* wells
xwells   VDD VSS SUB                                       jabot_amp_wells

.ends jabot_amp
