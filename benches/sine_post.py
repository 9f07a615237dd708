#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sine_post.py    spectrum figures of the sine bench's bitstream
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import coefficients  # noqa: E402
import rawfile  # noqa: E402
import spectrum  # noqa: E402

TCLK = 390.625e-9
OSR = 64
VREF = 0.9


def deck_parameter(deck, name):
    match = re.search(r"\b%s=([-+0-9.eE]+)" % name, deck)
    if not match:
        raise ValueError(f"parameter {name} not found in the run deck")
    return float(match.group(1))


def record(folder):
    """Bits of one sine run folder, with the deck's level, bin, length and settling."""
    deck = (folder / "run.sp").read_text()
    level = deck_parameter(deck, "level_dbfs")
    signal_bin = int(deck_parameter(deck, "signal_bin"))
    count = int(deck_parameter(deck, "count"))
    settle = int(deck_parameter(deck, "settle"))

    # Decisions are read just after each falling clock edge, when the
    # retiming latch has closed on the cycle's bit.
    wave = rawfile.read(folder / "sine.raw")
    instants = (settle + np.arange(count)) * TCLK + TCLK / 2 + 10e-9
    bits = spectrum.decisions(wave["time"], wave["v(dout)"] / wave["v(vdd)"], 0.5, instants)
    return bits, level, signal_bin, count, settle


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    bits, level, signal_bin, count, settle = record(folder)

    figures = spectrum.analyse(bits, signal_bin, OSR)
    _, index, peak = spectrum.lowpassed_error(bits, signal_bin, OSR, VREF)

    # ideal loop with the same coefficients on the same record
    loop, _, _ = coefficients.design(coefficients.load_parameters(ROOT / "model" / "loop.toml"))
    amplitude = VREF * 10 ** (level / 20.0)
    tone = amplitude * np.sin(2.0 * np.pi * signal_bin * np.arange(count + 1024) / count)
    ideal_bits, _, _ = loop.run(tone, VREF)
    ideal = spectrum.analyse(np.asarray(ideal_bits[1024:], dtype=float), signal_bin, OSR)

    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"error_dbc = {figures['error_dbc']:.2f}")
    for order, value in figures["hd_dbc"].items():
        print(f"hd{order}_dbc = {value:.2f}")
    print(f"ideal_sndr_db = {ideal['sndr_db']:.2f}")
    print(f"ideal_error_dbc = {ideal['error_dbc']:.2f}")
    print(f"peak_error_uv = {peak * 1e6:.2f}")
    print(f"peak_error_us = {(settle + index) * TCLK * 1e6:.2f}")
    print(f"ones_density = {coefficients.ones_density(bits):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
