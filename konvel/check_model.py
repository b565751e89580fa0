# ============================================================================
# check_model.py   Block energies and swing times of the model bench
# ============================================================================

import numpy

from . import check_energy, figures
from .waveform import WaveformError

NS = 1e-9
FJ = 1e-15
COLUMNS = 64
PERIOD_NS = 10.0
SOURCE_OHMS = 5.0

# An input that moves faster than its swing in this time is on an edge
EDGE_LIMIT = 20e-9

# Cycles of the operation sequence in konvel/model_run.py. A changed write
# is the mean of a write of 0 and a write of 1, each over the other.
CHANGED_CYCLES = (7, 8)
SAME_CYCLES = (11, 12)
AFTER_IDLE_CYCLES = (2, 3)
IDLE_CYCLE = 4
READ_AFTER_WRITE = 13
READ_AFTER_READ = 15
SENSED_READ = 15
SWING_CYCLE = 8

# Each side's blocks: the sources of each block run that belong to it. Every
# source of every run is listed once, on one side or both (the control).
BLOCKS = {
    "er": {
        "column": (("column", "phi1_col"), ("column", "vdd_col"), ("column", "vddh_col")),
        "row": (("row", "phi1_row"), ("row", "vdd_row"), ("row", "vddh_row")),
        "address": (("row", "phi1_latch"), ("row", "phi2_addr"), ("row", "vdd"), ("row", "vddh_addr")),
        "latch_clocks": (("column", "phi2_latch"), ("row", "phi2_latch")),
        "control": (("control", "phi1_ctl"), ("control", "phi2_ctl"), ("control", "vdd_ctl"), ("control", "vddh_ctl")),
    },
    "con": {
        "column": (("column_conv", "vdd_col"),),
        "row": (("row_conv", "vdd_row"),),
        "address": (("row_conv", "phi1_latch"), ("row_conv", "vdd")),
        "latch_clocks": (("column_conv", "phi2_latch"), ("row_conv", "phi2_latch")),
        "control": (("control", "phi1_ctl"), ("control", "phi2_ctl"), ("control", "vdd_ctl"), ("control", "vddh_ctl")),
    },
}

# Inputs that the control makes in the macro, driven by sources in the block
# runs. Their charge is drawn from the control's supply, so it is counted in
# the control block at that supply. The word lines that the column runs take
# from sources are the row block's, counted in the row runs on the
# equivalent load of the critical column's cells.
CONTROL_INPUTS = {
    "er": (("column", "wr"), ("column", "ws"), ("column", "wqb"), ("column", "phi2b"), ("column", "pcb"),
           ("column", "sae"), ("row", "pre"), ("row", "phi1b"), ("row", "phi2b")),
    "con": (("column_conv", "wr"), ("column_conv", "wqb"), ("column_conv", "phi1b"), ("column_conv", "phi2b"),
            ("column_conv", "pcb"), ("column_conv", "sae"), ("row_conv", "pre"), ("row_conv", "phi1b"),
            ("row_conv", "phi2b")),
}
HIGH_SUPPLY_INPUTS = ("ws",)

# Ideal phase sources of each run, whose currents share the 5 ohm source
# resistance of the macro
PHASE_RUNS = {
    "er": {"phi1": ("column", "row", "control"), "phi2": ("column", "row", "control")},
    "con": {"phi1": ("row_conv", "control"), "phi2": ("column_conv", "row_conv", "control")},
}

PHASE_SOURCES = ("phi1", "phi2")


def cycle_window(cycle):
    start = cycle * PERIOD_NS * NS
    return start, start + PERIOD_NS * NS


def operation_window(cycle):
    """PHI2 of the operation's cycle through PHI1 of the next: its precharge or latch, then its lines."""
    start = (cycle + 0.5) * PERIOD_NS * NS
    return start, start + PERIOD_NS * NS


def source_energy(waves, name, start, stop):
    return figures.delivered_energy(waves, f"v_{name}", f"i_{name}", start, stop)


def input_energy(waves, name, level, start, stop):
    """Energy that a static driver on a supply of the given level spends on an input: the charge that the input
    draws while its source rises or stays high, at that level. Charge that flows while the source falls or stays
    low goes to VSS."""
    times, amps = figures.window(waves, f"in_{name}", start, stop)
    volts = figures.window(waves, f"src_{name}", start, stop)[1]
    slope = numpy.gradient(volts, times)
    threshold = level / EDGE_LIMIT
    pulled_up = (slope > threshold) | ((volts > level / 2) & (slope >= -threshold))
    return float(level * numpy.trapezoid(numpy.where(pulled_up, amps, 0.0), times))


