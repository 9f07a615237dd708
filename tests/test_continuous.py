# ------------------------------------------------------------------------------
# test_continuous.py    known answers of the continuous-time model
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import coefficients as co  # noqa: E402
import continuous as ct  # noqa: E402
import spectrum  # noqa: E402

PERIOD = 390.625e-9


def designed():
    loop, _, _ = co.design(co.load_parameters(ROOT / "model" / "loop.toml"))
    return loop


def single_step(parameters, duration, drive, start=None):
    phi, gamma = ct.step(parameters, duration)
    state = np.zeros(4) if start is None else np.asarray(start, dtype=float)
    return phi @ state + gamma * drive


# ---- Ideal loop ---------------------------------------------------------------------

@pytest.mark.parametrize("delay", [None, 0.3])
def test_ideal_parameters_give_the_bits_of_the_sampled_loop(delay):
    loop = designed()
    if delay is not None:
        theta = co.ntf_zero_angle(64, True)
        c, g = co.fit_loop(loop.a, loop.b, theta, delay)
        loop = co.Loop(loop.a, loop.b, c, g, delay)
    vin = co.sine_input(0.45, 87, 32768)
    bits, peak1, peak2 = loop.run(vin, 0.9, substeps=ct.SUBSTEPS)
    record = ct.run(ct.ideal(loop), vin)
    assert np.array_equal(record.bits, bits)
    assert record.peak1 == pytest.approx(peak1, abs=1e-12)
    assert record.peak2 == pytest.approx(peak2, abs=1e-12)


def test_stand_in_for_an_ideal_ota_keeps_the_bits():
    loop = designed()
    vin = co.sine_input(0.45, 43, 16384)
    ideal = ct.run(ct.ideal(loop), vin)
    for changes in ({"gbw1": 1e12}, {"gbw2": 1e12}):
        record = ct.run(ct.ideal(loop).with_(**changes), vin)
        assert np.array_equal(record.bits, ideal.bits)


def test_records_side_by_side_equal_records_alone():
    parameters = ct.ideal(designed()).with_(gbw1=22e6, gain1=1e8, gbw2=33e6, gain2=2e3)
    inputs = np.array([co.sine_input(0.45, signal_bin, 4096) for signal_bin in (7, 11)])
    both = ct.run(parameters, inputs)
    for row, vin in zip(both.bits, inputs):
        assert np.array_equal(row, ct.run(parameters, vin).bits)


# ---- State equations ----------------------------------------------------------------

def test_main_ota_gbw_delays_and_scales_the_first_integrator():
    # With A1 infinite and g = 0, x1(t) = D w1/(w1 + k1) (t - (1 - exp(-(w1 + k1) t))/(w1 + k1))
    parameters = ct.Parameters(a=0.3, b=0.35, c=0.5, g=0.0, delay=0.05, gbw1=22e6, gbw2=33e6)
    w1 = 2 * math.pi * 22e6 * PERIOD
    k1 = 0.6
    for t in (0.02, 0.2, 1.0):
        x1 = single_step(parameters, t, 0.1)[1]
        expected = 0.1 * w1 / (w1 + k1) * (t - (1 - math.exp(-(w1 + k1) * t)) / (w1 + k1))
        assert x1 == pytest.approx(expected, rel=1e-9)


def test_dc_gains_set_the_integrator_leak():
    # Settled with g = 0: x1 = A1 D / k1 and x2 = A2 x1
    parameters = ct.Parameters(a=0.3, b=0.35, c=0.5, g=0.0, delay=0.05,
                               gbw1=22e6, gain1=100.0, gbw2=33e6, gain2=50.0)
    state = single_step(parameters, 1e5, 0.01)
    assert state[1] == pytest.approx(100.0 * 0.01 / 0.6, rel=1e-6)
    assert state[3] == pytest.approx(50.0 * state[1], rel=1e-6)


