* JABOT second stage low-frequency transconductance, MOS resistor off and on
* ============================================================================
* stage2_gain.sp   second stage gm with the MOS resistor off and on
* ============================================================================

.param   resistor_on = 0
.csparam rail_high   = {vdd}
.csparam rail_low    = {vneg}

* supplies
* The cell has a VDD source of its own, whose current is the mirror's input
* and output together.
vdd   vdd        0          {vdd}
vddc  vdd_cell   0          {vdd}
vss   vss        0          {vneg}

* Every corner gets the typical bias and idle currents of the driver; the
* held GP and GN then lie within 30 mV of the driver's own idle levels.

* bias units as jabot_bias makes them
ibn   vdd        vbn        4.6u
xmbn  vbn        vbn        vss   vss   sg13_hv_nmos w=20u l=2u ng=2
icn   vdd        vcn        4.6u
xmcn  vcn        vcn        vss   vss   sg13_hv_nmos w=2u l=6u ng=1

* OUT1 at M2's quiescent level, driven through 100 ohm
iin   vdd        in_dc      4.4u
xmin  in_dc      in_dc      vss   vss   sg13_hv_nmos w=16u l=2u ng=2
vsig  src        in_dc      dc 0 ac 1
rsrc  src        out1       100

* MOS resistor gate, VDD off and VSS fully on
vres  res_drive  0          {resistor_on ? vneg : vdd}
rres  res_drive  vres1      10k

* replicas of MOP and MON at their 185 uA idle current
igp   gp_ref     vss        185u
xmop  gp_ref     gp_ref     vdd   vdd   sg13_hv_pmos w=2000u l=0.5u ng=40
ign   vdd        gn_ref     185u
xmon  gn_ref     gn_ref     vss   vss   sg13_hv_nmos w=800u l=0.5u ng=16

* Test fixture: unity buffers hold GP and GN at the replica voltages. The
* figure takes the sum of both ammeters, because in the driver the floating
* class-AB pair shares the signal current between the two gates.
egp   gp_hold    0          gp_ref  0  1
vgp   gp_hold    gp         0
egn   gn_hold    0          gn_ref  0  1
vgn   gn_hold    gn         0

* cell under test, SUB at the lowest rail
xdut  out1 gp gn casn vres1 vbn vcn vdd_cell vss vss    jabot_stage2

.control
save v(out1) v(gp) v(gn) v(vres1) i(vgp) i(vgn) i(vddc)

* resistor off
op
strcmp wrong $curplot op1
if $wrong ne 0
  echo "stage2: the operating point with the resistor off failed"
  quit 1
end
let gate_v = v(vres1)
let gp_v = v(gp)
let gn_v = v(gn)
let out1_v = v(out1)
let gp_ua = -i(vgp) * 1e6
let gn_ua = i(vgn) * 1e6
let cell_ua = -i(vddc) * 1e6
ac lin 1 10 10
strcmp wrong $curplot ac1
if $wrong ne 0
  echo "stage2: the 10 Hz run with the resistor off failed"
  quit 1
end
let gm = abs(i(vgp) + i(vgn)) / abs(v(out1))
ac lin 1 1meg 1meg
strcmp wrong $curplot ac2
if $wrong ne 0
  echo "stage2: the 1 MHz run with the resistor off failed"
  quit 1
end
let gm = abs(i(vgp) + i(vgn)) / abs(v(out1))

* resistor on
alterparam resistor_on = 1
reset
op
strcmp wrong $curplot op2
if $wrong ne 0
  echo "stage2: the operating point with the resistor on failed"
  quit 1
end
let gate_v = v(vres1)
ac lin 1 10 10
strcmp wrong $curplot ac3
if $wrong ne 0
  echo "stage2: the 10 Hz run with the resistor on failed"
  quit 1
end
let gm = abs(i(vgp) + i(vgn)) / abs(v(out1))
ac lin 1 1meg 1meg
strcmp wrong $curplot ac4
if $wrong ne 0
  echo "stage2: the 1 MHz run with the resistor on failed"
  quit 1
end
let gm = abs(i(vgp) + i(vgn)) / abs(v(out1))

* figures
setplot const
let gp_v = op1.gp_v
let gn_v = op1.gn_v
let out1_v = op1.out1_v
let gp_ua = op1.gp_ua
let gn_ua = op1.gn_ua
let cell_ua = op1.cell_ua
let gate_off_v = op1.gate_v
let gate_on_v = op2.gate_v
let gm_off_us = ac1.gm * 1e6
let gm_on_us = ac3.gm * 1e6
let gm_1meg_off_us = ac2.gm * 1e6
let gm_1meg_on_us = ac4.gm * 1e6
print gp_v gn_v out1_v gp_ua gn_ua cell_ua gate_off_v gate_on_v
print gm_off_us gm_on_us gm_1meg_off_us gm_1meg_on_us

* operating point checks
if abs(gate_off_v - rail_high) > 0.01 or abs(gate_on_v - rail_low) > 0.01
  echo "stage2: VRES1 did not reach its rail"
  quit 1
end
if gp_ua < 20 or gp_ua > 60 or gn_ua < 20 or gn_ua > 60
  echo "stage2: the held outputs do not carry the mirror and sink currents"
  quit 1
end

* MPM's current over MPD's, with the resistor off: VDD feeds the mirror alone
if cell_ua > gp_ua
  let mirror_ratio = gp_ua / (cell_ua - gp_ua)
else
  echo "stage2: no current in the mirror's diode"
  quit 1
end
print mirror_ratio

* A resistor that never turned on would leave the figure at zero, so the
* 1 MHz run must show the drop that the DC-blocking path gives.
if gm_1meg_off_us > 0 and gm_1meg_on_us > 0
  let drop_1meg_db = db(gm_1meg_off_us / gm_1meg_on_us)
else
  echo "stage2: no transconductance at 1 MHz"
  quit 1
end
print drop_1meg_db
if drop_1meg_db < 1
  echo "stage2: the MOS resistor did not divert the signal at 1 MHz"
  quit 1
end

if gm_off_us > 0 and gm_on_us > 0
  let dc_gain_change_db = abs(db(gm_on_us / gm_off_us))
else
  echo "stage2: no transconductance at 10 Hz"
  quit 1
end
print dc_gain_change_db
.endc

.end
