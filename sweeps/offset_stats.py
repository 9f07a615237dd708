#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset_stats.py    statistics and histogram of a mismatch offset run
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import sys


def read_row(path, row):
    """Values of one row from a signoff values.csv, in the file's unit."""
    values = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for record in reader:
            if record["row"] != row:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: unreadable value {record['value']!r}") from error
            if not math.isfinite(value):
                raise ValueError(f"{path}: value {value} is not finite")
            values.append((record["where"], value))
    if not values:
        raise ValueError(f"{path}: no values for row {row}")
    return values


def statistics(values):
    """Worst (largest magnitude) with its place, mean and sample sigma."""
    numbers = [value for _, value in values]
    worst_where, worst = max(values, key=lambda item: abs(item[1]))
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else 0.0
    return {"count": len(numbers), "worst": worst, "worst_where": worst_where, "mean": mean, "sigma": sigma}


def histogram(panels, path, unit):
    """One panel a row, bins of a thirty-second of the row's limit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(panels), figsize=(4.0 * len(panels), 3.0), dpi=100, squeeze=False)
    for axis, (row, values, limit) in zip(axes[0], panels):
        numbers = [abs(value) for _, value in values]
        top = max(limit, max(numbers)) * 1.05
        axis.hist(numbers, bins=[top * k / 32 for k in range(33)], color="#4a6fa5", edgecolor="white")
        axis.axvline(limit, color="#b03a2e", linestyle="--", label=f"limit {limit:g} {unit}")
        axis.set_xlim(0, top)
        axis.set_xlabel(f"{row} ({unit})")
        axis.set_ylabel("samples")
        axis.legend(frameon=False)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="statistics of a mismatch run")
    parser.add_argument("values", type=pathlib.Path)
    parser.add_argument("--row", action="append", required=True)
    parser.add_argument("--limit", type=float, action="append", required=True)
    parser.add_argument("--plot", type=pathlib.Path)
    parser.add_argument("--unit", default="uV")
    args = parser.parse_args(argv)
    suffix = args.unit.lower()
    if len(args.limit) != len(args.row):
        print("offset_stats: give one --limit for each --row", file=sys.stderr)
        return 2
    try:
        panels = []
        for row, limit in zip(args.row, args.limit):
            values = read_row(args.values, row)
            stats = statistics(values)
            print(f"{row}.count = {stats['count']}")
            print(f"{row}.worst_{suffix} = {abs(stats['worst']):.3f}   ({stats['worst_where']})")
            print(f"{row}.mean_{suffix} = {stats['mean']:.3f}")
            print(f"{row}.sigma_{suffix} = {stats['sigma']:.3f}")
            print(f"{row}.over_limit = {sum(1 for _, value in values if abs(value) > limit)}")
            panels.append((row, values, limit))
        if args.plot:
            histogram(panels, args.plot, args.unit)
    except (OSError, ValueError) as error:
        print(f"offset_stats: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
