#!/usr/bin/env python3
#------------------------------------------------------------------------------
# crossings.py   Block benches at the corner crossings, outside sign-off
#------------------------------------------------------------------------------
"""Runs block benches at process, supply, temperature and passive crossings
that the sign-off corners do not hold (skewed process, fast and hot at low
supply, passives against transistors), and holds each figure to the rows
that the bench's configuration applies at every corner.

A bench is named as BENCH (signoff/alkif.toml) or CONFIG:BENCH. The deck and
cells come from `signoff sim CONFIG BENCH --corner tt --schematic`. Each
crossing swaps the kit's corner files, the temperature and the supply in a
copy, runs ngspice in its own folder and then the bench's post script.

    python3 scripts/crossings.py synapse signoff/membrane.toml:membrane --jobs 2
"""

import argparse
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

# Benches in their configuration, those of other configurations last
BLOCKS = [
    "synapse",
    "input_select",
    "oneshot",
    "trim_dac",
    "bias",
    "signoff/membrane.toml:membrane",
    "signoff/comparator.toml:comparator",
]

# name                 process  temp   vdd    res/cap
CROSSINGS = [
    ("ss_cold",          "ss",   -40,   1.62,  "high"),
    ("ss_hot_low",       "ss",    85,   1.62,  "high"),
    ("ff_hot_low",       "ff",    85,   1.62,  "low"),
    ("ss_cold_rc_low",   "ss",   -40,   1.62,  "low"),
    ("ff_hot_rc_high",   "ff",    85,   1.98,  "high"),
    ("fs_cold_low",      "fs",   -40,   1.62,  "typical"),
    ("fs_cold_high",     "fs",   -40,   1.98,  "typical"),
    ("fs_hot_low",       "fs",    85,   1.62,  "typical"),
    ("fs_hot_high",      "fs",    85,   1.98,  "typical"),
    ("sf_cold_low",      "sf",   -40,   1.62,  "typical"),
    ("sf_cold_high",     "sf",   -40,   1.98,  "typical"),
    ("sf_hot_low",       "sf",    85,   1.62,  "typical"),
    ("sf_hot_high",      "sf",    85,   1.98,  "typical"),
]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*(?:\w+\.)*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NGSPICE_ERROR = re.compile(r"^(Error|ERROR)\b|[Ee]rror on line|Simulation interrupted|no simulations run", re.M)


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
    return [row for row in read_config(config)["spec"]
            if row.get("figure", "").startswith(bench + ".")
            and "corners" not in row and "samples" not in row]


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def typical_run(config, bench):
    run = subprocess.run(["signoff", "sim", config, bench, "--corner", "tt", "--schematic"], cwd=ROOT,
                         capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / "tt"
    if run.returncode or not (folder / "run.sp").is_file():
        raise CrossingError(f"signoff sim {config} {bench} failed: {(run.stdout + run.stderr).strip()[-400:]}")
    return folder


def rewrite(deck, process, temp, vdd, passives):
    rescap = "res_typical__cap_typical" if passives == "typical" else f"res_{passives}__cap_{passives}"
    fet = re.sub(r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice", deck)
    fet = re.sub(r"corners/tt(\.spice|/)", rf"corners/{process}\1", fet)
    fet = re.sub(r"parameters_res_\w+\.spice", f"parameters_res_{'nom' if passives == 'typical' else passives}.spice", fet)
    fet = re.sub(r"parameters_cap_\w+\.spice", f"parameters_cap_{'nom' if passives == 'typical' else passives}.spice", fet)
    fet = re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice", lambda m: f"rescap/{rescap}{m[1] or ''}.spice", fet)
    fet = re.sub(r"(?m)^\* run at .*$", f"* run at {process}, {vdd} V, {temp} C, res and cap {passives}", fet)
    fet = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", fet)
    return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", fet)


def check_rewrite(deck, text, process, temp, vdd):
    """Every swap must have found its line, or the run would be typical."""
    wanted = [f"parameters_fet_{process}.spice", f"corners/{process}.spice", f".temp {temp}", f".param vdd={vdd}"]
    missing = [word for word in wanted if word not in text]
    if missing:
        raise CrossingError(f"the typical deck has no line for {', '.join(missing)}")


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def run_crossing(source, deck, folder, crossing, post):
    name, process, temp, vdd, passives = crossing
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = rewrite(deck, process, temp, vdd, passives)
    check_rewrite(deck, text, process, temp, vdd)
    (folder / "run.sp").write_text(text)

    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = run.stdout
    (folder / "run.log").write_text(run.stdout + run.stderr)
    failed = bool(run.returncode) or bool(NGSPICE_ERROR.search(run.stdout + run.stderr))
    if post and not failed:
        result = subprocess.run(post, shell=True, cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        output += result.stdout
        (folder / "post.log").write_text(result.stdout + result.stderr)
        failed = bool(result.returncode)
    (folder / "figures.txt").write_text(output)
    values = {m[1]: float(m[2]) for m in map(FIGURE.match, output.split("\n")) if m}
    return values, failed


def judge(rows, values, failed):
    """Names of the rows missed, or that got no figure."""
    if failed:
        return ["run failed"]
    missed = []
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        value = values.get(figure)
        low, high = row.get("min"), row.get("max")
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            missed.append(row["name"] + (" (stretch)" if row.get("stretch") else ""))
    return missed


def run_bench(name, only, jobs):
    config, _, bench = name.rpartition(":")
    config = config or CONFIG
    entry = bench_entry(config, bench)
    rows = corner_rows(config, bench)
    source = typical_run(config, bench)
    deck = (source / "run.sp").read_text()
    chosen = [crossing for crossing in CROSSINGS if not only or crossing[0] in only]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda crossing: run_crossing(source, deck, OUTPUT / bench / crossing[0], crossing,
                                                              entry.get("post")), chosen))

    names = sorted({figure for values, _ in results for figure in values})
    lines = [f"{bench} ({config}), rows: {', '.join(row['name'] for row in rows) or 'none at every corner'}",
             "crossing".ljust(16) + "".join(figure[:18].rjust(19) for figure in names) + "  missed"]
    missed_any = False
    for crossing, (values, failed) in zip(chosen, results):
        missed = judge(rows, values, failed)
        missed_any |= bool([name for name in missed if "(stretch)" not in name])
        lines.append(crossing[0].ljust(16) + "".join(f"{values[figure]:.6g}".rjust(19) if figure in values else
                                                       "-".rjust(19) for figure in names)
                     + "  " + (", ".join(missed) or "none"))
    text = "\n".join(lines) + "\n"
    (OUTPUT / bench / "table.txt").write_text(text)
    return text, missed_any


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("benches", nargs="*", help="BENCH or CONFIG:BENCH; every block's bench by default")
    parser.add_argument("--only", nargs="*", help="names of crossings to run")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    arguments = parser.parse_args()

    OUTPUT.mkdir(parents=True, exist_ok=True)
    status = 0
    report = []
    for name in arguments.benches or BLOCKS:
        try:
            text, missed = run_bench(name, arguments.only, arguments.jobs)
        except CrossingError as error:
            text, missed = f"{name}: {error}\n", True
        print(text, flush=True)
        report.append(text)
        status |= missed
    (OUTPUT / "summary.txt").write_text("\n".join(report))
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())