def test_second_ota_pole_is_its_gbw_over_one_plus_c():
    # With b near zero, a held x1 = X gives x2 = c X (1 - exp(-w2 t/(1 + c)))
    c = 0.5
    parameters = ct.Parameters(a=0.3, b=1e-12, c=c, g=0.0, delay=0.05, gbw1=22e6, gbw2=33e6)
    pole = 2 * math.pi * 33e6 * PERIOD / (1 + c)
    state = single_step(parameters, 1 / pole, 0.0, start=[0.2, 0.2, 0.0, 0.0])
    assert state[3] == pytest.approx(c * 0.2 * (1 - math.exp(-1.0)), rel=1e-6)
    assert state[1] == pytest.approx(0.2, rel=1e-9)


def test_passives_map_to_the_designed_coefficients():
    parameters = ct.from_passives(rin=100e3, rdac=100e3, ci1=PERIOD / 30e3, r2=100e3, ci2=PERIOD / 35e3,
                                  rz=54.3e3, rres=13.0e6, delay_s=20e-9)
    assert parameters.a == pytest.approx(0.3)
    assert parameters.dac_gain == pytest.approx(0.3)
    assert parameters.b == pytest.approx(0.35)
    assert parameters.c == pytest.approx(0.543)
    assert parameters.g == pytest.approx(0.3 * 100e3 / 13.0e6)
    assert parameters.delay == pytest.approx(0.0512)


HALF = {"rin": 100e3, "rdac": 100e3, "rres": 13.0e6, "rtee": 1.08e6, "ci1": 13.0e-12, "r2": 100e3,
        "ci2": 11.2e-12, "rz": 70.6e3}


def two_nodes(sources, feedback, conductances, s):
    """Differential output of two summing nodes held equal, with their common
    mode left free, for source currents into each, feedback admittances to
    the opposite outputs and node conductances."""
    (ip, in_), (yp, yn), (gp, gn) = sources, feedback, conductances
    matrix = np.array([[yp + gp, yp / 2], [yn + gn, -yn / 2]], dtype=complex)
    return np.linalg.solve(matrix, np.array([ip, in_], dtype=complex))[1]


def halves(**changes):
    positive, negative = dict(HALF), dict(HALF)
    for key, value in changes.items():
        name, side = key[:-2], key[-1]
        (positive if side == "p" else negative)[name] = value
    return positive, negative


def test_equal_halves_give_the_passives_coefficients():
    positive, negative = halves()
    both = ct.from_sides(positive, negative, delay_s=20e-9)
    one = ct.from_passives(rin=100e3, rdac=100e3, ci1=13.0e-12, r2=100e3, ci2=11.2e-12, rz=70.6e3, rres=13.0e6,
                           delay_s=20e-9)
    for name in ("a", "dac_gain", "b", "c", "g", "delay"):
        assert getattr(both, name) == pytest.approx(getattr(one, name), rel=1e-12)


@pytest.mark.parametrize("name, larger", [("rin", 117.5e3), ("ci1", 15.0e-12), ("rdac", 117.5e3), ("r2", 117.5e3),
                                          ("ci2", 13.0e-12), ("rz", 85.0e3)])
def test_unequal_halves_give_one_coefficient_in_either_order(name, larger):
    first = ct.from_sides(*halves(**{f"{name}_p": larger}), delay_s=20e-9)
    second = ct.from_sides(*halves(**{f"{name}_n": larger}), delay_s=20e-9)
    for field in ("a", "dac_gain", "b", "c", "g"):
        assert getattr(first, field) == pytest.approx(getattr(second, field), rel=1e-12)


@pytest.mark.parametrize("changes", [{"rin_p": 117.5e3}, {"rin_n": 117.5e3, "ci1_p": 15e-12},
                                     {"rdac_p": 90e3, "rtee_n": 0.5e6}])
