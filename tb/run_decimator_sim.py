#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_decimator_sim.py    decimator testbench against the model in Icarus
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "rtl" / "sinc3_decimator.sv", ROOT / "tb" / "sinc3_decimator_tb.sv"]

# name, bitstream, and for the reset test the stream cut off before it
RUNS = [
    ("sine", "decimator_sine.bits", None),
    ("ones", "decimator_ones.bits", None),
    ("zeros", "decimator_zeros.bits", None),
    ("alternating", "decimator_alternating.bits", None),
    ("reset", "decimator_sine.bits", "decimator_alternating.bits"),
]

# The reset test cuts the first stream 40 clocks into its 16th frame.
PREFIX_LENGTH = 15 * 64 + 40

RESULT = re.compile(r"^result (\S+) words (\d+) of (\d+) mismatches (\d+) unknown (\d+)$")


class RunError(Exception):
    pass


def run(command, cwd):
    done = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"{command[0]} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def expected_words(bits, work):
    words = work / (bits.stem + ".words")
    run([sys.executable, ROOT / "model" / "decimator.py", bits, "-o", words], work)
    return words


def simulate(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    for path in SOURCES:
        if not path.is_file():
            raise RunError(f"{path} is missing")

    image = work / "sinc3_decimator_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, *SOURCES], work)

    mismatches = unknowns = 0
    for name, stream, prefix in RUNS:
        bits = CASES / stream
        if not bits.is_file():
            raise RunError(f"{bits} is missing")
        command = ["vvp", "-n", image, f"+bits={bits}", f"+words={expected_words(bits, work)}",
                   f"+label={name}"]
        if prefix:
            command += [f"+prefix={CASES / prefix}", f"+prefix_length={PREFIX_LENGTH}"]
        output = run(command, work)
        results = [RESULT.match(line) for line in output.splitlines()]
        results = [match for match in results if match]
        if len(results) != 1 or results[0].group(1) != name:
            raise RunError(f"run {name} printed no result:\n{output}")
        seen, total, wrong, unknown = (int(value) for value in results[0].groups()[1:])
        if total == 0:
            raise RunError(f"run {name} compared no words")
        print(f"# {name}: {seen} of {total} words, {wrong} differ, {unknown} unknown bits")
        mismatches += wrong
        unknowns += unknown
    return mismatches, unknowns


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator_sim")
    work.mkdir(parents=True, exist_ok=True)
    try:
        mismatches, unknowns = simulate(work)
    except (OSError, RunError) as error:
        print(f"run_decimator_sim: {error}", file=sys.stderr)
        return 1
    print(f"mismatches = {mismatches}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
