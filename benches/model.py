#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    model SNDR from the block testbenches
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

# One BLAS thread, because the run is given one core and its matrices are small
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import blocks  # noqa: E402
import coefficients  # noqa: E402
import continuous  # noqa: E402

# ---- Records ------------------------------------------------------------------------

# A -6 dBFS coherent sine, analysed with a Hann window by model/spectrum.py.
# Each figure pools 16 records of 2^17 clocks (51.2 ms), one tone each, at
# bins 301 to 391 in steps of 6 (5.88 to 7.64 kHz); one record alone moves by
# about 0.2 dB from tone to tone. The whole model runs twice more, with the
# tones at bins 401 to 491 (7.83 to 9.59 kHz) and with 2^18 clocks at
# about the first frequencies. Its figure is the lowest of the three, and the bench
# fails when they spread by 0.3 dB or more.
LEVEL_DBFS = -6.0
OSR = 64
TONES = 16
RECORDS = {
    "base":   (131072, [301 + 6 * k for k in range(TONES)]),
    "tones":  (131072, [401 + 6 * k for k in range(TONES)]),
    "length": (262144, [603 + 12 * k for k in range(TONES)]),
}
SPREAD_LIMIT_DB = 0.3

# DC input of the ones-density row, in the transistor bench's window
DENSITY_VIN = 0.45

# Each error term alone, on the designed loop with ideal blocks
TERMS = [
    ("passives",   "loop resistors, capacitors and DAC at the corner",
     lambda design, real: real.with_(gbw1=math.inf, gain1=math.inf, gbw2=math.inf, gain2=math.inf,
                                     comparator_offset=0.0, input_offset=0.0, noise_rms=0.0,
                                     swing=math.inf, delay=design.delay)),
    ("delay",      "comparator and retiming delay to the DAC edge",
     lambda design, real: design.with_(delay=real.delay)),
    ("ota1",       "main OTA GBW and DC gain",
     lambda design, real: design.with_(gbw1=real.gbw1, gain1=real.gain1)),
    ("ota2",       "second OTA GBW and DC gain",
     lambda design, real: design.with_(gbw2=real.gbw2, gain2=real.gain2)),
    ("comparator", "comparator offset",
     lambda design, real: design.with_(comparator_offset=real.comparator_offset)),
    ("offset",     "residual input offset",
     lambda design, real: design.with_(input_offset=real.input_offset)),
    ("noise",      "input-referred thermal noise",
     lambda design, real: design.with_(noise_rms=real.noise_rms)),
    ("swing",      "integrator output clamp",
     lambda design, real: design.with_(swing=real.swing)),
]


def worst(figures):
    """The lowest figure and its name, from {name: dB}."""
    if not figures:
        raise ValueError("no figure to choose from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    name = min(figures, key=figures.get)
    return name, figures[name]


def spread(figures):
    values = list(figures.values())
    return max(values) - min(values)


def cpu_seconds():
    """CPU time of this process and of the simulations it ran."""
    return time.process_time() + simulation_seconds()


def simulation_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


COSTS = {}


def simulation_cost(name, _):
    """CPU time of each block testbench, the passives deck counted with the first."""
    COSTS[name] = simulation_seconds() - sum(COSTS.values())


# ---- Model runs ---------------------------------------------------------------------

def designed_loop():
    loop, _, _ = coefficients.design(coefficients.load_parameters(ROOT / "model" / "loop.toml"))
    return continuous.ideal(loop)


def records(parameters):
    figures, peaks = {}, (0.0, 0.0)
    for name, (count, bins) in RECORDS.items():
        figure, _, record = continuous.sndr(parameters, bins, count, OSR, LEVEL_DBFS)
        figures[name] = figure
        peaks = (max(peaks[0], record.peak1), max(peaks[1], record.peak2))
    return figures, peaks


def main():
    try:
        signoff = blocks.Signoff()
        found = blocks.measure(signoff, simulation_cost)
        real = blocks.parameters(found)
    except (OSError, blocks.BenchError, ValueError) as error:
        sys.exit(f"model: {error}")

    for line in found.lines():
        print(line)
    print(f"model_a = {real.a:.5f}")
    print(f"model_a_dac = {real.dac_gain:.5f}")
    print(f"model_b = {real.b:.5f}")
    print(f"model_c = {real.c:.5f}")
    print(f"model_g = {real.g:.6f}")
    print(f"model_delay_t = {real.delay:.5f}")

    # ---- Ones-density at +0.45 V ----
    density, _ = continuous.density(real, DENSITY_VIN, blocks.SETTLE_CLOCKS, blocks.DENSITY_CLOCKS)
    print(f"ones_density_0p45 = {density:.5f}")

    # ---- Ideal loop and each term ----
    design = designed_loop()
    count, bins = RECORDS["base"]
    ideal_db, _, _ = continuous.sndr(design, bins, count, OSR, LEVEL_DBFS)
    print(f"ideal_sqnr_db = {ideal_db:.2f}")
    for name, _, switch_on in TERMS:
        figure, _, _ = continuous.sndr(switch_on(design, real), bins, count, OSR, LEVEL_DBFS)
        print(f"loss_{name}_db = {ideal_db - figure:.2f}")

    # ---- Whole model ----
    figures, peaks = records(real)
    for key, value in figures.items():
        print(f"sndr_{key}_db = {value:.2f}")
    print(f"peak_x1_side_v = {peaks[0] / 2:.3f}")
    print(f"peak_x2_side_v = {peaks[1] / 2:.3f}")
    moved = spread(figures)
    print(f"sndr_spread_db = {moved:.2f}")
    for name, (count, bins) in RECORDS.items():
        print(f"model records {name}: -6 dBFS sine, Hann window, {len(bins)} records of {count} clocks, "
              f"tones at bins {bins[0]} to {bins[-1]}")
    print(f"model_cpu_s = {cpu_seconds():.1f}")
    print(f"model_simulation_cpu_s = {simulation_seconds():.1f}")
    for name, seconds in COSTS.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    # A spread voids the SNDR figure alone, so that its rows fail for want of
    # it while the density keeps its own.
    if moved >= SPREAD_LIMIT_DB:
        print(f"model: the records spread by {moved:.2f} dB, so none is long enough; sndr_db is not given",
              file=sys.stderr)
        return
    _, lowest = worst(figures)
    print(f"sndr_db = {lowest:.2f}")


if __name__ == "__main__":
    main()
