# ---------------------------------------------------------------------------
# measure.py  Waveform measurements for the JABOT testbenches
# ---------------------------------------------------------------------------

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np


# ===========================================================================
# ngspice wrdata files
# ===========================================================================

def read_wrdata(path, complex_values=False):
    """Read a file written by the ngspice ``wrdata`` command.

    Every vector occupies one group of columns that starts with the scale,
    (scale, value) for real data and (scale, real, imaginary) for complex
    data.  The scale and a list holding one array per vector are returned.
    A missing or empty file, a token that is not a finite number, rows of
    unequal length, a column count that does not fit the groups, scale
    columns that disagree and a scale that is not strictly monotonic all
    raise ValueError.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror or error}") from error

    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if width is None:
            width = len(tokens)
        elif len(tokens) != width:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns where {width} were expected")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric token in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: file holds no data")

    group = 3 if complex_values else 2
    if width % group:
        kind = "complex" if complex_values else "real"
        raise ValueError(f"{path}: {width} columns do not form {kind} vectors of {group} columns")

    table = np.array(rows)
    scale = table[:, 0].copy()
    vectors = []
    for first in range(0, width, group):
        if not np.array_equal(table[:, first], scale):
            raise ValueError(f"{path}: column {first + 1} does not repeat the scale")
        if complex_values:
            vectors.append(table[:, first + 1] + 1j * table[:, first + 2])
        else:
            vectors.append(table[:, first + 1].copy())

    steps = np.diff(scale)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError(f"{path}: scale is not strictly monotonic")
    return scale, vectors


def read_raw(path):
    """Vectors by name from a real ngspice raw file written with filetype=binary.

    Node voltages are keyed by the node's name in lower case, v(out) as out;
    other vectors by their name as written. A missing, short or complex file,
    a value that is not finite or a scale that does not rise strictly raises
    ValueError.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror or error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields, names, listing = {}, [], False
    for line in header:
        if listing:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            listing = False
        if line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", "").lower():
        raise ValueError(f"{path}: complex data, a transient was expected")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if len(names) != count or count < 2:
        raise ValueError(f"{path}: {len(names)} variables listed where {count} were declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise ValueError(f"{path}: {len(body)} bytes of data for {points} points "
                         f"of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise ValueError(f"{path}: scale is not strictly rising")
    vectors = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, column]
    return vectors


# ===========================================================================
# Input checks
# ===========================================================================

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise ValueError("waveform needs at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform contains NaN or infinite values")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time base is not strictly increasing")
    return time, value


def _window(time, start, stop):
    slack = 1e-9 * (time[-1] - time[0])
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (start < stop):
        raise ValueError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start:g} s to {stop:g} s lies outside the data")
    return max(start, time[0]), min(stop, time[-1])


# ===========================================================================
# A-weighting in the time domain
# ===========================================================================
# analogue A-weighting (Electroacoustics - Sound level meters - Part 1: Specifications, annex E),
#   H(s) = k s^4 / ((s + w1)^2 (s + w2) (s + w3) (s + w4)^2),
# as parallel modes: one first-order mode for each pole and a second state
# for each double pole. Between two points the input is taken as the straight
# line that joins them, and each mode is integrated exactly over the step.

A_WEIGHTING_POLES_HZ = (20.6, 107.7, 737.9, 12194.0)
A_WEIGHTING_REFERENCE_HZ = 1e3


def _a_weighting_rational(s):
    w1, w2, w3, w4 = (2 * math.pi * f for f in A_WEIGHTING_POLES_HZ)
    return s ** 4 / ((s + w1) ** 2 * (s + w2) * (s + w3) * (s + w4) ** 2)


def a_weighting_gain(freq):
    """|H(j 2 pi f)| of the A-weighting filter, 1 at 1 kHz."""
    freq = np.asarray(freq, dtype=float)
    reference = abs(_a_weighting_rational(2j * math.pi * A_WEIGHTING_REFERENCE_HZ))
    return np.abs(_a_weighting_rational(2j * math.pi * freq)) / reference


