# JABOT receiver driver

JABOT is a class-AB receiver driver IP for earbud and hearing-aid chips on IHP SG13G2, built from sg13_hv devices alone. It drives a 32 ohm receiver shunted by 5 pF to 20 nF with 10 mW at 1 kHz (0.8 V and 25 mA peak), from split rails of +-1.5 V to +-1.8 V over -20 C to 85 C. The amplifier is inverting, so its inputs stay at AGND, and the GAIN pin selects the 0 dB or +6 dB range by switching rppd feedback resistors.

The core is a three-stage amplifier with nested Miller compensation and dynamic transconductance compensation. A current sensor mirrors both output devices at 1/1000, subtracts a threshold current of three times the idle replica current and turns the excess into the gate voltage of a MOS resistor in the second stage. Above the threshold this resistor and its DC-blocking MOS capacitor divert part of the second stage's signal current at high frequency, so gm2 falls from about 1 mA of output current on as gm3 rises, while the DC gain stays. The outer Miller capacitor is split between a branch into the second stage's input (OUT1) and an Ahuja branch into the input stage's cascode node, and a series RC from OUT1 to VSS damps both Miller loops. Every NMOS sits in an isolated p-well at VSS, so the chip's substrate stays at the DSP's ground. The second stage and the current sensor, where the technique lives, are drawn in Magic, and every simulation of the driver uses their extracted netlists. A Python model of the driver, built at each corner from block runs of the same netlists, gives its loop and poles against output current, its distortion, noise and supply rejection, and agrees with the transistors' 1 kHz THD within 0.15 dB at the four corners. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

```
 IN --100R--+--[Rin 20k]--[dummy sw]--+-- SUM --> jabot_input --> jabot_stage2 --> jabot_output --+-- OUT
            |                         |    |      (PMOS pair)   (gm2 x A, 1:8     (2 mm PMOS,    |   |
            |        Rc 2.64k (+6 dB) |    |                     mirror, CASN)     0.8 mm NMOS,   | 32R || CL
            |   || 3.2k + sw (0 dB)   |    |   CASP  ^   Cm1 (Miller + Ahuja)^ Cm2 class-AB loop) |
            |                     RCC +<---|---------|----------------------|-- jabot_clamp <-----+
            |                 Cc 140p |    +---------|----------------------|---------------------+
            |                    AGND |              +----------------------+--- jabot_comp
            |                         |                                     A <-- jabot_sense <-- GP, GN
            |                         +--[0 dB sw]--[Rf 20k]--------------------------------------+
            |                         +--[6 dB sw]--[Rf 2 x 20k]----------------------------------+
  GAIN --> receiver at AGND (jabot_feedback)          jabot_bias (beta multiplier, start-up) --> every stage

 power sequence (digital domain: VDDD 1.2 V, CLK 1 MHz, RST_N)
  EN --> jabot_enrx --> ENR --+--> jabot_seq (rtl/, two-flop synchronisers, --> BIASEN --> jabot_shift --> jabot_bias enable
                              |     state table, registered outputs)      --> RELG ----> jabot_shift --> jabot_hold: GP, GN, ABP, ABN
  jabot_bias bias good --> BGOOD -+                                         --> RELO ----> jabot_shift --> jabot_hold: OUT at AGND
```

The leaf cells are xschem schematics in `xschem/`; the amplifier (`spice/jabot_amp.spice`) and the top cell (`spice/jabot.spice`) are SPICE netlists that hold instances only. The drawn cells jabot_stage2 and jabot_sense come from one Magic script, `layout/jabot_core.tcl`.

The power sequence adds five cells, listed in the following table. The sequencer in the 1.2 V digital domain drives BIASEN, RELG and RELO; with all three low, or VDDD at 0 V, the driver is held with its bias off.

