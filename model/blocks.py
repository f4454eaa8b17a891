# ---------------------------------------------------------------------------
# blocks.py  Block simulations that set the model's parameters
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabot.measure import read_wrdata, thd_db  # noqa: E402

# AC grid of every small-signal block run
AC_SWEEP = "dec 10 10 100meg"

# Output currents of the stage-2 runs, into OUT (sourced by the PMOS) positive
STATE_CURRENTS = (-25e-3, -18e-3, -12e-3, -8e-3, -5e-3, -2.5e-3, -1e-3, -0.5e-3, 0.0,
                  0.5e-3, 1e-3, 2.5e-3, 5e-3, 8e-3, 12e-3, 18e-3, 25e-3)

# Words in an ngspice log that void a run
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|"
                      r"no convergence|gmin stepping failed|source stepping failed|"
                      r"iteration limit reached|could not find",
                      re.IGNORECASE | re.MULTILINE)


# ===========================================================================
# Corner and runs
# ===========================================================================

@dataclass
class Corner:
    name:    str
    header:  Path
    netlist: Path
    folder:  Path
    vdd:     float
    vneg:    float

    @classmethod
    def from_environment(cls):
        """The corner that signoff hands a command bench."""
        names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                 "SIGNOFF_VDD", "SIGNOFF_VNEG")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ValueError(f"not set: {', '.join(missing)}")
        env = os.environ
        corner = cls(env["SIGNOFF_CORNER"], Path(env["SIGNOFF_HEADER"]),
                     Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]),
                     float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VNEG"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise ValueError(f"{path}: no such file")
        corner.folder.mkdir(parents=True, exist_ok=True)
        return corner


def spiceinit(folder):
    """Write the ngspice start-up file of a run folder: one thread, the kit's models."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = [kit / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                      "mosvar.osdi")]
    for model in models:
        if not model.is_file():
            raise ValueError(f"{model}: no such model file")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {model}" for model in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(corner, name, title, body):
    """Run one deck in the corner's folder and return the folder.

    The deck holds the corner's models and cells and the project's upper
    levels; any ngspice error, a non-zero exit or a missing output voids it.
    """
    folder = corner.folder
    spiceinit(folder)
    deck = folder / f"{name}.cir"
    deck.write_text(f"* {title}\n"
                    f".include {corner.header}\n"
                    f".include {corner.netlist}\n"
                    f".include {ROOT / 'spice/jabot.spice'}\n\n"
                    f"{body.strip()}\n\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    fault = FAILURES.search(text)
    if status != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit status {status}"
        raise ValueError(f"{deck.name}: ngspice failed ({reason}); see {log}")
    return folder


def read_complex(folder, name, count):
    freq, vectors = read_wrdata(folder / name, complex_values=True)
    if len(vectors) != count:
        raise ValueError(f"{name}: expected {count} vectors, found {len(vectors)}")
    return np.real(freq), vectors


# ===========================================================================
# Static transfer of stages 2 and 3 with the class-AB loop
# ===========================================================================

DRIVER_CORE = """
* bias enabled: the enable inputs at the levels the level shifter gives with
* BIASEN high, VDDD at 1.2 V
xbias    vdd vss 0 vbp vbn vcp vcn 0 vdd 0 vddd vss vddd bgood  jabot_bias
vvddd    vddd 0 1.2
xstage2  out1 gp gn casn vres1 vbn vcn vdd vss 0    jabot_stage2
xoutput  gp gn out vbp vbn vdd vss abp abn vdd vddd 0  jabot_output
xsense   gp gn vres1 vbp vdd vss 0 0               jabot_sense
"""


@dataclass
class StaticTransfer:
    current: np.ndarray   # output-stage current into OUT, A
    out1:    np.ndarray   # OUT1 that holds it, V
    gp:      np.ndarray   # PMOS gate, V
    gn:      np.ndarray   # NMOS gate, V
    out:     np.ndarray   # OUT, V

    def at(self, current):
        """Node voltages (out1, gp, gn, out) that carry a given output current."""
        if not self.current[0] <= current <= self.current[-1]:
            raise ValueError(f"{current:g} A lies outside the static transfer")
        return tuple(float(np.interp(current, self.current, nodes))
                     for nodes in (self.out1, self.gp, self.gn, self.out))


def static_transfer(corner, load_ohm, span_v, step_v=0.002):
    """OUT against OUT1 into a resistive load, traced by a DC servo on OUT1.

    The servo is a fixture of the run only. Where OUT no longer follows its
    target (the output stage at its limit) the trace ends.
    """
    body = f"""
{DRIVER_CORE}
vdd   vdd  0  {{vdd}}
vss   vss  0  {{vneg}}

