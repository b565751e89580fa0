# ============================================================================
# synthetic.py   Ideal macro waveforms for the measurement tests
# ============================================================================

import numpy

from konvel import pattern
from konvel.waveform import Waveforms

NS = 1e-9
VDD = 1.2
VDDH = 2.4


def trapezoid(time, start, rise=1.5, flat=2.0):
    """One phase-shaped pulse of height 1 starting at start (ns)."""
    t = time / NS - start
    return numpy.clip(numpy.minimum(t / rise, (2 * rise + flat - t) / rise), 0, 1)


def step(time, at, width=0.2):
    """0 to 1, crossing one half at at (ns), linear over width (ns)."""
    return numpy.clip((time / NS - at) / width + 0.5, 0, 1)


def macro(definition, step_ns=0.05, vdd=VDD):
    """What a correct macro does on the pattern: lines pulse in the right phase, Q follows each read.

    The data level shifter's outputs ls and lsb swing between 0 and VDDH
    and settle 2 ns after the PHI2 of each write that changes the data.
    """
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
    columns["vddh"] = numpy.full(time.shape, VDDH)
    data = numpy.zeros(time.shape)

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
            data = numpy.where(time / NS >= phi2 + 1, operation.data, data)

    settled = numpy.convolve(data, numpy.ones(int(round(2 / step_ns))) / round(2 / step_ns))[:len(time)]
    columns["ls"] = VDDH * settled
    columns["lsb"] = VDDH * (1 - settled)

    for operation, expected in pattern.expected_reads(definition):
        sense = (operation.cycle + 1) * period + 4.25
        columns["q"][time / NS >= sense] = vdd * expected
    return Waveforms(time, columns, "synthetic")
