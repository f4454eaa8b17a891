# ---------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the measurement library
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabot.measure import (a_weighted, a_weighted_peak, a_weighting_gain,  # noqa: E402
                           afactor, loop_margins, power_mw, read_wrdata, rms, thd_db)

CASES = ROOT / "tests" / "cases"
P     = np.polynomial.Polynomial


def write_columns(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


# ===========================================================================
# wrdata reader
# ===========================================================================

def test_reads_real_transient_sample():
    time, vectors = read_wrdata(CASES / "rc_tran.dat")
    assert len(vectors) == 2
    assert time.size == 63
    assert time[0] == 0 and time[-1] == pytest.approx(500e-6)
    assert np.allclose(vectors[0], np.sin(2 * np.pi * 1e3 * time), atol=1e-7)
    assert vectors[1][-1] == pytest.approx(0.453561366)


def test_reads_complex_ac_sample():
    freq, vectors = read_wrdata(CASES / "rc_ac.dat", complex_values=True)
    assert len(vectors) == 1
    assert np.allclose(freq, [1e2, 1e3, 1e4])
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 100e-9)
    assert np.allclose(vectors[0], expected, rtol=1e-7)


def test_complex_sample_read_as_real_fails():
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(CASES / "rc_ac.dat")


def test_real_sample_read_as_complex_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "rc_tran.dat", complex_values=True)