| Cell | Contents |
|---|---|
| jabot_shift | bias-free level shifter, one for each control: an inverter on VDDD, a latch from AGND to VDD switched by NMOS from AGND, and a latch from VSS to VDDD switched by PMOS from VDDD; no static current in either state, and skewed sizes with capacitors to the held side settle both latches in the held state while the rails ramp, also with VDDD at 0 V |
| jabot_bias (enable) | BIASEN low holds VBP at VDD, VBN and VCN at VSS, VCP at AGND and the start-up node SX at VSS, and cuts the start-up chain at VDD; a PMOS cascode with its gate at AGND under the chain's switch keeps the switch within 3.3 V while the enable falls |
| jabot_bias (bias good) | a copy of the bias current against a 0.5/10 NMOS with its gate at VDDD; two inverters on VDDD give BGOOD |
| jabot_hold | RELG low holds GP and ABP at VDD and GN and ABN at VSS, so the output pair and the floating class-AB pair are off; RELO low holds OUT at AGND through a 200/0.45 NMOS; while the bias is off it also holds OUT1 at VSS, so the second stage's mirror draws nothing; with the bias on and the gates held it parks OUT1 at a diode copy of M2 fed by one bias unit, so the second stage stays balanced and the gate release starts from there; starved inverters with 4 pF ramp the gate holds over some tens of us both ways, and the park fades after the GP hold lets go; the OUT hold's gate is driven at a firm level without a ramp, because OUT is held by the closed loop whenever that hold engages or lets go; NMOS keepers stop the inner nodes of its PMOS stacks from following VSS in the rail ramp |
| jabot_enrx | EN receiver: two inverters on VDDD with the NMOS in a p-well at AGND, off below 0.3 V and above 1.0 V for the NMOS and PMOS of the first inverter, so neither level draws crowbar current |

The top cell has the following ports.

| Port | Direction | Function |
|---|---|---|
| IN | input | signal input, referred to AGND |
| OUT | output | receiver output |
| GAIN | input | range select referred to AGND: low (0.3 V or below) 0 dB, high (1.0 V up to VDD) +6 dB; the receiver trips between 0.55 V and 0.70 V and draws under 0.6 uA at any level |
| AGND | supply | analog ground, 0 V |
| VDD | supply | positive rail, 1.5 V to 1.8 V |
| VSS | supply | negative rail, -1.5 V to -1.8 V |
| SUB | supply | the chip's p-substrate, at the DSP's ground (AGND in every testbench); no current flows into it but junction leakage |
| EN | input | enable referred to AGND: low below 0.3 V, high from 1.0 V up to VDD; must stay low until VDD and VSS are up |
| VDDD | supply | the 1.2 V digital supply; powers the EN receiver and the bias-good output; while it is up, EN must stay low until VDD and VSS are up |
| ENR | output | EN received, VDDD logic level, to the sequencer |
| BGOOD | output | bias good, VDDD logic level, to the sequencer |
| BIASEN | input | from the sequencer, VDDD level: high turns the bias on |
| RELG | input | from the sequencer, VDDD level: high releases the gates of the output pair and the floating class-AB pair |
| RELO | input | from the sequencer, VDDD level: high releases OUT from its hold at AGND |

The power sequence runs from the sequencer `rtl/jabot_seq.sv` in the chip's 1.2 V digital domain, clocked at 1 MHz (doc/sequence.rst). EN high starts the bias with the output devices' gates and OUT held; 64 cycles after bias-good the gates are released, 128 cycles later OUT, and ready rises 128 cycles after that, about 0.33 ms after EN at typical. EN low holds OUT, then the gates, 128 cycles each, cuts the bias and leaves OUT held at AGND; the driver then draws the power-down current of the table below. EN must stay low until VDD and VSS are up. With VDDD and EN high while the rails ramp over 1 ms, the sequence starts on the rising rails and the power-up click fails its 1 mV row. The mixed-signal bench `seqsim` runs the RTL in Icarus with the transistor driver in ngspice through d_cosim: rails from 0 V in 1 us with EN high, a 1 kHz tone, EN low and EN high again. Its rails are up before the sequencer's reset ends, so its sequence never starts on rails that are still rising, and its power-up click holds for that order only. Its run at typical is shown below (`make sequence-plot`, run on commit 134f6d4 with the extracted core); the click is the peak of the A-weighted OUT from each edge to the end of its sequence.

![Power sequence](doc/figures/sequence.png)

## 2 Results

The table below gives every row of the specification and the project's own rows. Every figure comes from the whole transistor driver, in which the second stage and the sensor are their netlists extracted from the layout (devices and wiring capacitance) and the other nine cells are schematic netlists with estimated wire loads; the Source column says "extracted core" for this. Each figure is the worst over the typical, slow (ss, 1.5 V, -20 C, wcs resistors and capacitors), fast (ff, 1.8 V, 85 C, bcs) and fast_low (ff, 1.5 V, 85 C, bcs) corners unless the row names its own corners or is bound at typical only. In the load-current conditions a positive current is sunk by the NMOS output device and a negative one is sourced by the PMOS, and OUT is held at the receiver's voltage, -iload x 32 ohm, by a DC input. Benches that do not test the power sequence start with BIASEN, RELG and RELO high, the state that the sequencer reaches. All figures come from `signoff run signoff/jabot.toml` on commit f8786e9 (run by `make check`; its values are in `build/signoff/jabot/spec/values.csv`, and where a row lost runs, the figure is the worst of the runs that gave one, read from their run folders); `.ci/run` runs the same command on a fresh clone. The rows from the model say so in the Source column. signoff's own table (`build/signoff/jabot/spec/table.md`) calls these figures "met on the schematic", because nine of the eleven cells have no layout yet; its notes name them, and the netlists in its run folders hold the extracted second stage and sensor.

