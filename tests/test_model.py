# ---------------------------------------------------------------------------
# test_model.py  Known-answer tests of the driver model
# ---------------------------------------------------------------------------

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import jabot_model as jm  # noqa: E402

FREQ = np.geomspace(1.0, 1e9, 271)
JW   = 2j * np.pi * FREQ


# ===========================================================================
# A made-up driver with lumped, ideal blocks
# ===========================================================================

def made_up(model=jm, **changes):
    """Blocks of an ideal three-stage amplifier, for the model module given.

    gm1 = 100 uS into Ra = 1 Gohm with Cm1 = 10 pF from OUT; a linear second
    stage of 1 mS into Rb = 1 Mohm; a linear output stage of 0.1 S. The Ahuja
    branches and the shunt are open, and the feedback resistors are linear,
    so between p1 and the GBW the loop gain is beta gm1 / (j w Cm1).
    """
    gm3, gm2, rb = 0.1, 1e-3, 1e6
    current = np.linspace(-0.05, 0.05, 401)
    gates = -current / gm3
    volts = np.linspace(-2.0, 2.0, 801)
    quiet = np.zeros(FREQ.size, dtype=complex)
    open_branch = 1 / (JW * 1e-21)
    data = dict(
        freq=FREQ, gm1=np.full(FREQ.size, 1e-4, dtype=complex),
        y_out1=np.full(FREQ.size, 1e-9, dtype=complex),
        z_casp=np.full(FREQ.size, 1e3, dtype=complex), alpha_casp=np.ones(FREQ.size),
        z_casn=np.full(FREQ.size, 1e3, dtype=complex), alpha_casn=np.ones(FREQ.size),
        casp_sum=quiet, casp_out1=quiet, casn_out1=quiet, casn_gp=quiet, casn_gn=quiet,
        z_miller=1 / (JW * 10e-12), z_ahuja1=open_branch, z_ahuja2=open_branch,
        z_shunt=np.full(FREQ.size, 1e15, dtype=complex), rin=20e3, rf=40e3,
        feedback_in_v=volts, feedback_in_i=volts / 20e3,
        feedback_out_v=volts, feedback_out_i=volts / 40e3,
        state_current=np.array([-0.03, 0.0, 0.03]),
        gm2=np.full((3, FREQ.size), gm2, dtype=complex),
        c_gp=np.full(3, 1e-12), c_gn=np.full(3, 1e-12),
        c_gp_out=1e-16, c_gn_out=1e-16, c_out=0.0,
        static_current=current, static_out1=gates / (gm2 * rb),
        static_gp=gates, static_gn=gates, static_load=32.0,
        rail_out1={"vdd": quiet, "vss": quiet}, rail_gate={"vdd": quiet, "vss": quiet},
        rail_out={"vdd": quiet, "vss": quiet}, rail_casp={"vdd": quiet, "vss": quiet},
        rail_casn={"vdd": quiet, "vss": quiet},
    )
    data.update(changes)
    return model.Blocks(**data)


# ===========================================================================
# Three-stage equations
# ===========================================================================

def test_paper_equations():
    assert jm.dc_gain(1e-4, 1e-3, 0.1, 1e9, 1e6, 32) == pytest.approx(3.2e8)
    assert jm.gain_bandwidth(1e-4, 10e-12) == pytest.approx(1e7)
    assert jm.dominant_pole(1e-3, 0.1, 1e9, 1e6, 32, 10e-12) == pytest.approx(1 / 32)
    assert jm.nondominant_poles(1e-3, 0.1, 32, 1e-12, 1e-9) == pytest.approx((1e9, 1e8))
    light = jm.nondominant_poles(1e-3, 0.01, 32, 1e-12, 1e-9)
    assert light == pytest.approx((1e-3 * 0.32 / 1e-12, 1 / 32e-9))


def test_single_pole_loop():
    driver = jm.Driver(made_up(), 32, 1e-9, source_ohm=100)
    beta = (20e3 + 100) / (20e3 + 100 + 40e3)
    for f in (1e3, 1e4):
        loop = driver.loop_gain(f)[0]
        ideal = beta * 1e-4 / (2 * math.pi * f * 10e-12)
        assert abs(loop) == pytest.approx(ideal, rel=0.02)
        assert math.degrees(np.angle(loop)) == pytest.approx(-90, abs=2)


