# ---------------------------------------------------------------------------
# test_bitstream.py  tests of the modulator bench's figures
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from duiquant import bitstream
from duiquant.bitstream import MeasurementError
from tests.cases.make_cases import (EDGE, PD_INN_CURRENT, PD_INP_CURRENT, PD_REFERENCE_CURRENT, PD_SUPPLY_CURRENT,
                                    PERIOD, RELEASE, WAKE_END)

CASES = Path(__file__).parent / "cases"
VDD = 1.8
VREF = 1.2


def case(name):
    return bitstream.read_table(CASES / name)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, level", [("ideal_loop_quarter.txt", 0.25), ("ideal_loop_negative.txt", -0.4)])
def test_ideal_loop_mean_is_its_input(name, level):
    values = bitstream.figures(case(name), VREF, VDD)
    assert values["mean_pct"] == pytest.approx(100 * level, abs=0.02)
    assert values["input_pct"] == pytest.approx(100 * level, abs=1e-9)
    assert values["mean_error_pct"] < 0.02


def test_error_is_absolute_and_signed_error_keeps_its_sign():
    table = case("ideal_loop_quarter.txt")
    table["v(inp)"] = table["v(inp)"] + 0.006
    values = bitstream.figures(table, VREF, VDD)
    assert values["mean_signed_error_pct"] == pytest.approx(-0.5, abs=0.02)
    assert values["mean_error_pct"] == pytest.approx(0.5, abs=0.02)


def test_full_scale_scales_the_input():
    values = bitstream.figures(case("ideal_loop_quarter.txt"), 2 * VREF, VDD)
    assert values["input_pct"] == pytest.approx(12.5, abs=1e-9)


def test_bits_are_read_at_the_falling_edge_in_order():
    table = case("ideal_loop_quarter.txt")
    _, bits = bitstream.sample_bits(table["time"], table["v(clk)"], table["v(dout)"], VDD)
    from tests.cases.make_cases import run_bits
    assert np.array_equal(bits, run_bits(0.25)[0])


def test_power_counts_both_supplies_with_their_sign():
    values = bitstream.figures(case("ideal_loop_quarter.txt"), VREF, VDD)
    assert values["power_uw"] == pytest.approx(1.8 * 40 + 1.2 * 0.5, rel=1e-9)


# ---------------------------------------------------------------------------
# Power-down and wake-up
# ---------------------------------------------------------------------------

def test_unsettled_power_down_current_adds_both_supplies_and_pins_keep_their_sign():
    values = bitstream.figures(case("ideal_loop_quarter.txt"), VREF, VDD)
    assert values["pd_unsettled_current_ua"] == pytest.approx(1e6 * (PD_SUPPLY_CURRENT + PD_REFERENCE_CURRENT), rel=1e-9)
    assert values["pd_unsettled_inp_na"] == pytest.approx(1e9 * PD_INP_CURRENT, rel=1e-9)
    assert values["pd_unsettled_inn_na"] == pytest.approx(1e9 * PD_INN_CURRENT, rel=1e-9)


def test_wake_up_ends_when_the_current_settles():
    values = bitstream.figures(case("ideal_loop_quarter.txt"), VREF, VDD)
    assert values["wake_us"] == pytest.approx(1e6 * (WAKE_END - RELEASE + EDGE / 2), abs=1e-3)
    assert values["wake_current_ua"] == pytest.approx(40.5, rel=1e-3)


def excursion(table, stage, start, stop, volts):
    inside = (table["time"] > start) & (table["time"] < stop)
    table[f"v(xdut.{stage}p)"][inside] += volts / 2
    table[f"v(xdut.{stage}n)"][inside] -= volts / 2


@pytest.mark.parametrize("stage, volts", [("x1", 0.5), ("x2", -0.5)])
def test_wake_up_waits_for_an_integrator_that_settles_later(stage, volts):
    table = case("ideal_loop_quarter.txt")
    excursion(table, stage, 55e-6, 60e-6, volts)
    values = bitstream.figures(table, VREF, VDD)
    edges = bitstream.sample_bits(table["time"], table["v(clk)"], table["v(dout)"], VDD)[0]
    after = edges[edges > 60e-6][0]
    assert values["wake_us"] == pytest.approx(1e6 * (after - RELEASE + EDGE / 2), abs=1e-3)


def test_wake_up_takes_the_later_of_current_and_integrator():
    table = case("ideal_loop_quarter.txt")
    excursion(table, "x1", 30e-6, 35e-6, 0.5)
    values = bitstream.figures(table, VREF, VDD)
    assert values["wake_us"] == pytest.approx(1e6 * (WAKE_END - RELEASE + EDGE / 2), abs=1e-3)