* DC servo: OUT1 is set so that OUT sits at the swept target
vtarget target 0 0
vref    ref 0 {{vneg + 0.8}}
eservo  drive ref out target 30
rdrive  drive out1 100

rload out 0 {load_ohm:.6g}

.nodeset v(out1)={{vneg + 0.67}} v(out)=0

.control
save v(out) v(out1) v(gp) v(gn)
dc vtarget {-span_v:.4f} {span_v:.4f} {step_v:.4f}
wrdata static.dat v(out1) v(gp) v(gn) v(out)
.endc
"""
    folder = simulate(corner, "static", "JABOT stages 2 and 3, static transfer", body)
    target, (out1, gp, gn, out) = read_wrdata(folder / "static.dat")

    # keep the stretch around OUT = 0 where OUT follows its target
    follows = np.concatenate(([True], np.diff(out) / np.diff(target) > 0.5))
    centre = int(np.argmin(np.abs(target)))
    low = centre
    while low > 0 and follows[low]:
        low -= 1
    high = centre
    while high < target.size - 1 and follows[high + 1]:
        high += 1
    keep = slice(low + (0 if follows[low] else 1), high + 1)
    current = out[keep] / load_ohm
    if current.size < 50 or np.any(np.diff(current) <= 0):
        raise ValueError("static transfer: OUT does not follow its target around 0 V")
    return StaticTransfer(current, out1[keep], gp[keep], gn[keep], out[keep])


# ===========================================================================
# Input stage
# ===========================================================================

@dataclass
class InputStage:
    freq:        np.ndarray   # Hz
    gm:          np.ndarray   # current into OUT1 per volt at INM, S
    admittance:  np.ndarray   # admittance at OUT1, S
    cascode_in:  np.ndarray   # impedance at CASP, ohm
    cascode_gain: np.ndarray  # current into OUT1 per current into CASP
    rail_vdd:    np.ndarray   # current into OUT1 per volt on VDD, S
    rail_vss:    np.ndarray   # current into OUT1 per volt on VSS, S
    casp_vdd:    np.ndarray   # open CASP per volt on VDD
    casp_vss:    np.ndarray   # open CASP per volt on VSS
    casp_inm:    np.ndarray   # open CASP per volt at INM
    casp_out1:   np.ndarray   # open CASP per volt at OUT1


def input_stage(corner, out1_v):
    """Short-circuit figures of jabot_input with OUT1 held at its working point."""
    body = f"""
* bias enabled: the enable inputs at the levels the level shifter gives with
* BIASEN high, VDDD at 1.2 V
xbias   vdd vss 0 vbp vbn vcp vcn 0 vdd 0 vddd vss vddd bgood  jabot_bias
vvddd   vddd 0 1.2
xinput  inm 0 out1 casp vbp vcp vcn vdd vss 0       jabot_input

vdd   vdd  0  dc {{vdd}}  ac 0
vss   vss  0  dc {{vneg}} ac 0
vinm  inm  0  dc 0 ac 0
vhold out1 0  dc {out1_v:.9f} ac 0
icasp 0 casp  dc 0 ac 0

