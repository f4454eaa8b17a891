=========================
JABOT design review table
=========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Nine faults were found and fixed in the plan. A
second reading found one more case, later reviews added rows 11 to 18,
a reading of the layout plan rows 19 to 21, a review that tried the
driver outside its benches' conditions rows 22 to 27, and a review of the
drawn cells' checks, the model's guards and the records rows 28 to 32. The
table below gives each failing case, its severity, the fix or the reason for
none, and the run or test that covers it. "Pending" means the covering run
does not exist yet, and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Idle 20 nF loop, 0 dB range, typical: gate-node and load poles form a
       pair near 1.3 MHz, and the phase read at the first 0 dB crossing
       hides it.
     - high
     - Cm2 returns through the second stage's cascode node (Ahuja), and a
       1.4 k rppd and 140 pF cmim network from SUM to AGND raises the noise
       gain above a few hundred kHz. Cm1 is split between OUT1 and the
       input stage's cascode node, and OUT1 carries a damping RC
       (doc/failures.rst, note 20).
     - phase_margin (lowest over every 0 dB crossing), gain_margin,
       step_20n and step_20n_ringing
   * - 2
     - PSRR of 54 dB with Cm1 in plain Miller, 0 dB range, 1 kHz, slow
       corner.
     - high
     - 23.4 pF of the 39 pF Cm1 returns through CASP, so OUT1 follows VSS
       for that share; 63.96 dB at the slow corner (doc/failures.rst,
       note 20).
     - psrr_positive, psrr_negative; the model's psrr_20k stretch row
       (37.0 dB at slow, printed unmet)
   * - 3
     - THD budget used the wrong loop gain and only the third harmonic.
     - high
     - Noise-gain shaping raises the audio-band loop gain; the class-AB
       loop keeps the idle device conducting.
     - thd at every corner; outstage_open_loop_thd (the output stage's
       open-loop transfer); the model's per-harmonic THD and model_thd
       (the range switches set the THD, doc/failures.rst, note 28)
   * - 4
     - Input offset sigma of 1.3 mV fails the 30-sample run one time in four.
     - medium
     - PMOS input pair of 288 um2 each and NMOS load of 320 um2 each.
     - offset (30 samples), offset_bias_state
   * - 5
     - The dummy switch cancels the switch resistance in the 0 dB range only.
     - medium
     - The 0 dB switch equals the dummy and the +6 dB switch is half of it,
       built from equal 4 um fingers.
     - function and gain_error in both ranges at every corner
   * - 6
     - Rails 3.6 V apart exceed the 3.3 V sg13_hv rating at the fast corner.
     - medium
     - Protection devices whose gates sit at AGND (the GAIN receiver of
       row 24 keeps its devices within 3.3 V); output pair at L = 0.5 um.
     - device_vgs, device_vds, device_vgd at the fast corner from power-up
       with an overloaded input, and the _clip rows in overload alone;
       all met since the power sequence (row 34)
   * - 7
     - Phase margin and start-up runs missed their worst cases.
     - medium
     - The loop bench holds OUT at iload x 32 ohm by a DC input and fails
       a run more than 50 mV off; the idle 20 nF loop runs over ten
       mismatch samples at the slow corner; start-up also runs with the
       negative rail one ramp behind; the crossings run takes ss at 85 C
       and the passives against the transistors.
     - phase_margin at +-25 mA, mismatch_loop, startup_skew,
       startup_skew_quiet, make crossings (doc/crossings.rst)
   * - 8
     - The current sensor cannot take A from 1 at idle to 0.1 at 25 mA.
     - medium
     - The sensor subtracts a 1.4 uA threshold, three times the idle
       replica current at every corner, so the shunt MOS resistor stays
       off at idle and A falls from 1 mA on; A is 1.00 at idle, 0.52 to
       0.74 at 2.5 mA and 0.52 at 25 mA at typical. Held at 1, the 20 nF
       loop at -25 mA loses its margin at every corner.
     - adjustment_idle, adjustment_full, phase_margin_mid,
       phase_margin_fixed_a, the planted fault sensor_replica_wide;
       make afactor for the curve
   * - 9
     - The CPU estimate was about half the real count.
     - medium
     - The offset comes from an operating point per sample, and no
       operating point needs the transient fallback (doc/failures.rst,
       note 19), so the whole sign-off run takes about 95 s on 8 cores.
     - .ci/run prints the wall time of each sign-off run
   * - 10
     - The substrate is at VSS while the DSP beside JABOT ties it to AGND,
       so the two sets of taps short AGND to VSS on the chip.
     - high
     - Every NMOS sits in an isolated p-well at VSS; the top cell has a
       SUB port; the wells' isolbox junctions sit in the levels above the
       leaves, sized from each leaf's NMOS area until it is drawn; every
       rppd body is on SUB.
     - substrate_current (30 nA after the rail ramp at the fast corner)

