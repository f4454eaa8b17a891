* ============================================================================
* jabot.spice   JABOT receiver driver top cell
* ============================================================================

.include jabot_amp.spice

* isolated p-well of the switches and level shifter
.subckt jabot_feedback_well VDD VSS SUB
xwell  VSS VDD SUB  isolbox  l=24u w=24u
.ends jabot_feedback_well

.subckt jabot IN OUT GAIN AGND VDD VSS SUB

xamp            SUM AGND OUT AGND VDD VSS SUB         jabot_amp
xfeedback       IN SUM OUT GAIN VDD VSS AGND SUB      jabot_feedback
xfeedback_well  VDD VSS SUB                           jabot_feedback_well

.ends jabot
