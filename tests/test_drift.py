# ---------------------------------------------------------------------------
# test_drift.py  tests of the DC error summary over samples
# ---------------------------------------------------------------------------

import math

import pytest

from duiquant import drift
from duiquant.drift import DriftError


def write_runs(root, runs, name="command.log"):
    for run, log in runs.items():
        folder = root / "spec" / "modulator" / run
        folder.mkdir(parents=True)
        if log is not None:
            (folder / name).write_text(log)


def log(value):
    return f"mean_pct = 25.1\nmean_signed_error_pct = {value}\nmean_error_pct = {abs(value)}\n"


def test_groups_by_mode_and_temperature(tmp_path):
    write_runs(tmp_path, {
        "tt_temp_85.0_chop_on_1_sample_1": log(0.01), "tt_temp_85.0_chop_on_1_sample_2": log(-0.03),
        "tt_temp_85.0_chop_on_0_sample_1": log(0.4), "tt_temp_85.0_chop_on_0_sample_2": log(-0.2),
        "tt_temp_85.0_chop_on_0": log(9.0),
    })
    rows = {row[0]: row for row in drift.summary(drift.collect(tmp_path))}
    assert set(rows) == {"tt_temp_85.0_chop_on_1", "tt_temp_85.0_chop_on_0"}
    _, runs, failures, mean, sigma, worst = rows["tt_temp_85.0_chop_on_0"]
    assert (runs, failures) == (2, 0)
    assert mean == pytest.approx(0.1)
    assert sigma == pytest.approx(math.sqrt(0.09 + 0.09))
    assert worst == pytest.approx(0.4)
    assert rows["tt_temp_85.0_chop_on_1"][5] == pytest.approx(0.03)


def test_failed_run_is_counted_and_listed(tmp_path, capsys):
    write_runs(tmp_path, {"tt_sample_1": log(0.1), "tt_sample_2": "Error: the waveform table has no column v(pd)\n",
                          "tt_sample_3": None})
    assert drift.main([str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "failed: tt_sample_2" in printed and "failed: tt_sample_3" in printed


def test_garbled_figure_is_a_failure(tmp_path):
    write_runs(tmp_path, {"tt_sample_1": "mean_signed_error_pct = 0.1x\n", "tt_sample_2": log(0.2)})
    values, failed = drift.collect(tmp_path)["tt"]
    assert values == [0.2] and failed == ["tt_sample_1"]


def test_missing_folder_fails(tmp_path, capsys):
    assert drift.main([str(tmp_path / "none")]) == 1
    assert capsys.readouterr().out.startswith("Error:")
    with pytest.raises(DriftError, match="no mismatch samples"):
        write_runs(tmp_path, {"tt": log(0.1)})
        drift.collect(tmp_path)


def test_a_deck_bench_post_log_is_read(tmp_path):
    write_runs(tmp_path, {"tt_chop_on_1_sample_1": log(0.02), "tt_chop_on_1_sample_2": log(0.04)}, "post.log")
    (row,) = drift.summary(drift.collect(tmp_path))
    assert row[:3] == ("tt_chop_on_1", 2, 0)
    assert row[3] == pytest.approx(0.03)


def test_offset_and_gain_error_apart(tmp_path):
    write_runs(tmp_path, {
        "tt_input_fs_0.0_temp_85.0_sample_1": log(0.01), "tt_input_fs_0.25_temp_85.0_sample_1": log(0.06),
        "tt_input_fs_0.0_temp_85.0_sample_2": log(-0.02), "tt_input_fs_0.25_temp_85.0_sample_2": log(-0.045),
        "tt_input_fs_0.25_temp_85.0_sample_3": log(0.5),
    })
    ((group, level, count, offset, offset_sigma, offset_worst, gain, gain_sigma, gain_worst),) = \
        drift.offset_and_gain(tmp_path)
    assert (group, level, count) == ("tt_temp_85.0", 0.25, 2)
    assert offset == pytest.approx(-0.005) and offset_worst == pytest.approx(0.02)
    assert offset_sigma == pytest.approx(math.sqrt(2 * 0.015 ** 2))
    assert gain == pytest.approx(0.05) and gain_worst == pytest.approx(0.2)
    assert gain_sigma == pytest.approx(math.sqrt(2 * 0.15 ** 2))


def test_offset_and_gain_error_in_both_orders_of_the_settings(tmp_path):
    write_runs(tmp_path, {
        "tt_temp_27.0_input_fs_0.25_sample_1": log(-0.03), "tt_temp_27.0_input_fs_0.0_sample_1": log(0.02),
        "tt_temp_27.0_input_fs_0.25_sample_2": log(0.07), "tt_temp_27.0_input_fs_0.0_sample_2": log(0.01),
    })
    ((group, level, count, offset, _, offset_worst, gain, _, gain_worst),) = drift.offset_and_gain(tmp_path)
    assert (group, level, count) == ("tt_temp_27.0", 0.25, 2)
    assert offset == pytest.approx(0.015) and offset_worst == pytest.approx(0.02)
    assert gain == pytest.approx(0.02) and gain_worst == pytest.approx(0.24)


def test_offset_and_gain_error_need_both_inputs(tmp_path):
    write_runs(tmp_path, {"tt_input_fs_0.25_sample_1": log(0.1), "tt_input_fs_0.25_sample_2": log(0.2),
                          "tt_input_fs_0.0_sample_3": log(0.0)})
    assert drift.offset_and_gain(tmp_path) == []


def test_garbled_input_setting_fails(tmp_path):
    write_runs(tmp_path, {"tt_input_fs_0.2.5_sample_1": log(0.1)})
    with pytest.raises(DriftError, match="not a number"):
        drift.offset_and_gain(tmp_path)
