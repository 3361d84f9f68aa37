#------------------------------------------------------------------------------
# mirror_cases.py   Writes the mirror-error test tables
#------------------------------------------------------------------------------
"""Writes tests/cases/mirror_*.txt, known synapse tables in wrdata form.

Run from the repository root: python3 tests/cases/mirror_cases.py
The tables are committed with this script.
"""

from pathlib import Path

HERE     = Path(__file__).parent
HEADER   = " i-sweep         v_out           i_in            i_out           v_in            v_source        v_drain1        v_drain2"
CURRENTS = (30e-9, 100e-9, 1e-6, 2e-6, 5e-6, 10e-6)
LEVELS   = (0.0, 0.35, 0.65, 0.7)


def table(gains=None, inputs=None, drains=None):
    """Rows in file order. gains, inputs and drains map (current, level) to a
    gain, an IN voltage and a (drain1, drain2) pair; the rest are defaults."""
    gains, inputs, drains = gains or {}, inputs or {}, drains or {}
    rows = []
    for level in LEVELS:
        for current in CURRENTS:
            key = (current, level)
            gain = gains.get(key, 1.0)
            drain1, drain2 = drains.get(key, (1.6, 1.6))
            rows.append([current, level, current, gain * current, inputs.get(key, 0.9), 1.8, drain1, drain2])
    return rows


def write(name, rows, header_every=len(CURRENTS)):
    lines = []
    for index, row in enumerate(rows):
        if index % header_every == 0:
            lines.append(HEADER)
        lines.append(" " + "  ".join(f"{value:.8e}" if isinstance(value, float) else str(value) for value in row))
    (HERE / name).write_text("\n".join(lines) + "\n")


# Ideal mirror with known headroom: least V_SD 100 mV (MP1 at 5 uA), IN 0.55 V at 10 uA and 0.7 V
write("mirror_ideal.txt", table(
    inputs={(10e-6, 0.7): 0.55, (10e-6, 0.0): 0.60},
    drains={(5e-6, 0.35): (1.7, 1.6), (30e-9, 0.0): (1.6, 1.68)}))

# Worst error of 2 % in magnitude, with the larger value first or last in the file
for name, first, last in (("mirror_plus2_first.txt", 1.02, 0.99), ("mirror_minus1_first.txt", 0.99, 1.02),
                          ("mirror_minus2_first.txt", 0.98, 1.01), ("mirror_plus1_first.txt", 1.01, 0.98)):
    write(name, table(gains={(100e-9, 0.0): first, (10e-6, 0.7): last}))

# 2.5 % at 30 nA only counts in the low range
write("mirror_30n.txt", table(gains={(30e-9, 0.35): 1.025}))

# Output current with the wrong sign, or twice the input
write("mirror_sign_flip.txt", table(gains={(current, level): -1.0 for current in CURRENTS for level in LEVELS}))
write("mirror_double.txt", table(gains={(current, level): 2.0 for current in CURRENTS for level in LEVELS}))

# Gain ratios: +1 % at 100 nA (OUT 0), -0.8 % at 5 uA (OUT 0.35), +0.3 % at 1 uA (OUT 0.35);
# the 0.7 V level lies beyond the ratio range and must not count
write("mirror_gain.txt", table(gains={
    (100e-9, 0.0): 1.01, (100e-9, 0.35): 0.996, (100e-9, 0.7): 0.95,
    (2e-6, 0.35): 1.002, (1e-6, 0.35): 1.002 * 1.003, (5e-6, 0.35): 1.002 * 0.992,
    (5e-6, 0.7): 1.05}))

# Broken tables
rows = table()
rows[7][3] = "abc"
write("mirror_garbled.txt", rows)

rows = table()
rows[9] = rows[9][:7]
write("mirror_short.txt", rows)

rows = [row for row in table() if not (row[0] == 5e-6 and row[1] == 0.35)]
write("mirror_missing_point.txt", rows)

rows = table()
rows[4][4] = float("nan")
write("mirror_nan.txt", rows)

rows = table()
rows[3][2] = 0.0
write("mirror_zero_input.txt", rows)

(HERE / "mirror_empty.txt").write_text(HEADER + "\n")