def resistance_loss(currents, start, stop, ohms=SOURCE_OHMS, step=1e-12):
    """Loss in one source resistance that carries the sum of the runs' phase currents, each on its own time grid."""
    if not currents:
        raise WaveformError("no phase currents for the source resistance")
    grid = numpy.arange(start, stop, step)
    grid = numpy.append(grid, stop)
    total = numpy.zeros_like(grid)
    for waves, name in currents:
        figures.window(waves, name, start, stop)
        total += numpy.interp(grid, waves.time, waves[name])
    return float(ohms * numpy.trapezoid(total ** 2, grid))


def rise_time(waves, name, level, start, stop):
    """Time after start at which a column first rises through level, interpolated between points."""
    times, values = figures.window(waves, name, start, stop)
    above = numpy.nonzero(values >= level)[0]
    if above.size == 0:
        raise WaveformError(f"{waves.source}: {name} does not reach {level:.4g} from {start:.4g} to {stop:.4g} s")
    index = int(above[0])
    if index == 0:
        raise WaveformError(f"{waves.source}: {name} is already above {level:.4g} at {start:.4g} s")
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]) - start)


def levels(runs):
    """VDD and VDDH of the corner, from the supplies of the column run."""
    column = runs["column"]
    return {"vdd": float(column["v_vdd_col"][0]), "vddh": float(column["v_vddh_col"][0])}


def side_energy(runs, side, start, stop, supply):
    """Energy of each block of one side in one window, in J for the whole macro, and its phase part."""
    blocks = {}
    phase = 0.0
    for block, members in BLOCKS[side].items():
        total = 0.0
        for run, name in members:
            energy = source_energy(runs[run], name, start, stop)
            total += energy
            if name.startswith("phi"):
                phase += energy
        blocks[block] = total
    for run, name in CONTROL_INPUTS[side]:
        level = supply["vddh"] if name in HIGH_SUPPLY_INPUTS else supply["vdd"]
        blocks["control"] += input_energy(runs[run], name, level, start, stop)
    resistance = sum(resistance_loss([(runs[run], f"i_{phase_name}") for run in names], start, stop)
                     for phase_name, names in PHASE_RUNS[side].items())
    blocks["source_resistance"] = resistance
    return blocks, phase + resistance


def check_partition(runs):
    """Every source and input of every block run belongs to one block of each side that uses the run, and every
    run with a phase shares that phase's source resistance."""
    for side in BLOCKS:
        members = {}
        for names in BLOCKS[side].values():
            for run, name in names:
                members.setdefault(run, []).append(name)
        inputs = {}
        for run, name in CONTROL_INPUTS[side]:
            inputs.setdefault(run, []).append(name)
        used = set(members) | set(inputs) | {run for names in PHASE_RUNS[side].values() for run in names}
        for run in sorted(used):
            if run not in runs:
                raise WaveformError(f"no waveforms of the {run} run")
            columns = runs[run].columns
            sources = sorted(name[2:] for name in columns if name.startswith("i_") and name[2:] not in PHASE_SOURCES)
            if sorted(members.get(run, [])) != sources:
                raise WaveformError(f"{side}: the blocks take {sorted(members.get(run, []))} of the {run} run, "
                                    f"which has sources {sources}")
            driven = sorted(name[3:] for name in columns if name.startswith("in_"))
            if sorted(inputs.get(run, [])) != driven:
                raise WaveformError(f"{side}: the control takes inputs {sorted(inputs.get(run, []))} of the {run} "
                                    f"run, which has inputs {driven}")
            for phase in PHASE_SOURCES:
                if (f"i_{phase}" in columns) != (run in PHASE_RUNS[side][phase]):
                    raise WaveformError(f"{side}: {phase} of the {run} run and its source resistance disagree")


def per_column(blocks):
    return {block: energy / (COLUMNS * FJ) for block, energy in blocks.items()}


