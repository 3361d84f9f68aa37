#!/usr/bin/env python3
#------------------------------------------------------------------------------
# crossings.py   Block benches at the corner crossings, outside sign-off
#------------------------------------------------------------------------------
"""Runs block benches at process, supply, temperature and passive crossings
that the sign-off corners do not hold, and holds each figure to the rows that
the bench's configuration applies at every corner.

A bench is named as BENCH (signoff/alkif.toml) or CONFIG:BENCH. The deck and
cells come from `signoff sim CONFIG BENCH --corner tt --schematic`. Each
crossing swaps the kit's corner files, the temperature and the supply in a
copy, runs ngspice in its own folder and then the bench's post script.

    python3 scripts/crossings.py synapse signoff/membrane.toml:membrane --jobs 2
"""

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/alkif.toml"
OUTPUT  = ROOT / "build" / "crossings"

# The comparator runs last, from its own configuration once that exists,
# because its sizes are the most likely to change while the others run.
COMPARATOR = "signoff/comparator.toml:comparator" if (ROOT / "signoff/comparator.toml").is_file() else "comparator"
BLOCKS = [
    "synapse",
    "input_select",
    "oneshot",
    "trim_dac",
    "bias",
    "signoff/membrane.toml:membrane",
    "transfer",
    COMPARATOR,
]

# The first crossing repeats the sign-off ss_cold corner, so that its figures
# can be checked against signoff's own.
# name                 process  temp   vdd    res/cap
TYPICAL = ("tt",               "tt",    27,   1.8,   "typical")
CROSSINGS = [
    ("ss_cold",          "ss",   -40,   1.62,  "high"),
    ("ss_cold_rc_low",   "ss",   -40,   1.62,  "low"),
    ("ss_hot_low",       "ss",    85,   1.62,  "high"),
    ("ff_hot_low",       "ff",    85,   1.62,  "low"),
    ("ff_hot_rc_high",   "ff",    85,   1.98,  "high"),
    ("sf_cold_low",      "sf",   -40,   1.62,  "typical"),
    ("sf_cold_high",     "sf",   -40,   1.98,  "typical"),
    ("sf_hot_low",       "sf",    85,   1.62,  "typical"),
    ("sf_hot_high",      "sf",    85,   1.98,  "typical"),
    ("fs_cold_low",      "fs",   -40,   1.62,  "typical"),
    ("fs_cold_high",     "fs",   -40,   1.98,  "typical"),
    ("fs_hot_low",       "fs",    85,   1.62,  "typical"),
    ("fs_hot_high",      "fs",    85,   1.98,  "typical"),
]

# Figures shown beside those of the rows
SHOWN = {
    "synapse":      ["vsd_min_mv", "bias_sat_margin_mv", "gain_ratio_100n_pct", "in_10u_v"],
    "input_select": [],
    "oneshot":      ["td_2u_ns", "oneshot_supply_ua"],
    "trim_dac":     ["vth_code0_v", "vth_code63_v", "error_worst_mv", "settle_ns"],
    "bias":         ["vbp_v", "vbn_v"],
    "membrane":     ["rst_width_ns"],
    "transfer":     ["error_1u_mid_pct", "q_flat_100n_pct", "q_flat_1u_pct", "q_flat_5u_pct"],
    "comparator":   ["lag_ns", "delay_2u_500m_ns", "delay_100n_621m_ns", "offset_500m_mv", "tail_margin_621m_mv", "supply_ua"],
}

FIGURE = re.compile(r"^\s*(?:\w+\.)*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+(?:at|from|to)=\s*\S+)*\s*$")
NGSPICE_ERROR = re.compile(r"^(Error|ERROR)\b|[Ee]rror on line|Simulation interrupted|no simulations run|failed!", re.M)


class CrossingError(Exception):
    pass


#------------------------------------------------------------------------------
# Configuration
#------------------------------------------------------------------------------

