#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py    datasheet plots from fresh bench runs
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import continuous  # noqa: E402
import spectrum  # noqa: E402
import model as model_bench  # noqa: E402

CONFIG     = "signoff/mote_nuller.toml"
RUNS       = pathlib.Path("build/plots")
PLOTS      = pathlib.Path("doc/plots")
RECORD     = PLOTS / "datasheet_plots.txt"
GDS        = pathlib.Path("build/layout/osota.gds")
CORNER     = "tt"
PARALLEL   = 3
SIZE       = (6.0, 3.5)
DPI        = 100
BAND_HZ    = 20e3

# Differential DC inputs of the transistor runs, in V
INPUTS     = ("-0.6", "-0.45", "-0.3", "-0.15", "0", "0.15", "0.3", "0.45", "0.6")
# Model grid of the density plot, in V
GRID       = np.linspace(-0.75, 0.75, 301)

NAMES      = ("loop_gain", "model_spectrum", "density")


class PlotError(RuntimeError):
    pass


# ---- Runs ---------------------------------------------------------------------

class Run:
    """One signoff sim into its own folder under build/plots/."""

    def __init__(self, name, bench, *extra):
        self.name = name
        self.bench = bench
        self.folder = RUNS / name
        self.log = RUNS / f"{name}.log"
        self.arguments = [CONFIG, bench, "--corner", CORNER, *extra, "--out", str(self.folder)]
        self.cpu_s = None
        self.exit = None

    def command(self, signoff):
        return [signoff, "sim", *self.arguments]

    def text(self):
        return "signoff sim " + " ".join(self.arguments)

    def start(self, signoff, reuse):
        if reuse and (self.folder / "spec").is_dir():
            self.exit, self.cpu_s = logged_end(self.log)
            return
        if self.folder.exists():
            shutil.rmtree(self.folder)
        RUNS.mkdir(parents=True, exist_ok=True)
        # One write a line, because parallel runs share stdout
        sys.stdout.write(f"datasheet_plots: {self.text()}\n")
        sys.stdout.flush()
        with open(self.log, "w") as log:
            log.write(self.text() + "\n")
            log.flush()
            process = subprocess.Popen(self.command(signoff), stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
            # wait4 returns the usage of signoff and of every tool it waited
            # for, which RUSAGE_CHILDREN cannot split between parallel runs.
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = self.exit = os.waitstatus_to_exitcode(status)
            self.cpu_s = usage.ru_utime + usage.ru_stime
            log.write(f"\ndatasheet_plots: exit {self.exit}, cpu_s = {self.cpu_s:.1f}\n")

        # signoff sim exits with 1 when a row is missed, as the model's sndr rows
        # and the modulator's ones_density and handover_kick rows are here. The
        # exit is recorded, and the run is judged by the logs that the plot reads.
        if self.exit not in (0, 1):
            raise PlotError(f"{self.text()} exited with {self.exit}, see {self.log}")

    def bench_folder(self, pattern):
        """The one bench folder of this run that matches pattern."""
        found = sorted((self.folder / "spec" / self.bench).glob(pattern))
        if len(found) != 1:
            raise PlotError(f"{self.folder} holds {len(found)} runs of {self.bench}, not one")
        return found[0]


def logged_end(log):
    """Exit code and CPU seconds that an earlier run left in its log."""
    ends = re.findall(r"datasheet_plots: exit (-?\d+), cpu_s = ([0-9.]+)", log.read_text()) if log.is_file() else []
    return (int(ends[-1][0]), float(ends[-1][1])) if ends else (None, None)


def bench_output(path):
    """A log that the plot reads, which fails on any ngspice error in it."""
    text = path.read_text()
    if bad := blocks.failures(text):
        raise PlotError(f"{where(path)}: {bad[0]}")
    return text


def execute(runs, signoff, reuse):
    """Every run, at most PARALLEL at a time; returns the failures by run name."""
    failed = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(run.start, signoff, reuse): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                future.result()
            except (OSError, PlotError) as error:
                failed[run.name] = str(error)
                print(f"datasheet_plots: {error}", file=sys.stderr, flush=True)
    return failed


OTA_RUN = Run("ota_ac", "ota_ac")
MODEL_RUN = Run("model", "model")
MODULATOR_RUNS = {text: Run(f"modulator_{text}", "modulator", "--at", f"vin={text}") for text in INPUTS}

NEEDS = {
    "loop_gain":      [OTA_RUN],
    "model_spectrum": [MODEL_RUN],
    "density":        [MODEL_RUN, *MODULATOR_RUNS.values()],
}


# ---- Figure set-up ----------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.0})
    return plt


def save(figure, name):
    path = PLOTS / f"{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "sweeps/datasheet_plots.py"})
    return path


def where(folder):
    return str(folder.relative_to(ROOT) if folder.is_absolute() else folder)


# ---- Loop gain ------------------------------------------------------------------------

def loop_gain(plt):
    rows = []
    folders = sorted(path for path in OTA_RUN.folder.glob("spec/ota_ac/*") if path.is_dir())
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for colour, folder in zip(("#1f5fa8", "#b03a2e", "#4d8f3a"), folders):
        data = np.loadtxt(folder / "loop_gain.txt")
        frequency, gain_db, phase_deg = data[:, 0], data[:, 1], data[:, 3]
        printed = blocks.figures(bench_output(folder / "run.log"), ("ugf_mhz", "pm_deg", "ph_ugf"), where(folder))
        temperature = re.search(r"(?m)^\.temp\s+(\S+)", (folder / "run.sp").read_text()).group(1)
        ugf_hz = printed["ugf_mhz"] * 1e6
        label = f"{temperature} C: UGF {printed['ugf_mhz']:.1f} MHz, PM {printed['pm_deg']:.1f} deg"

        gain_axis.semilogx(frequency, gain_db, color=colour, label=label)
        gain_axis.plot(ugf_hz, 0.0, "o", color=colour, markersize=3)
        phase_axis.semilogx(frequency, phase_deg, color=colour)
        phase_axis.plot(ugf_hz, printed["ph_ugf"], "o", color=colour, markersize=3)
        phase_axis.vlines(ugf_hz, printed["ph_ugf"] - printed["pm_deg"], printed["ph_ugf"], color=colour,
                          linewidth=2.5, alpha=0.6)
        for axis in (gain_axis, phase_axis):
            axis.axvline(ugf_hz, color=colour, linestyle="--", linewidth=0.6)

        at = f"{CORNER}, {temperature} C"
        rows.append(("loop_gain.png", "ugf_mhz", f"{printed['ugf_mhz']:.3f}", "MHz", at, where(folder)))
        rows.append(("loop_gain.png", "pm_deg", f"{printed['pm_deg']:.2f}", "deg", at, where(folder)))
    if not rows:
        raise PlotError(f"{OTA_RUN.folder} holds no ota_ac run")

    gain_axis.axhline(0.0, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_title(f"osota main-path loop gain, extracted, {CORNER}, 3 pF load")
    gain_axis.legend(frameon=False, loc="lower left")
    phase_axis.axhline(-180.0, color="grey", linewidth=0.6)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(frequency[0], frequency[-1])
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="major", linewidth=0.3)
    save(figure, "loop_gain")
    plt.close(figure)
    return rows


# ---- Model parameters from the block lines ----------------------------------------------

def model_log():
    return MODEL_RUN.bench_folder("*") / "command.log"


def model_parameters(text):
    """Parameters of the model from the block lines that the model bench prints."""
    parameters = blocks.parameters(blocks.BlockFigures.parse(text, "model bench"))

    # The bench prints its block figures to 6 digits, so its loop
    # coefficients are checked to the digits it prints of them.
    printed = blocks.figures(text, ("model_a", "model_b", "model_c", "model_g", "model_delay_t"), "model bench")
    for name, value in (("model_a", parameters.a), ("model_b", parameters.b), ("model_c", parameters.c),
                        ("model_g", parameters.g), ("model_delay_t", parameters.delay)):
        if abs(value - printed[name]) > 1e-5 + 1e-4 * abs(printed[name]):
            raise PlotError(f"the block lines give {name} = {value:.6g}, the bench printed {printed[name]}")
    return parameters


# ---- Model spectrum -----------------------------------------------------------------------

def model_spectrum(plt):
    folder = model_log().parent
    text = bench_output(model_log())
    parameters = model_parameters(text)
    sets = blocks.figures(text, [f"sndr_{key}_db" for key in model_bench.RECORDS] + ["sndr_db"], "model bench")
    key, _ = model_bench.worst({key: sets[f"sndr_{key}_db"] for key in model_bench.RECORDS})
    count, bins = model_bench.RECORDS[key]
    level, osr = model_bench.LEVEL_DBFS, model_bench.OSR

    pooled, each, record = continuous.sndr(parameters, bins, count, osr, level)
    ideal_db, _, ideal_record = continuous.sndr(model_bench.designed_loop(), bins[:1], count, osr, level)
    if abs(pooled - sets["sndr_db"]) > 0.05:
        raise PlotError(f"the {key} records give {pooled:.2f} dB here against the bench's {sets['sndr_db']:.2f} dB")

    rate = 1.0 / parameters.period
    frequency = np.arange(count // 2 + 1) * rate / count
    tone_hz = bins[0] * rate / count
    full_scale = (count / 4.0) ** 2

    figure, axis = plt.subplots(figsize=SIZE)
    for bits, colour, label in ((ideal_record.bits[0], "#a0a0a0", f"ideal loop, {ideal_db:.1f} dB"),
                                (record.bits[0], "#1f5fa8", f"model, this tone {each[0]:.1f} dB")):
        power = spectrum.power_spectrum(bits) / full_scale
        axis.semilogx(frequency[1:], 10.0 * np.log10(np.maximum(power[1:], 1e-30)), color=colour,
                      linewidth=0.5, label=label)
    axis.axvspan(frequency[1], BAND_HZ, color="#d9e6f2", zorder=0, label="20 kHz band")
    axis.axvline(BAND_HZ, color="#1f5fa8", linestyle="--", linewidth=0.6)
    axis.set_xlim(frequency[1], rate / 2)
    axis.set_ylim(-180, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBFS a bin, Hann)")
    axis.set_title(f"Model at {CORNER}, {level:g} dBFS at {tone_hz / 1e3:.2f} kHz, "
                   f"SNDR {sets['sndr_db']:.2f} dB over {len(bins)} tones")
    axis.legend(frameon=False, loc="lower right")
    axis.grid(True, which="major", linewidth=0.3)
    save(figure, "model_spectrum")
    plt.close(figure)

    at = f"{CORNER}, {level:g} dBFS"
    tones = f"bins {bins[0]} to {bins[-1]}, {count} clocks"
    return [
        ("model_spectrum.png", "sndr_db (bench)", f"{sets['sndr_db']:.2f}", "dB", f"{at}, {tones}", where(folder)),
        ("model_spectrum.png", "sndr_db (redrawn)", f"{pooled:.2f}", "dB", f"{at}, {tones}", where(folder)),
        ("model_spectrum.png", "sndr_db, plotted tone", f"{each[0]:.2f}", "dB",
         f"{at}, bin {bins[0]} ({tone_hz / 1e3:.2f} kHz)", where(folder)),
        ("model_spectrum.png", "ideal loop sndr_db", f"{ideal_db:.2f}", "dB",
         f"{at}, bin {bins[0]} ({tone_hz / 1e3:.2f} kHz)", "model/loop.toml"),
    ]


# ---- Ones-density ------------------------------------------------------------------------

def model_density(parameters, vin):
    value, _ = continuous.density(parameters, vin, blocks.SETTLE_CLOCKS, blocks.DENSITY_CLOCKS)
    return value


def density(plt):
    model_folder = model_log().parent
    parameters = model_parameters(bench_output(model_log()))

    levels, measured, folders = [], [], []
    for text, run in MODULATOR_RUNS.items():
        folder = run.bench_folder(f"{CORNER}_*")
        levels.append(float(text))
        measured.append(blocks.figures(bench_output(folder / "run.log"), ("ones_density",),
                                       where(folder))["ones_density"])
        folders.append(folder)
    levels, measured = np.array(levels), np.array(measured)
    modelled = np.array([model_density(parameters, level) for level in levels])
    curve = np.array([model_density(parameters, level) for level in GRID])
    gap = measured - modelled

    figure, (axis, gap_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axis.plot(GRID, 0.5 + GRID / 1.8, color="#a0a0a0", linestyle="--", label="ideal, 0.5 + vin/1.8")
    axis.plot(GRID, curve, color="#1f5fa8", label="model")
    axis.plot(levels, measured, "o", color="#b03a2e", markersize=3.5, label="transistors")
    axis.set_ylabel("ones-density")
    axis.set_title(f"Ones-density against DC input at {CORNER}, 512 clocks after 64")
    axis.legend(frameon=False, loc="upper left")
    gap_axis.axhline(0.0, color="grey", linewidth=0.6)
    gap_axis.plot(levels, gap * 1e3, "o-", color="#b03a2e", markersize=3)
    gap_axis.set_ylabel("transistors less\nmodel (1e-3)")
    gap_axis.set_xlabel("differential input vin (V)")
    for panel in (axis, gap_axis):
        panel.grid(True, linewidth=0.3)
    save(figure, "density")
    plt.close(figure)

    rows = []
    for level, transistors, model_value, folder in zip(levels, measured, modelled, folders):
        at = f"{CORNER}, vin = {level:g} V"
        rows.append(("density.png", "ones_density (transistors)", f"{transistors:.5f}", "", at, where(folder)))
        rows.append(("density.png", "ones_density (model)", f"{model_value:.5f}", "", at, where(model_folder)))
        rows.append(("density.png", "transistors less model", f"{transistors - model_value:+.5f}", "", at, ""))
    return rows


# ---- Record ----------------------------------------------------------------------------

FIGURE_HEAD = ("plot", "figure", "value", "unit", "at", "run folder")
RUN_HEAD = ("plot", "run folder", "command", "exit", "CPU min")


def table(head, rows):
    rows = [head] + [tuple(cell if cell else "-" for cell in row) for row in rows]
    widths = [max(len(row[column]) for row in rows) for column in range(len(head))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def kept_rows(drawn):
    """Rows of the plots not drawn this time, from the record's last version."""
    kept = {FIGURE_HEAD: [], RUN_HEAD: []}
    if not RECORD.is_file():
        return kept
    section = None
    for line in RECORD.read_text().splitlines():
        cells = tuple(re.split(r"\s{2,}", line.strip()))
        if cells in kept:
            section = cells
        elif section and len(cells) == len(section) and cells[0].endswith(".png") and cells[0][:-4] not in drawn:
            kept[section].append(tuple("" if cell == "-" else cell for cell in cells))
    return kept


def run_rows(drawn):
    rows = []
    for name in drawn:
        for run in NEEDS[name]:
            code = "" if run.exit is None else str(run.exit)
            cpu = "" if run.cpu_s is None else f"{run.cpu_s / 60:.1f}"
            rows.append((f"{name}.png", str(run.folder), run.text(), code, cpu))
    return rows


def write_record(figures, runs, drawn, command):
    kept = kept_rows(drawn)
    order = {f"{name}.png": index for index, name in enumerate(NAMES)}
    figures = sorted(kept[FIGURE_HEAD] + figures, key=lambda row: order[row[0]])
    runs = sorted(kept[RUN_HEAD] + runs, key=lambda row: order[row[0]])
    lines = [
        "Generated by sweeps/datasheet_plots.py (make plots) from its runs under build/plots/.",
        f"Last command: {command}",
        "The rows of each plot come from the last command that drew it.",
        "An exit of 1 is signoff sim's code for a missed row, and the figures are read from the runs' logs.",
        "",
        *table(FIGURE_HEAD, figures),
        "",
        *table(RUN_HEAD, runs),
    ]
    RECORD.write_text("\n".join(lines) + "\n")
    return lines


# ---- Main ---------------------------------------------------------------------------------

DRAW = {"loop_gain": loop_gain, "model_spectrum": model_spectrum, "density": density}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from fresh bench runs")
    parser.add_argument("--only", action="append", choices=NAMES, help="draw this plot alone (repeatable)")
    parser.add_argument("--reuse", action="store_true", help="take run folders that exist as they are")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    drawn = [name for name in NAMES if not args.only or name in args.only]
    command = " ".join(["python3", "sweeps/datasheet_plots.py", *(argv if argv is not None else sys.argv[1:])])

    # Runs
    if not GDS.is_file():
        sys.exit(f"datasheet_plots: {GDS} is missing, run make layout first")
    runs = list(dict.fromkeys(run for name in drawn for run in NEEDS[name]))
    failed = execute(runs, args.signoff, args.reuse)

    # Plots
    plt = pyplot()
    PLOTS.mkdir(parents=True, exist_ok=True)
    figures, done, started = [], [], time.process_time()
    for name in drawn:
        if missing := [run.name for run in NEEDS[name] if run.name in failed]:
            print(f"datasheet_plots: {name} is not drawn, because {', '.join(missing)} failed", file=sys.stderr)
            continue
        try:
            figures += DRAW[name](plt)
            done.append(name)
        except (OSError, ValueError, IndexError, blocks.BenchError, PlotError) as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
    if done:
        for line in write_record(figures, run_rows(done), done, command):
            print(line)
    print(f"datasheet_plots: model and plots took {time.process_time() - started:.0f} CPU s here")
    return 0 if done == drawn else 1


if __name__ == "__main__":
    sys.exit(main())