def evaluate(runs):
    """Figures of both sides from the block runs' waveforms (fJ per column unless named otherwise)."""
    check_partition(runs)
    supply = levels(runs)
    results = {}
    for side in ("er", "con"):
        windows = {
            "changed_0": cycle_window(CHANGED_CYCLES[0]),
            "changed_1": cycle_window(CHANGED_CYCLES[1]),
            "same_0": cycle_window(SAME_CYCLES[0]),
            "same_1": cycle_window(SAME_CYCLES[1]),
            "idle": cycle_window(IDLE_CYCLE),
            "after_idle_first": cycle_window(AFTER_IDLE_CYCLES[0]),
            "after_idle_second": cycle_window(AFTER_IDLE_CYCLES[1]),
            "read_after_write": operation_window(READ_AFTER_WRITE),
            "read_after_read": operation_window(READ_AFTER_READ),
        }
        totals, phases, split = {}, {}, {}
        for kind, (start, stop) in windows.items():
            blocks, phase = side_energy(runs, side, start, stop, supply)
            split[kind] = per_column(blocks)
            totals[kind] = sum(split[kind].values())
            phases[kind] = phase / (COLUMNS * FJ)
        for kind in ("changed", "same"):
            totals[kind] = (totals[f"{kind}_0"] + totals[f"{kind}_1"]) / 2
            phases[kind] = (phases[f"{kind}_0"] + phases[f"{kind}_1"]) / 2
            for block in split[f"{kind}_0"]:
                results[f"{side}_{kind}_{block}_fj"] = (split[f"{kind}_0"][block] + split[f"{kind}_1"][block]) / 2
        results[f"{side}_changed_fj"] = totals["changed"]
        results[f"{side}_same_fj"] = totals["same"]
        results[f"{side}_changed_phase_fj"] = phases["changed"]
        results[f"{side}_same_phase_fj"] = phases["same"]
        results[f"{side}_idle_fj"] = totals["idle"]
        results[f"{side}_changed_after_idle_fj"] = (totals["after_idle_first"] + totals["after_idle_second"]
                                                    - totals["idle"])
        results[f"{side}_read_after_write_fj"] = totals["read_after_write"]
        results[f"{side}_read_after_read_fj"] = totals["read_after_read"]
        results[f"{side}_turn_fj"] = totals["read_after_write"] - totals["read_after_read"]
    results.update(swing_times(runs, supply["vdd"]))
    results["bl_diff_nominal_mv"] = sense_differential(runs["column"], supply["vdd"])
    return results


def swing_times(runs, vdd):
    """Times to 95% of VDD from the start of each driver's window: bit line BLB and word line 0 pulse in PHI1 of
    the changed-write cycle (the write of 0 to row 0 before it), predecoded line a0 in PHI2 of that write."""
    level = 0.95 * vdd
    phi1_start = SWING_CYCLE * PERIOD_NS * NS
    phi2_start = (SWING_CYCLE - 0.5) * PERIOD_NS * NS
    half = PERIOD_NS / 2 * NS
    results = {}
    for side, column, row in (("er", "column", "row"), ("con", "column_conv", "row_conv")):
        results[f"{side}_bl_t95_ns"] = rise_time(runs[column], "wave_blb", level, phi1_start, phi1_start + half) / NS
        results[f"{side}_wl_t95_ns"] = rise_time(runs[row], "wave_wl0", level, phi1_start, phi1_start + half) / NS
        results[f"{side}_pl_t95_ns"] = rise_time(runs[row], "wave_pa0", level, phi2_start, phi2_start + half) / NS
    return results


def sense_differential(waves, vdd):
    """Bit-line differential when SAE rises through VDD/2 in PHI1 after the sensed read, in mV."""
    start = (SENSED_READ + 1) * PERIOD_NS * NS
    when = start + rise_time(waves, "wave_sae", vdd / 2, start, start + PERIOD_NS / 2 * NS)
    return 1000 * abs(figures.value_at(waves, "wave_bl", when) - figures.value_at(waves, "wave_blb", when))


def transistor_run(waves):
    """Per-column energy of the macro's changed write after a write and its blocks, and of its unchanged write."""
    names = check_energy.SOURCES + check_energy.BRANCHES
    energies = {name: sum(check_energy.energy(waves, name, cycle) for cycle in CHANGED_CYCLES) / len(CHANGED_CYCLES)
                for name in names}
    scale = 1 / (COLUMNS * FJ)
    results = {"transistor_fj": sum(energies[name] for name in check_energy.SOURCES) * scale}
    for block, members in check_energy.BLOCKS.items():
        results[f"transistor_{block}_fj"] = sum(energies[name] for name in members) * scale
    phases = sum(energies[name] for name in check_energy.PHASES)
    branches = sum(energies[name] for name in check_energy.BRANCHES)
    results["transistor_source_resistance_fj"] = (phases - branches) * scale

    # unchanged write after a write, the transistors' F
    same = sum(check_energy.energy(waves, name, cycle) for name in check_energy.SOURCES for cycle in SAME_CYCLES)
    results["transistor_same_fj"] = same / len(SAME_CYCLES) * scale
    return results
