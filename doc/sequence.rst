=====================
JABOT power sequencer
=====================

The sequencer starts and stops the driver without a click at OUT. It turns
the bias on with both holds engaged, releases the output devices' gates and
then OUT once the bias is good, and undoes the steps in reverse order. It is
synthesisable SystemVerilog in rtl/jabot_seq.sv (module jabot_seq) with a
two-flop synchroniser in rtl/jabot_sync.sv. It runs from the chip's 1.2 V
digital supply VDDD on the chip's ground SUB, with a 1 MHz clock CLK from
that domain and the chip's active-low asynchronous reset RST_N. Its outputs
reach the driver's BIASEN, RELG and RELO pins through sg13_hv level
shifters.

1 Ports
=======

The table below lists the module's ports. All levels are VDDD logic levels.

============  =========  ===========================================================
Port          Direction  Function
============  =========  ===========================================================
clk           input      1 MHz clock of the digital domain
rst_n         input      asynchronous reset, active low; every flip-flop clears to 0
en            input      enable, from the driver's ENR pin; synchronised by two flops
bias_good     input      bias good, from the driver's BGOOD pin; synchronised by two flops
bias_en       output     to BIASEN; high turns the bias on
gate_release  output     to RELG; high releases the output devices' gates
out_release   output     to RELO; high releases OUT from its hold to AGND
ready         output     high while the driver is on and every hold is released
============  =========  ===========================================================

Every output is a flip-flop loaded from the next state on the clock edge
that enters that state, so no decode of the state reaches a level shifter
and an output moves once, on a clock or reset edge. A reset clears every
output at once, with or without a clock, which leaves the driver held with
its bias off, its gates held and OUT held. The release of RST_N must come away
from a rising clock edge, as from a reset synchroniser on the chip, or the
flip-flops may leave reset on different edges; the benches release it a
quarter cycle before an edge.

EN must stay low until VDD and VSS are up. With VDDD and EN high while the
rails ramp over 1 ms, the sequence starts on the rising rails and the
power-up click fails its 1 mV row. The mixed-signal bench (section 5) ramps
the rails in 1 us, before the reset ends, so its sequence never starts on
rails that are still rising, and its pop_up row holds for that order only.

2 States
========

The sequencer leaves a state on the rising clock edge at which one of its
conditions holds. en and bias_good below are the synchronised inputs. A
wait of N cycles leaves the state on the N-th rising edge after it was
entered; one down counter, loaded with N - 1 on entry, times every wait.
The table below gives each state's outputs and exits; where more than one
holds, the first listed is taken.

=============  =======  ========  ========  =====  ===================================================================
State          bias_en  gate_rel  out_rel   ready  Exits, in order
=============  =======  ========  ========  =====  ===================================================================
OFF            0        0         0         0      en to START
START          1        0         0         0      en low to STOP; bias_good to SETTLE
SETTLE         1        0         0         0      bias_good low to START; en low to STOP; 64 cycles to RELEASE_GATES
RELEASE_GATES  1        1         0         0      bias_good low or en low to HOLD_GATES; 128 cycles to RELEASE_OUT
RELEASE_OUT    1        1         1         0      bias_good low to HOLD_GATES; en low to HOLD_OUT; 128 cycles to ON
ON             1        1         1         1      bias_good low to HOLD_GATES; en low to HOLD_OUT
HOLD_OUT       1        1         0         0      bias_good low or 128 cycles to HOLD_GATES
HOLD_GATES     1        0         0         0      128 cycles to STOP
STOP           0        0         0         0      32 cycles to OFF
=============  =======  ========  ========  =====  ===================================================================

The waits are the parameters SETTLE_CYCLES (64), RAMP_CYCLES (128) and
STOP_CYCLES (32); at 1 MHz a cycle is 1 us. Where two conditions hold, a
lost bias-good is taken before en low, and a change of either input before
the end of a wait. In START, en low is taken before bias-good. HOLD_OUT,
HOLD_GATES and STOP do not read en, so an enable that comes during
power-down is acted on once OFF is reached. A bias-good that never comes
leaves the sequencer in START with both holds engaged until en falls.