def test_closed_loop_gain_is_inverting():
    driver = jm.Driver(made_up(), 32, 1e-9, source_ohm=100)
    gain = driver.closed_loop_gain(1e3)[0]
    assert gain.real == pytest.approx(-40e3 / 20.1e3, rel=1e-3)


def full(value):
    return np.full(FREQ.size, value, dtype=complex)


def test_casp_following_the_input():
    # With the Miller branch open and Cm1 = 10 pF as the Ahuja branch alone,
    # OUT1 takes gm1 v_s less the branch's current j w Cm1 rho v_s, since
    # CASP follows SUM by rho: T = beta (gm1 - j w Cm1 rho) / (j w Cm1)
    rho, f = 2.0, 1e5
    driver = jm.Driver(made_up(z_miller=1 / (JW * 1e-21), z_ahuja1=1 / (JW * 10e-12),
                               casp_sum=full(rho)), 32, 1e-9, source_ohm=100)
    beta = 20.1e3 / 60.1e3
    omega = 2 * math.pi * f
    ideal = beta * (1e-4 - 1j * omega * 10e-12 * rho) / (1j * omega * 10e-12)
    assert driver.loop_gain(f)[0] == pytest.approx(ideal, rel=0.01)


def test_harmonic_balance_meets_the_linear_solution():
    # at a small level the harmonic balance's fundamental is the linear
    # closed-loop gain, with both Ahuja branches and every cascode term
    driver = jm.Driver(made_up(z_ahuja1=1 / (JW * 4e-12), z_ahuja2=1 / (JW * 2e-12),
                               casp_sum=full(0.6), casp_out1=full(0.01), casn_out1=full(0.05),
                               casn_gp=full(0.01), casn_gn=full(0.02)), 32, 1e-9)
    for f0 in (1e3, 1e5):
        out = driver.harmonics(0.01, f0=f0)
        assert out[0] == pytest.approx(driver.closed_loop_gain(f0)[0] * -0.01j, rel=1e-6)


# ===========================================================================
# Distortion
# ===========================================================================

def test_thd_of_amplitudes():
    assert jm.thd_db([1, 0.01, 0, 0], harmonics=4) == pytest.approx(-40)
    assert jm.thd_db([2, 0.006, 0.008, 0], harmonics=4) == pytest.approx(20 * math.log10(0.005))
    with pytest.raises(ValueError):
        jm.thd_db([0, 0.01, 0, 0], harmonics=4)
    with pytest.raises(ValueError):
        jm.thd_db([1, 0.01])


def test_linear_driver_has_no_distortion():
    driver = jm.Driver(made_up(), 32, 1e-9, source_ohm=100)
    out = driver.harmonics(0.4)
    assert abs(out[0]) == pytest.approx(0.4 * 40e3 / 20.1e3, rel=1e-3)
    assert jm.thd_db(out) < -150


def test_cubic_feedback_transfer():
    # OUT path i = (v + a v^3) / Rf: with the loop's gain, OUT holds the
    # input current, so its third harmonic is a V^2 / 4 of the fundamental
    a = 0.01
    volts = np.linspace(-2.0, 2.0, 801)
    driver = jm.Driver(made_up(feedback_out_i=(volts + a * volts ** 3) / 40e3), 32, 1e-9,
                       source_ohm=100)
    out = driver.harmonics(0.5)
    peak = abs(out[0])
    assert abs(out[2]) / peak == pytest.approx(a * peak ** 2 / 4, rel=0.03)
    assert abs(out[1]) / peak < 1e-6


def test_clipping_fails():
    driver = jm.Driver(made_up(), 32, 1e-9, source_ohm=100)
    with pytest.raises(ValueError, match="clips"):
        driver.harmonics(1.0)


# ===========================================================================
# Noise
# ===========================================================================

def test_a_weighting_table():
    # Electroacoustics - Sound level meters - Part 1: Specifications, table 3: 0.0 dB at 1 kHz, -19.1 dB at 100 Hz, -2.5 dB at 10 kHz
    gain = 20 * np.log10(jm.a_weighting([1e3, 100, 10e3]))
    assert gain == pytest.approx([0.0, -19.1, -2.5], abs=0.1)


def test_white_noise_flat_and_weighted():
    density = 10e-9
    freq = np.geomspace(10, 30e3, 200)
    white = np.full(freq.size, density)
    flat = jm.integrated_noise(freq, white)
    assert flat == pytest.approx(density * math.sqrt(20e3 - 20), rel=1e-4)
    power, _ = integrate.quad(lambda f: jm.a_weighting(f) ** 2, 20, 20e3, limit=200)
    weighted = jm.integrated_noise(freq, white, weighted=True)
    assert weighted == pytest.approx(density * math.sqrt(power), rel=1e-3)
    assert weighted < flat