.control
save i(vhold) v(casp)
op
alter vinm ac = 1
ac {AC_SWEEP}
wrdata stage1_gm.dat i(vhold) v(casp)
alter vinm ac = 0
alter vhold ac = 1
ac {AC_SWEEP}
wrdata stage1_y.dat i(vhold) v(casp)
alter vhold ac = 0
alter icasp ac = 1
ac {AC_SWEEP}
wrdata stage1_casp.dat i(vhold) v(casp)
alter icasp ac = 0
alter vdd ac = 1
ac {AC_SWEEP}
wrdata stage1_vdd.dat i(vhold) v(casp)
alter vdd ac = 0
alter vss ac = 1
ac {AC_SWEEP}
wrdata stage1_vss.dat i(vhold) v(casp)
.endc
"""
    folder = simulate(corner, "stage1", "JABOT input stage, short-circuit figures", body)
    freq, (gm, casp_inm) = read_complex(folder, "stage1_gm.dat", 2)
    _, (hold, casp_out1) = read_complex(folder, "stage1_y.dat", 2)
    _, (gain, casp) = read_complex(folder, "stage1_casp.dat", 2)
    _, (vdd, casp_vdd) = read_complex(folder, "stage1_vdd.dat", 2)
    _, (vss, casp_vss) = read_complex(folder, "stage1_vss.dat", 2)
    return InputStage(freq, gm, -hold, casp, gain, vdd, vss, casp_vdd, casp_vss, casp_inm,
                      casp_out1)


# ===========================================================================
# Second and output stages at held output currents
# ===========================================================================

@dataclass
class DriverStage:
    current:     np.ndarray   # output currents of the states, A
    freq:        np.ndarray   # Hz
    gm2:         np.ndarray   # [state, freq] current into GP and GN per volt at OUT1, S
    y_in:        np.ndarray   # admittance at OUT1 of stage 2 at idle, S
    c_gp:        np.ndarray   # [state] GP at 1 kHz with OUT held, less c_gp_out, F
    c_gn:        np.ndarray   # [state] GN at 1 kHz with OUT held, less c_gn_out, F
    c_gp_out:    float        # GP to OUT at idle, F
    c_gn_out:    float        # GN to OUT at idle, F
    c_out:       float        # OUT to AC ground from the output devices at idle, F
    cascode_in:  np.ndarray   # impedance at CASN at idle, ohm
    cascode_gain: np.ndarray  # current into GP and GN per current into CASN at idle
    rail_vdd:    tuple        # (into GP and GN, into OUT, open CASN) per volt on VDD, GP moved with it
    rail_vss:    tuple        # the same for VSS, GN moved with it
    casn_out1:   np.ndarray   # open CASN per volt at OUT1 at idle
    casn_gp:     np.ndarray   # open CASN per volt at GP at idle
    casn_gn:     np.ndarray   # open CASN per volt at GN at idle


def driver_stage(corner, transfer):
    """jabot_stage2, jabot_output and jabot_sense with OUT1, GP, GN and OUT held.

    Each state holds the nodes at the voltages of the static transfer for
    one output current, so the sensor sets the MOS resistor as it does in
    the driver.
    """
    states = [transfer.at(current) for current in STATE_CURRENTS]
    out1, gp, gn, out = states[STATE_CURRENTS.index(0.0)]
    steps = []
    for index, (s_out1, s_gp, s_gn, s_out) in enumerate(states):
        steps.append(f"""alter vhold dc = {s_out1:.9f}
alter vgp dc = {s_gp:.9f}
alter vgn dc = {s_gn:.9f}
alter vout dc = {s_out:.9f}
op
alter vhold ac = 1
ac {AC_SWEEP}
wrdata stage2_gm_{index}.dat i(vgp) i(vgn) i(vhold) v(casn)
alter vhold ac = 0
alter vgp ac = 1
ac lin 1 1k 1k
wrdata stage2_cgp_{index}.dat i(vgp)
alter vgp ac = 0
alter vgn ac = 1
ac lin 1 1k 1k
wrdata stage2_cgn_{index}.dat i(vgn)
alter vgn ac = 0""")
    states_text = "\n".join(steps)
    body = f"""
{DRIVER_CORE}
vdd   vdd   0  dc {{vdd}}  ac 0
vss   vss   0  dc {{vneg}} ac 0
vhold out1  0  dc {out1:.9f} ac 0
vgp   gp    0  dc {gp:.9f} ac 0
vgn   gn    0  dc {gn:.9f} ac 0
vout  out   0  dc {out:.9f} ac 0
icasn 0 casn   dc 0 ac 0

.control
save i(vgp) i(vgn) i(vout) i(vhold) v(casn)
{states_text}

