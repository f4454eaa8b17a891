=====================================
JABOT design failures and their fixes
=====================================

Each note gives what failed, the cause, and the fix or its state. Figures are
from the schematic at the typical corner unless a corner is named.

1 Bias generator stuck at zero current
======================================

The beta multiplier settled in its zero-current state without a start-up
device. A first start-up whose pull-down was 10/1 could not overcome the weak
pull-up, and left its own switch half on. The pull-down is now a copy of the
reference diode (20/2), so the start-up node falls to VSS within 0.5 us of the
rails.

2 Cascode bias PMOS raised by body effect
=========================================

The diode that sets VCP sat at -1.60 V instead of -1.06 V because its n-well
was at VDD. Its well is tied to its source at AGND, and the input pair's well
to its tail, which also removes their body effect.

3 Second-stage node X pulled into triode
========================================

With M2b's current fed only through the series MOS resistor, node X sat
50 mV above VSS, because the loop balances the mirror current and not the
split. M2b now draws its DC from its own PMOS source, so the series resistor
carries almost no DC and X sits near the mirror diode (0.76 V).

4 Ahuja return of Cm1 oscillates at 12 MHz
==========================================

With Cm1 returned through the input stage's cascode node, the closed loop
broke into a rail-to-rail limit cycle at about 4 MHz from a 1 mV step, at
every load. The local Miller loop through Cm1 held up to 17 dB of gain at
6 MHz, and the open outer loop showed the rising phase of a pair of
right-half-plane poles near 12 MHz.

Attempts, each a 3 us transient from a 10 mV step at 1 nF:

* return to the NMOS cascode node instead of the PMOS one: 0.69 V peak to peak;
* a 2 k, 10 k or 30 k resistor in series with Cm1: 0.76, 0.80, 0.97 V;
* 1, 3 or 6 pF from OUT1 to VSS: 0.77, 0.91, 1.34 V;
* Cm1 split half Ahuja, half plain Miller: 0.16 V, still growing.

Cm1 is therefore plain Miller from OUT to OUT1 through a 9 k rppd nulling
resistor. This costs supply rejection from VSS, which is pending (note 13).
Later, the Ahuja branch of note 20 brought psrr_negative within its limit,
and it left signoff/pending.

5 Idle 20 nF loop with plain nested Miller
==========================================

With plain Miller Cm1, Cm2 of 5.4 pF and a 15 pF noise-gain capacitor, the
idle 20 nF loop peaked 8.7 dB above 0 dB at 1.6 MHz with the phase past
-180 degrees. Cm2 (Ahuja) was raised, Cm1 with it, and the noise-gain
network was made stronger; the values now in the schematics came from a
sweep of Cm1, Cm2, Rz, Rc and Cc on the loop bench at typical.

6 Dynamic transconductance control cost margin at high current
==============================================================

With a 10/0.5 shunt MOS resistor, A fell steeply and the 20 nF loop at
25 mA grew a second 0 dB crossing near 6.5 MHz with negative margin, while
the same loop with A held at 1 kept 57 degrees. The shunt was made weaker,
and after note 10 it sits at the mirror diode, where A falls to about 0.5
at 25 mA.

7 Operating point at +25 mA does not converge
=============================================

With OUT held at +0.8 V by a DC input, ngspice's operating point failed every
stepping method and returned a state with OUT at 1.02 V, while a DC sweep
from 0 V tracks the correct state. The loop and adjustment-factor benches
therefore forced the output current with a DC current source at OUT, so OUT
stayed near AGND and the output devices saw about 1.65 V across them instead
of 0.85 V. The cause was the level shifter of note 19. Since that mend the
loop, adjustment-factor and held-step benches hold OUT at iload x 32 ohm by a
DC input, and a run whose OUT lies more than 50 mV from its target stops
with an error. The largest hold error in the sign-off run is 4.4 mV, the
drop across the 100 ohm source.

8 Level shifter over-voltage and stall at the slow corner
=========================================================

The first level shifter put 3.6 V across the off input PMOS at the fast
corner, and did not flip within 20 us at ss and -20 C. A PMOS with its gate
at AGND now protects each input device, the cascodes are 12/0.45 and the
cross-coupled pair 0.5/2, so it flips within 284 ns at every corner tried.

9 Switch ratio off by finger width
==================================

A 4 um finger does not have twice the resistance of an 8 um finger in the
model (1.91 times), so the +6 dB gain was 0.19 % low at ss and -20 C. The
dummy and 0 dB switches now use two 4 um fingers, the same finger as the
+6 dB switch.

10 Split second stage locked into a 10 MHz limit cycle
======================================================

After power-up with 1 nF the driver settled into a 10 MHz limit cycle of
190 mV peak to peak, with the high-impedance node X between M2b and its own
current source swinging from rail to rail. Small-signal runs at the
operating point did not show it. The split second stage was dropped: M2
feeds the mirror diode D directly, and the shunt MOS resistor and its
DC-blocking MOS capacitor hang on D. The start-up run now ends quiet
(startup_quiet).

11 Operating point does not converge at the slow corner
=======================================================

At ss, 1.5 V and -20 C the operating point failed in several benches,
although a transient from zero settles in under a microsecond. Node
guesses at the top-level nets and rshunt, pivtol, pivrel and itl settings
in the simulator options made most rows converge, but many slow-corner runs
still ended in ngspice's transient fallback, which left some states wrong
(A = 123 at 25 mA) and made the sign-off run slow. Notes 18 and 19 give the
two causes and their mends. The node guesses and the extra options are gone,
and no run of the sign-off needs the fallback.

12 Sensor loop relaxation near its threshold
============================================

With the output held near 6 mA by a 20 nF step, the sensor sat at its
threshold and VRES1 swung between -0.35 V and 1.55 V at 3.1 MHz. Attempts:

* threshold raised from 5 to 10 uA: moved the case, did not remove it;
* wider sensor diodes (8/1) without a filter: 23 mV limit cycle;
* a bleed device from the MOS capacitor to D: 33 mV limit cycle, and the
  1 nF loop at 2.5 mA lost its margin;
* 2 pF from M21's gate to D: the idle 20 nF loop lost its margin;
* 2 pF from VRES1 to VDD (kept): no limit cycle in the step or start-up
  runs.

13 Supply rejection from VSS
============================

M2 refers to VSS while Cm1 holds OUT1 to OUT, so the rejection from VSS
equals the loop gain at 1 kHz. Attempts:

* Ahuja return of Cm1 (note 4): unstable;
* input stage current doubled to 50 uA with Cm1 at 23 pF: 62.0 dB at
  typical, but the idle 20 nF gain margin fell to 5 dB;
* the same with Cm1 at 39 pF and the noise-gain network at 1.5 k and
  140 pF (kept, as it also brings the noise under 11 uVrms at every
  corner): 57.5 dB at typical and 56.0 dB at the slow corner.

14 Gain margin at the slow corner with 20 nF and 25 mA
======================================================

After the retune of note 13, the 20 nF loop at +25 mA in the 0 dB range
keeps 8.2 dB of gain margin at the slow corner, against 10 dB. The other
35 cases keep 10.8 dB or more. The sweep of note 5 found no setting that
holds both this margin and the idle 20 nF phase margin at the same loop
gain in the audio band.

15 Device voltages at the fast corner
=====================================

The device-voltage bench powers the driver up in 1 us at +-1.8 V and then
overloads it with a 1 kHz input twice full scale. Its first run found
3.6 V from gate to source on the start-up pull-up of jabot_bias (gates at
VSS) and 3.58 V across the NMOS replica of jabot_sense. The pull-up gates
now sit at AGND, and both sensor replicas and the mirror copy MM2 have
cascodes whose gates sit at AGND. What remains above 3.3 V: 3.47 V from
drain to source on the bias mirrors MB4 and MB5 during the rail ramp,
3.42 V on the sensor threshold source MTH and 3.39 V on the output pair
while the output clips, and 3.39 V from gate to drain on the off 0 dB
switch, whose far end follows OUT. These stand in signoff/pending.
Later, the cascodes and shunts of note 26 and the clipping clamp of note 34
mended all but the power-up stress of note 32.

16 Local Miller loop peak at the fast corner
============================================

At ff, 1.8 V and 85 C with 1 nF and -8 mA in the 0 dB range, the loop gain
shows a peak above 0 dB near 14 MHz and phase_margin_mid reads -43.4
degrees. Holding the shunt MOS resistor off gives the same figure, so the
sensor is not the cause; the peak belongs to the local loop through Cm1
and its nulling resistor. Attempts:

* Rz from 9 k to 5 k: 50 degrees at this point, but the idle margins fall
  to 38 to 40 degrees at every corner and a peak appears at typical;
* Rz at 6.5 k: 44 degrees at typical, below the phase_margin row;
* the sensor filter at 1 pF or 8 pF, M21 at 2/2, a wider floating class-AB
  pair: -28 to -46 degrees.

Rz stayed at 9 k. The peak was the local loop of note 17, and after the
mends of notes 17 and 20 phase_margin_mid reads 49.6 degrees or more at
every corner.

17 Oscillation with a held output current
=========================================

With 1 nF and a steady output current held by a DC input, the driver
oscillated at 13 to 15 MHz: 294 mV peak to peak at typical with 8 mA sunk,
240 mV with 8 mA sourced and 77 mV with 2.5 mA sunk, from the operating point
on (heldstep bench, 5 ns steps). The main-loop bench read 59 degrees there,
because an unstable local loop gives the opened main loop right-half-plane
poles. The return ratio of the Miller branch Cm1 with 9 k in series (local
bench) peaked at +5.7 dB near 15 MHz and crossed 0 dB with its phase past
-180 degrees. The sensor's 9 uA threshold held A at 1 up to about 10 mA while
gm3 had long risen, so the inner Cm2 loop turned OUT1 to OUT into a clean
integrator and the Cm1 branch closed a second one through the small OUT1
capacitance. Attempts, each read on the Cm1 return ratio at typical:

* Rz doubled to 18 k: +8.8 dB at 8 mA, worse;
* 0.5 pF more at OUT1: +4.1 dB, little change;
* 1 pF across Rz: the main-loop gain margin at fast, 1 nF and 2.5 mA went
  from 1.6 dB to 4.8 dB, not enough;