def _a_weighting_modes():
    """Residues of H: (pole rate, residue of 1/(s+p), residue of 1/(s+p)^2 or None)."""
    w1, w2, w3, w4 = (2 * math.pi * f for f in A_WEIGHTING_POLES_HZ)
    k = 1 / abs(_a_weighting_rational(2j * math.pi * A_WEIGHTING_REFERENCE_HZ))
    factors = ((w1, 2), (w2, 1), (w3, 1), (w4, 2))
    modes = []
    for pole, order in factors:
        others = [(p, n) for p, n in factors if p != pole]

        def rest(s):
            value = k * s ** 4
            for p, n in others:
                value /= (s + p) ** n
            return value

        s = -pole
        if order == 1:
            modes.append((pole, rest(s), None))
        else:
            # d/ds of (s + p)^2 H from its logarithmic derivative
            slope = rest(s) * (4 / s - sum(n / (s + p) for p, n in others))
            modes.append((pole, slope, rest(s)))
    return modes


def _moments(z):
    """m_n(z) = integral over w from 0 to 1 of w^n exp(-z w), n = 0, 1, 2."""
    z = np.asarray(z, dtype=float)
    small = z < 0.5
    zs = np.where(small, z, 0.0)
    zl = np.where(small, 1.0, z)
    decay = np.exp(-zl)
    large = ((1 - decay) / zl,
             (1 - decay * (1 + zl)) / zl ** 2,
             (2 - decay * (zl ** 2 + 2 * zl + 2)) / zl ** 3)
    moments = []
    for n in range(3):
        series = np.zeros_like(zs)
        term = np.ones_like(zs)
        for k in range(20):
            series += term / (k + n + 1)
            term = term * (-zs) / (k + 1)
        moments.append(np.where(small, series, large[n]))
    return moments


def a_weighted(time, v):
    """The A-weighted waveform of v at the same time points.

    The filter starts at rest at the first point with the input held at its
    first value before it, so a constant input gives zero throughout.
    """
    time, v = _waveform(time, v)
    step = np.diff(time)
    start = v[:-1]
    rise = np.diff(v)
    out = np.zeros_like(v)
    for pole, residue, double_residue in _a_weighting_modes():
        z = pole * step
        decay = np.exp(-z)
        m0, m1, m2 = _moments(z)
        drive = (step * (start * m0 + rise * (m0 - m1))).tolist()
        gain = decay.tolist()
        # at rest with the first value held before the first point
        x = v[0] / pole
        first = [x] * v.size
        for i, (a, b) in enumerate(zip(gain, drive)):
            x = a * x + b
            first[i + 1] = x
        first = np.array(first)
        out += residue * first
        if double_residue is not None:
            drive2 = (step * decay * first[:-1]
                      + step ** 2 * (start * m1 + rise * (m1 - m2))).tolist()
            x = v[0] / pole ** 2
            second = [x] * v.size
            for i, (a, b) in enumerate(zip(gain, drive2)):
                x = a * x + b
                second[i + 1] = x
            out += double_residue * np.array(second)
    return out


def a_weighted_peak(time, v, start, stop, restart=False):
    """Largest |A-weighted v| at the time points from start to stop, with its time.

    The filter runs over the whole waveform from its first point, so the
    window sees the tail of what came before it; with restart it starts at
    rest at the window's start, with v held there before it.
    """
    time, v = _waveform(time, v)
    if start is None or stop is None:
        raise ValueError("the window needs a start and a stop")
    start, stop = _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 time points between {start:g} s and {stop:g} s")
    if restart:
        weighted = a_weighted(time[inside], v[inside])
    else:
        weighted = a_weighted(time, v)[inside]
    index = int(np.argmax(np.abs(weighted)))
    return float(abs(weighted[index])), float(time[inside][index])


# ===========================================================================
# Harmonic distortion
# ===========================================================================

class Distortion(NamedTuple):
    db:            float        # THD, dB
    fundamental_v: float        # H1, peak volts
    harmonics_v:   np.ndarray   # H1 .. Hn, peak volts