def read_config(path):
    """The configuration with its included files, as one dict of lists."""
    merged = {"bench": [], "spec": []}
    pending = [ROOT / path]
    while pending:
        try:
            data = tomllib.loads(pending.pop().read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read {path}: {error}") from None
        includes = data.get("include", [])
        pending += [ROOT / name for name in ([includes] if isinstance(includes, str) else includes)]
        merged["bench"] += data.get("bench", [])
        merged["spec"] += data.get("spec", [])
    return merged


def bench_entry(config, bench):
    for entry in read_config(config)["bench"]:
        if entry.get("name") == bench:
            if "deck" not in entry:
                raise CrossingError(f"{config}: bench {bench} is a command bench, which crossings cannot rewrite")
            return entry
    raise CrossingError(f"{config}: no bench {bench}")


def corner_rows(config, bench):
    """Rows on the bench that hold at every corner: no corner list, no samples."""
    rows = [row for row in read_config(config)["spec"]
            if row.get("figure", "").startswith(bench + ".")
            and "corners" not in row and "samples" not in row]
    for row in rows:
        if "at" in row:
            raise CrossingError(f"{config}: row {row['name']} sweeps 'at', which crossings cannot run")
    return rows


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def typical_deck(config, bench):
    """The typical folder's deck, cells and .spiceinit, copied before another run empties it."""
    run = subprocess.run(["signoff", "sim", config, bench, "--corner", "tt", "--schematic"], cwd=ROOT,
                         capture_output=True, text=True)
    base = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}"
    folder = base / "spec" / bench / "tt"
    if run.returncode or not (folder / "run.sp").is_file():
        raise CrossingError(f"signoff sim {config} {bench} failed: {(run.stdout + run.stderr).strip()[-400:]}")

    source = OUTPUT / bench / "deck"
    shutil.rmtree(source, ignore_errors=True)
    source.mkdir(parents=True)
    for path in (folder / "run.sp", folder / "cells.spice", base / "spice" / ".spiceinit"):
        shutil.copy(path, source)
    if not re.search(r"(?m)^set num_threads=1$", (source / ".spiceinit").read_text()):
        raise CrossingError(f"{bench}: signoff's .spiceinit does not hold ngspice to one thread")
    return source


def rewrite(deck, process, temp, vdd, passives):
    level = "nom" if passives == "typical" else passives
    rescap = "res_typical__cap_typical" if passives == "typical" else f"res_{passives}__cap_{passives}"
    text = re.sub(r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice", deck)
    text = re.sub(r"corners/tt(\.spice|/)", rf"corners/{process}\1", text)
    text = re.sub(r"parameters_res_\w+\.spice", f"parameters_res_{level}.spice", text)
    text = re.sub(r"parameters_cap_\w+\.spice", f"parameters_cap_{level}.spice", text)
    text = re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice", lambda m: f"rescap/{rescap}{m[1] or ''}.spice", text)
    text = re.sub(r"(?m)^\* run at .*$", f"* run at {process}, {vdd} V, {temp} C, res and cap {passives}", text)
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)