* threshold 1.8 uA (MTH 4/4): -4.1 dB at 8 mA and every held step quiet at
  three corners, with A at idle still 1.00, but only 1.6 dB of gain margin at
  fast, 1 nF and 2.5 mA, where A was still 0.99.

Kept: the threshold at 1.4 uA (MTH 3/4, three times the idle replica sum at
every corner) and sensor diodes of 1/1, so that A falls to 0.52 to 0.74 at
2.5 mA at every corner and the technique acts over the whole range where gm3
rises, together with the split Cm1 and the OUT1 damping of note 20. The
held-step rows run this case at every corner.

18 MOS capacitor node without a DC level
========================================

Node Y between the shunt MOS resistor M21 and the DC-blocking MOS capacitor
had no DC path while M21 was off, so the operating point put it where rshunt
left it (0.85 mV against 0.75 V on D). When M21 first turned on it drew the
capacitor's 5 pC from the mirror diode, and a run that ramped the input to
8 mA saw OUT swing by 0.5 V for 8 us. A 0.3/40 PMOS from D to Y with its gate
at VSS (1 to 1.5 MOhm) now holds Y at the DC level of D. Its shunt on D is
under 1 % at any frequency. With the gate at VCN instead, to keep VGS below
3 V, the bleed reached several MOhm at ss and -20 C, every slow-corner
operating point went back to the transient fallback and A at idle read 0.50,
so the gate stays at VSS (3.0 V from gate to source at the fast corner).

19 Level-shifter latch and the slow corner's operating point
============================================================

With the output current held by a DC input, every operating point at ss,
1.5 V and -20 C failed gmin and source stepping and ended in the transient
fallback, whose end state missed the target by up to 74 mV. Removing the
GAIN level shifter (ideal select levels) or either half of it made the
operating point converge, 1 GOhm on its stack nodes did not, and stronger
cross-coupled devices converged to a wrong state (OUT at 0.68 V for 0.25 V).
The cross-coupled pair is a loop with two states whose input drive is weak
when cold. It is now two 0.3/20 sinks with their gates at AGND, so the
shifter is static (1 to 3 uA in its on branch) and has one DC state. Every
operating point now converges by gmin stepping at every corner with only
num_threads, gear and reltol set, and the whole sign-off run fell from about
700 s to about 95 s on eight cores.

20 Supply rejection from VSS, second round
==========================================

With Cm1 in plain Miller the rejection from VSS is the loop gain at 1 kHz
(note 13). Attempts, each with the mends of notes 17 to 19:

* Cm1 as two plates of plain Miller and three Ahuja plates straight into
  CASP: 65.4 dB at typical and 64.0 dB at slow, but 40 degrees of phase
  margin at every load and a 0.3 to 0.5 V oscillation in every held-current
  case above idle, because the Ahuja branch's local loop, through 1/gm of MC2
  into the 0.2 pF of OUT1, is a double integrator crossing above 30 MHz;
* all of Cm1 Ahuja through 9 k: 111 dB and 78 degrees on the main-loop bench,
  yet every held case oscillated at 0.5 V, and with 8 k and 8 pF from OUT1 to
  VSS the 1 nF cases settled while the idle 20 nF case oscillated at 1.74 MHz;
* the split with 8 k and 16 pF from OUT1 to VSS: every case quiet at
  typical, phase margin 36 to 40 degrees;
* both branches given a time constant near 0.35 us (24 k and 16 k in
  series) with 8 k and 16 pF at OUT1: 58 to 62 degrees, but 3.9 dB of gain
  margin with 20 nF at idle; 16 k and 32 pF at OUT1 raised it to 13.6 dB.

Kept: Cm1 as 15.6 pF through 24 k to OUT1 and 23.4 pF through 16 k to the
input stage's cascode node CASP, and a series 16 k and 31 pF from OUT1 to VSS
that makes OUT1 resistive above 320 kHz and damps both Miller loops. The
rejection from VSS is 63.96 dB at slow and 65.4 dB at typical, the rejection
from VDD 72.6 dB at slow, the worst phase margin 47.7 degrees (fast, 20 nF,
+6 dB range, idle) and the worst gain margin 10.3 dB (slow, 20 nF, 25 mA
sunk), against 7.9 dB before.
These figures come from the schematic runs of that time, before the drawn
core and the +6 dB change of note 33. The sign-off run on commit 28625bd
reads 63.99 dB and 72.76 dB of rejection at slow, 50.44 degrees of phase
margin (fast_low, 20 nF, 0 dB, idle) and 10.03 dB of gain margin (slow,
20 nF, 0 dB, 25 mA sunk).

21 Device voltages not revisited
================================

The device-voltage rows of note 15 were not worked on again. The same bench
now reads 3.53 V from drain to source on the sensor threshold source MTH,
3.39 V from gate to drain on the off 0 dB switch and 3.01 V from gate to
source on the bleed MBL of note 18, which meets its row. Both missed rows stay in signoff/pending against the
3.3 V rating; the kit's model cards carry 3.0 V. Later, notes 26 and 34
mended them, and only the power-up stress of note 32 stays pending.

22 Gain margin at ss transistors with bcs passives
==================================================

The crossings run (doc/crossings.rst) reads 9.80 dB of gain margin for the
idle 20 nF loop in the 0 dB range with ss transistors and bcs rppd and cmim
at 27 C and +-1.65 V, against the project's own 10 dB. Attempts:

* RD raised from 16 k to 20 k: 10.19 dB at this crossing and 48.3 degrees
  at fast, 20 nF, +6 dB, but the gain margin at slow, 20 nF and 25 mA sunk
  fell from 10.26 dB to 8.35 dB;
* CD raised from four to five plates: 10.8 dB at this crossing and 10.35 dB
  at slow with 25 mA sunk, but the binding phase margin at fast, 20 nF,
  +6 dB fell from 47.7 to 46.4 degrees.

RD stays at 16 k and CD at four plates, which keep the binding phase margin
2.7 degrees clear at every corner, and the crossing stands in
signoff/pending. Later, the range-switched noise-gain resistor of note 33
left this crossing at 10.18 dB (make crossings on commit 198bd8b), and it
left signoff/pending.


23 Sensor sum uneven at the slow corner
=======================================

The sensor's own bench (signoff/jabot_sense.toml) read the summed replica
current with the gate voltages of 25 mA sourced and of 25 mA sunk: 24.2 uA
and 28.7 uA at typical, 20.8 uA and 30.3 uA at slow (37.2 % apart against
the 20 % of its row) and 25.9 uA and 27.1 uA at fast. There were two causes.

* The kit's sg13_hv NMOS carries more current for its width in a 0.8 um
  finger than in MON's 50 um fingers at the same gate voltage: 1.16 times at
  typical, 1.33 times at slow and 1.06 times at fast near 25 mA. The PMOS
  replica's excess is a steady 1.08 times at every corner.
* The cascode MCP (4/0.5, gate at AGND) held SP at 1.22 V at slow, which left
  MSP 0.28 V from source to drain against the 0.41 V it needs.

Fix: MSN narrowed to 0.7 um, and MCP widened to 20 um in two fingers. The
row then reads 2.7 % at typical, 9.5 % at slow and 11.5 % at fast on the
schematic.

24 Wiring coupling into OUT1 in the first stage-2 layout
========================================================

With the first drawn second stage in the driver, the gain margin at slow
with 20 nF and 25 mA sunk fell from 10.25 dB (schematic) to 9.74 dB. The
extraction showed 7.7 fF from CASN to OUT1 and 12.6 fF from OUT1 to VCN,
because the metal4 spines of these nets ran side by side over the whole cell
height at 0.7 um spacing. The same capacitors added to the schematic cost
1.0 dB. 65 fF more on the mirror node D cost 0.17 dB only.

Fix: each spine now runs only between the tracks of its net, the spine pitch
is 1.5 um, OUT1 lies between the VSS and SUB spines, and the OUT1 gate track
has VSS next to it. CASN to OUT1 then extracts below 0.1 fF and the gain
margin reads 10.42 dB with the drawn core.

25 First DRC run of the drawn core
==================================

The first layouts matched their schematics in LVS once the filter capacitor
was drawn, and failed the kit's DRC on these rules, each mended in
layout/jabot_core.tcl:

* M2.d and M3.d: the Metal2 and Metal3 of the via stacks that tie the rings
  to their spines were 0.3 um squares, under the 0.144 um2 area; they are
  0.45 um now;
* NW.f1: the VSS tie ring lay 0.5 um from the isolation ring's n-well, under
  0.62 um; the isolation ring moved out by 0.5 um;
* NW.b: the n-well over the PMOS rows left a 0.5 um notch to the isolation
  ring; it now overlaps the ring;
* M1.d: the 0.3 um wide bleed MBL has contacts whose Metal1 is under
  0.09 um2; narrow devices get a Metal1 strap on each contact;
* LU.b: the centre of a 20 um MOS-capacitor unit lay more than 20 um from a
  p-well tie; every row now has a tie strip under it.

The filter capacitor CF of the sensor could not be drawn as one 36 um MIM,
because the kit's generator stops at 30 um; it is four 18 um units, 1.4 %
more capacitance through their edges. The DC-blocking MOS capacitor MCAP
became 80/20 in four 20 um units in place of 40/40, the same gate area in a
square block, which also lowers its channel resistance.

26 Device voltages revisited
============================

The device-voltage bench (fast corner, +-1.8 V, power-up in 1 us, then a
1 kHz input twice full scale in the +6 dB range) read 3.54 V from drain to
source on the threshold source MTH, 3.47 V and 3.44 V on the bias mirrors
MB5 and MB4 at the end of the rail ramp, 3.39 V on the output pair while the
output clips, and 3.39 V from gate to drain on the off 0 dB switch. Attempts:

* a cascode MTC (3/1, gate at AGND) between MTH and VRES1, and cascodes MB4C
  and MB5C (10/1, gates at AGND) between MB4 and MB5 and their diodes: MTH
  and the bias mirrors stay below 3.3 V, and the largest drain-source
  voltage falls to 3.39 V, on the output pair;
