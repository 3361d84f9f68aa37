#------------------------------------------------------------------------------
# modes.py   Rates of the neuron with a weight and a leak set
#------------------------------------------------------------------------------
"""Rate errors of the whole neuron with its modes set.

The benches record the spike, the pixel current i(vpix) and the modes asked
for: the logic's configuration inputs v(cfg_w1) .. v(cfg_l0) where the logic
runs, else the mode lines v(weight1_d) .. v(leak0_d) that the bench drives.
A level is a stretch of constant pixel current and constant modes, and its
rate is held against

    f = (w * I - LEAK * 10 nA) * 1 MHz/uA,    w = (WEIGHT + 1) / 2

  python3 -m measure.modes conversion   [FOLDER]   weight_conversion.txt
  python3 -m measure.modes calibration  [FOLDER]   mode_calibration.txt
  python3 -m measure.modes leak         [FOLDER]   leak_rate.txt
  python3 -m measure.modes threshold    [FOLDER]   leak_threshold.txt
"""

import argparse
import os
import sys
from pathlib import Path

from measure import spike_rate as sr
from measure.conversion import STEP_REL, MIN_LEVEL_S, FAST_WINDOW, levels, level_rate
from measure.startup import ended_with_fail

# WEIGHT bits, then LEAK bits, MSB first
CONFIG_LINES = ["v(cfg_w1)", "v(cfg_w0)", "v(cfg_l2)", "v(cfg_l1)", "v(cfg_l0)"]
MODE_LINES   = ["v(weight1_d)", "v(weight0_d)", "v(leak2_d)", "v(leak1_d)", "v(leak0_d)"]
LEAK_UNIT_A  = 10e-9
EDGE_S       = 0.2e-6         # longest edge of a mode line

# A level this slow gets two periods from its second spike on, because the
# three-spike lead of the conversion bench would take 60 us more
SLOW_BELOW_HZ = 200e3
SLOW_WINDOW   = (2, 1)


#------------------------------------------------------------------------------
# Modes
#------------------------------------------------------------------------------

def weight_of(code):
    return (code + 1) / 2


def expected_rate(level, weight_code, leak_code):
    """(w I - I_L) * 1 MHz/uA at the nominal weight and leak."""
    return (weight_of(weight_code) * level - leak_code * LEAK_UNIT_A) * sr.GAIN_HZ_PER_A


def bits(columns, index, high):
    """The number that the lines give at row index, MSB first; None while
    one of them is between levels."""
    value = 0
    for values in columns:
        level = values[index] / high
        if 0.1 < level < 0.9:
            return None
        value = 2 * value + (level >= 0.9)
    return value


def mode_codes(table, path, lines):
    """[(WEIGHT, LEAK)] of every row, read from the five lines given; None
    on the rows of an edge. A line between levels for longer than an edge
    fails."""
    columns = [sr.column(table, name, path) for name in lines]
    high = max(max(values) for values in columns)
    if high < 0.5:
        raise sr.MeasurementError(f"{path}: none of {', '.join(lines)} is ever high")
    codes, since = [], None
    for index, time in enumerate(table["time"]):
        weight, leak = bits(columns[:2], index, high), bits(columns[2:], index, high)
        if weight is None or leak is None:
            since = time if since is None else since
            if time - since > EDGE_S:
                raise sr.MeasurementError(f"{path}: a mode line is between levels from {since:.4g} s to {time:.4g} s")
            codes.append(None)
        else:
            since = None
            codes.append((weight, leak))
    if codes[0] is None or codes[-1] is None:
        raise sr.MeasurementError(f"{path}: a mode line starts or ends between levels")
    return codes


#------------------------------------------------------------------------------
# Levels
#------------------------------------------------------------------------------

def mode_levels(table, path, start, lines):
    """[(begin, end, current, WEIGHT, LEAK)] of the stretches after `start`
    where the pixel and the modes stay constant for MIN_LEVEL_S at least."""
    times = table["time"]
    codes = mode_codes(table, path, lines)
    found = []
    for begin, end, current in levels(times, sr.column(table, "i(vpix)", path)):
        if end <= start:
            continue
        begin = max(begin, start)
        rows = [index for index, time in enumerate(times) if begin <= time <= end]
        piece_start = rows[0]
        for position, index in enumerate(rows[1:] + [None], start=1):
            if index is not None and codes[index] == codes[piece_start]:
                continue
            piece_end = rows[position - 1]
            if codes[piece_start] is not None and times[piece_end] - times[piece_start] >= MIN_LEVEL_S:
                found.append((times[piece_start], times[piece_end], current) + codes[piece_start])
            piece_start = index
    if not found:
        raise sr.MeasurementError(f"{path}: no level after {start:.4g} s")
    return found


