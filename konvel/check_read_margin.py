# ============================================================================
# check_read_margin.py   Column read margin at the sense edge
# ============================================================================

import sys

from . import figures

TABLE = "read_margin.dat"

# Times of benches/read_margin.sp. bl0 and blb0 are the column's bit-line
# ports at the sense amplifier, bl8 and blb8 the far end of the other cells.
RESTORE_NS = 7.75
SENSE_NS = 14.25
Q_VALID_NS = 15.25
Q_HELD_NS = 16.4
WL_TOP_NS = 13.5
WORD_LINE_NS = 10.0

COLUMNS = ("vdd", "bl0", "blb0", "bl8", "blb8", "q", "wl", "cell_q", "cell_qb")


def evaluate(waves):
    waves.require(COLUMNS)
    supply = float(waves["vdd"][0])

    def value(name, time_ns):
        return figures.value_at(waves, name, figures.ns(time_ns))

    # Far-end shortfall 2 ns into the precharge
    far_low = min(value("bl8", RESTORE_NS), value("blb8", RESTORE_NS))

    # Q high 1 ns after the sense edge and still high after SAE falls
    read_ok = value("q", Q_VALID_NS) > supply / 2 and value("q", Q_HELD_NS) > supply / 2

    # Read disturb of the selected cell
    bump = figures.maximum(waves, "cell_qb", figures.ns(WORD_LINE_NS), figures.ns(Q_HELD_NS))
    return {
        "restore_mv": 1000 * (supply - far_low),
        "bl_diff_mv": 1000 * (value("bl0", SENSE_NS) - value("blb0", SENSE_NS)),
        "read_ok": int(read_ok),
        "read_bump_mv": 1000 * bump,
        "cell_held": int(value("cell_q", Q_HELD_NS) > 0.9 * supply),
        "wl_high_pct": 100 * value("wl", WL_TOP_NS) / supply,
    }


def main(argv=None):
    return figures.report("read_margin", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
