#------------------------------------------------------------------------------
# startup.py   Figures of the startup bench
#------------------------------------------------------------------------------
"""Calibration time from reset release and the calibrated rate.

Reads every startup_*.txt table that benches/startup.sp writes into
$SIGNOFF_DIR (or the folder given) and prints one set of figures a table,
under the same names, so that each is judged. The powerup bench uses the
same figures with its own tables and pixel current.
"""

import argparse
import os
import sys
from pathlib import Path

from measure import spike_rate as sr

CODE_BITS = ["v(code5_d)", "v(code4_d)", "v(code3_d)", "v(code2_d)", "v(code1_d)", "v(code0_d)"]


def final_code(table, path):
    """Trim code held at the end of the record, from the bridged code bits."""
    code = 0
    for bit in CODE_BITS:
        values = sr.column(table, bit, path)
        level = values[-1] / max(values + [1e-3])
        if 0.1 < level < 0.9:
            raise sr.MeasurementError(f"{path}: {bit} ends between levels ({values[-1]:.3f} V)")
        code = 2 * code + (level >= 0.9)
    return code


def ended_with_fail(table, path):
    """True when FAIL is high at the end of the record."""
    return sr.column(table, "v(fail_a)", path)[-1] > 0.5 * max(sr.column(table, "v(rst_a)", path))


def figures(path, current=1e-6, skip=1, periods=4):
    table = sr.read_table(path)
    times = table["time"]
    release = sr.first_rise(times, sr.column(table, "v(rst_a)", path))
    done = sr.first_rise(times, sr.column(table, "v(done_a)", path))
    fail = ended_with_fail(table, path)
    edges = sr.rising_edges(times, sr.column(table, "v(spike)", path))
    rate = sr.spike_rate(edges, after=done, skip=skip, periods=periods)
    return {
        "cal_time_us":  (done - release) * 1e6,
        "cal_code":     final_code(table, path),
        "cal_fail":     int(fail),
        "rate_hz":      rate,
        "error_pct":    sr.rate_error_pct(rate, current),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration time and calibrated rate")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--tables", default="startup_*.txt")
    parser.add_argument("--current", type=float, default=1e-6, help="pixel current after calibration, A")
    arguments = parser.parse_args(argv)

    label = sr.current_label(arguments.current)
    tables = sorted(Path(arguments.folder).glob(arguments.tables))
    if not tables:
        print(f"startup: no {arguments.tables} table in {arguments.folder}", file=sys.stderr)
        return 1
    try:
        results = [(path.stem, figures(path, arguments.current)) for path in tables]
    except sr.MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for case, values in results:
        for name, value in values.items():
            name = name.replace("rate_hz", f"rate_{label}_hz").replace("error_pct", f"error_{label}_pct")
            print(f"{name} = {value:.6g}    * {case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
