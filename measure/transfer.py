#------------------------------------------------------------------------------
# transfer.py   Figures of the transfer bench
#------------------------------------------------------------------------------
"""Untrimmed rate error, trim reach and flatness of the charge per spike.

Reads the transfer_*.txt tables that benches/transfer.sp writes into
$SIGNOFF_DIR (or the folder given) and prints `name = value` lines.
"""

import sys
from pathlib import Path

from measure import spike_rate as sr

CAL_RATE_HZ = 2e6             # 2 uA at 1 MHz/uA
AGREE_PCT   = 0.5             # successive periods of a fixed current and code

# run name      current   skip  periods
RUNS = {
    "c32_1u":   (1e-6,    1,    4),
    "c32_2u":   (2e-6,    1,    4),
    "c32_5u":   (5e-6,    1,    4),
    "c32_100n": (0.1e-6,  1,    2),
    "c0_2u":    (2e-6,    1,    4),
    "c63_2u":   (2e-6,    1,    4),
}


def rates(folder):
    found = {}
    for name, (current, skip, periods) in RUNS.items():
        path = Path(folder) / f"transfer_{name}.txt"
        table = sr.read_table(path)
        edges = sr.rising_edges(table["time"], sr.column(table, "v(spike)", path))
        found[name] = sr.spike_rate(edges, after=0.0, skip=skip, periods=periods, agree_pct=AGREE_PCT)
    return found


def figures(found):
    charge = {name: sr.charge_per_spike(found[name], RUNS[name][0]) for name in found}
    reference = charge["c32_2u"]
    return {
        "rate_100n_mid_hz":  found["c32_100n"],
        "rate_1u_mid_hz":    found["c32_1u"],
        "rate_5u_mid_hz":    found["c32_5u"],
        "error_1u_mid_pct":  sr.rate_error_pct(found["c32_1u"], 1e-6),
        "reach_below_pct":   (1 - found["c63_2u"] / CAL_RATE_HZ) * 100,
        "reach_above_pct":   (found["c0_2u"] / CAL_RATE_HZ - 1) * 100,
        "q_2u_pc":           reference * 1e12,
        "q_flat_100n_pct":   (charge["c32_100n"] / reference - 1) * 100,
        "q_flat_1u_pct":     (charge["c32_1u"] / reference - 1) * 100,
        "q_flat_5u_pct":     (charge["c32_5u"] / reference - 1) * 100,
    }


def main(argv=None):
    return sr.report("transfer", lambda folder: figures(rates(folder)), sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
