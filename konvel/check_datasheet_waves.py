# ============================================================================
# check_datasheet_waves.py   Swing, bootstrap and read of the datasheet waves
# ============================================================================

import sys

from . import figures

TABLE = "waves.dat"
COLUMNS = ("vdd", "bl", "blb", "iso_bl", "q")
PERIOD_NS = 10.0

# Cycles of benches/datasheet_waves.sp in which the lines act
WRITE_ONE = 3
READ_ONE = 4
WRITE_ZERO = 5
READ_ZERO = 6

# Times within a cycle
FLAT_END_NS = 3.5
BEFORE_PHI1_NS = -0.1
BOOT_WINDOW_NS = 5.0
SENSE_NS = 8.0


def at(cycle, offset_ns):
    return figures.ns(cycle * PERIOD_NS + offset_ns)


def evaluate(waves):
    waves.require(COLUMNS)
    supply = float(waves["vdd"][0])
    half = supply / 2

    # written lines at the end of the flat top
    bl_top = figures.value_at(waves, "bl", at(WRITE_ONE, FLAT_END_NS))
    blb_top = figures.value_at(waves, "blb", at(WRITE_ZERO, FLAT_END_NS))

    # isolation node of the write of 1
    iso_init = figures.value_at(waves, "iso_bl", at(WRITE_ONE, BEFORE_PHI1_NS))
    iso_top = figures.maximum(waves, "iso_bl", at(WRITE_ONE, 0), at(WRITE_ONE, BOOT_WINDOW_NS))

    # Q from the start of each read's word-line cycle
    q_rise = figures.crossing(waves, "q", half, at(READ_ONE, 0), at(READ_ZERO, 0), "rise")
    q_fall = figures.crossing(waves, "q", half, at(READ_ZERO, 0), waves.stop, "fall")
    valid_ns = max(q_rise * 1e9 - READ_ONE * PERIOD_NS, q_fall * 1e9 - READ_ZERO * PERIOD_NS)

    # read-back
    q_one = figures.value_at(waves, "q", at(READ_ONE, SENSE_NS))
    q_zero = figures.value_at(waves, "q", at(READ_ZERO, SENSE_NS))
    errors = int(q_one < half) + int(q_zero > half)

    return {
        "bl_top_pct": 100 * bl_top / supply,
        "blb_top_pct": 100 * blb_top / supply,
        "iso_init_v": iso_init,
        "iso_top_v": iso_top,
        "boot_gain": (iso_top - iso_init) / supply,
        "q_valid_ns": valid_ns,
        "read_errors": errors,
    }


def main(argv=None):
    return figures.report("datasheet_waves", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
