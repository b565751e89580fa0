# ============================================================================
# check_pattern.py   Figures of the pattern bench from its waveforms
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from . import figures, pattern, waveform

NS = 1e-9


def predecoded_columns(definition):
    return sorted({line.lower() for row in definition.rows for line in pattern.predecoded_lines(row)})


def columns_needed(definition):
    return ["vdd", "vddh", "q", "bl", "blb", "ls", "lsb", *[f"wl{row}" for row in definition.rows],
            *predecoded_columns(definition)]


def evaluate(definition, waves):
    """Every figure of one part of the pattern, as a dict."""
    waves.require(columns_needed(definition))
    iso = [name for name in waves.columns if name.startswith("iso")]
    if not iso:
        raise waveform.WaveformError(f"{waves.source}: no isolation-node column (iso...)")
    period = definition.period_ns

    def at(cycle, offset_ns):
        # Times are summed in ns and only then turned into seconds, so that
        # the last window ends exactly where the run does
        return figures.ns(cycle * period + offset_ns)

    if waves.stop < definition.run_ns * NS * (1 - 1e-6):
        raise waveform.WaveformError(f"{waves.source}: the run stops at {waves.stop / NS:g} ns, the pattern needs {definition.run_ns:g} ns")

    def supply(time):
        return figures.value_at(waves, "vdd", time)

    # Read-back
    reads = pattern.expected_reads(definition)
    errors = 0
    for operation, expected in reads:
        time = at(operation.cycle + 1, pattern.Q_SAMPLE)
        errors += int((figures.value_at(waves, "q", time) > supply(time) / 2) != bool(expected))

    # Swing and clamp in PHI1 of the next cycle, and the data level shifter's
    # output for the new rail when that PHI1 starts
    bl_high, wl_high, clamp, shift_high, idle_pulses = [], [], [], [], 0
    for operation in definition.operations:
        start = at(operation.cycle + 1, 0.0)
        stop = at(operation.cycle + 1, pattern.PHI1_END)
        sample = at(operation.cycle + 1, pattern.PHI1_FALL_START)
        amplitude = supply(sample)
        selected = operation.row if operation.kind != "idle" else None
        for row in definition.rows:
            if row == selected:
                wl_high.append(100 * figures.value_at(waves, f"wl{row}", sample) / amplitude)
            else:
                clamp.append(100 * figures.maximum(waves, f"wl{row}", start, stop) / amplitude)
        if operation.kind == "write":
            high, low = ("bl", "blb") if operation.data else ("blb", "bl")
            bl_high.append(100 * figures.value_at(waves, high, sample) / amplitude)
            clamp.append(100 * figures.maximum(waves, low, start, stop) / amplitude)
            rising = "ls" if operation.data else "lsb"
            shift_high.append(100 * figures.value_at(waves, rising, start) / figures.value_at(waves, "vddh", start))
        if operation.kind == "idle":
            half = amplitude / 2
            lines = [f"wl{row}" for row in definition.rows] + ["bl", "blb"]
            idle_pulses += sum(figures.rise(waves, line, start, stop) > half for line in lines)
            phi2 = at(operation.cycle, pattern.PHI2_RISE)
            phi2_stop = at(operation.cycle, pattern.PHI2_END)
            idle_pulses += sum(figures.rise(waves, line, phi2, phi2_stop) > half
                               for line in predecoded_columns(definition))

    return {
        "errors": errors,
        "reads": len(reads),
        "bl_high_pct": min(bl_high),
        "shift_high_pct": min(shift_high),
        "wl_high_pct": min(wl_high),
        "clamp_pct": max(clamp),
        "boot_max_v": max(float(waves[name].max()) for name in iso),
        "idle_pulses": idle_pulses,
    }


FIGURES = ("errors", "reads", "bl_high_pct", "shift_high_pct", "wl_high_pct", "clamp_pct", "boot_max_v", "idle_pulses")


def combine(results):
    """Figures of the whole pattern from its parts: counts add up, each level takes its worst part."""
    if not results:
        raise waveform.WaveformError("no part to combine")
    for name, figures_of_part in results.items():
        missing = [key for key in FIGURES if key not in figures_of_part]
        if missing:
            raise waveform.WaveformError(f"{name}: no figure {missing[0]}")
    parts = list(results.values())
    return {
        "errors": sum(part["errors"] for part in parts),
        "reads": sum(part["reads"] for part in parts),
        "bl_high_pct": min(part["bl_high_pct"] for part in parts),
        "shift_high_pct": min(part["shift_high_pct"] for part in parts),
        "wl_high_pct": min(part["wl_high_pct"] for part in parts),
        "clamp_pct": max(part["clamp_pct"] for part in parts),
        "boot_max_v": max(part["boot_max_v"] for part in parts),
        "idle_pulses": sum(part["idle_pulses"] for part in parts),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the pattern bench from the parts' waveforms")
    parser.add_argument("--definition", default="benches/pattern.toml")
    parser.add_argument("--part", action="append", help="only this part (repeatable)")
    parser.add_argument("--waves", default=None,
                        help="wrdata table of a single part (default: PART/pattern.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        definition = pattern.load(args.definition)
        parts = {part.name: part for part in definition.parts}
        names = args.part or list(parts)
        unknown = [name for name in names if name not in parts]
        if unknown:
            raise pattern.PatternError(f"no part {unknown[0]!r} in {args.definition}")
        if args.waves and len(names) != 1:
            raise pattern.PatternError("--waves needs exactly one --part")
        results = {name: evaluate(parts[name], waveform.read(args.waves or folder / name / "pattern.dat"))
                   for name in names}
        combined = combine(results)
    except (pattern.PatternError, waveform.WaveformError) as error:
        print(f"check_pattern: {error}", file=sys.stderr)
        return 1
    for name, value in combined.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
