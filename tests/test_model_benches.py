# ------------------------------------------------------------------------------
# test_model_benches.py    worst case and inputs of the model testbenches
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("model")
agreement = load("agreement")


# ---- Worst record ---------------------------------------------------------------------

def test_worst_is_the_lowest_in_either_order():
    assert model.worst({"base": 72.1, "tones": 71.8}) == ("tones", 71.8)
    assert model.worst({"tones": 71.8, "base": 72.1}) == ("tones", 71.8)
    assert model.worst({"base": -3.0, "length": 2.0}) == ("base", -3.0)


@pytest.mark.parametrize("figures", [{}, {"base": math.nan, "tones": 70.0}, {"base": 70.0, "tones": math.inf}])
def test_worst_refuses_missing_figures(figures):
    with pytest.raises(ValueError):
        model.worst(figures)


def test_spread_in_either_order():
    assert model.spread({"a": 72.0, "b": 71.75, "c": 71.9}) == pytest.approx(0.25)
    assert model.spread({"c": 71.9, "b": 71.75, "a": 72.0}) == pytest.approx(0.25)


def test_records_are_coherent_and_in_band():
    for count, bins in model.RECORDS.values():
        band = count // (2 * model.OSR)
        assert len(bins) == model.TONES
        assert all(signal_bin % 2 == 1 and 3 <= signal_bin <= band - 2 for signal_bin in bins)


def test_every_term_switches_on_one_error():
    design = model.designed_loop()
    real = design.with_(delay=0.04, gbw1=22e6, gain1=1e8, gbw2=33e6, gain2=2e3, comparator_offset=1e-3,
                        input_offset=5e-6, noise_rms=16e-6, swing=1.2, b=0.36)
    for name, _, switch_on in model.TERMS:
        changed = {field for field in ("a", "b", "c", "g", "delay", "gbw1", "gbw2", "comparator_offset",
                                       "input_offset", "noise_rms", "swing")
                   if getattr(switch_on(design, real), field) != getattr(design, field)}
        assert len(changed) == 1 or name in ("passives",), (name, changed)
    assert model.TERMS[0][2](design, real).b == 0.36


# ---- Agreement input ------------------------------------------------------------------

def test_input_level_from_the_row():
    assert agreement.input_level({"SIGNOFF_VIN": "0.45"}) == 0.45
    assert agreement.input_level({"SIGNOFF_VIN": "-0.45"}) == -0.45


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_VIN": "0.4.5"}, {"SIGNOFF_VIN": ""}, {"SIGNOFF_VIN": "1.2"},
                                         {"SIGNOFF_VIN": "nan"}])
def test_missing_or_garbled_input_level_fails(environment):
    with pytest.raises(blocks.BenchError):
        agreement.input_level(environment)
