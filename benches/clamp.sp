* JABOT clipping clamp current against the output voltage
* ============================================================================
* clamp.sp       clamp knee, hard limit and leakage
* ============================================================================

* supplies
vdd   vdd  0  {vdd}
vss   vss  0  {vneg}

* bias generator and clamp, RCC held at AGND through a current probe
* bias enabled: the enable inputs at the levels the level shifter gives with
* BIASEN high, VDDD at 1.2 V
xbias   vdd vss 0 vbp vbn vcp vcn 0 vdd 0 vddd vss vddd bgood  jabot_bias
vvddd   vddd 0 1.2
xclamp  out rcc vbp vbn vdd vss 0 0         jabot_clamp
vout    out 0 0
vrcc    rcc 0 0

.control
op
let refp_v = v(xclamp.refp)
let refn_v = v(xclamp.refn)
print refp_v refn_v
if refp_v < 0.2
  echo "clamp: REFP at $&refp_v V, the bias generator is off"
  quit 1
end

dc vout -1.7 1.7 2m
let iclamp = i(vrcc)
meas dc knee_pos_v when iclamp=1u cross=1
meas dc knee_neg_v when iclamp=-1u cross=1
meas dc hard_pos_v when iclamp=40u cross=1
meas dc hard_neg_v when iclamp=-40u cross=1
let inner = abs(iclamp) * (abs(v(out)) le 0.8)
let leak_na = vecmax(inner) * 1e9
let knee_neg_mag_v = abs(knee_neg_v)
let hard_neg_mag_v = abs(hard_neg_v)
print knee_pos_v knee_neg_mag_v hard_pos_v hard_neg_mag_v leak_na
.endc

.end
