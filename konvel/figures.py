# ============================================================================
# figures.py   Waveform measurements shared by the benches
# ============================================================================

import numpy

from .waveform import WaveformError


def _inside(waves, start, stop):
    if not waves.time[0] <= start < stop <= waves.time[-1]:
        raise WaveformError(f"{waves.source}: window {start:.4g} to {stop:.4g} s lies outside the run")


def value_at(waves, name, time):
    """Linear interpolation of a column at one time."""
    if not waves.time[0] <= time <= waves.time[-1]:
        raise WaveformError(f"{waves.source}: time {time:.4g} s lies outside the run")
    return float(numpy.interp(time, waves.time, waves[name]))


def window(waves, name, start, stop):
    """Times and values of a column from start to stop, ends interpolated."""
    _inside(waves, start, stop)
    time, values = waves.time, waves[name]
    inner = (time > start) & (time < stop)
    times = numpy.concatenate(([start], time[inner], [stop]))
    return times, numpy.interp(times, time, values)


def maximum(waves, name, start, stop):
    return float(window(waves, name, start, stop)[1].max())


def rise(waves, name, start, stop):
    """How far a column climbs above its level at the window's start."""
    values = window(waves, name, start, stop)[1]
    return float(values.max() - values[0])


def delivered_energy(waves, voltage, current, start, stop):
    """Net energy into the circuit from a source, taking ngspice's current sign (into the + terminal)."""
    times, volts = window(waves, voltage, start, stop)
    amps = window(waves, current, start, stop)[1]
    return float(-numpy.trapezoid(volts * amps, times))
