#!/usr/bin/env python3
#------------------------------------------------------------------------------
# synapse_skew.py   Synapse bench at the kit's skewed process corners
#------------------------------------------------------------------------------
"""Runs benches/synapse.sp at sf and fs, -40 and 85 C, 1.62 and 1.98 V.

The self-bias sets the mirror V_SD from the bias nfet's V_GS less the
cascode's V_SG, so it moves with NMOS against PMOS threshold, which the
sign-off corners move together. The models and netlist come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and each run has its own folder under
$SIGNOFF_DIR.
"""

import itertools
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

from crossings import rewrite                     # noqa: E402
from measure import mirror_error                  # noqa: E402

PROCESSES    = ("sf", "fs")
TEMPERATURES = (-40, 85)
SUPPLIES     = (1.62, 1.98)

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def deck(header, netlist, process, temp, vdd):
    bench = (ROOT / "benches" / "synapse.sp").read_text().split("\n", 1)
    return (f"{bench[0]} at {process}, {temp} C, {vdd} V\n"
            + rewrite(header, process, temp, vdd, "typical")
            + f"\n.include {netlist}\n" + bench[1])


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise RuntimeError(f"ngspice failed in {folder}")
    return mirror_error.figures(mirror_error.read_table(folder / mirror_error.DEFAULT_TABLE))


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    base = Path(os.environ["SIGNOFF_DIR"])

    source_drain, errors = [], []
    for process, temp, vdd in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES):
        name = f"{process}_{'cold' if temp < 0 else 'hot'}_{'low' if vdd < 1.8 else 'high'}"
        try:
            found = run(base / name, deck(header, netlist, process, temp, vdd))
        except (RuntimeError, mirror_error.MeasurementError) as error:
            print(f"synapse_skew: {error}", file=sys.stderr)
            return 1
        print(f"vsd_min_{name}_mv = {found['vsd_min_mv']:.4f}")
        print(f"error_worst_{name}_pct = {found['error_worst_pct']:.4f}")
        source_drain.append(found["vsd_min_mv"])
        errors.append(found["error_worst_pct"])

    print(f"vsd_min_mv = {min(source_drain):.4f}")
    print(f"error_worst_pct = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
