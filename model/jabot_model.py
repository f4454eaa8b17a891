# ---------------------------------------------------------------------------
# jabot_model.py  Behavioural model of the JABOT driver
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import sys
from pathlib import Path

import numpy as np
from scipy import integrate, interpolate, optimize

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import loop_margins  # noqa: E402

HARMONICS   = 20       # harmonics in THD, as in the transistor benches
SAMPLES     = 512      # samples per period of the harmonic balance
BAND_HZ     = (20.0, 20e3)


# ===========================================================================
# Three-stage amplifier with nested Miller compensation
# ===========================================================================
# Tang et al., "A Low Power Class-AB Audio Power Amplifier With Dynamic
# Transconductance Compensation in 55 nm CMOS Process", Section III-A.

def dc_gain(gm1, gm2, gm3, ra, rb, rl):
    """Open-loop gain A0 = gm1 gm2 gm3 Ra Rb RL (equation 1)."""
    return gm1 * gm2 * gm3 * ra * rb * rl


def dominant_pole(gm2, gm3, ra, rb, rl, cm1):
    """p1 = 1 / (gm2 gm3 Ra Rb RL Cm1), rad/s (equation 2)."""
    return 1 / (gm2 * gm3 * ra * rb * rl * cm1)


def gain_bandwidth(gm1, cm1):
    """GBW = A0 p1 = gm1 / Cm1, rad/s (equation 6)."""
    return gm1 / cm1


def nondominant_poles(gm2, gm3, rl, cm2, cl):
    """p2 and p3 in rad/s for the stage-3 gain gm3 RL at hand.

    Above gm3 RL = 1, p2 = gm2 / Cm2 and p3 = gm3 / CL; below it,
    p2 = gm2 gm3 RL / Cm2 and p3 = 1 / (RL CL) (equations 4 and 5, and
    equation 7 at the idle gm3). The two branches meet at gm3 RL = 1.
    """
    gain3 = gm3 * rl
    if gain3 >= 1:
        return gm2 / cm2, gm3 / cl
    return gm2 * gain3 / cm2, 1 / (rl * cl)


def pole_pair(gm2, gm3, cl):
    """The complex pair (gm3 - gm2) / 2CL (1 +- j) of equation 3, rad/s."""
    real = (gm3 - gm2) / (2 * cl)
    return complex(real, real), complex(real, -real)


# ===========================================================================
# Adjustment factor
# ===========================================================================
# Section III-B: the sensor lowers the second stage's transconductance at high
# frequency, i_2 = A gm2 v_in2, and leaves it at DC.

def adjustment_factor(gm2_active, gm2_idle):
    """A = |gm2 at a load current| / |gm2 at idle|, at one frequency."""
    return np.abs(np.asarray(gm2_active)) / np.abs(np.asarray(gm2_idle))


# ===========================================================================
# A-weighting and noise
# ===========================================================================

def a_weighting(freq):
    """A-weighting as a gain, 1 at 1 kHz (Electroacoustics - Sound level meters - Part 1: Specifications, annex E)."""
    f2 = np.asarray(freq, dtype=float) ** 2
    response = (12194.0 ** 2 * f2 ** 2
                / ((f2 + 20.6 ** 2) * np.sqrt((f2 + 107.7 ** 2) * (f2 + 737.9 ** 2))
                   * (f2 + 12194.0 ** 2)))
    return response * 10 ** (2.0 / 20)


