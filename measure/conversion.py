#------------------------------------------------------------------------------
# conversion.py   Figures of the conversion bench
#------------------------------------------------------------------------------
"""Calibrated rate error at each pixel level after calibration.

Reads conversion.txt from $SIGNOFF_DIR (or the folder given). The pixel
levels and step times are taken from the recorded pixel current, i(vpix).
Each level is read over its last periods, where the rate has settled from
the step, and those periods must agree.
"""

import os
import statistics
import sys
from pathlib import Path

from measure import spike_rate as sr
from measure.startup import ended_with_fail

STEP_REL    = 0.01            # a change of 1 % starts a new level
MIN_LEVEL_S = 0.5e-6          # shortest pixel level; shorter pieces are step ramps
SETTLED_PCT = 0.2             # successive periods of a window agree, %
SLOW_BELOW  = 0.2e-6          # levels this low take the slow window

# Windows: periods, and spikes of the level that come before them at least
FAST_WINDOW = (4, 1)
SLOW_WINDOW = (2, 3)


def levels(times, current, min_length=MIN_LEVEL_S):
    """[(start, end, level)] of the flat stretches of the pixel current.

    A stretch ends where the current leaves its first value by more than
    STEP_REL. Pieces shorter than min_length are the ramps of the steps and
    are dropped. The level is the stretch's median, which the ends of the
    neighbouring ramps do not move."""
    found, start = [], 0
    for index in range(1, len(times) + 1):
        if index == len(times) or abs(current[index] - current[start]) > STEP_REL * abs(current[start]):
            if times[index - 1] - times[start] >= min_length:
                found.append((times[start], times[index - 1], statistics.median(current[start:index])))
            start = index
    return found


def level_rate(edges, after, end, level, window=None):
    """Rate over the last periods of the spikes between `after` and `end`.

    The first spikes after a step are never in the window, and the
    successive periods of the window must agree within SETTLED_PCT, or the
    rate had not settled before the level ended. window, (periods, lead),
    replaces the one that the level's current picks."""
    periods, skip = window or (SLOW_WINDOW if level < SLOW_BELOW else FAST_WINDOW)
    inside = [edge for edge in edges if after < edge <= end]
    needed = skip + periods + 1
    if len(inside) < needed:
        raise sr.MeasurementError(f"{len(inside)} spikes from {after:.4g} s to {end:.4g} s, {needed} needed")
    return sr.spike_rate(inside[-periods - 1:], after=after, skip=0, periods=periods, agree_pct=SETTLED_PCT)


def level_errors(table, path, start=0.0):
    """[(level label, rate, error %)] of every pixel level that lasts past
    `start`, each measured from `start` at the earliest."""
    times = table["time"]
    edges = sr.rising_edges(times, sr.column(table, "v(spike)", path))
    found = []
    for begin, end, level in levels(times, sr.column(table, "i(vpix)", path)):
        if end <= start:
            continue
        if level <= 0:
            raise sr.MeasurementError(f"{path}: pixel level {level} A after {start:.4g} s")
        rate = level_rate(edges, max(begin, start), end, level)
        found.append((sr.current_label(level), rate, sr.rate_error_pct(rate, level)))
    if not found:
        raise sr.MeasurementError(f"{path}: no pixel level after {start:.4g} s")
    return found


def figures(path):
    table = sr.read_table(path)
    done = sr.first_rise(table["time"], sr.column(table, "v(done_a)", path))
    return int(ended_with_fail(table, path)), level_errors(table, path, start=done)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        fail, found = figures(folder / "conversion.txt")
    except sr.MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    print(f"cal_fail = {fail}")
    for name, rate, error in found:
        print(f"rate_{name}_hz = {rate:.6e}")
        print(f"error_{name}_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
