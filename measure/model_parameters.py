#------------------------------------------------------------------------------
# model_parameters.py   Neuron model parameters from block bench results
#------------------------------------------------------------------------------
"""Figures read from the block decks' logs and turned into the parameter file
of model/alkif_neuron_model.sv.

The decks print ``name = number`` lines (ngspice echo). Every name asked
for must appear exactly once with a number, or the run is void.
"""

import math
import re

CODES = 64


class MeasurementError(Exception):
    pass


#------------------------------------------------------------------------------
# Logs
#------------------------------------------------------------------------------

def read_figures(path, names):
    """Return {name: float} for every name in names from a log of echo lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    wanted = set(names)
    found = {}
    for number, line in enumerate(lines, start=1):
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in wanted:
            continue
        if name in found:
            raise MeasurementError(f"{path}:{number}: {name} printed twice")
        try:
            found[name] = float(value.strip())
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(found[name]):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


def current_name(current_a):
    """Current as the decks spell it in figure names: 30n, 1u, 10u."""
    return f"{current_a * 1e9:.0f}n" if current_a < 1e-6 else f"{current_a * 1e6:.0f}u"


#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

def gain_table(rows, level, low=30e-9, high=10e-6):
    """[(current, gain)] of the synapse table at one OUT level, rising in
    current. The rows are those of measure.mirror_error.read_table."""
    table = sorted((row[0], row[3] / row[2]) for row in rows if abs(row[1] - level) <= 1e-4)
    if not table:
        raise MeasurementError(f"no synapse rows with OUT at {level:g} V")
    currents = [current for current, _ in table]
    if len(set(currents)) != len(currents):
        raise MeasurementError(f"a current appears twice at OUT {level:g} V")
    if currents[0] > low * (1 + 1e-6) or currents[-1] < high * (1 - 1e-6):
        raise MeasurementError(f"the synapse table spans {currents[0]:g} to {currents[-1]:g} A, "
                               f"not {low:g} to {high:g} A")
    for current, gain in table:
        if not 0.5 < gain < 1.5:
            raise MeasurementError(f"synapse gain {gain:g} at {current:g} A is not a mirror's")
    return table


def interpolate(table, current):
    """Value of a (current, value) table in log(current), clamped at its ends."""
    if current <= table[0][0]:
        return table[0][1]
    if current >= table[-1][0]:
        return table[-1][1]
    for (low, low_value), (high, high_value) in zip(table, table[1:]):
        if current <= high:
            share = math.log(current / low) / math.log(high / low)
            return low_value + share * (high_value - low_value)
    raise MeasurementError(f"{current:g} A is outside the table")


#------------------------------------------------------------------------------
# Weight and leak
#------------------------------------------------------------------------------

WEIGHTS = 4
LEAKS   = 8


def weight_ratios(errors_pct):
    """[ratio] of the output at each WEIGHT over the output at weight 1,
    from the weight bench's f(w) / (w f(1)) - 1 at WEIGHT 00, 10 and 11."""
    if sorted(errors_pct) != [0, 2, 3]:
        raise MeasurementError(f"weight errors for WEIGHT {sorted(errors_pct)}, not 0, 2 and 3")
    ratios = [1.0] * WEIGHTS
    for code, error in errors_pct.items():
        if not -50 < error < 50:
            raise MeasurementError(f"WEIGHT {code} is {error:g} % off its weight, so a slice is missing")
        ratios[code] = (code + 1) / 2 * (1 + error / 100)
    return ratios