def test_noise_input_faults():
    freq = np.geomspace(20, 20e3, 50)
    with pytest.raises(ValueError):
        jm.integrated_noise(freq, -np.ones(50))
    with pytest.raises(ValueError):
        jm.integrated_noise(freq[:-5], np.ones(45))
    with pytest.raises(ValueError):
        jm.integrated_noise(freq, np.ones(49))


def test_dynamic_range():
    assert jm.dynamic_range_db(1.0, 1e-5) == pytest.approx(100)


# ===========================================================================
# Supply rejection
# ===========================================================================

def test_rail_into_out1_is_an_input_error():
    # 1 nS from VDD into OUT1 is an input error of 1e-9 / gm1 per volt,
    # which the noise gain 1 + Rf / (Rs + Rin) carries to OUT
    quiet = np.zeros(FREQ.size, dtype=complex)
    driver = jm.Driver(made_up(rail_out1={"vdd": np.full(FREQ.size, 1e-9, dtype=complex),
                                          "vss": quiet}), 32, 1e-9, source_ohm=100)
    expected = -20 * math.log10(1e-9 / 1e-4 * (1 + 40e3 / 20.1e3))
    assert driver.supply_rejection_db([100], "vdd")[0] == pytest.approx(expected, abs=0.05)
    assert driver.supply_rejection_db([100], "vss")[0] > 200


def test_worse_rail_either_order():
    assert jm.worse_rejection_db(50, 40) == 40
    assert jm.worse_rejection_db(40, 50) == 40
    with pytest.raises(ValueError):
        jm.worse_rejection_db(float("nan"), 40)
    with pytest.raises(ValueError):
        jm.Driver(made_up(), 32, 1e-9).supply_rejection_db([1e3], "agnd")


# ===========================================================================
# Missing or garbled inputs
# ===========================================================================

@pytest.mark.parametrize("change", [
    {"gm1": np.full(FREQ.size, np.nan)},
    {"gm2": np.ones((2, FREQ.size))},
    {"static_current": np.linspace(0.05, -0.05, 401)},
    {"state_current": np.array([-0.03, 0.01, 0.03])},
    {"rin": -20e3},
    {"feedback_out_i": np.zeros(801)},
    {"rail_out": {"vdd": np.zeros(FREQ.size)}},
    {"freq": FREQ[::-1].copy()},
])
def test_garbled_blocks_fail(change):
    with pytest.raises(ValueError):
        made_up(**change)


def test_wrong_sign_gm1_is_refused():
    with pytest.raises(ValueError, match="positive feedback"):
        made_up(gm1=np.full(FREQ.size, -1e-4, dtype=complex))


def test_non_inverting_output_stages_are_refused():
    # OUT1 rising with the output current turns stages 2 and 3 non-inverting
    current = np.linspace(-0.05, 0.05, 401)
    with pytest.raises(ValueError, match="do not invert"):
        made_up(static_out1=current / 0.1 / 1e3)


def test_positive_feedback_loop_is_refused():
    driver = jm.Driver(made_up(), 32, 1e-9)
    loop = driver.loop_gain
    driver.loop_gain = lambda freq, current=0.0: -loop(freq, current)
    with pytest.raises(ValueError, match="not negative feedback"):
        driver.check_loop()


def test_unstable_loop_is_refused():
    # 100 nF puts the load pole under the crossover: the phase margin is
    # about -73 deg
    with pytest.raises(ValueError, match="unstable"):
        jm.Driver(made_up(), 32, 1e-7)
    # with 10 nF it still holds, by 1.5 dB of gain margin
    assert jm.Driver(made_up(), 32, 1e-8).margins.gm_db == pytest.approx(1.5, abs=0.2)


def test_missing_block_fails():
    data = dict(freq=FREQ)
    with pytest.raises(TypeError):
        jm.Blocks(**data)


def test_bench_needs_its_corner(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                 "SIGNOFF_VDD", "SIGNOFF_VNEG"):
        monkeypatch.setenv(name, "1")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(ValueError, match="SIGNOFF_NETLIST"):
        blocks.Corner.from_environment()


