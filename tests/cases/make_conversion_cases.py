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

from case_tables import pulses, write_conversion

HERE  = Path(__file__).parent
DONE  = 15e-6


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
    write_conversion(HERE / name / "conversion.txt", pulses(spikes), DONE, current, steps[-1][1], digits=12)


conversion("conversion_steps", STEPS)

# 5 uA still settling when the level ends
conversion("conversion_unsettled", [STEPS[0], (21.1e-6, 23e-6, 5e-6, -2.0, -0.10, 0.9)] + STEPS[2:])
