#------------------------------------------------------------------------------
# drift.py   Figures of the drift bench
#------------------------------------------------------------------------------
"""Rate error with a trim code found at the other supply and temperature limit.

Reads from $SIGNOFF_DIR (or the folder given) the tables of benches/drift.sp.
drift_cal_LIMIT.txt holds the calibration at one limit (cold: -40 C; hot:
85 C), and drift_run_LIMIT.txt and drift_fast_LIMIT.txt the runs at the
other limit with that code held, the first at 100 nA and the second at
1 uA, then 5 uA.
"""

import sys

from measure import spike_rate as sr
from measure.conversion import level_errors
from measure.startup import ended_with_fail, final_code

LIMITS = ("cold", "hot")
OTHER  = {"cold": "hot", "hot": "cold"}


def calibration(path):
    """Code found by the logic, which must end with DONE and without FAIL."""
    table = sr.read_table(path)
    sr.first_rise(table["time"], sr.column(table, "v(done_a)", path))
    if ended_with_fail(table, path):
        raise sr.MeasurementError(f"{path}: calibration ended with FAIL")
    return final_code(table, path)


def held_run(paths, code):
    """[(level label, rate, error %)] of the runs with `code` held."""
    found = []
    for path in paths:
        table = sr.read_table(path)
        held = final_code(table, path)
        if held != code:
            raise sr.MeasurementError(f"{path}: code {held} held, {code} found")
        found += level_errors(table, path)
    return found


def figures(folder):
    values, errors = {}, []
    for limit in LIMITS:
        code = calibration(folder / f"drift_cal_{limit}.txt")
        values[f"code_{limit}"] = code
        runs = (folder / f"drift_run_{limit}.txt", folder / f"drift_fast_{limit}.txt")
        for name, rate, error in held_run(runs, code):
            values[f"rate_{name}_{OTHER[limit]}_hz"] = rate
            values[f"error_{name}_{OTHER[limit]}_pct"] = error
            errors.append(error)
    values["error_worst_pct"] = max(errors, key=abs)
    return values


def main(argv=None):
    return sr.report("drift", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
