#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# decimator.py    bit-true model of the sinc3 decimator
# ------------------------------------------------------------------------------
"""Bit-true model of rtl/sinc3_decimator.sv.

DOUT counts as 1 and 0. Every register is 19 bits wide and wraps modulo 2**19,
as in the RTL. Word j is strobed 64 (j + 1) clocks after reset is released. It
is taken from the third integrator while bit 64 j + 63 is at the input, so the
three integrator registers leave it holding bits 0 to 64 j + 60.
"""

import argparse
import pathlib
import sys

import numpy as np

WIDTH = 19
RATIO = 64
MASK = (1 << WIDTH) - 1
GAIN = RATIO ** 3


# ---- Bitstream files --------------------------------------------------------------

def parse_bits(text, source="bitstream"):
    """Bits of a bitstream text: 0 and 1 characters, '//' comments, whitespace."""
    bits = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("//", 1)[0]
        for char in body:
            if char in "01":
                bits.append(1 if char == "1" else 0)
            elif not char.isspace():
                raise ValueError(f"{source}:{number}: unexpected character {char!r}")
    if len(bits) < RATIO:
        raise ValueError(f"{source}: {len(bits)} bits, fewer than one output word needs ({RATIO})")
    return np.array(bits, dtype=np.int64)


def read_bits(path):
    path = pathlib.Path(path)
    return parse_bits(path.read_text(encoding="ascii"), str(path))


def format_bits(bits, header, per_line=64):
    """Bitstream text with a comment header, per_line bits to a line."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    lines = [f"// {line}" for line in header]
    text = "".join("1" if bit else "0" for bit in bits)
    lines += [text[start:start + per_line] for start in range(0, len(text), per_line)]
    return "\n".join(lines) + "\n"


# ---- Decimator --------------------------------------------------------------------

def running_sum(values):
    """Register value before each clock edge: sum of all earlier inputs, wrapped."""
    out = np.zeros(len(values) + 1, dtype=np.int64)
    out[1:] = np.cumsum(values, dtype=np.int64)
    return out & MASK


def difference(values):
    """One comb stage, its delay register cleared by reset."""
    previous = np.concatenate(([0], values[:-1]))
    return (values - previous) & MASK


def decimate(bits):
    """Output words, as unsigned 19-bit integers, for a 0/1 bitstream."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bitstream must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bitstream holds values other than 0 and 1")
    bits = bits.astype(np.int64)

    # integrators at CLK
    integ1 = running_sum(bits)
    integ2 = running_sum(integ1[:-1])
    integ3 = running_sum(integ2[:-1])

    # Each strobe samples the state in which the phase counter reads 63.
    count = len(bits) // RATIO
    sampled = integ3[RATIO - 1:RATIO * count:RATIO]

    # combs at CLK/64
    comb1 = difference(sampled)
    comb2 = difference(comb1)
    return difference(comb2)


def settled_word(density):
    """Word for a steady ones-density once the three combs have filled."""
    return density * GAIN


# ---- Command line -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="expected words of the sinc3 decimator")
    parser.add_argument("bitstream", help="bitstream file of 0 and 1, '//' comments")
    parser.add_argument("-o", "--output", help="words file, one decimal word a line (default stdout)")
    args = parser.parse_args(argv)

    try:
        words = decimate(read_bits(args.bitstream))
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"decimator: {error}", file=sys.stderr)
        return 2

    text = "".join(f"{word}\n" for word in words)
    if args.output:
        pathlib.Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(args.output).write_text(text, encoding="ascii")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