A review of the landed driver ran held-current steps, read the netlists and
timed a fresh-clone CI run. Its findings, the mends and the covering rows are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 11
     - 1 nF with 2.5 to 8 mA held at OUT oscillates at 13 to 15 MHz at every
       corner, while the main-loop bench reads 48 to 63 degrees.
     - high
     - Sensor threshold lowered to 1.4 uA with narrow diodes, so A falls
       from 1 mA on; Cm1 split and OUT1 damped; the MOS capacitor node
       bled to D (doc/failures.rst, notes 17, 18 and 20). Local return
       ratios are recorded by make local.
     - held_step_1n_before, held_step_1n_after, held_step_20n_before,
       held_step_20n_after at every corner; make stability
       (doc/stability.rst)
   * - 12
     - psrr_negative 56.0 dB at the slow corner.
     - high
     - Ahuja share of Cm1 through CASP: 63.96 dB at slow.
     - psrr_negative
   * - 13
     - Gain margin 7.9 dB at slow, 20 nF, 25 mA sunk.
     - medium
     - Damping RC at OUT1 and the new Cm1 branches: 10.3 dB then, on
       schematic netlists; 10.03 dB in the sign-off run on commit 28625bd.
     - gain_margin
   * - 14
     - The 25 mA loop ran with OUT near AGND, not at the receiver's 0.8 V.
     - medium
     - Loop, adjustment-factor, held-step and local-loop benches hold OUT
       at iload x 32 ohm by a DC input; a state more than 50 mV off stops
       the run. No bench forces the current any more.
     - phase_margin at +-25 mA, gain_margin, adjustment_full
   * - 15
     - Slow-corner operating points end in the transient fallback; CI
       near 30 minutes.
     - medium
     - Latch-free level shifter and bleed at the MOS capacitor node; the
       extra simulator options and node guesses removed; the
       adjustment-factor curve moved to make afactor.
     - .ci/run prints the wall time; signoff notes any fallback
   * - 16
     - NMOS taps tie the DSP's AGND substrate to VSS.
     - high
     - As row 10.
     - substrate_current
   * - 17
     - device_vds 3.47 V and device_vgd 3.39 V at the fast corner.
     - medium
     - Cascodes at AGND on MTH, MB4 and MB5, and shunts to AGND at the
       unused feedback switch ends (doc/failures.rst, note 26):
       device_vgd read 3.15 V on the bench's 1 us grid. The output pair
       stayed at 3.39 V while the output clipped, until the clipping clamp
       of row 25; at power-up both rows now miss (row 26).
     - device_vds and device_vgd (met since row 34), device_vds_clip
   * - 18
     - Size comments of MI2, MC2, MN2 and MN4 gave half the widths.
     - low
     - Corrected.
     - reading the schematic
   * - 19
     - An isolbox in a drawn cell's schematic has no layout device, since
       Magic extracts none, so LVS fails.
     - medium
     - The drawn cells hold only their wells and taps; the isolbox
       junctions stay in spice/jabot_amp.spice, sized as the drawn buried
       layers.
     - lvs of both drawn cells, tests/test_wells.py
   * - 20
     - The sensor's own row, read with VRES1 where the diodes MD1 and MD2
       take the whole current, reads near zero whatever the replicas do.
     - medium
     - The bench holds VRES1 at VDD, where the diodes and MTH conduct
       nothing and the mirrors stay saturated.
     - sums_both_devices
   * - 21
     - A drawn cell's bench that holds another project cell, which has no
       layout, fails its row.
     - medium
     - Each bench holds its cell alone; biases, gate voltages and held
       outputs come from kit devices and bench sources.
     - dc_gain_unchanged, sums_both_devices
   * - 22
     - make demo on a fresh clone stopped at once: the demo and the other
       targets that simulate the driver did not build the layout that the
       benches use.
     - medium
     - Every target that simulates the driver depends on the netlists and
       the layout, and .ci/run runs make demo on its clean checkout before
       make check.
     - .ci/run on a fresh clone with an empty HOME
   * - 23
     - +6 dB range, 32 ohm || 20 nF, idle, ff at 85 C with +-1.5 V and bcs
       passives: 45.04 deg, and 44.16 deg to 46.36 deg over ten mismatch
       samples; no row ran the +6 dB range there.
     - high
     - The noise-gain resistor switches with the range, so the +6 dB
       crossover no longer sits at the lag-lead's greatest phase lag; the
       fourth corner fast_low runs every row without a corner list
       (doc/failures.rst, notes 33 and 35). 53.6 deg there, and 50.4 deg
       at worst in the 0 dB range (sign-off run on commit 28625bd).
     - phase_margin and phase_margin_aim at four corners, mismatch_loop
       in both ranges at slow and fast_low (3 of 40 runs pending, notes
       36 and 39), held_step rows in both ranges, make crossings and make
       stability in both ranges
   * - 24
     - GAIN at 1.0 V read as low at the fast corner (gain error 50 %), and
       the level shifter drew 8 uA to 54 uA from a high GAIN level.
     - high
     - A receiver referred to AGND with current-starved stages: trip 0.55 V
       to 0.70 V at the four corners, under 0.6 uA at any level
       (doc/failures.rst, notes 30 and 31).
     - gain_error_pin_high, gain_error_pin_low,
       quiescent_current_gain_high, the receiver bench
   * - 25
     - In overload OUT came within 0.21 V of a rail, and the off output
       device saw 3.39 V at the fast corner.
     - high
     - The clipping clamp jabot_clamp feeds the noise-gain node RCC
       through 2 kohm once OUT passes about 1.15 V (doc/failures.rst,
       note 34): 0.50 V of headroom and 3.09 V at worst in overload
       (sign-off run on commit 28625bd); recovery 4.05 us at slow against
       the own 2 us row, open (note 61, recover bench on commit dfb7fbd).
     - clip_headroom, device_vds_clip, device_vgd_clip, device_vgs_clip,
       recovery, recovery_ringing, clamp_leakage, clamp_hard_limit,
       clamp_hard_limit_negative; thd and the margins with the clamp in
   * - 26
     - The device-voltage bench stepped 1 us through a 1 us rail ramp, so
       its pass of device_vgd was an artefact of its grid.
     - medium
     - 2 ns steps through the first 20 us on raw points, and an overload
       run of its own (doc/failures.rst, note 32). device_vds and
       device_vgd now miss at power-up, 3.37 V and 3.33 V at fast, until
       the power-sequencing mode holds the output quiet.
     - device_vds and device_vgd (met since row 34), the _clip rows,
       tests/test_devvolt.py
   * - 27
     - The README, the datasheet and this table gave the figures of the
       three-corner driver.
     - low
     - Refreshed from the sign-off run on commit 28625bd; each figure
       names its run.
     - reading the README, doc/datasheet.rst and this table
   * - 28
     - The sensor's sums_both_devices was never run with mismatch: 2.4 % to
       22.0 % over twenty samples at fast, with replicas of 0.35 um2 and
       1.0 um2 of gate.
     - high
     - Replicas of 4 um2 and 4.35 um2 at the output devices' length; the
       NMOS replica gets its own cascode and a 5:2 mirror into MM1
       (doc/failures.rst, note 37). 8.17 % at worst over twenty samples.
     - sums_both_devices_mismatch at every corner of the sensor's
       configuration; sensor_replica_wide remade, caught by idle_level and
       sensor_idle_level (note 38)
   * - 29
     - The drawn cells' rows could hardly fail: the stage-2 row reads
       1.5e-7 dB by construction, and the sensor bench never let the
       threshold conduct.
     - medium
     - Own rows that a changed cell fails; the 1:8 mirror built from one
       2/1 finger with the diode drawn both ways.
     - diversion_1meg, mirror_ratio, threshold_over_idle, idle_level;
       known limit: diversion_1meg barely sees M21's width (note 37)
   * - 30
     - The model passed a flipped Ahuja sign and a flipped gm1, counted the
       gate-to-OUT capacitance twice, and drove its THD run to another
       level than the transistors'.
     - high
     - Known-answer tests with fourteen planted bugs, refusal of a wrong
       gm1 sign or an unstable loop, the capacitance counted once, one
       source level for both THD runs, and the cascode nodes driven from
       their stages (doc/failures.rst, notes 40 to 43).
     - tests/test_model.py, model_psrr_error, model_pm_error, model_thd
   * - 31
     - Records disagreed with the runs they named, claimed pending rows
       that were not pending, and the datasheet hid the verdict.
     - medium
     - Figures refreshed from the runs they name; failure notes say where a
       later note mended a pending item; the datasheet prints each verdict,
       the open rows with their reasons, mismatch statistics and operating
       notes, and counts sunk current positive; sweeps count every failed
       run with project paths and draw only loads that differ; the layout
       plot carries cell names and a scale.
     - reading the README, doc/datasheet.rst, doc/sweeps.rst and this table
   * - 32
     - The clipping clamp's soft knee bends the output at 1.0 V peak, 1.9 dB
       above full scale (-74.7 dB in the +6 dB range), where the model has
       no clamp.
     - low
     - Recorded (doc/failures.rst, note 44); thd at full scale is as before.
     - make sweeps
   * - 33
     - Power-up click: with the rails ramped from 0 V and IN at AGND, the
       output swung hundreds of mV at the receiver before the bias was up,
       and releasing the output devices' gates with OUT held lifted OUT by
       137 mV at typical, because the input stage had wound up while the
       gates were held (doc/failures.rst, notes 47 and 54).
     - high
     - An EN pin and a sequencer in the 1.2 V digital domain: the bias
       starts with the gates and OUT held, the input stage's output is
       parked at a replica of its working point while the gates are held,
       the gate holds let go gradually, and OUT is released into the
       closed loop; power-down runs the same steps backwards.
     - pop_up and pop_down on the mixed-signal bench at every corner;
       click_up and click_down on the hold bench; sequencer_failures
   * - 34
     - Power-up stress: held states and bias-off levels put the 3.6 V rail
       span of the fast corner across single devices (the floating class-AB
       pair, the bias generator's MB2 and MS3, the class-AB bias sinks, the
       sensor's MP2), bare stack nodes left the rails in the ramp (MS1A at
       4.66 V), and M21 saw 3.49 V at the end of the rail ramp (notes 46 to
       53 and 55).
     - high
     - Series devices and cascodes with their gates at AGND in each held
       path, the start-up chain switched at its foot, keepers on the hold
       cell's stack nodes, a mirror cascode in the sensor and a diode from D
       to Y in the second stage.
     - device_vgs, device_vds and device_vgd on the devvolt bench, which
       plays the sequence from rails at 0 V; sequence_vgs, sequence_vds and
       sequence_vgd on the mixed-signal bench; powerdown_current
   * - 35
     - Power-down stress: the mixed-signal run, the first bench to hold the
       power-down and the re-enable, read 3.58 V from gate to drain on the
       bias enable's MES and 3.31 V from drain to source on the shifters'
       down-latch stack at fast, and then 3.2992 V on the OUT hold's MROS
       (doc/failures.rst, note 60).
     - high
     - A cascode at AGND under MES, one-device pull-downs in the shifters'
       down latch, and a weaker OUT-hold pull-up MROU.
     - sequence_vgs, sequence_vds and sequence_vgd on the mixed-signal bench
       at every corner
   * - 36
     - With current sourced by the PMOS output device, ngspice's gmin and
       source stepping fail and the transient fallback ends off target, so
       loop, afactor and held-step runs lose their figures (doc/failures.rst,
       note 56).
     - high
     - Open: traced to a loop that exists only along the homotopy's path,
       through the sensor and the MOS resistor M21; three recorded attempts
       left it, and the mend at the cause redraws the second stage's
       damping branch.
     - phase_margin, gain_margin, phase_margin_mid, adjustment_full,
       mismatch_loop, held_step_1n_before and held_step_20n_before, all in
       signoff/pending
   * - 37
     - The untrimmed offset shows as a click: once the gates let go, the
       loop takes OUT to its own offset, which the OUT hold's tens of ohm
       do not stop, so over ten mismatch samples at tt the click at the
       gate release reads 0.10 mV to 2.00 mV, 6 of them above 1 mV
       (doc/sequence.rst, section 3).
     - medium
     - Open: the offset calibration of the specification's next release
       trims the offset while OUT is held; it stands in signoff/pending as
       not built.
     - release_step over ten mismatch samples at tt, whose run folders
       print each sample's clicks; the pop and click rows run on nominal
       devices
   * - 38
     - VDDD and EN high while the rails ramp over 1 ms: the sequence starts
       on rising rails, and the power-up click fails 1 mV (note 62).
     - medium
     - EN must stay low until the rails are up; documented.
     - No bench
