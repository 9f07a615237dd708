#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# coefficients.py    loop coefficients and component values
# ------------------------------------------------------------------------------
"""Bit-true sampled equivalent of the continuous-time loop.

The loop is two integrators in normalized time (unit T):

    dx1/dt = a (u - v Vref) - g x2        first integrator, with the resonator
    dy/dt  = b x1                         integral part of the second integrator
    x2     = c x1 + y                     second integrator output (Rz in series with Ci2)

The comparator samples x2 at t = n and the retimed NRZ DAC applies v[n] from
t = n + delay to n + 1 + delay. Over one period the state moves by the exact
matrix exponential, so the sampled loop equals the continuous one.
"""

import argparse
import math
import sys
import tomllib

import numpy as np


# ---- Matrix exponential ---------------------------------------------------------

def expm(matrix):
    """Scaling and squaring with a Taylor series; the loop matrices are tiny."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, ord=np.inf)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / (2 ** squarings)
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def propagator(state_matrix, input_vector, duration):
    """State transition and input gain over a span with a constant input."""
    size = len(state_matrix)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = state_matrix
    augmented[:size, size] = input_vector
    block = expm(augmented * duration)
    return block[:size, :size], block[:size, size]


# ---- Loop ---------------------------------------------------------------------------

class Loop:
    """Second-order loop with proportional path c, resonator g and DAC delay."""

    def __init__(self, a, b, c, g, delay):
        if not (0.0 <= delay < 1.0):
            raise ValueError(f"delay must lie in [0, 1) of T, got {delay}")
        for name, value in (("a", a), ("b", b), ("c", c)):
            if not value > 0:
                raise ValueError(f"{name} must be positive, got {value}")
        if g < 0:
            raise ValueError(f"g must not be negative, got {g}")
        self.a, self.b, self.c, self.g, self.delay = a, b, c, g, delay
        self.state_matrix = np.array([[-g * c, -g], [b, 0.0]])
        self.input_vector = np.array([1.0, 0.0])
        self.early = propagator(self.state_matrix, self.input_vector, delay)
        self.late = propagator(self.state_matrix, self.input_vector, 1.0 - delay)

    def output(self, state):
        return self.c * state[0] + state[1]

    def scaled(self, rc_factor):
        """The same loop with every RC product multiplied by rc_factor."""
        return Loop(self.a / rc_factor, self.b / rc_factor, self.c,
                    self.g / rc_factor, self.delay)

    def pulse_response(self, count):
        """x2 at samples 1..count after a unit DAC pulse decided at sample 0."""
        phi_e, gam_e = self.early
        phi_l, gam_l = self.late
        state = np.zeros(2)
        response = []
        for index in range(count):
            drive_early = 1.0 if index == 1 else 0.0
            drive_late = 1.0 if index == 0 else 0.0
            state = phi_e @ state + gam_e * drive_early
            state = phi_l @ state + gam_l * drive_late
            response.append(self.output(state))
        return np.array(response)

    def run(self, vin, vref, substeps=1):
        """Bits and peak swings for an input sequence held over each period.

        vin is the differential input in volts; the states are differential
        volts. With substeps > 1 the peaks are also taken between samples.
        """
        vin = np.asarray(vin, dtype=float)
        a = self.a
        spans = []
        for start, stop in ((0.0, self.delay), (self.delay, 1.0)):
            width = stop - start
            if width <= 0:
                continue
            pieces = max(1, int(round(substeps * width)))
            phi, gam = propagator(self.state_matrix, self.input_vector, width / pieces)
            spans.append((start < self.delay, pieces, phi, gam))

        x1 = y = 0.0
        previous = 1.0
        bits = np.empty(len(vin))
        peak1 = peak2 = 0.0
        c = self.c
        for index, level in enumerate(vin):
            x2 = c * x1 + y
            bit = 1.0 if x2 >= 0 else -1.0
            bits[index] = bit
            for is_early, pieces, phi, gam in spans:
                drive = a * (level - (previous if is_early else bit) * vref)
                p00, p01, p10, p11 = phi[0, 0], phi[0, 1], phi[1, 0], phi[1, 1]
                g0, g1 = gam[0] * drive, gam[1] * drive
                for _ in range(pieces):
                    x1, y = p00 * x1 + p01 * y + g0, p10 * x1 + p11 * y + g1
                    peak1 = max(peak1, abs(x1))
                    peak2 = max(peak2, abs(c * x1 + y))
            previous = bit
        return bits, peak1, peak2


# ---- NTF and impulse invariance -------------------------------------------------------

def ntf_zero_angle(osr, resonator):
    """Zeros at wB/sqrt(3) minimize the in-band noise of a second-order NTF."""
    return math.pi / osr / math.sqrt(3.0) if resonator else 0.0


def target_loop_response(theta, count):
    """Impulse response of L = 1/NTF - 1 for NTF = 1 - 2 cos(theta) z^-1 + z^-2."""
    k1 = 2.0 * math.cos(theta)
    response = np.zeros(count + 1)
    drive = np.zeros(count + 1)
    drive[1], drive[2] = k1, -1.0
    for index in range(count + 1):
        value = drive[index]
        if index >= 1:
            value += k1 * response[index - 1]
        if index >= 2:
            value -= response[index - 2]
        response[index] = value
    return response[1:]


def fit_loop(a, b, theta, delay, count=12):
    """Proportional gain c and resonator g whose sampled pulse response fits L.

    The quantizer keeps only the sign of x2, so the fit is up to a positive
    scale. g follows from the zero angle (poles at e^(+-j w0 T)), and c from a
    least-squares match of the first samples, which absorbs the DAC delay.
    """
    g = theta ** 2 / b
    target = target_loop_response(theta, count)
    c = 1.5 * b
    for _ in range(6):
        loop = Loop(a, b, c, g, delay)
        with_c = loop.pulse_response(count)
        loop_zero = Loop(a, b, 1e-9, g, delay)
        without_c = loop_zero.pulse_response(count)
        slope = (with_c - without_c) / c
        basis = np.column_stack([slope, -target])
        solution, *_ = np.linalg.lstsq(basis, -without_c, rcond=None)
        c_new = float(solution[0])
        if abs(c_new - c) < 1e-9:
            break
        c = c_new
    return c, g


# ---- Spectrum --------------------------------------------------------------------------

def blackman_harris(count):
    n = np.arange(count)
    w = 2.0 * np.pi * n / count
    return 0.35875 - 0.48829 * np.cos(w) + 0.14128 * np.cos(2 * w) - 0.01168 * np.cos(3 * w)


def sqnr_db(samples, signal_bin, osr, guard=4):
    """In-band signal to noise ratio of a coherently sampled record.

    The signal occupies signal_bin +/- guard; bins 0..guard are DC and are
    left out of the noise.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 64 or not np.all(np.isfinite(samples)):
        raise ValueError("record is too short or not finite")
    band = count // (2 * osr)
    if not (guard < signal_bin - guard and signal_bin + guard < band):
        raise ValueError(f"signal bin {signal_bin} does not lie inside the band of {band} bins")
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * blackman_harris(count))) ** 2
    signal = spectrum[signal_bin - guard:signal_bin + guard + 1].sum()
    noise = spectrum[guard + 1:band + 1].sum() - signal
    if noise <= 0:
        raise ValueError("no noise in band")
    return 10.0 * math.log10(signal / noise)