The synchronisers add two cycles to each input. The table below gives the
delays that follow from the state table, in rising clock edges from the
input's change to the output's. The cycle bench holds the RTL to them, and
a short Icarus run of the RTL on commit 9f18752, not kept, read each one.

==================================================  =========
Step                                                Edges
==================================================  =========
en rising to bias_en, from OFF                      3
bias_good rising to gate_release, from START        67
bias_good rising to ready, from START               323
en falling to out_release low, from ON              3
en falling to gate_release low, from ON             131
en falling to bias_en low, from ON                  259
en falling to OFF, from ON                          291
bias_good falling to gate_release low, from ON      3
==================================================  =========

3 Why no step clicks
====================

Each step changes one thing while the others keep OUT quiet.

- Bias on. START turns the bias on with the gates held (MOP and MON off,
  GP at VDD and GN at VSS) and OUT held at AGND, so the bias starts while
  neither output device can conduct and OUT is tied to AGND. While the
  gates are held the main loop is open, so the hold cell parks the input
  stage's output OUT1 at a diode copy of M2 fed by one bias unit; the
  second stage stays balanced instead of winding up.
- Gates released. RELEASE_GATES comes only after bias-good has stood for
  64 cycles, and releases the gates while OUT is still held. The gate hold
  lets go gradually in the analog cells (tens of us) and RAMP_CYCLES gives
  it 128 us, so the output devices settle at their idle current while OUT
  is still held. The park of OUT1 fades after the GP hold lets go, and
  the loop takes OUT1 from near its working point.
- OUT released. RELEASE_OUT lets OUT go into the closed loop, which already
  holds OUT at AGND; the loop's output impedance is far below the hold's
  resistance, so the loop, not the hold, sets OUT when the hold opens.
- Power-down. HOLD_OUT holds OUT first while the loop still drives it to
  AGND, HOLD_GATES then turns the output devices off into the held output,
  and STOP turns the bias off only after both holds have had 128 us each.
  STOP waits 32 cycles before a new start, so the bias is off before it
  comes on again.
- Bias-good lost. From RELEASE_GATES, RELEASE_OUT, ON or HOLD_OUT a lost
  bias-good goes straight to HOLD_GATES, which engages both holds on the
  same edge, and the sequence ends through STOP and starts again from OFF
  while en is high. In SETTLE it returns to START, where nothing has been
  released.

