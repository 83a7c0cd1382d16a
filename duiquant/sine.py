# ---------------------------------------------------------------------------
# sine.py  SNDR and loop edge timing of the sine bench
# ---------------------------------------------------------------------------

"""Figures of the modulator sine bench, read from the table that its deck writes.

The deck writes time, v(clk), v(dout), v(xdut.q) and v(xdut.qb) with wrdata.
The record is the last bits of the run, one a clock period, read at the falling
clock edge as on the DC bench.
"""

import argparse
import sys


from duiquant import spectrum
from duiquant.bitstream import (MeasurementError, column, edge_figures, late_edge_error, late_edge_times, read_table,
                                sample_bits)
from duiquant.spectrum import SpectrumError

SETTLE_US = 60.0
RATE_TOLERANCE = 1e-3


def figures(table, vdd, bits, rate, band, frequency, settle_us=SETTLE_US):
    """SNDR of the last bits of the run, and edge timing over the same record."""
    time = column(table, "time")
    clock, dout = column(table, "v(clk)"), column(table, "v(dout)")
    instants, stream = sample_bits(time, clock, dout, vdd)
    if len(stream) < bits:
        raise MeasurementError(f"the run holds {len(stream)} clock periods, fewer than the record of {bits}")

    start, stop = instants[-bits], instants[-1]
    if start < settle_us * 1e-6:
        raise MeasurementError(f"the record starts at {start * 1e6:.1f} us, before the loop has settled at {settle_us:g} us")
    measured_rate = (bits - 1) / (stop - start)
    if abs(measured_rate / rate - 1) > RATE_TOLERANCE:
        raise MeasurementError(f"the clock runs at {measured_rate:.6g} Hz, not at the rate of {rate:.6g} Hz")

    try:
        result = spectrum.measure_bits(stream[-bits:], rate, band, frequency)
    except SpectrumError as error:
        raise MeasurementError(str(error)) from None

    late = late_edge_times(table, vdd, settle_us * 1e-6)
    values = spectrum.figures(result)
    values.update({"record_bits": float(bits), "late_edges": float(len(late))})
    values.update(edge_figures(table, vdd, start, stop))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the modulator sine bench from its waveform table")
    parser.add_argument("table", help="wrdata table written by the sine deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V, for the logic threshold")
    parser.add_argument("--bits", type=int, required=True, help="record length in clock periods")
    parser.add_argument("--rate", type=float, required=True, help="clock rate in Hz")
    parser.add_argument("--band", type=float, required=True, help="band edge in Hz")
    parser.add_argument("--frequency", type=float, required=True, help="signal frequency in Hz")
    arguments = parser.parse_args(argv)

    try:
        table = read_table(arguments.table)
        values = figures(table, arguments.vdd, arguments.bits, arguments.rate, arguments.band, arguments.frequency)
        late = late_edge_times(table, arguments.vdd, SETTLE_US * 1e-6)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return late_edge_error(late)


if __name__ == "__main__":
    sys.exit(main())