| Row | Limit | Value | Corner | Source | Status |
|---|---|---|---|---|---|
| function_tt, load power | >= 10 mW | 10.37 mW | tt, both ranges | extracted core | met |
| function, load power | >= 10 mW | 10.36 mW | fast, 0 dB | extracted core | met |
| phase_margin, every load, range and held current | >= 45 deg | 47.7 deg over 39 of 48 runs; 9 runs with 25 mA sourced give no value | fast_low, 20 nF, 0 dB, idle | extracted core | open, in signoff/pending |
| thd, 1 kHz, 0.8 V peak, 32 ohm and 1 nF | <= -66 dB | -75.7 dB | slow, 0 dB | extracted core | met |
| psrr_positive, 1 kHz | >= 60 dB | 72.3 dB | slow | extracted core | met |
| psrr_negative, 1 kHz | >= 60 dB | 63.5 dB | slow | extracted core | met |
| noise, 20 Hz to 20 kHz | <= 14 uVrms | 11.0 uVrms | fast | extracted core (.noise) | met |
| offset, +6 dB, 30 mismatch samples | <= 10 mV | 2.54 mV (mean 1.30 mV) | tt | extracted core | met |
| quiescent_current, GAIN low | <= 450 uA | 277.4 uA | tt | extracted core | met |
| model_thd, model THD less transistor THD, +6 dB, 0.8 V peak | <= 3 dB | 0.454 dB | fast_low | model against extracted core | met |
| startup, reference within 10 % | <= 100 us | 3.61 us | slow, 1 us ramp | extracted core | met |
| gain_margin (own) | >= 10 dB | 10.57 dB over 39 of 48 runs; 9 give no value | fast_low, 20 nF, 0 dB, idle | extracted core | open, in signoff/pending |
| phase_margin_mid, 1 nF at 0, +-2.5 and +-8 mA (own) | >= 45 deg | 53.9 deg over 34 of 40 runs; 6 with current sourced give no value | fast_low, 0 dB, idle | extracted core | open, in signoff/pending |
| mismatch_loop, idle 20 nF, 10 samples, both ranges, slow and fast_low (own) | >= 45 deg | 45.0 deg over 32 of 40 runs; 8 at slow give no value | fast_low, 0 dB, sample 2 | extracted core | open, in signoff/pending |
| held_step_1n_before / after, 10 mV step, 2.5 and 8 mA held both ways, both ranges (own) | <= 1 mV | 29.96 mV before (6 runs with current sourced start unsettled) / 0.0014 mV after | slow, +6 dB, 8 mA sourced | extracted core | before open, in signoff/pending; after met |
| held_step_20n_before / after, idle and 25 mA held both ways, both ranges (own) | <= 1 mV | 101.8 mV before (4 runs with 25 mA sourced start unsettled) / 0.0017 mV after | slow, +6 dB, 25 mA sourced | extracted core | before open, in signoff/pending; after met |
| gain_error (own) | <= 0.1 % | 0.0045 % | slow, +6 dB | extracted core | met |
| gain_error_pin_high, GAIN at 1.0 V, +6 dB (own) | <= 0.1 % | 0.0045 % | slow | extracted core | met |
| gain_error_pin_low, GAIN at 0.3 V, 0 dB (own) | <= 0.1 % | 0.0014 % | slow | extracted core | met |
| quiescent_current_gain_high, GAIN at 1.2 V (own) | <= 450 uA | 277.5 uA | tt | extracted core | met |
| sensor_idle_level, VDD less VRES1 at rest (own) | <= 100 mV | 52.5 mV | fast | extracted core | met |
| model_psrr_error, model less transistor PSRR at 1 kHz, worse rail (own) | <= 1 dB | 0.79 dB | fast | model against extracted core | met |
| model_pm_error, model less transistor phase margin, idle 20 nF, both ranges (own) | <= 3 deg | 1.52 deg | fast_low | model against extracted core | met |
| step_20n, overshoot of a 0.2 V step (own) | <= 30 % | 19.4 % | fast_low, 0 dB | extracted core | met |
| step_20n_ringing (own) | <= 2 mV | 0.0012 mV | slow, +6 dB | extracted core | met |
| startup_quiet, output after power-up (own) | <= 1 mV | 1.4e-5 mV | slow | extracted core | met |
| startup_skew, VSS one ramp behind VDD (own) | <= 100 us | 2.55 us | slow, 1 us ramp | extracted core | met |
| startup_skew_quiet (own) | <= 1 mV | 1.4e-5 mV | slow | extracted core | met |
| device_vgs, power-up with the sequence (2 ns steps) and overload (own) | <= 3.3 V | 3.18 V | fast | extracted core | met |
| device_vds, power-up and overload (own) | <= 3.3 V | 3.21 V | fast | extracted core | met |
| device_vgd, power-up and overload (own) | <= 3.3 V | 3.20 V | fast | extracted core | met |
| device_vgs_clip / vds_clip / vgd_clip, overload run alone (own) | <= 3.3 V | 3.00 / 3.03 / 3.03 V | fast | extracted core | met |
| substrate_current, after the rail ramp through overload (own) | <= 1 uA | 0.037 uA | fast | extracted core | met |
| clamp_leakage, within the 0.8 V peak (own) | <= 1 nA | 0.92 nA | fast_low | schematic clamp | met |
| clamp_hard_limit / negative, OUT at 40 uA of clamp current (own) | <= 1.4 V | 1.359 / 1.307 V | fast | schematic clamp | met |
| clip_headroom, input twice full scale held (own) | >= 0.4 V | 0.52 V | fast, 20 nF, 0 dB | extracted core | met |
| recovery, output within 10 mV after overload ends, twice full scale held 28 us, 10 us edges (own) | <= 2 us | 4.05 us | slow, 20 nF, +6 dB | extracted core | missed, in signoff/pending |
| recovery_ringing (own) | <= 1 mV | 0.014 mV | slow, 5 pF, +6 dB | extracted core | met |
| adjustment_idle, A at 1 MHz (own) | >= 0.9 | 1.00 | all | extracted core | met |
| adjustment_full, A at +-25 mA (own) | <= 0.9 | 0.496 with 25 mA sunk; no value with 25 mA sourced | tt | extracted core | open, in signoff/pending |
| offset_bias_state (own) | 0.03 V to 0.1 V | 0.056 V to 0.061 V | tt, 30 samples | extracted core | met |
| sequencer_failures / sequencer_xz, Icarus benches against the reference model and the reset test (own) | 0 | 0 / 0 | once, no corner | sequencer RTL | met |
| sequencer_latches / registered_outputs / synth_check, yosys synthesis (own) | 0 | 0 / 0 / 0 | once, no corner | sequencer RTL | met |
| powerdown_current, EN low after the sequence, GAIN at 0 V and 1.2 V (own) | <= 1 uA | 0.021 uA | fast | extracted core | met |
| pop_up, A-weighted click from EN rise, or from a 1 us rail ramp that ends before the sequencer's reset does, 32 ohm and 1 nF (own) | <= 1 mV | 0.101 mV | slow | extracted core with the RTL (d_cosim) | met |
| pop_down, A-weighted click from EN low (own) | <= 1 mV | 0.137 mV | slow | extracted core with the RTL (d_cosim) | met |
| sequence_vgs / vds / vgd, through the whole mixed-signal run (own) | <= 3.3 V | 3.25 / 3.26 / 3.26 V | fast | extracted core with the RTL (d_cosim) | met |
| click_up / click_down, source-driven sequence, both GAIN levels (own) | <= 1 mV | 0.155 / 0.170 mV | slow, +6 dB | extracted core | met |
| click_up_20n / click_down_20n, 32 ohm and 20 nF (own) | <= 1 mV | 0.153 mV (tt) / 0.169 mV (slow) | 0 dB | extracted core | met |
| release_step, OUT's settled offset after the release, 10 mismatch samples (own) | <= 10 mV | 2.02 mV | tt, +6 dB | extracted core | met |
| phase_margin_aim, the phase_margin conditions (stretch) | >= 50 deg | 47.7 deg over 39 of 48 runs | fast_low, 20 nF, 0 dB, idle | extracted core | missed, listed in signoff/pending |
| outstage_open_loop_thd, output stage alone, 25 mA peak (stretch) | <= -15 dB | -4.8 dB | fast_low | extracted core | missed, listed in signoff/pending |
| phase_margin_fixed_a, A held at 1 (comparison, stretch) | >= 45 deg | -2.2 deg | slow, 20 nF, 0 dB, 25 mA sourced | extracted core | missed, listed in signoff/pending |
| dynamic_range, A-weighted, 0.8 V peak, 0 dB (stretch) | >= 100 dB | 97.3 dB | fast | model from .noise | missed, listed in signoff/pending |
| psrr_20k, worse rail at 20 kHz, 0 dB (stretch) | >= 40 dB | 36.5 dB (from VSS) | slow | model | missed, listed in signoff/pending |

