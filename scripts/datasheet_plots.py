#!/usr/bin/env python3
#------------------------------------------------------------------------------
# datasheet_plots.py   Plots of the datasheet from sign-off run tables
#------------------------------------------------------------------------------
"""Writes the datasheet's three plots from the tables of a sign-off run.

    python3 scripts/datasheet_plots.py [--run build/signoff/alkif]
                                       [--step build/step/tt] [--out doc]

--run is the folder of `signoff run signoff/alkif.toml` (its spec/ tables),
--step the folder of `make step`. Needs matplotlib.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import mirror_error                  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
POINTS  = {"conversion_100n": 100e-9, "conversion_1u": 1e-6, "conversion_5u": 5e-6, "conversion_10u": 10e-6}
SIZE    = (6.4, 4.2)


class PlotError(Exception):
    pass


#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

def numbers(path, width):
    """Rows of `width` numbers from a text table; '#' lines and one header
    line of names are passed over."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if rows:
                raise PlotError(f"{path}:{number}: not a number in {line!r}") from None
            continue
        if len(values) != width:
            raise PlotError(f"{path}:{number}: {len(values)} columns where {width} are read")
        rows.append(values)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def row_values(run):
    """{(row, corner): [values]} from the run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    found = {}
    try:
        with open(path) as handle:
            for record in csv.DictReader(handle):
                found.setdefault((record["row"], record["where"]), []).append(float(record["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    return found


#------------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------------

# Model transfer columns of the modes, at tt: column, label, line style
MODE_CURVES = ((3, "w = 0.5", ":"), (4, "w = 1.5", "-."), (5, "w = 2", "--"), (6, "w = 1, LEAK = 7", (0, (1, 3))))


def transfer(run, out):
    values = row_values(run)
    figure, (rate_axes, error_axes) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in CORNERS:
        rows = numbers(Path(run) / "spec" / "model" / corner / "model_transfer.txt", 7)
        currents = [row[0] for row in rows]
        trimmed = [row[2] for row in rows]
        rate_axes.loglog(currents, [rate / 1e6 for rate in trimmed], color=COLOURS[corner], label=f"model, {corner}")
        if corner == "tt":
            for index, label, style in MODE_CURVES:
                firing = [(current, row[index]) for current, row in zip(currents, rows) if row[index] > 0]
                rate_axes.loglog([point[0] for point in firing], [point[1] / 1e6 for point in firing],
                                 linestyle=style, color="black", linewidth=0.9, label=f"model, tt, {label}")
        error_axes.semilogx(currents, [(rate / (current * 1e12) - 1) * 100 for current, rate in zip(currents, trimmed)],
                            color=COLOURS[corner])
        for row, current in POINTS.items():
            for error in values.get((row, corner), []):
                rate_axes.plot(current, current * 1e6 * (1 + error / 100), "o", color=COLOURS[corner], markersize=4)
                error_axes.plot(current, error, "o", color=COLOURS[corner], markersize=4)
    rate_axes.plot([], [], "o", color="grey", markersize=4, label="transistors, extracted core")
    rate_axes.set_ylabel("spike rate (MHz)")
    rate_axes.legend(fontsize=8)
    rate_axes.grid(True, which="both", alpha=0.3)
    for limit in (-4, 4):
        error_axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    error_axes.set_xlabel("pixel current (A)")
    error_axes.set_ylabel("rate error after trim (%)")
    error_axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "transfer_curve.png", dpi=100)
    plt.close(figure)


def mirror(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = mirror_error.read_table(Path(run) / "spec" / "synapse" / corner / mirror_error.DEFAULT_TABLE)
        for level, style in ((0.0, ":"), (0.35, "-"), (0.7, "--")):
            chosen = sorted((row[2], (row[3] / row[2] - 1) * 100)
                            for row in rows if abs(row[1] - level) < mirror_error.LEVEL_TOLERANCE)
            if not chosen:
                raise PlotError(f"synapse table at {corner} has no rows at {level} V")
            axes.semilogx([point[0] for point in chosen], [point[1] for point in chosen], style,
                          color=COLOURS[corner], label=f"{corner}, {level} V")
    for limit in (-3, 3):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("mirror error (%)")
    axes.legend(fontsize=7, ncol=3)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "mirror_error.png", dpi=100)
    plt.close(figure)


def step(folder, out):
    rows = numbers(Path(folder) / "spec" / "step" / "tt" / "step_periods.txt", 5)
    figure, axes = plt.subplots(figsize=SIZE)
    for level, marker in ((5e-6, "o"), (1e-7, "s")):
        chosen = [row for row in rows if abs(row[0] - level) < 0.01 * level]
        if not chosen:
            raise PlotError(f"no periods after the step to {level} A")
        axes.semilogy([row[1] for row in chosen], [row[3] * level * 1e12 for row in chosen], marker + "-",
                      label=f"after the step to {level * 1e6:g} uA")
    axes.axhline(1, color="grey", linewidth=0.8)
    axes.set_xticks(sorted({int(row[1]) for row in rows}))
    axes.set_xlabel("period after the step (period 1 spans it)")
    axes.set_ylabel("period / nominal period at 1 MHz/uA")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "step_response.png", dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "alkif"))
    parser.add_argument("--step", default=str(ROOT / "build" / "step" / "tt"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        transfer(args.run, out)
        mirror(args.run, out)
        step(args.step, out)
    except (PlotError, mirror_error.MeasurementError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
