# ============================================================================
# check_sa_offset.py   Sense-amplifier offset from the bisection steps
# ============================================================================

import sys
from pathlib import Path

from . import figures
from .waveform import WaveformError

TABLE = "sa_offset.dat"

# Search of benches/sa_offset.sp: input difference from -100 to +100 mV, 12 halvings
LOW_V = -0.1
HIGH_V = 0.1
STEPS = 12

# Tried differences are printed to six significant digits
TRIED_TOLERANCE_V = 1e-6


def read(path):
    """Rows of step, tried input difference (V) and final Q less VDD/2 (V)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0].split() != ["step", "vd", "split"]:
        raise WaveformError(f"{path}: the header is not 'step vd split'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 3:
            raise WaveformError(f"{path}: line {number} has {len(words)} values, not 3")
        try:
            step, tried, split = (float(word) for word in words)
        except ValueError:
            raise WaveformError(f"{path}: line {number} holds a value that is not a number") from None
        rows.append((step, tried, split))
    return rows


def evaluate(rows, source="sa_offset"):
    """Repeat the bisection from the recorded decisions, check each tried difference, return the offset."""
    if len(rows) != STEPS:
        raise WaveformError(f"{source}: {len(rows)} search steps, the search makes {STEPS}")
    low, high = LOW_V, HIGH_V
    for index, (step, tried, split) in enumerate(rows):
        middle = (low + high) / 2
        if step != index:
            raise WaveformError(f"{source}: step {step:g} where step {index} belongs")
        if abs(tried - middle) > TRIED_TOLERANCE_V:
            raise WaveformError(f"{source}: step {index} tried {1000 * tried:.4f} mV, the bisection gives {1000 * middle:.4f} mV")

        # Q goes high when BL is above BLB by more than the offset
        if split > 0:
            high = middle
        else:
            low = middle
    if low == LOW_V or high == HIGH_V:
        raise WaveformError(f"{source}: every step went one way, so the offset lies beyond "
                            f"{1000 * LOW_V:g} to {1000 * HIGH_V:g} mV")
    return {"offset_mv": 1000 * (low + high) / 2}


def main(argv=None):
    return figures.report("sa_offset", evaluate, TABLE, argv, reader=read)


if __name__ == "__main__":
    sys.exit(main())
