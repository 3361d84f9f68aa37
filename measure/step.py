#------------------------------------------------------------------------------
# step.py   Periods of the step bench after each pixel step
#------------------------------------------------------------------------------
"""First periods after each pixel step, and the settled rate of each level.

Reads step.txt from $SIGNOFF_DIR (or the folder given) and writes
step_periods.txt beside it for the datasheet's plot. Period 1 of a level
ends at the first spike after its step, so it spans the step.
"""

import os
import sys
from pathlib import Path

from measure import spike_rate as sr
from measure.conversion import level_rate, levels

FIRST_PERIODS = 4


def first_periods(edges, begin, end, count=FIRST_PERIODS):
    """[(end time, period)] of the first `count` periods that end after
    `begin`, the first of them starting at the last spike before it."""
    before = [edge for edge in edges if edge <= begin]
    inside = [edge for edge in edges if begin < edge <= end]
    if not before:
        raise sr.MeasurementError(f"no spike before the step at {begin:.4g} s")
    if len(inside) < count:
        raise sr.MeasurementError(f"{len(inside)} spikes from {begin:.4g} s to {end:.4g} s, {count} needed")
    chain = [before[-1]] + inside[:count]
    return [(later, later - earlier) for earlier, later in zip(chain, chain[1:])]


def figures(path):
    """Figures and table rows of every level that starts after DONE."""
    table = sr.read_table(path)
    times = table["time"]
    edges = sr.rising_edges(times, sr.column(table, "v(spike)", path))
    done = sr.first_rise(times, sr.column(table, "v(done_a)", path))

    values, rows = {}, []
    found = [level for level in levels(times, sr.column(table, "i(vpix)", path)) if level[0] > done]
    if not found:
        raise sr.MeasurementError(f"{path}: no pixel step after calibration")
    for begin, end, level in found:
        name = sr.current_label(level)
        settled = level_rate(edges, begin, end, level)
        values[f"settled_{name}_error_pct"] = sr.rate_error_pct(settled, level)
        for number, (stamp, period) in enumerate(first_periods(edges, begin, end), start=1):
            error = sr.rate_error_pct(1 / period, level)
            values[f"step_{name}_period{number}_error_pct"] = error
            rows.append((level, number, stamp - begin, period, error))
    return values, rows


def write_rows(path, rows):
    with open(path, "w") as handle:
        handle.write("# written by measure/step.py from step.txt\n")
        handle.write("level_a period end_after_step_s period_s error_pct\n")
        for level, number, stamp, period, error in rows:
            handle.write(f"{level:.4e} {number} {stamp:.6e} {period:.6e} {error:.4f}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, rows = figures(folder / "step.txt")
    except sr.MeasurementError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    write_rows(folder / "step_periods.txt", rows)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
