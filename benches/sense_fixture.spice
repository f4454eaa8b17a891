* JABOT current sensor test fixture, included by its benches
* ============================================================================
* sense_fixture.spice   output gate voltages, bias and the sensor
* ============================================================================

* The deck that includes this sets ip_drive, in_drive, vout_held,
* gate_p_start, gate_n_start, vres1_drop and vres1_free.

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd   vdd  0  {vdd}
vss   vss  0  {vneg}

* VBP from a unit PMOS diode at the bias cell's 4.6 uA
xbias_diode  vbp vbp vdd vdd  sg13_hv_pmos  w=10u l=4u ng=1
ibias        vbp vss          4.6u

* ----------------------------------------------------------------------------
* Gate voltages of the output devices
* ----------------------------------------------------------------------------

* Test fixture, not part of the sensor: each kit device of an output device's
* size carries its current with its drain at the receiver's voltage, held
* there by a DC servo on its gate, as the driver's output node holds MOP and
* MON. The servo's error is under 1 mV of drain voltage. Its output stays
* within the rails: unbounded, it found a false solution at the slow corner,
* the idle PMOS off with its gate at kilovolts and its drain near VDD.
.param rail_mid  = {(vdd + vneg) / 2}
.param rail_half = {(vdd - vneg) / 2}

vtarget   target 0  {vout_held}

xgen_p    drain_p gate_p vdd vdd  sg13_hv_pmos  w=2000u l=0.5u ng=40
igen_p    drain_p vss             {ip_drive}
bservo_p  gate_p  0  v = {rail_mid} + {rail_half} * tanh(1e4 * (v(drain_p) - v(target)) / {rail_half})

xgen_n    drain_n gate_n vss vss  sg13_hv_nmos  w=800u l=0.5u ng=16
igen_n    vdd drain_n             {in_drive}
bservo_n  gate_n  0  v = {rail_mid} + {rail_half} * tanh(1e4 * (v(drain_n) - v(target)) / {rail_half})

rgate_p   gate_p gp  1k
rgate_n   gate_n gn  1k

* The servo loops need a start near their solution; the operating point
* fails without one.
.nodeset v(gate_p)={gate_p_start} v(gate_n)={gate_n_start}
.nodeset v(drain_p)={vout_held} v(drain_n)={vout_held}

* ----------------------------------------------------------------------------
* Sensor under test
* ----------------------------------------------------------------------------

* VRES1 is held vres1_drop below VDD through 1 ohm, or left free through
* 1 Tohm, as M21's gate leaves it in the driver.
vres1_hold  vres1_source 0      {vdd - vres1_drop}
rhold       vres1_source vres1  {vres1_free ? 1e12 : 1}

xsense  gp gn vres1 vbp vdd vss 0 vss  jabot_sense
