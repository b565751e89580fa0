# ============================================================================
# check_control.py   Windows, edges and energy of the control block
# ============================================================================

import sys

from . import figures

TABLE = "control.dat"

PERIOD_NS = 10.0

# Cycles 0 to 9 of benches/control.sp: idle, write, write, read, read,
# no-op (WE = 1), write, read, no-op (WE = 0), idle
CHIP_SELECT = (0, 1, 1, 1, 1, 0, 1, 1, 0, 0)
WRITE_ENABLE = (0, 1, 1, 0, 0, 1, 1, 0, 0, 0)

# Squared phase edges are taken in cycle 2, from 0.2 ns before to 1 ns after each nominal edge
EDGE_CYCLE = 2
EDGE_CENTRES_NS = (0.75, 4.25, 5.75, 9.25)

# Cycles whose energy is printed: a write after an idle cycle, a read after a write, an idle cycle after a no-op
ENERGY_CYCLES = {"write": 1, "read": 3, "idle": 9}
SUPPLIES = {"vdd": ("vdd",), "vddh": ("vddh",), "phase": ("phi1", "phi2")}

COLUMNS = ("vdd", "vddh", "phi1", "phi2", "wr", "rd", "pre", "pcb", "sae", "phi1b", "phi2b", "ws", "wqb",
           *[f"{kind}_{name}" for names in SUPPLIES.values() for name in names for kind in ("v", "i")])


def at(cycle, offset_ns):
    return figures.ns(cycle * PERIOD_NS + offset_ns)


def wrong_level(waves, name, wanted, cycle, start_ns, stop_ns, high, low):
    """True when a line is wrong anywhere in a window: below high where wanted, above low where not."""
    start, stop = at(cycle, start_ns), min(at(cycle, stop_ns), waves.stop)
    if wanted:
        return figures.minimum(waves, name, start, stop) < high
    return figures.maximum(waves, name, start, stop) > low


def cycle_check(waves, cycle, supply, boot_supply):
    """Wrong windows of one cycle, PCB restored or not, SAE delay (ps or None) and WS delay (ps or None)."""
    half, high, low = supply / 2, 0.8 * supply, 0.2 * supply
    wanted_wr = CHIP_SELECT[cycle] and WRITE_ENABLE[cycle]
    wanted_rd = CHIP_SELECT[cycle] and not WRITE_ENABLE[cycle]
    wanted_sae = CHIP_SELECT[cycle - 1] and not WRITE_ENABLE[cycle - 1]
    wanted_before = CHIP_SELECT[cycle - 1] and WRITE_ENABLE[cycle - 1]
    wrong, restored, sae_delay, ws_delay = 0, True, None, None

    # WR and RD held from mid PHI1 flat top to the end of the cycle
    wrong += wrong_level(waves, "wr", wanted_wr, cycle, 2.5, 10.0, high, low)
    wrong += wrong_level(waves, "rd", wanted_rd, cycle, 2.5, 10.0, high, low)

    # PRE asserted in the PHI1 flat top and released through PHI2
    wrong += wrong_level(waves, "pre", False, cycle, 1.5, 3.5, high, low)
    wrong += wrong_level(waves, "pre", True, cycle, 5.0, 10.0, high, low)

    # PCB asserted in the PHI2 flat top of a read only, after SAE has fallen,
    # and released (0.9 VDD) before PHI1 of the next cycle rises
    if wanted_rd:
        wrong += wrong_level(waves, "pcb", False, cycle, 7.0, 8.5, high, low)
        wrong += wrong_level(waves, "pcb", True, cycle, 0.0, 5.5, high, low)
        if figures.value_at(waves, "pcb", at(cycle, 5.5)) < half:
            asserted = at(cycle, 5.5)
        elif figures.minimum(waves, "pcb", at(cycle, 5.5), at(cycle, 9.0)) < half:
            asserted = figures.crossing(waves, "pcb", half, at(cycle, 5.5), at(cycle, 9.0), "fall")
        else:
            asserted = None
        if asserted is not None:
            wrong += figures.value_at(waves, "sae", asserted) > low
        if figures.value_at(waves, "pcb", at(cycle + 1, 0.0)) < 0.9 * supply:
            restored = False
            wrong += 1
    else:
        wrong += wrong_level(waves, "pcb", True, cycle, 0.0, 10.0, high, low)

    # SAE from PHI1 falling to PHI2 rising, after a read only. The squared
    # phases lag by up to 0.5 ns at ss, so each window leaves 0.9 ns for an edge.
    if wanted_sae:
        wrong += wrong_level(waves, "sae", True, cycle, 4.8, 5.6, high, low)
        wrong += wrong_level(waves, "sae", False, cycle, 0.0, 4.0, high, low)
        wrong += wrong_level(waves, "sae", False, cycle, 6.6, 10.0, high, low)
        try:
            phase = figures.crossing(waves, "phi1", half, at(cycle, 3.5), at(cycle, 5.0), "fall")
            sense = figures.crossing(waves, "sae", half, at(cycle, 4.0), at(cycle, 5.6), "rise")
            sae_delay = (sense - phase) * 1e12
        except figures.NoCrossing:
            wrong += 1
    else:
        wrong += wrong_level(waves, "sae", False, cycle, 0.0, 10.0, high, low)

    # WS and WQB hold the write state from 8.0 ns of PHI2(k) to the end of
    # PHI1(k+1), which leaves the isolation nodes 2 ns to charge or empty
    wrong += wrong_level(waves, "ws", wanted_wr, cycle, 8.0, 15.0, 0.9 * boot_supply, 0.1 * boot_supply)
    wrong += wrong_level(waves, "wqb", not wanted_wr, cycle, 8.0, 15.0, high, low)

    # WS rise, PHI2 at VDD/2 to WS at 0.9 VDDH, on a write after another
    # operation. A WS that never gets there counts as the whole search
    # window, so a stalled WS never reads as a fast one.
    if wanted_wr and not wanted_before:
        try:
            phase = figures.crossing(waves, "phi2", half, at(cycle, 5.0), at(cycle, 7.0), "rise")
        except figures.NoCrossing:
            wrong += 1
        else:
            try:
                state = figures.crossing(waves, "ws", 0.9 * boot_supply, at(cycle, 5.0), at(cycle, 10.0), "rise")
            except figures.NoCrossing:
                wrong += 1
                state = at(cycle, 10.0)
            ws_delay = (state - phase) * 1e12
    return wrong, restored, sae_delay, ws_delay