* a shunt NMOS (2/0.45) from each feedback resistor's switch end to AGND,
  on in the range that leaves that end unused: the off switch then sees
  3.15 V from gate to drain, which meets device_vgd;
* gate clamps of two diode-connected devices from VDD to GP and from GN to
  VSS, which cap the output current near 50 mA and keep OUT 0.3 V inside
  the rails: the output pair then reads 3.32 V, but with its gate clamped
  the saturated loop drives OUT1 up to 0.5 V, M2 pulls the mirror node D to
  VSS and the mirror MPD and MPM see 3.37 V from gate to source. The clamps
  were removed.

The first two are kept. The output pair stays at 3.39 V, because at 3.6 V
between the rails the device that is off sees the rails less the on
device's drop whenever the output clips. Keeping it below 3.3 V needs
cascoded output devices, or a clipping control that holds both the output
and the loop inside their ranges; device_vds stays in signoff/pending with
3.39 V. Later, the clipping clamp of note 34 holds the off device to 3.05 V
in overload.

27 Gain margin at ss transistors with bcs passives, third attempt
=================================================================

With the drawn core in the driver the crossing of note 22 read 9.57 dB. One
loop run at that crossing for each of four values of the Ahuja branch's
resistor RZA and of RZ gave: RZ 28 k, 9.32 dB; RZ 20 k, 9.78 dB; RZA 20 k,
8.64 dB; RZA 12 k, 10.89 dB. RZA 12 k cost the binding phase margin at fast
with 20 nF in the +6 dB range (44.7 degrees) and the gain margin at slow
with 25 mA sunk (9.67 dB). RZA 14 k reads 10.17 dB at the crossing, 46.2
degrees at fast with 20 nF in the +6 dB range and 10.12 dB at slow with
25 mA sunk, so RZA is now 14 k. Both margins are thinner than before by
1.5 degrees and 0.3 dB.

28 The model's first THD missed the range switches
==================================================

The model's first harmonic balance held only the output stage's static
transfer and gate charge, and gave -112.6 dB at typical in the +6 dB range
against -87.0 dB on the transistors (runs by hand at typical on the tree
that became commit e3905c6). Its odd harmonics matched the
transistors' within 1 dB; its second harmonic was 40 dB low. One transistor
run with the switches of jabot_feedback replaced by linear resistors read
-112.1 dB, so the second harmonic comes from the CMOS switches in series
with the feedback resistors. Each carries the full resistor current in
triode at SUM, where the NMOS and PMOS second-order terms (K V^2 / 2 of
opposite sign) cancel only when their K are equal; the PMOS at twice the
NMOS width has about 0.7 of its K. The model bench now traces each feedback
path's DC current with SUM at AGND, and the harmonic balance carries the
paths' curvature. In .ci/run on commit e3905c6 it reads -86.99 dB against
-87.03 dB at typical, and is within 0.05 dB at every corner.

The driver's THD, -78.2 dB at slow in the +6 dB range and -75.7 dB in the
0 dB range, is set by this term, not by the output stage, whose own
distortion is near -112 dB. Switches with equal NMOS and PMOS K would remove
most of it; the THD row has 9.7 dB of margin, so the switches stand.

29 The model's first positive-rail rejection missed the Ahuja branch
====================================================================

The model's first PSRR from VDD at 1 kHz read 118 dB against 74.3 dB on the
transistors (typical, 0 dB range). In the transistor run SUM carried
1.0e-4 of the VDD ripple in quadrature, an input error, while the input
stage's own short-circuit current into OUT1 was 150 times too small to give
it. The cascode bias VCP follows VDD, and with it CASP, by 0.24 V a volt;
in the driver CASP drives the 23 pF Ahuja branch to OUT, and the branch's
current (35 nA a volt at 1 kHz) is taken from the cascode's current into
OUT1. The block runs held CASP open and missed it. The input stage's and
the second stage's runs now record the open voltage of CASP and CASN on
each rail, and the model drives each cascode node from it through the node's
impedance; the gates are held to their own rails in the rail runs, as the
class-AB loop holds them. In .ci/run on commit e3905c6 the model reads 73.9 dB and 64.9 dB
against the psrr bench's 74.3 dB and 65.4 dB, and is within 0.5 dB at every
corner.

30 GAIN threshold referred to VDD
=================================

The level shifter's input inverter ran from VDD to AGND with a PMOS whose
source was at VDD, so its threshold followed VDD. At the fast corner
(ff, 85 C, +-1.8 V) the GAIN pin at 1.0 V, a high level from a DSP with
1.2 V logic, left the driver in the 0 dB range, and the +6 dB gain was 50 %
low; at 1.1 V and 1.2 V the gain error was 1.96 % and 1.70 %. With GAIN at
1.2 V the driver drew 53 uA more from VDD than with GAIN low, through the
inverter, and the shifter's two 0.3/20 sinks drew about 1 uA at any level
(tran and idle benches with the GAIN pin's level set, fast corner, commit
465b021). The shifter is replaced by a receiver whose input NMOS sits in a
p-well at AGND and trips where it sinks a 1/20 copy of the bias
generator's PMOS current; its trip lies between 0.55 V and 0.70 V at the
four corners, and every path from rail to rail in it runs through a copy of
the bias current, so it draws 0.14 uA to 0.20 uA with GAIN low and 0.36 uA
to 0.54 uA with GAIN high.

31 GAIN receiver's operating point at the slow corner
=====================================================

The first receiver (commit 309de2c) fed its two level shifters' 0.07 uA
sinks from 0.27 uA sources, and pulled the switch gates down straight to
VSS. In the driver five of six loop runs at the slow corner (20 nF, both
ranges, idle and 25 mA both ways) and the transient with GAIN at 0.3 V
needed ngspice's transient fallback; two loop runs stopped with OUT 116 mV
and 540 mV off its target and one gave no operating point. In gmin stepping
the shunt holds every receiver node near AGND until it falls below the
node's drive of a fraction of a microampere, so the receiver picks its
range late, when the amplifier has its gain, and the stepping stalled
there (a shunt of 4e-7 S to 6e-7 S). Attempts, each on 48 operating points
of the driver from the loop bench's deck (the six loop cases above, and the
GAIN pin at 0, 0.3, 0.6, 1.0, 1.2 V and VDD, at the four corners):

* one current limit shared by both switch-gate pull-ups (before the first
  commit): gmin stepping failed in the receiver bench alone;
* sinks and sources ten and forty times larger: 4 of 48 still fell back;
* a 1/20 copy of the NMOS bias current under each switch-gate pull-down,
  with the 0.07 uA sinks: none fell back in one netlist order, 11 of 48 in
  the order that xschem writes;
* the same limits with 0.16 uA sinks fed by 0.5 uA sources (kept): none
  of 48 falls back in xschem's order or in three shuffled orders.

The sinks cost 0.09 uA with either level on GAIN. No run of the benches in
this round needs the fallback.

32 The device-voltage bench's coarse grid hid the power-up stress
=================================================================

The device-voltage bench stepped at most 1 us through the 1 us rail ramp and
resampled its output onto a 1 us grid, so the ramp was four points and the
stress between them was lost. It read 3.15 V from gate to drain, which met
device_vgd. At 2 ns steps the fast corner shows 3.33 V from gate to drain
(1.63 us after the rails start) and 3.34 V from drain to source (1.87 us) on
the output PMOS MOP. The output is not held quiet while the bias starts: with
VBP still at 0.67 V, GN sits 1.58 V above VSS, the output NMOS MON pulls OUT
to -1.54 V and GP holds MOP off at VDD. MOP stays above 3.3 V from drain to
source from 1.50 us to 2.02 us.

The bench now makes two runs and judges the raw time points of both. The
power-up run ramps the rails from 0 V in 1 us and steps 2 ns through 20 us.
The overload run starts from its own operating point with the rails up,
which converges by gmin stepping, and steps at most 20 ns through the 1 kHz
input twice full scale. Only the nets on sg13_hv terminals and the substrate
current are saved. Each figure is printed for each run and over both, and
the post script writes the device and time of each into its run folder.

Runs by hand on the same netlist read the power-up peak of MOP as 3.3469 V
at 20 ns steps, 3.3441 V at 2 ns, 3.3429 V at 1 ns and 3.3424 V at 0.5 ns.
The overload figures agree within 0.1 mV at most steps of 200 ns, 50 ns,
20 ns and 5 ns. At the fast corner the output does not clip in the overload
run: OUT peaks at 1.59 V, SUM stays within 1 mV of AGND, and the fastest
node, VRES1, moves at 0.57 V/us. The table gives the figures of
``signoff sim signoff/jabot.toml devvolt --corner fast`` on commit e4e6157,
from the schematic netlists with the extracted second stage and sensor.
Times count from the start of each run; the input starts 10 us into the
overload run.

========  ================================  ================================
Figure    Power-up run                      Overload run
========  ================================  ================================
VGS       3.10 V, M21 (X8), 0.92 us         2.75 V, MCAP (X5), 739.7 us
VDS       3.34 V, MOP, 1.87 us              3.39 V, MON, 760.3 us
VGD       3.33 V, MOP, 1.63 us              3.02 V, MOP, 260.1 us
========  ================================  ================================

The substrate current from 5 us on reads 0.0230 uA (0.0229 uA before) and
3.56 uA during the ramp (3.52 uA before). device_vgd and device_vds now miss
at power-up, which a power-sequencing mode is to mend, and device_vds_clip
misses with 3.39 V on MON at the positive peak; all three stand in
signoff/pending. Later, the clipping clamp of note 34 met device_vds_clip;
device_vgd and device_vds stay pending at power-up.

33 Phase margin of the +6 dB range at fast_low
==============================================

In the +6 dB range with 32 ohm || 20 nF at idle, ff at 85 C with +-1.5 V
rails and bcs passives (the fast_low corner), the loop bench read
45.04 deg, and 44.16 deg to 46.36 deg over ten fixed-seed mismatch samples.
The noise-gain network (Rc in series with Cc from SUM to AGND) was sized on
the 0 dB range's feedback factor. It makes the feedback factor a lag-lead,
with its pole near 77 kHz and its zero near 0.76 MHz in the +6 dB range,
where Rf is 40 kohm. The +6 dB range's lower feedback factor moves the
crossover down to about 237 kHz, close to the geometric mean of pole and
zero, which is where the lag-lead takes most phase; in the 0 dB range the
crossover lies above the zero.

