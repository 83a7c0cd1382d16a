# ---------------------------------------------------------------------------
# test_edges.py  tests of the loop edge timing
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from duiquant import bitstream, edges
from duiquant.edges import EdgeError

PERIOD = 976.5625e-9
VDD = 1.8
LATCH_DELAY = 15e-9
RISE_BUFFER = 0.2e-9
FALL_BUFFER = 0.03e-9
SLOPE = 0.1e-9
CLOCK_EDGE = 1e-9


def waveforms(bits, latch_delays, rise_jitter=None, fall_jitter=None, flips=(), dips=()):
    """Piecewise-linear clock, q, qb and dout of a loop that decides bits, one a period.

    Q and QB cross latch_delays[i] after the rising clock edge of period i when
    the bit changes there. DOUT follows through a buffer that is slower rising
    than falling, each edge moved by its own jitter. A flip (period, delay)
    turns the latch back at that delay. A dip (period, volts) pulls the high
    side of the latch down by that much 20 ns after CLK falls.
    """
    rise_jitter = np.zeros(len(bits)) if rise_jitter is None else rise_jitter
    fall_jitter = np.zeros(len(bits)) if fall_jitter is None else fall_jitter
    clock = [(0.0, 0.0)]
    q = [(0.0, VDD * (bits[0] > 0))]
    dout = [(0.0, VDD * (bits[0] > 0))]
    events = []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            events.append((index * PERIOD + latch_delays[index], bits[index] > 0, index))
    for index, delay in flips:
        events.append((index * PERIOD + delay, not bits[index] > 0, index))
    events.sort()

    for index in range(len(bits)):
        start = index * PERIOD
        clock += [(start, 0.0), (start + CLOCK_EDGE, VDD), (start + PERIOD / 2, VDD),
                  (start + PERIOD / 2 + CLOCK_EDGE, 0.0)]
    level = bits[0] > 0
    for instant, high, index in events:
        if high == level:
            continue
        q += [(instant - SLOPE, VDD * level), (instant + SLOPE, VDD * high)]
        buffer = RISE_BUFFER + rise_jitter[index] if high else FALL_BUFFER + fall_jitter[index]
        dout += [(instant + buffer - SLOPE, VDD * level), (instant + buffer + SLOPE, VDD * high)]
        level = high

    high_side = []
    for index, depth in dips:
        middle = index * PERIOD + PERIOD / 2 + 20e-9
        high_side += [(middle - 5e-9, 0.0), (middle, depth), (middle + 5e-9, 0.0)]

    end = len(bits) * PERIOD
    clock.append((end, 0.0))
    q.append((end, VDD * level))
    dout.append((end, VDD * level))
    # whole femtoseconds, so that a table written with 16 digits keeps its time rising
    waves = {name: (np.round(np.array([point[0] for point in wave]), 15), [point[1] for point in wave])
             for name, wave in (("v(clk)", clock), ("v(xdut.q)", q), ("v(dout)", dout))}
    time = np.unique(np.concatenate([instants for instants, _ in waves.values()]))
    table = {"time": time}
    for name, (instants, levels) in waves.items():
        table[name] = np.interp(time, instants, levels)
    table["v(xdut.qb)"] = VDD - table["v(xdut.q)"]
    if high_side:
        instants = np.round(np.array([point[0] for point in high_side]), 15)
        time = np.unique(np.concatenate([time, instants]))
        table = {name: np.interp(time, table["time"], values) for name, values in table.items()}
        dip = np.interp(time, instants, [point[1] for point in high_side], left=0.0, right=0.0)
        high = table["v(xdut.q)"] > VDD / 2
        table["v(xdut.q)"] = np.where(high, table["v(xdut.q)"] - dip, table["v(xdut.q)"])
        table["v(xdut.qb)"] = np.where(high, table["v(xdut.qb)"], table["v(xdut.qb)"] - dip)
    return table


def alternating(periods):
    return np.where(np.arange(periods) % 2 == 0, 1.0, -1.0)


