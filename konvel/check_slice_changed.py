# ============================================================================
# check_slice_changed.py   Back-to-back changed writes on the full column
# ============================================================================

import sys

from . import figures
from .check_slice_write_read import SUPPLIES, column_energy

TABLE = "slice_changed.dat"

# Written line before PHI1 falls in the writes of 1, 0 and 1
TOPS_NS = (("bl", 23.5), ("blb", 33.5), ("bl", 43.5))

# Cell and Q after the last write
CELL_NS = 49.0
READ_NS = 58.0

# The last write, of 1 (PHI2(3) and PHI1(4)), and the write of 0 before it
WRITES_NS = {"write": (35.0, 45.0), "zero": (25.0, 35.0)}

COLUMNS = ("vdd", "bl", "blb", "q", "cell_q", "iso_bl", "iso_blb",
           *[f"{kind}_{name}" for names in SUPPLIES.values() for name in names for kind in ("v", "i")])


def evaluate(waves):
    waves.require(COLUMNS)
    amp = float(waves["vdd"][0])

    def value(name, time_ns):
        return figures.value_at(waves, name, figures.ns(time_ns))

    results = {
        "errors": int(value("cell_q", CELL_NS) < amp / 2) + int(value("q", READ_NS) < amp / 2),
        "swing_pct": 100 * min(value(line, time) for line, time in TOPS_NS) / amp,
        "boot_max_v": max(float(waves["iso_bl"].max()), float(waves["iso_blb"].max())),
    }
    for label, window in WRITES_NS.items():
        energy = column_energy(waves, *window)
        results[f"{label}_fj"] = sum(energy.values())
        for supply, value_fj in energy.items():
            results[f"{label}_{supply}_fj"] = value_fj
    return results


def main(argv=None):
    return figures.report("slice_changed", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
