* ============================================================================
* jabot.spice   JABOT receiver driver top cell
* ============================================================================

.include jabot_amp.spice

.subckt jabot IN OUT GAIN AGND VDD VSS

xamp       SUM AGND OUT AGND VDD VSS              jabot_amp
xfeedback  IN SUM OUT GAIN VDD VSS AGND           jabot_feedback

.ends jabot
