# ------------------------------------------------------------------------------
# test_run_times.py    sign-off run times from a run folder
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sweeps"))

import run_times  # noqa: E402


def plant(folder, log, started, ended, text=""):
    folder.mkdir(parents=True)
    command = folder / (log + ".cmd")
    command.write_text("ngspice -b run.sp\n")
    output = folder / log
    output.write_text(text)
    os.utime(command, (started, started))
    os.utime(output, (ended, ended))


def test_each_run_is_timed_and_grouped(tmp_path):
    plant(tmp_path / "spec" / "offset" / "tt_sample_1", "run.log", 1000, 1090,
          "Total analysis time (seconds) = 80.5\n")
    plant(tmp_path / "spec" / "offset" / "tt_sample_2", "run.log", 1000, 1030)
    plant(tmp_path / "spec" / "model" / "tt", "command.log", 1000, 1600)
    plant(tmp_path / "faults" / "slip" / "run" / "spec" / "model" / "tt", "command.log", 2000, 2300)
    found = {(group, bench, round(seconds)): analysis for group, bench, seconds, analysis
             in run_times.runs(tmp_path)}
    assert found == {("rows", "offset", 90): 80.5, ("rows", "offset", 30): None,
                     ("rows", "model", 600): None, ("fault slip", "model", 300): None}
    text = run_times.table(run_times.runs(tmp_path))
    assert "offset" in text and text.splitlines()[-1].split()[1:3] == ["4", "17.0"]


def test_log_without_its_command_is_left_out(tmp_path):
    plant(tmp_path / "spec" / "offset" / "tt", "run.log", 1000, 1060)
    (tmp_path / "spec" / "offset" / "tt" / "run.log.cmd").unlink()
    with pytest.raises(ValueError):
        run_times.runs(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_times.runs(tmp_path / "none")
