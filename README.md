# JABOT receiver driver

JABOT is a class-AB receiver driver IP for earbud and hearing-aid chips on IHP SG13G2, built from sg13_hv devices alone. It drives a 32 ohm receiver shunted by 5 pF to 20 nF with 10 mW at 1 kHz (0.8 V and 25 mA peak), from split rails of +-1.5 V to +-1.8 V over -20 C to 85 C. The amplifier is inverting, so its inputs stay at AGND, and the GAIN pin selects the 0 dB or +6 dB range by switching rppd feedback resistors.

The core is a three-stage amplifier with nested Miller compensation and dynamic transconductance compensation. A current sensor mirrors both output devices at 1/1000, subtracts a threshold current and turns the excess into the gate voltage of a MOS resistor in the second stage. Above the threshold this resistor and its DC-blocking MOS capacitor divert part of the second stage's signal current at high frequency, so gm2 falls as gm3 rises while the DC gain stays.

## 1 Block diagram

```
 IN --100R--+--[Rin 20k]--[dummy sw]--+-- SUM --> jabot_input --> jabot_stage2 --> jabot_output --+-- OUT
            |                         |    |      (PMOS pair)   (gm2 x A, 1:8     (2 mm PMOS,    |   |
            |                 Rc 1.5k |    |                     mirror, CASN)     0.8 mm NMOS,   | 32R || CL
            |                 Cc 140p |    |         ^   Cm1 + Rz (Miller)  ^ Cm2 class-AB loop) |
            |                    AGND |    +---------|----------------------|---------------------+
            |                         |              +----------------------+--- jabot_comp
            |                         |                                     A <-- jabot_sense <-- GP, GN
            |                         +--[0 dB sw]--[Rf 20k]--------------------------------------+
            |                         +--[6 dB sw]--[Rf 2 x 20k]----------------------------------+
  GAIN --> level shifter (jabot_feedback)            jabot_bias (beta multiplier, start-up) --> every stage
```

The leaf cells are xschem schematics in `xschem/`; the amplifier (`spice/jabot_amp.spice`) and the top cell (`spice/jabot.spice`) are SPICE netlists that hold instances only.

The top cell has the following ports.

| Port | Direction | Function |
|---|---|---|
| IN | input | signal input, referred to AGND |
| OUT | output | receiver output |
| GAIN | input | range select, CMOS referred to AGND: low (below 0.3 V) 0 dB, high (above 1.0 V, up to VDD) +6 dB |
| AGND | supply | analog ground, 0 V |
| VDD | supply | positive rail, 1.5 V to 1.8 V |
| VSS | supply | negative rail, -1.5 V to -1.8 V |

## 2 Results

The table below gives every row of the specification and the project's own rows, from the schematic netlists with estimated wire loads. Each figure is the worst over the typical, slow (ss, 1.5 V, -20 C, wcs resistors and capacitors) and fast (ff, 1.8 V, 85 C, bcs) corners unless the row is bound at typical only. In the load-current conditions a positive current is pushed into OUT by the bench, so the NMOS output device sinks it; a negative one is sourced by the PMOS. All figures come from the run `signoff run signoff/jabot.toml` that `make check` starts (its values are in `build/signoff/jabot/spec/values.csv`); no figure comes from an extracted layout or from the model yet.

