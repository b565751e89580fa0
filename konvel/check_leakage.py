# ============================================================================
# check_leakage.py   Array leakage per bit and macro standby current
# ============================================================================

import sys

from . import figures

TABLE = "leakage.dat"

# Windows of benches/leakage.sp, in ns
CELL_WINDOW = (3.0, 5.0)
STANDBY_WINDOW = (45.0, 60.0)
ARMED_WINDOW = (85.0, 100.0)
ISO_NS = 60.0
CELLS = 4

COLUMNS = ("vdd_macro", "vddh_macro", "i_cell", "i_bl", "i_macro", "i_macroh", "iso_bl", "iso_blb")


def drawn_na(waves, name, window):
    """Mean current drawn from a source over a window, in nA (ngspice reads current into the + terminal)."""
    return -1e9 * figures.average(waves, name, figures.ns(window[0]), figures.ns(window[1]))


def evaluate(waves):
    waves.require(COLUMNS)
    vdd = float(waves["vdd_macro"][0])
    vddh = float(waves["vddh_macro"][0])
    per_bit_pa = 1e3 * (drawn_na(waves, "i_cell", CELL_WINDOW) + drawn_na(waves, "i_bl", CELL_WINDOW)) / CELLS

    # Macro, phases stopped after a CS = 0 cycle and after a write
    results = {"pa_per_bit": per_bit_pa}
    for label, window in (("standby", STANDBY_WINDOW), ("armed", ARMED_WINDOW)):
        vdd_na = drawn_na(waves, "i_macro", window)
        vddh_na = drawn_na(waves, "i_macroh", window)
        results[f"{label}_vdd_na"] = vdd_na
        results[f"{label}_vddh_na"] = vddh_na
        results[f"{label}_uw"] = 1e-3 * (vdd_na * vdd + vddh_na * vddh)
    iso = figures.ns(ISO_NS)
    results["iso_standby_v"] = max(figures.value_at(waves, "iso_bl", iso), figures.value_at(waves, "iso_blb", iso))
    order = ("pa_per_bit", "standby_vdd_na", "standby_vddh_na", "standby_uw",
             "armed_vdd_na", "armed_vddh_na", "armed_uw", "iso_standby_v")
    return {name: results[name] for name in order}


def main(argv=None):
    return figures.report("leakage", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
