# ============================================================================
# check_m3_on.py   On-resistance and linear-region figures of M3
# ============================================================================

import sys

import numpy

from . import figures, waveform
from .waveform import WaveformError

RAMP_TABLE = "m3_on_ramp.dat"
GATE_TABLE = "m3_on_gate.dat"
TABLES = {
    RAMP_TABLE: ("vref", "vds_ramp", "i_ramp"),
    GATE_TABLE: ("vref", "vds_gate", "i_gate"),
}
SCALE = "v-sweep"

# M3 as drawn in bl_driver
WIDTH_UM = 2.5
LENGTH_UM = 0.45

# Gate above the line for the slope and intercept of the conductance
LOW_DRIVE_V = 1.1
HIGH_DRIVE_V = 1.4


def read(path):
    return waveform.read(path, scale=SCALE)


def conductance(sweep, vds, current, level):
    """Channel conductance at one point of a sweep, interpolated, with ngspice's current sign (into the + terminal)."""
    if not sweep.time[0] <= level <= sweep.time[-1]:
        raise WaveformError(f"{sweep.source}: {level:.4g} V lies outside the sweep")
    volts = float(numpy.interp(level, sweep.time, sweep[vds]))
    amps = float(numpy.interp(level, sweep.time, sweep[current]))
    if not volts > 0:
        raise WaveformError(f"{sweep.source}: drain-source voltage {volts:.4g} V at {level:.4g} V is not positive")
    if not -amps > 0:
        raise WaveformError(f"{sweep.source}: M3 carries no drain current at {level:.4g} V")
    return -amps / volts


def evaluate(ramp, gate):
    ramp.require(TABLES[RAMP_TABLE])
    gate.require(TABLES[GATE_TABLE])

    # along the ramp
    supply = float(ramp["vref"][0])
    start, half, top = (conductance(ramp, "vds_ramp", "i_ramp", level) for level in (0.0, supply / 2, supply))

    # slope and intercept against the gate, line at VDD
    line = float(gate["vref"][0])
    low, high = line + LOW_DRIVE_V, line + HIGH_DRIVE_V
    low_conductance = conductance(gate, "vds_gate", "i_gate", low)
    high_conductance = conductance(gate, "vds_gate", "i_gate", high)
    slope = (high_conductance - low_conductance) / (high - low)
    if not slope > 0:
        raise WaveformError(f"{gate.source}: conductance does not rise with the gate from {low:.4g} to {high:.4g} V")

    return {
        "r_ramp_start_ohm": 1 / start,
        "r_ramp_half_ohm": 1 / half,
        "r_ramp_top_ohm": 1 / top,
        "mobility_cox_ua_v2": 1e6 * slope * LENGTH_UM / WIDTH_UM,
        "vth_body_v": LOW_DRIVE_V - low_conductance / slope,
    }


def main(argv=None):
    return figures.report_tables("m3_on", evaluate, tuple(TABLES), argv, reader=read)


if __name__ == "__main__":
    sys.exit(main())
