# ---------------------------------------------------------------------------
# bitstream.py  bitstream sampling, sinc3 mean and supply power
# ---------------------------------------------------------------------------

"""Figures of the modulator bench, read from the waveforms that its deck writes.

The deck writes one table with ngspice's wrdata (wr_singlescale and wr_vecnames
set): a header of vector names, then one row per time point. The columns used
are time, v(clk), v(dout), v(xdut.q), v(xdut.qb), v(inp), v(inn), v(vdd),
v(vref), i(vsupply) and i(vrefsource).
"""

import argparse
import sys

import numpy as np

from duiquant import edges
from duiquant.edges import EdgeError, crossings

DECIMATION = 128
WINDOW_PERIODS = 3 * DECIMATION
SETTLE_US = 40.0


class MeasurementError(Exception):
    """The waveforms do not hold what a figure needs."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_table(path):
    """Return {vector name: array} from a wrdata table with a header line."""
    try:
        with open(path) as stream:
            header, skipped = None, 0
            for line in stream:
                skipped += 1
                if line.strip() and not line.startswith("#"):
                    header = line
                    break
    except OSError as error:
        raise MeasurementError(f"cannot read the waveform table {path}: {error.strerror}") from None
    if header is None:
        raise MeasurementError(f"{path} holds no waveform rows")

    names = [name.lower() for name in header.split()]
    if "time" not in names:
        raise MeasurementError(f"{path} has no header with a time column")
    try:
        rows = np.loadtxt(path, comments="#", skiprows=skipped, ndmin=2)
    except ValueError:
        raise MeasurementError(diagnose(path, skipped, len(names))) from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no waveform rows")
    if rows.shape[1] != len(names):
        raise MeasurementError(f"{path} has rows of another width than its header of {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(rows[:, names.index("time")]) <= 0):
        raise MeasurementError(f"{path} has a time column that does not rise")
    return dict(zip(names, rows.T))


def diagnose(path, skipped, width):
    """Say which row numpy refused, read line by line."""
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if number <= skipped or not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            try:
                [float(word) for word in words]
            except ValueError:
                return f"{path} has a row that is not all numbers at line {number}"
            if len(words) != width:
                return f"{path} has rows of another width than its header of {width} names at line {number}"
    return f"{path} cannot be read as a table of numbers"


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise MeasurementError(f"the waveform table has no column {name}") from None


# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------

def sample_bits(time, clock, dout, vdd):
    """The bitstream as +1 and -1, with dout read at each falling clock edge.

    The DAC switches about 15 ns after the rising edge, so the falling edge sits
    in the middle of a settled bit. A level between the rails there is no bit.
    """
    instants = crossings(time, clock, vdd / 2, rising=False)
    levels = np.interp(instants, time, dout)
    decided = np.abs(levels - vdd / 2) > 0.25 * vdd
    if not np.all(decided):
        first = instants[np.argmin(decided)]
        raise MeasurementError(f"dout sits between the rails at the clock edge at {first * 1e6:.3f} us")
    return instants, np.where(levels > vdd / 2, 1.0, -1.0)


# ---------------------------------------------------------------------------
# Sinc3 mean
# ---------------------------------------------------------------------------

def sinc3_weights(decimation=DECIMATION):
    """Impulse response of three cascaded boxcars of the decimation length, summing to 1."""
    box = np.ones(decimation)
    weights = np.convolve(np.convolve(box, box), box)
    return weights / weights.sum()


def sinc3_mean(bits, decimation=DECIMATION):
    """Weighted mean of the last 3 * decimation - 2 bits."""
    weights = sinc3_weights(decimation)
    if len(bits) < len(weights):
        raise MeasurementError(f"{len(bits)} bits are fewer than the {len(weights)} that the sinc3 window needs")
    return float(np.dot(weights, bits[-len(weights):]))


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def average(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(table, full_scale, vdd, window_periods=WINDOW_PERIODS, settle_us=SETTLE_US):
    """Bitstream mean against the input, supply power and edge timing over the last window_periods settled periods.

    Late DOUT edges are counted over the whole settled run, edge spreads over the window.
    """
    time = column(table, "time")
    instants, bits = sample_bits(time, column(table, "v(clk)"), column(table, "v(dout)"), vdd)
    if len(bits) < window_periods:
        raise MeasurementError(f"the run holds {len(bits)} clock periods, fewer than the window of {window_periods}")

    start, stop = instants[-window_periods], instants[-1]
    if start < settle_us * 1e-6:
        raise MeasurementError(f"the window starts at {start * 1e6:.1f} us, before the loop has settled at {settle_us:g} us")

    mean = sinc3_mean(bits[-window_periods:])
    differential = column(table, "v(inp)") - column(table, "v(inn)")
    target = average(time, differential, start, stop) / full_scale
    supply = column(table, "v(vdd)") * -column(table, "i(vsupply)")
    reference = column(table, "v(vref)") * -column(table, "i(vrefsource)")
    power = average(time, supply + reference, start, stop)

    late = late_edge_times(table, vdd, settle_us)
    timing = edge_figures(table, vdd, start, stop)

    return {
        "mean_pct": 100 * mean,
        "input_pct": 100 * target,
        "mean_signed_error_pct": 100 * (mean - target),
        "mean_error_pct": 100 * abs(mean - target),
        "power_uw": power * 1e6,
        "window_periods": float(window_periods),
        "late_edges": float(len(late)),
        **timing,
    }


def edge_figures(table, vdd, start, stop):
    """Edge spreads, the step across the latch edge and the precharge margin over the window."""
    time, clock, dout = column(table, "time"), column(table, "v(clk)"), column(table, "v(dout)")
    q, qb = column(table, "v(xdut.q)"), column(table, "v(xdut.qb)")
    try:
        timing = edges.loop_edges(time, clock, q, qb, dout, vdd, start, stop)
        step = edges.crossing_step(time, q, qb, start, stop)
        margin = edges.precharge_margin(time, clock, q, qb, vdd, start, stop)
    except EdgeError as error:
        raise MeasurementError(str(error)) from None
    return {
        "loop_edge_spread_ps": timing["latch"] * 1e12,
        "dout_rise_spread_ps": timing["dout_rise"] * 1e12,
        "dout_fall_spread_ps": timing["dout_fall"] * 1e12,
        "latch_step_ps": step * 1e12,
        "precharge_margin_v": margin,
    }


def late_edge_times(table, vdd, settle_us=SETTLE_US):
    """DOUT edges of the settled run that fell late after their clock edge."""
    try:
        return edges.late_edges(column(table, "time"), column(table, "v(clk)"), column(table, "v(dout)"),
                                vdd, settle_us * 1e-6)
    except EdgeError as error:
        raise MeasurementError(str(error)) from None


def late_edge_error(late):
    """Print an error and return 1 when any DOUT edge came late."""
    if len(late) == 0:
        return 0
    listed = ", ".join(f"{instant * 1e6:.4f}" for instant in late[:5])
    print(f"Error: {len(late)} DOUT edges fell more than {edges.LATE_LIMIT * 1e9:.0f} ns after their clock edge "
          f"(at {listed}{' ...' if len(late) > 5 else ''} us)")
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the modulator bench from its waveform table")
    parser.add_argument("table", help="wrdata table written by the modulator deck")
    parser.add_argument("--full-scale", type=float, required=True, help="differential full scale in V (the reference)")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V, for the logic threshold")
    arguments = parser.parse_args(argv)

    try:
        table = read_table(arguments.table)
        values = figures(table, arguments.full_scale, arguments.vdd)
        late = late_edge_times(table, arguments.vdd)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return late_edge_error(late)


if __name__ == "__main__":
    sys.exit(main())
