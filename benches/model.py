#!/usr/bin/env python3
#------------------------------------------------------------------------------
# model.py   Neuron model against the transistors
#------------------------------------------------------------------------------
"""Takes every term of the model's period equation from block decks at the
corner in $SIGNOFF_HEADER, on the cells of $SIGNOFF_NETLIST, writes them to
$SIGNOFF_DIR/parameters.txt, and runs the model in Icarus against the whole
transistor neuron at 1 uA and code 32, at weight 1 with the leak off and at
WEIGHT 11 with LEAK 111.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path[:0] = [str(ROOT)]

from measure import mirror_error                  # noqa: E402
from measure import model_parameters as mp        # noqa: E402
from measure import spike_rate as sr              # noqa: E402

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
NGSPICE_ERROR = re.compile(r"^(Error|ERROR)\b|[Ee]rror on line|Simulation interrupted|no simulations run|failed!", re.M)

DELAY_CURRENTS = (30e-9, 100e-9, 300e-9, 1e-6, 2e-6, 5e-6, 10e-6)
RESET_CURRENT  = 2e-6           # run of firing.sp that gives V_0 and t_reset
AGREE_PCT      = 0.5            # successive periods of the transistor run

# Leak rows: fine where the sinks leave triode, coarse above
LEAK_POINTS = [round(0.005 * step, 3) for step in range(31)] + [round(0.175 + 0.025 * step, 3) for step in range(20)]
MODES       = {"weight_code": 3, "leak_code": 7}

MODEL_SOURCES = ("model/model_tb.sv", "model/alkif_neuron_model.sv", "rtl/alkif_cal.sv")


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# Decks and runs
#------------------------------------------------------------------------------

def deck(name, header, netlist, params=None, lines=None):
    """A deck of benches/ on the corner's models and cells. params sets
    `.param NAME = value` lines, lines swaps whole lines by pattern; each
    must match exactly once."""
    title, body = (BENCHES / name).read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+(?!/)(\S+)", lambda m: f".include {(BENCHES / m[1]).resolve()}", body)
    swaps = {rf"^\.param\s+{key}\s*=.*$": f".param {key} = {value}" for key, value in (params or {}).items()}
    swaps.update(lines or {})
    for pattern, text in swaps.items():
        body, count = re.subn(pattern, text, body, flags=re.M)
        if count != 1:
            raise BenchError(f"{name}: {count} lines match {pattern!r}")
    return f"{title}\n{header}\n.include {netlist}\n{body}"


def run(folder, text):
    """Runs ngspice on text in its own folder; returns the log's path."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = NGSPICE_ERROR.search(log.read_text())
    if result.returncode or found:
        reason = found[0] if found else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed in {folder} ({reason})")
    return log


def netlist_origin(netlist):
    """Which cells the netlist holds extracted and which as schematics."""
    cells = re.findall(r"(?m)^\*\s+(\w+)(, extracted by \w+)?\s*$", Path(netlist).read_text())
    own = [(cell, bool(extracted)) for cell, extracted in cells if not cell.startswith("sky130_")]
    if not own:
        raise BenchError(f"{netlist} names no cell")
    extracted = [cell for cell, drawn in own if drawn]
    schematic = [cell for cell, drawn in own if not drawn]
    return [f"Cells extracted: {', '.join(extracted) or 'none'}.",
            f"Cells from schematics: {', '.join(schematic) or 'none'}."]


#------------------------------------------------------------------------------
# Block terms
#------------------------------------------------------------------------------

def thresholds(base, header, netlist):
    names = [f"vth_{code}" for code in range(mp.CODES)] + ["trip_v", "v_os_v"]
    found = mp.read_figures(run(base / "threshold", deck("threshold.sp", header, netlist)), names)
    return [found[f"vth_{code}"] for code in range(mp.CODES)], found["trip_v"], found["v_os_v"]


def firing(base, header, netlist, trip):
    names = [f"{kind}_{mp.current_name(current)}" for current in DELAY_CURRENTS for kind in ("t_d", "t_reset")]
    log = run(base / "firing", deck("firing.sp", header, netlist, params={"trip": f"{trip:.6f}"}))
    found = mp.read_figures(log, names + ["v_0_v", "trip_ramp_v"])
    delays = [(current, found[f"t_d_{mp.current_name(current)}"]) for current in DELAY_CURRENTS]
    for current, delay in delays:
        if not 0 < delay < 100e-9:
            raise BenchError(f"dead time {delay:g} s at {current:g} A")
    if abs(found["trip_ramp_v"] - trip) > 0.01:
        raise BenchError(f"the 30 nA ramp trips at {found['trip_ramp_v']:g} V, {trip:g} V in the static deck")
    return delays, found[f"t_reset_{mp.current_name(RESET_CURRENT)}"], found["v_0_v"], found["trip_ramp_v"]


def synapse(base, header, netlist, level):
    text = deck("synapse.sp", header, netlist, lines={r"^foreach level .*$": f"foreach level {level:.5f}"})
    folder = base / "synapse"
    run(folder, text)
    return mp.gain_table(mirror_error.read_table(folder / mirror_error.DEFAULT_TABLE), level)


def membrane(base, header, netlist, gains):
    found = mp.read_figures(run(base / "vmem_cap", deck("vmem_cap.sp", header, netlist)),
                            ["ipix_a", "ramp_s", "ramp_dv_v", "spike_max_v"])
    if found["spike_max_v"] > 0.5 * float(os.environ["SIGNOFF_VDD"]):
        raise BenchError("the neuron fired during the capacitance ramp")
    current = found["ipix_a"]
    return mp.membrane_capacitance(mp.interpolate(gains, current), current, found["ramp_s"], found["ramp_dv_v"])