def check_rewrite(text, process, temp, vdd, passives):
    """Every swap must have found its line, or the run would be typical."""
    level = "nom" if passives == "typical" else passives
    rescap = "res_typical__cap_typical" if passives == "typical" else f"res_{passives}__cap_{passives}"
    wanted = [f"parameters_fet_{process}.spice", f"corners/{process}.spice", f"parameters_res_{level}.spice",
              f"parameters_cap_{level}.spice", f"rescap/{rescap}.spice", f".temp {temp}", f".param vdd={vdd}"]
    missing = [word for word in wanted if word not in text]
    if missing:
        raise CrossingError(f"the typical deck has no line for {', '.join(missing)}")


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def run_crossing(source, crossing, post):
    name, process, temp, vdd, passives = crossing
    folder = source.parent / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for file in ("cells.spice", ".spiceinit"):
        shutil.copy(source / file, folder)
    text = rewrite((source / "run.sp").read_text(), process, temp, vdd, passives)
    check_rewrite(text, process, temp, vdd, passives)
    (folder / "run.sp").write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    output = run.stdout
    (folder / "run.log").write_text(run.stdout + run.stderr)
    failed = bool(run.returncode) or bool(NGSPICE_ERROR.search(run.stdout + run.stderr))
    if post and not failed:
        result = subprocess.run(post, shell=True, cwd=ROOT, capture_output=True, text=True, env=environment)
        output += result.stdout
        (folder / "post.log").write_text(result.stdout + result.stderr)
        failed = bool(result.returncode)
    (folder / "figures.txt").write_text(output)
    values = {m[1]: float(m[2]) for m in map(FIGURE.match, output.split("\n")) if m}
    return values, failed


def judge(rows, typical, values, failed):
    """Rows missed or without a figure, and figures that the typical run has and this one lacks."""
    if failed:
        return ["run failed"]
    missed = [f"no {figure}" for figure in typical if figure not in values]
    for row in rows:
        value = values.get(row["figure"].split(".", 1)[1])
        low, high = row.get("min"), row.get("max")
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            missed.append(row["name"] + (" (stretch)" if row.get("stretch") else ""))
    return missed


#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

def number(value):
    return "-" if value is None else f"{value:.4g}"


def table(columns, lines):
    """A simple reStructuredText table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(columns, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def row(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, row(columns), rule, *map(row, lines), rule]) + "\n"


def run_bench(name, only, jobs):
    config, _, bench = name.rpartition(":")
    config = config or CONFIG
    entry = bench_entry(config, bench)
    rows = corner_rows(config, bench)
    source = typical_deck(config, bench)
    chosen = [TYPICAL] + [crossing for crossing in CROSSINGS if not only or crossing[0] in only]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda crossing: run_crossing(source, crossing, entry.get("post")), chosen))

    # The typical run names the figures that every crossing must print
    typical, typical_failed = results[0]
    if typical_failed or not typical:
        raise CrossingError(f"the run at tt failed or printed no figure, in {source.parent / 'tt'}")
    figures = [row["figure"].split(".", 1)[1] for row in rows]
    figures += [figure for figure in SHOWN.get(bench, []) if figure not in figures]
    lines = []
    missed_any = False
    for crossing, (values, failed) in zip(chosen, results):
        missed = judge(rows, typical, values, failed)
        missed_any |= any("(stretch)" not in item for item in missed)
        lines.append([crossing[0], *(number(values.get(figure)) for figure in figures),
                      ", ".join(missed) or ("met" if rows else "ran")])
    heading = f"{bench} ({config}), rows: {', '.join(row['name'] for row in rows) or 'none at every corner'}\n"
    text = heading + table(["crossing", *figures, "rows"], lines)
    (OUTPUT / bench / "table.rst").write_text(text)
    return text, missed_any


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("benches", nargs="*", help="BENCH or CONFIG:BENCH; every block's bench by default")
    parser.add_argument("--only", nargs="*", help="names of crossings to run")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    arguments = parser.parse_args()
    unknown = set(arguments.only or []) - {crossing[0] for crossing in CROSSINGS}
    if unknown:
        parser.error(f"no crossing {', '.join(sorted(unknown))}")

    OUTPUT.mkdir(parents=True, exist_ok=True)
    status = 0
    report = [f"Crossings of {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, schematic\n"]
    for name in arguments.benches or BLOCKS:
        try:
            text, missed = run_bench(name, arguments.only, arguments.jobs)
        except Exception as error:
            text, missed = f"{name}: {type(error).__name__}: {error}\n", True
        print(text, flush=True)
        report.append(text)
        status |= missed
    (OUTPUT / "summary.rst").write_text("\n".join(report))
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())
