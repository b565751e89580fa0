# ============================================================================
# check_addr_driver.py   Selection, clamp and bootstrap of addr_driver
# ============================================================================

import sys

from . import figures
from .check_wl_driver import driver

TABLE = "addr_driver.dat"

# Times of benches/addr_driver.sp, in ns
TOPS_NS = (8.5, 28.5)
CLAMP_WINDOW = (15.0, 20.0)
INIT_NS = 24.99

COLUMNS = ("vdd", "line0", "line2", "iso")


def evaluate(waves):
    return driver(waves, "line0", "line2", TOPS_NS, CLAMP_WINDOW, INIT_NS)


def main(argv=None):
    return figures.report("addr_driver", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
