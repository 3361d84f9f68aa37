#!/usr/bin/env python3
#------------------------------------------------------------------------------
# crossings.py   One bench at the corner crossings, outside sign-off
#------------------------------------------------------------------------------
"""Runs one bench of signoff/alkif.toml at process, supply, temperature and
passive crossings that the sign-off corners do not hold (skewed process,
fast and hot at low supply, passives against transistors).

The deck and cells come from `signoff sim` at tt. Each crossing swaps the
kit's corner files, the temperature and the supply in a copy, runs ngspice
in its own folder and then the bench's post script, if it has one.

    python3 scripts/crossings.py synapse --post "python3 measure/mirror_error.py"
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name                 process  temp   vdd    res/cap
CROSSINGS = [
    ("ss_cold",          "ss",   -40,   1.62,  "high"),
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
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def typical_run(bench):
    subprocess.run(["signoff", "sim", "signoff/alkif.toml", bench, "--corner", "tt"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    folder = ROOT / "build" / "signoff" / f"alkif.sim.{bench}" / "spec" / bench / "tt"
    if not (folder / "run.sp").is_file():
        sys.exit(f"crossings: signoff sim left no run.sp in {folder}")
    return folder


def rewrite(deck, process, temp, vdd, passives):
    rescap = "res_typical__cap_typical" if passives == "typical" else f"res_{passives}__cap_{passives}"
    fet = re.sub(r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice", deck)
    fet = re.sub(r"corners/tt(\.spice|/)", rf"corners/{process}\1", fet)
    fet = re.sub(r"parameters_res_\w+\.spice", f"parameters_res_{'nom' if passives == 'typical' else passives}.spice", fet)
    fet = re.sub(r"parameters_cap_\w+\.spice", f"parameters_cap_{'nom' if passives == 'typical' else passives}.spice", fet)
    fet = re.sub(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice", lambda m: f"rescap/{rescap}{m[1] or ''}.spice", fet)
    fet = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", fet)
    return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", fet)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("bench")
    parser.add_argument("--post", help="post script, run from the root with SIGNOFF_DIR set")
    parser.add_argument("--only", nargs="*", help="names of crossings to run")
    arguments = parser.parse_args()

    source = typical_run(arguments.bench)
    deck = (source / "run.sp").read_text()
    results = {}
    for name, process, temp, vdd, passives in CROSSINGS:
        if arguments.only and name not in arguments.only:
            continue
        folder = ROOT / "build" / "crossings" / arguments.bench / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        shutil.copy(source / "cells.spice", folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(rewrite(deck, process, temp, vdd, passives))
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        output = run.stdout
        if arguments.post:
            post = subprocess.run(arguments.post, shell=True, cwd=ROOT, capture_output=True, text=True,
                                  env=dict(os.environ, SIGNOFF_DIR=str(folder)))
            output += post.stdout
            if post.returncode:
                output += "post_failed = 1\n"
        (folder / "figures.txt").write_text(output)
        results[name] = {m[1]: m[2] for m in map(FIGURE.match, output.split("\n")) if m}
        if run.returncode:
            results[name]["ngspice_failed"] = "1"

    names = sorted({figure for values in results.values() for figure in values})
    print("crossing".ljust(16) + "".join(name[:14].rjust(15) for name in names))
    for crossing, values in results.items():
        print(crossing.ljust(16) + "".join(values.get(name, "-")[:14].rjust(15) for name in names))


if __name__ == "__main__":
    main()
