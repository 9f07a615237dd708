#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# continuous.py    continuous-time loop with its circuit errors
# ------------------------------------------------------------------------------
"""Continuous-time model of the loop, with the errors of its circuits.

Time is normalized to T and every voltage is differential. The states are the
voltage across each integrating capacitor (q1, q2) and the output of each OTA
(x1, x2):

    s1     = q1 - x1                                first summing node
    dq1/dt = a (u + vos + n) - a_dac v Vref - g x2 - k1 s1
    dx1/dt = w1 s1 - (w1 / A1) x1                   main OTA, one pole
    dq2/dt = b / (1 + c) (x1 - q2 + x2)             Ci2 through R2 and Rz
    p      = ((q2 - x2) + c x1) / (1 + c)           second summing node
    dx2/dt = w2 p - (w2 / A2) x2                    second OTA, one pole
    v[k]   = sign(x2(k) + vcmp)                     comparator at t = k

with k1 = a + a_dac + g, the conductance of the first summing node, and
w = 2 pi GBW T. The DAC applies v[k] from t = k + delay to k + 1 + delay.
vos is the residual offset referred to the modulator input, n the thermal
noise held over each period, and vcmp the comparator offset. Each OTA output
is clamped to its swing after every sub-step.

With ideal OTAs s1 = p = 0, so x1 = q1 and x2 = q2 + c x1, which is the loop of
coefficients.py. That loop is carried in the same four states, and the bits
agree exactly.
"""

import dataclasses
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import coefficients  # noqa: E402
import spectrum  # noqa: E402

SUBSTEPS = 16
INFINITE = math.inf
STAND_IN_GBW = 1e12


# ---- Parameters -------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Parameters:
    """Loop coefficients in units of T, and the circuit errors in SI units."""

    a:                 float
    b:                 float
    c:                 float
    g:                 float
    delay:             float                # DAC edge after the comparator clock, in T
    a_dac:             float = None         # T/(Rdac Ci1), a when None
    period:            float = 390.625e-9
    vref:              float = 0.9
    gbw1:              float = INFINITE     # Hz
    gain1:             float = INFINITE     # V/V
    gbw2:              float = INFINITE
    gain2:             float = INFINITE
    comparator_offset: float = 0.0          # V at the comparator input
    input_offset:      float = 0.0          # V at the modulator input
    noise_rms:         float = 0.0          # V, integrated over noise_band
    noise_band:        tuple = (100.0, 20e3)
    swing:             float = INFINITE     # V differential, both integrators
    seed:              int = 1

    def __post_init__(self):
        if not 0.0 <= self.delay < 1.0:
            raise ValueError(f"delay must lie in [0, 1) of T, got {self.delay}")
        for name in ("a", "b", "c", "period", "vref", "gbw1", "gain1", "gbw2", "gain2", "swing"):
            value = getattr(self, name)
            if not value > 0:
                raise ValueError(f"{name} must be positive, got {value}")
        if self.g < 0 or self.noise_rms < 0:
            raise ValueError("g and noise_rms must not be negative")
        for gbw, gain in ((self.gbw1, self.gain1), (self.gbw2, self.gain2)):
            if math.isinf(gbw) and not math.isinf(gain):
                raise ValueError("an OTA of infinite GBW must have infinite gain too")

    @property
    def dac_gain(self):
        return self.a if self.a_dac is None else self.a_dac

    @property
    def ideal_otas(self):
        return math.isinf(self.gbw1) and math.isinf(self.gbw2)

    def with_(self, **changes):
        return dataclasses.replace(self, **changes)


def ideal(loop, period=390.625e-9, vref=0.9):
    """Parameters of a coefficients.Loop with every error switched off."""
    return Parameters(a=loop.a, b=loop.b, c=loop.c, g=loop.g, delay=loop.delay,
                      period=period, vref=vref)


def from_passives(rin, rdac, ci1, r2, ci2, rz, rres, delay_s, period=390.625e-9, **errors):
    """Parameters from component values in ohm and farad, and the DAC delay in s."""
    return Parameters(a=period / (rin * ci1), a_dac=period / (rdac * ci1), b=period / (r2 * ci2),
                      c=rz / r2, g=period / (rres * ci1), delay=delay_s / period, period=period,
                      **errors)


# ---- State equations --------------------------------------------------------------

def state_matrix(p):
    """Matrix of the four states (q1, x1, q2, x2) and the drive vector, in units of T.

    An ideal OTA beside a real one is taken at STAND_IN_GBW, which leaves the
    bits of the ideal loop unchanged (tests/test_continuous.py).
    """
    w1 = 2.0 * math.pi * min(p.gbw1, STAND_IN_GBW) * p.period
    w2 = 2.0 * math.pi * min(p.gbw2, STAND_IN_GBW) * p.period
    k1 = p.a + p.dac_gain + p.g
    c, bc = p.c, p.b / (1.0 + p.c)
    matrix = np.array([
        [-k1,  k1,                       0.0,               -p.g],
        [w1,  -w1 - w1 / p.gain1,        0.0,                0.0],
        [0.0,  bc,                      -bc,                 bc],
        [0.0,  w2 * c / (1.0 + c),       w2 / (1.0 + c),    -w2 / (1.0 + c) - w2 / p.gain2],
    ])
    return matrix, np.array([1.0, 0.0, 0.0, 0.0])


