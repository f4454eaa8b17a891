* JABOT current sensor alone: summed replica currents at 25 mA
* ============================================================================
* sense_sum.sp   sensor sum, 25 mA sourced against sunk
* ============================================================================

* The class-AB loop leaves 20 uA to 55 uA in the idle device at 25 mA over
* the corners; 30 uA stands for it, and moves the sum by 0.03 uA only.
.param iload_peak = 25m
.param iload_idle = 30u
.param vload_peak = {iload_peak * 32}
.param sourced    = 1

.param ip_drive   = {sourced * iload_peak + iload_idle}
.param in_drive   = {(1 - sourced) * iload_peak + iload_idle}
.param vout_held  = {(2 * sourced - 1) * vload_peak}

* servo start
.param gate_p_start = {vdd - 0.51 - 0.74 * sourced}
.param gate_n_start = {vneg + 1.16 - 0.62 * sourced}

* VRES1 is held at VDD: MTH then has no drain-source voltage and the diodes
* MD1 and MD2 no bias, so the current into vres1_hold is the summed replica
* current alone (MM2's copy of both replicas), with no threshold taken off.
* The cascode MCN stays saturated, its drain far above its gate at AGND; a
* summing node SN at least 0.3 V above VSS keeps MM2 saturated.
.param vres1_drop = 0
.param vres1_free = 0

.include sense_fixture.spice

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
.endc

.end
