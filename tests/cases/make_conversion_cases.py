#------------------------------------------------------------------------------
# make_conversion_cases.py   Conversion tables that settle after each step
#------------------------------------------------------------------------------
"""Writes tests/cases/conversion_steps/ and conversion_unsettled/, tables in
the form of the conversion bench with its pixel levels, in which every
level starts off its final rate and settles towards it.

Run from the repository root: python3 tests/cases/make_conversion_cases.py
The tables are committed with this script.
"""

from pathlib import Path

HERE  = Path(__file__).parent
HIGH  = 1.8
EDGE  = 0.1e-9
DONE  = 15e-6

# Spike widths take turns, so falling edges do not repeat the periods.
WIDTHS = (1.5e-9, 20e-9)


def pulses(starts):
    rows = []
    for index, start in enumerate(starts):
        width = WIDTHS[index % len(WIDTHS)]
        rows += [(start, 0.0), (start + EDGE, HIGH), (start + EDGE + width, HIGH), (start + 2 * EDGE + width, 0.0)]
    return rows


def step(at):
    return [(at, 0.0), (at + EDGE, HIGH)]


def level_at(corners, time):
    value = 0.0
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        if time > t1:
            value = v1
    return value


def write(path, columns, stop):
    times = sorted({0.0, stop} | {time for corners in columns.values() for time, _ in corners})
    lines = [" time  " + "  ".join(columns)]
    for time in times:
        lines.append(" " + "  ".join(f"{value:.12e}" for value in
                                     [time] + [level_at(corners, time) for corners in columns.values()]))
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def settling(begin, end, period, offset, ratio):
    """Spikes from `begin` to `end` whose k-th period is
    period * (1 + offset * ratio**k)."""
    spikes, time, index = [], begin, 0
    while time < end:
        spikes.append(time)
        time += period * (1 + offset * ratio ** index)
        index += 1
    return spikes


#------------------------------------------------------------------------------
# Levels of the conversion bench
#------------------------------------------------------------------------------

# begin, end, current, final rate error %, first period offset, decay a period
STEPS = [
    (0.0,     21e-6,  1e-6,    0.5,  -0.12, 0.01),
    (21.1e-6, 23e-6,  5e-6,   -2.0,  -0.10, 0.10),
    (23.1e-6, 30e-6,  1e-6,    1.5,  -0.15, 0.02),
    (30.1e-6, 34e-6,  10e-6,   3.0,   0.10, 0.70),
    (34.1e-6, 104e-6, 0.1e-6, -1.0,  -0.30, 0.1),
]


def conversion(name, steps):
    current, spikes = [], []
    for begin, end, level, error, offset, ratio in steps:
        current += [(begin, level), (end, level)]
        period = 1 / (level * 1e12 * (1 + error / 100))
        first = max(begin, DONE) + 0.02e-6
        spikes += settling(first, end, period, offset, ratio)
    write(HERE / name / "conversion.txt", {
        "v(spike)":  pulses(spikes),
        "v(rst_a)":  step(0.1e-6),
        "v(done_a)": step(DONE),
        "v(fail_a)": [(0.0, 0.0)],
        "i(vpix)":   current,
    }, steps[-1][1])


conversion("conversion_steps", STEPS)

# 5 uA still settling when the level ends
conversion("conversion_unsettled", [STEPS[0], (21.1e-6, 23e-6, 5e-6, -2.0, -0.10, 0.9)] + STEPS[2:])
