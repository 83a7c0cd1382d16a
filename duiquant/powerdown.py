# ---------------------------------------------------------------------------
# powerdown.py  settled power-down currents of the powerdown bench
# ---------------------------------------------------------------------------

"""Figures of the powerdown bench, read from the table that its deck writes.

The figures are read over LATE_WINDOW_US. Each is read again over
EARLY_WINDOW_US, 50 us before, and the change is printed as its drift, so
that a reading still moving can be seen. Currents into the circuit are
positive.
"""

import argparse
import sys

import numpy as np

from duiquant.bitstream import MeasurementError, average, column, read_table

EARLY_WINDOW_US = (110.0, 120.0)
LATE_WINDOW_US = (160.0, 170.0)
SUPPLY_SETTLED = 0.99

# block name and the zero-volt source that feeds it from VDD
BLOCKS = [
    ("bias",    "i(vbias)"),
    ("divider", "i(vdivider)"),
    ("ota1",    "i(vota1)"),
    ("ota2",    "i(vota2)"),
    ("quant",   "i(vquant)"),
    ("driver",  "i(vdriver)"),
]

# the blocks' row counts these with VREF, which feeds the DAC driver alone
BLOCKS_COUNTED = ("bias", "ota1", "ota2", "driver")


# ---------------------------------------------------------------------------
# Currents at each time point
# ---------------------------------------------------------------------------

def currents(table):
    """{figure name: (scale to its unit, current in A at each time point)}."""
    # A source's current flows into its + node, so the supplies and the
    # input sources read negative for a current into the circuit.
    supply = -column(table, "i(vsupply)")
    reference = -column(table, "i(vrefsource)")
    blocks = {name: column(table, source) for name, source in BLOCKS}
    found = {
        "pd_current_ua": (1e6, supply + reference),
        "pd_blocks_na":  (1e9, sum(blocks[name] for name in BLOCKS_COUNTED) + reference),
        "pd_vdd_na":     (1e9, supply),
        "pd_vref_na":    (1e9, reference),
    }
    for name, values in blocks.items():
        found[f"pd_{name}_na"] = (1e9, values)
    found["pd_inp_na"] = (1e9, -column(table, "i(vinp)"))
    found["pd_inn_na"] = (1e9, -column(table, "i(vinn)"))
    return found


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

def check_window(table, vdd, window):
    """The supply must have settled and PD must be asserted throughout the window."""
    time = column(table, "time")
    start, stop = (1e-6 * edge for edge in window)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {window[0]:g} to {window[1]:g} us lies outside the run, "
                               f"which ends at {time[-1] * 1e6:.3f} us")
    inside = (time >= start) & (time <= stop)
    if np.min(column(table, "v(vdd)")[inside]) < SUPPLY_SETTLED * vdd:
        raise MeasurementError(f"the supply falls below {SUPPLY_SETTLED:g} of {vdd:g} V "
                               f"in the window from {window[0]:g} us")
    if np.min(column(table, "v(pd)")[inside]) < vdd / 2:
        raise MeasurementError(f"PD is not held high in the window from {window[0]:g} us")
    return start, stop


def window_figures(table, vdd, window):
    """Each current averaged over the window, in its figure's unit, with the larger pin current."""
    start, stop = check_window(table, vdd, window)
    time = column(table, "time")
    values = {name: scale * average(time, current, start, stop) for name, (scale, current) in currents(table).items()}
    values["pd_pin_na"] = max(abs(values["pd_inp_na"]), abs(values["pd_inn_na"]))
    return values


def drift_name(name):
    """pd_current_ua becomes pd_current_drift_ua."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_drift_{unit}"


def figures(table, vdd, early=EARLY_WINDOW_US, late=LATE_WINDOW_US):
    """The late window's figures, then each one's change since the early window."""
    if early[1] > late[0]:
        raise MeasurementError(f"the early window ends at {early[1]:g} us, after the late one starts")
    before = window_figures(table, vdd, early)
    after = window_figures(table, vdd, late)
    return after | {drift_name(name): after[name] - before[name] for name in after}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settled power-down figures from the powerdown bench's table")
    parser.add_argument("table", help="wrdata table written by the powerdown deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    arguments = parser.parse_args(argv)

    try:
        values = figures(read_table(arguments.table), arguments.vdd)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
