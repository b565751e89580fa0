# ============================================================================
# check_bl_driver.py   Rail, shifter and energy figures of bl_driver
# ============================================================================

import sys

from . import figures

TABLE = "bl_driver.dat"

FJ = 1e-15
PERIOD_NS = 10.0

# Operations of benches/bl_driver.sp, cycles 0 to 11, each acting in PHI1 of the next cycle
DATA = (1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1)
WRITE = (1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0)

# Kinds of cycle whose energy is taken from PHI2(k) through PHI1(k+1)
KINDS = {
    "changed": 1,
    "same": 2,
    "read": 3,
    "idle_entry": 5,
    "idle": 6,
    "after_idle_same": 7,
    "after_idle_changed": 9,
}

# Ideal sources; each has columns v_NAME and i_NAME (into the + terminal)
SUPPLIES = {"phase": ("phi1", "phi2"), "vdd": ("vdd",), "vddh": ("vddh",), "phi2b": ("phi2b",)}

PHI2_NS = 5.0

# Rail check in PHI1 of the next cycle
TOP_NS = 3.5
PHI1_END_NS = 5.0

# Shifter at the end of the PHI2 flat top, isolation node just before PHI1
SHIFT_NS = 8.5
BEFORE_PHI1_NS = 9.9
STEADY_ISO_NS = 29.9
ISO_SHORT_MV = 50.0

COLUMNS = ("vdd", "vddh", "bl0", "bl4", "blb0", "blb4", "iso_bl", "iso_blb", "clamp_bl", "clamp_blb",
           "ls", "lsb", "i_ws", "i_wqb",
           *[f"{kind}_{name}" for names in SUPPLIES.values() for name in names for kind in ("v", "i")])


def at(cycle, offset_ns):
    return figures.ns(cycle * PERIOD_NS + offset_ns)


def rails(waves, amp):
    """Pulsed rail, clamped rail and clamp gates in PHI1 after each operation."""
    errors, bl_high, clamp_high = 0, amp, 0.0
    for cycle, (data, write) in enumerate(zip(DATA, WRITE)):
        start, stop, top = at(cycle + 1, 0), at(cycle + 1, PHI1_END_NS), at(cycle + 1, TOP_NS)
        bl_top = figures.value_at(waves, "bl4", top)
        blb_top = figures.value_at(waves, "blb4", top)
        bl_max = figures.maximum(waves, "bl0", start, stop)
        blb_max = figures.maximum(waves, "blb0", start, stop)
        cl_max = figures.maximum(waves, "clamp_bl", start, stop)
        clb_max = figures.maximum(waves, "clamp_blb", start, stop)
        if write:
            if data:
                pulsed, clamped, gate_ok = bl_top, blb_max, clb_max > amp / 2
            else:
                pulsed, clamped, gate_ok = blb_top, bl_max, cl_max > amp / 2
            errors += int(pulsed < amp / 2 or clamped > amp / 10 or not gate_ok)
            bl_high = min(bl_high, pulsed)
            clamp_high = max(clamp_high, clamped)
        else:
            errors += int(bl_max > amp / 10 or blb_max > amp / 10 or cl_max > amp / 2 or clb_max > amp / 2)
    return errors, bl_high, clamp_high


def shifter(waves, high):
    """Late data shifts, and isolation nodes more than 50 mV below a steady write's before PHI1."""
    late, short, low_mv = 0, 0, 0.0
    steady = figures.value_at(waves, "iso_blb", figures.ns(STEADY_ISO_NS))
    for cycle, (data, write) in enumerate(zip(DATA, WRITE)):
        if not write:
            continue
        flat, before = at(cycle, SHIFT_NS), at(cycle, BEFORE_PHI1_NS)
        rising, falling, iso = ("ls", "lsb", "iso_bl") if data else ("lsb", "ls", "iso_blb")
        wrong = (figures.value_at(waves, rising, flat) < 0.9 * high
                 or figures.value_at(waves, falling, flat) > 0.1 * high)
        late += int(wrong)
        shortfall = 1000 * (steady - figures.value_at(waves, iso, before))
        short += int(shortfall > ISO_SHORT_MV)
        low_mv = max(low_mv, shortfall)
    return late, short, low_mv


def cycle_energy(waves, cycle, amp, high):
    """Energy by supply from PHI2(cycle) through PHI1(cycle + 1), in fJ."""
    start, stop = at(cycle, PHI2_NS), at(cycle + 1, PHI2_NS)
    energy = {supply: sum(figures.delivered_energy(waves, f"v_{name}", f"i_{name}", start, stop) for name in names) / FJ
              for supply, names in SUPPLIES.items()}

    # WS and WQB are charged as a CMOS driver would charge them: the net
    # charge that a line takes is drawn from VDDH or VDD, and a line that
    # gives charge back dumps it into VSS.
    q_ws = -figures.integral(waves, "i_ws", start, stop)
    q_wqb = -figures.integral(waves, "i_wqb", start, stop)
    energy["state"] = (high * max(q_ws, 0.0) + amp * max(q_wqb, 0.0)) / FJ
    return energy


def evaluate(waves):
    waves.require(COLUMNS)
    amp = float(waves["vdd"][0])
    high = float(waves["vddh"][0])
    results = {}

    # Energy of each kind of cycle
    by_kind = {}
    for kind, cycle in KINDS.items():
        energy = cycle_energy(waves, cycle, amp, high)
        by_kind[kind] = energy
        results[f"{kind}_fj"] = sum(energy.values())
        for supply, value in energy.items():
            results[f"{kind}_{supply}_fj"] = value

    # The data toggle is the VDDH difference between a changed and an
    # unchanged write after a no-op, the isolation-node charge that between
    # a changed and an unchanged write after a write, less the toggle.
    toggle = by_kind["after_idle_changed"]["vddh"] - by_kind["after_idle_same"]["vddh"]
    results["data_toggle_fj"] = toggle
    results["iso_charge_fj"] = by_kind["changed"]["vddh"] - by_kind["same"]["vddh"] - toggle

    errors, bl_high, clamp_high = rails(waves, amp)
    late, short, low_mv = shifter(waves, high)
    results["r1_errors"] = errors
    results["shift_late"] = late
    results["iso_short"] = short
    results["iso_low_mv"] = low_mv
    results["bl_high_pct"] = 100 * bl_high / amp
    results["clamp_pct"] = 100 * clamp_high / amp
    results["boot_max_v"] = max(float(waves["iso_bl"].max()), float(waves["iso_blb"].max()))
    return results


def main(argv=None):
    return figures.report("bl_driver", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