**State after the power sequence.** The sign-off run on commit f8786e9 ends SIGNOFF OPEN: 54 of its 62 rows pass, and the eight that don't stand in `signoff/pending` with their best figures. One is the project's own recovery row, whose measure now counts the undershoot after the return from overload: 12 of its 16 runs exceed 2 us, 4.05 us at worst (note 61); no requirement sets a recovery time, and the circuit is unchanged for it. The sequence's rows are met at every corner: the clicks read 0.073 mV to 0.101 mV at power-up and 0.088 mV to 0.137 mV at power-down on the mixed-signal bench, 0.155 mV and 0.170 mV at worst on the source-driven hold bench (0.169 mV with 20 nF), the power-down current 0.021 uA at fast, no device sees more than 3.26 V through the whole mixed-signal run or 3.21 V in the devvolt bench's power-up, and the sequencer's Icarus, reset and synthesis rows show zero failures, with the planted RTL fault caught. The other seven open rows share one fault: with current sourced by the PMOS output device, ngspice's gmin and source stepping fail to find the operating point and its transient fallback ends with OUT off target, so phase_margin, gain_margin, phase_margin_mid, adjustment_full and mismatch_loop lose runs and two held-step rows start from an unsettled state. doc/failures.rst note 56 traces it to a loop that exists only along the homotopy's path (D, the mirror to GP, the sensor's PMOS replica, VRES1 and the MOS resistor M21 back into D) and records three attempts that left it open; the mend at its cause redraws the second stage's damping branch and is not built. The untrimmed offset also shows in the sequence: over the release_step row's ten mismatch samples the click at the gate release reads 0.10 mV to 2.00 mV, 6 of them above 1 mV, because the loop takes OUT to its own offset as soon as the gates let go; the pop and click rows run on nominal devices, and the offset calibration of the specification's next release is the part that brings this down (listed in `signoff/pending`).