@pytest.mark.parametrize("text, message", [
    ("",                                      "no data"),
    ("  \n\n",                                "no data"),
    ("1e-3 0.5\n2e-3 abc\n",                  "non-numeric"),
    ("time v(out)\n1e-3 0.5\n",               "non-numeric"),
    ("1e-3 0.5\n2e-3 nan\n",                  "non-finite"),
    ("1e-3 0.5\n2e-3 0.6 2e-3\n",             "columns"),
    ("1e-3 0.5\n3e-3 0.6\n2e-3 0.7\n",        "monotonic"),
    ("1e-3 0.5\n1e-3 0.6\n",                  "monotonic"),
    ("1e-3 0.5 1e-3 0.1\n2e-3 0.6 2.5e-3 0.2\n", "repeat the scale"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")


def test_falling_scale_is_accepted(tmp_path):
    path = tmp_path / "sweep.dat"
    write_columns(path, [25e-3, 0.0, -25e-3], [1.0, 2.0, 3.0])
    scale, vectors = read_wrdata(path)
    assert scale[0] == 25e-3 and vectors[0][2] == 3.0


# ===========================================================================
# Harmonic distortion
# ===========================================================================

F0        = 1e3
AMPLITUDE = 0.75


def distorted_sine(h2_db, h3_db, start=0.13e-3, periods=5.24, per_period=2000, seed=1):
    rng = np.random.default_rng(seed)
    count = int(periods * per_period)
    step = 1 / (F0 * per_period)
    time = start + step * (np.arange(count) + rng.uniform(-0.3, 0.3, count))
    time[0], time[-1] = start, start + (count - 1) * step
    phase = 2 * np.pi * F0 * time
    v = (0.1 + AMPLITUDE * np.sin(phase + 0.3)
         + AMPLITUDE * 10 ** (h2_db / 20) * np.sin(2 * phase + 1.1)
         + AMPLITUDE * 10 ** (h3_db / 20) * np.sin(3 * phase + 2.0))
    return time, v


@pytest.mark.parametrize("h2_db, h3_db", [(-60, -70), (-70, -60), (-53.98, -70), (-60, -63.98)])
def test_thd_recovers_known_harmonics(h2_db, h3_db):
    result = thd_db(*distorted_sine(h2_db, h3_db), F0)
    expected = 10 * math.log10(10 ** (h2_db / 10) + 10 ** (h3_db / 10))
    assert result.db == pytest.approx(expected, abs=0.1)
    assert result.fundamental_v == pytest.approx(AMPLITUDE, rel=1e-3)
    relative_db = 20 * np.log10(result.harmonics_v / result.fundamental_v)
    assert relative_db[1] == pytest.approx(h2_db, abs=0.1)
    assert relative_db[2] == pytest.approx(h3_db, abs=0.1)
    assert np.all(relative_db[3:] < -110)


def test_thd_accepts_ngspice_tstart_offset():
    # tran 0.2u 4m 2m saves its first point at 2.000056 ms
    time = np.concatenate(([2.000056e-3], 2.000056e-3 + 0.2e-6 * np.arange(1, 10000), [4e-3]))
    phase = 2 * np.pi * F0 * time
    v = AMPLITUDE * (np.sin(phase) + 10 ** (-60 / 20) * np.sin(2 * phase))
    result = thd_db(time, v, F0)
    assert result.db == pytest.approx(-60, abs=0.1)
    assert result.fundamental_v == pytest.approx(AMPLITUDE, rel=1e-3)


def test_thd_with_given_cycles():
    time, v = distorted_sine(-60, -70)
    assert thd_db(time, v, F0, cycles=2).db == pytest.approx(-59.586, abs=0.1)
    with pytest.raises(ValueError, match="requested"):
        thd_db(time, v, F0, cycles=6)


def test_thd_counts_only_requested_harmonics():
    result = thd_db(*distorted_sine(-60, -40), F0, harmonics=2)
    assert result.db == pytest.approx(-60, abs=0.1)


def test_thd_needs_two_periods():
    with pytest.raises(ValueError, match="at least 2"):
        thd_db(*distorted_sine(-60, -70, periods=1.9), F0)


def test_thd_rejects_nan():
    time, v = distorted_sine(-60, -70)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        thd_db(time, v, F0)


def test_thd_rejects_unordered_time():
    time, v = distorted_sine(-60, -70)
    time[[50, 51]] = time[[51, 50]]
    with pytest.raises(ValueError, match="increasing"):
        thd_db(time, v, F0)


def test_thd_rejects_coarse_time_step():
    with pytest.raises(ValueError, match="coarse"):
        thd_db(*distorted_sine(-60, -70, per_period=30), F0)


def test_thd_rejects_missing_fundamental():
    time = np.linspace(0, 5e-3, 5001)
    with pytest.raises(ValueError, match="no component"):
        thd_db(time, np.full_like(time, 0.6), F0)


# ===========================================================================
# Loop margins, synthetic rational loop gains
# ===========================================================================

# Polynomials are taken in s / (2 pi F_REF) to keep np.roots well conditioned.
F_REF = 1e5


def pole(f):
    return P([1, F_REF / f])


def rhp_zero(f):
    return P([1, -F_REF / f])


def resonance(f, q):
    ratio = F_REF / f
    return P([1, ratio / q, ratio ** 2])


def reflect(poly):
    coef = poly.coef.copy()
    coef[1::2] *= -1
    return P(coef)


def response(gain, numerator, denominator, freq):
    sigma = 1j * np.asarray(freq) / F_REF
    value = gain * np.ones_like(sigma)
    for factor in numerator:
        value = value * factor(sigma)
    for factor in denominator:
        value = value / factor(sigma)
    return value


def continuous_phase(numerator, denominator, freq):
    # Every factor keeps its own angle inside (-180, 180), so the sum needs no unwrap.
    sigma = 1j * freq / F_REF
    phase = sum(np.angle(factor(sigma), deg=True) for factor in numerator)
    return phase - sum(np.angle(factor(sigma), deg=True) for factor in denominator)


def unity_crossings(gain, numerator, denominator):
    top = P([gain]) * np.prod(numerator + [P([1])])
    bottom = np.prod(denominator + [P([1])])
    roots = (top * reflect(top) - bottom * reflect(bottom)).roots()
    omega = [r.imag for r in roots if r.imag > 0 and abs(r.real) < 1e-7 * abs(r)]
    return np.array(sorted(F_REF * w for w in omega))


def negative_real_crossings(gain, numerator, denominator):
    top = P([gain]) * np.prod(numerator + [P([1])])
    bottom = np.prod(denominator + [P([1])])
    product = top * reflect(bottom)
    imaginary = P([c * (0, 1, 0, -1)[k % 4] for k, c in enumerate(product.coef)])
    omega = [r.real for r in imaginary.roots() if r.real > 0 and abs(r.imag) < 1e-9 * abs(r)]
    freq = np.array(sorted(F_REF * w for w in omega))
    return freq[response(gain, numerator, denominator, freq).real < 0]


def sweep(points_per_decade, low=1.0, high=1e9):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * points_per_decade) + 1)


THREE_POLE = (1000.0, [], [pole(100.0), pole(300e3), pole(2e6)])


def test_three_pole_phase_and_gain_margin():
    gain, numerator, denominator = THREE_POLE
    crossover = unity_crossings(*THREE_POLE)
    assert crossover.size == 1
    pm_expected = 180 + continuous_phase(numerator, denominator, crossover)[0]
    phase_crossing = negative_real_crossings(*THREE_POLE)
    assert phase_crossing.size == 1
    gm_expected = -20 * math.log10(abs(response(*THREE_POLE, phase_crossing)[0]))
    assert 30 < pm_expected < 70 and 5 < gm_expected < 40

    freq = sweep(40)
    margins = loop_margins(freq, response(*THREE_POLE, freq))
    assert margins.pm_deg == pytest.approx(pm_expected, abs=0.5)
    assert margins.crossover_hz == pytest.approx(crossover[0], rel=0.01)
    assert margins.gm_db == pytest.approx(gm_expected, abs=0.1)
    assert margins.gm_hz == pytest.approx(phase_crossing[0], rel=0.01)
    assert margins.gm_in_range


def test_right_half_plane_zero_costs_phase():
    loop = (1000.0, [rhp_zero(1e6)], [pole(100.0), pole(10e6)])
    crossover = unity_crossings(*loop)
    pm_expected = 180 + continuous_phase(loop[1], loop[2], crossover)[0]
    phase_crossing = negative_real_crossings(*loop)
    gm_expected = -20 * math.log10(abs(response(*loop, phase_crossing)[0]))

    freq = sweep(40)
    margins = loop_margins(freq, response(*loop, freq))
    assert margins.pm_deg == pytest.approx(pm_expected, abs=0.5)
    assert margins.gm_db == pytest.approx(gm_expected, abs=0.1)
    assert margins.gm_in_range


def test_resonance_reports_the_lowest_of_three_crossings():
    loop = (300.0, [], [pole(1e3), resonance(1e6, 10.0)])
    crossings = unity_crossings(*loop)
    assert crossings.size == 3
    margins_expected = 180 + continuous_phase(loop[1], loop[2], crossings)
    worst = int(np.argmin(margins_expected))
    assert margins_expected[worst] < 0 < margins_expected[0]

    freq = sweep(1000, high=1e8)
    margins = loop_margins(freq, response(*loop, freq))
    assert margins.pm_deg == pytest.approx(margins_expected[worst], abs=0.5)
    assert margins.crossover_hz == pytest.approx(crossings[worst], rel=0.01)

    # The phase passes -180 only where |T| > 1, so the margin is a bound at the sweep end.
    assert not margins.gm_in_range
    assert margins.gm_hz == freq[-1]
    assert margins.gm_db == pytest.approx(-20 * math.log10(abs(response(*loop, freq[-1:])[0])))


def test_single_pole_flags_gain_margin_out_of_range():
    loop = (1000.0, [], [pole(100.0)])
    freq = sweep(20, high=1e7)
    margins = loop_margins(freq, response(*loop, freq))
    assert margins.pm_deg == pytest.approx(90.06, abs=0.1)
    assert margins.crossover_hz == pytest.approx(100e3, rel=0.01)
    assert not margins.gm_in_range
    assert math.isfinite(margins.gm_db)
    assert margins.gm_db == pytest.approx(40.0, abs=0.01)


# ===========================================================================
# Loop margins, hand-made points
# ===========================================================================

def loop_points(magnitude_db, phase_deg):
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    freq = 10.0 ** np.arange(magnitude_db.size)
    return freq, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))