def weights(base, header, netlist):
    names = {0: "ratio_05_pct", 2: "ratio_15_pct", 3: "ratio_20_pct"}
    found = mp.read_figures(run(base / "synapse_weight", deck("synapse_weight.sp", header, netlist)),
                            list(names.values()))
    return mp.weight_ratios({code: found[name] for code, name in names.items()})


def leaks(base, header, netlist):
    folder = base / "leak"
    run(folder, deck("leak.sp", header, netlist))
    return mp.leak_table(folder / "leak_iv.txt", LEAK_POINTS)


def neuron_rate(base, header, netlist, name="neuron_1u", params=None):
    folder = base / name
    run(folder, deck("neuron_1u.sp", header, netlist, params=params))
    path = folder / "neuron_1u.txt"
    table = sr.read_table(path)
    edges = sr.rising_edges(table["time"], sr.column(table, "v(spike)", path))
    return sr.spike_rate(edges, after=0.0, skip=1, periods=4, agree_pct=AGREE_PCT)


#------------------------------------------------------------------------------
# Model
#------------------------------------------------------------------------------

def run_model(base):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    log = base / "model.log"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    with open(log, "w") as handle:
        for command in (["iverilog", "-g2012", "-o", "model_tb.vvp", *sources], ["vvp", "-n", "model_tb.vvp"]):
            handle.write(" ".join(command) + "\n")
            handle.flush()
            result = subprocess.run(command, cwd=base, stdout=handle, stderr=subprocess.STDOUT)
            if result.returncode:
                raise BenchError(f"{command[0]} failed, see {log}")
    found = mp.read_figures(log, ["rate_1u_hz", "rate_1u_modes_hz", "code_trimmed", "cal_fail"])
    code, _ = mp.read_transfer(base / "model_transfer.txt")
    if code != found["code_trimmed"]:
        raise BenchError(f"the transfer table holds code {code}, the model printed {found['code_trimmed']:g}")
    return found


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def main():
    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        base = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        conditions = (f"{os.environ['SIGNOFF_PROCESS']}, {os.environ['SIGNOFF_VDD']} V, {os.environ['SIGNOFF_TEMP']} C, "
                      f"res {os.environ['SIGNOFF_RES']}, cap {os.environ['SIGNOFF_CAP']}")
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        header = header_path.read_text()
        levels, trip, _ = thresholds(base, header, netlist)
        delays, t_reset, v_0, trip_ramp = firing(base, header, netlist, trip)
        v_os = trip_ramp - levels[32]
        mid_ramp = (trip + v_0) / 2
        gains = synapse(base, header, netlist, mid_ramp)
        c_m = membrane(base, header, netlist, gains)
        ratios = weights(base, header, netlist)
        leak_rows = leaks(base, header, netlist)

        notes = [
            f"Written by benches/model.py at {corner} ({conditions}).",
            *netlist_origin(netlist),
            "C_m from the neuron's VMEM ramp at 2 uA, 0.1 to 0.4 V, over the synapse gain there.",
            "V_os and every t_d from the level at which a 30 nA ramp fires.",
            f"Synapse gain with OUT at mid-ramp, {mid_ramp:.4f} V; weight ratios at 1 uA with OUT at 0.35 V.",
        ]
        text = mp.parameters_text(f"parameters_{corner}.txt", notes, c_m, v_os, v_0, t_reset, gains, delays, levels,
                                  ratios, leak_rows)
        (base / "parameters.txt").write_text(text)

        model = run_model(base)
        rate_neuron = neuron_rate(base, header, netlist)
        rate_neuron_modes = neuron_rate(base, header, netlist, "neuron_1u_modes", MODES)
    except (BenchError, mp.MeasurementError, mirror_error.MeasurementError, sr.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "error_1u_pct":       (model["rate_1u_hz"] / rate_neuron - 1) * 100,
        "rate_1u_model_mhz":  model["rate_1u_hz"] * 1e-6,
        "rate_1u_neuron_mhz": rate_neuron * 1e-6,
        "error_1u_modes_pct":       (model["rate_1u_modes_hz"] / rate_neuron_modes - 1) * 100,
        "rate_1u_modes_model_mhz":  model["rate_1u_modes_hz"] * 1e-6,
        "rate_1u_modes_neuron_mhz": rate_neuron_modes * 1e-6,
        "weight_05":          ratios[0] / 0.5,
        "weight_20":          ratios[3] / 2.0,
        "leak_7_300mv_na":    dict(leak_rows[7])[0.3] * 1e9,
        "c_m_pf":             c_m * 1e12,
        "gain_100n":          mp.interpolate(gains, 100e-9),
        "gain_1u":            mp.interpolate(gains, 1e-6),
        "gain_2u":            mp.interpolate(gains, 2e-6),
        "gain_5u":            mp.interpolate(gains, 5e-6),
        "vth_code0_v":        levels[0],
        "vth_code32_v":       levels[32],
        "vth_code63_v":       levels[63],
        "v_os_mv":            v_os * 1e3,
        "v_0_mv":             v_0 * 1e3,
        "t_d_100n_ns":        dict(delays)[100e-9] * 1e9,
        "t_d_1u_ns":          dict(delays)[1e-6] * 1e9,
        "t_d_5u_ns":          dict(delays)[5e-6] * 1e9,
        "t_reset_ns":         t_reset * 1e9,
        "code_trimmed":       model["code_trimmed"],
        "cal_fail":           model["cal_fail"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
