# ============================================================================
# check_slice_bitline.py   Bit-line capacitance from the charge of a ramp
# ============================================================================

import sys

from . import figures

TABLE = "slice_bitline.dat"

FF = 1e-15

# Each line is ramped 0 to VDD at 10 ns (BL) or 30 ns (BLB); its charge is
# taken from 1 ns before the ramp to 8 ns after it.
RAMPS_NS = {"bl": 10.0, "blb": 30.0, "blc": 10.0, "blbc": 30.0}
FIGURES = {"bl": "bl_cap_ff", "blb": "blb_cap_ff", "blc": "bl_64_ff", "blbc": "blb_64_ff"}

COLUMNS = ("vdd", *RAMPS_NS, *[f"i_{line}" for line in RAMPS_NS])


def evaluate(waves):
    waves.require(COLUMNS)
    amp = float(waves["vdd"][0])
    results, swings = {}, []
    for line, ramp in RAMPS_NS.items():
        start, stop = figures.ns(ramp - 1.0), figures.ns(ramp + 9.0)
        swing = figures.value_at(waves, line, stop) - figures.value_at(waves, line, start)
        charge = -figures.integral(waves, f"i_{line}", start, stop)
        results[FIGURES[line]] = charge / swing / FF
        swings.append(100 * swing / amp)
    results["line_64_ff"] = max(results["bl_64_ff"], results["blb_64_ff"])

    # Every ramp must reach VDD for its charge to stand for the capacitance
    results["swing_pct"] = min(swings)
    return results


def main(argv=None):
    return figures.report("slice_bitline", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