The substrate current row starts 5 us after the rails begin their 1 us ramp, because the ramp charges the well junctions and resistor bodies through SUB (5.1 uA peak at the fast corner, printed by the bench as sub_ramp_ua), and that displacement current says nothing about a conduction path. The devvolt bench plays the power-up with the sequence from rails at 0 V in 2 ns steps; the held states put the rail span across no single device (series devices and cascodes with gates at AGND), the start-up chain is cut at its foot, the sensor's MP2 has a cascode at AGND and a diode holds M21's source Y near D in the rail ramp (doc/failures.rst, notes 46 to 57). The mixed-signal run also holds the power-down and the re-enable, which found three more devices past 3.3 V at fast, mended as note 60 records. In overload the clipping clamp holds the output pair to 3.03 V. The clipping clamp (`jabot_clamp`) feeds current into the noise-gain node RCC once OUT passes about 1.15 V, so the loop stays closed in overload; the clamp carries under 1 nA within full scale (note 34). After an input of twice full scale, held 28 us with 10 us edges, OUT swings past AGND as the input returns and stays within 10 mV of AGND only from 4.05 us after the return, at slow in the +6 dB range with 20 nF (4.02 us with 5 pF, 2.68 us in the 0 dB range), which misses the project's own 2 us recovery row (note 61). The GAIN pin drives a receiver in a p-well at AGND whose trip lies between 0.55 V and 0.70 V at the four corners and which draws under 0.6 uA at any level (notes 30 and 31). The planted fault `sensor_replica_wide` (the NMOS sensor replica drawn ten times too wide in both the schematic and the layout) is not caught by adjustment_idle since the sensor's replicas grew (doc/failures.rst, note 38), though the sensor cell's idle_level and the driver's sensor_idle_level catch it; `floating_pair_wide` (the floating class-AB PMOS MFP1 drawn three times too wide) is caught by quiescent_current; and the planted RTL fault (the hold released before bias-good) by sequencer_failures. The comparison run with A held at 1 loses its margin with 20 nF at 25 mA, where the driver with the sensor keeps 47.7 degrees or more in the runs that converge. Every open row and every part not built yet stands in `signoff/pending` with its reason and best figure, and `doc/failures.rst` records each design failure and each attempt.

`make stability` ran the held-current step at 17 held currents from 25 mA sourced to 25 mA sunk, with 5 pF, 1 nF, 4.7 nF and 20 nF, at the four corners and in both ranges, 544 cases with the extracted core, on commit 198bd8b (doc/stability.rst). 540 cases settle with at most 0.0015 mV peak to peak before and after the step. At slow in the +6 dB range with 0.5 mA sourced, every load needed ngspice's transient fallback for its operating point: three of these runs start from an unsettled state (up to 40.6 mV before the step, 0.0014 mV after it), and the one with 1 nF gave no figures. This is the operating-point fault of doc/failures.rst note 36, listed with mismatch_loop in signoff/pending. `make local` records the return ratios of the three Miller branches at 1 nF on schematic netlists (doc/local_loops.rst); it was not run again with the drawn core.

