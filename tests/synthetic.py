# ============================================================================
# synthetic.py   Ideal macro waveforms for the measurement tests
# ============================================================================

import numpy

from konvel import pattern
from konvel.waveform import Waveforms

NS = 1e-9
VDD = 1.2


def trapezoid(time, start, rise=1.5, flat=2.0):
    """One phase-shaped pulse of height 1 starting at start (ns)."""
    t = time / NS - start
    return numpy.clip(numpy.minimum(t / rise, (2 * rise + flat - t) / rise), 0, 1)


def step(time, at, width=0.2):
    """0 to 1, crossing one half at at (ns), linear over width (ns)."""
    return numpy.clip((time / NS - at) / width + 0.5, 0, 1)


def macro(definition, step_ns=0.05, vdd=VDD):
    """What a correct macro does on the pattern: lines pulse in the right phase, Q follows each read."""
    time = numpy.arange(0, definition.run_ns + step_ns / 2, step_ns) * NS
    period = definition.period_ns
    columns = {"vdd": numpy.full(time.shape, vdd), "q": numpy.zeros(time.shape),
               "bl": numpy.zeros(time.shape), "blb": numpy.zeros(time.shape)}
    for row in definition.rows:
        columns[f"wl{row}"] = numpy.zeros(time.shape)
    for row in definition.rows:
        for line in pattern.predecoded_lines(row):
            columns[line.lower()] = numpy.zeros(time.shape)
    columns["iso_bl"] = numpy.full(time.shape, 1.5)

    for operation in definition.operations:
        phi1 = (operation.cycle + 1) * period
        phi2 = operation.cycle * period + 5.0
        if operation.kind == "idle":
            continue
        for line in pattern.predecoded_lines(operation.row):
            columns[line.lower()] += vdd * trapezoid(time, phi2)
        columns[f"wl{operation.row}"] += vdd * trapezoid(time, phi1)
        if operation.kind == "write":
            columns["bl" if operation.data else "blb"] += vdd * trapezoid(time, phi1)

    for operation, expected in pattern.expected_reads(definition):
        sense = (operation.cycle + 1) * period + 4.25
        columns["q"][time / NS >= sense] = vdd * expected
    return Waveforms(time, columns, "synthetic")
