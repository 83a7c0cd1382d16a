# ---------------------------------------------------------------------------
# test_characteristics.py  tests of the datasheet's row placement and sources
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from duiquant.records import RecordError

PATH = Path(__file__).resolve().parent.parent / "doc" / "characteristics.py"
SPEC = importlib.util.spec_from_file_location("characteristics", PATH)
characteristics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(characteristics)

CORNERS = ["tt", "ss", "ff"]
LIMITS = {"spec": [
    {"name": "model_agreement", "figure": "modulator.agreement_pct", "max": 1, "unit": "%FS",
     "about": "Model against transistors (model and transistors)"},
    {"name": "dc_mean", "figure": "modulator.mean_error_pct", "max": 2, "unit": "%FS", "about": "Mean (transistors)"},
    {"name": "sndr", "figure": "model.sndr_db", "min": 74, "unit": "dB", "corners": ["ss"], "about": "SNDR (model)"},
]}


def value(row, where, number, unit):
    return {"row": row, "where": where, "value": number, "unit": unit, "netlist": "schematic"}


def test_agreement_sits_with_the_whole_circuit_and_names_both_sources():
    values = [value("model_agreement", "tt", 0.064, "%FS"), value("model_agreement", "ff", 0.034, "%FS"),
              value("dc_mean", "tt", 0.05, "%FS"), value("sndr", "ss temp=85", 80.99, "dB")]
    rows = characteristics.table_rows("duiquant", LIMITS, values, CORNERS)
    assert sorted(rows) == ["model", "modulator"]
    agreement, mean = rows["modulator"]
    assert agreement[3:6] == ["0.064", "", "0.034"]
    assert agreement[-1] == "model and transistors, extracted quantizer"
    assert mean[-1] == "transistors, extracted quantizer"
    assert rows["model"][0][-1] == "model"


def test_value_in_another_unit_than_its_limit_fails():
    with pytest.raises(RecordError, match="model_agreement"):
        characteristics.table_rows("duiquant", LIMITS, [value("model_agreement", "tt", 640, "ppm")], CORNERS)


def test_bench_of_no_known_source_fails():
    with pytest.raises(RecordError, match="sine"):
        characteristics.source("duiquant", "sine.sndr_db")