def thd_db(time, v, f0, harmonics=20, cycles=None):
    """Total harmonic distortion of a transient waveform.

    The waveform is resampled uniformly over the last whole number of
    periods of f0 (or over the last ``cycles`` periods) and transformed with
    a rectangular window that spans exactly those periods, so every harmonic
    falls on one FFT bin.  THD = 20 log10(sqrt(H2^2 + ... + Hn^2) / H1) with
    n = ``harmonics``.  Returns a Distortion with the THD in dB and the peak
    amplitudes H1 .. Hn.
    """
    time, v = _waveform(time, v)
    f0 = float(f0)
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"fundamental frequency {f0} Hz is not positive")
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics = {harmonics}: need an integer of at least 2")
    harmonics = int(harmonics)

    # Window of whole periods
    # ngspice saves its first point one step after tstart, so the window may
    # begin up to one time step before the data, where the first value is held.
    period = 1.0 / f0
    lead = time[1] - time[0]
    available = math.floor((time[-1] - time[0] + lead) / period * (1 + 1e-9))
    if cycles is None:
        cycles = available
    elif int(cycles) != cycles:
        raise ValueError(f"cycles = {cycles} is not a whole number")
    cycles = int(cycles)
    if cycles > available:
        raise ValueError(f"{cycles} periods requested but the data span {available}")
    if cycles < 2:
        raise ValueError(f"data span {cycles} whole periods of {f0:g} Hz, at least 2 are needed")
    stop = time[-1]
    start = stop - cycles * period

    # Resample
    # Linear interpolation adds its own distortion near (2 pi step / period)^2 / 8,
    # so the transient must be run with a maximum step well below the period.
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    largest_step = np.max(np.diff(time[first:]))
    if largest_step > period / (2 * harmonics):
        raise ValueError(f"time step {largest_step:.3g} s is too coarse to resolve "
                         f"harmonic {harmonics} of {f0:g} Hz")
    samples_per_period = max(4 * harmonics, math.ceil((time.size - first) / cycles))
    count = cycles * samples_per_period
    grid = start + (stop - start) * np.arange(count) / count
    resampled = np.interp(grid, time, v)

    # Spectrum
    spectrum = np.fft.rfft(resampled) / count
    bins = cycles * np.arange(1, harmonics + 1)
    amplitudes = 2.0 * np.abs(spectrum[bins])
    fundamental = amplitudes[0]
    if not fundamental > 1e-9 * np.max(np.abs(resampled)):
        raise ValueError(f"waveform has no component at {f0:g} Hz")
    residue = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if residue == 0:
        raise ValueError("waveform has no harmonic content, THD is minus infinity")
    return Distortion(20 * math.log10(residue / fundamental), float(fundamental), amplitudes)


# ===========================================================================
# Loop stability
# ===========================================================================

class LoopMargins(NamedTuple):
    pm_deg:       float   # worst phase margin, degrees
    crossover_hz: float   # 0 dB crossing of the worst phase margin
    gm_db:        float   # worst gain margin, dB
    gm_hz:        float   # frequency of the worst gain margin
    gm_in_range:  bool    # False when no phase crossing lies in the sweep