* idle state: couplings, CASN and the rails
alter vhold dc = {out1:.9f}
alter vgp dc = {gp:.9f}
alter vgn dc = {gn:.9f}
alter vout dc = {out:.9f}
op
alter vgp ac = 1
ac lin 1 1k 1k
wrdata stage2_gpout.dat i(vout)
alter vgp ac = 0
alter vgn ac = 1
ac lin 1 1k 1k
wrdata stage2_gnout.dat i(vout)
alter vgn ac = 0
alter vout ac = 1
ac lin 1 1k 1k
wrdata stage2_out.dat i(vout) i(vgp) i(vgn)
alter vout ac = 0
alter vgp ac = 1
ac {AC_SWEEP}
wrdata stage2_gp_casn.dat v(casn)
alter vgp ac = 0
alter vgn ac = 1
ac {AC_SWEEP}
wrdata stage2_gn_casn.dat v(casn)
alter vgn ac = 0
alter icasn ac = 1
ac {AC_SWEEP}
wrdata stage2_casn.dat i(vgp) i(vgn) v(casn)
alter icasn ac = 0

* rails, with GP held to VDD and GN to VSS as the class-AB loop holds them
alter vdd ac = 1
alter vgp ac = 1
ac {AC_SWEEP}
wrdata stage2_vdd.dat i(vgp) i(vgn) i(vout) v(casn)
alter vdd ac = 0
alter vgp ac = 0
alter vss ac = 1
alter vgn ac = 1
ac {AC_SWEEP}
wrdata stage2_vss.dat i(vgp) i(vgn) i(vout) v(casn)
.endc
"""
    folder = simulate(corner, "stage2", "JABOT second and output stages, held states", body)
    omega = 2 * math.pi * 1e3
    gm2, c_gp, c_gn = [], [], []
    idle = STATE_CURRENTS.index(0.0)
    for index in range(len(states)):
        freq, (into_gp, into_gn, hold, casn_out1) = read_complex(
            folder, f"stage2_gm_{index}.dat", 4)
        gm2.append(into_gp + into_gn)
        if index == idle:
            y_in, idle_casn_out1 = -hold, casn_out1
        _, (hold_gp,) = read_complex(folder, f"stage2_cgp_{index}.dat", 1)
        _, (hold_gn,) = read_complex(folder, f"stage2_cgn_{index}.dat", 1)
        c_gp.append(float(np.imag(-hold_gp[0])) / omega)
        c_gn.append(float(np.imag(-hold_gn[0])) / omega)
    _, (gp_out,) = read_complex(folder, "stage2_gpout.dat", 1)
    _, (gn_out,) = read_complex(folder, "stage2_gnout.dat", 1)
    _, (out_hold, out_gp, out_gn) = read_complex(folder, "stage2_out.dat", 3)
    c_gp_out = float(np.imag(gp_out[0])) / omega
    c_gn_out = float(np.imag(gn_out[0])) / omega
    # each gate's capacitance was taken with OUT held, so it holds the part
    # to OUT, which the model carries on its own: leave it out here, so the
    # gate node counts it once
    c_gp = np.array(c_gp) - c_gp_out
    c_gn = np.array(c_gn) - c_gn_out
    c_out = float(np.imag(-out_hold[0])) / omega - c_gp_out - c_gn_out
    cfreq, (casn_gp, casn_gn, casn) = read_complex(folder, "stage2_casn.dat", 3)
    _, (gp_casn,) = read_complex(folder, "stage2_gp_casn.dat", 1)
    _, (gn_casn,) = read_complex(folder, "stage2_gn_casn.dat", 1)
    _, (vdd_gp, vdd_gn, vdd_out, vdd_casn) = read_complex(folder, "stage2_vdd.dat", 4)
    _, (vss_gp, vss_gn, vss_out, vss_casn) = read_complex(folder, "stage2_vss.dat", 4)
    if not np.array_equal(cfreq, freq):
        raise ValueError("stage2: frequency grids differ")
    return DriverStage(np.array(STATE_CURRENTS), freq, np.array(gm2), y_in, c_gp,
                       c_gn, c_gp_out, c_gn_out, c_out, casn, casn_gp + casn_gn,
                       (vdd_gp + vdd_gn, vdd_out, vdd_casn), (vss_gp + vss_gn, vss_out, vss_casn),
                       idle_casn_out1, gp_casn, gn_casn)


# ===========================================================================
# Compensation and feedback networks
# ===========================================================================

@dataclass
class Compensation:
    freq:    np.ndarray
    miller:  np.ndarray   # impedance OUT to OUT1, ohm
    ahuja1:  np.ndarray   # impedance OUT to CASP, ohm
    ahuja2:  np.ndarray   # impedance OUT to CASN, ohm


def compensation(corner):
    body = f"""