def ones_density(bits):
    """Share of ones in a record of 0/1 or -1/+1 decisions."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0:
        raise ValueError("empty bitstream")
    levels = set(np.unique(bits).tolist())
    if levels <= {0.0, 1.0}:
        return float(bits.mean())
    if levels <= {-1.0, 1.0}:
        return float((bits.mean() + 1.0) / 2.0)
    raise ValueError(f"bitstream holds levels other than two: {sorted(levels)[:4]}")


def sine_input(amplitude, signal_bin, count):
    n = np.arange(count)
    return amplitude * np.sin(2.0 * np.pi * signal_bin * n / count)


def ideal_sqnr(loop, vref, osr, count=65536, signal_bin=173, level_dbfs=-6.0):
    amplitude = vref * 10 ** (level_dbfs / 20.0)
    bits, _, _ = loop.run(sine_input(amplitude, signal_bin, count), vref)
    return sqnr_db(bits, signal_bin, osr)


# ---- Swing -----------------------------------------------------------------------------

def swing_cases(vref, count):
    return [("dc_m0p45", np.full(count, -0.45)), ("dc_0", np.zeros(count)),
            ("dc_p0p45", np.full(count, 0.45)), ("dc_p0p5625", np.full(count, 0.5625)),
            ("sine_m6dbfs", sine_input(vref / 2.0, 29, count))]


def swing_table(loop, vref, rc_factors, cases, substeps=8):
    """Peak swing per side of both integrators at each RC corner, and the worst."""
    rows = []
    for rc_factor in rc_factors:
        corner = loop.scaled(rc_factor)
        for name, vin in cases:
            _, peak1, peak2 = corner.run(vin, vref, substeps=substeps)
            rows.append((rc_factor, name, peak1 / 2.0, peak2 / 2.0))
    if not rows:
        raise ValueError("no corner or case to run")
    return rows, max(row[2] for row in rows), max(row[3] for row in rows)


# ---- Parameters ---------------------------------------------------------------------------

REQUIRED = {
    "clock": ("period_ns", "osr"),
    "reference": ("vref_diff",),
    "loop": ("a", "b", "delay_ns", "resonator"),
    "resistors": ("rin_kohm", "r2_kohm"),
    "corners": ("rc_factors",),
}


def load_parameters(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    for section, keys in REQUIRED.items():
        if section not in data:
            raise ValueError(f"{path}: section [{section}] is missing")
        for key in keys:
            if key not in data[section]:
                raise ValueError(f"{path}: [{section}] {key} is missing")
    numbers = [data["clock"]["period_ns"], data["clock"]["osr"], data["reference"]["vref_diff"],
               data["loop"]["a"], data["loop"]["b"], data["loop"]["delay_ns"],
               data["resistors"]["rin_kohm"], data["resistors"]["r2_kohm"],
               *data["corners"]["rc_factors"]]
    for value in numbers:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise ValueError(f"{path}: {value!r} is not a non-negative number")
    if not isinstance(data["loop"]["resonator"], bool):
        raise ValueError(f"{path}: [loop] resonator must be true or false")
    return data


def design(data):
    period = data["clock"]["period_ns"] * 1e-9
    osr = int(data["clock"]["osr"])
    a, b = data["loop"]["a"], data["loop"]["b"]
    delay = data["loop"]["delay_ns"] * 1e-9 / period
    theta = ntf_zero_angle(osr, data["loop"]["resonator"])
    c, g = fit_loop(a, b, theta, delay)
    rin = data["resistors"]["rin_kohm"] * 1e3
    r2 = data["resistors"]["r2_kohm"] * 1e3
    ci1 = period / (a * rin)
    ci2 = period / (b * r2)
    parts = {
        "rin_kohm": rin / 1e3,
        "rdac_kohm": rin / 1e3,
        "ci1_pf": ci1 * 1e12,
        "r2_kohm": r2 / 1e3,
        "ci2_pf": ci2 * 1e12,
        "rz_kohm": c * r2 / 1e3,
        "rres_mohm": (period / (g * ci1)) / 1e6 if g > 0 else float("inf"),
    }
    return Loop(a, b, c, g, delay), parts, theta


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop coefficients of the modulator")
    parser.add_argument("parameters", nargs="?", default="model/loop.toml")
    parser.add_argument("--samples", type=int, default=65536, help="record length for the SQNR")
    parser.add_argument("--swing-samples", type=int, default=8192)
    args = parser.parse_args(argv)

    try:
        data = load_parameters(args.parameters)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"coefficients: {error}", file=sys.stderr)
        return 2

    loop, parts, theta = design(data)
    vref = data["reference"]["vref_diff"]
    osr = int(data["clock"]["osr"])

    print(f"c = {loop.c:.4f}")
    print(f"g = {loop.g:.6f}")
    print(f"w0t_squared = {theta ** 2:.4e}")
    print(f"delay_t = {loop.delay:.4f}")
    for name, value in parts.items():
        print(f"{name} = {value:.4g}")

    plain = Loop(loop.a, loop.b, fit_loop(loop.a, loop.b, 0.0, loop.delay)[0], 0.0, loop.delay)
    print(f"sqnr_plain_db = {ideal_sqnr(plain, vref, osr, args.samples):.2f}")
    print(f"sqnr_db = {ideal_sqnr(loop, vref, osr, args.samples):.2f}")

    rows, worst1, worst2 = swing_table(loop, vref, data["corners"]["rc_factors"],
                                       swing_cases(vref, args.swing_samples))
    for rc_factor, name, peak1, peak2 in rows:
        print(f"swing_rc{rc_factor:g}_{name} = {peak1:.3f} {peak2:.3f}")
    print(f"peak_x1_side_v = {worst1:.3f}")
    print(f"peak_x2_side_v = {worst2:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
