# ------------------------------------------------------------------------------
# test_coefficients.py    known answers of the loop script
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import coefficients as co  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---- Ideal loops ----------------------------------------------------------------

def test_plain_loop_sqnr():
    c, g = co.fit_loop(0.3, 0.5, 0.0, 0.0)
    loop = co.Loop(0.3, 0.5, c, g, 0.0)
    assert co.ideal_sqnr(loop, 0.9, 64) == pytest.approx(70.0, abs=1.0)


def test_resonator_loop_sqnr():
    theta = co.ntf_zero_angle(64, True)
    c, g = co.fit_loop(0.3, 0.5, theta, 0.0)
    loop = co.Loop(0.3, 0.5, c, g, 0.0)
    assert co.ideal_sqnr(loop, 0.9, 64) == pytest.approx(73.5, abs=1.0)


def test_fit_without_delay_is_textbook():
    c, g = co.fit_loop(0.3, 0.5, 0.0, 0.0)
    assert c == pytest.approx(0.75, rel=1e-6)
    assert g == 0.0
    theta = co.ntf_zero_angle(64, True)
    assert theta ** 2 == pytest.approx(8.03e-4, rel=1e-3)
    _, g = co.fit_loop(0.3, 0.5, theta, 0.0)
    assert g == pytest.approx(theta ** 2 / 0.5)


# ---- Exact discretization -------------------------------------------------------

def euler_pulse(a, b, c, g, delay, count, steps=20000):
    x1 = y = 0.0
    out = []
    dt = 1.0 / steps
    for period in range(count):
        for step in range(steps):
            t = period + step * dt
            drive = 1.0 if delay <= t < 1.0 + delay else 0.0
            x2 = c * x1 + y
            x1, y = x1 + dt * (drive - g * x2), y + dt * b * x1
        out.append(c * x1 + y)
    return np.array(out)


def test_pulse_response_matches_fine_integration():
    a, b, c, g, delay = 0.3, 0.35, 0.54, 0.01, 0.2
    exact = co.Loop(a, b, c, g, delay).pulse_response(4)
    reference = euler_pulse(a, b, c, g, delay, 4)
    assert np.allclose(exact, reference, atol=2e-4)
    swapped = co.Loop(a, b, c, g, 1.0 - delay).pulse_response(4)
    assert not np.allclose(swapped, reference, atol=2e-3)


def test_delay_out_of_range_fails():
    with pytest.raises(ValueError):
        co.Loop(0.3, 0.35, 0.5, 0.0, 1.0)
    with pytest.raises(ValueError):
        co.Loop(0.3, -0.35, 0.5, 0.0, 0.1)


# ---- Measurement code -------------------------------------------------------------

def test_sqnr_of_tone_with_known_noise():
    count, osr, signal_bin = 65536, 64, 173
    rng = np.random.default_rng(7)
    amplitude, sigma = 0.5, 1e-3
    record = co.sine_input(amplitude, signal_bin, count) + rng.normal(0.0, sigma, count)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 / osr))
    assert co.sqnr_db(record, signal_bin, osr) == pytest.approx(expected, abs=0.3)
    double = co.sine_input(amplitude, signal_bin, count) + rng.normal(0.0, 2 * sigma, count)
    assert co.sqnr_db(double, signal_bin, osr) == pytest.approx(expected - 6.02, abs=0.3)


def test_sqnr_rejects_bad_records():
    with pytest.raises(ValueError):
        co.sqnr_db(np.zeros(16), 3, 64)
    with pytest.raises(ValueError):
        co.sqnr_db(np.full(4096, np.nan), 10, 64)
    with pytest.raises(ValueError):
        co.sqnr_db(co.sine_input(0.5, 200, 4096), 200, 64)


def test_ones_density_of_known_streams():
    pattern = np.array([1, 1, 1, 0] * 256)
    assert co.ones_density(pattern) == pytest.approx(0.75)
    assert co.ones_density(2 * pattern - 1) == pytest.approx(0.75)
    assert co.ones_density(1 - pattern) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        co.ones_density(np.array([]))
    with pytest.raises(ValueError):
        co.ones_density(np.array([0, 1, 2]))


def test_loop_density_follows_input():
    theta = co.ntf_zero_angle(64, True)
    c, g = co.fit_loop(0.3, 0.35, theta, 0.05)
    loop = co.Loop(0.3, 0.35, c, g, 0.05)
    for vin, expected in ((-0.45, 0.25), (0.0, 0.5), (0.45, 0.75)):
        bits, _, _ = loop.run(np.full(4096, vin), 0.9)
        assert co.ones_density(bits[256:]) == pytest.approx(expected, abs=0.005)


def test_worst_swing_in_either_order():
    theta = co.ntf_zero_angle(64, True)
    c, g = co.fit_loop(0.3, 0.35, theta, 0.05)
    loop = co.Loop(0.3, 0.35, c, g, 0.05)
    cases = co.swing_cases(0.9, 1024)
    rows, worst1, worst2 = co.swing_table(loop, 0.9, [1.0, 0.76], cases, substeps=2)
    rows_r, worst1_r, worst2_r = co.swing_table(loop, 0.9, [0.76, 1.0], cases, substeps=2)
    assert (worst1, worst2) == (worst1_r, worst2_r)
    fast = max(row[3] for row in rows if row[0] == 0.76)
    slow = max(row[3] for row in rows if row[0] == 1.0)
    assert fast > slow
    assert worst2 == fast


# ---- Parameter file -----------------------------------------------------------------

def test_project_parameters_keep_swing():
    data = co.load_parameters(ROOT / "model" / "loop.toml")
    loop, parts, _ = co.design(data)
    _, worst1, worst2 = co.swing_table(loop, 0.9, data["corners"]["rc_factors"],
                                       co.swing_cases(0.9, 2048), substeps=4)
    assert worst1 <= 0.6 and worst2 <= 0.6
    assert parts["ci1_pf"] == pytest.approx(13.02, abs=0.01)


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert co.main([str(tmp_path / "absent.toml")]) == 2
    assert "coefficients:" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["loop_garbled.toml", "loop_missing_key.toml", "loop_text_value.toml"])
def test_garbled_parameter_file_fails(name):
    assert co.main([str(CASES / name)]) == 2