def integrated_noise(freq, density, weighted=False, band=BAND_HZ):
    """RMS of a noise density (V per root Hz) over the band, flat or A-weighted.

    The density is interpolated in log-log between its points, and the
    square is integrated on a fine log grid.
    """
    freq, density = _spectrum(freq, density)
    low, high = band
    if not (freq[0] <= low * (1 + 1e-9) and freq[-1] >= high * (1 - 1e-9)):
        raise ValueError(f"noise density spans {freq[0]:g} to {freq[-1]:g} Hz, "
                         f"not the band {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 4001)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density)))
    if weighted:
        values = values * a_weighting(grid)
    return float(np.sqrt(integrate.trapezoid(values ** 2, grid)))


def dynamic_range_db(full_scale_rms, noise_rms):
    return float(20 * np.log10(full_scale_rms / noise_rms))


def worse_rejection_db(positive_db, negative_db):
    """The worse (lower) of the two rails' supply rejection."""
    values = np.array([positive_db, negative_db], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("supply rejection is not a number")
    return float(values.min())


def _spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("noise density needs matching 1-D frequency and value arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("noise density holds NaN or infinite values")
    if not (freq[0] > 0 and np.all(np.diff(freq) > 0)):
        raise ValueError("noise frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ValueError("noise density must be positive")
    return freq, density


# ===========================================================================
# Distortion figures
# ===========================================================================

def thd_db(amplitudes, harmonics=HARMONICS):
    """THD from harmonic amplitudes H1, H2, ...: sqrt(H2^2 + ... + Hn^2) / H1."""
    amplitudes = np.abs(np.asarray(amplitudes, dtype=complex))
    if amplitudes.ndim != 1 or amplitudes.size < harmonics:
        raise ValueError(f"need {harmonics} harmonic amplitudes")
    if not np.all(np.isfinite(amplitudes)) or amplitudes[0] <= 0:
        raise ValueError("harmonic amplitudes hold no fundamental or a NaN")
    residue = np.sqrt(np.sum(amplitudes[1:harmonics] ** 2))
    return float(20 * np.log10(residue / amplitudes[0]))


def thd_n_db(amplitudes, noise_rms, harmonics=HARMONICS):
    """THD+N: harmonics and noise in RMS over the fundamental's RMS."""
    amplitudes = np.abs(np.asarray(amplitudes, dtype=complex))
    residue = np.sum(amplitudes[1:harmonics] ** 2) / 2 + noise_rms ** 2
    return float(10 * np.log10(residue / (amplitudes[0] ** 2 / 2)))


# ===========================================================================
# Block data
# ===========================================================================

@dataclass
class Blocks:
    """Small-signal and static figures of the blocks at one corner.

    Currents are into the named node; complex arrays run over freq.
    """
    freq:          np.ndarray   # Hz
    gm1:           np.ndarray   # OUT1 current per volt at INM, S
    y_out1:        np.ndarray   # admittance at OUT1 of the input stage and stage 2's gate, S
    z_casp:        np.ndarray   # impedance at CASP, ohm
    alpha_casp:    np.ndarray   # OUT1 current per CASP current
    z_casn:        np.ndarray   # impedance at CASN, ohm
    alpha_casn:    np.ndarray   # GP and GN current per CASN current
    casp_sum:      np.ndarray   # open CASP per volt at SUM (INM)
    casp_out1:     np.ndarray   # open CASP per volt at OUT1
    casn_out1:     np.ndarray   # open CASN per volt at OUT1
    casn_gp:       np.ndarray   # open CASN per volt at GP
    casn_gn:       np.ndarray   # open CASN per volt at GN
    z_miller:      np.ndarray   # Cm1 branch, OUT to OUT1, ohm
    z_ahuja1:      np.ndarray   # Cm1 Ahuja branch, OUT to CASP, ohm
    z_ahuja2:      np.ndarray   # Cm2 branch, OUT to CASN, ohm
    z_shunt:       np.ndarray   # Rc-Cc branch, SUM to AGND, ohm
    rin:           float        # IN to SUM, ohm
    rf:            float        # OUT to SUM, ohm
    feedback_in_v:  np.ndarray  # IN with SUM at AGND, V
    feedback_in_i:  np.ndarray  # current into SUM from IN, A
    feedback_out_v: np.ndarray  # OUT with SUM at AGND, V
    feedback_out_i: np.ndarray  # current into SUM from OUT, A
    state_current: np.ndarray   # output currents of the stage-2 states, A
    gm2:           np.ndarray   # [state, freq] GP and GN current per volt at OUT1, S
    c_gp:          np.ndarray   # [state] GP to AC ground, F
    c_gn:          np.ndarray   # [state] GN to AC ground, F
    c_gp_out:      float        # GP to OUT, F
    c_gn_out:      float        # GN to OUT, F
    c_out:         float        # OUT to AC ground, output devices, F
    static_current: np.ndarray  # output-stage current into OUT, A
    static_out1:   np.ndarray   # OUT1 that holds it, V
    static_gp:     np.ndarray   # V
    static_gn:     np.ndarray   # V
    static_load:   float        # resistive load of the static transfer, ohm
    rail_out1:     dict         # {"vdd": array, "vss": array}, OUT1 current per rail volt, S
    rail_gate:     dict         # GP and GN current per rail volt, GP on VDD and GN on VSS, S
    rail_out:      dict         # OUT current per rail volt, the gates as above, S
    rail_casp:     dict         # open CASP per rail volt, as the bias moves it
    rail_casn:     dict         # open CASN per rail volt

    def __post_init__(self):
        self.freq = np.asarray(self.freq, dtype=float)
        if self.freq.ndim != 1 or self.freq.size < 10:
            raise ValueError("block data need a frequency grid of 10 points or more")
        if not (np.all(np.isfinite(self.freq)) and self.freq[0] > 0
                and np.all(np.diff(self.freq) > 0)):
            raise ValueError("block frequencies must be positive and increasing")
        for name in ("gm1", "y_out1", "z_casp", "alpha_casp", "z_casn", "alpha_casn",
                     "casp_sum", "casp_out1", "casn_out1", "casn_gp", "casn_gn",
                     "z_miller", "z_ahuja1", "z_ahuja2", "z_shunt"):
            setattr(self, name, self._response(name, getattr(self, name)))
        for rails in ("rail_out1", "rail_gate", "rail_out", "rail_casp", "rail_casn"):
            table = getattr(self, rails)
            if set(table) != {"vdd", "vss"}:
                raise ValueError(f"{rails}: need the rails vdd and vss")
            setattr(self, rails, {rail: self._response(f"{rails}.{rail}", value)
                                  for rail, value in table.items()})
        for name in ("rin", "rf", "c_gp_out", "c_gn_out", "static_load"):
            value = float(getattr(self, name))
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value!r} is not a positive number")
            setattr(self, name, value)
        self.c_out = float(self.c_out)
        if not np.isfinite(self.c_out):
            raise ValueError("c_out is not a number")

        self.state_current = np.asarray(self.state_current, dtype=float)
        if self.state_current.ndim != 1 or np.any(np.diff(self.state_current) <= 0):
            raise ValueError("state currents must increase")
        if not np.any(self.state_current == 0):
            raise ValueError("the states hold no idle state")
        self.gm2 = np.asarray(self.gm2, dtype=complex)
        if self.gm2.shape != (self.state_current.size, self.freq.size):
            raise ValueError(f"gm2 has shape {self.gm2.shape}, not (states, frequencies)")
        for name in ("c_gp", "c_gn"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != self.state_current.shape or not np.all(value > 0):
                raise ValueError(f"{name} needs one positive capacitance a state")
            setattr(self, name, value)
        if not np.all(np.isfinite(self.gm2)) or np.any(self.gm2.real[:, 0] <= 0):
            raise ValueError("gm2 is not a positive transconductance at low frequency")
        # SUM drives INM: OUT1 must rise with it, or the main loop is positive feedback
        if not self.gm1.real[0] > 0:
            raise ValueError(f"gm1 = {self.gm1[0].real:.4g} S at {self.freq[0]:g} Hz: the input "
                             f"stage's current into OUT1 must rise with INM, or the main loop "
                             f"is positive feedback")

        for side in ("in", "out"):
            volts = np.asarray(getattr(self, f"feedback_{side}_v"), dtype=float)
            amps = np.asarray(getattr(self, f"feedback_{side}_i"), dtype=float)
            if volts.ndim != 1 or volts.size < 20 or amps.shape != volts.shape:
                raise ValueError(f"feedback {side} sweep needs matching arrays of 20 points or more")
            if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
                raise ValueError(f"feedback {side} sweep holds NaN or infinite values")
            if np.any(np.diff(volts) <= 0) or np.any(np.diff(amps) <= 0):
                raise ValueError(f"feedback {side} sweep is not an increasing curve")
            if not volts[0] < 0 < volts[-1]:
                raise ValueError(f"feedback {side} sweep does not pass through 0 V")
            setattr(self, f"feedback_{side}_v", volts)
            setattr(self, f"feedback_{side}_i", amps)

        current = np.asarray(self.static_current, dtype=float)
        nodes = [np.asarray(getattr(self, name), dtype=float)
                 for name in ("static_out1", "static_gp", "static_gn")]
        if current.ndim != 1 or current.size < 20 or any(n.shape != current.shape for n in nodes):
            raise ValueError("static transfer needs matching arrays of 20 points or more")
        if not all(np.all(np.isfinite(n)) for n in [current] + nodes):
            raise ValueError("static transfer holds NaN or infinite values")
        if np.any(np.diff(current) <= 0):
            raise ValueError("static transfer current must increase")
        if not current[0] < 0 < current[-1]:
            raise ValueError("static transfer does not pass through zero current")
        # stages 2 and 3 invert: OUT1 and the gates fall as the current into OUT rises
        for name, node in zip(("OUT1", "GP", "GN"), nodes):
            if np.any(np.diff(node) > 0):
                raise ValueError(f"static transfer: {name} rises with the output current, so "
                                 f"stages 2 and 3 do not invert and the main loop is unstable")
        self.static_current = current
        self.static_out1, self.static_gp, self.static_gn = nodes
        if self.state_current[0] < current[0] or self.state_current[-1] > current[-1]:
            raise ValueError("stage-2 states lie outside the static transfer")

    def _response(self, name, value):
        value = np.asarray(value, dtype=complex)
        if value.shape != self.freq.shape:
            raise ValueError(f"{name} has {value.size} points for {self.freq.size} frequencies")
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} holds NaN or infinite values")
        return value


# ===========================================================================
# The driver
# ===========================================================================

class Driver:
    """Nodal model of the driver in one range with a receiver load.

    Nodes: SUM (s), OUT1 (a), CASP (c), CASN (n) and OUT (o), with the gate
    nodes GP and GN lumped into one node b whose state is the output-stage
    current x. The static transfer gives GP, GN and the OUT1 that holds x at
    DC; the gate capacitances turn it into charge.

    Each cascode node is its open voltage behind its impedance: the open
    voltage follows the nodes that drive the stage (CASP: SUM and OUT1;
    CASN: OUT1, GP and GN) and the rails, and the current through the
    impedance, which the Ahuja branch draws, passes on to OUT1 or the gates.
    """

    NODES = ("s", "a", "c", "n", "o")

    def __init__(self, blocks, load_ohm, load_f, source_ohm=100.0):
        self.blocks = blocks
        self.rl = float(load_ohm)
        self.cl = float(load_f)
        self.rs = float(source_ohm)
        if not (self.rl > 0 and self.cl >= 0 and self.rs >= 0):
            raise ValueError("load and source must be positive")
        self._static()
        self.margins = self.check_loop(0.0)

    # -----------------------------------------------------------------------
    # static transfer and charge at the gates
    # -----------------------------------------------------------------------

    def _static(self):
        b = self.blocks
        x = b.static_current
        pchip = interpolate.PchipInterpolator
        self.x_range = (float(x[0]), float(x[-1]))
        self.out1 = pchip(x, b.static_out1 - np.interp(0, x, b.static_out1))
        self.gp = pchip(x, b.static_gp - np.interp(0, x, b.static_gp))
        self.gn = pchip(x, b.static_gn - np.interp(0, x, b.static_gn))

        # q = integral of C_GP dv_GP + C_GN dv_GN along the transfer
        c_gp = np.interp(x, b.state_current, b.c_gp)
        c_gn = np.interp(x, b.state_current, b.c_gn)
        dq = c_gp * self.gp.derivative()(x) + c_gn * self.gn.derivative()(x)
        charge = integrate.cumulative_trapezoid(dq, x, initial=0)
        self.charge = pchip(x, charge - np.interp(0, x, charge))
        self.gm2_dc = float(np.real(b.gm2[list(b.state_current).index(0.0), 0]))

        # feedback paths: the input's current against the source voltage
        # through rs, and the part of the OUT path's current beyond its slope
        in_i = b.feedback_in_i - np.interp(0, b.feedback_in_v, b.feedback_in_i)
        self.input_current = pchip(b.feedback_in_v + self.rs * in_i, in_i)
        out_i = b.feedback_out_i - np.interp(0, b.feedback_out_v, b.feedback_out_i)
        self.feedback_excess = pchip(b.feedback_out_v, out_i - b.feedback_out_v / b.rf)
        self.in_range = (float(b.feedback_in_v[0]), float(b.feedback_in_v[-1]))
        self.out_range = (float(b.feedback_out_v[0]), float(b.feedback_out_v[-1]))

    def _clip(self, x):
        low, high = self.x_range
        if np.any(x < low) or np.any(x > high):
            raise ValueError(f"output current {np.min(x):.4g} to {np.max(x):.4g} A leaves the "
                             f"static transfer ({low:.4g} to {high:.4g} A): the output clips")
        return x

    # -----------------------------------------------------------------------
    # block responses at any frequency
    # -----------------------------------------------------------------------

    def _at(self, table, freq):
        """A block response at freq, interpolated in log frequency (magnitude and phase)."""
        grid = np.log(self.blocks.freq)
        where = np.log(np.atleast_1d(freq))
        if np.any(where < grid[0] - 1e-9) or np.any(where > grid[-1] + 1e-9):
            raise ValueError(f"frequency outside the block data ({self.blocks.freq[0]:g} to "
                             f"{self.blocks.freq[-1]:g} Hz)")
        if not np.any(table):
            return np.zeros(where.shape, dtype=complex)
        if np.any(table == 0):
            return (np.interp(where, grid, table.real)
                    + 1j * np.interp(where, grid, table.imag))
        magnitude = np.exp(np.interp(where, grid, np.log(np.abs(table))))
        phase = np.interp(where, grid, np.unwrap(np.angle(table)))
        return magnitude * np.exp(1j * phase)

    def _gm2(self, freq, current):
        """gm2 at freq for the sensor's state at an output current, per state interpolation."""
        b = self.blocks
        per_state = np.array([self._at(row, freq) for row in b.gm2])
        weights = np.interp(current, b.state_current, np.arange(b.state_current.size))
        low = int(np.floor(weights))
        high = min(low + 1, b.state_current.size - 1)
        fraction = weights - low
        return (1 - fraction) * per_state[low] + fraction * per_state[high]

    def slopes(self, current):
        """dGP/dx, dGN/dx and dOUT1/dx of the static transfer at an output current."""
        return (float(self.gp.derivative()(current)), float(self.gn.derivative()(current)),
                float(self.out1.derivative()(current)))

    # -----------------------------------------------------------------------
    # nodal equations
    # -----------------------------------------------------------------------

    def node_matrix(self, freq, opened=False):
        """Y of KCL at s, a, c, n, o, with x and the gate voltages taken as sources."""
        b = self.blocks
        f = np.atleast_1d(freq)[0]
        jw = 2j * np.pi * f
        at = lambda table: self._at(table, f)[0]  # noqa: E731
        s, a, c, n, o = range(5)
        y = np.zeros((5, 5), dtype=complex)
        rsi = self.rs + b.rin
        y_m, y_y, y_n2 = 1 / at(b.z_miller), 1 / at(b.z_ahuja1), 1 / at(b.z_ahuja2)
        z_c, z_n = at(b.z_casp), at(b.z_casn)

        y[s, s] = 1 / rsi + 1 / b.rf + 1 / at(b.z_shunt)
        y[a, s] = -at(b.gm1)
        y[a, a] = at(b.y_out1) + y_m
        y[a, o] = -y_m
        y[a, c] = -at(b.alpha_casp) / z_c
        y[c, c] = y_y + 1 / z_c
        y[c, o] = -y_y
        y[n, n] = y_n2 + 1 / z_n
        y[n, o] = -y_n2
        # the cascode nodes' open voltages (CASN's part from the gates is in x)
        y[c, s] = -at(b.casp_sum) / z_c
        y[c, a] = -at(b.casp_out1) / z_c
        y[a, s] += at(b.alpha_casp) * at(b.casp_sum) / z_c
        y[a, a] += at(b.alpha_casp) * at(b.casp_out1) / z_c
        y[n, a] = -at(b.casn_out1) / z_n
        y[o, o] = (1 / self.rl + jw * (self.cl + b.c_out + b.c_gp_out + b.c_gn_out)
                   + y_m + y_y + y_n2)
        y[o, a] = -y_m
        y[o, c] = -y_y
        y[o, n] = -y_n2
        if not opened:
            y[s, o] = -1 / b.rf
            y[o, s] = -1 / b.rf
            y[o, o] += 1 / b.rf
        return y

    def gate_row(self, freq, current):
        """KCL at the gate node b: coefficients of (s, a, c, n, o) and of x."""
        b = self.blocks
        f = np.atleast_1d(freq)[0]
        jw = 2j * np.pi * f
        k_gp, k_gn, k_a = self.slopes(current)
        c_gp = np.interp(current, b.state_current, b.c_gp)
        c_gn = np.interp(current, b.state_current, b.c_gn)
        casn = self._at(b.alpha_casn, f)[0] / self._at(b.z_casn, f)[0]
        row = np.zeros(5, dtype=complex)
        row[1] = self._gm2(f, current)[0] - casn * self._at(b.casn_out1, f)[0]
        row[3] = casn
        row[4] = jw * (b.c_gp_out + b.c_gn_out)
        x = -(self.gm2_dc * k_a + jw * ((c_gp + b.c_gp_out) * k_gp + (c_gn + b.c_gn_out) * k_gn)
              + casn * self.casn_gates(f, current))
        return row, x

    def casn_gates(self, freq, current):
        """Open CASN per ampere of x, as the gates move along the static transfer."""
        b = self.blocks
        k_gp, k_gn, _ = self.slopes(current)
        return self._at(b.casn_gp, freq)[0] * k_gp + self._at(b.casn_gn, freq)[0] * k_gn

    def small_signal(self, freq, current=0.0, opened=False, sources=None):
        """Solve the linearised driver at an output current.

        sources maps "in", "fb" (the opened feedback end), "vdd" or "vss" to a
        phasor. Returns the node phasors (s, a, c, n, o) and x.
        """
        b = self.blocks
        sources = sources or {}
        y = np.zeros((6, 6), dtype=complex)
        y[:5, :5] = self.node_matrix(freq, opened)
        k_gp, k_gn, _ = self.slopes(current)
        jw = 2j * np.pi * np.atleast_1d(freq)[0]
        y[4, 5] = -1 - jw * (b.c_gp_out * k_gp + b.c_gn_out * k_gn)
        y[3, 5] = -self.casn_gates(freq, current) / self._at(b.z_casn, freq)[0]
        row, x = self.gate_row(freq, current)
        y[5, :5] = row
        y[5, 5] = x
        rhs = np.zeros(6, dtype=complex)
        rhs[0] += sources.get("in", 0) / (self.rs + b.rin)
        rhs[0] += sources.get("fb", 0) / b.rf if opened else 0
        # rails: short-circuit currents, and the cascode nodes' open voltages
        # behind their impedances, whose currents reach OUT1 and the gates
        for rail in ("vdd", "vss"):
            value = sources.get(rail, 0)
            if value:
                at = lambda table: self._at(table, freq)[0]  # noqa: E731
                casp = at(b.rail_casp[rail]) / at(b.z_casp) * value
                casn = at(b.rail_casn[rail]) / at(b.z_casn) * value
                rhs[1] += at(b.rail_out1[rail]) * value - at(b.alpha_casp) * casp
                rhs[2] += casp
                rhs[3] += casn
                rhs[4] += at(b.rail_out[rail]) * value
                rhs[5] += -at(b.rail_gate[rail]) * value + at(b.alpha_casn) * casn
        return np.linalg.solve(y, rhs)

    # -----------------------------------------------------------------------
    # loop gain, closed-loop gain and supply rejection
    # -----------------------------------------------------------------------

    def loop_gain(self, freq, current=0.0):
        """T = -v(OUT) / v(feedback end) with the loop opened between OUT and Rf."""
        return np.array([-self.small_signal(f, current, opened=True, sources={"fb": 1})[4]
                         for f in np.atleast_1d(freq)])

    def check_loop(self, current=0.0, per_decade=40):
        """The loop's margins at an output current; an unstable loop is refused.

        T is taken over the blocks' whole grid. It must be negative feedback
        at the lowest frequency (its phase between 0 and -180 degrees), with
        a positive phase margin at every 0 dB crossing and a positive gain
        margin above the last one. An open loop with a pole in the right
        half-plane is not seen here; the signs of gm1, gm2 and the static
        transfer, checked in Blocks, keep each stage's sign.
        """
        low, high = self.blocks.freq[0], self.blocks.freq[-1]
        sweep = np.geomspace(low, high, int(round(np.log10(high / low) * per_decade)) + 1)
        gain = self.loop_gain(sweep, current)
        where = (f"at {current * 1e3:g} mA into {self.rl:g} ohm || {self.cl:.3g} F")
        phase = float(np.degrees(np.angle(gain[0])))
        if not (abs(gain[0]) > 1 and -180 < phase <= 0):
            raise ValueError(f"the model's loop is not negative feedback {where}: T = "
                             f"{abs(gain[0]):.4g} at {phase:.1f} deg at {low:g} Hz")
        margins = loop_margins(sweep, gain)
        if not (0 < margins.pm_deg < 180 and margins.gm_db > 0):
            raise ValueError(f"the model's loop is unstable {where}: phase margin "
                             f"{margins.pm_deg:.1f} deg at {margins.crossover_hz:.4g} Hz, "
                             f"gain margin {margins.gm_db:.2f} dB")
        return margins

    def closed_loop_gain(self, freq, current=0.0):
        return np.array([self.small_signal(f, current, sources={"in": 1})[4]
                         for f in np.atleast_1d(freq)])

    def supply_rejection_db(self, freq, rail):
        """-20 log10 |v(OUT) / v(rail)| with the input at AGND through the source."""
        if rail not in ("vdd", "vss"):
            raise ValueError(f"rail {rail!r} is neither vdd nor vss")
        out = np.array([self.small_signal(f, 0.0, sources={rail: 1})[4]
                        for f in np.atleast_1d(freq)])
        with np.errstate(divide="ignore"):
            return -20 * np.log10(np.abs(out))

    def paper_parameters(self, current=0.0):
        """The lumped figures of Section III-A at an output current.

        Node b is taken at the charge-weighted mean of GP and GN, so
        gm3 = dx / dv_b and Rb = dv_b / d(stage-2 current) on the static
        transfer; Cm1 is the Miller and Ahuja branches together.
        """
        b = self.blocks
        k_gp, k_gn, k_a = self.slopes(current)
        c_gp = np.interp(current, b.state_current, b.c_gp)
        c_gn = np.interp(current, b.state_current, b.c_gn)
        dv_b = (c_gp * k_gp + c_gn * k_gn) / (c_gp + c_gn)
        low = self._at(b.gm1, 1e3)[0]
        omega = 2 * np.pi * 1e3
        cm1 = (-1 / (omega * self._at(b.z_miller, 1e3)[0].imag)
               - 1 / (omega * self._at(b.z_ahuja1, 1e3)[0].imag))
        cm2 = -1 / (omega * self._at(b.z_ahuja2, 1e3)[0].imag)
        return {
            "gm1": float(low.real),
            "ra": float(1 / b.y_out1[0].real),
            "gm2": self.gm2_dc,
            "a": float(adjustment_factor(self._gm2(1e6, current), self._gm2(1e6, 0.0))[0]),
            "rb": float(abs(dv_b / (self.gm2_dc * k_a))),
            "gm3": float(abs(1 / dv_b)),
            "rl": self.rl,
            "cm1": float(cm1),
            "cm2": float(cm2),
            "cl": self.cl,
        }

    def poles(self, current=0.0):
        """p1, GBW, p2 and p3 in Hz from equations 1 to 7, with gm2 scaled by A."""
        p = self.paper_parameters(current)
        gm2 = p["gm2"] * p["a"]
        p2, p3 = nondominant_poles(gm2, p["gm3"], p["rl"], p["cm2"], p["cl"])
        hz = 1 / (2 * np.pi)
        return {
            "a0_db": float(20 * np.log10(dc_gain(p["gm1"], p["gm2"], p["gm3"], p["ra"],
                                                 p["rb"], p["rl"]))),
            "p1_hz": float(dominant_pole(p["gm2"], p["gm3"], p["ra"], p["rb"], p["rl"],
                                         p["cm1"]) * hz),
            "gbw_hz": float(gain_bandwidth(p["gm1"], p["cm1"]) * hz),
            "p2_hz": float(p2 * hz),
            "p3_hz": float(p3 * hz),
        }

    # -----------------------------------------------------------------------
    # distortion by harmonic balance
    # -----------------------------------------------------------------------

    def harmonics(self, peak_in, f0=1e3, samples=SAMPLES, feedback_curvature=True, start=None):
        """Output harmonics (complex amplitudes H1 ... ) for a sine at IN.

        The unknown is the output-stage current x(t), zero on average as
        the load carries no DC. Each harmonic of the gate-node KCL must vanish:
        gm2 v_a + CASN current = gm2 (OUT1_static(x) - OUT1_idle) + dq(x)/dt
        + the gate-to-OUT currents, with v_a, v_n and v_o from the linear
        network driven by the input current, x, the gate voltages and the
        feedback path's curvature. The input and OUT paths are taken with
        SUM at AGND, which it holds to well under a millivolt. Without
        feedback_curvature the feedback network is linear, which leaves the
        amplifier's own distortion. start is a first guess of x's phasors,
        such as the solution at a nearby level, which the driver keeps in
        self.solution.
        """
        if not (np.isfinite(peak_in) and peak_in > 0):
            raise ValueError(f"input peak {peak_in!r} is not positive")
        b = self.blocks
        count = samples // 2 - 1
        freqs = np.arange(1, count + 1) * f0
        jw = 2j * np.pi * freqs
        time = np.arange(samples) / (samples * f0)

        # transfers of the linear network to OUT1, CASN and OUT from the
        # input current, x, GP, GN and the feedback path's excess current
        transfer = np.zeros((count, 3, 5), dtype=complex)
        gate = np.zeros((count, 4), dtype=complex)
        for index, f in enumerate(freqs):
            at = lambda table: self._at(table, f)[0]  # noqa: E731
            z_n = at(b.z_casn)
            rhs = np.zeros((5, 5), dtype=complex)
            rhs[0, 0] = 1
            rhs[4, 1] = 1
            rhs[4, 2] = 2j * np.pi * f * b.c_gp_out
            rhs[4, 3] = 2j * np.pi * f * b.c_gn_out
            rhs[3, 2] = at(b.casn_gp) / z_n
            rhs[3, 3] = at(b.casn_gn) / z_n
            rhs[0, 4], rhs[4, 4] = 1, -1
            transfer[index] = np.linalg.solve(self.node_matrix(f), rhs)[[1, 3, 4]]
            casn = at(b.alpha_casn) / z_n
            gate[index] = (self._gm2(f, 0.0)[0] - casn * at(b.casn_out1), casn,
                           -casn * at(b.casn_gp), -casn * at(b.casn_gn))

        def waveform(phasors):
            spectrum = np.zeros(samples // 2 + 1, dtype=complex)
            spectrum[1:count + 1] = phasors * samples / 2
            return np.fft.irfft(spectrum, samples)

        def phasors(signal):
            return np.fft.rfft(signal)[1:count + 1] * 2 / samples

        source = peak_in * np.sin(2 * np.pi * f0 * time)
        if source.max() > self.in_range[1] or source.min() < self.in_range[0]:
            raise ValueError(f"input peak {peak_in:g} V leaves the feedback sweep")
        if feedback_curvature:
            input_ph = phasors(self.input_current(source))
        else:
            input_ph = phasors(source / (self.rs + b.rin))

        def nodes(x_ph, x):
            gp_ph, gn_ph = phasors(self.gp(x)), phasors(self.gn(x))
            excess = np.zeros(count, dtype=complex)
            for _ in range(2):
                inputs = np.stack([input_ph, x_ph, gp_ph, gn_ph, excess], axis=1)
                v_a, v_n, v_o = np.einsum("knj,kj->kn", transfer, inputs).T
                out = waveform(v_o)
                if out.max() > self.out_range[1] or out.min() < self.out_range[0]:
                    raise ValueError("OUT leaves the feedback sweep")
                if feedback_curvature:
                    excess = phasors(self.feedback_excess(out))
            return v_a, v_n, v_o, gp_ph, gn_ph

        def residual(unknowns):
            x_ph = (unknowns[:count] + 1j * unknowns[count:]) * 1e-3
            x = self._clip(waveform(x_ph))
            v_a, v_n, v_o, gp_ph, gn_ph = nodes(x_ph, x)
            out1_ph, q_ph = phasors(self.out1(x)), phasors(self.charge(x))
            kcl = (gate[:, 0] * v_a + gate[:, 1] * v_n + gate[:, 2] * gp_ph + gate[:, 3] * gn_ph
                   - self.gm2_dc * out1_ph - jw * q_ph
                   - jw * b.c_gp_out * (gp_ph - v_o) - jw * b.c_gn_out * (gn_ph - v_o))
            kcl = kcl * 1e9
            return np.concatenate([kcl.real, kcl.imag])

        # start from the ideal output current unless told otherwise
        first = np.zeros(count, dtype=complex)
        if start is None:
            first[0] = self.closed_loop_gain(f0)[0] * (-1j * peak_in) / self.rl
        else:
            first[:min(count, len(start))] = start[:count]
        guess = np.concatenate([first.real, first.imag]) * 1e3

        # Powell's hybrid method, and Levenberg-Marquardt where it stalls
        for method, options in (("hybr", {"xtol": 1e-12}), ("lm", {"xtol": 1e-12})):
            result = optimize.root(residual, guess, method=method, options=options)
            if np.max(np.abs(residual(result.x))) <= 1e-3:
                break
        else:
            raise ValueError(f"harmonic balance did not converge: {result.message}")
        x_ph = (result.x[:count] + 1j * result.x[count:]) * 1e-3
        self.solution = x_ph
        return nodes(x_ph, waveform(x_ph))[2]

    def thd_db(self, peak_source, f0=1e3, feedback_curvature=True):
        """THD of the output for a sine of peak_source at the source, behind its resistance.

        The source level is the transistor benches' own, so that both runs
        are driven alike.
        """
        return thd_db(self.harmonics(peak_source, f0, feedback_curvature=feedback_curvature))