@pytest.mark.parametrize("phase, pm_expected, crossover_expected", [
    ([-100, -120, -140, -160], 30.0, 10 ** 2.5),
    ([-160, -140, -120, -100], 30.0, 10 ** 0.5),
])
def test_worst_of_two_unity_crossings(phase, pm_expected, crossover_expected):
    margins = loop_margins(*loop_points([-20, 20, 20, -20], phase))
    assert margins.pm_deg == pytest.approx(pm_expected)
    assert margins.crossover_hz == pytest.approx(crossover_expected)


@pytest.mark.parametrize("magnitude, gm_expected, gm_hz_expected", [
    ([20, -20, -30, -10, -20, -50], 15.0, 10 ** 3.5),
    ([20, -20, -10, -30, -40, -50], 15.0, 10 ** 1.5),
])
def test_worst_of_two_phase_crossings(magnitude, gm_expected, gm_hz_expected):
    margins = loop_margins(*loop_points(magnitude, [-100, -170, -190, -190, -170, -170]))
    assert margins.gm_db == pytest.approx(gm_expected)
    assert margins.gm_hz == pytest.approx(gm_hz_expected)
    assert margins.gm_in_range


def test_phase_crossing_below_last_unity_crossing_is_ignored():
    margins = loop_margins(*loop_points([20, -20, -20, 10, -30, -40],
                                        [-100, -170, -190, -170, -170, -190]))
    assert margins.gm_db == pytest.approx(35.0)
    assert margins.gm_hz == pytest.approx(10 ** 4.5)