def test_sinc3_wake_up_after_an_overload():
    table = case("ideal_loop_quarter.txt")
    edges = bitstream.sample_bits(table["time"], table["v(clk)"], table["v(dout)"], VDD)[0]
    after = edges[edges > RELEASE]
    overload = (table["time"] > RELEASE) & (table["time"] < after[40] - 0.25 * PERIOD)
    table["v(dout)"][overload] = VDD
    values = bitstream.figures(table, VREF, VDD)
    first = np.searchsorted(after, RELEASE + 1e-6 * values["wake_sinc3_us"] - EDGE)

    # The first 25 bits of a window carry 0.1 % of its weight, so the
    # window may start about that far inside the overload.
    assert 12 <= first <= 18


def test_average_of_a_ramp_over_an_inner_window():
    time = np.linspace(0, 1, 11)
    assert bitstream.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_sinc3_weights():
    weights = bitstream.sinc3_weights(128)
    assert len(weights) == 382
    assert weights.sum() == pytest.approx(1.0)
    assert np.allclose(weights, weights[::-1])
    assert np.argmax(weights) in (190, 191)


def test_sinc3_mean_weights_the_middle():
    bits = np.zeros(382)
    bits[191] = 1.0
    assert bitstream.sinc3_mean(bits) == pytest.approx(bitstream.sinc3_weights()[191])


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        bitstream.read_table(tmp_path / "absent.txt")


def test_empty_table(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="no waveform rows"):
        bitstream.read_table(path)


def test_garbled_row(tmp_path):
    lines = (CASES / "ideal_loop_quarter.txt").read_text().split("\n")
    lines[100] = lines[100].replace("1.8", "1.8x", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="not all numbers"):
        bitstream.read_table(path)


def test_short_row(tmp_path):
    lines = (CASES / "ideal_loop_quarter.txt").read_text().split("\n")
    lines[50] = " ".join(lines[50].split()[:-1])
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        bitstream.read_table(path)


def test_missing_column():
    table = case("ideal_loop_quarter.txt")
    del table["i(vrefsource)"]
    with pytest.raises(MeasurementError, match="no column"):
        bitstream.figures(table, VREF, VDD)


def test_dout_between_the_rails():
    table = case("ideal_loop_quarter.txt")
    table["v(dout)"] = np.full_like(table["v(dout)"], VDD / 2)
    with pytest.raises(MeasurementError, match="between the rails"):
        bitstream.figures(table, VREF, VDD)


def test_too_short_a_run():
    table = case("ideal_loop_quarter.txt")
    keep = table["time"] < 200e-6
    with pytest.raises(MeasurementError, match="fewer than the window"):
        bitstream.figures({name: values[keep] for name, values in table.items()}, VREF, VDD)


def test_window_before_wake_up():
    table = case("ideal_loop_quarter.txt")
    late = table["time"] > 80e-6
    table["i(vsupply)"][late & (table["time"] < 90e-6)] *= 2
    with pytest.raises(MeasurementError, match="inside the settled window"):
        bitstream.figures(table, VREF, VDD)


def test_run_that_never_leaves_power_down():
    table = case("ideal_loop_quarter.txt")
    table["v(pd)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasurementError, match="PD falls 0 times"):
        bitstream.figures(table, VREF, VDD)


def test_power_down_entered_again():
    table = case("ideal_loop_quarter.txt")
    table["v(pd)"][(table["time"] > 100e-6) & (table["time"] < 101e-6)] = VDD
    with pytest.raises(MeasurementError, match="PD falls 2 times"):
        bitstream.figures(table, VREF, VDD)


def test_supply_not_settled_in_power_down():
    table = case("ideal_loop_quarter.txt")
    table["v(vdd)"][table["time"] < 16e-6] = 1.5
    with pytest.raises(MeasurementError, match="supply has not reached"):
        bitstream.figures(table, VREF, VDD)


def test_release_too_early_for_the_power_down_window():
    table = case("ideal_loop_quarter.txt")
    keep = table["time"] > 17e-6
    with pytest.raises(MeasurementError, match="too early"):
        bitstream.figures({name: values[keep] for name, values in table.items()}, VREF, VDD)


def test_missing_mode_columns():
    for name in ("v(pd)", "v(xdut.x2n)", "i(vinp)"):
        table = case("ideal_loop_quarter.txt")
        del table[name]
        with pytest.raises(MeasurementError, match="no column"):
            bitstream.figures(table, VREF, VDD)


def test_command_prints_an_error_and_fails(tmp_path, capsys):
    assert bitstream.main([str(tmp_path / "absent.txt"), "--full-scale", "1.2", "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_command_prints_figures(capsys):
    assert bitstream.main([str(CASES / "ideal_loop_quarter.txt"), "--full-scale", "1.2", "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "mean_error_pct = " in printed and "power_uw = " in printed
