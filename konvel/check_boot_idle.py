# ============================================================================
# check_boot_idle.py   Isolation node after an idle period
# ============================================================================

import sys

from . import figures

TABLE = "boot_idle.dat"

# Times of benches/boot_idle.sp
IDLE_NS = 1000.0
PULSE_END_NS = 1006.0
TOP_NS = 1003.5

COLUMNS = ("vdd", "wl8", "iso")


def evaluate(waves):
    waves.require(COLUMNS)
    amp = float(waves["vdd"][0])
    idle, stop = figures.ns(IDLE_NS), figures.ns(PULSE_END_NS)
    return {
        "iso_idle_v": figures.value_at(waves, "iso", idle),
        "iso_peak_v": figures.maximum(waves, "iso", idle, stop),
        "iso_dc_v": figures.value_at(waves, "iso", 0.0),
        "line_high_pct": 100 * figures.value_at(waves, "wl8", figures.ns(TOP_NS)) / amp,
    }


def main(argv=None):
    return figures.report("boot_idle", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
