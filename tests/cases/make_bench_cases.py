#------------------------------------------------------------------------------
# make_bench_cases.py   Writes startup, conversion and drift test tables
#------------------------------------------------------------------------------
"""Writes tests/cases/startup/, conversion*/ and drift*/, tables in the
form that the startup, conversion and drift benches write, with known
calibration times, codes and rates.

Run from the repository root: python3 tests/cases/make_bench_cases.py
The tables are committed with this script.
"""

from pathlib import Path

from case_tables import EDGE, HIGH, step, write, write_conversion

HERE  = Path(__file__).parent
WIDTH = 1.5e-9


def pulses(starts):
    """(time, level) corners of spikes that start rising at `starts`."""
    rows = []
    for start in starts:
        rows += [(start, 0.0), (start + EDGE, HIGH), (start + EDGE + WIDTH, HIGH), (start + 2 * EDGE + WIDTH, 0.0)]
    return rows


def train(start, period, count):
    return [start + k * period for k in range(count)]


#------------------------------------------------------------------------------
# Startup: release at 0.1 us, done at 15.1 us with code 22, then 1 uA 2 % fast
#------------------------------------------------------------------------------

done = 15.1e-6
spikes = train(0.2e-6, 0.5e-6, 30) + [done + 0.03e-6] + train(done + 0.83e-6, 1 / 1.02e6, 6)
code = 0b010110
columns = {
    "v(spike)":  pulses(sorted(s for s in spikes if s < done) + sorted(s for s in spikes if s > done)),
    "v(rst_a)":  step(0.1e-6),
    "v(done_a)": step(done),
    "v(fail_a)": [(0.0, 0.0)],
}
for bit in range(5, -1, -1):
    columns[f"v(code{bit}_d)"] = [(0.0, HIGH if bit == 5 else 0.0), (done, HIGH if code >> bit & 1 else 0.0)]
write(HERE / "startup" / "startup_1u.txt", columns, done + 8e-6)

#------------------------------------------------------------------------------
# Conversion: done at 15 us, then 5 uA -2 %, 1 uA +1 %, 10 uA +3 %, 100 nA -1 %
#------------------------------------------------------------------------------

def conversion(name, slow_periods):
    done = 15e-6
    plan = [(0.0, 21e-6, 1e-6, 1.0), (21.1e-6, 23e-6, 5e-6, 0.98), (23.1e-6, 30e-6, 1e-6, 1.01),
            (30.1e-6, 31e-6, 10e-6, 1.03), (31.1e-6, 31.1e-6 + sum(slow_periods) + 2e-6, 0.1e-6, None)]
    current, spikes = [], []
    for begin, end, level, gain in plan:
        current += [(begin, level), (end, level)]
        if gain is None:
            time = begin + 0.3e-6
            for period in slow_periods:
                spikes.append(time)
                time += period
            spikes.append(time)
        else:
            first = max(begin, done) + 0.02e-6
            spikes += [s for s in train(first, 1 / (gain * level * 1e12), 200) if s < end]
    write_conversion(HERE / name / "conversion.txt", pulses(spikes), done, current, plan[-1][1])


conversion("conversion", [1 / (0.99 * 0.1e6)] * 6)
conversion("conversion_settling", [1 / (0.99 * 0.1e6) * (1 + 0.01 * k) for k in range(6)])

#------------------------------------------------------------------------------
# Drift: calibration at each limit, then the held code at the other limit
#------------------------------------------------------------------------------

def code_columns(code, switch_at=None, stop=70e-6):
    """Bridged code bits: mid-scale until switch_at, then `code`, or `code`
    throughout."""
    columns = {}
    for bit in range(5, -1, -1):
        final = HIGH if code >> bit & 1 else 0.0
        if switch_at is None:
            columns[f"v(code{bit}_d)"] = [(0.0, final), (stop, final)]
        else:
            columns[f"v(code{bit}_d)"] = [(0.0, HIGH if bit == 5 else 0.0), (switch_at, final)]
    return columns


def drift_calibration(path, code, fail=False):
    done = 14e-6
    write(path, {
        "v(spike)":  pulses(train(0.3e-6, 0.5e-6, 27)),
        "v(rst_a)":  step(0.1e-6),
        "v(done_a)": step(done),
        "v(fail_a)": step(done) if fail else [(0.0, 0.0)],
        **code_columns(code, switch_at=done),
    }, 18e-6)


def drift_run(path, code, plan, gains):
    """Pixel levels of `plan` with rates off by `gains`."""
    current, spikes = [], []
    for (begin, end, level), gain in zip(plan, gains):
        current += [(begin, level), (end, level)]
        spikes += [s for s in train(begin + 0.4e-6, 1 / (gain * level * 1e12), 400) if s < end]
    write(path, {"v(spike)": pulses(spikes), **code_columns(code), "i(vpix)": current}, plan[-1][1])


def drift_case(name, cold, hot):
    """Each limit: (code found, code held, rate gains, FAIL at the end).
    The held code runs at 100 nA in one table, at 1 uA and 5 uA in another."""
    for limit, (found, held, gains, fail) in (("cold", cold), ("hot", hot)):
        drift_calibration(HERE / name / f"drift_cal_{limit}.txt", found, fail)
        drift_run(HERE / name / f"drift_run_{limit}.txt", held, [(0.0, 58e-6, 0.1e-6)], gains[:1])
        drift_run(HERE / name / f"drift_fast_{limit}.txt", held, [(0.0, 8e-6, 1e-6), (8.1e-6, 12e-6, 5e-6)],
                  gains[1:])


# worst in the second run and positive, then in the first run and negative
drift_case("drift",       (20, 20, (0.97, 1.02, 1.01), False),  (41, 41, (1.01, 0.975, 1.035), False))
drift_case("drift_first", (20, 20, (1.02, 0.965, 1.01), False), (41, 41, (1.01, 0.98, 1.03), False))

# calibration ending with FAIL, and a run whose held code is not the one found
drift_case("drift_fail",  (32, 32, (1.0, 1.0, 1.0), True),      (41, 41, (1.0, 1.0, 1.0), False))
drift_case("drift_code",  (20, 21, (1.0, 1.0, 1.0), False),     (41, 41, (1.0, 1.0, 1.0), False))
