# ============================================================================
# step_check.py   Pattern figures at two step caps, against resolution
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

# Largest difference that still counts as the same figure
RESOLUTION = {
    "errors":      0,
    "reads":       0,
    "idle_pulses": 0,
    "bl_high_pct": 0.1,
    "shift_high_pct": 0.1,
    "wl_high_pct": 0.1,
    "clamp_pct":   0.1,
    "boot_max_v":  0.01,
}

LINE = re.compile(r"^([a-z_]+) = (\S+)$")


class StepError(Exception):
    pass


def figures(path):
    """The 'name = value' lines that the pattern bench printed into its command log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StepError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in RESOLUTION:
            try:
                value = float(match.group(2))
            except ValueError:
                raise StepError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise StepError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = sorted(set(RESOLUTION) - set(found))
    if missing:
        raise StepError(f"{path}: no figure {missing[0]}")
    return found


def compare(coarse, fine):
    """(name, coarse, fine, difference, within) for every figure, in the order of RESOLUTION."""
    return [(name, coarse[name], fine[name], coarse[name] - fine[name],
             abs(coarse[name] - fine[name]) <= RESOLUTION[name] + 1e-12) for name in RESOLUTION]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the pattern's figures at two step caps")
    parser.add_argument("coarse", help="command log of the run at the sign-off's step cap")
    parser.add_argument("fine", help="command log of the run at the 50 ps cap")
    args = parser.parse_args(argv)
    try:
        rows = compare(figures(args.coarse), figures(args.fine))
    except StepError as error:
        print(f"step_check: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<12} {'sign-off cap':>13} {'50 ps cap':>12} {'difference':>11} {'resolution':>11}")
    for name, coarse, fine, difference, within in rows:
        print(f"{name:<12} {coarse:>13.6g} {fine:>12.6g} {difference:>+11.4g} {RESOLUTION[name]:>11g}"
              + ("" if within else "  outside"))
    outside = [row[0] for row in rows if not row[4]]
    print("every figure within its resolution" if not outside else "outside their resolution: " + ", ".join(outside))
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
