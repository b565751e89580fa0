# ============================================================================
# check_energy.py   Write energy per column from the ideal sources
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from . import figures, waveform

NS = 1e-9
FJ = 1e-15
COLUMNS = 64
PERIOD_NS = 10.0

# Ideal sources of the bench; each has columns v_NAME and i_NAME (into the + terminal)
SOURCES = ("phi1", "phi2", "vdd", "vdd_col", "vdd_row", "vdd_ctl", "vddh_col", "vddh_row", "vddh_addr", "vddh_ctl")
PHASES = ("phi1", "phi2")

# Phase branches behind the 5 ohm source resistance, measured by zero-volt sources
BRANCHES = ("phi1_col", "phi1_row", "phi1_latch", "phi1_ctl", "phi2_addr", "phi2_latch", "phi2_ctl")

# Every DC source and every phase branch belongs to exactly one block, so the
# blocks and the source resistance add up to column_fj.
BLOCKS = {
    "column": ("phi1_col", "vdd_col", "vddh_col"),
    "row": ("phi1_row", "vdd_row", "vddh_row"),
    "address": ("phi1_latch", "phi2_addr", "vdd", "vddh_addr"),
    "latch_clocks": ("phi2_latch",),
    "control": ("phi1_ctl", "phi2_ctl", "vdd_ctl", "vddh_ctl"),
}

# Cycles of benches/write_energy.sp: a steady write with its data changed, then writes after idle cycles
STEADY_CYCLE = 5
SAME_AFTER_IDLE = (8, 9)
CHANGED_AFTER_IDLE = (10, 11)
IDLE_CYCLE = 12


def energy(waves, name, cycle):
    start = cycle * PERIOD_NS * NS
    return figures.delivered_energy(waves, f"v_{name}", f"i_{name}", start, start + PERIOD_NS * NS)


def cycle_energy(waves, cycle):
    return sum(energy(waves, name, cycle) for name in SOURCES)


def check_partition(blocks=None):
    blocks = BLOCKS if blocks is None else blocks
    members = [name for names in blocks.values() for name in names]
    expected = [name for name in SOURCES if name not in PHASES] + list(BRANCHES)
    if sorted(members) != sorted(expected):
        raise ValueError(f"blocks {sorted(members)} do not partition {sorted(expected)}")


def evaluate(waves):
    check_partition()
    waves.require([f"{kind}_{name}" for name in SOURCES + BRANCHES for kind in ("v", "i")])
    per_column = 1 / (COLUMNS * FJ)

    steady = {name: energy(waves, name, STEADY_CYCLE) for name in SOURCES + BRANCHES}
    results = {"column_fj": sum(steady[name] for name in SOURCES) * per_column}

    # By supply
    results["phases_fj"] = sum(steady[name] for name in PHASES) * per_column
    results["vdd_fj"] = sum(steady[name] for name in SOURCES if name.startswith("vdd") and not name.startswith("vddh")) * per_column
    results["vddh_fj"] = sum(steady[name] for name in SOURCES if name.startswith("vddh")) * per_column
    results["source_resistance_fj"] = (results["phases_fj"]
                                       - sum(steady[name] for name in BRANCHES) * per_column)

    # By block
    for block, names in BLOCKS.items():
        results[f"block_{block}_fj"] = sum(steady[name] for name in names) * per_column
    results["unassigned_fj"] = (results["column_fj"] - results["source_resistance_fj"]
                                - sum(results[f"block_{block}_fj"] for block in BLOCKS))

    # Writes after a CS = 0 cycle
    idle = cycle_energy(waves, IDLE_CYCLE)
    results["idle_fj"] = idle * per_column
    for label, cycles in (("same_after_idle_fj", SAME_AFTER_IDLE), ("changed_after_idle_fj", CHANGED_AFTER_IDLE)):
        results[label] = (sum(cycle_energy(waves, cycle) for cycle in cycles) - idle) * per_column
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the write-energy bench")
    parser.add_argument("--waves", default=None, help="wrdata table (default: energy.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    waves_path = args.waves or Path(os.environ.get("SIGNOFF_DIR", ".")) / "energy.dat"
    try:
        results = evaluate(waveform.read(waves_path))
    except waveform.WaveformError as error:
        print(f"check_energy: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