xcomp  out1 casp casn out vss 0   jabot_comp

vss    vss  0  {{vneg}}
vout1  out1 0  0
vcasp  casp 0  0
vcasn  casn 0  0
vout   out  0  dc 0 ac 1

.control
save i(vout1) i(vcasp) i(vcasn)
ac {AC_SWEEP}
wrdata comp.dat i(vout1) i(vcasp) i(vcasn)
.endc
"""
    folder = simulate(corner, "comp", "JABOT compensation network", body)
    freq, (miller, ahuja1, ahuja2) = read_complex(folder, "comp.dat", 3)
    return Compensation(freq, 1 / miller, 1 / ahuja1, 1 / ahuja2)


@dataclass
class Feedback:
    rin:      float        # IN to SUM with the dummy switch, ohm
    rf:       float        # OUT to SUM through the range switch, ohm
    freq:     np.ndarray
    shunt:    np.ndarray   # impedance SUM to AGND of the Rc-Cc branch, ohm
    in_v:     np.ndarray   # IN, V
    in_i:     np.ndarray   # current into SUM from IN, SUM at AGND, A
    out_v:    np.ndarray   # OUT, V
    out_i:    np.ndarray   # current into SUM from OUT, SUM at AGND, A


def _halves(folder, stem):
    """One DC sweep from its two halves, each run from 0 V outward.

    The low half is reversed and its 0 V point, which the high half also
    holds, dropped, so the scale rises strictly.
    """
    low_v, (low_i,) = read_wrdata(folder / f"{stem}_low.dat")
    high_v, (high_i,) = read_wrdata(folder / f"{stem}_high.dat")
    if low_v[0] != 0 or high_v[0] != 0:
        raise ValueError(f"{stem}: a half does not start at 0 V")
    return (np.concatenate((low_v[:0:-1], high_v)),
            np.concatenate((low_i[:0:-1], high_i)))


def feedback(corner, gain, span_v=2.5):
    """jabot_feedback in one range (gain 0: 0 dB, 1: +6 dB) with its ends held.

    The DC sweeps trace the switches' triode curvature, a thousandth of the
    resistor current, so they run with a tighter relative tolerance. OUT is
    swept between the rails, the range it can reach. Each sweep runs in two
    halves that start at the operating point, AGND, and walk out in 5 mV
    steps: a sweep that jumped from AGND to its far end on its first step met
    a singular matrix at the +6 dB resistor's inner node there.
    """
    body = f"""
* bias enabled: the enable inputs at the levels the level shifter gives with
* BIASEN high, VDDD at 1.2 V
xbias      vdd vss 0 vbp vbn vcp vcn 0 vdd 0 vddd vss vddd bgood  jabot_bias
vvddd      vddd 0 1.2
xfeedback  in sum out gain_pin vdd vss 0 0 vbp vbn rcc   jabot_feedback
xwell      vdd vss 0 0                               jabot_feedback_well

vdd   vdd  0  {{vdd}}
vss   vss  0  {{vneg}}
vgain gain_pin 0 {gain * corner.vdd:.4f}
vin   in   0  dc 0 ac 0
vsum  sum  0  dc 0 ac 0
vout  out  0  dc 0 ac 0

