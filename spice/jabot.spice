* ============================================================================
* jabot.spice   JABOT receiver driver top cell
* ============================================================================

.include jabot_amp.spice

* isolated p-wells of the feedback cell: one at VSS for the switches and most
* of the GAIN receiver, and one at AGND for the receiver's NMOS whose sources
* sit at AGND
.subckt jabot_feedback_well VDD VSS SUB AGND
xwell           VSS   VDD SUB  isolbox  l=24u w=24u
xwell_receiver  AGND  VDD SUB  isolbox  l=10u w=10u
.ends jabot_feedback_well

* isolated p-well of the clipping clamp
.subckt jabot_clamp_well VDD VSS SUB
xwell  VSS VDD SUB  isolbox  l=20u w=20u
.ends jabot_clamp_well

* isolated p-well at AGND of the EN receiver
.subckt jabot_enrx_well VDD SUB AGND
xwell  AGND VDD SUB  isolbox  l=8u w=8u
.ends jabot_enrx_well

.subckt jabot IN OUT GAIN EN AGND VDD VSS SUB VDDD ENR BGOOD BIASEN RELG RELO

xamp            SUM AGND OUT AGND VDD VSS SUB VBP VBN VDDD BGOOD BIASEN RELG RELO  jabot_amp
xenrx           EN ENR VDDD AGND                              jabot_enrx
xenrx_well      VDD SUB AGND                                  jabot_enrx_well
xfeedback       IN SUM OUT GAIN VDD VSS AGND SUB VBP VBN RCC  jabot_feedback
xfeedback_well  VDD VSS SUB AGND                              jabot_feedback_well
xclamp          OUT RCC VBP VBN VDD VSS AGND SUB              jabot_clamp
xclamp_well     VDD VSS SUB                                   jabot_clamp_well

.ends jabot
