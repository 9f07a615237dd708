# ------------------------------------------------------------------------------
# test_blocks.py    block testbench decks and their figures
# ------------------------------------------------------------------------------

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"

DECK = """demo: a testbench
* ---- comment
.include spice/osota.spice
.include benches/osota_injected.spice
.param vdd=1.8 vcm=0.9 lbig=1e6
.param period = 390.625n
.param vdd = 1.8
vdd vdd 0 {vdd}
.control
op
.endc
.end
"""


# ---- Figures ------------------------------------------------------------------------

def test_figures_of_a_bench_log():
    found = blocks.figures((CASES / "model_ota_ac.log").read_text(), ("ugf_mhz", "a1_db"))
    assert found == {"ugf_mhz": 28.4257, "a1_db": 176.226}


def test_last_value_and_exponent_forms():
    text = "rres_ohm = 1.30645E+07\nx = 1\nx = -2.5e-3\n"
    assert blocks.figures(text, ("rres_ohm", "x")) == {"rres_ohm": 1.30645e7, "x": -2.5e-3}


def test_missing_figure_fails():
    text = (CASES / "model_ota_ac_missing.log").read_text()
    assert "cm_ugf_mhz" in text
    with pytest.raises(blocks.BenchError, match="no ugf_mhz"):
        blocks.figures(text, ("ugf_mhz",))