.control
save i(vsum)
op
alter vin ac = 1
ac lin 1 10 10
wrdata feedback_in.dat i(vsum)
alter vin ac = 0
alter vout ac = 1
ac lin 1 10 10
wrdata feedback_out.dat i(vsum)
alter vout ac = 0
alter vsum ac = 1
ac {AC_SWEEP}
wrdata feedback_sum.dat i(vsum)
alter vsum ac = 0
option reltol=1e-7
dc vin 0 {-span_v:.3f} -0.005
wrdata feedback_in_dc_low.dat i(vsum)
dc vin 0 {span_v:.3f} 0.005
wrdata feedback_in_dc_high.dat i(vsum)
dc vout 0 {corner.vneg:.3f} -0.005
wrdata feedback_out_dc_low.dat i(vsum)
dc vout 0 {corner.vdd:.3f} 0.005
wrdata feedback_out_dc_high.dat i(vsum)
.endc
"""
    folder = simulate(corner, "feedback", "JABOT feedback network, one range", body)
    _, (from_in,) = read_complex(folder, "feedback_in.dat", 1)
    _, (from_out,) = read_complex(folder, "feedback_out.dat", 1)
    freq, (at_sum,) = read_complex(folder, "feedback_sum.dat", 1)
    rin = 1 / float(np.real(from_in[0]))
    rf = 1 / float(np.real(from_out[0]))
    shunt = 1 / (-at_sum - 1 / rin - 1 / rf)
    if not (rin > 0 and rf > 0):
        raise ValueError(f"feedback: resistances {rin:g} and {rf:g} ohm are not positive")
    in_v, in_i = _halves(folder, "feedback_in_dc")
    out_v, out_i = _halves(folder, "feedback_out_dc")
    return Feedback(rin, rf, freq, shunt, in_v, in_i, out_v, out_i)


# ===========================================================================
# Whole-driver runs: output noise and the 1 kHz distortion
# ===========================================================================

def supplies(corner, gain):
    """Rails, the GAIN pin and the sequencer's final state of a whole-driver run (gain 0: 0 dB, 1: +6 dB)."""
    return (f".include {ROOT / 'benches/sequenced.spice'}\n"
            "vdd   vdd  0  {vdd}\n"
            "vss   vss  0  {vneg}\n"
            f"vgain gain_pin 0 {gain * corner.vdd:.4f}\n")


def output_noise(corner, gain, load_ohm=32, load_f=1e-9):
    """Output noise density of the whole driver from .noise, V per root Hz."""
    body = f"""
{supplies(corner, gain)}
vsrc  src  0  dc 0 ac 1
rsrc  src  in 100
xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot
rload out 0 {load_ohm:.6g}
cload out 0 {load_f:.6g}

.control
noise v(out) vsrc dec 50 20 20k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
"""
    folder = simulate(corner, "noise", "JABOT output noise density", body)
    freq, (density,) = read_wrdata(folder / "noise.dat")
    return freq, density


def source_peak(gain, peak_out):
    """The source's peak for a rated output peak, as the thd bench sets it: peak / (1 + gain)."""
    return peak_out / (1.0 + gain)


def transistor_thd(corner, gain, peak_source, load_ohm, load_f, f0=1e3):
    """THD of the whole transistor driver, 1 kHz sine of peak_source through 100 ohm, steady state."""
    period = 1 / f0
    body = f"""
{supplies(corner, gain)}
vsrc  src  0  sin(0 {peak_source:.9g} {f0:.6g})
rsrc  src  in 100
xdut  in out gain_pin en 0 vdd vss 0 vddd enr bgood biasen relg relo jabot
rload out 0 {load_ohm:.6g}
cload out 0 {load_f:.6g}

.control
save v(out)
tran {period / 5000:.4g} {4.2 * period:.4g} {2 * period:.4g} {period / 5000:.4g}
wrdata thd.dat v(out)
.endc
"""
    folder = simulate(corner, "thd", "JABOT 1 kHz distortion on transistors", body)
    time, vectors = read_wrdata(folder / "thd.dat")
    if len(vectors) != 1:
        raise ValueError(f"thd.dat: expected one vector, found {len(vectors)}")
    return thd_db(time, vectors[0], f0, cycles=2)


# ===========================================================================
# Transistor runs of the sign-off benches, to hold the model against
# ===========================================================================

def bench_deck(name, params):
    """The body of benches/NAME.sp with the row's conditions as parameters.

    simulate() includes the top cell, so the deck's own include of it and
    its .end are dropped; a deck without them is refused.
    """
    path = ROOT / "benches" / f"{name}.sp"
    lines = path.read_text().splitlines()
    include = [line for line in lines if line.split()[:2] == [".include", "../spice/jabot.spice"]]
    end = [line for line in lines if line.strip().lower() == ".end"]
    if len(include) != 1 or len(end) != 1:
        raise ValueError(f"{path}: expected one include of ../spice/jabot.spice and one .end")
    kept = [line for line in lines[1:] if line not in include + end]
    kept = [f".include {ROOT / 'benches/sequenced.spice'}" if line == ".include sequenced.spice" else line
            for line in kept]
    values = " ".join(f"{key}={value}" for key, value in params.items())
    return (f".param {values}\n" if params else "") + "\n".join(kept)


