# ============================================================================
# check_wl_driver.py   Selection, clamp and bootstrap of wl_driver
# ============================================================================

import sys

from . import figures

TABLE = "wl_driver.dat"

# Times of benches/wl_driver.sp, in ns: the line before PHI1 falls in the
# three selected pulses, the unselected pulse, and the isolation node
# before the second pulse
TOPS_NS = (3.5, 13.5, 33.5)
CLAMP_WINDOW = (20.0, 25.0)
INIT_NS = 9.99

COLUMNS = ("vdd", "wl0", "wl8", "iso")


def driver(waves, near, far, tops_ns, clamp_window, init_ns):
    """Figures of a bootstrapped driver bench; shared with the addr_driver bench."""
    waves.require(("vdd", near, far, "iso"))
    amp = float(waves["vdd"][0])
    start, stop = figures.ns(clamp_window[0]), figures.ns(clamp_window[1])
    lowest = min(figures.value_at(waves, far, figures.ns(time)) for time in tops_ns)
    clamp = max(figures.maximum(waves, near, start, stop), figures.maximum(waves, far, start, stop))
    return {
        "line_high_pct": 100 * lowest / amp,
        "clamp_pct": 100 * clamp / amp,
        "boot_max_v": float(waves["iso"].max()),
        "iso_dc_v": figures.value_at(waves, "iso", 0.0),
        "iso_init_v": figures.value_at(waves, "iso", figures.ns(init_ns)),
    }


def evaluate(waves):
    return driver(waves, "wl0", "wl8", TOPS_NS, CLAMP_WINDOW, INIT_NS)


def main(argv=None):
    return figures.report("wl_driver", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