@pytest.mark.parametrize("text", [(CASES / "model_ota_ac_garbled.log").read_text(),
                                  "ugf_mhz = nan\n", "ugf_mhz = inf\n", "ugf_mhz = \n", "ugf_mhz = 22 MHz\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(blocks.BenchError):
        blocks.figures(text, ("ugf_mhz",))


@pytest.mark.parametrize("text, failed", [
    ("a = 1\nNote: Simulation executed from .control section\n", False),
    ("Error: no such vector v(outp)\na = 1\n", True),
    ("meas tran tq when v(q)=0.9 rise=1 failed!\n", True),
    ("doAnalyses: TRAN:  Timestep too small\n", True),
    ("Error on line 12 :\n", True),
])
def test_ngspice_failures_are_told_from_figures(text, failed):
    assert bool(blocks.failures(text)) == failed


# ---- Decks --------------------------------------------------------------------------

def test_deck_behind_header_and_netlist():
    text = blocks.deck_text(DECK, "/run/header.spice", "/run/cells.spice", {"vdd"}, {"osota"})
    lines = text.splitlines()
    assert lines[:3] == ["demo: a testbench", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include spice/osota.spice" not in text
    assert f".include {ROOT / 'benches' / 'osota_injected.spice'}" in lines
    assert ".param vcm=0.9 lbig=1e6" in lines
    assert ".param period=390.625n" in lines
    assert not any(line.startswith(".param vdd") for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert lines[-1] == ".end"


def test_deck_without_the_netlist_cell_fails():
    with pytest.raises(blocks.BenchError, match="no osota"):
        blocks.deck_text(DECK, "h", "n", {"vdd"}, {"int2_ota"})


def test_deck_with_its_own_temperature_fails():
    with pytest.raises(blocks.BenchError):
        blocks.deck_text(DECK.replace(".control", ".temp 27\n.control"), "h", "n", {"vdd"}, {"osota"})


def test_header_parameters_and_netlist_cells():
    header = ".param MC_MM_SWITCH=0\n.temp 85\n.param vdd=1.9\n.param vin=0.45 ph_shift = 1\n"
    assert blocks.header_parameters(header) == {"mc_mm_switch", "vdd", "vin", "ph_shift"}
    netlist = "* cells\n.subckt osota INP INN\n.ends\n.SUBCKT Int2_OTA A B\n.ends\n"
    assert blocks.netlist_cells(netlist) == {"osota", "int2_ota"}


def test_signoff_environment_must_be_set(tmp_path):
    with pytest.raises(blocks.BenchError, match="SIGNOFF_HEADER"):
        blocks.Signoff({"SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)})


# ---- ngspice -------------------------------------------------------------------------

def test_run_deck_returns_figures(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    output = blocks.run_deck(deck, tmp_path)
    assert blocks.figures(output, ("vb",))["vb"] == pytest.approx(0.75)
    assert (tmp_path / "run.log").exists()


@pytest.mark.parametrize("deck", [
    "broken\nv1 a 0 1\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n",
    "broken\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a 0 1k\n.control\ntran 1n 20n\n"
    "meas tran t1 when v(a)=2 rise=1\nlet y = t1*2\necho \"y = $&y\"\n.endc\n.end\n",
])
def test_run_deck_fails_on_an_ngspice_error(deck, tmp_path):
    with pytest.raises(blocks.BenchError):
        blocks.run_deck(deck, tmp_path)


# ---- Parameters -----------------------------------------------------------------------

def test_loop_passives_are_read_from_the_modulator():
    sizes = blocks.instance_sizes(blocks.MODULATOR.read_text(), blocks.PASSIVES)
    assert sizes["xrinp"] == ("sky130_fd_pr__res_high_po", "1", "306.6")
    assert sizes["xci1p"] == ("sky130_fd_pr__cap_mim_m3_1", "80.55", "80.55")
    with pytest.raises(blocks.BenchError, match="xmissing"):
        blocks.instance_sizes(blocks.MODULATOR.read_text(), ("xrinp", "xmissing"))


def test_passives_deck_measures_both_sides():
    sizes = blocks.instance_sizes(blocks.MODULATOR.read_text(), blocks.PASSIVES)
    deck = blocks.passives_deck("header.spice", "netlist.spice", sizes)
    for name in blocks.PASSIVES:
        assert re.search(rf"(?m)^{name}(_\w+)? ", deck), name
    for name in blocks.PASSIVE_FIGURES:
        assert f'echo "{name} = $&{name}"' in deck


def test_dac_and_tee_ends_land_on_the_opposite_half():
    passives = {name: 1.0 + index for index, name in enumerate(blocks.PASSIVE_FIGURES)}
    positive, negative = blocks.halves(passives)
    for half, side, other in ((positive, "p", "n"), (negative, "n", "p")):
        assert half["rin"] == passives[f"rin{side}_ohm"]
        assert half["ci1"] == passives[f"ci1{side}_f"]
        assert half["rz"] == passives[f"rz{side}_ohm"]
        assert half["rdac"] == passives[f"rdac{other}_ohm"]
        assert half["rres"] == passives[f"rres{other}_ohm"]
        assert half["rtee"] == passives[f"rtee{other}_ohm"]


def figures_at(**changes):
    half = {"rin": 100e3, "rdac": 100.1e3, "r2": 100e3, "rz": 54.3e3, "rres": 13.0e6, "rtee": 1.08e6}
    passives = {f"{name}{side}_ohm": value for name, value in half.items() for side in "pn"}
    passives.update({f"{name}{side}_f": value for name, value in (("ci1", 13.0e-12), ("ci2", 11.2e-12))
                     for side in "pn"})
    found = blocks.BlockFigures(
        passives,
        {"ota_ac": {"ugf_mhz": 22.0, "a1_db": 80.0}, "int2_ac": {"gbw_mhz": 33.0, "a_db": 60.0},
         "comparator": {"vos_mv": 1.0, "t_fixed_1uv_ns": 20.0}, "offset": {"vos_mod_uv": 5.0},
         "noise": {"vn_uvrms": 16.0}})
    for key, value in changes.items():
        block, name = key.split("__")
        (found.passives if block == "passives" else found.blocks[block])[name] = value
    return found


def test_figures_become_model_parameters_in_si_units():
    parameters = blocks.parameters(figures_at())
    assert parameters.gbw1 == pytest.approx(22e6)
    assert parameters.gain1 == pytest.approx(1e4)
    assert parameters.gbw2 == pytest.approx(33e6)
    assert parameters.gain2 == pytest.approx(1e3)
    assert parameters.comparator_offset == pytest.approx(1e-3)
    assert parameters.input_offset == pytest.approx(5e-6)
    assert parameters.noise_rms == pytest.approx(16e-6)
    assert parameters.delay == pytest.approx(20e-9 / 390.625e-9)
    assert parameters.a == pytest.approx(390.625e-9 / (100e3 * 13e-12))
    assert parameters.dac_gain == pytest.approx(390.625e-9 / (100.1e3 * 13e-12))
    assert parameters.c == pytest.approx(0.543)
    assert parameters.swing == blocks.SWING_DIFF_V


@pytest.mark.parametrize("change", [{"passives__ci1n_f": 0.0}, {"passives__rresp_ohm": -1.0},
                                    {"ota_ac__ugf_mhz": 0.0}, {"comparator__t_fixed_1uv_ns": -1.0}])
def test_impossible_figures_fail(change):
    with pytest.raises(blocks.BenchError):
        blocks.parameters(figures_at(**change))


def test_figure_lines_name_their_block():
    lines = figures_at().lines()
    assert "ota_ac_ugf_mhz = 22" in lines
    assert "passives_ci1p_f = 1.3e-11" in lines


# ---- Printed block figures --------------------------------------------------------

def printed_figures():
    passives = {name: 1000.0 + index for index, name in enumerate(blocks.PASSIVE_FIGURES)}
    measured = {block: {name: -2.5e-3 * (index + 1) for index, name in enumerate(names)}
                for block, (_, names) in blocks.BLOCKS.items()}
    return blocks.BlockFigures(passives, measured)


def test_printed_figures_read_back():
    found = printed_figures()
    again = blocks.BlockFigures.parse("\n".join(["model: start"] + found.lines() + ["sndr_db = 71.57"]))
    assert again == found


def test_printed_figures_keep_the_last_value():
    lines = printed_figures().lines()
    text = "\n".join(["passives_rinp_ohm = 5"] + lines)
    assert blocks.BlockFigures.parse(text).passives["rinp_ohm"] == 1000.0


@pytest.mark.parametrize("drop", ["passives_rdacn_ohm", "int2_ac_gbw_mhz", "noise_vn_uvrms"])
def test_printed_figures_missing_one_fail(drop):
    lines = [line for line in printed_figures().lines() if not line.startswith(drop + " ")]
    with pytest.raises(blocks.BenchError, match=drop):
        blocks.BlockFigures.parse("\n".join(lines))


def test_printed_figures_garbled_fail():
    lines = [line.replace("= ", "= x") if line.startswith("ota_ac_ugf_mhz") else line
             for line in printed_figures().lines()]
    with pytest.raises(blocks.BenchError, match="ota_ac_ugf_mhz"):
        blocks.BlockFigures.parse("\n".join(lines))
