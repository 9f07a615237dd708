#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py    time of each bench in a sign-off run
# ------------------------------------------------------------------------------
"""Sum the time of every simulation run that signoff left under a folder.

Each run folder holds the command line that signoff started (run.log.cmd or
command.log.cmd) and the log it wrote to the end. The run's time is the log's
last write less the command line's, which for a single-threaded run is its
CPU time with whatever the machine's load added.
"""

import argparse
import collections
import pathlib
import re
import sys

LOGS = ("run.log", "command.log")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.]+)", re.MULTILINE)


def runs(top):
    """(group, bench, seconds, ngspice seconds or None) for each run under top."""
    top = pathlib.Path(top)
    if not top.is_dir():
        raise FileNotFoundError(f"{top} is not a folder")
    found = []
    for log in sorted(top.rglob("*.log")):
        if log.name not in LOGS:
            continue
        started = log.with_name(log.name + ".cmd")
        if not started.is_file():
            continue
        parts = log.relative_to(top).parts
        if "spec" not in parts:
            continue
        spec = parts.index("spec")
        if spec + 2 >= len(parts):
            continue
        bench = parts[spec + 1]
        group = "fault " + parts[1] if parts[0] == "faults" else "rows"
        seconds = log.stat().st_mtime - started.stat().st_mtime
        times = [float(value) for value in ANALYSIS.findall(log.read_text(errors="replace"))]
        found.append((group, bench, seconds, sum(times) if times else None))
    if not found:
        raise ValueError(f"no run under {top}")
    return found


def table(found):
    totals = collections.OrderedDict()
    for group, bench, seconds, _ in sorted(found):
        count, total = totals.get((group, bench), (0, 0.0))
        totals[(group, bench)] = (count + 1, total + seconds)
    lines = [f"{'group':36s} {'bench':18s} {'runs':>5s} {'minutes':>9s} {'each':>8s}"]
    for (group, bench), (count, total) in totals.items():
        lines.append(f"{group:36s} {bench:18s} {count:5d} {total / 60:9.1f} {total / count / 60:8.2f}")
    whole = sum(seconds for _, _, seconds, _ in found)
    lines.append(f"{'all':36s} {'':18s} {len(found):5d} {whole / 60:9.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="build/signoff/NAME of a finished run")
    args = parser.parse_args()
    try:
        found = [run for folder in args.folders for run in runs(folder)]
    except (OSError, ValueError) as error:
        sys.exit(f"run_times: {error}")
    print(table(found))


if __name__ == "__main__":
    main()
