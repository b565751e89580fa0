# ============================================================================
# check_row_path.py   Latch captures of the address and word-line path
# ============================================================================

import sys

from . import figures

TABLE = "row_path.dat"
PERIOD_NS = 10.0

# Rows applied in cycles 0 to 4 of benches/row_path.sp, None for CS = 0
ROWS = (None, 0, 1, 2, 3)

# Every row lies in groups B0 and C0
ADDRESS_LINES = ("pa0", "pa1", "pa2", "pa3", "pb0", "pc0")
WORD_LINES = ("wl0", "wl1", "wl2", "wl3")
COLUMNS = ("vdd", *ADDRESS_LINES, *WORD_LINES)

# Windows within a cycle, in ns
PHI1 = (0.0, 5.0)
PHI2 = (5.0, 10.0)

# A wanted pulse reaches 90% of the phase, an unwanted one stays under 10%
HIGH = 0.9
LOW = 0.1


def wanted_address_line(line, row):
    """True if a predecoded line pulses for this row."""
    if row is None:
        return False
    if line.startswith("pa"):
        return row % 4 == int(line[2:])
    return True


def pulses(waves):
    """(wanted, peak as a share of VDD) for every line in every window the bench drives."""
    supply = float(waves["vdd"][0])
    found = []
    for cycle, row in enumerate(ROWS):
        start, stop = (figures.ns(cycle * PERIOD_NS + edge) for edge in PHI2)
        for line in ADDRESS_LINES:
            found.append((wanted_address_line(line, row), figures.maximum(waves, line, start, stop) / supply))

        # The word line of the row sampled in this cycle pulses in the next PHI1
        start, stop = (figures.ns((cycle + 1) * PERIOD_NS + edge) for edge in PHI1)
        for line in WORD_LINES:
            found.append((row is not None and line == f"wl{row}", figures.maximum(waves, line, start, stop) / supply))
    return found


def evaluate(waves):
    waves.require(COLUMNS)
    found = pulses(waves)
    wanted = [peak for want, peak in found if want]
    unwanted = [peak for want, peak in found if not want]
    return {
        "capture_errors": sum(peak < HIGH for peak in wanted) + sum(peak > LOW for peak in unwanted),
        "selected_pulses": len(wanted),
        "selected_low_pct": 100 * min(wanted),
        "unselected_high_pct": 100 * max(unwanted),
    }


def main(argv=None):
    return figures.report("row_path", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