The noise-gain resistor is now switched with the range: Rc alone (2.64 kohm)
in the +6 dB range, which puts the zero at 0.43 MHz, and Rc in parallel with
a 3.2 kohm branch through an NMOS switch (1.48 kohm) in the 0 dB range, which
keeps the 0 dB loop as it was. The switch is NMOS only, with its node at
AGND (note 35). In the sign-off run on commit 978af18 (schematic, with the
extracted second stage and sensor) the +6 dB range reads 53.6 deg at
fast_low and 52.6 deg to 55.0 deg over the ten samples there; the lowest
phase margin of any case is now 50.4 deg in the 0 dB range at fast_low, and
the lowest gain margin 10.08 dB.

34 Output stress at clipping
============================

With the input at twice full scale, OUT came within 0.21 V of a rail, and the
off output device saw 3.39 V from drain to source at the fast corner
(device_vds_clip). A clamp limits OUT by feeding current into the loop once
OUT passes a knee, so that the loop stays closed while the input overdrives
it. Three forms were run with the recover bench (10 us ramps to twice full
scale, held, and back, at 5 ns steps) on the working tree before commit
abac8a4, from the schematic:

* the clamp's current into SUM, the virtual ground: with 20 nF the clamped
  loop oscillated at 4.7 MHz to 4.9 MHz, since the clamp's own loop from OUT
  to SUM has no compensation;
* the current into RCC, the node between the noise-gain resistor and its
  capacitor, where Cc rolls the clamp's loop off: 62 mV of oscillation at
  slow in the 0 dB range with 20 nF while clamped;
* the same with 2 kohm in series from OUT to the clamp devices' sources
  (kept): stable at twice full scale at every corner and load.

A coupling capacitor on the reference node and a wider clamp with a lower
knee were run as well, and both made a rail-level input worse. The knee
sits at 1.15 V (the reference divider is 95 kohm), which leaves the 0.8 V
peak signal undistorted: thd reads -75.7 dB at slow, as before. In the
sign-off run on commit 978af18 OUT stays 0.50 V inside the rails at the fast
corner (clip_headroom), and the off device sees 3.05 V (device_vds_clip).
The recovery row read 0.41 us in that run, but its measure missed the
undershoot that follows the input's return (note 61).

The clamp has two known limits that no row covers yet. A rail-level input in
the +6 dB range (4.5 times full scale, about 57 uA of clamp current)
oscillates at slow and at fast with 20 nF; and a 20 ns input step to
overload overshoots to 1.62 V for about 0.5 us before the clamp takes over,
while band-limited 10 us edges do not.

35 Operating point with a CMOS noise-gain switch
================================================

The first range-switched noise-gain branch used a transmission gate, an
NMOS driven by SEL6B and a 32/0.45 PMOS driven by SEL6. The PMOS's gate
load on SEL6, which the GAIN receiver drives through sub-uA sources, made
the offset bench's sample 28 need ngspice's transient fallback and gave
the model's fast_low run a singular matrix. The switch node sits at AGND,
so the NMOS alone (16/0.45) is 220 ohm to 290 ohm over the corners, which
moves the 0 dB range's Rc by under 1 %; the PMOS is gone, and the offset
bench and the model's run need no fallback in the sign-off run on commit
978af18.

36 Operating point of two mismatch samples at slow in the +6 dB range
====================================================================

In the mismatch_loop row at slow (ss, -20 C, +-1.5 V, wcs), fixed-seed
samples 2 and 4 in the +6 dB range fail gmin and source stepping, and
ngspice's transient fallback ends with OUT 170 mV off its target, so the
row prints no value for them; sample 4 in the 0 dB range also needs the
fallback but lands on its target. The other 38 runs read 48.75 deg or more
(sign-off run on commit 978af18).

Diagnosis on sample 2, by hand, from the netlists of that run:

* The driver has an operating point there. A DC sweep of temperature from
  27 C, where the operating point converges, to -20 C follows one smooth
  solution (OUT at 1.8 mV, VRES1 at 1.48 V), and a 400 us transient from
  the fallback's state settles on the same point. From 24 C up the
  operating point converges at once; at 20 C and below it does not.
* With a .nodeset of every node of the bias generator and the amplifier,
  taken from sample 1's operating point, the operating point converges for
  samples 2 and 4, and the loop reads 58.2 deg and 58.5 deg with 19.2 dB of
  gain margin. A .nodeset of the sensor, of the GAIN receiver, of the bias
  generator or of the amplifier's main nodes alone does not help.
* The fallback's state is not a second operating point: it breaks the
  current balance at SUM by 4 uA, which charges Cc.
* ngspice's tolerances are not the cause: reltol at 1e-3 in place of 1e-4
  fails the same way (a diagnosis, not a setting of the project).

Three circuit changes were run on copies of the netlists, at samples 2 and
4 in both ranges and at sample 1:

* the bias generator's start-up kick MS3 made weaker (0.5/4, 1/4, 0.5/10)
  or replaced by a permanent small pull-down: samples 2 and 4 in the +6 dB
  range still need the fallback;
* 1 Gohm from the GAIN receiver's near-floating nodes A2 and B2 to VSS,
  and from the sensor's S2 between its two diodes to VDD: no change;
* the sensor replaced by a source at VRES1 (a test, since the sensor is the
  technique): sample 2 converges, but the result moves with the order of
  the netlist, since ngspice draws mismatch per device in order, so it does
  not single out a cause.

The same fault shows without mismatch. make stability on commit 198bd8b
ran the held-current step in both ranges at four corners: at slow in the
+6 dB range with 0.5 mA sourced, all four loads needed the fallback, and
with 1 nF the fallback itself failed, so that run gave no figures; the
other 540 runs settle within 1 mV.

Further runs on copies of the netlists point at the sensor's sink path,
VRES1 through the cascode MCN to SN and the NMOS replica MSN:

* with the gate of MCN or of MSN tied to VSS (no device removed, so the
  mismatch draws stay in place), samples 2 and 4 in both ranges converge
  at once on the operating point that the temperature sweep found (OUT at
  1.78 mV and 2.28 mV); with the PMOS replica or the threshold source off,
  or MCN at other sizes (1/0.5, 4/0.5, 2/1, 2/2), they do not;
* in the held-step case, 1 Gohm from S2 to VDD, 100 Mohm from SN to VSS or
  10 Mohm from VRES1 to VDD mends it, but none of these mends samples 2
  and 4;
* ngspice's first Newton attempt on sample 2 ends in NaN at IN, dynamic
  gmin stepping stalls near 5e-8 S, and source stepping fails at 0.24 %
  of the rails.

The sensor is a drawn cell whose function is the technique itself, so no
change to it is made without a cause that explains every failing case.
The row stays in signoff/pending with these figures. Nothing in the project
sets a .nodeset or a solver option to pass it.

37 Sensor sum under mismatch
============================

The sensor's own row sums_both_devices had never been run with mismatch.
Twenty fixed-seed samples at the fast corner read 2.4 % to 22.0 % (sigma
5.2 %) on the extracted cell of commit 81e26d0, against its 20 %. The
replicas held 0.35 um2 (MSN, 0.7/0.5) and 1.0 um2 (MSP, 2/0.5) of gate, and
over the corners the two halves drifted apart by up to 11.5 % before any
mismatch.

Both replicas now have at least 4 um2 at the output devices' 0.5 um length:
MSP is 8.7/0.5 and MSN 8/0.5. MSP's current reaches MM1 through its cascode
MCP as before. MSN carries 1/100 of MON, so it no longer sinks from the
summing node. Its own cascode MCS (gate at AGND) feeds a PMOS diode MP1
(40/1), and MP2 (16/1) copies 2/5 of that current into MM1 beside MSP's.
MM1 (16/1) and MM2 (4/1) then take both halves into the summing node at 4:1,
so the threshold MTH, the diodes MD1 and MD2 and the filter capacitor CF
keep their sizes and currents. A mismatch of MM1 and MM2 scales both halves
alike and leaves the row alone.

Two failures came on the way, each on the schematic:

* With the cascodes MCP and MCS at 40/0.5, MCP carried MSP's 100 uA at
  25 mA with 1.12 V from gate to source at slow, which left MSP 0.38 V from
  source to drain against the 0.7 V of MOP; the sourced half read 21.8 uA
  against 25.2 uA sunk (14.4 %). Both cascodes are now 120/0.5 in twelve
  fingers, which also holds MSN's drain within 0.15 V of MON's. The NMOS
  gains about 7 % of current from 1.0 V to 1.8 V of drain voltage at this
  length, so a replica without its cascode would not match.
* An 8 um NMOS finger carries 1.08 to 1.14 times MON's current density at
  MON's gate voltage (1.14 at slow), the PMOS finger 1.02 times MOP's, so
  the sunk half read 5 % to 13 % high. MSP is 8.7 um wide, not 8 um, to
  centre the two halves over the corners.

In ``signoff run signoff/jabot_sense.toml`` on commit 4855e97 (extracted
cell) sums_both_devices reads 0.18 % at typical, 4.20 % at slow and 2.96 %
at fast. Over twenty fixed-seed samples (the row
sums_both_devices_mismatch) it reads 0.05 % to 4.02 % at typical (sigma
1.01 %), 1.48 % to 8.17 % at slow (sigma 1.59 %) and 0.03 % to 5.32 % at
fast (sigma 1.62 %). In the driver, with both drawn cells of commit
bedf3d1 extracted, A reads 1.000 at idle, 0.54 to 0.75 at +-2.5 mA and 0.50
to 0.52 at +-25 mA at the four corners (afactor bench); the 1 nF loop at
fast_low reads 55.5 deg to 61.2 deg in both ranges at 0, +-2.5 mA and
+-8 mA, and every held step at slow stays below 0.002 mV. The larger
replicas cost 3.2 uA of quiescent current (315.7 uA at typical, idle bench)
and the cell grew from 5374 um2 to 8849 um2. MP2's drain sits on MM1's
diode, so in the overload run at fast it holds 3.09 V from source to drain
(devvolt bench), the largest of that run and under the 3.3 V rating; the
output pair held 3.05 V there before.

