* ============================================================================
* jabot_amp.spice   three-stage nested Miller amplifier
* ============================================================================

.subckt jabot_amp INM INP OUT AGND VDD VSS

* bias
xbias    VDD VSS AGND VBP VBN VCP VCN                 jabot_bias

* signal path
xinput   INM INP OUT1 CASP VBP VCP VCN VDD VSS        jabot_input
xstage2  OUT1 GP GN CASN VRES1 VBP VBN VCN VDD VSS    jabot_stage2
xoutput  GP GN OUT VBP VBN VDD VSS                    jabot_output

* dynamic transconductance control
xsense   GP GN VRES1 VBP VBN VDD VSS AGND             jabot_sense

* compensation
xcomp    OUT1 CASP CASN OUT VSS                       jabot_comp

.ends jabot_amp