def timing(table, start=0.5e-6, stop=None):
    stop = table["time"][-1] if stop is None else stop
    return edges.loop_edges(table["time"], table["v(clk)"], table["v(xdut.q)"], table["v(xdut.qb)"],
                            table["v(dout)"], VDD, start, stop)


def late(table, start=0.5e-6):
    return edges.late_edges(table["time"], table["v(clk)"], table["v(dout)"], VDD, start)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_spread_of_the_latch_crossing():
    periods = 40
    delays = LATCH_DELAY + 1e-12 * (np.arange(periods) % 7)
    result = timing(waveforms(alternating(periods), delays))
    assert result["latch"] == pytest.approx(6e-12, abs=1e-15)
    assert result["latch_delay"] == pytest.approx(np.mean(delays[1:]) - CLOCK_EDGE / 2, abs=1e-15)
    assert result["latch_count"] == periods - 1


def test_directions_of_dout_are_timed_apart():
    periods = 40
    delays = np.full(periods, LATCH_DELAY)
    rise = 3e-12 * (np.arange(periods) % 3 == 0)
    fall = 7e-12 * (np.arange(periods) % 5 == 0)
    result = timing(waveforms(alternating(periods), delays, rise, fall))
    assert result["dout_rise"] == pytest.approx(3e-12, abs=1e-15)
    assert result["dout_fall"] == pytest.approx(7e-12, abs=1e-15)
    assert result["dout_rise_delay"] - result["dout_fall_delay"] == pytest.approx(RISE_BUFFER - FALL_BUFFER, abs=5e-12)
    assert result["latch"] == pytest.approx(0, abs=1e-15)


def test_swapped_direction_swaps_the_spreads():
    periods = 40
    delays = np.full(periods, LATCH_DELAY)
    rise = 3e-12 * (np.arange(periods) % 3 == 0)
    fall = 7e-12 * (np.arange(periods) % 5 == 0)
    result = timing(waveforms(-alternating(periods), delays, fall, rise))
    assert result["dout_rise"] == pytest.approx(7e-12, abs=1e-15)
    assert result["dout_fall"] == pytest.approx(3e-12, abs=1e-15)


def test_edges_outside_the_window_are_left_out():
    periods = 40
    delays = np.full(periods, LATCH_DELAY)
    delays[3] += 50e-12
    result = timing(waveforms(alternating(periods), delays), start=5 * PERIOD)
    assert result["latch"] == pytest.approx(0, abs=1e-15)


def test_no_late_edge_in_a_clean_run():
    assert len(late(waveforms(alternating(20), np.full(20, LATCH_DELAY)))) == 0


def test_flip_at_precharge_is_a_late_edge():
    bits = alternating(20)
    table = waveforms(bits, np.full(20, LATCH_DELAY), flips=[(7, 505e-9)])
    found = late(table)
    assert len(found) == 1
    assert found[0] == pytest.approx(7 * PERIOD + 505e-9 + (FALL_BUFFER if bits[7] > 0 else RISE_BUFFER), abs=1e-12)


@pytest.mark.parametrize("delay, count", [(99e-9, 0), (101e-9, 1)])
def test_late_limit(delay, count):
    bits = np.ones(20)
    table = waveforms(bits, np.full(20, LATCH_DELAY), flips=[(6, delay - RISE_BUFFER)])
    found = late(table)
    assert len(found) == count


def test_late_edges_before_the_window_are_not_counted():
    table = waveforms(alternating(20), np.full(20, LATCH_DELAY), flips=[(2, 505e-9)])
    assert len(late(table, start=4 * PERIOD)) == 0
    assert len(late(table)) == 1


def test_late_flip_stays_out_of_the_spread():
    table = waveforms(alternating(20), np.full(20, LATCH_DELAY), flips=[(7, 505e-9)])
    assert timing(table)["latch"] == pytest.approx(0, abs=1e-15)


def test_step_across_the_latch_edge():
    table = waveforms(alternating(20), np.full(20, LATCH_DELAY))
    step = edges.crossing_step(table["time"], table["v(xdut.q)"], table["v(xdut.qb)"], 0.5e-6, table["time"][-1])
    assert step == pytest.approx(2 * SLOPE, abs=1e-15)


