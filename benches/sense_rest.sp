* JABOT current sensor alone at rest: threshold and VRES1 level
* ============================================================================
* sense_rest.sp   idle replica sum, threshold and idle level of VRES1
* ============================================================================

* At rest the class-AB loop holds 185 uA in both output devices at typical,
* with OUT at AGND.
.param iload_rest = 185u
.param ip_drive   = {iload_rest}
.param in_drive   = {iload_rest}
.param vout_held  = 0

* servo start
.param gate_p_start = {vdd - 0.6}
.param gate_n_start = {vneg + 0.63}

* VRES1 at VDD gives the idle replica sum. Held 0.5 V below VDD, MTH delivers
* its threshold current while the diodes MD1 and MD2 stay off, so the current
* out of the sensor is the threshold less the idle sum.
.param vres1_drop = 0
.param vres1_free = 0

.include sense_fixture.spice

.control
save i(vres1_hold) v(vdd) v(vss) v(vres1) v(drain_p) v(drain_n) v(target)

* VRES1 held at VDD: the idle replica sum
let servo_error_mv = 1e9
let rest_ua        = -1
op
let servo_error_mv = max(abs(v(drain_p) - v(target)), abs(v(drain_n) - v(target))) * 1000
let rest_ua        = -i(vres1_hold) * 1e6
if servo_error_mv > 1 or rest_ua <= 0
  echo "sense_rest: no valid operating point with VRES1 at VDD"
  quit 1
end
let idle_sum_ua = rest_ua
print idle_sum_ua

* VRES1 held 0.5 V below VDD: the threshold less the idle sum, which is
* negative where the idle sum exceeds the threshold
let servo_error_mv = 1e9
let net_ua         = -1e9
alterparam vres1_drop = 0.5
reset
op
let servo_error_mv = max(abs(v(drain_p) - v(target)), abs(v(drain_n) - v(target))) * 1000
let net_ua         = i(vres1_hold) * 1e6
if servo_error_mv > 1
  echo "sense_rest: no valid operating point with VRES1 below VDD"
  quit 1
end
let threshold_ua    = net_ua + op1.idle_sum_ua
let threshold_ratio = threshold_ua / op1.idle_sum_ua
print threshold_ua threshold_ratio

* VRES1 free: its level, which holds M21 off
let servo_error_mv = 1e9
let vres1_idle_drop_mv = 1e9
alterparam vres1_drop = 0
alterparam vres1_free = 1
reset
op
let servo_error_mv = max(abs(v(drain_p) - v(target)), abs(v(drain_n) - v(target))) * 1000
if servo_error_mv > 1
  echo "sense_rest: no valid operating point with VRES1 free"
  quit 1
end
let vres1_idle_drop_mv = (v(vdd) - v(vres1)) * 1000
print vres1_idle_drop_mv
.endc

.end
