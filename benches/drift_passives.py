#!/usr/bin/env python3
#------------------------------------------------------------------------------
# drift_passives.py   Drift bench with passives against transistors
#------------------------------------------------------------------------------
"""Runs benches/drift.sp at one process corner with the passives of the
other extreme, or at a skewed corner, at both pairs of supply and
temperature limits:

    python3 benches/drift_passives.py ff high
    python3 benches/drift_passives.py ss low
    python3 benches/drift_passives.py fs typical

Pair cold_low calibrates at -40 C, 1.62 V and runs at 85 C, 1.98 V, then the
reverse; pair cold_high does the same between -40 C, 1.98 V and 85 C,
1.62 V. The models and netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and each pair runs in its own folder under $SIGNOFF_DIR,
both at once, one ngspice thread each.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

from crossings import rewrite                     # noqa: E402
from measure import drift                         # noqa: E402
from measure import spike_rate as sr              # noqa: E402

PROCESSES = ("ff", "ss", "fs", "sf")
PASSIVES  = ("low", "high", "typical")

# pair: supply at -40 C, supply at 85 C
PAIRS = {
    "cold_low":  ("1.62", "1.98"),
    "cold_high": ("1.98", "1.62"),
}

SPICEINIT     = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
NGSPICE_ERROR = re.compile(r"^(Error|ERROR)\b|[Ee]rror on line|Simulation interrupted|no simulations run|failed!", re.M)


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def inline(text, folder):
    """Relative includes pasted in, with $ROOT set, as signoff does for its own decks."""
    def paste(match):
        path = (folder / match[1]).resolve()
        try:
            return inline(path.read_text(), path.parent)
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"(?m)^\.include\s+(?!/)(\S+)\s*$", paste, text)
    return text.replace("$ROOT", str(ROOT))


def swap(text, variable, value):
    text, count = re.subn(rf"(?m)^set {variable}\s*=.*$", f"set {variable} = {value}", text)
    if count != 1:
        raise BenchError(f"drift.sp: {count} lines set {variable}")
    return text


def deck(header, netlist, process, passives, cold, hot):
    title, body = (BENCHES / "drift.sp").read_text().split("\n", 1)
    body = swap(swap(inline(body, BENCHES), "vdd_cold", cold), "vdd_hot", hot)
    corner = rewrite(header, process, -40, float(cold), passives)
    return f"{title} at {process}, res and cap {passives}, {cold} V cold, {hot} V hot\n{corner}\n.include {netlist}\n{body}"


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def start(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))


def finish(folder, process):
    status = process.wait()
    found = NGSPICE_ERROR.search((folder / "run.log").read_text())
    if status or found:
        reason = found[0] if found else f"exit status {status}"
        raise BenchError(f"ngspice failed in {folder} ({reason})")
    return drift.figures(folder)


def main(argv):
    if len(argv) != 2 or argv[0] not in PROCESSES or argv[1] not in PASSIVES:
        print(f"usage: drift_passives.py {{{'|'.join(PROCESSES)}}} {{{'|'.join(PASSIVES)}}}", file=sys.stderr)
        return 2
    process, passives = argv
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    base = Path(os.environ["SIGNOFF_DIR"])

    runs, found = {}, {}
    try:
        for pair, (cold, hot) in PAIRS.items():
            runs[pair] = start(base / pair, deck(header, netlist, process, passives, cold, hot))
        for pair, run in runs.items():
            found[pair] = finish(base / pair, run)
    except (BenchError, sr.MeasurementError) as error:
        print(f"drift_passives: {error}", file=sys.stderr)
        for run in runs.values():
            run.kill()
        return 1

    for pair, values in found.items():
        for name, value in values.items():
            print(f"{pair}_{name} = {value:.6g}")
    print(f"error_worst_pct = {max((values['error_worst_pct'] for values in found.values()), key=abs):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
