# ------------------------------------------------------------------------------
# test_spectrum.py    known answers of the bitstream analysis
# ------------------------------------------------------------------------------

import math
import pathlib
import struct
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import rawfile  # noqa: E402
import spectrum  # noqa: E402

COUNT = 4096
OSR = 64
BIN = 7


def tone(amplitude, signal_bin=BIN, count=COUNT, phase=0.3):
    return amplitude * np.sin(2.0 * np.pi * signal_bin * np.arange(count) / count + phase)


# ---- SNDR of a tone in noise ------------------------------------------------------

@pytest.mark.parametrize("snr_db", [40.0, 60.0, 74.0])
def test_sndr_of_tone_in_white_noise(snr_db):
    # Noise of known power spread evenly over all bins, so the band holds
    # 1/OSR of it; the SNDR in band is the wideband SNR plus 10 log10(OSR).
    rng = np.random.default_rng(7)
    amplitude = 0.5
    signal_power = amplitude ** 2 / 2
    band_noise = signal_power / 10 ** (snr_db / 10)
    sigma = math.sqrt(band_noise * OSR)
    runs = [spectrum.analyse(tone(amplitude) + rng.normal(0.0, sigma, COUNT), BIN, OSR)["sndr_db"]
            for _ in range(40)]
    assert np.mean(runs) == pytest.approx(snr_db, abs=0.1)


def test_sndr_moves_with_noise_power():
    rng = np.random.default_rng(3)
    noise = rng.normal(0.0, 1e-3, COUNT)
    base = spectrum.analyse(tone(0.5) + noise, BIN, OSR)["sndr_db"]
    double = spectrum.analyse(tone(0.5) + math.sqrt(2.0) * noise, BIN, OSR)["sndr_db"]
    assert base - double == pytest.approx(10 * math.log10(2.0), abs=0.01)


def test_harmonic_level_and_sign():
    clean = tone(0.5)
    for level_db in (-60.0, -80.0):
        h3 = 0.5 * 10 ** (level_db / 20) * np.sin(2.0 * np.pi * 3 * BIN * np.arange(COUNT) / COUNT)
        for sign in (1.0, -1.0):
            result = spectrum.analyse(clean + sign * h3, BIN, OSR)
            assert result["hd_dbc"][3] == pytest.approx(level_db, abs=0.05)
    assert sorted(result["hd_dbc"]) == [2, 3, 4]


def test_error_excludes_harmonics():
    rng = np.random.default_rng(5)
    noise = rng.normal(0.0, 1e-4, COUNT)
    h2 = 1e-3 * np.sin(2.0 * np.pi * 2 * BIN * np.arange(COUNT) / COUNT)
    with_h2 = spectrum.analyse(tone(0.5) + noise + h2, BIN, OSR)
    without = spectrum.analyse(tone(0.5) + noise, BIN, OSR)
    assert with_h2["error_dbc"] == pytest.approx(without["error_dbc"], abs=0.01)
    assert with_h2["sndr_db"] < without["sndr_db"] - 3.0


# ---- Low-passed error ---------------------------------------------------------------

def test_lowpassed_error_finds_a_burst():
    samples = tone(0.5)
    burst = np.zeros(COUNT)
    burst[2000:2064] = 0.01
    _, index, peak = spectrum.lowpassed_error(samples + burst, BIN, OSR, 2.0)
    assert 1990 <= index <= 2074
    assert peak == pytest.approx(2.0 * 0.01, rel=0.35)
    _, _, quiet = spectrum.lowpassed_error(samples, BIN, OSR, 2.0)
    assert quiet < 1e-9


# ---- Decisions from a waveform ----------------------------------------------------

def test_decisions_follow_levels_and_edges():
    times = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    bits = spectrum.decisions(times, values, 0.9, [0.5, 1.5, 2.5])
    assert bits.tolist() == [-1.0, 1.0, -1.0]


def test_decisions_refuse_bad_input():
    with pytest.raises(ValueError):
        spectrum.decisions([0.0, 1.0], [0.0, 1.8], 0.9, [2.0])
    with pytest.raises(ValueError):
        spectrum.decisions([1.0, 0.0], [0.0, 1.8], 0.9, [0.5])


# ---- Garbled records ----------------------------------------------------------------

def test_analysis_refuses_bad_records():
    with pytest.raises(ValueError):
        spectrum.analyse(np.full(COUNT, np.nan), BIN, OSR)
    with pytest.raises(ValueError):
        spectrum.analyse(tone(0.5)[:100], BIN, OSR)
    with pytest.raises(ValueError):
        spectrum.analyse(tone(0.5), 40, OSR)
    with pytest.raises(ValueError):
        spectrum.analyse(np.zeros(COUNT), BIN, OSR)


# ---- Raw files ----------------------------------------------------------------------

def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        for row in rows:
            handle.write(struct.pack("<%dd" % len(row), *row))


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(dout)"], [(0.0, 0.1), (1e-9, 1.7), (2e-9, 0.2)])
    data = rawfile.read(path)
    assert data["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert data["v(dout)"].tolist() == [0.1, 1.7, 0.2]


def test_raw_file_refuses_truncated_and_garbled(tmp_path):
    short = tmp_path / "short.raw"
    write_raw(short, ["time", "v(dout)"], [(0.0, 0.1)], points=3)
    with pytest.raises(ValueError):
        rawfile.read(short)
    text = tmp_path / "text.raw"
    text.write_text("this is not a raw file\n")
    with pytest.raises(ValueError):
        rawfile.read(text)