def test_phase_crossing_at_minus_540_counts():
    margins = loop_margins(*loop_points([20, -20, -30, -25, -15, -10, -12],
                                        [0, -100, -170, -300, -450, -530, -550]))
    assert margins.gm_db == pytest.approx(11.0)
    assert margins.gm_hz == pytest.approx(10 ** 5.5)


def test_phase_of_minus_180_at_crossover_gives_zero_margins():
    margins = loop_margins(*loop_points([20, -20, -40], [-160, -200, -220]))
    assert margins.pm_deg == pytest.approx(0.0)
    assert margins.gm_db == pytest.approx(0.0)
    assert margins.gm_hz == pytest.approx(10 ** 0.5)


def test_phase_resting_on_minus_180():
    with np.errstate(all="raise"):
        margins = loop_margins(*loop_points([20, -20, -30, -40], [-100, -180, -180, -200]))
    assert margins.pm_deg == pytest.approx(40.0)
    assert margins.gm_db == pytest.approx(20.0)
    assert margins.gm_hz == pytest.approx(10.0)


def test_unwrapped_phase_gives_negative_margin():
    margins = loop_margins(*loop_points([40, 20, -20, -40], [-90, -170, -230, -260]))
    assert margins.pm_deg == pytest.approx(-20.0)


@pytest.mark.parametrize("magnitude, phase, message", [
    ([-10, -20, -30],       [0, -90, -180],       "never crosses"),
    ([20, -20],             [0, -90],             "at least 3"),
    ([20, float("nan"), -20], [0, -90, -180],     "NaN"),
])
def test_loop_margins_failures(magnitude, phase, message):
    with pytest.raises(ValueError, match=message):
        loop_margins(*loop_points(magnitude, phase))


def test_loop_margins_rejects_unordered_frequency():
    freq, gain = loop_points([20, 10, -10, -20], [0, -90, -120, -150])
    with pytest.raises(ValueError, match="increasing"):
        loop_margins(freq[::-1], gain)


# ===========================================================================
# RMS, power and attenuation factor
# ===========================================================================

def test_rms_and_power_of_a_sine():
    time = np.linspace(0, 3e-3, 30001)
    v = 2.0 * np.sin(2 * np.pi * F0 * time)
    assert rms(time, v) == pytest.approx(2 / math.sqrt(2), rel=1e-6)
    assert power_mw(time, v, 16.0) == pytest.approx(125.0, rel=1e-6)


