# ------------------------------------------------------------------------------
# test_merge_fingers.py    merged fingers of an extracted netlist
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers_osota.spice"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or "fet" not in line:
            continue
        nets = [word for word in words[1:] if "=" not in word]
        sizes = {key: merge_fingers.number(value) for key, value in (word.split("=") for word in words if "=" in word)}
        table[words[0]] = (nets[:4], nets[4], sizes, int(sizes.get("m", 1)))
    return table


@pytest.fixture
def merged():
    return merge_fingers.generate(CASE.read_text(), "osota")


# ---- Merging -----------------------------------------------------------------

def test_fingers_become_one_device_each(merged):
    table = devices(merged)
    assert sorted(table) == ["X0", "X2", "X5", "X6", "X7", "X8"]
    assert "10 transistors merged into 6" in merged


def test_turned_finger_adds_to_the_right_side(merged):
    nets, model, sizes, copies = devices(merged)["X0"]
    assert nets == ["xmain_fa", "INP", "xmain_tail", "VSS"]
    assert copies == 3
    assert sizes["mult"] == 3
    assert (sizes["w"], sizes["l"]) == pytest.approx((4, 1))
    assert (sizes["ad"], sizes["as"]) == pytest.approx((0.58, 0.29))
    assert (sizes["pd"], sizes["ps"]) == pytest.approx((4.58, 2.29))


@pytest.mark.parametrize("name, copies, width", [("X2", 2, 4), ("X5", 1, 4), ("X6", 1, 5), ("X7", 1, 2.5), ("X8", 2, 5)])
def test_widths_and_copies(merged, name, copies, width):
    _, _, sizes, count = devices(merged)[name]
    assert count == copies
    assert sizes["mult"] == copies
    assert sizes["w"] == pytest.approx(width)


def test_kilo_suffix_is_read(merged):
    _, _, sizes, _ = devices(merged)["X8"]
    assert (sizes["ad"], sizes["as"]) == pytest.approx((1.45, 113.1783))
    assert (sizes["pd"], sizes["ps"]) == pytest.approx((10.58, 846.37))


def test_total_width_is_kept_for_every_gate_and_model(merged):
    def totals(text):
        sums = {}
        for nets, model, sizes, _ in devices(text).values():
            key = (nets[1], model, sizes["l"])
            sums[key] = sums.get(key, 0) + sizes["w"] * sizes.get("m", 1)
        return sums
    assert totals(merged) == pytest.approx(totals(CASE.read_text()))


def test_junction_areas_and_perimeters_are_kept(merged):
    def totals(text):
        sums = [0.0, 0.0]
        for _, _, sizes, _ in devices(text).values():
            count = sizes.get("m", 1)
            sums[0] += (sizes["ad"] + sizes["as"]) * count
            sums[1] += (sizes["pd"] + sizes["ps"]) * count
        return sums
    assert totals(merged) == pytest.approx(totals(CASE.read_text()))


def test_other_lines_are_kept(merged):
    source = [line for line in CASE.read_text().splitlines() if line[:1] in "Cc" or "res_" in line or "cap_" in line]
    for line in source:
        assert line in merged.splitlines()
    assert merged.splitlines()[2].startswith(".subckt osota INP INN")
    assert merged.rstrip().endswith(".ends osota")


# ---- Bad inputs --------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_missing_input_fails(tmp_path):
    result = run(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_output(tmp_path):
    result = run(str(CASE), str(tmp_path / "out.spice"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.spice").read_text() == merge_fingers.generate(CASE.read_text(), "osota", str(CASE))


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".ends osota", ""),
    lambda text: text.replace(".subckt osota", ".subckt osotb"),
    lambda text: text.replace(" w=4 l=2", " l=2", 1),
    lambda text: text.replace("ad=0.58 pd=4.58", "ad=0.58x pd=4.58", 1),
    lambda text: text.replace(" w=5 l=0.3", " w=5 l=0.3 m=2", 1),
    lambda text: text.replace("xmain_fb INN xmain_tail VSS", "xmain_fb INN VSS", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("X")),
])
def test_garbled_input_fails(change, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(change(CASE.read_text()))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.generate(garbled.read_text(), "osota")
    result = run(str(garbled), str(tmp_path / "out.spice"))
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
