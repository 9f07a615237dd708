# ------------------------------------------------------------------------------
# test_run_injected.py    device-level osota copies of an extracted netlist
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "run_injected.py"
FLAT = ROOT / "tests" / "cases" / "flat_osota.spice"

spec = importlib.util.spec_from_file_location("run_injected", SCRIPT)
run_injected = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_injected)


def copies(text=None):
    return run_injected.copies(run_injected.osota_body(FLAT.read_text() if text is None else text))


def subckt(text, name):
    return text.split(".subckt " + name + " ")[1].split(".ends " + name)[0]


def gates(block):
    return [line.split()[2] for line in block.splitlines() if line.startswith("X")]


# ---- Copies ------------------------------------------------------------------

def test_offsets_move_only_the_input_pairs():
    injected = subckt(copies(), "osota_injected")
    assert gates(injected).count("INP_VOS") == 2
    assert gates(injected).count("AIP_VOS") == 1
    assert gates(injected).count("BIP_VOS") == 1
    assert gates(injected).count("INN") == 2
    # the switch from AIP to INP keeps its terminals
    assert "X12 aip cra INP VSS" in injected


def test_sources_in_series_with_the_positive_inputs():
    injected = subckt(copies(), "osota_injected")
    assert "vvos_main_inp_vos INP_VOS INP {vos_main}" in injected
    assert "vvos_null_aip_vos AIP_VOS AIP {vos_null}" in injected
    assert "vvos_null_bip_vos BIP_VOS BIP {vos_null}" in injected


def test_probed_copy_opens_only_the_main_auxiliary_pair():
    probed = subckt(copies(), "osota_probed")
    assert gates(probed)[4:8] == ["MAUXP", "MAUXN", "hmp", "hmn"]
    assert "vos_" not in probed


def test_pulsed_copy_brings_out_the_sub_path_nodes():
    text = copies()
    header = [line for line in text.splitlines() if line.startswith(".subckt osota_pulsed")][0]
    assert header.split()[-10:] == run_injected.PROBED.split()


# ---- Bad netlists ------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda text: text.replace("X1 xmain_tail INP", "X1 xmain_tail INX"),
    lambda text: text.replace("X9 xnulla_fold_p ain", "X9 xnulla_fold_p aix"),
    lambda text: text.replace("X5 xmain_fb hmn", "X5 xmain_fb hmx"),
    lambda text: text.replace(".subckt osota", ".subckt osotb"),
    lambda text: text.replace(".ends", ""),
    lambda text: text.replace("INP INN OUTP", "INN INP OUTP", 1),
    lambda text: text.replace("X14 xmain_sa VSS VSS sky130_fd_pr__res_high_po_0p69 l=81.83",
                              "X14 INP INN HMP HMN OUTP OUTN VCM IB_MAIN VDD VSS ota_main"),
    lambda text: "",
])
def test_garbled_netlist_fails(change):
    with pytest.raises(run_injected.NetlistError):
        copies(change(FLAT.read_text()))


# ---- Testbench ---------------------------------------------------------------

DECK = """title line
.include benches/osota_injected.spice
.param vdd=1.8 vcm=0.9
.param vos_main=0.01 vos_null={2*vcm}
xdut a b c osota_injected
"""


def test_header_parameters_replace_the_testbench_values():
    text = run_injected.deck_text(DECK, "h.spice", "n.spice", "c.spice", {"vdd", "vos_main", "vos_null"})
    lines = text.splitlines()
    assert lines[:4] == ["title line", ".include h.spice", ".include n.spice", ".include c.spice"]
    assert ".param vcm=0.9" in lines
    assert not any("vos_" in line for line in lines)
    assert "osota_injected.spice" not in text


def test_testbench_without_the_copies_fails():
    with pytest.raises(run_injected.NetlistError):
        run_injected.deck_text(DECK.replace(".include benches/osota_injected.spice\n", ""),
                               "h", "n", "c", set())


# ---- ngspice output ----------------------------------------------------------

@pytest.mark.parametrize("text, failed", [
    ("error_peak          =  4.916617e+02 at=  1.574542e-04", False),
    ("peak_uv = 491.662", False),
    ("Error: no such vector vod", True),
    ("Error on line 12 :", True),
    ("doAnalyses: TRAN:  Timestep too small", True),
    ("Simulation interrupted due to error!", True),
])
def test_ngspice_errors_are_told_from_figures(text, failed):
    assert bool(run_injected.NGSPICE_ERROR.search(text)) == failed
