# ---------------------------------------------------------------------------
# bitstream.py  bitstream mean, supply power, power-down and wake-up
# ---------------------------------------------------------------------------

"""Figures of the modulator bench, read from the waveforms that its deck writes.

The deck writes one table with ngspice's wrdata (wr_singlescale and wr_vecnames
set): a header of vector names, then one row per time point. The columns used
are time, v(clk), v(dout), v(xdut.q), v(xdut.qb), v(inp), v(inn), v(vdd),
v(vref), v(pd), v(xdut.x1p), v(xdut.x1n), v(xdut.x2p), v(xdut.x2n),
i(vsupply), i(vrefsource), i(vinp) and i(vinn).

The run starts powered down and PD falls once. The power-down currents are
averaged over the PD_WINDOW_US before that edge, within 5 us of the end of
the supply ramp, while the stopped circuit still charges. They are printed
as unsettled and judged by no row, because the powerdown bench reads the
settled ones. Wake-up ends at the first period after which every period
holds its supply current within WAKE_CURRENT_SHARE of the settled value and
both integrator outputs, read at the period's falling clock edge, within the
range that they span in the settled window. The settled window is the last
WINDOW_PERIODS periods, which also give the mean and the power, and it must
start after wake-up. The reading by sinc3 windows, the first window whose
mean lies within WAKE_SINC3_PCT of the settled mean, is printed beside it.
"""

import argparse
import sys

import numpy as np

from duiquant import edges
from duiquant.edges import EdgeError, crossings

DECIMATION = 128
WINDOW_PERIODS = 3 * DECIMATION
PD_WINDOW_US = 4.0
PD_EDGE_GAP_US = 0.5
SUPPLY_SETTLED = 0.99
WAKE_CURRENT_SHARE = 0.02
WAKE_SINC3_PCT = 0.1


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

def figures(table, full_scale, vdd, window_periods=WINDOW_PERIODS):
    """Bitstream mean against the input, supply power, power-down, wake-up and edge timing.

    Mean and power are taken over the last window_periods periods, which must
    start after wake-up. Late DOUT edges are counted from the end of wake-up,
    edge spreads over the window.
    """
    time = column(table, "time")
    instants, bits = sample_bits(time, column(table, "v(clk)"), column(table, "v(dout)"), vdd)
    if len(bits) < window_periods:
        raise MeasurementError(f"the run holds {len(bits)} clock periods, fewer than the window of {window_periods}")
    start, stop = instants[-window_periods], instants[-1]

    release = release_time(table, vdd)
    down = powerdown_figures(table, vdd, release)
    wake = wake_figures(table, instants, bits, release, window_periods)
    woken = release + wake["wake_us"] * 1e-6
    if start < woken:
        raise MeasurementError(f"the window starts at {start * 1e6:.1f} us, before wake-up ends at {woken * 1e6:.1f} us")

    mean = sinc3_mean(bits[-window_periods:])
    differential = column(table, "v(inp)") - column(table, "v(inn)")
    target = average(time, differential, start, stop) / full_scale
    power = average(time, supply_power(table), start, stop)

    late = late_edge_times(table, vdd, woken)
    timing = edge_figures(table, vdd, start, stop)

    return {
        "mean_pct": 100 * mean,
        "input_pct": 100 * target,
        "mean_signed_error_pct": 100 * (mean - target),
        "mean_error_pct": 100 * abs(mean - target),
        "power_uw": power * 1e6,
        "window_periods": float(window_periods),
        "window_start_us": start * 1e6,
        "late_edges": float(len(late)),
        **down,
        **wake,
        **timing,
    }


def supply_power(table):
    """Power drawn from VDD and VREF together, at each time point."""
    supply = column(table, "v(vdd)") * -column(table, "i(vsupply)")
    reference = column(table, "v(vref)") * -column(table, "i(vrefsource)")
    return supply + reference


def supply_current(table):
    """Current drawn from VDD and VREF together, at each time point."""
    return -column(table, "i(vsupply)") - column(table, "i(vrefsource)")


# ---------------------------------------------------------------------------
# Power-down and wake-up
# ---------------------------------------------------------------------------

