#------------------------------------------------------------------------------
# mirror_error.py   Synapse mirror error, gain flatness and headroom
#------------------------------------------------------------------------------
"""Synapse figures from the DC table of the synapse bench.

The bench writes the table with ``set wr_singlescale``, ``set wr_vecnames``
and ``set appendwrite``, one block for each sweep segment. Every block starts
with the same header line, and every other line holds eight numbers:

======  ==========  ==================================================
column  name        content
======  ==========  ==================================================
1       i-sweep     input current set on the pixel sink (A)
2       v_out       OUT held by the bench (V)
3       i_in        current drawn out of IN, as measured (A)
4       i_out       current delivered into OUT (A)
5       v_in        IN node (V)
6       v_source    source of the input mirror devices, below its header (V)
7       v_drain1    drain of the input mirror devices MP1 (V)
8       v_drain2    drain of the mirror devices of output slice 0 (V)
======  ==========  ==================================================

Rows are matched to the required currents by column 1 and to the OUT
levels by column 2. The error itself uses the measured currents.
"""

import math
import os
import sys

COLUMNS = ("i-sweep", "v_out", "i_in", "i_out", "v_in", "v_source", "v_drain1", "v_drain2")

REQUIRED_CURRENTS = (30e-9, 100e-9, 1e-6, 2e-6, 5e-6, 10e-6)
REQUIRED_LEVELS   = (0.0, 0.35, 0.7)
REFERENCE_CURRENT = 2e-6
RATIO_CURRENTS    = {"100n": 100e-9, "1u": 1e-6, "5u": 5e-6}
RATIO_MAX_LEVEL   = 0.65
ERROR_MAX_LEVEL   = 0.7

CURRENT_TOLERANCE = 1e-6      # relative
LEVEL_TOLERANCE   = 1e-3      # V

DEFAULT_TABLE = "synapse_dc.txt"


class MeasurementError(Exception):
    pass


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------

def read_table(path):
    """Return the data rows of a synapse table as tuples of eight floats."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if tuple(fields) == COLUMNS:
            continue
        if len(fields) != len(COLUMNS):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        if values[2] <= 0.0:
            raise MeasurementError(f"{path}:{number}: input current {values[2]:g} A is not positive")
        rows.append(values)

    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    return rows


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def _same_current(value, target):
    return abs(value - target) <= CURRENT_TOLERANCE * target


def _same_level(value, target):
    return abs(value - target) <= LEVEL_TOLERANCE


def _gain(row):
    return row[3] / row[2]


def _error_pct(row):
    return (_gain(row) - 1.0) * 100.0


def _find(rows, current, level):
    for row in rows:
        if _same_current(row[0], current) and _same_level(row[1], level):
            return row
    raise MeasurementError(f"no row at {current:g} A with OUT at {level:g} V")


def _largest(values):
    return max(values, key=abs)


def figures(rows):
    """Return {figure name: value} for the rows of one synapse table."""
    for level in REQUIRED_LEVELS:
        for current in REQUIRED_CURRENTS:
            _find(rows, current, level)

    found = {}
    in_range = [row for row in rows if row[1] <= ERROR_MAX_LEVEL + LEVEL_TOLERANCE]

    main = [row for row in in_range
            if 100e-9 * (1 - CURRENT_TOLERANCE) <= row[0] <= 10e-6 * (1 + CURRENT_TOLERANCE)]
    low = [row for row in in_range
           if 30e-9 * (1 - CURRENT_TOLERANCE) <= row[0] <= 100e-9 * (1 + CURRENT_TOLERANCE)]
    found["error_worst_pct"] = abs(_largest([_error_pct(row) for row in main]))
    found["error_30n_pct"] = abs(_largest([_error_pct(row) for row in low]))

    levels = sorted({row[1] for row in rows if row[1] <= RATIO_MAX_LEVEL + LEVEL_TOLERANCE})
    for name, current in RATIO_CURRENTS.items():
        ratios = []
        for level in levels:
            reference = _find(rows, REFERENCE_CURRENT, level)
            row = _find(rows, current, level)
            ratios.append((_gain(row) / _gain(reference) - 1.0) * 100.0)
        found[f"gain_ratio_{name}_pct"] = _largest(ratios)

    source_drain = []
    for row in rows:
        if 30e-9 * (1 - CURRENT_TOLERANCE) <= row[0] <= 10e-6 * (1 + CURRENT_TOLERANCE):
            source_drain += [row[5] - row[6], row[5] - row[7]]
    found["vsd_min_mv"] = min(source_drain) * 1000.0

    found["in_10u_v"] = _find(rows, 10e-6, 0.7)[4]
    return found


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: mirror_error.py [TABLE]", file=sys.stderr)
        return 2
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), DEFAULT_TABLE)

    try:
        found = figures(read_table(path))
    except MeasurementError as error:
        print(f"mirror_error: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