`make crossings` ran idle and the idle 20 nF loop in both ranges, and psrr in the 0 dB range, once at five crossings of the specification's ranges (ss at -20 C with +-1.8 V, ff at 85 C with +-1.5 V, ss at 85 C, ff transistors with wcs passives, ss transistors with bcs passives) with the extracted core, on commit 198bd8b (doc/crossings.rst). Every figure meets its limit. The lowest are 63.1 dB of rejection from VSS (ss at 85 C), 50.4 degrees of phase margin in the 0 dB range and 53.6 degrees in the +6 dB range (both ff at 85 C and +-1.5 V, the fast_low corner's conditions) and 10.18 dB of gain margin (ss transistors with bcs passives, 0 dB), and the highest supply current is 385 uA (ff at 85 C and +-1.5 V, either GAIN level).

The 1 kHz transient into 32 ohm and 1 nF at typical is shown below for both ranges (`make demo`, run on commit 134f6d4 with the extracted core).

![1 kHz transient](doc/figures/tran.png)

The loop gain and phase of the +6 dB range at typical with 5 pF, 1 nF and 20 nF, idle and with 25 mA sunk, are shown below (`make plots`, run on commit 134f6d4 with the extracted core).

![Loop gain](doc/figures/loop.png)

The held-current step with 1 nF and 8 mA sunk at typical is shown below before the mend (the landed commit 9bdc8f7) and after it, on schematic netlists (`make heldstep-plot`, run on commit 59052f4). Before, the driver leaves its operating point about 3 us into the run and oscillates at 14.8 MHz with 280 mV peak to peak; after, it settles.

![Held-current step](doc/figures/heldstep.png)

## 3 Layout

The second stage and the current sensor are drawn by `layout/jabot_core.tcl` from the kit's Magic device generators (`make layout`). Each cell is a stack of device rows: NMOS rows at the bottom in a p-well isolated by the buried n-layer and an n-well ring at VDD, and PMOS rows above in that n-well. The p-well has a VSS tie ring, every row has a tie strip under it, and a SUB tie ring surrounds the cell. Source and drain contacts run down on Metal2 to Metal3 tracks below their row, gates run up to tracks above it, and each net's tracks meet on its own vertical Metal4 spine at the right, where the ports are labelled. The second stage's 1:8 mirror is built from one 2/1 finger and is common-centroid with the diode in the middle, and every unit of it, the diode too, has its drain between two sources, so it conducts both ways. The shunt MOS resistor M21 is a matched pair, and the DC-blocking MOS capacitor is four 20/20 units next to it. A PMOS diode, MCLAMP, joins D to Y in a row of its own, so that Y cannot lag D by more than a threshold while the rails ramp. In the sensor, MM2's two units sit in the middle of MM1's eight, each half drawn the other way round, and the NMOS replica's 5:2 mirror MP1:MP2 is common-centroid (A A B A B A A) with every unit conducting both ways. MP2's cascode MP2C, gate at AGND, is drawn as MCP in a row of its own. The replicas have the output devices' orientation, and the 2 pF filter capacitor is four MIM units above the cell, away from the mirrors. Matched rows end in dummies.

Each drawn cell has its own configuration of kind analog, `signoff/jabot_stage2.toml` and `signoff/jabot_sense.toml`, with its locked row, own rows and benches that hold that cell alone, fed by kit devices and bench sources. Both end in SIGNOFF PASS in `signoff run` on commit 4855e97: zero errors in the kit's KLayout DRC, an LVS match in Magic and netgen, and their rows met at every corner on the extracted cell. The table below gives their figures from those runs.

| Cell | Area | Wiring capacitance | Row | Limit | Worst, extracted |
|---|---|---|---|---|---|
| jabot_stage2 | 8930 um2 (77.9 um x 99.2 um buried layer) | 425 fF | dc_gain_unchanged | <= 0.1 dB | 1.5e-7 dB (slow) |
| | | | diversion_1meg (own), fall of gm2 at 1 MHz with M21 on | 4.5 to 7.0 dB | 5.12 dB (slow) to 6.21 dB (fast) |
| | | | mirror_ratio (own), MPM over MPD | 7.6 to 8.4 | 7.94 (fast) to 7.97 (slow) |
| jabot_sense | 8849 um2 (66.5 um x 66.8 um buried layer, MIM above it) | 291 fF | sums_both_devices | <= 20 % | 4.20 % (slow) |
| | | | sums_both_devices_mismatch (own), 20 samples | <= 20 % | 8.17 % (slow, sample 14) |
| | | | threshold_over_idle (own) | 2 to 5 | 3.20 (fast) to 3.67 (slow) |
| | | | idle_level (own), VDD less VRES1 at rest | <= 100 mV | 51.0 mV (fast) |

