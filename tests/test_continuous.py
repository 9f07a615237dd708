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
