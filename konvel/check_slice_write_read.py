# ============================================================================
# check_slice_write_read.py   Write and read-back of the slice's far cell
# ============================================================================

import sys

from . import figures

TABLE = "slice_write_read.dat"

FJ = 1e-15

# Times of benches/slice_write_read.sp
CELL_ONE_NS = 29.0
READ_ONE_NS = 38.0
CELL_ZERO_NS = 49.0
READ_ZERO_NS = 58.0
BL_TOP_NS = 23.5
BLB_TOP_NS = 43.5
SENSE_ONE_NS = 34.2
SENSE_ZERO_NS = 54.2

# The write of 0, which changes the data: PHI2(3) and PHI1(4)
WRITE_NS = (35.0, 45.0)

SUPPLIES = {"phase": ("phi1", "phi2"), "vdd": ("vdd",), "vddh": ("vddh",)}

COLUMNS = ("vdd", "bl", "blb", "q", "cell_q", "iso_bl", "iso_blb",
           *[f"{kind}_{name}" for names in SUPPLIES.values() for name in names for kind in ("v", "i")])


def column_energy(waves, start_ns, stop_ns):
    """Energy by supply over a window, in fJ."""
    start, stop = figures.ns(start_ns), figures.ns(stop_ns)
    return {supply: sum(figures.delivered_energy(waves, f"v_{name}", f"i_{name}", start, stop) for name in names) / FJ
            for supply, names in SUPPLIES.items()}


def evaluate(waves):
    waves.require(COLUMNS)
    amp = float(waves["vdd"][0])

    def value(name, time_ns):
        return figures.value_at(waves, name, figures.ns(time_ns))

    # Cell after each write, Q after each read
    errors = (int(value("cell_q", CELL_ONE_NS) < amp / 2) + int(value("q", READ_ONE_NS) < amp / 2)
              + int(value("cell_q", CELL_ZERO_NS) > amp / 2) + int(value("q", READ_ZERO_NS) > amp / 2))

    # Written line before PHI1 falls, differential at each sense edge
    bl_top, blb_top = value("bl", BL_TOP_NS), value("blb", BLB_TOP_NS)
    margin_one = value("bl", SENSE_ONE_NS) - value("blb", SENSE_ONE_NS)
    margin_zero = value("blb", SENSE_ZERO_NS) - value("bl", SENSE_ZERO_NS)

    energy = column_energy(waves, *WRITE_NS)
    return {
        "errors": errors,
        "write_fj": sum(energy.values()),
        "write_phase_fj": energy["phase"],
        "write_vdd_fj": energy["vdd"],
        "write_vddh_fj": energy["vddh"],
        "bl_high_pct": 100 * bl_top / amp,
        "swing_pct": 100 * min(bl_top, blb_top) / amp,
        "boot_max_v": max(float(waves["iso_bl"].max()), float(waves["iso_blb"].max())),
        "bl_diff_mv": 1000 * min(margin_one, margin_zero),
    }


def main(argv=None):
    return figures.report("slice_write_read", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
