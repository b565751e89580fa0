# ============================================================================
# check_decoder.py   Row selects and predecoded lines of the decoder
# ============================================================================

import sys

from . import figures

TABLE = "decoder.dat"
PERIOD_NS = 10.0

# Cycles 0 to 11 of benches/decoder.sp, with CS = 0 in cycles 0 and 7
ADDRESS = (0, 0, 1, 0, 4, 0, 16, 0, 21, 63, 42, 0)
SELECT = (0, 1, 1, 1, 1, 1, 1, 0, 1, 1, 1, 1)
ROWS = (0, 1, 4, 16, 21, 63)
GROUPS = ("a", "b", "c")

COLUMNS = ("vdd", *[f"{kind}{row}" for kind in ("sel", "dyn") for row in ROWS],
           *[f"p{group}{line}" for group in GROUPS for line in range(4)])

# Times within a cycle
PHI2_RISE_NS = 5.0
SAMPLE_NS = 9.25
QUIET_NS = 3.5


def at(cycle, offset_ns):
    return figures.ns(cycle * PERIOD_NS + offset_ns)


def fields(address):
    """Predecoded codes of groups a, b and c."""
    return address % 4, (address // 4) % 4, address // 16


def rows(waves, supply):
    errors, valid_ns, false_pct, dip_pct = 0, 0.0, 0.0, 100.0
    half = supply / 2
    for row in ROWS:
        sel, dyn = f"sel{row}", f"dyn{row}"
        for cycle in range(1, len(ADDRESS)):
            matches = sum(a == b for a, b in zip(fields(ADDRESS[cycle]), fields(row)))
            wanted = SELECT[cycle] and matches == 3

            # SEL at the close of the word-line latch
            sample = figures.value_at(waves, sel, at(cycle, SAMPLE_NS))
            if wanted:
                if sample < half:
                    errors += 1
                elif figures.value_at(waves, sel, at(cycle, PHI2_RISE_NS)) >= half:
                    valid_ns = max(valid_ns, PHI2_RISE_NS)
                else:
                    rise = figures.crossing(waves, sel, half, at(cycle, PHI2_RISE_NS), at(cycle, SAMPLE_NS), "rise")
                    valid_ns = max(valid_ns, rise * 1e9 - cycle * PERIOD_NS)
                continue
            errors += int(sample > half)
            false_pct = max(false_pct, 100 * figures.maximum(waves, sel, at(cycle, QUIET_NS), at(cycle + 1, 0)) / supply)
            if SELECT[cycle] and matches == 2:
                dip_pct = min(dip_pct, 100 * figures.minimum(waves, dyn, at(cycle, QUIET_NS), at(cycle + 1, 0)) / supply)
    return errors, valid_ns, false_pct, dip_pct


def lines(waves, supply):
    errors = 0
    for group, divisor in zip(GROUPS, (1, 4, 16)):
        for line in range(4):
            for cycle in range(1, len(ADDRESS)):
                wanted = SELECT[cycle] and (ADDRESS[cycle] // divisor) % 4 == line
                peak = figures.maximum(waves, f"p{group}{line}", at(cycle, PHI2_RISE_NS), at(cycle + 1, 0))
                errors += int(peak < 0.9 * supply) if wanted else int(peak > 0.1 * supply)
    return errors


def evaluate(waves):
    waves.require(COLUMNS)
    supply = float(waves["vdd"][0])
    errors, valid_ns, false_pct, dip_pct = rows(waves, supply)
    return {
        "sel_errors": errors,
        "line_errors": lines(waves, supply),
        "sel_valid_ns": valid_ns,
        "false_sel_max_pct": false_pct,
        "share_dip_pct": dip_pct,
    }


def main(argv=None):
    return figures.report("decoder", evaluate, TABLE, argv)


if __name__ == "__main__":
    sys.exit(main())
