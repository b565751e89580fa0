# ============================================================================
# plots.py   Datasheet plots: waveforms and write energy
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

from . import datasheet, model, waveform  # noqa: E402

NS = 1e-9
DPI = 100
WAVES = ("phi1", "phi2", "wl0", "bl", "blb", "iso_bl", "cell", "q")
BURST_ACTIVITY = 0.5
BURST_LENGTHS = numpy.arange(1, 65)


# ============================================================================
# Figures of the model bench
# ============================================================================

def energy_terms(runs):
    """F, I, P, S and B per column from the model bench at tt."""
    return {term: runs.figure(datasheet.MODEL, "tt", f"{term}_fj") for term in ("f", "i", "p", "s", "b")}


# ============================================================================
# Plots
# ============================================================================

def plot_waves(waves_path, output):
    waves = waveform.read(waves_path)
    waves.require(WAVES)
    time = waves.time / NS
    figure, axes = pyplot.subplots(4, 1, sharex=True, figsize=(6.4, 6.0))
    panels = (
        (("phi1", "PHI1"), ("phi2", "PHI2")),
        (("wl0", "WL0"), ("bl", "BL"), ("blb", "BLB")),
        (("iso_bl", "BL isolation node"),),
        (("cell", "cell 0 node Q"), ("q", "Q pin")),
    )
    for axis, lines in zip(axes, panels):
        for name, label in lines:
            axis.plot(time, waves[name], label=label, linewidth=1.0)
        axis.set_ylabel("V")
        axis.legend(loc="upper right", fontsize=7, frameon=False)
        axis.grid(True, linewidth=0.3)
    for start, text in ((30, "write 1"), (40, "read"), (50, "write 0"), (60, "read")):
        axes[0].annotate(text, (start + 0.5, 1.05 * waves["phi1"].max()), fontsize=7, annotation_clip=False)
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(20, time[-1])
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    pyplot.close(figure)


def plot_activity(terms, output):
    activity = numpy.linspace(0, 1, 101)
    recovery = terms["f"] + activity * terms["i"]
    conventional = terms["s"] + activity * terms["b"]
    figure, axis = pyplot.subplots(figsize=(5.0, 3.4))
    axis.plot(activity, recovery, label="energy recovery, F + a I")
    axis.plot(activity, conventional, label="conventional, S + a B")
    axis.plot(activity, recovery + terms["p"], linestyle="--", label="energy recovery after a CS = 0 cycle")
    axis.set_xlabel("switching activity a")
    axis.set_ylabel("energy per written column (fJ)")
    axis.legend(fontsize=7, frameon=False)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    pyplot.close(figure)


def plot_burst(terms, output):
    recovery, conventional = zip(*(model.burst_energy(terms["f"], terms["i"], terms["p"], terms["s"], terms["b"],
                                                      BURST_ACTIVITY, int(writes)) for writes in BURST_LENGTHS))
    figure, axis = pyplot.subplots(figsize=(5.0, 3.4))
    axis.plot(BURST_LENGTHS, recovery, label="energy recovery, F + a I + P / n")
    axis.plot(BURST_LENGTHS, conventional, label="conventional, S + a B")
    axis.set_xscale("log", base=2)
    ticks = [2 ** power for power in range(7)]
    axis.set_xticks(ticks, [str(tick) for tick in ticks])
    axis.set_xlabel(f"writes in a burst after a CS = 0 cycle, n (activity {BURST_ACTIVITY})")
    axis.set_ylabel("energy per written column (fJ)")
    axis.legend(fontsize=7, frameon=False)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots.")
    parser.add_argument("plot", choices=("waves", "activity", "burst"))
    parser.add_argument("output", type=Path)
    parser.add_argument("--waves", type=Path, help="waves.dat of the datasheet_waves bench")
    parser.add_argument("--run", action="append", default=[], type=Path, help="a signoff folder with the model bench")
    args = parser.parse_args(argv)
    try:
        if args.plot == "waves":
            if args.waves is None:
                raise datasheet.DatasheetError("the waveform plot needs --waves")
            plot_waves(args.waves, args.output)
        else:
            terms = energy_terms(datasheet.Runs(datasheet.read_run(folder) for folder in args.run))
            (plot_activity if args.plot == "activity" else plot_burst)(terms, args.output)
    except (datasheet.DatasheetError, waveform.WaveformError, model.ModelError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
