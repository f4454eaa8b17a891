* ============================================================================
* jabot_amp.spice   three-stage nested Miller amplifier
* ============================================================================

* Isolated p-wells of the leaf cells, which hold every NMOS body at VSS inside
* an n-well ring and buried layer at VDD, over the chip's substrate SUB. The
* drawn cells' boxes are their buried layers as drawn; the others are sized
* from their cells' NMOS area.
.subckt jabot_amp_wells VDD VSS SUB AGND
xwell_bias    VSS VDD SUB    isolbox  l=32u     w=32u
xwell_input   VSS VDD SUB    isolbox  l=44u     w=44u
xwell_stage2  VSS VDD SUB    isolbox  l=106.045u w=77.9u
xwell_output  VSS VDD SUB    isolbox  l=48u     w=48u
xwell_sense   VSS VDD SUB    isolbox  l=81.61u  w=68.04u
xwell_hold    VSS VDD SUB    isolbox  l=40u     w=40u
xwell_shift   VSS VDD SUB    isolbox  l=16u     w=16u
.ends jabot_amp_wells

* isolated p-well at AGND for the NMOS whose sources sit at AGND: the level
* shifters' inputs and the bias-good detector with its inverters on VDDD
.subckt jabot_amp_logic_well VDD SUB AGND
xwell_logic   AGND VDD SUB   isolbox  l=16u     w=16u
.ends jabot_amp_logic_well

.subckt jabot_amp INM INP OUT AGND VDD VSS SUB VBP VBN VDDD BGOOD BIASEN RELG RELO

* sequencer's controls into the driver's domain
xshift_bias  BIASEN VDDD VDD VSS AGND BEH BEL BNH BNL     jabot_shift
xshift_gate  RELG VDDD VDD VSS AGND GUH GUL GDH GDL       jabot_shift
xshift_out   RELO VDDD VDD VSS AGND OUH OUL ODH ODL       jabot_shift

* bias with its enable and bias-good
xbias    VDD VSS AGND VBP VBN VCP VCN SUB BEH BEL BNH BNL VDDD BGOOD  jabot_bias

* signal path
xinput   INM INP OUT1 CASP VBP VCP VCN VDD VSS SUB         jabot_input
xstage2  OUT1 GP GN CASN VRES1 VBN VCN VDD VSS SUB         jabot_stage2
xoutput  GP GN OUT VBP VBN VDD VSS ABP ABN GUH GDH AGND  jabot_output

* gate and output holds
xhold    GP GN ABP ABN OUT GUL GDH OUH ODH OUT1 BNL AGND VDD VSS VBP BEL  jabot_hold

* dynamic transconductance control
xsense   GP GN VRES1 VBP VDD VSS AGND SUB                  jabot_sense

* compensation
xcomp    OUT1 CASP CASN OUT VSS SUB                        jabot_comp

* wells
xwells   VDD VSS SUB AGND                                  jabot_amp_wells
xlogic   VDD SUB AGND                                      jabot_amp_logic_well

.ends jabot_amp