def test_first_integrator_follows_both_summing_nodes(changes):
    positive, negative = halves(**changes)
    parameters = ct.from_sides(positive, negative, delay_s=20e-9)
    conductances = [1 / half["rin"] + 1 / half["rdac"] + 1 / half["rtee"] for half in (positive, negative)]
    s = 2j * math.pi * 1.0
    feedback = (s * positive["ci1"], s * negative["ci1"])
    for field, name in (("a", "rin"), ("dac_gain", "rdac"), ("g", "rres")):
        output = two_nodes((0.5 / positive[name], -0.5 / negative[name]), feedback, conductances, s)
        assert getattr(parameters, field) == pytest.approx((s * PERIOD * output).real, rel=1e-6)


@pytest.mark.parametrize("changes", [{"r2_p": 117.5e3}, {"ci2_n": 13e-12, "rz_p": 85e3}, {"rz_n": 60e3}])
def test_second_integrator_follows_both_summing_nodes(changes):
    positive, negative = halves(**changes)
    parameters = ct.from_sides(positive, negative, delay_s=20e-9)
    conductances = [1 / half["r2"] for half in (positive, negative)]
    s = 2j * math.pi * 1.0
    feedback = [s * half["ci2"] / (1 + s * half["rz"] * half["ci2"]) for half in (positive, negative)]
    output = two_nodes((0.5 * conductances[0], -0.5 * conductances[1]), feedback, conductances, s)
    assert parameters.b == pytest.approx((s * PERIOD * output).real, rel=1e-6)
    assert parameters.c == pytest.approx((output - parameters.b / (s * PERIOD)).real, rel=1e-4)


def test_one_long_input_resistor_moves_the_density_as_both_nodes_do():
    # At DC both summing nodes balance at one common voltage, which gives m
    positive, negative = halves(rin_p=117.5e3, rres_p=1e18, rres_n=1e18)
    parameters = ct.from_sides(positive, negative, delay_s=20e-9)
    vin = 0.45
    rows, right = [], []
    for half, sign in ((positive, 1.0), (negative, -1.0)):
        total = 1 / half["rin"] + 1 / half["rdac"] + 1 / half["rtee"]
        rows.append([sign * 0.45 / half["rdac"], total])
        right.append(sign * vin / 2 / half["rin"])
    mean_bit, _ = np.linalg.solve(np.array(rows), np.array(right))
    assert parameters.a / parameters.dac_gain * vin / parameters.vref == pytest.approx(mean_bit, rel=1e-12)
    assert (1 + mean_bit) / 2 == pytest.approx(0.731, abs=5e-4)


# ---- Errors at the loop's input ------------------------------------------------------

@pytest.mark.parametrize("vin, offset, expected", [(0.45, 0.0, 0.75), (-0.45, 0.0, 0.25), (0.0, 0.09, 0.55),
                                                   (0.0, -0.09, 0.45)])
def test_density_follows_input_and_offset(vin, offset, expected):
    parameters = ct.ideal(designed()).with_(gbw1=22e6, gain1=1e8, gbw2=33e6, gain2=2e3, input_offset=offset)
    value, _ = ct.density(parameters, vin, 64, 4096)
    assert value == pytest.approx(expected, abs=2.0 / 4096)


def test_noise_power_in_band_is_the_given_rms():
    parameters = ct.ideal(designed()).with_(noise_rms=16e-6)
    count = 262144
    noise = ct.input_noise(parameters, count)
    frequency = np.fft.rfftfreq(count, PERIOD)
    power = 2.0 * np.abs(np.fft.rfft(noise)) ** 2 / count ** 2
    band = (frequency >= 100.0) & (frequency <= 20e3)
    assert power[band].sum() == pytest.approx(16e-6 ** 2, rel=0.05)


def test_noise_is_seeded():
    parameters = ct.ideal(designed()).with_(noise_rms=16e-6)
    assert np.array_equal(ct.input_noise(parameters, 64), ct.input_noise(parameters, 64))
    assert not np.array_equal(ct.input_noise(parameters, 64), ct.input_noise(parameters.with_(seed=2), 64))


