# ---------------------------------------------------------------------------
# edges.py  loop edge timing against the clock
# ---------------------------------------------------------------------------

"""Timing of the latch and DOUT edges inside the running modulator.

Every edge is timed from the latest rising CLK edge before it. A DOUT edge more
than LATE_LIMIT after that clock edge is late. The latch then changed its
decision away from its own clock edge, and the loop feeds back a wrong bit.
"""

import numpy as np

LATE_LIMIT = 100e-9


class EdgeError(Exception):
    """The waveforms do not hold the edges that a figure needs."""


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction, by linear interpolation."""
    above = signal >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def delays_after(clock_rises, instants):
    """Delay of each instant after the latest clock rise before it, NaN where none precedes it."""
    index = np.searchsorted(clock_rises, instants, side="right") - 1
    delays = np.full(len(instants), np.nan)
    known = index >= 0
    delays[known] = instants[known] - clock_rises[index[known]]
    return delays


def clock_rises(time, clock, vdd):
    rises = crossings(time, clock, vdd / 2, rising=True)
    if len(rises) < 2:
        raise EdgeError("the clock has fewer than two rising edges")
    return rises


# ---------------------------------------------------------------------------
# Late edges
# ---------------------------------------------------------------------------

def late_edges(time, clock, dout, vdd, start, limit=LATE_LIMIT):
    """Times of the DOUT edges after start that fall more than limit after the preceding CLK rise."""
    rises = clock_rises(time, clock, vdd)
    if start < rises[0]:
        raise EdgeError(f"the window starts at {start * 1e6:.3f} us, before the first clock edge")
    edges = np.sort(np.concatenate([crossings(time, dout, vdd / 2, rising=True),
                                    crossings(time, dout, vdd / 2, rising=False)]))
    edges = edges[edges >= start]
    return edges[delays_after(rises, edges) > limit]


# ---------------------------------------------------------------------------
# Edge spread
# ---------------------------------------------------------------------------

def spread(delays, what):
    """Greatest minus least delay, with at least two edges to compare."""
    if len(delays) < 2:
        raise EdgeError(f"the window holds {len(delays)} {what}, fewer than two")
    return float(delays.max() - delays.min())


def loop_edges(time, clock, q, qb, dout, vdd, start, stop, limit=LATE_LIMIT):
    """Delay spreads after CLK of the Q and QB crossing, and of DOUT's rising and falling edges.

    Q and QB cross at the same delay in both directions, so their crossings are
    taken together. DOUT's two directions differ by the buffer's fixed rise and
    fall delays, so each is taken on its own. Edges later than limit are left to
    late_edges.
    """
    rises = clock_rises(time, clock, vdd)
    if not rises[0] <= start < stop:
        raise EdgeError(f"the window {start * 1e6:.3f} to {stop * 1e6:.3f} us does not follow the first clock edge")

    difference = q - qb
    groups = {
        "latch": np.concatenate([crossings(time, difference, 0.0, rising=True),
                                 crossings(time, difference, 0.0, rising=False)]),
        "dout_rise": crossings(time, dout, vdd / 2, rising=True),
        "dout_fall": crossings(time, dout, vdd / 2, rising=False),
    }
    result = {}
    for name, edges in groups.items():
        edges = edges[(edges >= start) & (edges <= stop)]
        delays = delays_after(rises, edges)
        delays = delays[delays <= limit]
        result[name] = spread(delays, name.replace("_", " ") + " edges")
        result[name + "_count"] = len(delays)
        result[name + "_delay"] = float(np.mean(delays))
    return result


# ---------------------------------------------------------------------------
# Numerical guards
# ---------------------------------------------------------------------------

def crossing_step(time, q, qb, start, stop):
    """Longest time step that holds a Q and QB crossing in the window.

    A step of a nanosecond across the latch edge is the one that let the latch
    flip back at precharge, so this is the measure of how well the run resolves it.
    """
    difference = q - qb
    index = np.flatnonzero(np.signbit(difference[1:]) != np.signbit(difference[:-1]))
    index = index[(time[index] >= start) & (time[index + 1] <= stop)]
    if len(index) == 0:
        raise EdgeError("the window holds no Q and QB crossing")
    return float(np.max(time[index + 1] - time[index]))


def precharge_margin(time, clock, q, qb, vdd, start, stop, span=60e-9):
    """Least |Q - QB| in the span after each falling CLK edge of the window, while the latch precharges."""
    falls = crossings(time, clock, vdd / 2, rising=False)
    falls = falls[(falls >= start) & (falls + span <= stop)]
    if len(falls) == 0:
        raise EdgeError("the window holds no falling clock edge")
    separation = np.abs(q - qb)
    least = np.inf
    for fall in falls:
        first, last = np.searchsorted(time, [fall, fall + span])
        least = min(least, float(np.min(separation[first:last + 1])))
    return least
