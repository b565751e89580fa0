# ============================================================================
# model_fake_ngspice.py   Stand-in simulator for the model runner's tests
# ============================================================================

import sys
from pathlib import Path

deck = Path(sys.argv[-1])
text = deck.read_text()
if "* fail" in text:
    print("Error: simulation interrupted")
    sys.exit(1)
if "* garbled" in text:
    (deck.parent / f"{deck.stem}.dat").write_text("time level\n0 1\n1e-9 one\n")
    sys.exit(0)
(deck.parent / f"{deck.stem}.dat").write_text("time level\n0 0\n1e-9 1.2\n2e-9 1.2\n")
print("Note: Simulation executed from .control section")