One intermediate schematic netlist (cascodes at 40/0.5, MSP at 8 um) failed
the operating point of the sensor bench at slow in fixed-seed sample 17:
gmin and source stepping failed and the transient fallback stopped on a
time step too small. Removing any device, or 1 Mohm from GP to ground, made
it converge, so it rested on the order of the mismatch draws; the 63 runs
of the extracted cell in the sign-off run above need no fallback.

38 The replica fault at idle in the driver
==========================================

The planted fault sensor_replica_wide draws MSN ten times too wide (80 um
for 8 um), so the idle replica sum (about 2 uA) exceeds the 1.4 uA
threshold. In the sensor cell this pulls VRES1 from 38 mV to 51 mV below
VDD down to 0.2 V to 1.6 V below it (sensor rest bench), which the row
idle_level catches at every corner. In the driver, however, M21 stays almost
off until VRES1 lies about 1.3 V below VDD, so A at idle reads 1.000 at
typical, slow and fast_low and 0.963 at fast (one afactor run a corner on
a patched copy of commit 4855e97), and adjustment_idle (at least 0.9) no
longer catches it. Before the redesign the same slip read 0.940 at
typical, 0.998 at slow, 0.857 at fast and 0.981 at fast_low, so the row
caught it at the fast corner alone. The fault is also planted in
signoff/jabot_sense.toml against idle_level, where it is caught. Its entry
in signoff/jabot.toml, against adjustment_idle, is not caught and stays
open.

39 Operating point at slow in the +6 dB range after the sensor redesign
=======================================================================

The fault of note 36 remains with the new sensor. ``signoff sim
signoff/jabot.toml loop --corner slow --samples 10 --at gain=0,1 --at
cload=20n --at iload=0`` with both drawn cells of commit bedf3d1 extracted
needs ngspice's transient fallback in samples 2, 4 and 6 of the +6 dB range,
which end 168 mV, 171 mV and 184 mV off the held output and give no value,
and in sample 4 of the 0 dB range, which lands 29 mV off and reads. The
other 16 runs read 56.5 deg or more. The held step at slow, +6 dB, 1 nF,
0.5 mA sourced also falls back and starts 39.9 mV peak to peak before its
step. Sample 6 is new, because the mismatch draws follow the netlist's
device order, which the new sensor changed.

Runs on copies of the extracted netlists of these five cases, with no
device removed:

* MSN's or MCN's gate tied to VSS: all five converge at once, on the
  operating point that the held output expects (1.3 mV to 2.3 mV off);
* MSP's gate tied to VDD: three converge, +6 dB sample 4 and the held
  step do not;
* the gates of both M21 fingers in the second stage tied to VDD: all five
  converge on the same operating point;
* MBL four times shorter (0.3/10): three converge, +6 dB sample 4 and the
  held step do not.

At the solution M21 is off and node Y sits at the level of D, so M21
carries no current there. While ngspice steps gmin, the shunt on Y pulls it
away from D and M21, driven by VRES1, closes a DC path from the sensor into
the mirror node D that the solved circuit does not have. Which change
removes that path without a cost to the technique is not settled, and no
.nodeset or solver option is set to pass it.

40 The model counted the gate-to-OUT capacitance twice
======================================================

The block run measures each output gate's capacitance with OUT held by a
source, so that figure already holds the gate's capacitance to OUT; the
model then added the gate-to-OUT capacitance again at the gate node. At
typical the gate nodes were 3.50 pF and 1.61 pF against the 2.70 pF and
1.12 pF that the block run measured, 30 % and 44 % too large (block run of
the model bench at typical on commit 81e26d0, schematic with the extracted
second stage and sensor). The block run now takes the gate-to-OUT part out
of each gate's capacitance, so the gate node holds it once (commit 18dad92).
At typical the model's phase margin at idle with 1 nF in the +6 dB range
rose from 60.81 deg to 61.72 deg, and its THD at 0.8 V read -87.029 dB with
this fix and the drive of note 41 against -86.985 dB before (model bench at
typical on commit 81e26d0 and on the tree of commit 93f9017).

Two smaller differences of the gate node stay, found by hand runs of the
held second and output stages at typical, on the block netlists: the gate
takes less current from OUT (0.33 pF and 0.19 pF) than OUT takes from the
gate (0.80 pF and 0.49 pF), as the MOS charge model's couplings are not
reciprocal, and the model uses the second value for both; and the couplings
between GP and GN add 14 % to the gate charge along the static transfer,
which the model leaves out. The phase-margin row of note 43 holds the model
within 1.2 deg with both in place.

41 The model's THD run was driven to another level than the transistors'
========================================================================

The model bench sized the model's input for exactly 0.8000 V peak at OUT,
while its transistor run applied the thd bench's source, 0.8 V / (1 + gain)
behind 100 ohm, which gives 0.7961 V, since the 100 ohm source adds to Rin.
The model's distortion is mostly second order, so the level alone accounts
for about 0.04 dB (20 log 0.8 / 0.7961). Both runs are now driven from the
thd bench's source level, and the bench prints both output peaks: 0.79606 V
on the model and on the transistors at typical (commit 952b03c).

42 The model's tests passed a flipped sign and an unstable loop
===============================================================

A flipped sign in the Ahuja branch's rail path or block data with gm1 of the
wrong sign (a positive-feedback loop, read as a phase margin above 180 deg)
passed every test and every row: the rail test compared magnitudes of one
path, and nothing checked the loop's sign or stability. The model now
refuses, with a message, block data whose gm1 falls as INM rises or whose
static transfer does not invert, and a loop that is not negative feedback at
its lowest frequency or has a phase or gain margin at or below zero
(commit 54a8ece). It does not see an open loop with a pole in the right
half-plane; the sign checks of each stage stand for that.
tests/test_model.py holds known answers, as complex phasors, for each of the
five rail paths on either rail, for poles() and for the THD+N sum, and
fourteen planted bugs in tests/cases/model_bugs (a flipped sign and a factor
of 2 in each) that the test applies to a copy of the model; each fails its
known answer (commit 1a31a04). On the block data of the model bench at
typical, the planted bug rail_casp_sign takes the model's positive-rail
rejection at 1 kHz from 73.9 dB to 2.6 dB (by hand, on commit 1a31a04).

43 The model's phase margin at 20 nF read 4.9 deg high
======================================================

With the model bench holding the model's idle 32 ohm || 20 nF loop against
the loop bench's deck on the transistors, the model read 62.52 deg and
61.31 deg against 57.66 deg and 57.78 deg in the 0 dB and +6 dB ranges at
typical, 4.86 deg high (model bench at typical on the tree of
commit 93f9017, with note 40's fix; with the capacitance counted twice the
gap was 3.09 deg, by hand from the same block runs). In the 0 dB range the
transistors' loop lagged the model's by 3.4 deg near the crossover and by
23 deg at 1 MHz. Node by node, the cascode nodes disagreed: the model took
each as driven by the Ahuja branch's current alone, while on the transistors
CASP, the drain of the input device MI2, follows INM by 0.66 of its swing,
and CASN follows GN by 0.018 through the cascode MNC, -0.065 of OUT at 1 kHz
against the model's 0.0005. The block runs now record each cascode node's
open voltage per volt at the nodes that drive its stage (CASP at INM and
OUT1, CASN at OUT1, GP and GN), and the model drives the node's open voltage
from them (commit 31a141b). The model then reads 58.41 deg and 58.23 deg at
typical; model_pm_error reads 0.75 deg at tt, 0.60 deg at slow, 1.05 deg at
fast and 1.17 deg at fast_low (model bench at each corner on commit 31a141b,
schematic with the extracted second stage and sensor). At typical the
model's THD and supply rejection moved by 0.03 dB or less.

44 The clamp's knee distorts above full scale, and the model leaves it out
==========================================================================

The sweeps bench at tt on commit 4e7eba3 (make sweeps) reads the
transistors' 1 kHz THD at 1.0 V peak into 32 ohm || 1 nF, 1.9 dB above full
scale, as -77.9 dB in the 0 dB range and -74.7 dB in the +6 dB range, where
the sweep on commit 89831bd, before the clipping clamp of note 34, read
-82.6 dB and -85.1 dB. At 0.8 V peak and below the two sweeps agree within
0.1 dB. The clamp's knee is soft: its current grows exponentially below
1.15 V, and at 1.0 V peak it already draws enough on each peak to bend the
output. The model has no clamp, so it reads -82.6 dB and -85.1 dB there,
and the sweep's largest THD error between model and transistors is 10.4 dB
at that level.

The thd row (0.8 V peak) and the specification's THD limit are met as
before. A sharper knee (a longer clamp device or a larger reference
divider) or a model of the clamp's static current would close the gap; the
clamp's rail-level limits of note 34 make a sharper knee a stability
question, so it is left for now.

45 Power-down current through the second stage's mirror
=======================================================