def test_bench_needs_its_files(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", str(tmp_path / "none")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "none")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.65"),
                        ("SIGNOFF_VNEG", "-1.65")):
        monkeypatch.setenv(name, value)
    with pytest.raises(ValueError, match="no such file"):
        blocks.Corner.from_environment()


def test_failed_ngspice_run_fails(tmp_path):
    corner = blocks.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice",
                           tmp_path, 1.65, -1.65)
    corner.header.write_text("* empty\n")
    corner.netlist.write_text("* empty\n")
    with pytest.raises(ValueError, match="ngspice failed"):
        blocks.simulate(corner, "broken", "a deck that names no cell",
                        "x1 a b nokit_cell\n.op")


def test_linear_feedback_leaves_the_amplifier():
    a = 0.01
    volts = np.linspace(-2.0, 2.0, 801)
    driver = jm.Driver(made_up(feedback_out_i=(volts + a * volts ** 3) / 40e3), 32, 1e-9,
                       source_ohm=100)
    # the source's 20.1 / 40 V gives 1 V at OUT
    assert driver.thd_db(20.1 / 40, feedback_curvature=False) < -150
    assert driver.thd_db(20.1 / 40) == pytest.approx(20 * math.log10(a / 4), abs=0.3)


# ===========================================================================
# Known answers that a flipped sign or a factor of 2 must fail
# ===========================================================================
# Each check takes the model module, so that the same check runs on the
# model and on a copy with a planted bug (below).

KNOWN_F = 1e3
NOISE_GAIN = 1 + 40e3 / 20.1e3          # 1 + Rf / (Rs + Rin) of made_up with 100 ohm
BRANCHES = dict(z_miller=1 / (JW * 6e-12), z_ahuja1=1 / (JW * 4e-12),
                z_ahuja2=1 / (JW * 2e-12))


def rail_answer(path):
    """A rail path's table value and OUT per rail volt at 1 kHz, by hand.

    made_up with Cm1 = 6 pF Miller + 4 pF Ahuja and Cm2 = 2 pF, at 1 kHz,
    where the loop gain is about 530 (so the answers hold to 0.2 %):
    * out1: a current g into OUT1 is an input error -g / gm1, carried to
      OUT by the noise gain G;
    * casp: CASP open at k volts draws j w C k / (1 + j w C Zc) through the
      4 pF Ahuja branch, taken from OUT1;
    * gate: a current g into the gates needs v(OUT1) = -g / gm2, which the
      input holds with (y_out1 + j w Cm) v(OUT1) / gm1 at SUM;
    * casn: as gate, with the 2 pF branch's current from CASN open at k;
    * out: a current g into OUT is taken by the output stage, x = -g, which
      needs v(OUT1) = (dOUT1/dx + j w C_gates dv/dx / gm2) x.
    """
    omega = 2 * math.pi * KNOWN_F
    y_m, y_y, y_n = (1j * omega * c for c in (6e-12, 4e-12, 2e-12))
    gm1, gm2, y_out1 = 1e-4, 1e-3, 1e-9
    gate_c = 2 * (1e-12 + 1e-16) * -10   # (c_gp + c_gp_out) k_gp + (c_gn + c_gn_out) k_gn
    to_out = NOISE_GAIN * (y_out1 + y_m) / gm1       # OUT per volt at OUT1
    answers = {
        "out1": (2e-9, -NOISE_GAIN * 2e-9 / gm1),
        "casp": (0.25, NOISE_GAIN * y_y * 0.25 / ((1 + y_y * 1e3) * gm1)),
        "gate": (1e-9, -to_out * 1e-9 / gm2),
        "casn": (0.25, to_out * y_n * 0.25 / ((1 + y_n * 1e3) * gm2)),
        "out":  (1e-3, -to_out * (-0.01 + 1j * omega * gate_c / gm2) * 1e-3),
    }
    return answers[path]


def check_rail_path(model, path):
    """OUT per rail volt from one rail path alone, on either rail."""
    value, expected = rail_answer(path)
    quiet = np.zeros(FREQ.size, dtype=complex)
    for rail, other in (("vdd", "vss"), ("vss", "vdd")):
        blocks_ = made_up(model, **BRANCHES,
                          **{f"rail_{path}": {rail: full(value), other: quiet}})
        driver = model.Driver(blocks_, 32, 1e-9, source_ohm=100)
        assert driver.small_signal(KNOWN_F, sources={rail: 1})[4] == pytest.approx(
            expected, rel=0.01)
        assert driver.small_signal(KNOWN_F, sources={other: 1})[4] == 0
        assert driver.supply_rejection_db([KNOWN_F], rail)[0] == pytest.approx(
            -20 * math.log10(abs(expected)), abs=0.1)


