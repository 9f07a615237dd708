# ------------------------------------------------------------------------------
# test_offset_stats.py    known answers of the mismatch statistics
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import offset_stats  # noqa: E402


def write(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{r},{w},{v},uV,schematic" for r, w, v in rows]
    path.write_text("\n".join(lines) + "\n")


def test_worst_is_largest_magnitude_in_either_order(tmp_path):
    rows = [("offset", "tt sample 1", 3.0), ("offset", "tt sample 2", -7.5), ("offset", "tt sample 3", 5.0)]
    for order in (rows, rows[::-1]):
        write(tmp_path / "v.csv", order)
        stats = offset_stats.statistics(offset_stats.read_row(tmp_path / "v.csv", "offset"))
        assert stats["worst"] == -7.5
        assert stats["worst_where"] == "tt sample 2"


def test_mean_and_sigma(tmp_path):
    write(tmp_path / "v.csv", [("offset", f"s{i}", v) for i, v in enumerate([1.0, 2.0, 3.0, 4.0])]
          + [("other", "s9", 100.0)])
    stats = offset_stats.statistics(offset_stats.read_row(tmp_path / "v.csv", "offset"))
    assert stats["count"] == 4
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["sigma"] == pytest.approx(math.sqrt(5.0 / 3.0))


def test_missing_and_garbled_input_fail(tmp_path):
    write(tmp_path / "v.csv", [("offset", "s1", 1.0)])
    with pytest.raises(ValueError):
        offset_stats.read_row(tmp_path / "v.csv", "offset_modulator")
    write(tmp_path / "g.csv", [("offset", "s1", "abc")])
    with pytest.raises(ValueError):
        offset_stats.read_row(tmp_path / "g.csv", "offset")
    (tmp_path / "x.csv").write_text("not,a,table\n1,2,3\n")
    with pytest.raises(ValueError):
        offset_stats.read_row(tmp_path / "x.csv", "offset")
    with pytest.raises(OSError):
        offset_stats.read_row(tmp_path / "none.csv", "offset")