The analog behaviour named above (gradual holds, the hold's resistance and
the loop's output impedance) is that of the driver's hold and loop cells;
their figures are measured in those cells' benches, not here.

What the steps do not hide is the loop's own offset. Once the gates let
go, the closed loop drives OUT towards its offset against AGND, and the
OUT hold's tens of ohm carry only that offset over its resistance, so OUT
moves to the offset during the gate release, not when the OUT hold opens.
On nominal devices the offset is a few microvolts and the clicks stay
near 0.1 mV. Over the ten mismatch samples of the release_step row at tt
(+6 dB, sign-off run on commit 134f6d4, schematic with the extracted second
stage and sensor) the click at the gate release reads 0.10 mV to 2.00 mV,
6 of the 10 above 1 mV, each close to that sample's settled offset or, where
the offset is smaller, to the nominal 0.1 mV. The
pop and click rows run on nominal devices; the offset calibration of the
specification's next release, which trims the offset while OUT is held,
is the part that brings these down, and it stands in signoff/pending as
not built.

4 Verification
==============

Two Icarus benches in tests/rtl/ run the RTL, and benches/sequencer.py
compiles and runs both (iverilog -g2012, vvp) and prints their figures for
the sign-off rows sequencer_failures and sequencer_xz. It exits non-zero
when the benches cannot run, as with a missing iverilog or vvp, any compiler
message, a simulator error, a bench that stops before its end line, or a
figure that is missing or printed twice.

4.1 Cycle bench
---------------

jabot_seq_tb compares each output with a model every cycle, at each falling
clock edge and 1 ns after each assertion of the reset. The model is written
apart from the RTL. It reads the state table as a list of rules taken in
order, counts each wait up from the state's entry, and keeps its own
two-stage pipes for en and bias_good. Two sequencers run side by side on
the same stimulus, one with the default parameters and one with waits of 2,
3 and 1 cycles for the counter's ends. A watch on each output also fails
any change away from a clock or reset edge, or a second change in one time
step. The table below lists the paths that the stimulus covers.

=================================  ==========================================================================
Path                               Stimulus
=================================  ==========================================================================
power-up, enable, disable          reset at power-up, en high until ON, en low until OFF
en in every state                  en flipped in each of the nine states for 1, 2 or 3 cycles or held,
                                   at up to six points of each wait, including the last cycle that it can act
reset in every state               RST_N low for 1 or 3 cycles at the same points of each state
bias-good lost                     bias_good low for 1, 2, 3 or 8 cycles in SETTLE, RELEASE_GATES,
                                   RELEASE_OUT, ON, HOLD_OUT and HOLD_GATES at the same points
bias-good early or spurious        bias_good high for 1, 2, 3 or 8 cycles in OFF, START and STOP
bias-good that never comes         5000 cycles in START, then a late bias-good, then bias-good lost
                                   from ON for 5000 cycles
random                             400 000 cycles with seed 1; en flips and pulses, bias_good following
                                   bias_en after 0 to 79 cycles or flipping, and resets of 1 to 3 cycles
=================================  ==========================================================================

In the paths above bias_good follows the model's bias_en, rising about 20
cycles after it and falling with it, as the bias cell would; after a driven
pulse it follows again. The bench stops itself after 3 000 000 cycles (a
count, not a time) and then has no end line.

4.2 Reset bench
---------------

jabot_seq_reset_tb holds RST_N low from power-up with en at X and bias_good
at Z, checks every output before any clock edge, then with the clock running
and unknown and random inputs, and fails any output that is not 0. After the
release it drives 20 000 cycles of random inputs and fails any output that
reads X or Z, checked 1 ns after each rising edge and at each falling edge.
It then holds en and bias_good high until every output is 1 (ON), stops the
clock, asserts the reset, checks that every output falls with no clock edge
and stays low with unknown inputs, and runs 20 000 more random cycles after
the second release.

4.3 Synthesis
-------------

benches/sequencer_synth.py synthesises the RTL with yosys (read_slang, synth
-top jabot_seq, check) and prints the latch cells, the output bits not
driven straight from a flip-flop's Q and the problems of yosys's check pass,
for the rows sequencer_latches, sequencer_registered_outputs and
sequencer_synth_check.

4.4 Figures
-----------

The table below gives the figures of `make logic` on commit 9f18752, from
the RTL in Icarus 13.0 and yosys 0.69.

=====================  =========  ================================================================================================
Figure                 Value      Meaning
=====================  =========  ================================================================================================
failures               0          outputs unlike the model or moved off an edge, both benches, and paths whose state was not reached
xz_outputs             0          outputs read as X or Z, both benches
checks                 8 449 606  8 129 346 in the cycle bench, 320 260 in the reset bench
arcs_missed            0          of the 18 rules of the model, those never taken
cycles                 1 012 745  clock cycles of the cycle bench
latches                0          latch cells after synthesis
unregistered_outputs   0          output bits not driven from a flip-flop
check_problems         0          problems of yosys's check pass
flops                  19         four state, seven counter, four output, four synchroniser
cells                  125        yosys generic cells
=====================  =========  ================================================================================================

arcs_missed is printed for the record and gates nothing.

4.5 Planted fault
-----------------

The planted fault seq_release_early lets START move to SETTLE as soon as en
is seen and SETTLE no longer fall back when bias_good is low, so the holds
would be released a fixed time after enable whether or not the bias is up.
On a copy of commit 9f18752 with the fault applied, `signoff sim
signoff/jabot.toml sequencer --corner tt` read failures = 147003 and missed
sequencer_failures. The default sequencer's first mismatch was
gate_release high at 81 us in the power-up path while the model was still
in SETTLE.

5 Mixed-signal bench
====================

The seqsim bench (benches/seqsim.py, deck template benches/seqsim.sp) runs
the driver's transistors with the sequencer's RTL in one transient and
measures the clicks at OUT through the power sequence. `make cosim` runs it
at tt.

5.1 Circuit
-----------

The deck includes the corner's models and cells and spice/jabot.spice, and
joins the driver to the sequencer through XSPICE bridges. The sequencer runs
in Icarus Verilog through ngspice's d_cosim shim, with one input vector and
one output vector; benches/seqsim_top.sv fixes their order and the time
unit.

The table below lists the signals between the two.

==========  ==========================  =============================================
Signal      Source                      Interface
==========  ==========================  =============================================
clk         digital oscillator, 1 MHz   150 ps delay, reaches no analog node
rst_n       PWL source                  low for the first 5 cycles, bridge at VDDD/2
en          ENR of the driver           bridge at VDDD/2
bias_good   BGOOD of the driver         bridge at VDDD/2
bias_en     sequencer                   150 ps edges, 2 kohm into BIASEN
gate_rel.   sequencer                   150 ps edges, 2 kohm into RELG
out_rel.    sequencer                   150 ps edges, 2 kohm into RELO
ready       sequencer                   150 ps edges into 1 Mohm, read by the bench
==========  ==========================  =============================================

VDDD is 1.2 V from the start. EN is driven at VDDD level through 100 ohm
with 5 ns edges. The load is 32 ohm shunted by the row's cload (1 nF when
the row gives none), and the input a 1 kHz full-scale sine through 100 ohm,
at the level of the tran bench.

