# ---------------------------------------------------------------------------
# test_bitstream.py  tests of the modulator bench's figures
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from duiquant import bitstream
from duiquant.bitstream import MeasurementError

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
    from tests.cases.make_cases import PERIODS, ideal_loop
    assert np.array_equal(bits, ideal_loop(0.25, PERIODS))


def test_power_counts_both_supplies_with_their_sign():
    values = bitstream.figures(case("ideal_loop_quarter.txt"), VREF, VDD)
    assert values["power_uw"] == pytest.approx(1.8 * 40 + 1.2 * 0.5, rel=1e-9)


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


def test_window_before_settling():
    with pytest.raises(MeasurementError, match="before the loop has settled"):
        bitstream.figures(case("ideal_loop_quarter.txt"), VREF, VDD, settle_us=100)


def test_command_prints_an_error_and_fails(tmp_path, capsys):
    assert bitstream.main([str(tmp_path / "absent.txt"), "--full-scale", "1.2", "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_command_prints_figures(capsys):
    assert bitstream.main([str(CASES / "ideal_loop_quarter.txt"), "--full-scale", "1.2", "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "mean_error_pct = " in printed and "power_uw = " in printed
