#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sine_model.py    transistor sine record against the model
# ------------------------------------------------------------------------------
"""Run the model on the tone, level, length and settling of a `make sine`
record, with its parameters read back from a model bench's log at the same
corner, and compare the two in-band spectra and SNDR figures.
"""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import coefficients  # noqa: E402
import continuous  # noqa: E402
import sine_post  # noqa: E402
import spectrum  # noqa: E402

OSR = 64
NOISE_SEEDS = 8


def run_folder(path):
    """The one run folder under a `signoff sim --out` folder, or the folder itself."""
    path = pathlib.Path(path)
    if (path / "run.sp").is_file():
        return path
    found = sorted(folder.parent for folder in path.glob("spec/*/*/run.sp"))
    if len(found) != 1:
        raise ValueError(f"{path}: expected one run folder, found {len(found)}")
    return found[0]


def model_log(path):
    """The command log of a model bench run."""
    path = pathlib.Path(path)
    if path.is_file():
        return path.read_text()
    found = sorted(path.glob("spec/model/*/command.log")) or sorted(path.glob("command.log"))
    if len(found) != 1:
        raise ValueError(f"{path}: expected one model command.log, found {len(found)}")
    return found[0].read_text()


def model_bits(parameters, level, signal_bin, count, settle):
    """Model bits on the same coherent tone, the record after settle clocks."""
    amplitude = parameters.vref * 10 ** (level / 20.0)
    n = np.arange(-settle, count)
    tone = amplitude * np.sin(2.0 * np.pi * signal_bin * n / count)
    return continuous.run(parameters, tone).bits[settle:]


def band_spectrum(bits, osr):
    """Hann-windowed power spectrum of the record, DC to the band edge."""
    power = spectrum.power_spectrum(np.asarray(bits, dtype=float))
    band = bits.size // (2 * osr)
    return power[:band + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sine", help="signoff sim --out folder of one sine run, or its run folder")
    parser.add_argument("model", help="signoff sim --out folder of a model run, or its command.log")
    parser.add_argument("--plot", help="PNG of both in-band spectra")
    args = parser.parse_args(argv)

    try:
        folder = run_folder(args.sine)
        bits, level, signal_bin, count, settle = sine_post.record(folder)
        found = blocks.BlockFigures.parse(model_log(args.model), "model log")
        parameters = blocks.parameters(found)
    except (OSError, ValueError, blocks.BenchError) as error:
        sys.exit(f"sine_model: {error}")

    transistor = spectrum.analyse(bits, signal_bin, OSR)
    model_runs = []
    for seed in range(NOISE_SEEDS):
        record = model_bits(parameters.with_(seed=seed), level, signal_bin, count, settle)
        model_runs.append((record, spectrum.analyse(record, signal_bin, OSR)))
    model_db = [figures["sndr_db"] for _, figures in model_runs]

    loop, _, _ = coefficients.design(coefficients.load_parameters(ROOT / "model" / "loop.toml"))
    ideal_bits = model_bits(continuous.ideal(loop), level, signal_bin, count, settle)
    ideal = spectrum.analyse(ideal_bits, signal_bin, OSR)

    print(f"record: {folder}")
    print(f"tone: {level:g} dBFS at bin {signal_bin} of {count} clocks after {settle} clocks, Hann window")
    print(f"transistor_sndr_db = {transistor['sndr_db']:.2f}")
    print(f"transistor_error_dbc = {transistor['error_dbc']:.2f}")
    print(f"model_sndr_db = {model_db[0]:.2f}")
    print(f"model_error_dbc = {model_runs[0][1]['error_dbc']:.2f}")
    print(f"model_sndr_pooled_db = {continuous.mean_db(model_db):.2f}")
    print(f"model_sndr_range_db = {min(model_db):.2f} to {max(model_db):.2f} over {NOISE_SEEDS} noise seeds")
    print(f"ideal_sndr_db = {ideal['sndr_db']:.2f}")
    for order, value in transistor["hd_dbc"].items():
        print(f"hd{order}_dbc = {value:.2f} transistors, {model_runs[0][1]['hd_dbc'][order]:.2f} model")
    print(f"transistor_density = {coefficients.ones_density(bits):.5f}")
    print(f"model_density = {coefficients.ones_density(model_runs[0][0]):.5f}")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        bins = np.arange(count // (2 * OSR) + 1)
        hertz = bins / (count * sine_post.TCLK)
        tone = band_spectrum(bits, OSR)[signal_bin]
        figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
        axes.plot(hertz / 1e3, 10 * np.log10(band_spectrum(ideal_bits, OSR) / tone), color="0.7",
                  label=f"ideal loop, {ideal['sndr_db']:.1f} dB")
        axes.plot(hertz / 1e3, 10 * np.log10(band_spectrum(model_runs[0][0], OSR) / tone), color="tab:blue",
                  label=f"model, seed 0, {model_db[0]:.1f} dB")
        axes.plot(hertz / 1e3, 10 * np.log10(band_spectrum(bits, OSR) / tone), color="tab:red",
                  label=f"transistors, {transistor['sndr_db']:.1f} dB")
        axes.set_xlabel("frequency (kHz)")
        axes.set_ylabel("power against the tone (dB)")
        axes.set_title(f"{level:g} dBFS, {count} clocks, Hann window, tt", fontsize=10)
        axes.set_xlim(0, hertz[-1] / 1e3)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