5.2 Run
-------

The table below gives the schedule.

===============  ===========================================================
Time             Event
===============  ===========================================================
0 to 1 us        rails and GAIN pin ramp from 0 V, EN high
to 0.45 ms       power-up; ready must rise before the tone
0.45 to 1.45 ms  one period of the tone, from and to a zero crossing
2.45 ms          EN low, 1 ms after the input returns to AGND
2.78 ms          EN high; the sequencer must have reached OFF
3.18 ms          end; ready must have risen again
===============  ===========================================================

The time step is at most 20 ns, and at most 2 ns from the start of each
rail or EN edge for 2 us: a source with a corner every 2 ns there makes
ngspice place a time point on each. The bench checks both bounds on the
points it reads. Raw points are kept (no linearize). Because XSPICE devices
make ngspice cut trtol from 7 to 1, the deck sets it back to 7, the value
of the analog benches.

5.3 Figures
-----------

Each click is the peak of the A-weighted OUT over its window (the analogue
A-weighting of Electroacoustics - Sound level meters - Part 1: Specifications,
annex E, 0 dB at 1 kHz, integrated exactly over each time step). The filter starts at rest at the window's start, so a window does not count
the tone's A-weighted tail, which is some 4 mV a millisecond after it.

The table below lists the printed figures.

==============  ===============================================================
Figure          Definition
==============  ===============================================================
pop_up_mv       worse of pop_up_rail_mv and pop_up_en_mv
pop_up_rail_mv  click from the 1 us rail ramp (before reset ends) to ready high
pop_up_en_mv    click from EN high to ready high
pop_down_mv     click from EN low to OFF, 32 cycles after bias_en falls
enable_us       EN high to ready high
enable_rail_us  rail ramp to ready high
disable_us      EN low to OFF
vgs_max_v       largest abs VGS of any sg13_hv device over the run
vds_max_v       largest abs VDS, as above
vgd_max_v       largest abs VGD, as above
cpu_s_per_ms    CPU seconds of ngspice per simulated millisecond
==============  ===============================================================

The bench exits non-zero when ngspice fails, a window is missing or late,
a step bound is broken, or a figure can't be computed. Its rows pop_up,
pop_down, sequence_vgs, sequence_vds and sequence_vgd hold at every corner.