def test_rms_window_edges():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    v = np.array([0.0, 0.0, 2.0, 2.0])
    assert rms(time, v, start=1.5, stop=3.0) == pytest.approx(2.0)
    assert rms(time, v, start=0.0, stop=2.0) == pytest.approx(math.sqrt(2.0), rel=1e-6)
    with pytest.raises(ValueError, match="not before"):
        rms(time, v, start=2.0, stop=1.0)
    with pytest.raises(ValueError, match="outside"):
        rms(time, v, start=0.0, stop=4.0)
    with pytest.raises(ValueError, match="resistance"):
        power_mw(time, v, 0.0)


def test_afactor_ratio_and_order():
    assert afactor(-0.6 + 0.8j, 0.5) == pytest.approx(2.0)
    assert afactor(0.5, -0.6 + 0.8j) == pytest.approx(0.5)
    assert np.allclose(afactor([1j, 3.0], [2.0, 1.0]), [0.5, 3.0])
    with pytest.raises(ValueError, match="zero"):
        afactor(1e-3, 0.0)
    with pytest.raises(ValueError, match="NaN"):
        afactor(complex("nan"), 1.0)


# ===========================================================================
# A-weighting in the time domain
# ===========================================================================

def uneven_grid(stop, step, seed=3):
    """Time points from 0 to stop with steps drawn between 0.3 and 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


@pytest.mark.parametrize("freq, step, table_db", [
    (1e3,  5e-6,   0.0),
    (100,  20e-6, -19.1),
    (10e3, 0.5e-6, -2.5),
])
def test_a_weighting_of_steady_sines(freq, step, table_db):
    # frequency-weighting table of Electroacoustics - Sound level meters - Part 1: Specifications (table 3), to its printed 0.1 dB; the last 5 periods
    # follow 150 ms for the 20.6 Hz poles to settle
    time = uneven_grid(0.2, step)
    weighted = a_weighted(time, 0.5 * np.sin(2 * np.pi * freq * time + 0.4))
    late = time > time[-1] - 5 / freq
    gain_db = 20 * math.log10(np.max(np.abs(weighted[late])) / 0.5)
    assert gain_db == pytest.approx(table_db, abs=0.06)
    assert 20 * math.log10(a_weighting_gain(freq)) == pytest.approx(table_db, abs=0.06)


def test_a_weighting_gain_at_1khz_is_one():
    assert a_weighting_gain(1e3) == pytest.approx(1.0, abs=1e-12)


def reference_step(time):
    """Unit step response of the A-weighting poles and zeros, by scipy on a 50 ns grid."""
    from scipy import signal
    zeros = [0.0] * 4
    poles = [-2 * math.pi * f for f in (20.6, 20.6, 107.7, 737.9, 12194.0, 12194.0)]
    s = 2j * math.pi * 1e3
    gain = 1 / abs(s ** 4 / np.prod([s - p for p in poles]))
    grid = np.linspace(0, time[-1], int(time[-1] / 50e-9) + 1)
    _, response = signal.step(signal.ZerosPolesGain(zeros, poles, gain), T=grid)
    return np.interp(time, grid, response)


def test_a_weighted_step_response():
    # 10 mV step at 2 ms on an uneven grid, fine around the step
    time = np.unique(np.concatenate((uneven_grid(12e-3, 2e-6),
                                     2e-3 - 1e-6 + uneven_grid(51e-6, 50e-9))))
    v = np.where(time >= 2e-3, 10e-3, 0.0)
    weighted = a_weighted(time, v)
    after = time >= 2e-3
    expected = 10e-3 * reference_step(time[after] - 2e-3)
    assert np.max(np.abs(weighted[after] - expected)) < 2e-3 * 10e-3
    assert np.all(weighted[~after] == pytest.approx(0.0, abs=1e-15))

    # positive peak of 0.969 of the step at 56 us, undershoot of 0.131 at 0.91 ms
    peak = int(np.argmax(weighted))
    assert weighted[peak] == pytest.approx(9.69e-3, rel=5e-3)
    assert time[peak] - 2e-3 == pytest.approx(56e-6, abs=3e-6)
    dip = int(np.argmin(weighted))
    assert weighted[dip] == pytest.approx(-1.31e-3, rel=5e-3)
    assert time[dip] - 2e-3 == pytest.approx(0.91e-3, abs=0.03e-3)


def test_a_weighting_holds_the_first_value():
    time = uneven_grid(20e-3, 10e-6)
    assert np.max(np.abs(a_weighted(time, np.full_like(time, 0.7)))) < 1e-12


def test_a_weighting_keeps_a_short_peak():
    # a 2 us pulse: 20 us steps away from it and 20 ns steps across it give
    # the peak of a uniform 20 ns grid
    pulse = lambda t: np.where((t >= 1e-3) & (t < 1.002e-3), 0.1, 0.0)  # noqa: E731
    fine = np.arange(0, 3e-3, 20e-9)
    mixed = np.unique(np.concatenate((np.arange(0, 3e-3, 20e-6),
                                      np.arange(0.99e-3, 1.05e-3, 20e-9))))
    reference = a_weighted_peak(fine, pulse(fine), 0, 2.9e-3)
    value, when = a_weighted_peak(mixed, pulse(mixed), 0, 2.9e-3)
    assert value == pytest.approx(reference[0], rel=1e-3)
    assert when == pytest.approx(reference[1], abs=40e-9)
    assert value > 5e-3


def test_a_weighted_peak_windows_in_either_order():
    time = uneven_grid(12e-3, 2e-6)
    v = np.where(time >= 2e-3, 10e-3, 0.0)
    before = (0.0, 1.9e-3)
    after = (2e-3, 3e-3)
    first = [a_weighted_peak(time, v, *window) for window in (before, after)]
    second = [a_weighted_peak(time, v, *window) for window in (after, before)][::-1]
    assert first == second
    assert first[0][0] < 1e-15
    assert first[1][0] == pytest.approx(9.69e-3, rel=5e-3)
    assert first[1][1] == pytest.approx(2.056e-3, abs=4e-6)
    with pytest.raises(ValueError, match="not before"):
        a_weighted_peak(time, v, 3e-3, 2e-3)
    with pytest.raises(ValueError, match="outside"):
        a_weighted_peak(time, v, 2e-3, 13e-3)


def test_restarted_window_drops_the_tail_of_a_tone():
    # one period of 0.8 V at 1 kHz from 0.45 ms leaves a 4.09 mV A-weighted
    # tail 1 ms after its end; a filter restarted there sees a flat input
    time = np.unique(np.concatenate((uneven_grid(2.8e-3, 200e-9), [2.45e-3])))
    v = np.where((time >= 0.45e-3) & (time < 1.45e-3),
                 -0.8 * np.sin(2 * np.pi * 1e3 * (time - 0.45e-3)), 0.0)
    tail, _ = a_weighted_peak(time, v, 2.45e-3, 2.74e-3)
    assert tail == pytest.approx(4.09e-3, rel=0.01)
    fresh, _ = a_weighted_peak(time, v, 2.45e-3, 2.74e-3, restart=True)
    assert fresh < 1e-12

    # a 10 mV step after the restart reads as the step alone
    v = v + np.where(time >= 2.5e-3, 10e-3, 0.0)
    value, when = a_weighted_peak(time, v, 2.45e-3, 2.74e-3, restart=True)
    assert value == pytest.approx(9.69e-3, rel=0.01)
    assert when == pytest.approx(2.556e-3, abs=2e-6)


@pytest.mark.parametrize("time, v, message", [
    (None,                     [0.0, 1.0],           "arrays"),
    ([],                       [],                   "at least 2"),
    ([0.0, 2e-6, 1e-6, 3e-6],  [0.0, 1.0, 0.0, 1.0], "increasing"),
    ([0.0, 1e-6, 1e-6, 3e-6],  [0.0, 1.0, 0.0, 1.0], "increasing"),
    ([0.0, 1e-6, 2e-6, 3e-6],  [0.0, math.nan, 0.0, 1.0], "NaN"),
    ([0.0, 1e-6, math.nan, 3e-6], [0.0, 1.0, 0.0, 1.0], "NaN"),
])
def test_a_weighting_rejects_bad_input(time, v, message):
    with pytest.raises(ValueError, match=message):
        a_weighted(time, v)
    with pytest.raises(ValueError, match=message):
        a_weighted_peak(time, v, 0.0, 3e-6)


def test_a_weighted_peak_needs_a_window():
    time = uneven_grid(1e-3, 2e-6)
    with pytest.raises(ValueError, match="start and a stop"):
        a_weighted_peak(time, np.zeros_like(time), None, 1e-3)
    with pytest.raises(ValueError, match="fewer than 2"):
        a_weighted_peak(np.array([0.0, 1e-3]), np.zeros(2), 0.2e-3, 0.3e-3)


# ===========================================================================
# Post scripts
# ===========================================================================

def run_bench(script, folder, **extra):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_DIR", "SIGNOFF_F0")}
    environment.update(SIGNOFF_DIR=str(folder), **extra)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)],
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def test_thd_bench(tmp_path):
    time, v = distorted_sine(-60, -70)
    write_columns(tmp_path / "thd.dat", time, v)
    result, figures = run_bench("thd.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["thd_db"] == pytest.approx(-59.586, abs=0.1)
    assert figures["fundamental_v"] == pytest.approx(AMPLITUDE, rel=1e-3)

    result, figures = run_bench("thd.py", tmp_path, SIGNOFF_F0="2e3")
    assert result.returncode == 0, result.stderr
    assert figures["fundamental_v"] == pytest.approx(AMPLITUDE * 1e-3, rel=1e-2)


def test_loop_bench(tmp_path):
    freq = sweep(40)
    gain = response(*THREE_POLE, freq)
    write_columns(tmp_path / "loop.dat", freq, gain.real, gain.imag)
    result, figures = run_bench("loop.py", tmp_path)
    assert result.returncode == 0, result.stderr
    margins = loop_margins(freq, gain)
    assert figures["pm_deg"] == pytest.approx(margins.pm_deg, abs=1e-3)
    assert figures["gm_db"] == pytest.approx(margins.gm_db, abs=1e-3)
    assert figures["crossover_hz"] == pytest.approx(margins.crossover_hz, rel=1e-5)
    assert figures["gm_in_range"] == 1


@pytest.mark.parametrize("factor, monotonic", [
    ([1.10, 1.30, 1.60, 1.90, 1.60, 1.30, 1.10], 1),
    ([1.10, 1.30, 1.60, 1.90, 1.60, 1.65, 1.10], 0),
    ([1.10, 1.35, 1.30, 1.90, 1.60, 1.30, 1.10], 0),
])
def test_afactor_bench(tmp_path, factor, monotonic):
    iload = np.array([-25e-3, -10e-3, -5e-3, 0.0, 5e-3, 10e-3, 25.1e-3])
    write_columns(tmp_path / "afactor.dat", iload, factor)
    result, figures = run_bench("afactor.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"a_idle": 1.90, "a_pos25": 1.10, "a_neg25": 1.10, "a_monotonic": monotonic}


def test_afactor_bench_needs_full_load(tmp_path):
    write_columns(tmp_path / "afactor.dat", [-25e-3, 0.0, 24e-3], [1.1, 1.9, 1.1])
    result, figures = run_bench("afactor.py", tmp_path)
    assert result.returncode != 0 and not figures
    assert "25 mA" in result.stderr


@pytest.mark.parametrize("script", ["thd.py", "loop.py", "afactor.py"])
def test_bench_fails_without_data(tmp_path, script):
    result, figures = run_bench(script, tmp_path)
    assert result.returncode != 0 and not figures
    assert "cannot read" in result.stderr


def test_bench_fails_on_garbled_data(tmp_path):
    (tmp_path / "loop.dat").write_text("1e3 0.5 0.1\n1e4 0.4 junk\n")
    result, figures = run_bench("loop.py", tmp_path)
    assert result.returncode != 0 and not figures
    assert "non-numeric" in result.stderr