def leak_table(path, points):
    """{LEAK: [(VMEM, current in A)]} at the VMEM points given, from the leak
    bench's table of VMEM (V) against the current of each code (nA)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    names = ["vmem_v"] + [f"code{code}_na" for code in range(LEAKS)]
    if not lines or lines[0] != names:
        raise MeasurementError(f"{path}: the header is not {' '.join(names)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: bad row")
        rows.append(row)

    table = {code: [] for code in range(LEAKS)}
    for point in points:
        near = [row for row in rows if abs(row[0] - point) < 1e-6]
        if len(near) != 1:
            raise MeasurementError(f"{path}: {len(near)} rows at VMEM {point:g} V")
        for code in range(LEAKS):
            table[code].append((point, near[0][code + 1] * 1e-9))
    return table


#------------------------------------------------------------------------------
# Membrane
#------------------------------------------------------------------------------

def membrane_capacitance(gain, current_a, ramp_s, step_v):
    """C_m = g * I * dt / dV of the whole VMEM node."""
    if not ramp_s > 0 or not step_v > 0:
        raise MeasurementError(f"VMEM took {ramp_s:g} s for {step_v:g} V, so it did not rise")
    capacitance = gain * current_a * ramp_s / step_v
    if not 0.5e-12 < capacitance < 10e-12:
        raise MeasurementError(f"C_m of {capacitance * 1e12:g} pF is not a membrane's")
    return capacitance


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------

def parameters_text(name, notes, c_m, v_os, v_0, t_reset, gains, delays, thresholds, weights, leaks):
    """The model's parameter file, with its banner naming it and notes below."""
    if len(thresholds) != CODES:
        raise MeasurementError(f"{len(thresholds)} thresholds, not {CODES}")
    if any(later <= earlier for earlier, later in zip(thresholds, thresholds[1:])):
        raise MeasurementError("the threshold does not rise with every code")
    rule = "#" + "-" * 78
    lines = [rule, f"# {name}   ALKIF neuron model parameters", rule, *(f"# {note}" for note in notes)]
    lines += ["", f"c_m     {c_m:.6e}", f"v_os    {v_os:.6e}", f"v_0     {v_0:.6e}", f"t_reset {t_reset:.6e}", ""]
    lines += ["# synapse gain at mid-ramp", *(f"gain  {current:.4e} {gain:.6f}" for current, gain in gains), ""]
    lines += ["# crossing to end of reset, s", *(f"delay {current:.4e} {delay:.6e}" for current, delay in delays), ""]
    lines += ["# DAC output, V", *(f"vth {code:2d} {level:.6f}" for code, level in enumerate(thresholds)), ""]
    lines += ["# output at each WEIGHT over weight 1", *(f"weight {code} {ratio:.6f}" for code, ratio in enumerate(weights)),
              ""]
    lines += ["# leak current against VMEM, V and A"]
    for code in range(LEAKS):
        lines += [f"leak {code} {vmem:.4f} {current:.6e}" for vmem, current in leaks[code]]
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Model transfer curve
#------------------------------------------------------------------------------

TRANSFER_COLUMNS = ("current_a", "rate_code32_hz", "rate_trimmed_hz", "rate_weight0_hz", "rate_weight2_hz",
                    "rate_weight3_hz", "rate_leak7_hz")
CODE_LINE = re.compile(r"^#\s*code_trimmed\s*=\s*(\d+)\s*$")


def read_transfer(path, least_points=25):
    """(trimmed code, rows) of the model's transfer table."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    codes = [int(match[1]) for match in map(CODE_LINE.match, lines) if match]
    if len(codes) != 1 or not 0 <= codes[0] < CODES:
        raise MeasurementError(f"{path}: no single trimmed code line")
    body = [line for line in lines if not line.startswith("#")]
    if not body or tuple(body[0].split()) != TRANSFER_COLUMNS:
        raise MeasurementError(f"{path}: the header is not {' '.join(TRANSFER_COLUMNS)}")

    rows = []
    for line in body[1:]:
        try:
            row = tuple(float(word) for word in line.split())
        except ValueError:
            raise MeasurementError(f"{path}: not a number in {line!r}") from None
        # The leak column is zero below the leak, where the model never fires
        if (len(row) != len(TRANSFER_COLUMNS) or not all(math.isfinite(value) and value >= 0 for value in row)
                or not all(value > 0 for value in row[:6])):
            raise MeasurementError(f"{path}: bad row {line!r}")
        rows.append(row)
    if len(rows) < least_points:
        raise MeasurementError(f"{path}: {len(rows)} points, fewer than {least_points}")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise MeasurementError(f"{path}: currents do not rise")
    return codes[0], rows