def echoed(folder, name, figures):
    """Figures that a deck printed as 'name = number' into its log."""
    text = (folder / f"{name}.log").read_text(errors="replace")
    values = {}
    for figure in figures:
        found = re.findall(rf"^\s*{figure}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name}.log: {figure} printed {len(found)} times, not once")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"{name}.log: {figure} = {found[0]} is not a number")
        values[figure] = value
    return values


def transistor_psrr(corner):
    """The psrr bench on the transistors: rejection from each rail at 1 kHz, 0 dB range, dB."""
    folder = simulate(corner, "psrr", "JABOT supply rejection on transistors",
                      bench_deck("psrr", {}))
    figures = echoed(folder, "psrr", ("positive_db", "negative_db"))
    return {"vdd": figures["positive_db"], "vss": figures["negative_db"]}


def transistor_loop(corner, gain, cload, iload=0.0):
    """The loop bench on the transistors: the loop gain T against frequency."""
    name = f"loop_{gain}"
    folder = simulate(corner, name, "JABOT main loop gain on transistors",
                      bench_deck("loop", {"gain": gain, "cload": f"{cload:.6g}",
                                          "iload": f"{iload:.6g}"}))
    freq, (loop,) = read_complex(folder, "loop.dat", 1)
    (folder / "loop.dat").rename(folder / f"{name}.dat")
    return freq, loop


# ===========================================================================
# The model's block data at one corner
# ===========================================================================

@dataclass
class Measured:
    """The block runs of one corner and resistive load that no range changes."""
    load_ohm: float
    transfer: StaticTransfer
    stage1:   InputStage
    driver:   DriverStage
    comp:     Compensation


def measure(corner, load_ohm=32.0, span_v=None):
    span = span_v if span_v is not None else min(corner.vdd, -corner.vneg) - 0.2
    transfer = static_transfer(corner, load_ohm, span)
    stage1 = input_stage(corner, transfer.at(0.0)[0])
    driver = driver_stage(corner, transfer)
    comp = compensation(corner)
    for name, grid in (("stage2", driver.freq), ("comp", comp.freq)):
        if not np.array_equal(grid, stage1.freq):
            raise ValueError(f"{name}: frequency grid differs from the input stage's")
    return Measured(load_ohm, transfer, stage1, driver, comp)


def model_blocks(measured, network):
    """The model's Blocks from the shared runs and one range's feedback network."""
    from jabot_model import Blocks

    stage1, driver, comp, transfer = (measured.stage1, measured.driver, measured.comp,
                                      measured.transfer)
    if not np.array_equal(network.freq, stage1.freq):
        raise ValueError("feedback: frequency grid differs from the input stage's")
    return Blocks(
        freq=stage1.freq, gm1=stage1.gm, y_out1=stage1.admittance + driver.y_in,
        z_casp=stage1.cascode_in, alpha_casp=stage1.cascode_gain,
        z_casn=driver.cascode_in, alpha_casn=driver.cascode_gain,
        casp_sum=stage1.casp_inm, casp_out1=stage1.casp_out1,
        casn_out1=driver.casn_out1, casn_gp=driver.casn_gp, casn_gn=driver.casn_gn,
        z_miller=comp.miller, z_ahuja1=comp.ahuja1, z_ahuja2=comp.ahuja2,
        z_shunt=network.shunt, rin=network.rin, rf=network.rf,
        feedback_in_v=network.in_v, feedback_in_i=network.in_i,
        feedback_out_v=network.out_v, feedback_out_i=network.out_i,
        state_current=driver.current, gm2=driver.gm2, c_gp=driver.c_gp, c_gn=driver.c_gn,
        c_gp_out=driver.c_gp_out, c_gn_out=driver.c_gn_out, c_out=driver.c_out,
        static_current=transfer.current, static_out1=transfer.out1,
        static_gp=transfer.gp, static_gn=transfer.gn, static_load=measured.load_ohm,
        rail_out1={"vdd": stage1.rail_vdd, "vss": stage1.rail_vss},
        rail_gate={"vdd": driver.rail_vdd[0], "vss": driver.rail_vss[0]},
        rail_out={"vdd": driver.rail_vdd[1], "vss": driver.rail_vss[1]},
        rail_casp={"vdd": stage1.casp_vdd, "vss": stage1.casp_vss},
        rail_casn={"vdd": driver.rail_vdd[2], "vss": driver.rail_vss[2]},
    )
