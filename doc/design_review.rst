=========================
JABOT design review table
=========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Nine faults were found and fixed in the plan. A
second reading found one more case. The table below gives each failing case,
its severity, the fix or the reason for none, and the run or test that covers
it. "Pending" means the covering run does not exist yet, and the case stands
in signoff/pending.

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
       3 k rppd and 70 pF cmim network from SUM to AGND raises the noise
       gain above a few hundred kHz. Cm1 could not be returned through a
       cascode node (doc/failures.rst, note 4).
     - phase_margin (lowest over every 0 dB crossing), gain_margin,
       step_20n and step_20n_ringing
   * - 2
     - PSRR of 54 dB with Cm1 in plain Miller, 0 dB range, 1 kHz, slow
       corner.
     - high
     - Not fixed: Cm1 is plain Miller (doc/failures.rst, notes 4 and 13),
       and psrr_negative reads 56.0 dB at the slow corner.
     - psrr_positive, psrr_negative; the model's psrr_20k is pending
   * - 3
     - THD budget used the wrong loop gain and only the third harmonic.
     - high
     - Noise-gain shaping raises the audio-band loop gain; the class-AB
       loop keeps the idle device conducting.
     - thd at every corner; outstage_open_loop_thd (the output stage's
       open-loop transfer); the model's per-harmonic THD is pending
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
     - Level shifter with protection devices whose gates sit at AGND;
       output pair at L = 0.5 um.
     - device_vgs, device_vds, device_vgd at the fast corner from power-up
       with an overloaded input; device_vds and device_vgd are pending
   * - 7
     - Phase margin and start-up runs missed their worst cases.
     - medium
     - The loop bench forces the output current; the idle 20 nF loop runs
       over ten mismatch samples at the slow corner; start-up also runs
       with the negative rail one ramp behind. The case with OUT at
       iload x 32 ohm does not converge and is pending.
     - phase_margin at +-25 mA, mismatch_loop, startup_skew,
       startup_skew_quiet; loop_at_load_voltage is pending
   * - 8
     - The current sensor cannot take A from 1 at idle to 0.1 at 25 mA.
     - medium
     - The sensor subtracts a 10 uA threshold current, larger than the idle
       replica current, so the shunt MOS resistor stays off at idle; A is
       1.00 at idle and 0.51 at 25 mA at typical. Held at 1, the 20 nF
       loop at -25 mA loses its margin at every corner.
     - adjustment_idle, adjustment_full, adjustment_curve,
       phase_margin_mid, phase_margin_fixed_a
   * - 9
     - The CPU estimate was about half the real count.
     - medium
     - The offset comes from an operating point per sample.
     - .ci/run prints the wall time of each sign-off run
   * - 10
     - The substrate is at VSS while the DSP beside JABOT ties it to AGND,
       so the two sets of taps short AGND to VSS on the chip.
     - high
     - Not built yet: NMOS devices are to sit in isolated p-wells tied to
       VSS, with a separate substrate port at the DSP's ground and the well
       junctions in schematic, layout and extraction.
     - pending