| Row | Limit | Value | Corner | Source | Status |
|---|---|---|---|---|---|
| function_tt, load power | >= 10 mW | 10.37 mW | tt, both ranges | schematic | met |
| function, load power | >= 10 mW | 10.36 mW | fast, 0 dB | schematic | met |
| phase_margin, lowest over every 0 dB crossing | >= 45 deg | 47.8 deg | fast, 20 nF, +6 dB, idle | schematic | met |
| thd, 1 kHz, 0.8 V peak, 32 ohm and 1 nF | <= -66 dB | -75.7 dB | slow, 0 dB | schematic | met |
| psrr_positive, 1 kHz | >= 60 dB | 99.3 dB | slow | schematic | met |
| psrr_negative, 1 kHz | >= 60 dB | 56.0 dB | slow | schematic | missed, pending |
| noise, 20 Hz to 20 kHz | <= 14 uVrms | 11.0 uVrms | fast | schematic (.noise) | met |
| offset, +6 dB, 30 mismatch samples | <= 10 mV | 4.16 mV | tt | schematic | met |
| quiescent_current | <= 450 uA | 309 uA | tt | schematic | met |
| model_thd | <= 3 dB | not built | | model | pending |
| startup, reference within 10 % | <= 100 us | 1.58 us | slow, 1 us ramp | schematic | met |
| gain_margin (own) | >= 10 dB | 7.9 dB | slow, 20 nF, 0 dB, +25 mA | schematic | missed, pending |
| phase_margin_mid, 1 nF at +-2.5 and +-8 mA (own) | >= 45 deg | -43.4 deg | fast, 0 dB, -8 mA | schematic | missed, pending |
| mismatch_loop, idle 20 nF, 10 samples (own) | >= 45 deg | 57.7 deg | slow, 0 dB | schematic | met |
| gain_error (own) | <= 0.1 % | 0.0043 % | slow, +6 dB | schematic | met |
| step_20n, overshoot of a 0.2 V step (own) | <= 30 % | 22.6 % | fast, +6 dB | schematic | met |
| step_20n_ringing (own) | <= 2 mV | 0.002 mV | slow, +6 dB | schematic | met |
| startup_quiet, output after power-up (own) | <= 1 mV | 3e-8 mV | tt | schematic | met |
| startup_skew, VSS one ramp behind VDD (own) | <= 100 us | 0.58 us | slow, 1 us ramp | schematic | met |
| startup_skew_quiet (own) | <= 1 mV | 3e-8 mV | slow | schematic | met |
| device_vgs, power-up and overload (own) | <= 3.3 V | 3.01 V | fast | schematic | met |
| device_vds, power-up and overload (own) | <= 3.3 V | 3.47 V | fast | schematic | missed, pending |
| device_vgd, power-up and overload (own) | <= 3.3 V | 3.39 V | fast | schematic | missed, pending |
| adjustment_idle, A at 1 MHz (own) | >= 0.9 | 1.00 | all | schematic | met |
| adjustment_full, A at +-25 mA (own) | <= 0.9 | 0.51 | tt | schematic | met |
| offset_bias_state (own) | 0.03 V to 0.1 V | 0.061 V to 0.066 V | tt, 30 samples | schematic | met |
| outstage_open_loop_thd, output stage alone, 25 mA peak (stretch) | <= -15 dB | -5.1 dB | fast | schematic | reported |
| phase_margin_fixed_a, A held at 1 (stretch) | >= 45 deg | -5.2 deg | slow, 20 nF, 0 dB, -25 mA | schematic | reported |
| dynamic_range, psrr_20k (stretch) | | not built | | model | pending |

The output stage alone is strongly nonlinear (its gain rises about five times from idle to 25 mA), and the loop gain brings its -5 to -9 dB of open-loop distortion down to -76 dB or better. The comparison run with A held at 1 loses its margin with 20 nF and -25 mA at every corner (17.3 degrees at typical, -5.2 at slow, 0.2 at fast), where the driver with the sensor keeps 47.8 degrees or more: in this design the dynamic transconductance compensation is what holds the 20 nF loop at full sink current. Every open row and every part not built yet stands in `signoff/pending` with its reason and best figure; `doc/failures.rst` records each design failure and each attempt.

The 1 kHz transient into 32 ohm and 1 nF at typical is shown below for both ranges (`make demo`).

![1 kHz transient](doc/figures/tran.png)

The loop gain and phase of the 0 dB range at typical with 5 pF and 20 nF, idle and at 25 mA, are shown below (`make plots`).

![Loop gain](doc/figures/loop.png)

## 3 Use

Two commands do all the set-up on a fresh machine and then the work:

```
make demo     # netlists, then the 1 kHz transient at typical in both ranges: load power, THD, doc/figures/tran.png
make check    # netlists, pytest, signoff run on every configuration in signoff/, then signoff/pending
```

`make plots` writes the loop plot, and `.ci/run` installs what CI needs and calls `make check`.

The project needs these tools on the machine: ngspice, xschem, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 (with the packages in `requirements.txt`) and `signoff`, the sign-off command. `signoff run` simulates every bench of `signoff/jabot.toml` at every corner and holds each figure to the locked limits in `signoff/jabot.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## 4 Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: jabot_bias, jabot_input, jabot_stage2, jabot_output, jabot_sense, jabot_comp, jabot_feedback |
| `spice/` | amplifier and top cell, instances only |
| `benches/` | ngspice decks (tran, thd, loop, loop_fixed, psrr, noise, offset, idle, startup, startup_skew, step, devvolt, outstage, afactor, afactor_sweep) and their post scripts |
| `jabot/` | measurement code: wrdata reader, THD, loop margins, open-loop distortion of a DC transfer; `benches/devvolt.py` flattens the netlist for device voltages |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code and of rppd noise; `tests/cases/` holds their inputs |
| `doc/` | design review table, design failures, plot scripts and figures |
