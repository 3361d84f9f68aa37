#------------------------------------------------------------------------------
# make_mode_cases.py   Tables of the neuron with its modes set
#------------------------------------------------------------------------------
"""Writes tests/cases/modes/, tables in the form of the weight_conversion,
mode_calibration, leak_rate and leak_threshold benches, with known errors.

Run from the repository root: python3 tests/cases/make_mode_cases.py
The tables are committed with this script.
"""

from pathlib import Path

from case_tables import EDGE, HIGH, pulses, step, write

HERE = Path(__file__).parent / "modes"
HERE.mkdir(exist_ok=True)
DONE = 15e-6

CONFIG = ["v(cfg_w1)", "v(cfg_w0)", "v(cfg_l2)", "v(cfg_l1)", "v(cfg_l0)"]
LINES  = ["v(weight1_d)", "v(weight0_d)", "v(leak2_d)", "v(leak1_d)", "v(leak0_d)"]


def spikes(begin, end, rate, first_short=0.3):
    """Spikes at `rate` from begin to end, the first period first_short short."""
    period = 1 / rate
    times, time = [], begin + 0.05e-6
    times.append(time)
    time += period * (1 - first_short)
    while time < end:
        times.append(time)
        time += period
    return times


def mode_columns(names, pieces):
    """pieces: [(from, WEIGHT, LEAK)]; five lines, each switching with an edge."""
    columns = {name: [] for name in names}
    for begin, weight, leak in pieces:
        bits = [(weight >> 1) & 1, weight & 1, (leak >> 2) & 1, (leak >> 1) & 1, leak & 1]
        for name, bit in zip(names, bits):
            before = columns[name][-1][1] if columns[name] else bit * HIGH
            columns[name] += [(begin, before), (begin + EDGE, bit * HIGH)]
    return columns


def rate(current, weight, leak, error_pct):
    return ((weight + 1) / 2 * current - leak * 10e-9) * 1e12 * (1 + error_pct / 100)


#------------------------------------------------------------------------------
# weight_conversion: w = 1 at 2.5 uA, w = 2 at 2.5 uA and 5 uA, w = 0.5 at 100 nA
#------------------------------------------------------------------------------

def weight_conversion(name, half_pct, double_pct, ten_pct, stop=115e-6):
    levels = [(0.0, 27e-6, 2.5e-6, 1, 0.0), (27e-6, 30e-6, 2.5e-6, 3, double_pct),
              (30.1e-6, 33e-6, 5e-6, 3, ten_pct), (33.1e-6, stop, 0.1e-6, 0, half_pct)]
    current, times = [], []
    for begin, end, level, weight, error in levels:
        current += [(begin, level), (end, level)]
        times += spikes(max(begin, DONE), end, rate(level, weight, 0, error))
    columns = {"v(spike)": pulses(times), "v(rst_a)": step(0.1e-6), "v(done_a)": step(DONE),
               "v(fail_a)": [(0.0, 0.0)], "i(vpix)": current}
    columns.update(mode_columns(CONFIG, [(0.0, 1, 0), (27e-6, 3, 0), (33.1e-6, 0, 0)]))
    write(HERE / name / "weight_conversion.txt", columns, stop, digits=12)


weight_conversion("weight_conversion", half_pct=3.0, double_pct=-1.5, ten_pct=-3.5)
weight_conversion("weight_conversion_double_worst", half_pct=1.0, double_pct=-2.5, ten_pct=0.5)

# the slow level ends before its fourth spike
weight_conversion("weight_conversion_short", half_pct=3.0, double_pct=-1.5, ten_pct=-3.5, stop=85e-6)


#------------------------------------------------------------------------------
# mode_calibration: WEIGHT 11 and LEAK 111 from the start, 1 uA
#------------------------------------------------------------------------------

def mode_calibration(name, error_pct, fail=False, config=(3, 7)):
    stop = 24e-6
    times = spikes(0.5e-6, DONE, 2e6) + spikes(DONE, stop, rate(1e-6, 3, 7, error_pct))
    columns = {"v(spike)": pulses(times), "v(rst_a)": step(0.1e-6), "v(done_a)": step(DONE),
               "v(fail_a)": step(DONE) if fail else [(0.0, 0.0)], "i(vpix)": [(0.0, 1e-6), (stop, 1e-6)]}
    columns.update(mode_columns(CONFIG, [(0.0,) + config]))
    write(HERE / name / "mode_calibration.txt", columns, stop, digits=12)


mode_calibration("mode_calibration", error_pct=-2.0)
mode_calibration("mode_calibration_fail", error_pct=-2.0, fail=True)

# the same spikes, with the configuration read as weight 1 and the leak off
mode_calibration("mode_calibration_unit", error_pct=-2.0, config=(1, 0))


#------------------------------------------------------------------------------
# leak_rate: 1 uA at weight 1 with LEAK 0, 1 and 7
#------------------------------------------------------------------------------

def leak_rate(name, leak_1_na, leak_7_na, slow_edge=False, stuck=False):
    stop = 21e-6
    off = 1e6 * 0.99
    pieces = [(0.0, 7e-6, 0, 0.0), (7e-6, 14e-6, 1, leak_1_na), (14e-6, stop, 7, leak_7_na)]
    times = []
    for begin, end, leak, effective_na in pieces:
        times += spikes(begin, end, off * (1 - effective_na * 1e-9 / 1e-6))
    columns = {"v(spike)": pulses(times), "i(vpix)": [(0.0, 1e-6), (stop, 1e-6)]}
    columns.update(mode_columns(LINES, [(begin, 1, leak) for begin, _, leak, _ in pieces]))
    if slow_edge:
        # LEAK0 rises through 100 ns, as the bench's source does
        columns["v(leak0_d)"] = [(0.0, 0.0), (7e-6, 0.0), (7.1e-6, HIGH)]
    if stuck:
        # and then hangs at mid-rail for 0.9 us
        columns["v(leak0_d)"] += [(10e-6, HIGH), (10.1e-6, HIGH / 2), (11e-6, HIGH / 2), (11.1e-6, HIGH)]
    write(HERE / name / "leak_rate.txt", columns, stop, digits=12)


leak_rate("leak_rate", leak_1_na=12.0, leak_7_na=63.0)
leak_rate("leak_rate_seven_worst", leak_1_na=9.5, leak_7_na=80.5)
leak_rate("leak_rate_slow_edge", leak_1_na=12.0, leak_7_na=63.0, slow_edge=True)
leak_rate("leak_rate_stuck", leak_1_na=12.0, leak_7_na=63.0, slow_edge=True, stuck=True)


#------------------------------------------------------------------------------
# leak_threshold: 50 nA in, LEAK 7, VMEM resting below VTH
#------------------------------------------------------------------------------

def leak_threshold(name, spike_times, stop=221e-6):
    columns = {"v(spike)": pulses(spike_times) or [(0.0, 0.0)], "v(vdd)": [(0.0, HIGH), (stop, HIGH)],
               "v(xdut.vmem)": [(0.0, 0.0), (5e-6, 0.061), (stop, 0.062)],
               "v(xdut.vth)": [(0.0, 0.5), (stop, 0.5)]}
    write(HERE / name / "leak_threshold.txt", columns, stop, digits=12)


leak_threshold("leak_threshold", [])
leak_threshold("leak_threshold_spike", [150e-6])
leak_threshold("leak_threshold_short", [], stop=150e-6)
