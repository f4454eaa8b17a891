==============================
JABOT power-sequence bench
==============================

The seqsim bench (benches/seqsim.py, deck template benches/seqsim.sp) runs
the driver's transistors with the sequencer's RTL in one transient and
measures the clicks at OUT through the power sequence. `make cosim` runs it
at tt.

1 Circuit
=========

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

2 Run
=====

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

3 Figures
=========

Each click is the peak of the A-weighted OUT over its window (IEC 61672-1
analogue weighting, 0 dB at 1 kHz, integrated exactly over each time step).
The filter starts at rest at the window's start, so a window does not count
the tone's A-weighted tail, which is some 4 mV a millisecond after it.

The table below lists the printed figures.

==============  ===============================================================
Figure          Definition
==============  ===============================================================
pop_up_mv       worse of pop_up_rail_mv and pop_up_en_mv
pop_up_rail_mv  click from the rail ramp to ready high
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
a step bound is broken, or a figure can't be computed. It has no sign-off
row yet.