def edge_ps(waves, name, supply):
    """Slowest 10 to 90 percent edge of a squared phase in one cycle."""
    edges = [figures.time_between(waves, name, 0.1 * supply, 0.9 * supply,
                                  at(EDGE_CYCLE, centre - 0.2), at(EDGE_CYCLE, centre + 1.0))
             for centre in EDGE_CENTRES_NS]
    return max(edges) * 1e12


def evaluate(waves):
    waves.require(COLUMNS)
    supply = float(waves["vdd"][0])
    boot_supply = float(waves["vddh"][0])
    window_errors, restore_ok, sae_delays, ws_delays = 0, 1, [0.0], [0.0]
    for cycle in range(1, len(CHIP_SELECT)):
        wrong, restored, sae_delay, ws_delay = cycle_check(waves, cycle, supply, boot_supply)
        window_errors += int(wrong > 0)
        restore_ok = restore_ok if restored else 0
        if sae_delay is not None:
            sae_delays.append(sae_delay)
        if ws_delay is not None:
            ws_delays.append(ws_delay)

    results = {
        "window_errors": window_errors,
        "sae_delay_ps": max(sae_delays),
        "phib_edge_ps": edge_ps(waves, "phi2b", supply),
        "phi1b_edge_ps": edge_ps(waves, "phi1b", supply),
        "pcb_restore_ok": restore_ok,
        "ws_delay_ps": max(ws_delays),
    }

    # Energy of one cycle from each source
    for label, cycle in ENERGY_CYCLES.items():
        start, stop = at(cycle, 0.0), at(cycle + 1, 0.0)
        for supply_name, names in SUPPLIES.items():
            energy = sum(figures.delivered_energy(waves, f"v_{name}", f"i_{name}", start, stop) for name in names)
            results[f"{label}_{supply_name}_fj"] = energy * 1e15
    results["idle_fj"] = sum(results[f"idle_{name}_fj"] for name in SUPPLIES)
    return results


def main(argv=None):
    return figures.report("control", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
