#------------------------------------------------------------------------------
# conversion.py   Figures of the conversion bench
#------------------------------------------------------------------------------
"""Calibrated rate error at each pixel level after calibration.

Reads conversion.txt from $SIGNOFF_DIR (or the folder given). The pixel
levels and step times are taken from the recorded pixel current, i(vpix).
"""

import os
import statistics
import sys
from pathlib import Path

from measure import spike_rate as sr
from measure.startup import ended_with_fail

STEP_REL    = 0.01            # a change of 1 % starts a new level
SLOW_BELOW  = 0.2e-6          # levels this low are measured from the fourth spike
SLOW_AGREE  = 0.2             # and two successive periods must agree, %
MIN_LEVEL_S = 0.5e-6          # shortest pixel level; shorter pieces are step ramps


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


def level_rate(edges, after, end, level):
    """Rate of one pixel level from the spikes between `after` and `end`:
    from the second spike, or from the fourth with two agreeing periods
    when the level is slow."""
    slow = level < SLOW_BELOW
    return sr.spike_rate([edge for edge in edges if edge <= end], after=after,
                         skip=3 if slow else 1, periods=2 if slow else 4,
                         agree_pct=SLOW_AGREE if slow else None)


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
