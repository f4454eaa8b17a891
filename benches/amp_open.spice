* ============================================================================
* amp_open.spice   amplifier with the Miller branches brought out
* ============================================================================

* The three branches of jabot_comp return to OUT1, CASP and CASN through the
* zero-volt sources of a local-loop bench, which breaks them there.
.subckt jabot_amp_open INM INP OUT AGND VDD VSS SUB OUT1 OUT1_RET CASP CASP_RET CASN CASN_RET VBP VBN
* bias enabled and the output released, with no hold: the enable inputs at
* the levels the level shifter gives with BIASEN high, VDDD at 1.2 V
xbias    VDD VSS AGND VBP VBN VCP VCN SUB VDD AGND VDDD VSS VDDD BGOOD  jabot_bias
vvddd_fixed VDDD AGND 1.2
xinput   INM INP OUT1 CASP VBP VCP VCN VDD VSS SUB         jabot_input
xstage2  OUT1 GP GN CASN VRES1 VBN VCN VDD VSS SUB         jabot_stage2
xoutput  GP GN OUT VBP VBN VDD VSS ABP ABN VDD VDDD AGND  jabot_output
xsense   GP GN VRES1 VBP VDD VSS AGND SUB                  jabot_sense
xcomp    OUT1_RET CASP_RET CASN_RET OUT VSS SUB            jabot_comp
xwells   VDD VSS SUB AGND                                  jabot_amp_wells
.ends jabot_amp_open
