* ============================================================================
* amp_fixed.spice   amplifier with A held at 1, for comparison runs
* ============================================================================

* No sensor: the shunt MOS resistor's gate sits at VDD, so it stays off.
.subckt jabot_amp_fixed INM INP OUT AGND VDD VSS SUB VBP VBN
* bias enabled and the output released, with no hold: the enable inputs at
* the levels the level shifter gives with BIASEN high, VDDD at 1.2 V
xbias    VDD VSS AGND VBP VBN VCP VCN SUB VDD AGND VDDD VSS VDDD BGOOD  jabot_bias
vvddd_fixed VDDD AGND 1.2
xinput   INM INP OUT1 CASP VBP VCP VCN VDD VSS SUB         jabot_input
xstage2  OUT1 GP GN CASN VDD VBN VCN VDD VSS SUB           jabot_stage2
xoutput  GP GN OUT VBP VBN VDD VSS ABP ABN VDD VDDD AGND  jabot_output
xcomp    OUT1 CASP CASN OUT VSS SUB                        jabot_comp
xwells   VDD VSS SUB AGND                                  jabot_amp_wells
.ends jabot_amp_fixed
