# ---------------------------------------------------------------------------
# test_model.py  Known-answer tests of the driver model
# ---------------------------------------------------------------------------

import math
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

def made_up(**changes):
    """Blocks of an ideal three-stage amplifier.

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
    return jm.Blocks(**data)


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
    # IEC 61672-1 Table 3: 0.0 dB at 1 kHz, -19.1 dB at 100 Hz, -2.5 dB at 10 kHz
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
