#------------------------------------------------------------------------------
# spike_rate.py   Spike times, rates and rate errors from waveforms
#------------------------------------------------------------------------------
"""Spike-rate measurement on ngspice wrdata tables.

The tables are written with ``set wr_singlescale`` and ``set wr_vecnames``:
a header line of vector names, the first being ``time``, then one row of
numbers a timepoint.
"""

import argparse
import math
import os
import sys
from pathlib import Path

GAIN_HZ_PER_A = 1e12          # 1 MHz/uA
MIN_SWING_V   = 0.5           # a spike record must swing at least this much


class MeasurementError(Exception):
    pass


#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

def read_table(path):
    """Return {vector name: list of floats} from a wrdata table."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data rows")

    names = lines[0]
    if names[0] != "time":
        raise MeasurementError(f"{path}: the first column is {names[0]!r}, not time")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} fields where the header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasurementError(f"{path}:{number}: NaN or infinity")
        for name, value in zip(names, values):
            columns[name].append(value)

    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{path}: time runs backwards")
    return columns


def column(table, name, path="table"):
    if name not in table:
        raise MeasurementError(f"{path}: no column {name!r} (has {', '.join(table)})")
    return table[name]


#------------------------------------------------------------------------------
# Edges
#------------------------------------------------------------------------------

def midpoint(values):
    low, high = min(values), max(values)
    if high - low < MIN_SWING_V:
        raise MeasurementError(f"the signal swings only {high - low:.3f} V, so it never switches")
    return (low + high) / 2


def rising_edges(times, values, threshold=None):
    """Times at which values rise through threshold, linearly interpolated."""
    if threshold is None:
        threshold = midpoint(values)
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def first_rise(times, values, threshold=None):
    """Time of the first rising crossing, or an error if the signal never rises."""
    if threshold is None:
        threshold = midpoint(values)
    edges = rising_edges(times, values, threshold)
    if not edges:
        raise MeasurementError("the signal never rises")
    return edges[0]


#------------------------------------------------------------------------------
# Rates
#------------------------------------------------------------------------------

def spike_rate(edges, after, skip=1, periods=4, agree_pct=None):
    """Mean rate over `periods` periods, starting at the spike numbered
    skip + 1 after time `after` (skip=1 starts at the second spike).

    With agree_pct, every two successive periods of the window must agree
    within that many percent, or the neuron has not settled."""
    if skip < 0 or periods < 1:
        raise MeasurementError(f"bad window: skip {skip}, periods {periods}")
    later = [edge for edge in edges if edge > after]
    needed = skip + periods + 1
    if len(later) < needed:
        raise MeasurementError(f"{len(later)} spikes after {after:.4g} s, {needed} needed")
    window = later[skip:needed]
    lengths = [end - start for start, end in zip(window, window[1:])]
    if agree_pct is not None:
        for first, second in zip(lengths, lengths[1:]):
            spread = abs(second - first) / first * 100
            if spread > agree_pct:
                raise MeasurementError(f"successive periods {first:.6g} s and {second:.6g} s differ by {spread:.3f} %, "
                                       f"more than {agree_pct} %")
    return periods / (window[-1] - window[0])


def rate_error_pct(rate_hz, current_a, gain=GAIN_HZ_PER_A):
    """Rate error against the nominal gain, in percent."""
    if not current_a > 0:
        raise MeasurementError(f"input current {current_a} A is not positive")
    return (rate_hz / (gain * current_a) - 1) * 100


def current_label(current_a):
    """Short name of a pixel current in figure names: 100n, 1u, 5u."""
    return f"{current_a * 1e9:.0f}n" if current_a < 1e-6 else f"{current_a * 1e6:.0f}u"


def charge_per_spike(rate_hz, current_a):
    """Charge a spike, Q = I * T."""
    if not rate_hz > 0:
        raise MeasurementError(f"rate {rate_hz} Hz is not positive")
    return current_a / rate_hz


def report(tool, compute, argv):
    """Prints the figures that compute(folder) returns as `name = value`
    lines, the folder being argv[0] or $SIGNOFF_DIR. A measurement error is
    printed under the tool's name and gives exit status 1."""
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = compute(folder)
    except MeasurementError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Spike rate of one wrdata table")
    parser.add_argument("table")
    parser.add_argument("--signal", default="v(spike)")
    parser.add_argument("--after", type=float, default=0.0, help="reference time, s")
    parser.add_argument("--skip", type=int, default=1)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--agree-pct", type=float)
    parser.add_argument("--current", type=float, help="input current, A")
    parser.add_argument("--name", default="rate")
    arguments = parser.parse_args(argv)

    try:
        table = read_table(arguments.table)
        edges = rising_edges(table["time"], column(table, arguments.signal, arguments.table))
        rate = spike_rate(edges, arguments.after, arguments.skip, arguments.periods, arguments.agree_pct)
        print(f"{arguments.name}_hz = {rate:.6e}")
        if arguments.current is not None:
            print(f"{arguments.name}_error_pct = {rate_error_pct(rate, arguments.current):.4f}")
    except MeasurementError as error:
        print(f"spike_rate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
