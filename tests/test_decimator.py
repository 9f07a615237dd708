# ------------------------------------------------------------------------------
# test_decimator.py    known answers of the decimator model
# ------------------------------------------------------------------------------

import pathlib
import sys
from math import comb

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import decimator  # noqa: E402
import make_decimator_cases  # noqa: E402

CASES = ROOT / "tests" / "cases"
GAIN = 2 ** 18


def kernel_words(bits):
    """Words from a direct sinc3 convolution, independent of the register model.

    Word j holds the bits up to 64 j + 60, because each integrator adds one
    clock of delay ahead of the comb sample.
    """
    box = np.ones(64, dtype=np.int64)
    kernel = np.convolve(np.convolve(box, box), box)
    full = np.convolve(np.asarray(bits, dtype=np.int64), kernel)
    return full[[64 * j + 60 for j in range(len(bits) // 64)]]


# ---- Known answers ----------------------------------------------------------------

def test_all_ones():
    # Word 0 sums the first 61 kernel taps, C(k + 2, 2) for k = 0..60, which is
    # C(63, 3). Word 1 is C(127, 3) - 3 C(63, 3). Word 2 lacks the oldest tap
    # (weight 1) of the 190, and from word 3 on the whole gain 64**3 shows.
    words = decimator.decimate(np.ones(8 * 64, dtype=np.int64))
    assert comb(63, 3) == 39711
    assert comb(127, 3) - 3 * comb(63, 3) == 214242
    assert words.tolist() == [39711, 214242, GAIN - 1] + [GAIN] * 5


def test_all_zeros():
    words = decimator.decimate(np.zeros(8 * 64, dtype=np.int64))
    assert words.tolist() == [0] * 8


def test_alternating():
    # Ones at even clocks. Word 0 is the sum of C(k, 2) over even k from 2 to
    # 62, that is sum i (2 i - 1) for i = 1..31 = 20832 - 496. The kernel's
    # alternating sum is zero, so the settled word is exactly half the gain.
    words = decimator.decimate(np.arange(8 * 64) % 2 == 0)
    assert sum(i * (2 * i - 1) for i in range(1, 32)) == 20336
    assert words.tolist() == [20336, 107664, GAIN // 2] + [GAIN // 2] * 5
    assert decimator.decimate(np.arange(8 * 64) % 2 == 1)[3:].tolist() == [GAIN // 2] * 5


@pytest.mark.parametrize("pattern, density", [
    ([1, 1, 1, 0], 0.75),
    ([1, 0, 0, 0], 0.25),
    ([1, 1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1, 0, 1, 1], 13 / 16),
    ([0, 0, 1, 0, 0, 0, 0, 0], 1 / 8),
])
def test_dc_density_times_gain(pattern, density):
    bits = np.tile(pattern, 16 * 64 // len(pattern))
    words = decimator.decimate(bits)
    settled = decimator.settled_word(density)
    assert settled == density * GAIN
    assert words[3:].tolist() == [settled] * (len(words) - 3)


def test_wraps_without_error_over_a_long_run():
    # The third integrator wraps every few hundred clocks of ones.
    words = decimator.decimate(np.ones(2000 * 64, dtype=np.int64))
    assert words[3:].min() == GAIN and words[3:].max() == GAIN
    assert words.max() < 2 ** 19


def test_random_stream_matches_direct_convolution():
    bits = np.random.default_rng(11).integers(0, 2, 64 * 40)
    assert np.array_equal(decimator.decimate(bits), kernel_words(bits))


def test_partial_frame_gives_no_word():
    assert len(decimator.decimate(np.ones(64 * 5 + 63, dtype=np.int64))) == 5


def test_plus_minus_one_stream_is_refused():
    with pytest.raises(ValueError):
        decimator.decimate(np.where(np.arange(256) % 2, 1, -1))


# ---- Bitstream files -------------------------------------------------------------

def test_file_round_trip_skips_comments():
    bits = np.random.default_rng(3).integers(0, 2, 200)
    text = decimator.format_bits(bits, ["a comment", "another"], per_line=30)
    text = text.replace("\n", "  // trailing note\n", 1)
    assert np.array_equal(decimator.parse_bits(text), bits)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        decimator.read_bits(tmp_path / "nokit.bits")
    assert decimator.main([str(tmp_path / "nokit.bits"), "-o", str(tmp_path / "out.words")]) != 0
    assert not (tmp_path / "out.words").exists()


@pytest.mark.parametrize("body", [
    "0101x0101\n" * 20,
    "0 1 2 1 0\n" * 20,
    "// header only\n",
    "",
    "01" * 31 + "\n",
])
def test_garbled_file_fails(tmp_path, body):
    path = tmp_path / "garbled.bits"
    path.write_text(body)
    with pytest.raises(ValueError):
        decimator.read_bits(path)
    assert decimator.main([str(path), "-o", str(tmp_path / "out.words")]) != 0


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.bits"
    path.write_bytes(bytes(range(256)))
    assert decimator.main([str(path)]) != 0


def test_main_writes_the_words(tmp_path):
    out = tmp_path / "sine.words"
    assert decimator.main([str(CASES / "decimator_sine.bits"), "-o", str(out)]) == 0
    written = [int(line) for line in out.read_text().split()]
    assert written == decimator.decimate(decimator.read_bits(CASES / "decimator_sine.bits")).tolist()


# ---- Committed cases -------------------------------------------------------------

@pytest.mark.parametrize("name", ["sine", "ones", "zeros", "alternating"])
def test_committed_case_matches_its_generator(tmp_path, name):
    assert make_decimator_cases.main(["--out", str(tmp_path)]) == 0
    committed = CASES / f"decimator_{name}.bits"
    assert committed.read_text().startswith("// Generated by tests/cases/make_decimator_cases.py")
    assert committed.read_text() == (tmp_path / committed.name).read_text()


def test_sine_case_swings_about_mid_scale():
    words = decimator.decimate(decimator.read_bits(CASES / "decimator_sine.bits"))[3:]
    # -6 dBFS is a swing of half the range, so about 2**16 either side of 2**17.
    assert abs(words.mean() - GAIN / 2) < 0.05 * GAIN
    assert 0.4 * GAIN < words.max() - words.min() < 0.55 * GAIN
