* ============================================================================
* jabot_amp.spice   three-stage nested Miller amplifier
* ============================================================================

* Isolated p-wells of the leaf cells, which hold every NMOS body at VSS inside
* an n-well ring and buried layer at VDD, over the chip's substrate SUB. Each
* box is sized from its cell's NMOS area until the cell is drawn.
.subckt jabot_amp_wells VDD VSS SUB
xwell_bias    VSS VDD SUB    isolbox  l=32u w=32u
xwell_input   VSS VDD SUB    isolbox  l=44u w=44u
xwell_stage2  VSS VDD SUB    isolbox  l=64u w=64u
xwell_output  VSS VDD SUB    isolbox  l=48u w=48u
xwell_sense   VSS VDD SUB    isolbox  l=12u w=12u
.ends jabot_amp_wells

.subckt jabot_amp INM INP OUT AGND VDD VSS SUB

* bias
xbias    VDD VSS AGND VBP VBN VCP VCN SUB                  jabot_bias

* signal path
xinput   INM INP OUT1 CASP VBP VCP VCN VDD VSS SUB         jabot_input
xstage2  OUT1 GP GN CASN VRES1 VBP VBN VCN VDD VSS         jabot_stage2
xoutput  GP GN OUT VBP VBN VDD VSS                         jabot_output

* dynamic transconductance control
xsense   GP GN VRES1 VBP VBN VDD VSS AGND                  jabot_sense

* compensation
xcomp    OUT1 CASP CASN OUT VSS SUB                        jabot_comp

* wells
xwells   VDD VSS SUB                                       jabot_amp_wells

.ends jabot_amp