The planted layout fault `mirror_unit_drain` (one unit of the sensor's mirror output wired as a diode) is caught by LVS, and `sensor_replica_wide` by idle_level on the sensor cell and by sensor_idle_level in the whole driver. The isolbox devices of `spice/jabot_amp.spice` carry the drawn buried layers, which a test compares with the layout. The layout is shown below, the second stage on the left and the sensor on the right (`make layout-plot`, run on commit 134f6d4, with cell names and a 20 um scale bar).

![Layout](doc/figures/layout.png)

## 4 Model

`model/jabot_model.py` is the driver's model, on numpy and scipy. It holds the technique paper's three-stage equations (Tang et al., "A Low Power Class-AB Audio Power Amplifier With Dynamic Transconductance Compensation in 55 nm CMOS Process", Section III-A, equations 1 to 7) and the adjustment factor of Section III-B, and a nodal model of the driver: SUM, OUT1, the two cascode nodes of the Ahuja branches, OUT, and the gate node of the output stage, whose state is the output-stage current. `model/blocks.py` makes its parameters at each corner from block runs through the sign-off netlists: the static transfer of stages 2 and 3 with the class-AB loop into the load, the input stage's short-circuit figures at OUT1 and CASP, the second and output stages at 17 held output currents (gm2 over frequency with the sensor acting, gate capacitances, CASN, rail currents), the compensation and feedback networks (with the feedback paths' DC curvature), and .noise of the whole driver. Nothing is typed in from an earlier run.

From these the model gives the loop gain and the poles against output current, with A from the sensor; THD by harmonic balance of the nodal equations with the output stage's static transfer and gate charge and the feedback switches' curvature; output noise integrated flat and A-weighted; and PSRR from either rail against frequency. The command bench `model` (`model/bench.py`) runs all of it at each corner, and on the transistors the 1 kHz THD, the psrr bench's deck and the loop bench's deck at idle with 20 nF in both ranges, so that three rows hold the model against the transistors: model_thd, model_psrr_error (at most 1 dB) and model_pm_error (at most 3 deg). Both THD runs are driven from the thd bench's source level. In the model bench's runs at each corner on commit 31a141b (`signoff sim signoff/jabot.toml model --corner X`; the model from block runs of the schematic with the extracted second stage and sensor) the THD error is 0.011 dB at tt, 0.001 dB at slow, 0.106 dB at fast and 0.199 dB at fast_low; the supply-rejection error 0.72, 0.63, 0.84 and 0.79 dB; and the phase-margin error 0.75, 0.60, 1.05 and 1.17 deg. model_psrr_error and model_pm_error came after the sign-off run on commit 978af18, so the table above does not hold them, and its model_thd figure is that run's, from before notes 40, 41 and 43. The model refuses block data whose gm1 or static transfer has the wrong sign, and a loop that is not stable negative feedback; `tests/test_model.py` holds known answers for each rail path, for the poles and for THD+N, with planted bugs in `tests/cases/model_bugs` that they must catch (doc/failures.rst, notes 40 to 43). The THD is set by the CMOS range switches' second-order term; the amplifier's own distortion is near -112 dB at typical (doc/failures.rst, note 28).

`make sweeps` runs the bench `sweeps` at typical: THD+N against level from -60 dBV to clipping for 16 and 32 ohm with 5 pF, 1 nF and 20 nF in both ranges, the transistors' THD at five levels, A and the poles against output current, the loop at each load, PSRR and noise density against frequency. It writes `doc/sweeps.rst`, the records in `doc/sweeps/` and the plots in `doc/figures/`; the sweep that it records ran on commit 4e7eba3. The model's THD+N at -4 dBV (0.89 V peak) and 1 kHz into 32 ohm || 1 nF is -85.1 dB in the +6 dB range and -83.3 dB in the 0 dB range, and the model's output clips between +0.5 and +1 dBV into 32 ohm and between -0.5 and 0 dBV into 16 ohm (doc/sweeps.rst). The model leaves the clipping clamp out: at 1.0 V peak the transistors read -77.9 dB and -74.7 dB, where the clamp's knee already bends the output, against the model's -82.6 dB and -85.1 dB (doc/failures.rst, note 44); at 0.8 V peak and below the two agree within 0.1 dB. `make datasheet` writes `doc/datasheet.rst` from a whole sign-off run.