def level_errors(table, path, start, lines):
    """[(label, current, WEIGHT, LEAK, rate, error %)] of every level after start."""
    edges = sr.rising_edges(table["time"], sr.column(table, "v(spike)", path))
    found = []
    for begin, end, current, weight_code, leak_code in mode_levels(table, path, start, lines):
        expected = expected_rate(current, weight_code, leak_code)
        if not expected > 0:
            raise sr.MeasurementError(f"{path}: {current:g} A at weight {weight_code} and leak {leak_code} never fires")
        window = SLOW_WINDOW if expected < SLOW_BELOW_HZ else FAST_WINDOW
        rate = level_rate(edges, begin, end, current, window)
        label = f"{sr.current_label(current)}_w{weight_code}_l{leak_code}"
        found.append((label, current, weight_code, leak_code, rate, (rate / expected - 1) * 100))
    return found


def after_done(table, path):
    return sr.first_rise(table["time"], sr.column(table, "v(done_a)", path))


def worst(errors):
    """The error of largest size, with its sign."""
    if not errors:
        raise sr.MeasurementError("no error to judge")
    return max(errors, key=abs)


def find_level(found, path, current, weight_code, leak_code=0):
    for label, level, weight, leak, rate, error in found:
        if abs(level / current - 1) <= STEP_REL and weight == weight_code and leak == leak_code:
            return rate, error
    raise sr.MeasurementError(f"{path}: no level of {current:g} A at weight {weight_code} and leak {leak_code}")


#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------

def conversion(folder):
    """weight_conversion: w = 0.5 at 100 nA, w = 2 at 2.5 uA and at 5 uA."""
    path = folder / "weight_conversion.txt"
    table = sr.read_table(path)
    found = level_errors(table, path, after_done(table, path), CONFIG_LINES)
    half = find_level(found, path, 100e-9, 0)[1]
    double = find_level(found, path, 2.5e-6, 3)[1]
    ten = find_level(found, path, 5e-6, 3)[1]
    return {"cal_fail": int(ended_with_fail(table, path)),
            "error_half_pct": half,
            "error_double_pct": double,
            "error_worst_pct": worst([half, double]),
            "error_10u_pct": ten}


def calibration(folder):
    """mode_calibration: the modes set before release, 1 uA after DONE."""
    path = folder / "mode_calibration.txt"
    table = sr.read_table(path)
    times = table["time"]
    release = sr.first_rise(times, sr.column(table, "v(rst_a)", path))
    done = after_done(table, path)
    asked = mode_codes(table, path, CONFIG_LINES)
    released = next(index for index, time in enumerate(times) if time >= release)
    if any(code != asked[-1] for code in asked[released:]):
        raise sr.MeasurementError(f"{path}: the configuration changes after reset is released")
    weight_code, leak_code = asked[-1]
    edges = sr.rising_edges(times, sr.column(table, "v(spike)", path))
    rate = sr.spike_rate(edges, after=done, skip=1, periods=4)
    return {"cal_time_us": (done - release) * 1e6,
            "cal_fail": int(ended_with_fail(table, path)),
            "rate_hz": rate,
            "error_pct": (rate / expected_rate(1e-6, weight_code, leak_code) - 1) * 100}


def leak(folder):
    """leak_effective: (f_off - f_on) / f_off * I_in at 1 uA, LEAK 1 and 7."""
    path = folder / "leak_rate.txt"
    table = sr.read_table(path)
    found = level_errors(table, path, 0.0, MODE_LINES)
    values, errors = {}, []
    off = find_level(found, path, 1e-6, 1, 0)[0]
    for code in (1, 7):
        rate = find_level(found, path, 1e-6, 1, code)[0]
        effective = (off - rate) / off * 1e-6
        error = (effective / (code * LEAK_UNIT_A) - 1) * 100
        values[f"leak_{code}_na"] = effective * 1e9
        values[f"leak_{code}_error_pct"] = error
        errors.append(error)
    values["rate_off_hz"] = off
    values["effective_error_pct"] = worst(errors)
    return values


def threshold(folder, settle_s=20e-6):
    """leak_threshold: spikes after the settling time, and how far VMEM stays below VTH."""
    path = folder / "leak_threshold.txt"
    table = sr.read_table(path)
    times = table["time"]
    if times[-1] < settle_s + 200e-6:
        raise sr.MeasurementError(f"{path}: the record ends at {times[-1]:.4g} s, before 200 us of watch")
    spike = sr.column(table, "v(spike)", path)
    high = max(sr.column(table, "v(vdd)", path))
    watched = [index for index, time in enumerate(times) if time >= settle_s]
    spikes = sr.rising_edges([times[i] for i in watched], [spike[i] for i in watched], threshold=high / 2)
    vmem = sr.column(table, "v(xdut.vmem)", path)
    vth = sr.column(table, "v(xdut.vth)", path)
    margin = min(vth[i] - vmem[i] for i in watched)
    return {"spikes": len(spikes),
            "vmem_max_mv": max(vmem[i] for i in watched) * 1e3,
            "margin_mv": margin * 1e3}


BENCHES = {"conversion": conversion, "calibration": calibration, "leak": leak, "threshold": threshold}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rates of the neuron with its modes set")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    return sr.report(f"modes {arguments.bench}", BENCHES[arguments.bench], [arguments.folder])


if __name__ == "__main__":
    sys.exit(main())
