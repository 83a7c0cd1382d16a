# ---------------------------------------------------------------------------
# test_modulator_bench.py  tests of the modulator bench's agreement and runs
# ---------------------------------------------------------------------------

import pytest

from duiquant import blocks, model, modulator_bench
from duiquant.blocks import BlockError
from duiquant.model import ParameterError
from tests.test_model import record

TRANSISTOR = {"mean_pct": 25.0, "input_pct": 25.0, "mean_error_pct": 0.0, "late_edges": 0.0, "power_uw": 42.0}


def model_mean_pct(chopped=True):
    return 100 * model.dc_mean(model.from_parameters(record(), chopped=chopped), 0.25)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.3, -0.3, 0.6])
def test_agreement_is_the_distance_of_the_means(shift):
    mean = model_mean_pct()
    values = modulator_bench.agreement(record(), {**TRANSISTOR, "mean_pct": mean + shift})
    assert values["model_mean_pct"] == pytest.approx(mean, abs=1e-9)
    assert values["agreement_pct"] == pytest.approx(abs(shift), abs=1e-9)


def test_agreement_runs_the_model_at_the_transistor_input():
    near = modulator_bench.agreement(record(), {**TRANSISTOR, "input_pct": 25.0})
    far = modulator_bench.agreement(record(), {**TRANSISTOR, "input_pct": 12.5})
    assert near["model_mean_pct"] == pytest.approx(25, abs=0.1)
    assert far["model_mean_pct"] == pytest.approx(12.5, abs=0.1)


def test_unchopped_run_takes_the_unchopped_model():
    values = modulator_bench.agreement(record(), TRANSISTOR, chopped=False)
    assert values["model_mean_pct"] == pytest.approx(model_mean_pct(chopped=False), abs=1e-9)
    assert model_mean_pct(chopped=False) != pytest.approx(model_mean_pct(), abs=1e-6)


@pytest.mark.parametrize("transistor", [
    {"mean_pct": 25.0},
    {"input_pct": 25.0},
    {"mean_pct": float("nan"), "input_pct": 25.0},
    {"mean_pct": "25 %", "input_pct": 25.0},
])
def test_missing_or_garbled_transistor_figure_fails(transistor):
    with pytest.raises(ParameterError):
        modulator_bench.agreement(record(), transistor)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench's environment, with the whole circuit and the block decks replaced by records of their calls."""
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_VREF": "1.2", "SIGNOFF_SEED": ""}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_CHOP_ON", raising=False)
    calls = {"transistor": dict(TRANSISTOR), "blocks": 0, "chopped": []}

    def transistor_figures(setting, folder, simulator):
        return calls["transistor"]

    def block_parameters(setting, folder, simulator):
        calls["blocks"] += 1
        if isinstance(calls.get("failure"), Exception):
            raise calls["failure"]
        return record()

    agreement = modulator_bench.agreement

    def recorded_agreement(parameters, transistor, chopped=True):
        calls["chopped"].append(chopped)
        return agreement(parameters, transistor, chopped)

    monkeypatch.setattr(modulator_bench, "transistor_figures", transistor_figures)
    monkeypatch.setattr(blocks, "block_parameters", block_parameters)
    monkeypatch.setattr(modulator_bench, "agreement", recorded_agreement)
    return calls


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_nominal_run_prints_the_agreement(bench, capsys):
    assert modulator_bench.main() == 0
    figures = printed(capsys)
    assert bench["blocks"] == 1 and bench["chopped"] == [True]
    assert float(figures["mean_error_pct"]) == 0
    assert float(figures["agreement_pct"]) == pytest.approx(abs(float(figures["model_mean_pct"]) - 25), abs=1e-4)


def test_mismatch_run_leaves_out_the_block_decks(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert modulator_bench.main() == 0
    figures = printed(capsys)
    assert bench["blocks"] == 0
    assert "mean_error_pct" in figures and "agreement_pct" not in figures


def test_unchopped_sweep_reaches_the_model(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CHOP_ON", "0")
    assert modulator_bench.main() == 0
    assert bench["chopped"] == [False]


def test_late_edges_fail_before_the_block_decks(bench, capsys):
    bench["transistor"]["late_edges"] = 2.0
    assert modulator_bench.main() == 1
    assert bench["blocks"] == 0
    assert "Error: 2 DOUT edges" in capsys.readouterr().out


def test_failed_block_run_fails(bench, capsys):
    bench["failure"] = BlockError("ngspice exited with 1 on amp2")
    assert modulator_bench.main() == 1
    assert "Error: ngspice exited with 1 on amp2" in capsys.readouterr().out


def test_run_without_a_seed_variable_fails(bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED")
    assert modulator_bench.main() == 1
    assert "SIGNOFF_SEED" in capsys.readouterr().out


def test_chop_setting_other_than_on_or_off_fails(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CHOP_ON", "0.5")
    assert modulator_bench.main() == 1
    assert "chop_on" in capsys.readouterr().out
