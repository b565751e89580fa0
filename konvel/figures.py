# ============================================================================
# figures.py   Waveform measurements shared by the benches
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy

from . import waveform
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


class NoCrossing(WaveformError):
    pass


def ns(nanoseconds):
    """A time in ns as seconds, rounded as ngspice writes it, so that a window can end at the run's stop."""
    return nanoseconds / 1e9


def minimum(waves, name, start, stop):
    return float(window(waves, name, start, stop)[1].min())


def integral(waves, name, start, stop):
    """Trapezoidal integral of a column over a window (a current gives a charge)."""
    times, values = window(waves, name, start, stop)
    return float(numpy.trapezoid(values, times))


def average(waves, name, start, stop):
    return integral(waves, name, start, stop) / (stop - start)


def crossing(waves, name, level, start, stop, direction):
    """First time in a window at which a column crosses level, rising or falling, interpolated."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r} is neither rise nor fall")
    times, values = window(waves, name, start, stop)
    above = values > level
    if direction == "rise":
        found = numpy.flatnonzero(~above[:-1] & above[1:])
    else:
        found = numpy.flatnonzero(above[:-1] & ~above[1:])
    if found.size == 0:
        raise NoCrossing(f"{waves.source}: {name} does not {direction} through {level:.4g} "
                         f"from {start:.4g} to {stop:.4g} s")
    index = found[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def time_between(waves, name, low, high, start, stop):
    """How long a column lies between two levels in a window, taking it as linear between points."""
    if not low < high:
        raise ValueError(f"levels {low:.4g} and {high:.4g} are not in order")
    times, values = window(waves, name, start, stop)
    spans = numpy.diff(times)
    bottom = numpy.minimum(values[:-1], values[1:])
    top = numpy.maximum(values[:-1], values[1:])
    overlap = numpy.clip(numpy.minimum(top, high) - numpy.maximum(bottom, low), 0, None)
    flat = top == bottom
    share = numpy.where(flat, (bottom > low) & (bottom < high), overlap / numpy.where(flat, 1, top - bottom))
    return float(numpy.sum(spans * share))


def report(label, evaluate, table, argv=None, reader=waveform.read):
    """Command line of a bench's post script: read table from $SIGNOFF_DIR, print name = value, exit 1 on a bad table."""
    parser = argparse.ArgumentParser(description=f"Figures of the {label} bench")
    parser.add_argument("--waves", default=None, help=f"wrdata table (default: {table} in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.waves is None and "SIGNOFF_DIR" not in os.environ:
        print(f"check_{label}: SIGNOFF_DIR is not set and no --waves was given", file=sys.stderr)
        return 1
    path = args.waves or Path(os.environ["SIGNOFF_DIR"]) / table
    try:
        results = evaluate(reader(path))
    except waveform.WaveformError as error:
        print(f"check_{label}: {error}", file=sys.stderr)
        return 1
    return print_results(label, results)


def print_results(label, results):
    """Print each figure as name = value, or fail on the first that is not a number."""
    unmeasured = [name for name, value in results.items() if not numpy.isfinite(value)]
    if unmeasured:
        print(f"check_{label}: {unmeasured[0]} is not a number", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def report_tables(label, evaluate, tables, argv=None, reader=waveform.read):
    """As report, for a bench that writes several tables: evaluate takes them in the order of tables."""
    parser = argparse.ArgumentParser(description=f"Figures of the {label} bench")
    parser.add_argument("--folder", default=None, help=f"folder of {', '.join(tables)} (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.folder is None and "SIGNOFF_DIR" not in os.environ:
        print(f"check_{label}: SIGNOFF_DIR is not set and no --folder was given", file=sys.stderr)
        return 1
    folder = Path(args.folder or os.environ["SIGNOFF_DIR"])
    try:
        results = evaluate(*[reader(folder / table) for table in tables])
    except waveform.WaveformError as error:
        print(f"check_{label}: {error}", file=sys.stderr)
        return 1
    return print_results(label, results)