@pytest.mark.parametrize("coarse", [3, 12])
def test_coarsest_step_across_the_latch_edge_is_taken(coarse):
    table = waveforms(alternating(20), np.full(20, LATCH_DELAY))
    crossing = coarse * PERIOD + LATCH_DELAY
    keep = (table["time"] <= crossing - 0.6e-9) | (table["time"] >= crossing + 0.6e-9)
    table = {name: values[keep] for name, values in table.items()}
    step = edges.crossing_step(table["time"], table["v(xdut.q)"], table["v(xdut.qb)"], 0.5e-6, table["time"][-1])
    assert step > 1.2e-9


@pytest.mark.parametrize("dips", [[(5, 0.04), (9, 0.1)], [(5, 0.1), (9, 0.04)]])
def test_deepest_precharge_dip_sets_the_margin(dips):
    table = waveforms(alternating(20), np.full(20, LATCH_DELAY), dips=dips)
    margin = edges.precharge_margin(table["time"], table["v(clk)"], table["v(xdut.q)"], table["v(xdut.qb)"], VDD,
                                    0.5e-6, table["time"][-1])
    assert margin == pytest.approx(VDD - 0.1, abs=1e-9)


def test_no_dip_keeps_the_full_margin():
    table = waveforms(alternating(20), np.full(20, LATCH_DELAY))
    margin = edges.precharge_margin(table["time"], table["v(clk)"], table["v(xdut.q)"], table["v(xdut.qb)"], VDD,
                                    0.5e-6, table["time"][-1])
    assert margin == pytest.approx(VDD, abs=1e-9)


def test_delay_counts_from_the_latest_clock_edge():
    instants = np.array([0.5, 1.5, 2.0, 3.7])
    rises = np.array([1.0, 2.0, 3.0])
    delays = edges.delays_after(rises, instants)
    assert np.isnan(delays[0])
    assert delays[1:] == pytest.approx([0.5, 0.0, 0.7])


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_clock_without_edges():
    table = waveforms(alternating(20), np.full(20, LATCH_DELAY))
    table["v(clk)"] = np.zeros_like(table["time"])
    with pytest.raises(EdgeError, match="fewer than two rising edges"):
        late(table)


def test_too_few_edges_for_a_spread():
    table = waveforms(np.ones(20), np.full(20, LATCH_DELAY))
    with pytest.raises(EdgeError, match="fewer than two"):
        timing(table)


def test_window_before_the_first_clock_edge():
    table = waveforms(alternating(20), np.full(20, LATCH_DELAY))
    table["v(clk)"][table["time"] < 3 * PERIOD] = 0.0
    with pytest.raises(EdgeError, match="before the first clock edge"):
        late(table, start=PERIOD)


def test_window_without_a_latch_edge():
    table = waveforms(np.ones(20), np.full(20, LATCH_DELAY))
    with pytest.raises(EdgeError, match="no Q and QB crossing"):
        edges.crossing_step(table["time"], table["v(xdut.q)"], table["v(xdut.qb)"], 0.5e-6, table["time"][-1])


def test_window_without_a_falling_clock_edge():
    table = waveforms(alternating(20), np.full(20, LATCH_DELAY))
    with pytest.raises(EdgeError, match="no falling clock edge"):
        edges.precharge_margin(table["time"], table["v(clk)"], table["v(xdut.q)"], table["v(xdut.qb)"], VDD,
                               2 * PERIOD + 0.6 * PERIOD, 3 * PERIOD + 0.4 * PERIOD)


def test_missing_latch_column_fails_the_modulator_figures():
    table = bitstream.read_table(Path(__file__).parent / "cases" / "ideal_loop_quarter.txt")
    assert bitstream.figures(table, 1.2, VDD)["late_edges"] == 0
    del table["v(xdut.qb)"]
    with pytest.raises(bitstream.MeasurementError, match="no column"):
        bitstream.figures(table, 1.2, VDD)
