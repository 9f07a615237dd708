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
BLOCK_CLOCKS = 1024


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


def weighted(period, sources, capacitors, nodes):
    """Differential coefficient T/(R C) of a fully differential integrator
    whose two halves differ.

    The OTA holds its summing nodes equal but leaves their common mode to the
    network. Let Gp and Gn be every conductance on each summing node, and
    Rp, Rn the resistors of one source on them. KCL at both nodes, for
    s Ci << G, gives

        coefficient = T (Gn/Rp + Gp/Rn) / (Cp Gn + Cn Gp)

    so each half is weighted by the other's node conductance. With Rin and Ci
    alone this is 2T/(Rp Cp + Rn Cn), and both halves equal give T/(R C).
    sources, capacitors and nodes are (p, n) pairs in ohm, farad and siemens.
    """
    (rp, rn), (cp, cn), (gp, gn) = sources, capacitors, nodes
    return period * (gn / rp + gp / rn) / (cp * gn + cn * gp)


def proportional(r2, ci2, rz):
    """Proportional path c = Rz/R2 of the second integrator from both halves.

    Each half's feedback admittance Y = s Ci2/(1 + s Rz Ci2) in the two-node
    transfer H = (Gp Yn + Gn Yp + 2 Gp Gn)/(Yp Gn + Yn Gp + 2 Yp Yn), expanded
    at low frequency as b/(s T) + c, gives

        c = 1 + 2 Gp Gn (Rzp Cp^2 Gn + Rzn Cn^2 Gp - 2 Cp Cn) / (Cp Gn + Cn Gp)^2

    with G = 1/R2, which is Rz/R2 for equal halves.
    """
    (gp, gn), (cp, cn), (rzp, rzn) = (1.0 / r2[0], 1.0 / r2[1]), ci2, rz
    return 1.0 + 2.0 * gp * gn * (rzp * cp ** 2 * gn + rzn * cn ** 2 * gp - 2.0 * cp * cn) / (cp * gn + cn * gp) ** 2


def from_sides(positive, negative, delay_s, period=390.625e-9, **errors):
    """Parameters from both halves of the loop, each a dict in ohm and farad
    keyed by what sits on that half's summing nodes: rin, rdac, rres and
    rtee (the T-network's transresistance, and its resistance seen from the
    summing node), ci1, r2, ci2 and rz."""
    halves = (positive, negative)

    def pair(name):
        return tuple(half[name] for half in halves)

    first = tuple(1.0 / half["rin"] + 1.0 / half["rdac"] + 1.0 / half["rtee"] for half in halves)
    second = tuple(1.0 / half["r2"] for half in halves)
    return Parameters(a=weighted(period, pair("rin"), pair("ci1"), first),
                      a_dac=weighted(period, pair("rdac"), pair("ci1"), first),
                      g=weighted(period, pair("rres"), pair("ci1"), first),
                      b=weighted(period, pair("r2"), pair("ci2"), second),
                      c=proportional(pair("r2"), pair("ci2"), pair("rz")),
                      delay=delay_s / period, period=period, **errors)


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


# ---- Propagation ------------------------------------------------------------------

class Propagation:
    """The loop's propagators over a whole clock and to each sub-step instant.

    Between the clock and the DAC edge, and between the DAC edge and the next
    clock, the loop is linear with a held drive, so a clock maps the states
    (q1, x1, q2, x2), the previous bit and the new bit onto the next states
    exactly. The clamp is the only nonlinearity, and it is handled by
    stepped_clock().
    """

    def __init__(self, p, substeps=SUBSTEPS):
        self.gain = p.a
        self.ratio = p.dac_gain / p.a
        self.vref = p.vref
        self.threshold = p.comparator_offset
        self.limit = p.swing
        self.plan = spans(p, substeps)

        # powers of each sub-step, one a sub-step instant
        self.instants = []
        for early, pieces, phi, gamma in self.plan:
            phis, gammas = [phi], [gamma]
            for _ in range(pieces - 1):
                phis.append(phi @ phis[-1])
                gammas.append(phi @ gammas[-1] + gamma)
            self.instants.append((early, np.array(phis), np.array(gammas)))

        # whole clock, driven by the input, the previous bit and the new bit
        whole = np.eye(4)
        gains = np.zeros((4, 3))
        for early, phis, gammas in self.instants:
            whole = phis[-1] @ whole
            gains = phis[-1] @ gains
            gains[:, 0] += gammas[-1]
            gains[:, 1 if early else 2] += gammas[-1]
        scale = -self.gain * self.ratio * self.vref
        self.matrix = np.hstack([whole, scale * gains[:, 1:]])
        self.input_gain = self.gain * gains[:, 0]

    def clocks(self, state, previous, levels):
        """States and bits over the clocks of levels (one row a clock).

        Row i of the answer holds the states at clock i, the bit before it
        and the bit it takes; the last row holds the states after the last
        clock and its bit.
        """
        count, records = levels.shape
        rows = np.empty((count + 1, 6, records))
        rows[0, :4] = state
        rows[0, 4] = previous
        drive = self.input_gain[None, :, None] * levels[:, None, :]
        threshold = self.threshold
        for index in range(count):
            row, after = rows[index], rows[index + 1]
            row[5] = np.where(row[3] + threshold >= 0.0, 1.0, -1.0)
            np.matmul(self.matrix, row, out=after[:4])
            after[:4] += drive[index]
            after[4] = row[5]
        rows[count, 5] = rows[count, 4]
        return rows

    def outputs(self, rows, levels):
        """Both OTA outputs at every sub-step instant of the clocks in rows.

        The answer is indexed (instant, output, clock, record).
        """
        count, records = levels.shape
        state = rows[:count, :4]
        found = []
        for early, phis, gammas in self.instants:
            bit = rows[:count, 4 if early else 5]
            drive = self.gain * (levels - self.ratio * bit * self.vref)
            flat = state.transpose(1, 0, 2).reshape(4, -1)
            moved = (phis[:, 1::2].reshape(-1, 4) @ flat).reshape(len(phis), 2, count, records)
            moved += gammas[:, 1::2, None, None] * drive[None, None]
            found.append(moved)
            state = (phis[-1] @ flat).reshape(4, count, records) + gammas[-1][:, None, None] * drive[None]
            state = state.transpose(1, 0, 2)
        return np.concatenate(found)

    def stepped_clock(self, state, previous, level, peaks):
        """One clock sub-step by sub-step, each output clamped after every
        sub-step. Returns the states after it and its bit."""
        state = state.copy()
        bit = np.where(state[3] + self.threshold >= 0.0, 1.0, -1.0)
        for early, pieces, phi, gamma in self.plan:
            drive = self.gain * (level - self.ratio * (previous if early else bit) * self.vref)
            push = np.outer(gamma, drive)
            for _ in range(pieces):
                state = phi @ state + push
                outputs = state[1::2]
                np.clip(outputs, -self.limit, self.limit, out=outputs)
                np.maximum(peaks, np.abs(outputs), out=peaks)
        return state, bit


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