def release_time(table, vdd):
    """The instant at which PD falls through vdd / 2, which must happen exactly once."""
    falls = crossings(column(table, "time"), column(table, "v(pd)"), vdd / 2, rising=False)
    if len(falls) != 1:
        raise MeasurementError(f"PD falls {len(falls)} times in the run, once expected")
    return float(falls[0])


def powerdown_figures(table, vdd, release):
    """Supply and input-pin currents averaged over PD_WINDOW_US that end PD_EDGE_GAP_US before PD falls.

    The window lies too close to the supply ramp for the floating nodes of
    the stopped circuit to settle, so the names say unsettled.
    """
    time = column(table, "time")
    stop = release - PD_EDGE_GAP_US * 1e-6
    start = stop - PD_WINDOW_US * 1e-6
    if start < time[0]:
        raise MeasurementError(f"PD falls at {release * 1e6:.3f} us, too early for a {PD_WINDOW_US:g} us power-down window")
    inside = (time >= start) & (time <= stop)
    if np.min(column(table, "v(vdd)")[inside]) < SUPPLY_SETTLED * vdd:
        raise MeasurementError(f"the supply has not reached {SUPPLY_SETTLED:g} of {vdd:g} V "
                               f"in the power-down window from {start * 1e6:.3f} us")
    return {
        "pd_unsettled_current_ua": 1e6 * average(time, supply_current(table), start, stop),
        "pd_unsettled_inp_na": 1e9 * average(time, -column(table, "i(vinp)"), start, stop),
        "pd_unsettled_inn_na": 1e9 * average(time, -column(table, "i(vinn)"), start, stop),
    }


def period_averages(time, values, boundaries):
    """Average of a sampled waveform over each interval between successive boundaries."""
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise MeasurementError("a period lies outside the run")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at = np.interp(boundaries, time, integral)
    return np.diff(at) / np.diff(boundaries)


def wake_figures(table, instants, bits, release, window_periods=WINDOW_PERIODS):
    """Wake-up times after PD falls, by the periods' settling and by sinc3 windows, in us."""
    time = column(table, "time")
    after = instants > release
    edges, bits = instants[after], bits[after]
    if len(edges) < window_periods + 1:
        raise MeasurementError(f"{len(edges)} clock periods follow PD's fall, fewer than the window of {window_periods}")

    # each period runs from one falling clock edge to the next
    current = period_averages(time, supply_current(table), edges)
    outputs = [np.interp(edges[:-1], time, column(table, f"v(xdut.{stage}p)") - column(table, f"v(xdut.{stage}n)"))
               for stage in ("x1", "x2")]
    settled = slice(len(current) - (window_periods - 1), None)
    level = np.mean(current[settled])
    if not level > 0:
        raise MeasurementError(f"the settled supply current reads {level * 1e6:.4g} uA, not a positive current")
    holds = np.abs(current - level) <= WAKE_CURRENT_SHARE * level
    for output in outputs:
        holds &= (output >= np.min(output[settled])) & (output <= np.max(output[settled]))
    failing = np.flatnonzero(~holds)
    first = failing[-1] + 1 if len(failing) else 0
    if first > settled.start:
        raise MeasurementError(f"the period from {edges[failing[-1]] * 1e6:.1f} us, inside the settled window, "
                               "leaves the settled supply current or integrator range")

    # first sinc3 window whose mean lies near the settled mean
    weights = sinc3_weights()
    means = np.convolve(bits, weights[::-1], mode="valid")
    near = np.flatnonzero(np.abs(means - means[-1]) <= WAKE_SINC3_PCT / 100)

    return {
        "wake_us": (edges[first] - release) * 1e6,
        "wake_sinc3_us": (edges[near[0]] - release) * 1e6,
        "wake_current_ua": level * 1e6,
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


def late_edge_times(table, vdd, start):
    """DOUT edges after start (in seconds) that fell late after their clock edge."""
    try:
        return edges.late_edges(column(table, "time"), column(table, "v(clk)"), column(table, "v(dout)"),
                                vdd, start)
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
        start = release_time(table, arguments.vdd) + values["wake_us"] * 1e-6
        late = late_edge_times(table, arguments.vdd, start)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return late_edge_error(late)


if __name__ == "__main__":
    sys.exit(main())