def check_poles(model):
    """poles() of made_up with Cm1 = 6 + 4 pF, Cm2 = 2 pF and A = 0.5 at 30 mA.

    gm1 = 100 uS, Ra = 1 Gohm, gm2 = 1 mS, Rb = 1 Mohm, gm3 = 0.1 S, RL = 32
    ohm, CL = 1 nF: A0 = 3.2e8, p1 = 1 / 32 rad/s, GBW = 1e7 rad/s,
    p2 = A gm2 / Cm2 and p3 = gm3 / CL, since gm3 RL > 1.
    """
    gm2 = np.full((3, FREQ.size), 1e-3, dtype=complex)
    gm2[2] = 0.5e-3
    driver = model.Driver(made_up(model, **BRANCHES, gm2=gm2), 32, 1e-9)
    hz = 1 / (2 * math.pi)
    for current, adjustment in ((0.0, 1.0), (0.03, 0.5)):
        poles = driver.poles(current)
        assert poles["a0_db"] == pytest.approx(20 * math.log10(3.2e8), abs=0.01)
        assert poles["p1_hz"] == pytest.approx(hz / 32, rel=1e-3)
        assert poles["gbw_hz"] == pytest.approx(1e7 * hz, rel=1e-3)
        assert poles["p2_hz"] == pytest.approx(adjustment * 1e-3 / 2e-12 * hz, rel=1e-3)
        assert poles["p3_hz"] == pytest.approx(0.1 / 1e-9 * hz, rel=1e-3)


def check_thd_n(model):
    """THD+N sums harmonic and noise power: RMS squares over the fundamental's."""
    harmonics = np.zeros(20)
    harmonics[:3] = (2.0, 0.006, 0.008)
    # (0.006^2 + 0.008^2) / 2 + 0.005^2 = 7.5e-5 over 2^2 / 2 = 2
    assert model.thd_n_db(harmonics, 0.005) == pytest.approx(10 * math.log10(3.75e-5))
    assert model.thd_n_db(harmonics, 0.0) == pytest.approx(model.thd_db(harmonics))
    alone = np.zeros(20)
    alone[0] = 1.0
    assert model.thd_n_db(alone, 1e-3) == pytest.approx(20 * math.log10(1e-3 * math.sqrt(2)))


KNOWN_ANSWERS = {
    **{f"rail_{path}": lambda model, path=path: check_rail_path(model, path)
       for path in ("out1", "casp", "casn", "gate", "out")},
    "poles": check_poles,
    "thd_n": check_thd_n,
}


@pytest.mark.parametrize("name", sorted(KNOWN_ANSWERS))
def test_known_answer(name):
    KNOWN_ANSWERS[name](jm)


# ===========================================================================
# Planted model bugs
# ===========================================================================
# Each patch in tests/cases/model_bugs is a deliberate test bug: a flipped
# sign or a factor of 2 in one path of the model. The test applies it to a
# copy of jabot_model.py and runs the known answer named by its file name
# (the part before the last underscore), which must fail.

BUGS = ROOT / "tests" / "cases" / "model_bugs"


def planted_model(tmp_path, patch):
    (tmp_path / "model").mkdir()
    shutil.copy(ROOT / "model" / "jabot_model.py", tmp_path / "model")
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    source = (tmp_path / "model" / "jabot_model.py").read_text()
    if source == (ROOT / "model" / "jabot_model.py").read_text():
        raise ValueError(f"{patch.name} changed nothing")
    spec = importlib.util.spec_from_file_location(f"planted_{patch.stem}",
                                                  tmp_path / "model" / "jabot_model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_known_answer_has_planted_bugs():
    names = sorted(path.stem.rsplit("_", 1)[0] for path in BUGS.glob("*.patch"))
    for name in KNOWN_ANSWERS:
        assert names.count(name) >= 2, f"{name}: needs a flipped sign and a factor of 2"
    assert set(names) <= set(KNOWN_ANSWERS)


@pytest.mark.parametrize("patch", sorted(BUGS.glob("*.patch")), ids=lambda path: path.stem)
def test_planted_bug_is_caught(tmp_path, patch):
    model = planted_model(tmp_path, patch)
    with pytest.raises(AssertionError):
        KNOWN_ANSWERS[patch.stem.rsplit("_", 1)[0]](model)