def run(p, vin, substeps=SUBSTEPS, stepped=False):
    """Bits for inputs held over each period, in volts differential.

    vin is one record, or several of equal length as rows. The records run
    side by side on the same loop, each with its own noise. Blocks of clocks
    are carried by Propagation.clocks(), and the outputs at the sub-step
    instants are then filled in for the peaks. From the first clock on which
    an output passes the clamp, that clock is run again sub-step by sub-step
    and the block starts afresh after it. With stepped=True every clock is
    run sub-step by sub-step.
    """
    vin = np.asarray(vin, dtype=float)
    single = vin.ndim == 1
    vin = np.atleast_2d(vin)
    if vin.ndim != 2 or vin.shape[1] == 0 or not np.all(np.isfinite(vin)):
        raise ValueError("input must be finite records of equal length")
    records, count = vin.shape
    level = (vin + p.input_offset + input_noise(p, vin.shape)).T.copy()
    loop = Propagation(p, substeps)

    state = np.zeros((4, records))
    previous = np.ones(records)
    peaks = np.zeros((2, records))
    bits = np.empty((count, records))
    index, size = 0, BLOCK_CLOCKS
    while index < count:
        if not stepped:
            stop = min(count, index + size)
            rows = loop.clocks(state, previous, level[index:stop])
            outputs = np.abs(loop.outputs(rows, level[index:stop]))
            passed = np.flatnonzero((outputs > loop.limit).any(axis=(0, 1, 3)))
            kept = stop - index if passed.size == 0 else int(passed[0])
            if kept:
                np.maximum(peaks, outputs[:, :, :kept].max(axis=(0, 2)), out=peaks)
                bits[index:index + kept] = rows[:kept, 5]
            state, previous = rows[kept, :4], rows[kept, 4]
            index += kept
            if passed.size == 0:
                size = min(2 * size, BLOCK_CLOCKS)
                continue
            size = 1

        # clock with the clamp acting
        state, previous = loop.stepped_clock(state, previous, level[index], peaks)
        bits[index] = previous
        index += 1

    bits = bits.T
    return Record(bits[0] if single else bits, float(peaks[0].max()), float(peaks[1].max()),
                  state[:, 0] if single else state.T)


# ---- Figures ----------------------------------------------------------------------

def sine(p, level_dbfs, signal_bin, count):
    return coefficients.sine_input(p.vref * 10 ** (level_dbfs / 20.0), signal_bin, count)


def sndr(p, bins, count, osr=64, level_dbfs=-6.0, substeps=SUBSTEPS, stepped=False):
    """SNDR in dB over coherent sines at the given bins, one record each.

    Each record is analysed with a Hann window by spectrum.py, and the
    records' error powers are averaged against their equal signal power.
    Returns the figure, the figure of each record, and the Record.
    """
    bins = [bins] if np.isscalar(bins) else list(bins)
    if not bins:
        raise ValueError("no tone to run")
    inputs = np.array([sine(p, level_dbfs, signal_bin, count) for signal_bin in bins])
    record = run(p, inputs, substeps, stepped)
    each = [spectrum.analyse(row, signal_bin, osr)["sndr_db"] for row, signal_bin in zip(record.bits, bins)]
    return mean_db(each), each, record


def mean_db(figures):
    """SNDR of the pooled records, from the SNDR of each at equal signal power."""
    figures = np.asarray(figures, dtype=float)
    if figures.size == 0 or not np.all(np.isfinite(figures)):
        raise ValueError("no finite figure to pool")
    return float(-10.0 * np.log10(np.mean(10.0 ** (-figures / 10.0))))


def density(p, vin, settle, count, substeps=SUBSTEPS, stepped=False):
    """Ones-density of a DC input over count clocks after settle clocks."""
    if settle < 0 or count < 1:
        raise ValueError("the window needs settle >= 0 and count >= 1")
    record = run(p, np.full(settle + count, float(vin)), substeps, stepped)
    return coefficients.ones_density(record.bits[settle:]), record
