* JABOT current sensor alone: summed replica currents and threshold
* ============================================================================
* sense_sum.sp   sensor sum at 25 mA, threshold and idle level
* ============================================================================

* The class-AB loop leaves 20 uA to 55 uA in the idle device at 25 mA over
* the corners; 30 uA stands for it, and moves the sum by 0.03 uA only.
.param iload_peak = 25m
.param iload_idle = 30u
.param vload_peak = {iload_peak * 32}
.param sourced    = 1

* At rest the class-AB loop holds 185 uA in both output devices at typical.
.param iload_rest = 185u
.param rest       = 0

.param ip_drive   = {rest ? iload_rest : sourced * iload_peak + iload_idle}
.param in_drive   = {rest ? iload_rest : (1 - sourced) * iload_peak + iload_idle}
.param vout_held  = {rest ? 0 : (2 * sourced - 1) * vload_peak}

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
.param gate_p_start = {rest ? vdd - 0.6 : vdd - 0.51 - 0.74 * sourced}
.param gate_n_start = {rest ? vneg + 0.63 : vneg + 1.16 - 0.62 * sourced}
.nodeset v(gate_p)={gate_p_start} v(gate_n)={gate_n_start}
.nodeset v(drain_p)={vout_held} v(drain_n)={vout_held}

* ----------------------------------------------------------------------------
* Sensor under test
* ----------------------------------------------------------------------------

* VRES1 is held at VDD: MTH then has no drain-source voltage and the diodes
* MD1 and MD2 no bias, so the current into vres1_hold is the summed replica
* current alone (MM2's copy of both replicas), with no threshold taken off.
* The cascode MCN stays saturated, its drain far above its gate at AGND; a
* summing node SN at least 0.3 V above VSS keeps MM2 saturated.
* Held 0.5 V below VDD, MTH delivers its threshold current while the diodes
* stay off. Through 1 Tohm VRES1 is left free, as M21's gate leaves it in
* the driver.
.param vres1_drop = 0
.param vres1_free = 0
vres1_hold  vres1_source 0      {vdd - vres1_drop}
rhold       vres1_source vres1  {vres1_free ? 1e12 : 1}

xsense  gp gn vres1 vbp vdd vss 0 vss  jabot_sense

.control
save i(vres1_hold) v(vdd) v(vss) v(vres1) v(drain_p) v(drain_n) v(target) v(xsense.sn)

* Failing defaults: a value that an operating point leaves unset reads these.
let servo_error_mv = 1e9
let sum_ua         = -1
let sn_headroom_v  = -1

* 25 mA sourced
op
let servo_error_mv = max(abs(v(drain_p) - v(target)), abs(v(drain_n) - v(target))) * 1000
let sum_ua         = -i(vres1_hold) * 1e6
let sn_headroom_v  = v(xsense.sn) - v(vss)
print servo_error_mv sum_ua sn_headroom_v
if servo_error_mv > 1 or sum_ua < 1
  echo "sense_sum: no valid operating point at 25 mA sourced"
  quit 1
end
if sn_headroom_v < 0.3
  echo "sense_sum: the summing node left the mirrors' saturation at 25 mA sourced"
  quit 1
end
let sourced_ua = sum_ua

* 25 mA sunk
alterparam sourced = 0
reset
op
let servo_error_mv = max(abs(v(drain_p) - v(target)), abs(v(drain_n) - v(target))) * 1000
let sum_ua         = -i(vres1_hold) * 1e6
let sn_headroom_v  = v(xsense.sn) - v(vss)
print servo_error_mv sum_ua sn_headroom_v
if servo_error_mv > 1 or sum_ua < 1
  echo "sense_sum: no valid operating point at 25 mA sunk"
  quit 1
end
if sn_headroom_v < 0.3
  echo "sense_sum: the summing node left the mirrors' saturation at 25 mA sunk"
  quit 1
end
let sunk_ua    = sum_ua
let sourced_ua = op1.sourced_ua

let asymmetry_pct = abs(sourced_ua - sunk_ua) / ((sourced_ua + sunk_ua) / 2) * 100
print sourced_ua sunk_ua asymmetry_pct

* At rest, VRES1 held at VDD: the idle replica sum
let servo_error_mv = 1e9
let rest_ua        = -1
alterparam rest = 1
reset
op
let servo_error_mv = max(abs(v(drain_p) - v(target)), abs(v(drain_n) - v(target))) * 1000
let rest_ua        = -i(vres1_hold) * 1e6
if servo_error_mv > 1 or rest_ua <= 0
  echo "sense_sum: no valid operating point at rest"
  quit 1
end
let idle_sum_ua = rest_ua
print idle_sum_ua

* At rest, VRES1 0.5 V below VDD: the threshold less the idle sum
let servo_error_mv = 1e9
let rest_ua        = -1
alterparam vres1_drop = 0.5
reset
op
let servo_error_mv = max(abs(v(drain_p) - v(target)), abs(v(drain_n) - v(target))) * 1000
let rest_ua        = i(vres1_hold) * 1e6
if servo_error_mv > 1 or rest_ua <= 0
  echo "sense_sum: the threshold does not exceed the idle sum"
  quit 1
end
let threshold_ua    = rest_ua + op3.idle_sum_ua
let threshold_ratio = threshold_ua / op3.idle_sum_ua
print threshold_ua threshold_ratio

* At rest, VRES1 free: its level, which holds M21 off
let servo_error_mv = 1e9
let vres1_idle_drop_mv = 1e9
alterparam vres1_drop = 0
alterparam vres1_free = 1
reset
op
let servo_error_mv = max(abs(v(drain_p) - v(target)), abs(v(drain_n) - v(target))) * 1000
if servo_error_mv > 1
  echo "sense_sum: no valid operating point at rest with VRES1 free"
  quit 1
end
let vres1_idle_drop_mv = (v(vdd) - v(vres1)) * 1000
print vres1_idle_drop_mv
.endc

.end