def ideal_step(p, duration):
    """Step of the loop with ideal OTAs, written on the four states.

    The two free states are x1 and y = x2 - c x1. They are read from the
    four, moved exactly, and written back with q1 = x1 and q2 = y, so that a
    clamped x2 carries on into y.
    """
    reduced = np.array([[-p.g * p.c, -p.g], [p.b, 0.0]])
    phi, gamma = coefficients.propagator(reduced, np.array([1.0, 0.0]), duration)
    pick = np.array([[0.0, 1.0, 0.0, 0.0], [0.0, -p.c, 0.0, 1.0]])
    place = np.array([[1.0, 0.0], [1.0, 0.0], [0.0, 1.0], [p.c, 1.0]])
    return place @ phi @ pick, place @ gamma


def step(p, duration):
    if p.ideal_otas:
        return ideal_step(p, duration)
    matrix, drive = state_matrix(p)
    return coefficients.propagator(matrix, drive, duration)


def spans(p, substeps=SUBSTEPS):
    """Sub-steps before and after the DAC edge: (early, count, phi, gamma)."""
    out = []
    for start, stop in ((0.0, p.delay), (p.delay, 1.0)):
        width = stop - start
        if width <= 0.0:
            continue
        count = max(1, int(round(substeps * width)))
        phi, gamma = step(p, width / count)
        out.append((start < p.delay, count, phi, gamma))
    return out


# ---- Noise ------------------------------------------------------------------------

def noise_sigma(p):
    """Standard deviation of the noise held over each period.

    A held white sequence of variance sigma^2 has a one-sided density of
    2 sigma^2 T near DC, which is set to noise_rms^2 over the band.
    """
    low, high = p.noise_band
    if not 0.0 <= low < high:
        raise ValueError(f"noise band {p.noise_band} is not a band")
    density = p.noise_rms ** 2 / (high - low)
    return math.sqrt(density / (2.0 * p.period))


def input_noise(p, shape):
    if p.noise_rms == 0.0:
        return np.zeros(shape)
    return np.random.default_rng(p.seed).normal(0.0, noise_sigma(p), shape)


# ---- Simulation -------------------------------------------------------------------

@dataclasses.dataclass
class Record:
    bits:  np.ndarray             # one row of +-1 a record
    peak1: float                  # largest |x1| over every record, V differential
    peak2: float                  # largest |x2|
    state: np.ndarray             # (q1, x1, q2, x2) of each record at the end


def run(p, vin, substeps=SUBSTEPS):
    """Bits for inputs held over each period, in volts differential.

    vin is one record, or several of equal length as rows. The records run
    side by side on the same loop, each with its own noise.
    """
    vin = np.asarray(vin, dtype=float)
    single = vin.ndim == 1
    vin = np.atleast_2d(vin)
    if vin.ndim != 2 or vin.shape[1] == 0 or not np.all(np.isfinite(vin)):
        raise ValueError("input must be finite records of equal length")
    records, count = vin.shape
    level = (vin + p.input_offset + input_noise(p, vin.shape)).T.copy()
    plan = spans(p, substeps)
    a, ratio, vref, vcmp = p.a, p.dac_gain / p.a, p.vref, p.comparator_offset
    limit = p.swing
    clamped = not math.isinf(limit)

    state = np.zeros((4, records))
    outputs = state[1::2]
    peaks = np.zeros((2, records))
    previous = np.ones(records)
    bits = np.empty((count, records))
    for index in range(count):
        bit = np.where(state[3] + vcmp >= 0.0, 1.0, -1.0)
        bits[index] = bit
        for early, pieces, phi, gamma in plan:
            drive = a * (level[index] - ratio * (previous if early else bit) * vref)
            push = np.outer(gamma, drive)
            for _ in range(pieces):
                state = phi @ state + push
                outputs = state[1::2]
                if clamped:
                    np.clip(outputs, -limit, limit, out=outputs)
                np.maximum(peaks, np.abs(outputs), out=peaks)
        previous = bit
    bits = bits.T
    return Record(bits[0] if single else bits, float(peaks[0].max()), float(peaks[1].max()),
                  state[:, 0] if single else state.T)


# ---- Figures ----------------------------------------------------------------------

def sine(p, level_dbfs, signal_bin, count):
    return coefficients.sine_input(p.vref * 10 ** (level_dbfs / 20.0), signal_bin, count)


def sndr(p, bins, count, osr=64, level_dbfs=-6.0, substeps=SUBSTEPS):
    """SNDR in dB over coherent sines at the given bins, one record each.

    Each record is analysed with a Hann window by spectrum.py, and the
    records' error powers are averaged against their equal signal power.
    Returns the figure, the figure of each record, and the Record.
    """
    bins = [bins] if np.isscalar(bins) else list(bins)
    if not bins:
        raise ValueError("no tone to run")
    inputs = np.array([sine(p, level_dbfs, signal_bin, count) for signal_bin in bins])
    record = run(p, inputs, substeps)
    each = [spectrum.analyse(row, signal_bin, osr)["sndr_db"] for row, signal_bin in zip(record.bits, bins)]
    return mean_db(each), each, record


def mean_db(figures):
    """SNDR of the pooled records, from the SNDR of each at equal signal power."""
    figures = np.asarray(figures, dtype=float)
    if figures.size == 0 or not np.all(np.isfinite(figures)):
        raise ValueError("no finite figure to pool")
    return float(-10.0 * np.log10(np.mean(10.0 ** (-figures / 10.0))))


def density(p, vin, settle, count, substeps=SUBSTEPS):
    """Ones-density of a DC input over count clocks after settle clocks."""
    if settle < 0 or count < 1:
        raise ValueError("the window needs settle >= 0 and count >= 1")
    record = run(p, np.full(settle + count, float(vin)), substeps)
    return coefficients.ones_density(record.bits[settle:]), record
