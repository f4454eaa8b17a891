* JABOT power sequence with the sequencer's RTL
* ============================================================================
* seqsim.sp      power sequence, driver and sequencer RTL
* ============================================================================

* benches/seqsim.py fills in the dollar fields and runs the deck; times in seconds.

.include ${header}
.include ${netlist}
.include ${driver}
${extra}
.param gain = ${gain}
.param vin_peak = {0.8 * 1.02329 / (1 + gain)}

* rails and GAIN pin from 0 V in ${ramp}; digital supply from the start
vdd    vdd      0  pwl(0 0 ${ramp} {vdd})
vss    vss      0  pwl(0 0 ${ramp} {vneg})
vgain  gain_pin 0  pwl(0 0 ${ramp} {gain * vdd})
vvddd  vddd     0  ${vddd}
vsub   sub      0  0

* 1 kHz full-scale tone in whole periods from ${tone_on} to ${tone_off}: the
* second source cancels the first from ${tone_off}
vtone  src  tail  sin(0 {vin_peak} 1k ${tone_on})
vcancel tail 0    sin(0 {-vin_peak} 1k ${tone_off})
rsrc   src  in    100

* EN through 100 ohm, low from ${en_low} to ${en_high}
ven    en_drive 0  pwl(0 ${vddd} ${en_low} ${vddd} ${en_low_end} 0
+                      ${en_high} 0 ${en_high_end} ${vddd})
ren    en_drive en 100

xdut   in out gain_pin en 0 vdd vss sub vddd enr bgood biasen relg relo jabot

* receiver
rload  out 0 32
cload  out 0 ${cload}

* reset, low for the first ${reset_cycles} cycles
vrst   rst_n 0  pwl(0 0 ${reset_end} 0 ${reset_end_edge} ${vddd})

* ----------------------------------------------------------------------------
* Sequencer: one input vector and one output vector, in the wrapper's order
* ----------------------------------------------------------------------------
* The clock reaches no analog node, so it is a digital oscillator with the
* cell's edge as delay: an analog clock's corners would be breakpoints, and
* the steps that restart after each would add a third to the run's points.
aclock  0 d_clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[${clock_hz} ${clock_hz}]
+                  duty_cycle=0.5 init_phase=180 rise_delay=${edge} fall_delay=${edge}

abridge_in  [rst_n enr bgood] [d_rst_n d_en d_bias_good] seq_in
.model seq_in adc_bridge in_low=${threshold} in_high=${threshold}

asequencer  [d_clk d_rst_n d_en d_bias_good]
+           [d_bias_en d_gate_release d_out_release d_ready] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["${vvp}"] delay=${clock_to_output}

abridge_out [d_bias_en d_gate_release d_out_release d_ready]
+           [biasen_cell relg_cell relo_cell ready] seq_out
.model seq_out dac_bridge out_low=0 out_high=${vddd} t_rise=${edge} t_fall=${edge}

* output resistance of a standard cell's output
rbiasen  biasen_cell biasen ${cell_ohm}
rrelg    relg_cell   relg   ${cell_ohm}
rrelo    relo_cell   relo   ${cell_ohm}
rready   ready       0      1meg

* time steps of at most ${tstep} where the rails and EN move
${step_limiter}

.control
set filetype=binary
* XSPICE devices make ngspice cut trtol from 7 to 1; keep the value of the
* analog benches
set xtrtol=7
${saves}
tran ${tstep} ${stop} 0 ${tmax} uic
write ${raw}
.endc

.end
