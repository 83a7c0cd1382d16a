# ---------------------------------------------------------------------------
# test_sine.py  tests of the sine bench's figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from duiquant import sine, spectrum
from duiquant.bitstream import MeasurementError
from tests.cases.make_cases import ideal_loop
from tests.test_edges import LATCH_DELAY, PERIOD, VDD, waveforms

RATE = 1.024e6
BAND = 4e3
TONE = 1e3
RECORD = 8192
PERIODS = RECORD + 120


@pytest.fixture(scope="module")
def loop():
    """An ideal loop at -6 dBFS and 1 kHz, its bits and its waveforms with a little latch jitter."""
    level = 0.5 * np.sin(2 * np.pi * TONE * np.arange(PERIODS) / RATE)
    bits = ideal_loop(level, PERIODS)
    delays = LATCH_DELAY + 1e-12 * (np.arange(PERIODS) % 4)
    return bits, waveforms(bits, delays)


def write(table, path):
    names = ["time", "v(clk)", "v(dout)", "v(xdut.q)", "v(xdut.qb)"]
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="%.15e", header=" ".join(names),
               comments="")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_sndr_is_that_of_the_last_bits(loop):
    bits, table = loop
    values = sine.figures(table, VDD, RECORD, RATE, BAND, TONE)
    expected = spectrum.measure_bits(bits[-RECORD:], RATE, BAND, TONE)
    assert values["sndr_db"] == pytest.approx(expected.sndr_db, abs=1e-9)
    assert values["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert values["late_edges"] == 0
    assert values["loop_edge_spread_ps"] == pytest.approx(3, abs=1e-3)


def test_command_prints_figures(loop, tmp_path, capsys):
    path = tmp_path / "modulator_sine.txt"
    write(loop[1], path)
    arguments = [str(path), "--vdd", str(VDD), "--bits", str(RECORD), "--rate", str(RATE), "--band", str(BAND),
                 "--frequency", str(TONE)]
    assert sine.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "sndr_db = " in printed and "late_edges = 0" in printed and "loop_edge_spread_ps = " in printed


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_late_edge_fails_the_command(loop, tmp_path, capsys):
    bits, _ = loop
    table = waveforms(bits, np.full(PERIODS, LATCH_DELAY), flips=[(PERIODS - 50, 505e-9)])
    path = tmp_path / "modulator_sine.txt"
    write(table, path)
    arguments = [str(path), "--vdd", str(VDD), "--bits", str(RECORD), "--rate", str(RATE), "--band", str(BAND),
                 "--frequency", str(TONE)]
    assert sine.main(arguments) == 1
    printed = capsys.readouterr().out
    assert "late_edges = 1" in printed
    assert printed.splitlines()[-1].startswith("Error: 1 DOUT edges")


def test_record_longer_than_the_run(loop):
    with pytest.raises(MeasurementError, match="fewer than the record"):
        sine.figures(loop[1], VDD, PERIODS + 1, RATE, BAND, TONE)


def test_record_before_settling(loop):
    with pytest.raises(MeasurementError, match="before the loop has settled"):
        sine.figures(loop[1], VDD, PERIODS - 10, RATE, BAND, TONE)


def test_rate_that_is_not_the_clock(loop):
    with pytest.raises(MeasurementError, match="not at the rate"):
        sine.figures(loop[1], VDD, RECORD, 1.0e6, BAND, TONE)


def test_record_too_short_for_the_band(loop):
    with pytest.raises(MeasurementError, match="DC lobe"):
        sine.figures(loop[1], VDD, 4096, RATE, BAND, TONE)


def test_missing_latch_column(loop):
    table = dict(loop[1])
    del table["v(xdut.q)"]
    with pytest.raises(MeasurementError, match="no column"):
        sine.figures(table, VDD, RECORD, RATE, BAND, TONE)


def test_garbled_table(loop, tmp_path, capsys):
    path = tmp_path / "modulator_sine.txt"
    write(loop[1], path)
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    arguments = [str(path), "--vdd", str(VDD), "--bits", str(RECORD), "--rate", str(RATE), "--band", str(BAND),
                 "--frequency", str(TONE)]
    assert sine.main(arguments) == 1
    assert "not all numbers" in capsys.readouterr().out


def test_missing_table(tmp_path, capsys):
    arguments = [str(tmp_path / "absent.txt"), "--vdd", str(VDD), "--bits", str(RECORD), "--rate", str(RATE),
                 "--band", str(BAND), "--frequency", str(TONE)]
    assert sine.main(arguments) == 1
    assert capsys.readouterr().out.startswith("Error: cannot read")