def loop_margins(freq, t_complex):
    """Phase and gain margin of a loop gain T sampled over frequency.

    T is taken with the sign of a negative-feedback loop, so a stable loop
    has T positive real at DC.  The phase is unwrapped from the principal
    value at the lowest frequency.  Crossings are interpolated linearly in
    log frequency, magnitude in dB and phase in degrees.

    Phase margin is the lowest value of 180 + phase(T) over every crossing
    of |T| = 1, downward or upward.  The unwrapped phase is used without
    folding, so a loop whose phase has run past -180 at a crossing shows a
    negative margin.

    Gain margin is the lowest value of -20 log10 |T| over every crossing of
    the phase through an odd multiple of 180 degrees (-180, -540, +180, ...)
    above the last crossing of |T| = 1.  Phase crossings at lower
    frequencies, where the gain of a conditionally stable loop may exceed
    one, are left out.  When the phase crosses no such value above the last
    0 dB crossing, -20 log10 |T| at the highest frequency is returned with
    gm_in_range False.  That figure is only a bound and never infinity.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(t_complex, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape:
        raise ValueError("frequency and loop gain must be 1-D arrays of equal length")
    if freq.size < 3:
        raise ValueError("loop gain needs at least 3 frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("loop gain data contain NaN or infinite values")
    if not (freq[0] > 0 and np.all(np.diff(freq) > 0)):
        raise ValueError("frequencies must be positive and strictly increasing")
    if np.any(gain == 0):
        raise ValueError("loop gain is exactly zero at some frequency")

    x = np.log10(freq)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))

    # Unity-gain crossings
    above = magnitude_db >= 0
    segments = np.flatnonzero(above[1:] != above[:-1])
    if segments.size == 0:
        raise ValueError("|T| never crosses 1 in the sweep")
    crossings = []
    for i in segments:
        fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
        x_cross = x[i] + fraction * (x[i + 1] - x[i])
        phase_cross = phase_deg[i] + fraction * (phase_deg[i + 1] - phase_deg[i])
        crossings.append((180 + phase_cross, x_cross))
    pm_deg, x_crossover = min(crossings)
    x_last = max(x_cross for _, x_cross in crossings)

    # Phase crossings above the last unity-gain crossing
    margins = []
    for i in range(freq.size - 1):
        if x[i + 1] <= x_last:
            continue
        x0, x1 = x[i], x[i + 1]
        phase0, phase1 = phase_deg[i], phase_deg[i + 1]
        gain0, gain1 = magnitude_db[i], magnitude_db[i + 1]
        if x0 < x_last:
            fraction = (x_last - x0) / (x1 - x0)
            phase0 = phase0 + fraction * (phase1 - phase0)
            gain0 = gain0 + fraction * (gain1 - gain0)
            x0 = x_last
        low, high = sorted((phase0, phase1))
        for m in range(math.ceil((low + 180) / 360), math.floor((high + 180) / 360) + 1):
            boundary = -180 + 360 * m
            fraction = (boundary - phase0) / (phase1 - phase0) if phase1 != phase0 else 0.0
            margins.append((-(gain0 + fraction * (gain1 - gain0)), x0 + fraction * (x1 - x0)))

    if margins:
        gm_db, x_gain = min(margins)
        gm_in_range = True
    else:
        gm_db, x_gain = -magnitude_db[-1], x[-1]
        gm_in_range = False
    return LoopMargins(float(pm_deg), float(10 ** x_crossover), float(gm_db),
                       float(10 ** x_gain), gm_in_range)


# ===========================================================================
# RMS and power
# ===========================================================================

def rms(time, v, start=None, stop=None):
    """RMS of v over [start, stop], trapezoidal integration of v squared."""
    time, v = _waveform(time, v)
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    square = np.interp(t, time, v) ** 2
    area = np.sum(0.5 * (square[1:] + square[:-1]) * np.diff(t))
    return math.sqrt(area / (stop - start))


def power_mw(time, v, resistance, start=None, stop=None):
    """Average power in mW that voltage v delivers into a resistor."""
    resistance = float(resistance)
    if not (math.isfinite(resistance) and resistance > 0):
        raise ValueError(f"resistance {resistance} ohm is not positive")
    return rms(time, v, start, stop) ** 2 / resistance * 1e3


# ===========================================================================
# Attenuation factor
# ===========================================================================

def afactor(i_active, i_reference):
    """A = |i_active| / |i_reference| for AC currents at one frequency.

    i_active is the signal-path current with the MOS resistors active and
    i_reference the same current with them held off.  Arrays are taken
    element by element.
    """
    active = np.asarray(i_active, dtype=complex)
    reference = np.asarray(i_reference, dtype=complex)
    if not (np.all(np.isfinite(active)) and np.all(np.isfinite(reference))):
        raise ValueError("currents contain NaN or infinite values")
    if np.any(reference == 0):
        raise ValueError("reference current is zero")
    ratio = np.abs(active) / np.abs(reference)
    return float(ratio) if ratio.ndim == 0 else ratio


# Open-loop distortion from a DC transfer

def transfer_thd_db(drive, out, peak, harmonics=20, points=4096):
    """THD of `out` when `drive` is a sine around the drive level of out = 0
    whose extremes reach out = +peak and out = -peak (a monotonic transfer)."""
    drive = np.asarray(drive, dtype=float)
    out = np.asarray(out, dtype=float)
    if drive.shape != out.shape or drive.size < 3:
        raise ValueError("transfer needs matching drive and output arrays of 3 points or more")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(out))):
        raise ValueError("transfer holds NaN or infinite values")
    order = np.argsort(out)
    out, drive = out[order], drive[order]
    if np.any(np.diff(out) <= 0) or not (np.all(np.diff(drive) > 0) or np.all(np.diff(drive) < 0)):
        raise ValueError("transfer is not monotonic")
    if not (out[0] <= -peak and out[-1] >= peak):
        raise ValueError(f"transfer does not reach +-{peak:g}")
    centre = np.interp(0.0, out, drive)
    swing = 0.5 * abs(np.interp(peak, out, drive) - np.interp(-peak, out, drive))
    ascending = drive[-1] > drive[0]

    cycles = 4
    time = np.arange(cycles * points) / points * 1e-3
    excitation = centre + swing * np.sin(2 * np.pi * 1e3 * time) * (1 if ascending else -1)
    by_drive = np.argsort(drive)
    response = np.interp(excitation, drive[by_drive], out[by_drive])
    return thd_db(time, response, 1e3, harmonics=harmonics, cycles=cycles)
