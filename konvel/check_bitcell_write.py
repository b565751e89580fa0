# ============================================================================
# check_bitcell_write.py   Write margin and hold of one cell
# ============================================================================

import sys

from . import figures, waveform

TABLE = "bitcell_write.dat"

# Times of benches/bitcell_write.sp
FALL_NS = 3.5
END_NS = 7.9

COLUMNS = ("vdd", "q", "qb", "wl")


def evaluate(waves):
    waves.require(COLUMNS)
    supply = float(waves["vdd"][0])

    # Word-line level where the cell flips on the rise
    split = waveform.Waveforms(waves.time, {"split": waves["q"] - waves["qb"]}, waves.source)
    flip = figures.crossing(split, "split", 0.0, waves.time[0], waves.stop, "rise")
    word_line = figures.value_at(waves, "wl", flip)

    # Dip of the written 1 while the word line trails the bit line down
    q_low = figures.minimum(waves, "q", figures.ns(FALL_NS), figures.ns(END_NS))

    end = figures.ns(END_NS)
    written = (figures.value_at(waves, "q", end) > 0.9 * supply
               and figures.value_at(waves, "qb", end) < 0.1 * supply)
    return {
        "write_margin_mv": 1000 * (supply - word_line),
        "fall_dip_mv": 1000 * (supply - q_low),
        "write_ok": int(written),
    }


def main(argv=None):
    return figures.report("bitcell_write", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
