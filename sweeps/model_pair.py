#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_pair.py    model figures by spans against sub-steps
# ------------------------------------------------------------------------------
"""Recompute every figure of a model bench run twice on the parameters that
its log printed: with the loop carried by span propagators, as the bench
runs it, and sub-step by sub-step on every clock. Prints both and their
difference.
"""

import argparse
import math
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import blocks  # noqa: E402
import continuous  # noqa: E402
import model as model_bench  # noqa: E402
import sine_model  # noqa: E402

DENSITY_INPUTS = (-0.45, 0.0, 0.45)


def figures(real, stepped):
    """Every SNDR, loss and peak figure of the model bench, and the
    ones-density at the agreement bench's inputs."""
    found = {}
    design = model_bench.designed_loop()
    count, bins = model_bench.RECORDS["base"]

    def sndr(parameters, count, bins):
        return continuous.sndr(parameters, bins, count, model_bench.OSR, model_bench.LEVEL_DBFS,
                               stepped=stepped)

    ideal_db, _, _ = sndr(design, count, bins)
    found["ideal_sqnr_db"] = ideal_db
    for name, _, switch_on in model_bench.TERMS:
        figure, _, _ = sndr(switch_on(design, real), count, bins)
        found[f"loss_{name}_db"] = ideal_db - figure
    sets, peaks = {}, (0.0, 0.0)
    for key, (count, bins) in model_bench.RECORDS.items():
        figure, _, record = sndr(real, count, bins)
        sets[key] = figure
        found[f"sndr_{key}_db"] = figure
        peaks = (max(peaks[0], record.peak1), max(peaks[1], record.peak2))
    found["sndr_db"] = model_bench.worst(sets)[1]
    found["peak_x1_side_v"] = peaks[0] / 2
    found["peak_x2_side_v"] = peaks[1] / 2
    for vin in DENSITY_INPUTS:
        density, _ = continuous.density(real, vin, blocks.SETTLE_CLOCKS, blocks.DENSITY_CLOCKS, stepped=stepped)
        found[f"density_{vin:+.2f}"] = density
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="signoff sim --out folder of a model run, or its command.log")
    args = parser.parse_args(argv)
    try:
        real = blocks.parameters(blocks.BlockFigures.parse(sine_model.model_log(args.model), "model log"))
    except (OSError, ValueError, blocks.BenchError) as error:
        sys.exit(f"model_pair: {error}")

    results, seconds = {}, {}
    for stepped in (False, True):
        start = time.process_time()
        results[stepped] = figures(real, stepped)
        seconds[stepped] = time.process_time() - start

    print(f"{'figure':<22} {'spans':>12} {'sub-steps':>12} {'difference':>12}")
    for name, value in results[False].items():
        other = results[True][name]
        print(f"{name:<22} {value:12.5f} {other:12.5f} {value - other:12.2e}")
    print(f"cpu_spans_s = {seconds[False]:.1f}")
    print(f"cpu_substeps_s = {seconds[True]:.1f}")
    moved = max(abs(results[False][name] - results[True][name]) for name in results[False] if name.endswith("_db"))
    print(f"largest_db_difference = {moved:.2e}")
    if not math.isfinite(moved):
        sys.exit("model_pair: a figure is not finite")


if __name__ == "__main__":
    main()