The first hold bench at typical read 3.57 uA from VDD into VSS over the last
100 us of the sequence, with every control and EN low. OUT1 floated to
0.65 V above VSS with the input stage off, so M2 stayed on and drew the
mirror diode MPD's current. The hold cell now holds OUT1 at VSS while the
bias is off (MHI, gated by the bias shifter's low-side output). The row
powerdown_current reads 0.021 uA from VDD and 0.008 uA from VSS at fast,
with the GAIN pin at 0 V and at 1.2 V alike (hold bench at fast, schematic
with the extracted second stage and sensor).

46 Bare stack nodes left the transient far outside the rails
============================================================

The device-voltage bench, now playing the sequence, read 10.07 V from gate
to source on the start-up device MS1B at fast, 3.005 us in, where BIASEN
turns the enable switch MES on within a few ns; after a mend of the chain
it read 8.72 V on the hold cell's ramp stack MRPU and MRPS as RELG rose.
The nodes between long devices in series carried no capacitance but the
devices' own, and the solver put them several volts outside the rails
(SK1 at -9.9 V). A lone chain of the same devices with 5 fF on each node
stays between 0.1 V and 1.8 V (hand run at ff, 85 C). Each such node now
carries an estimated wire load of 5 fF: SK0 to SK9 in the bias cell, the
ramp stacks' nodes in the hold cell and the shifter's NMOS stack node.

47 The gate release moves OUT by some tens of mV
================================================

With OUT held through MHO, releasing the gates lifted OUT by 29 mV at
typical, some 7 us after RELG rose, in the first cut, whose ramp of the
NMOS holds (RN) ran six times faster than the PMOS ramp (RP). While the
gates are held the loop is open and OUT1 sits 0.1 V to 0.3 V below its
working point; when the holds let go, MOP turns on before the loop, whose
gain is cut by the low hold resistance, has moved OUT1 back. With three
starving NMOS in series, RN now ramps at RP's rate, and the excursion
grew: 137 mV at typical, 4.7 us after RELG rises, when ABN's hold lets
MFN conduct while MHGP still holds GP and GN's hold is half off, so MFN
pulls GP down through the weakening hold; 23 mV (GAIN at 0 V) and 31 mV
(GAIN at 1.2 V) at fast (hold bench, schematic with the extracted second
stage and sensor). OUT's release step itself is small: 0.008 mV at
typical and 0.025 mV at fast. Open: the order in which the four gate holds
let go, a slower pass through their thresholds, or a hold that keeps OUT1
near its working point; the click budget of 1 mV is not met. Mended by the
park of OUT1 in note 54.

48 The held gates put the whole rail span across the floating pair
==================================================================

Holding GP at VDD and GN at VSS, as the sequence's interface asks, puts
VDD - VSS from drain to source on MFP and MFN, 3.6 V at the fast corner,
whatever their gates do, because the pair joins GP to GN. With the pair
off, the second stage's own currents drive GP and GN to the same rails
while the bias is on. Either rail can only move in by its output device's
leakage: at ff and 85 C, 0.1 V on MOP's gate draws 0.11 uA and 0.2 V on
MON's gate 0.19 uA, and the pair needs 0.3 V in all to stay at 3.3 V, so
the power-down limit of 1 uA leaves room only for a split set by ratios,
which needs a bias-free current of a few nA (hand runs of MOP and MON
alone). Mended by series devices, note 51.

49 The bias-off state holds gates and drains at opposite rails
==============================================================

The device-voltage bench, playing the sequence at fast, read 3.64 V from
gate to drain on the start-up kick device MS3 4.2 us in: with the bias off,
its gate SX is held at VSS and its drain VBP at VDD. The same state puts
VDD - VSS from gate to drain on MB2 (VBN at VSS, VBP at VDD), on MRPS
(VBN at VSS, ABP held at VDD) and on MRNS (VBP at VDD, ABN held at VSS),
3.6 V at fast and 3.3 V at typical. The bench also read 4.66 V from drain
to source on MS1A at fast and 3.40 V at slow as BIASEN turns MES on: the
channel charge of the chain's long devices, some 14 fC each, pulls the
5 fF nodes of note 46 out of the rails. Open: the bias-off levels need a
middle level (AGND) for the gates or drains that face the opposite rail,
and the chain's enable a slower edge or larger nodes. Mended in notes 51
and 52.

50 M21 sees the rail span at the end of the rail ramp
=====================================================

At fast the second stage's M21 read 3.49 V from gate to source at 1.0 us,
the end of the 1 us rail ramp, with the bias off: its gate VRES1 follows
VDD through the sensor's CF, while its source Y, held by the 7 pF MCAP,
follows only through the 1 MOhm MBL. With the bias on from the start, as
before the sequence, the sensor held VRES1. 2.94 V at slow. Open.

51 Held levels split by series devices with gates at AGND
=========================================================

Notes 48 and 49 are mended by stacking. The floating class-AB pair is now
MFP1 and MFN1, each with a series device to the opposite gate (MFP2 to GN,
MFN2 to GP). Their gates sit at VSS and VDD once the gates are released and
at AGND while they are held, so the middle nodes XP and XN settle near AGND
and each device sees about half the span. They switch with the gate hold,
not with the bias enable, because the gates are held with the bias on for
64 cycles at power-up and 128 cycles at power-down, and GP and GN are at the
rails all that time. MFN2's gate is the gate shifter's GUH; MFP2's gate is
an AGND-to-VSS inverter (MSTP, MSTN) on GDH. MB2 and the kick device MS3
share the cascode MB2C (gate at AGND) below VBP, and MRPS and MRNS feed ABP
and ABN through MRPC and MRNC. Before, at fast: 3.64 V from gate to drain
on MS3, 3.6 V on MB2, MRPS, MRNS, MFP and MFN (devvolt bench at fast on
772a4d4). After: none of these devices is in the bench's ten largest of
any kind (devvolt bench at fast on 0d5854f, schematic with the extracted
second stage and sensor).

52 The start-up chain's nodes rested near VSS
=============================================

A slower enable was tried first: MES's gate ramped over about 1 us through
a starved inverter and 0.5 pF. MS1A still read 3.43 V from drain to source
at fast (hand run of the sequence, schematic). The chain's nodes between
its off devices, whose gates sit at AGND, were pulled to about -1.5 V
through their wire loads as the rails ramped, and nothing lifted them, so
the front that runs down the chain when MES turns on put VDD - VSS across
each device in turn, whatever the edge. MES now cuts the chain at its foot:
the ten devices run from VDD and rest at VDD with no current, MES sits
between the chain and SW, MESH holds SW at AGND while the bias is off, and
MESC joins SW to SX. No chain device is in the bench's ten largest at fast
(devvolt bench at fast on 0d5854f). In that first cut MESC was a PMOS with
its gate at AGND, and the overload run's operating point at slow failed
gmin and source stepping: SW was one more node held only by nA currents.
MESC is now an NMOS gated by BNH, on with the bias, which ties SW to SX
(operating point of the overload run at slow, by hand, converged directly).

53 Open device voltages after the stacking
==========================================

The devvolt bench at fast on 4caeb3d (schematic with the extracted second
stage and sensor) still reads three figures above 3.3 V, and at slow only
the first, 3.36 V. 4.52 V from drain
to source on the hold cell's MRPU as RELG rises: the ramp stack's node RP1
rests at -1.49 V after the rail ramp (its wire load pulls it down, as in
note 52), and GUL's edge pushes it to -2.76 V. 3.48 V from drain to source
and 3.44 V from gate to drain on the sensor's MP2 (four units) while the
gates are held with the bias on: with GP and GN at the rails no replica
conducts, so MP2's gate QN floats up to VDD and its drain P1 down to VSS;
it needs a cascode at AGND on MP2's drain, as MCP has, inside the drawn
sensor. 3.49 V from gate to source on M21 at the end of the rail ramp
(note 50): a hold of VRES1 toward AGND while the bias is off would draw the
sensor's diodes MD1 and MD2 from VDD, about 1.8 V across two 1/1 devices,
against the power-down limit, and a hold to VDDD would draw the same when
VDDD is at 0 V; Y is inside the drawn second stage.

The hold cell's MRPU, and the park's MKU and MKE of note 54 (4.48 V and
3.16 V at fast), fell to the same cause: an inner node of a PMOS stack from
VDD rests where its wire load to VSS leaves it after the rail ramp, and a
control edge then kicks it further. A diode-connected 0.5/1 NMOS from AGND
now keeps each such node (RP1, RO1, PU1, PU2, PKC) from falling more than a
threshold below AGND; in normal operation those nodes sit above AGND, so the
keepers never conduct. On the devvolt bench at fast (schematic with the
extracted second stage and sensor, working tree after commit dc90c4f) the
hold cell's largest figure falls below 3.3 V, the largest device voltages
are M21's 3.49 V at the end of the rail ramp and MP2's 3.48 V from drain to
source while the gates are held, and the hold bench's clicks and
power-down current stand as before (0.135 mV up, 0.114 mV down, 0.020 uA).

54 The gate release started from a wound-up input stage
=======================================================

While RELG is low and the bias is on, the output devices are held off and
the main loop is open. The hold cell held OUT1 at VSS while the bias was
off, and from there the input stage, with its small open-loop current,
drifted up by some 3 mV/us: at typical OUT1 stood at -1.26 V when RELG
rose, 0.27 V below its working point of -0.98 V, where M2 draws almost
nothing. MPM then fed no current into GP while MSK drew 35 uA from GN, so
when the class-AB pair's holds let go both gates fell and MOP took 6.3 mA
into the OUT hold. The A-weighted click of the gate release read 2.42 mV
(137 mV raw) at typical (hold bench with its post script, raw ngspice run
on the tree of commit 772a4d4, schematic with the extracted second stage
and sensor).

The attempts below were raw ngspice runs of the hold bench's deck at
typical, GAIN at 0 V, 32 ohm || 1 nF, with only the hold cell changed; each
click is the peak of the A-weighted OUT from the step's control edge to the
next, with the filter at rest at the edge.

==========================================  =========  =========  =========  ==========
Hold cell                                   bias on    gates      gates      power-down
                                                       released   held       current
==========================================  =========  =========  =========  ==========
as on commit 772a4d4                        0.016 mV   2.42 mV    0.145 mV   0.004 uA
OUT1 parked at a copy of M2 (a)             0.014 mV   0.78 mV    0.145 mV   0.004 uA
(a) with GP and GN held weakly (b)          0.123 mV   0.154 mV   0.035 mV   0.004 uA
(a) with GP held weakly                     0.014 mV   0.176 mV   0.148 mV   0.004 uA
as above, park gate pulled low, bias off    0.014 mV   0.097 mV   0.148 mV   0.38 uA
as above, park pull-up cut, bias off        0.014 mV   0.097 mV   0.148 mV   0.004 uA
==========================================  =========  =========  =========  ==========

(a) A PMOS bias unit (MPK, 10/4 on VBP) feeds a diode copy of M2 (MKR,
16/2), and the switch MKS joins OUT1 to it while the gates are held, so M2
draws the current that makes MPM's 35 uA meet MSK's; OUT1 parks at -0.974
V against a working point of -0.983 V. The park alone left 0.78 mV: the
PMOS hold MHGP (4/0.5) still held GP when ABP's hold let MFP conduct, so
MFP pulled GN up and MON took 4.3 mA. (b) With both gate holds weak
(0.5/4) the release read 0.154 mV, but GN was no longer held when the bias
started: as VCN rose, MNC joined GN to CASN, which floats near AGND through
the 20 pF Miller capacitor, and MON pulled OUT to -38.9 mV. With MHGN kept
at 2/0.5 and only MHGP weak the bias start is as before; the gate stays
held by MPM once OUT1 is parked. Driving the park's gate PG to VDD while
the bias was off put the rail span across MKS (PG at VDD, OUT1 at VSS);
pulling PG low then (MKB, gated by BNL) against the pull-up drew 0.38 uA at
typical and 0.51 uA at fast. The kept cell cuts the pull-up with MKE
(gated by the bias shifter's BEL), so the hold cell now takes VBP and BEL.

The park fades after the GP hold: MKU, on RP, holds PG up until RP nears
VDD less the PMOS threshold, then the starved MKT and MKD lower PG on 1 pF
over some us, and OUT1 leaves the park as the loop takes it. The replica's bias unit draws
4.4 uA whenever the bias is on. PG reaches VDD some 10 us after BIASEN
rises, and OUT1 sits at the park 20 us after it at slow, well within the
64 cycles of SETTLE, so the sequencer's waits stay as they are.

With PG at VDD, MKS read 3.33 V from gate to source at fast as the bias
went off (606 us): MHI pulls OUT1 to VSS within ns while the starved MKT
lowered PG over some us (raw run at fast). The kept cell lowers PG through
a short MKT (1/1) once BNL rises, and a diode MKP keeps PG one threshold
below VDD; MKS then reads 2.84 V at fast and 2.00 V at slow, MKT 3.00 V
from drain to source at fast, and the clicks move by 0.001 mV or less
(raw runs at fast and slow). A cascode MPKC (4/1, gate at AGND) keeps
the rail span off the replica's bias unit MPK while the bias is off, when
VBP sits at VDD and PK at VSS.

The table below gives the kept cell's clicks from `signoff sim
signoff/jabot.toml hold` (schematic with the extracted second stage and
sensor), one GAIN level and load a run, on commit 56c1350 and on commit
004d4b5, before the stress changes of the paragraph above, which moved the
clicks by 0.001 mV or less in raw runs at fast and slow.

========  ========  =====  =======  ===========  =============  ============  ==================
Corner    GAIN pin  Load   Commit   click_up_mv  click_down_mv  Release step  Power-down current
========  ========  =====  =======  ===========  =============  ============  ==================
tt        0 V       1 nF   004d4b5  0.097        0.148          0.008 mV      0.004 uA
tt        1.2 V     1 nF   56c1350  0.138        0.191          0.012 mV      0.004 uA
tt        0 V       20 nF  56c1350  0.271        0.170          0.008 mV      0.004 uA
slow      0 V       1 nF   004d4b5  0.106        0.180          0.005 mV      0.003 uA
slow      1.2 V     1 nF   56c1350  0.153        0.237          0.008 mV      0.003 uA
slow      1.2 V     20 nF  56c1350  0.361        0.268          0.008 mV      0.003 uA
fast      0 V       1 nF   56c1350  0.090        0.099          0.025 mV      0.021 uA
fast      1.2 V     1 nF   004d4b5  0.139        0.127          0.038 mV      0.021 uA
fast      0 V       20 nF  004d4b5  0.116        0.114          0.025 mV      0.021 uA
fast_low  0 V       1 nF   004d4b5  0.081        0.137          0.023 mV      0.020 uA
fast_low  1.2 V     1 nF   56c1350  0.114        0.187          0.034 mV      0.020 uA
========  ========  =====  =======  ===========  =============  ============  ==================

The gate release is the larger power-up click at every corner, and the
engaging gate hold the larger power-down click. What remains of the
release comes from the floating pair: ABN's hold and then ABP's let go
within about 1 us each, some 2.5 us apart at typical, and as ABP falls
MFP moves GP's charge onto GN's smaller capacitance, so MON briefly takes
1.7 mA (OUT at -19 mV raw at typical with 1 nF). A pair hold that lets go
over several us would cut it further. On commit 56c1350 the worst
release is 0.361 mV at slow with 20 nF and GAIN at 1.2 V, over the aim of
0.3 mV and under the 1 mV limit. A weaker ABP hold lets ABP go earlier in the RP ramp, nearer
ABN's release. With MHAP at 0.5/0.5 the release read 0.146 mV there, but
MHAP then held ABP only at 1.24 V against MRPS at slow, ABP fell to 0.21 V
as the bias started, and the bias start read 0.110 mV (6.9 mV raw). With
MHAP at 1/0.5 it read 0.147 mV with the bias start at 0.013 mV at slow,
and 0.107 mV (from 0.271 mV) at typical with 20 nF and GAIN at 0 V, the
gate hold's engaging click 0.174 mV, and at fast with 1 nF and GAIN at
1.2 V 0.129 mV up and 0.136 mV down (raw ngspice runs of the hold deck
with the cell of commit 56c1350 changed). MHAP at 1/0.5 is kept (commit
ffa6696); on that commit `signoff sim` reads 0.108 mV up and 0.199 mV
down at fast_low with GAIN at 1.2 V, and 0.147 mV up and 0.268 mV down at
slow with 20 nF and GAIN at 1.2 V, the largest click of all the runs above
being the engaging gate hold there.

The device-voltage bench at fast on commit d85f7b2 (before MHAP's change,
which does not bear on it) reads the park's devices above the 3.3 V rating
at power-up: MKU 4.48 V from drain to source at 3.008 us, as BIASEN turns
MKE on and the 5 fF nodes PU1 and PU2 leave the rails, MKE 3.16 V from
gate to drain at 1.03 us, the end of the rail ramp, and MKB 3.11 V from
gate to source at 3.011 us (under the rating). The bench's worst devices
are still those of notes 46 to 50. Open: larger stack nodes or a pull-up
whose enable edge is slowed.

The release step, OUT's settled offset once released, differs from the held OUT (the loop's own offset,
which it holds through the OUT hold) by 0.006 uV at typical and at fast.
The replica's bias unit raises the quiescent current to 320.3 uA at
typical (idle bench on commit 004d4b5 and on commit 56c1350). At typical
the thd bench reads -84.5 dB and -87.0 dB and the tran bench 10.37 mW in
both ranges (commit 004d4b5), and the idle 20 nF loop 57.66 deg and 57.78
deg, as in note 43 (commit 56c1350).

55 MP2 and M21 out of the rail span in the power sequence
=========================================================

Notes 50 and 53 are mended inside the drawn cells. The sensor's MP2 now
drives P1 through MP2C (120/0.5, gate at AGND, drawn as MCP), so with the
gates held and no replica conducting its drain STACK rests about 0.5 V
above AGND: MP2 reads 1.33 V from drain to source and 1.29 V from gate to
drain, MP2C 2.21 V from drain to source. In the second stage a PMOS diode
MCLAMP (4/1) from D to Y lets Y lag D by 1.52 V at most at the end of the
rail ramp, and M21 reads 2.52 V from gate to source against 3.49 V. A
first cut had two such diodes in series: their body sits at VDD in the
shared n-well, so the lower one's threshold rose and D less Y reached
2.52 V, leaving M21 at 3.21 V. In the overload run D and Y stay within
2 mV of each other, so the diode does not conduct there (devvolt bench at
fast and slow on commit c39e1df; both cells extracted). The bench now also
saves the hold cell's park nets, whose absence stopped its post script.

The largest figures at fast are now 3.12 V from gate to source on the
output shifter's MND2 as the output hold lets go, met, 3.297 V from gate
to drain on the hold cell's MRPU at the end of the ramp, met, and 4.52 V
from drain to source on MRPU as RELG rises (note 53), since mended by the
keepers of note 53's last paragraph. The sensor's cell rows read 4.61 % (sums_both_devices,
fast), 10.58 % worst of 60 mismatch runs, threshold ratio 3.24 and idle
level 50.2 mV; the second stage's diversion_1meg 5.13 dB to 6.22 dB and
mirror_ratio 7.94 to 7.97 (sign-off runs of the sensor on commit 510a1da
and of the second stage on commit c39e1df, both PASS).

56 Operating points with 25 mA held after the power-sequence cells
=================================================================

With the power-sequence cells in place, the loop bench at typical with
20 nF and 25 mA held failed its operating point in three of four runs
(dynamic gmin, true gmin and source stepping all fail, and ngspice's
transient fallback ends with OUT far off target), and so did the afactor
bench at 25 mA both ways; both converged on commit 80348d1. The fallback's
state is no operating point: the hold cell's RP was still charging (0.905 V
for VDD), so the gate holds were half on.

Cause, found by bisection on copies of the run folders: once the controls
are released, several inner nodes of the hold cell's stacks (RN1, RO1,
RP2 to RP4, PU0, PU1) are held only through off devices, so gmin and
source stepping cannot place them; a diagnostic 1 Gohm on each lets the
sunk case converge. Keepers that are on only in the released state now
tie each to a driven node (MKRN1, MKPU0, MKRP2 to MKRP4, and new gates for
MKRO1 and MKPU1), and NMOS and PMOS keepers tie the stacked pair's middle
nodes XP and XN to GN and GP once released. With them the three sunk and
+6 dB cases converge at typical.

Open: with 25 mA sourced in the 0 dB range the operating point still
fails at typical (loop and afactor benches). Runs on copies of that
folder: removing the hold cell, 1 Gohm on every inner node of any one of
the bias, shifter, output, hold and sensor cells or of all of them
together, unstacking the floating pair, and taking the AGND gates off the
class-AB bias cascodes all fail the same way, so the cause is not a node
that only off devices hold, and it is not the hold cell. No .nodeset or
solver option is used. The rows that it leaves without a value are in
signoff/pending.

Later runs on the afactor bench's deck at typical with 25 mA sourced:

* Bisection over the commits since 80348d1 (each commit's netlists and
  layout built in its own tree, the bench run by signoff sim): the case
  converges up to the merge of the stacked pair (dc663b0) and fails from
  the merge of the OUT1 park (fbd8a44) on, whose hold cell adds the park
  and turns the GP hold MHGP from 4/0.5 into 0.5/4.
* The solution exists and is stable: a transient from rest with all
  sources at their final values (tran 1u 4m uic) settles with OUT 3.87 mV
  off its target, the figure of the runs that converge, and RP at VDD.
* On the current netlist, MHGP back at 4/0.5 converges (3.87 mV), and so
  does the sensor replaced by a source at its solved VRES1; but MHGP at
  4/0.5 with the park removed fails again, as do the hold cell removed on
  commit dc663b0 (where the full circuit converges), the park removed
  alone, MKS removed, a firm pull-up on RP and pull-down on RN once OUT is
  released, and the stacked pair's keepers or the second stage's clamp
  diode removed. Which of these converge follows no single node: the
  homotopy's path to this point is fragile, and the sensor's path into
  VRES1 is on it (notes 36 and 39).
* Holding one node at a time at its solved value with a source: SP (the
  PMOS replica's drain) or SN (the sink under VRES1) mends it; P1, Y, QN,
  RN, STACK, TH and S2 do not. Y tied to D by 0 V or 10 kohm mends it;
  100 kohm to 100 Mohm do not. With a fixed shunt on every node, dynamic
  gmin stepping reaches a dead amplifier at 1e-6 S (GP at 1.64 V, Y at
  20 mV while D sits at 0.59 V, SP and RP near AGND) and fails between
  1e-6 S and 1e-7 S, where the output comes alive.

Cause, as these runs read: at the solution Y's only DC path is to D, so Y
equals D and the MOS resistor carries nothing; along the homotopy the
shunt pulls Y away from D, and the MOS resistor, whose gate VRES1 the
sensor sets, then draws current out of D. That closes a loop that the
solved circuit does not have: D, the mirror to GP, the PMOS replica into
SP, P1, SN, VRES1 and back into D through the MOS resistor. Breaking it at
SP, SN or VRES1, or tying Y to D firmly, lets gmin stepping succeed. A
small PMOS keeper current into SP (1/4 from VBP) also made the sourced,
sunk, idle and +6 dB sourced cases converge, but a 0 V ammeter in series
with it brings the failure back, so it moves Newton's path and mends
nothing. A mend at the cause keeps the sensor-set conductance off the
weakly tied Y, for instance by switching the damping capacitor's bottom
plate in place of a resistor between D and Y; that redraws the second
stage's damping branch and, as read from the circuit (not simulated),
either needs a capacitor that keeps its value with both plates near D's
level or moves the VRES1 level at which the MOS resistor turns on, which
the sensor cell's threshold_over_idle row holds. It is not built. No .nodeset or solver option is set.

Three attempts at a mend are recorded above: the released-state keepers
(the sunk and +6 dB cases at tt converge, the sourced ones do not); the GP
hold MHGP back at 4/0.5 (the sourced case at tt converges, but not with the
park removed, and the park needs the weak MHGP); and a keeper current into
SP (converges, undone by a 0 V ammeter in series). In the sign-off run on
commit 134f6d4 (schematic with the extracted second stage and sensor) the
fault leaves phase_margin and gain_margin without a value in 9 of 48 runs,
phase_margin_mid in 6 of 40, mismatch_loop in 8 of 40 and adjustment_full
with 25 mA sourced, and starts 6 of 32 and 4 of 24 held-step runs from an
unsettled state; every failing run has current sourced by the PMOS output
device, or is a slow-corner mismatch sample. The rows stay in
signoff/pending with their best figures.

57 Stress from the stacked pair's keepers
========================================

The keepers MKXP and MKXN of note 56 tied the stacked pair's middle nodes
to GN and GP as soon as RELG rose, while the gate holds still held GP at
VDD and GN at VSS, so the whole rail span fell on MFN1 (3.60 V from drain
to source at fast, devvolt bench on commit 3404c2f) and, with MKXN alone
removed, on MFP1 (3.60 V). Both keepers are gone, with the output cell's
GUL port that only MKXN used: the sunk 25 mA case that they were added for
converges without them (afactor bench's deck at typical, OUT 4.05 mV off
its target, as with them).

The next largest figure was then the hold cell's MKC, 3.32 V from drain to
source at fast as BIASEN turns MKE on: MKU pulls PU1 up while MKPU0 holds
PU0 at PG, which still rests at VSS, and MKC, as long and as wide as MKU,
needs MKU's full gate drive to pass its current, so PU1 rose to VDD. An
attempt that gated MKPU0 by GDH in place of AGND removed that but put
3.60 V from gate to drain on MKPU0 itself as RELG rose; MKPU0 cannot go:
with it and the stacked pair's keepers removed, the idle and sunk cases
fall back to the transient operating point (same deck). MKC is now 4/10, eight times MKU's width, so PU1 stays
near AGND plus a threshold.

58 The model's feedback block run stopped with a singular matrix
================================================================

The model's run of the feedback cell swept OUT from 2.5 V below AGND to
2.5 V above it in one DC sweep. At tt and one other corner the sweep's
first point, 0.85 V to 1 V past VSS and reached in one jump from the
operating point, met a singular matrix at the +6 dB resistor's inner node
(n.xfeedback.xrf6b.nr1#i1); gmin stepping recovered it, but the model
fails a block run on any singular matrix, so model_thd, model_psrr_error
and model_pm_error had no value there (sign-off run on commit 3404c2f).
The same deck with a print line added between the sweeps did not meet
it, so it is a matter of the first step. OUT now sweeps between the rails,
the range it can reach, and each sweep runs in two halves that start at
AGND and walk out in 5 mV steps. In the sign-off run on commit 5f910a0
the model rows have values at all four corners: model_thd 0.453 dB at
worst (fast_low), model_psrr_error 0.788 dB (fast) and model_pm_error
1.52 deg (fast_low), from the schematic with the extracted second stage
and sensor.

59 The mixed-signal run stopped at fast_low
===========================================

At fast_low the mixed-signal run stopped with timestep too small at
2.782 ms, the end of the 2 us window of fine steps that follows EN's
rise on re-enable, where the sequencer's first control edge (two
synchroniser cycles, then the state's registered BIASEN) comes due. The
window after each rail or EN edge is now 10 us long, so it holds the
sequencer's first edge after reset's end and after each EN edge. In the
sign-off run on commit 5f910a0 the run at fast_low completes, with
clicks of 0.073 mV at power-up and 0.129 mV at power-down and at most
3.00 V on any device (schematic with the extracted second stage and
sensor).

60 Stress in the power-down sequence at fast
============================================

The devvolt bench plays the power-up only, so the mixed-signal run was the
first to hold the power-down and the re-enable to 3.3 V. In the sign-off
run on commit 5f910a0 it read, at fast, 3.58 V from gate to drain and
3.31 V from drain to source:

* The bias enable's MES (3.58 V) as EN falls: BIASEN's shifter lifts BEL,
  MES's gate, to VDD within some 50 ns, while its drain SW still sits at
  VSS through MESC until BNH has fallen far enough for MESH to take SW to
  AGND, some 30 ns later.
* The shifters' MND1A (3.31 V), the upper device of the 0.5/20 stack that
  pulls DL down: when DH falls, the channel charge of the two 0.5/10
  devices lands on the 5 fF middle node DM, which fell 0.3 V below VSS
  (forward-biasing its junction) while DL sat at VDDD.

Mends: a PMOS MESK, 2/0.5 with its gate at AGND, between MES and SW, so
MES's drain SWC cannot fall below a threshold above AGND; and MND1 is one
0.5/10 device, with MND2 widened to 1/10 to stay twice as strong, since
the stack never split a voltage (each latch device sees at most
VDDD - VSS = 3.0 V at fast). With these the largest figure moved to the
hold cell's MROS, 3.2992 V from drain to source as the OUT hold engages
on EN low: MROU (2/0.5) lifted RO1 to 1.51 V while CRO still held RO at
VSS. MROU is now 0.5/2, sixteen times weaker than MROS, so RO1 stays near
1 V and RO rises in about 2 us, with the loop still holding OUT. The
mixed-signal bench at fast on the tree with all three mends (signoff sim,
schematic with the extracted second stage and sensor) reads 3.251 V
gate to source, 3.255 V drain to source and 3.255 V gate to drain, all on
the second stage's devices as EN rises again, with clicks of 0.090 mV at
power-up and 0.088 mV at power-down; the devvolt bench at fast reads
3.18 V, 3.21 V and 3.20 V.

61 Recovery read before the undershoot
======================================

The recover bench took the recovery as the last fall of OUT through
+10 mV after the input's first return from twice full scale, and the last
rise through -10 mV after the second. It missed the undershoot that follows
each return: OUT swings through AGND to the other side, past 10 mV, and
settles from there. The sign-off run on commit 134f6d4 read 0.43 us at slow
in the +6 dB range with 5 pF, and the row was called met. The bench now
takes the last time |OUT| passes 10 mV after each return (0 if OUT is
already within 10 mV when the return ends, the whole window if it is still
outside at the window's end). Its run at slow on commit dfb7fbd (signoff
sim, schematic with the extracted second stage and sensor) reads 4.05 us
in the +6 dB range with 20 nF, 4.02 us with 5 pF, and 2.68 us and 2.65 us
in the 0 dB range, against the row's 2 us. The sign-off run on commit
f8786e9 reads the same 4.05 us at worst, and 12 of its 16 runs exceed
2 us; only fast and fast_low in the 0 dB range are within, 1.70 us at best.
No requirement of the specification sets a recovery time, so the circuit
is unchanged; the row keeps its limit and stands in signoff/pending.

62 Power-up with EN high on rising rails
========================================

The documents gave the power-up click for the rail ramp with no order of
VDDD, EN and the rails. A review ran the power-up at tt with VDDD and EN
high from the start and VDD and VSS ramped over 1 ms: the sequencer starts
at once, bias-good rises while the rails are still ramping, the gates are
released on rising rails, and the output devices' current then runs through
the OUT hold; the A-weighted click from the ramp to ready failed the 1 mV
row. The mixed-signal bench ramps the rails in 1 us, before the sequencer's
reset ends, so its sequence never starts on rails that are still rising.
The sequence has no rail-good condition of its own. Fix: the README, the
sequencer's description and the datasheet state that EN must stay low until
VDD and VSS are up. No bench of the project runs the slow ramp with EN
high.
