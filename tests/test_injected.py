# ------------------------------------------------------------------------------
# test_injected.py    generated osota copies match their generator
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "make_injected.py"
OUTPUT = ROOT / "benches" / "osota_injected.spice"
SOURCE = ROOT / "spice" / "osota.spice"
MODULATOR = ROOT / "spice" / "mote_nuller.spice"

spec = importlib.util.spec_from_file_location("make_injected", SCRIPT)
make_injected = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_injected)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args],
                          capture_output=True, text=True)


# ---- Committed output --------------------------------------------------------

def test_committed_output_is_current():
    assert OUTPUT.read_text() == make_injected.generate(SOURCE.read_text(), MODULATOR.read_text())


def test_modulator_uses_the_netlist_osota():
    text = make_injected.generate(SOURCE.read_text(), MODULATOR.read_text())
    assert "mote_nuller_named" not in text
    modulator = text.split(".subckt mote_nuller_drawn ")[1].split(".ends mote_nuller_drawn")[0]
    instances = [line.split()[-1] for line in modulator.splitlines() if line.startswith("xosota")]
    assert instances == ["osota"]
    assert "vkickp  sp   sp_kick  0" in modulator


@pytest.mark.parametrize("change", [
    lambda text: text.replace("osota\n", "\n", 1),
    lambda text: text.replace(".subckt mote_nuller", ".subckt mote_nullex"),
    lambda text: text.replace(".ends", ""),
])
def test_garbled_modulator_fails(change):
    with pytest.raises(make_injected.NetlistError):
        make_injected.generate(SOURCE.read_text(), change(MODULATOR.read_text()))


def test_offsets_in_series_with_every_input_pair():
    text = make_injected.generate(SOURCE.read_text())
    injected = text.split(".ends osota_injected")[0]
    assert injected.count("{vos_main}") == 1
    assert injected.count("{vos_null}") == 2
    main = [line for line in injected.splitlines() if line.startswith("xmain")]
    assert main[0].split()[1] == "INP_VOS"
    assert "vvos_main_main   INP_VOS  INP" in injected


def test_probed_copy_has_sub_path_ports():
    text = make_injected.generate(SOURCE.read_text())
    header = [line for line in text.splitlines()
              if line.startswith(".subckt osota_probed")][0]
    assert header.split()[-10:] == make_injected.PROBED.split()
    probed = text.split(".subckt osota_probed")[1]
    assert "vos_" not in probed


# ---- Bad inputs --------------------------------------------------------------

def test_missing_source_fails(tmp_path):
    result = run("--source", str(tmp_path / "none.spice"),
                 "--output", str(tmp_path / "out.spice"))
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".ends osota", ""),
    lambda text: text.replace(".subckt osota", ".subckt osotb"),
    lambda text: text.replace("null_amp\n", "null_ampx\n", 1),
    lambda text: text.replace(" ota_main\n", "\n"),
    lambda text: text.replace("INP INN OUTP", "INN INP OUTP", 1),
    lambda text: text.replace("HMP", "HMX"),
    lambda text: text[: len(text) // 3],
    lambda text: "",
])
def test_garbled_source_fails(tmp_path, change):
    source = tmp_path / "osota.spice"
    source.write_text(change(SOURCE.read_text()))
    with pytest.raises(make_injected.NetlistError):
        make_injected.generate(source.read_text())
    result = run("--source", str(source), "--output", str(tmp_path / "out.spice"))
    assert result.returncode != 0
