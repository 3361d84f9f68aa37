#------------------------------------------------------------------------------
# make_spike_cases.py   Writes the spike-train test tables
#------------------------------------------------------------------------------
"""Writes tests/cases/spike_*.txt, known spike trains in wrdata form.

Run from the repository root: python3 tests/cases/make_spike_cases.py
The tables are committed with this script.
"""

from pathlib import Path

HERE  = Path(__file__).parent
HIGH  = 1.8
EDGE  = 0.1e-9
WIDTH = 1.5e-9


def train(starts, stop):
    """Rows (time, spike, done) of pulses that start rising at `starts`."""
    rows = [(0.0, 0.0)]
    for start in starts:
        rows += [(start, 0.0), (start + EDGE, HIGH), (start + EDGE + WIDTH, HIGH), (start + 2 * EDGE + WIDTH, 0.0)]
    rows.append((stop, 0.0))
    return rows


def write(name, rows, done_at=None):
    if done_at is not None:
        rows = sorted(rows + [(done_at, 0.0), (done_at + EDGE, 0.0)])
    lines = [" time            v(spike)        v(done)"]
    for time, spike in rows:
        done = HIGH if done_at is not None and time >= done_at + EDGE else 0.0
        lines.append(f" {time:.8e}  {spike:.8e}  {done:.8e}")
    (HERE / name).write_text("\n".join(lines) + "\n")


# 1 MHz: ten spikes 1 us apart, the first at 1 us
write("spike_1mhz.txt", train([1e-6 * k for k in range(1, 11)], 11e-6), done_at=0.5e-6)

# After done at 2 us the first period is 20 % short, then 0.5 us (2 MHz)
starts = [2.1e-6, 2.5e-6] + [2.5e-6 + 0.5e-6 * k for k in range(1, 8)]
write("spike_short_first.txt", train(starts, 7e-6), done_at=2e-6)

# Periods that still grow by 1 % each, as a neuron whose mirror is settling
starts, period, time = [], 1e-6, 1e-6
for _ in range(8):
    starts.append(time)
    time += period
    period *= 1.01
write("spike_drifting.txt", train(starts, time + 1e-6))

# A record with no spikes
write("spike_none.txt", [(0.0, 0.0), (5e-6, 0.0)])

# Damaged tables: a field that is no number, and a NaN
(HERE / "spike_garbled.txt").write_text(" time            v(spike)\n 0.0 0.0\n 1.0e-6 1.8x\n 2.0e-6 0.0\n")
(HERE / "spike_nan.txt").write_text(" time            v(spike)\n 0.0 0.0\n 1.0e-6 nan\n 2.0e-6 0.0\n")

# A transfer bench folder with known rates a run
TRANSFER = {
    "c32_1u":   0.95e6,       # 5 % slow
    "c32_2u":   1.90e6,
    "c32_5u":   4.85e6,
    "c32_100n": 0.0931e6,     # 2 % more charge a spike than at 2 uA
    "c0_2u":    2.50e6,       # 25 % above
    "c63_2u":   1.70e6,       # 15 % below
}
(HERE / "transfer").mkdir(exist_ok=True)
for run, rate in TRANSFER.items():
    starts = [0.3 / rate + k / rate for k in range(7)]
    write(f"transfer/transfer_{run}.txt", train(starts, starts[-1] + 0.5 / rate))