def test_noise_costs_what_it_adds_in_band():
    # 70 uVrms against about 71 uVrms of quantization noise costs near 3 dB
    parameters = ct.ideal(designed())
    bins = [301 + 6 * k for k in range(4)]
    clean, _, _ = ct.sndr(parameters, bins, 65536)
    noisy, _, _ = ct.sndr(parameters.with_(noise_rms=70e-6), bins, 65536)
    signal = (0.9 * 10 ** (-6 / 20)) ** 2 / 2
    quantization = signal / 10 ** (clean / 10)
    expected = 10 * math.log10(signal / (quantization + 70e-6 ** 2))
    assert noisy == pytest.approx(expected, abs=0.4)


# ---- Clamp ------------------------------------------------------------------------------

@pytest.mark.parametrize("swing", [math.inf, 0.3, 0.5])
def test_spans_give_the_bits_and_peaks_of_sub_steps(swing):
    parameters = ct.ideal(designed()).with_(gbw1=22e6, gain1=1e4, gbw2=33e6, gain2=1e3, delay=0.06,
                                           comparator_offset=1e-3, noise_rms=16e-6, swing=swing)
    inputs = np.array([co.sine_input(amplitude, 7, 6000) for amplitude in (0.45, 0.8)])
    fast = ct.run(parameters, inputs)
    stepped = ct.run(parameters, inputs, stepped=True)
    assert np.array_equal(fast.bits, stepped.bits)
    assert fast.peak1 == pytest.approx(stepped.peak1, rel=1e-12)
    assert fast.peak2 == pytest.approx(stepped.peak2, rel=1e-12)
    assert fast.state == pytest.approx(stepped.state, rel=1e-9, abs=1e-12)
    if swing < 1.0:
        assert stepped.peak1 == swing and stepped.peak2 == swing


def test_clamp_holds_both_outputs():
    parameters = ct.ideal(designed()).with_(gbw1=22e6, gain1=1e8, gbw2=33e6, gain2=2e3)
    vin = co.sine_input(0.45, 7, 4096)
    free = ct.run(parameters, vin)
    held = ct.run(parameters.with_(swing=0.3), vin)
    assert free.peak1 > 0.35 and free.peak2 > 0.35
    assert held.peak1 <= 0.3 and held.peak2 <= 0.3


# ---- Pooled SNDR ---------------------------------------------------------------------

def test_pooled_sndr_of_tones_in_known_noise():
    rng = np.random.default_rng(11)
    count, osr, snr_db = 65536, 64, 70.0
    amplitude = 0.45
    sigma = math.sqrt(amplitude ** 2 / 2 / 10 ** (snr_db / 10) * osr)
    figures = []
    for signal_bin in range(101, 165, 2):
        tone = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count)
        figures.append(spectrum.analyse(tone + rng.normal(0.0, sigma, count), signal_bin, osr)["sndr_db"])
    assert ct.mean_db(figures) == pytest.approx(snr_db, abs=0.1)


def test_pooling_weighs_error_power():
    assert ct.mean_db([70.0, 70.0]) == pytest.approx(70.0)
    assert ct.mean_db([70.0, 80.0]) == pytest.approx(-10 * math.log10((1e-7 + 1e-8) / 2))
    assert ct.mean_db([80.0, 70.0]) == pytest.approx(ct.mean_db([70.0, 80.0]))


# ---- Refused input --------------------------------------------------------------------

@pytest.mark.parametrize("changes", [{"delay": 1.0}, {"delay": -0.1}, {"noise_rms": -1e-6}, {"gbw1": 0.0},
                                     {"gain2": 1e3}, {"swing": 0.0}])
def test_bad_parameters_fail(changes):
    with pytest.raises(ValueError):
        ct.Parameters(**{"a": 0.3, "b": 0.35, "c": 0.5, "g": 0.002, "delay": 0.05, **changes})


def test_bad_input_fails():
    parameters = ct.ideal(designed())
    with pytest.raises(ValueError):
        ct.run(parameters, np.array([0.1, np.nan, 0.2]))
    with pytest.raises(ValueError):
        ct.run(parameters, np.array([]))
    with pytest.raises(ValueError):
        ct.density(parameters, 0.1, 64, 0)
    with pytest.raises(ValueError):
        ct.mean_db([])
