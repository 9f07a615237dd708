#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py    ones-density of the model against the transistors
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

# One BLAS thread, because the run is given one core and its matrices are small
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import blocks  # noqa: E402
import continuous  # noqa: E402


def input_level(environment):
    word = environment.get("SIGNOFF_VIN")
    if word is None:
        raise blocks.BenchError("SIGNOFF_VIN is not set; the row gives vin")
    try:
        level = float(word)
    except ValueError:
        raise blocks.BenchError(f"SIGNOFF_VIN = {word!r} is not a number") from None
    if not abs(level) < 0.9:
        raise blocks.BenchError(f"vin = {level} V lies outside the full scale")
    return level


def main():
    try:
        vin = input_level(os.environ)
        signoff = blocks.Signoff()
        transistors = signoff.simulate("modulator", "benches/modulator.sp", ("ones_density",))["ones_density"]
        found = blocks.measure(signoff)
        parameters = blocks.parameters(found)
        density, record = continuous.density(parameters, vin, blocks.SETTLE_CLOCKS, blocks.DENSITY_CLOCKS)
    except (OSError, blocks.BenchError, ValueError) as error:
        sys.exit(f"agreement: {error}")

    for line in found.lines():
        print(line)
    print(f"vin_v = {vin:g}")
    print(f"transistor_density = {transistors:.5f}")
    print(f"model_density = {density:.5f}")
    print(f"model_peak_x2_side_v = {record.peak2 / 2:.3f}")
    print(f"density_gap = {abs(density - transistors):.5f}")


if __name__ == "__main__":
    main()