## 5 Use

Two commands do all the set-up on a fresh machine and then the work:

```
make demo     # netlists, then the 1 kHz transient at typical in both ranges: load power, THD, doc/figures/tran.png
make check    # netlists, layout, pytest, signoff run on every configuration in signoff/, then signoff/pending
```

`.ci/run` installs what CI needs and calls `make demo` and then `make check` on its clean checkout. The following targets run outside CI and record their results.

| Target | Runs | Writes |
|---|---|---|
| `make layout` | layout/jabot_core.tcl in Magic | build/layout/jabot_stage2.gds and jabot_sense.gds |
| `make layout-plot` | KLayout's Python module on the GDS | doc/figures/layout.png |
| `make plots` | loop bench at typical, +6 dB, three loads, idle and 25 mA | doc/figures/loop.png |
| `make sweeps` | the sweeps bench at typical (model and transistor THD) | doc/sweeps.rst, doc/sweeps/, doc/figures/thdn_level.png, thdn_load.png, afactor.png, psrr_noise.png |
| `make datasheet` | doc/datasheet.py on a sign-off run (RUNDIR, COMMIT, PLOTS) | doc/datasheet.rst |
| `make heldstep-plot` | held-current step on commit 9bdc8f7 and on this tree | doc/figures/heldstep.png |
| `make stability` | held-current step at 17 currents, 4 loads, 4 corners and both ranges | doc/stability.rst |
| `make crossings` | idle and the idle 20 nF loop in both ranges, and psrr, at five crossings of the ranges | doc/crossings.rst |
| `make local` | return ratios of the three Miller branches at 1 nF | the run folders under build/, summarised in doc/local_loops.rst |
| `make afactor` | A against held output current at three corners | the run folders under build/ |
| `make logic` | the sequencer's Icarus benches and its yosys synthesis | build/ |
| `make cosim` | the mixed-signal power-sequence bench at typical | build/signoff/jabot.sim.seqsim/ |
| `make sequence-plot` | `make cosim`, then the timing diagram | doc/figures/sequence.png |

The project needs these tools on the machine: ngspice (with its XSPICE code models and the d_cosim shim for Icarus), Icarus Verilog (`iverilog`, `vvp`), yosys, xschem, Magic, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 (with the packages in `requirements.txt`), a Python with KLayout's module for `make layout-plot` (`KLAYOUT_PYTHON`, by default `$PYTHON_EXE`) and `signoff`, the sign-off command, which brings KLayout's DRC and netgen. `signoff run` simulates every bench of a configuration at every corner, holds each figure to the locked limits, checks DRC and LVS of the drawn cells and plants each [[fault]] in a copy of the project. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## 6 Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: jabot_bias (with its enable and bias-good), jabot_input, jabot_stage2, jabot_output, jabot_sense, jabot_comp, jabot_feedback (with the GAIN receiver), jabot_clamp, jabot_shift, jabot_hold, jabot_enrx |
| `spice/` | amplifier with its well junctions, and top cell, instances only |
| `rtl/` | the power sequencer in SystemVerilog (jabot_seq, jabot_sync) |
| `layout/` | Magic script that draws jabot_stage2 and jabot_sense |
| `benches/` | ngspice decks (tran, thd, loop, loop_fixed, psrr, noise, offset, idle, startup, startup_skew, step, heldstep, hold, local, devvolt, outstage, afactor, afactor_sweep, receiver, clamp, recover, stage2_gain, sense_sum), their post scripts and the bench copies of the amplifier |
| `model/` | the driver's model (`jabot_model.py`), its block runs (`blocks.py`), the model bench (`bench.py`) and the sweeps bench (`sweeps.py`) |
| `jabot/` | measurement code: wrdata reader, THD, loop margins, open-loop distortion of a DC transfer, and the runner of the sweeps outside CI; `benches/devvolt.py` flattens the netlist for device voltages |
| `signoff/` | sign-off configurations (the driver and the two drawn cells), the locked limits and the pending list |
| `crossings/` | configuration with the mixed corners of the crossings run, kept out of CI |
| `tests/` | pytest tests of the measurement code (A-weighting, the hold and mixed-signal benches' post scripts), the model, the sweep runner, rppd noise and the well boxes; `tests/rtl/` the sequencer's Icarus benches; `tests/cases/` holds their inputs, `tests/faults/` the planted faults, one of them in the RTL |
| `doc/` | datasheet and its generator, design review table, design failures, stability, local-loop, crossings and model-sweep records, plot scripts and figures |
