#------------------------------------------------------------------------------
# case_tables.py   Piecewise-linear tables for the bench test cases
#------------------------------------------------------------------------------
"""Shared by the scripts that write the bench cases in this folder."""

HIGH  = 1.8
EDGE  = 0.1e-9


# Spike widths take turns, so falling edges do not repeat the periods.
WIDTHS = (1.5e-9, 20e-9)


def pulses(starts):
    """Pulse corners of spikes that rise at `starts`."""
    rows = []
    for index, start in enumerate(starts):
        width = WIDTHS[index % len(WIDTHS)]
        rows += [(start, 0.0), (start + EDGE, HIGH), (start + EDGE + width, HIGH), (start + 2 * EDGE + width, 0.0)]
    return rows


def step(at):
    return [(at, 0.0), (at + EDGE, HIGH)]


def level_at(corners, time, before=0.0):
    """Piecewise-linear value of `corners` at `time`."""
    value = before
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        if time > t1:
            value = v1
    return value


def write(path, columns, stop, digits=10):
    """columns: {name: corners}; every corner time becomes a row."""
    times = sorted({0.0, stop} | {time for corners in columns.values() for time, _ in corners})
    lines = [" time  " + "  ".join(columns)]
    for time in times:
        lines.append(" " + "  ".join(f"{value:.{digits}e}" for value in
                                     [time] + [level_at(corners, time) for corners in columns.values()]))
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_conversion(path, spikes, done, current, stop, fail=None, digits=10):
    """A table in the form of the conversion bench; spikes are pulse corners."""
    write(path, {
        "v(spike)":  spikes,
        "v(rst_a)":  step(0.1e-6),
        "v(done_a)": step(done),
        "v(fail_a)": fail or [(0.0, 0.0)],
        "i(vpix)":   current,
    }, stop, digits)
