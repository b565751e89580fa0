# ============================================================================
# model_run.py   Model bench: block runs, transistor run and the model
# ============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy

from . import check_model, check_read_margin, check_sa_offset, model, pattern_run, waveform

# Operations applied at the pins, one a 10 ns cycle: (operation, row, D).
# Rows 0 and 1 differ in A0 alone. Row 0 is written with 0 and row 1 with 1
# in the changed writes, and both with 1 in the unchanged ones, so no cell
# flips in the measured cycles.
SEQUENCE = (
    ("idle", 0, 0), ("idle", 0, 0),
    ("write", 0, 1),
    ("idle", 0, 1), ("idle", 0, 1),
    ("write", 0, 0), ("write", 1, 1), ("write", 0, 0), ("write", 1, 1),
    ("write", 0, 1), ("write", 1, 1), ("write", 0, 1), ("write", 1, 1),
    ("read", 1, 1), ("read", 0, 1), ("read", 1, 1),
    ("idle", 1, 1),
)
PERIOD_NS = 10.0
EDGE_NS = 0.2

# Inputs that another block makes are sources that repeat its waveform
# through the resistance of a 160 um control track or of the last section
# of a word line.
CONTROL_TRACK_OHMS = 31.25
WORD_LINE_OHMS = 25.0

# Block runs: deck, pins, and the inputs taken from another run's waveforms
# (node, run, column). A run starts once those runs have finished.
RUNS = {
    "macro": ("benches/model_macro.sp", ("a0", "cs", "we", "d", "d_other"), ()),
    "control": ("benches/model_control.sp", ("cs", "we"), ()),
    "column": ("benches/model_column.sp", ("d", "d_other"),
               (("wr", "macro", "wave_wr"), ("ws", "macro", "wave_ws"), ("wqb", "macro", "wave_wqb"),
                ("phi2b", "macro", "wave_phi2b"), ("pcb", "macro", "wave_pcb"), ("sae", "macro", "wave_sae"),
                ("wl0", "macro", "wave_wl0"), ("wl1", "macro", "wave_wl1"))),
    "row": ("benches/model_row.sp", ("a0", "cs"),
            (("pre", "macro", "wave_pre"), ("phi1b", "macro", "wave_phi1b"), ("phi2b", "macro", "wave_phi2b"))),
    "row_conv": ("benches/model_row_conv.sp", ("a0", "cs"),
                 (("pre", "macro", "wave_pre"), ("phi1b", "macro", "wave_phi1b"), ("phi2b", "macro", "wave_phi2b"))),
    "column_conv": ("benches/model_column_conv.sp", ("d", "d_other"),
                    (("wr", "macro", "wave_wr"), ("wqb", "macro", "wave_wqb"), ("phi1b", "macro", "wave_phi1b"),
                     ("phi2b", "macro", "wave_phi2b"), ("pcb", "macro", "wave_pcb"), ("sae", "macro", "wave_sae"),
                     ("wl0", "row_conv", "wave_wl0"), ("wl1", "row_conv", "wave_wl1"))),
}

# Activity of the specification's ratio, phase-generator efficiency of the
# system energy, and burst lengths reported
ACTIVITY = 0.5
GENERATOR_EFFICIENCY = 0.8
BURSTS = (1, 2, 4, 8, 16, 64)

# Each run is bounded by its stop time and step cap, and ngspice stops a run
# whose step falls below its minimum; no wall-clock limit is set here, because
# run times differ up to ten times between machines.
POLL_SECONDS = 2
PARALLEL = 3

# PWL copies keep a point wherever dropping it would move the line by more than this
PWL_TOLERANCE_V = 0.5e-3

# The read error rate takes the spreads of the sense offset and of the
# bit-line differential from a few fixed-seed mismatch runs of the column
# decks, with the kit's mismatch sections of the corner's models.
READ_SAMPLES = 8
READ_DECKS = {"sa_offset": "benches/sa_offset.sp", "read_margin": "benches/read_margin.sp"}
MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+(\S+)\s+)(mos_\w+|res_\w+|cap_\w+|hbt_\w+)\s*$", re.IGNORECASE)
SEED = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

flatten = pattern_run.flatten


def pin_levels():
    """Level of each pin in each cycle, 0 or 1."""
    rows = {"a0": [], "cs": [], "we": [], "d": []}
    for operation, row, data in SEQUENCE:
        if operation not in ("idle", "write", "read") or row not in (0, 1) or data not in (0, 1):
            raise RunError(f"unknown operation {operation!r}, row {row} or data {data} in the sequence")
        rows["a0"].append(row)
        rows["cs"].append(0 if operation == "idle" else 1)
        rows["we"].append(0 if operation == "read" else 1)
        rows["d"].append(data)
    return rows


def pwl_steps(levels):
    """PWL points of a pin that takes one level a cycle, changing in EDGE_NS at each cycle's start."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = cycle * PERIOD_NS
            points += [(start, levels[cycle - 1]), (start + EDGE_NS, levels[cycle])]
    return " ".join(f"{time:g}n {{{level}*vdd}}" for time, level in points)


def pins(names):
    rows = pin_levels()
    lines = ["* pins, one operation a cycle"]
    for name in names:
        base = "d" if name == "d_other" else name
        if name == "d_other":
            lines.append("* the 63 other columns' data pins, in parallel")
            lines.append("Rd_other d_source d_other 15.87")
            continue
        lines.append(f"V{name} {name}_source 0 PWL({pwl_steps(rows[base])})")
        lines.append(f"R{name} {name}_source {name} 1k")
    return lines


def thin(times, values, tolerance=PWL_TOLERANCE_V):
    """Points of a waveform whose straight-line joins stay within tolerance of every dropped point."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    kept = [0]
    anchor = 0
    for index in range(2, len(times)):
        span = times[index] - times[anchor]
        if span <= 0:
            continue
        inner = slice(anchor + 1, index)
        line = values[anchor] + (values[index] - values[anchor]) * (times[inner] - times[anchor]) / span
        if numpy.max(numpy.abs(line - values[inner])) > tolerance:
            anchor = index - 1
            kept.append(anchor)
    kept.append(len(times) - 1)
    return [(float(times[k]), float(values[k])) for k in kept]


def pwl_copy(waves, column, limit=4000):
    points = thin(waves.time, waves[column])
    if len(points) > limit:
        raise RunError(f"{waves.source}: {column} needs {len(points)} PWL points")
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return text


def drives(inputs, results):
    lines = ["* inputs made by another block, repeating its waveform in the macro or in a block run"]
    for node, run, column in inputs:
        ohms = WORD_LINE_OHMS if node.startswith("wl") else CONTROL_TRACK_OHMS
        lines.append(f"Vdrive_{node} drive_{node} 0 PWL({pwl_copy(results[run], column)})")
        lines.append(f"Rdrive_{node} drive_{node} {node} {ohms}")
    return lines


def deck(template_text, header, netlist, root, extra, extracted):
    """A block run's deck: the template with its includes made absolute, and the pins and inputs appended."""
    if extracted:
        template_text = flatten(template_text)
    try:
        title, body = pattern_run.template_parts(template_text, root, "model deck")
    except pattern_run.RunError as error:
        raise RunError(str(error)) from None
    wrapped = [wrap(line) for line in extra]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, "", *wrapped, ".end", ""])


def wrap(line, width=100):
    """A long source line split into continuation lines."""
    if len(line) <= width:
        return line
    words = line.split(" ")
    out, current = [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def start(name, folder, text, ngspice):
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / f"{name}.sp").write_text(text)
    log = open(where / "ngspice.log", "w")
    process = subprocess.Popen([*ngspice, "-b", f"{name}.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(name, folder, code):
    """The waveforms of a finished run, or a RunError."""
    where = Path(folder) / name
    log = (where / "ngspice.log").read_text(errors="replace")
    if code != 0:
        reason = pattern_run.failure(log) or f"see {where / 'ngspice.log'}"
        raise RunError(f"{name}: ngspice exit {code}: {reason}")
    error = pattern_run.failure(log)
    if error:
        raise RunError(f"{name}: {error}")
    try:
        return waveform.read(where / f"{name}.dat")
    except waveform.WaveformError as error:
        raise RunError(str(error)) from None


def run_all(folder, make_deck, ngspice=("ngspice",), parallel=PARALLEL, runs=RUNS, finisher=finish):
    """Every run, each once the runs it takes inputs from have finished, at most `parallel` at once."""
    results, running, begun = {}, {}, {}
    waiting = list(runs)
    while True:
        for name in list(waiting):
            if len(running) >= parallel:
                break
            if all(run in results for _, run, _ in runs[name][2]):
                running[name] = start(name, folder, make_deck(name, results), ngspice)
                begun[name] = time.monotonic()
                waiting.remove(name)
                say(f"{name} started")
        for name, (process, log) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            say(f"{name} finished in {(time.monotonic() - begun[name]) / 60:.1f} minutes")
            try:
                results[name] = finisher(name, folder, process.returncode)
            except RunError:
                for other, (other_process, other_log) in running.items():
                    other_process.kill()
                    other_process.wait()
                    other_log.close()
                raise
        if not running and not waiting:
            return results
        ready = [name for name in waiting if all(run in results for _, run, _ in runs[name][2])]
        if not running and not ready:
            raise RunError(f"{', '.join(waiting)} cannot start: an input run is missing")
        time.sleep(POLL_SECONDS)


# ----------------------------------------------------------------------------
# Read spreads
# ----------------------------------------------------------------------------

def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections of its device models and the sample's seed."""
    lines, changed = [], 0
    for line in text.splitlines():
        match = MISMATCH_SECTIONS.match(line.strip())
        if match and not match.group(3).lower().endswith("_mismatch"):
            library, section = Path(match.group(2)), match.group(3) + "_mismatch"
            try:
                sections = re.findall(r"^\s*\.lib\s+(\S+)\s*$", library.read_text(errors="replace"),
                                      re.IGNORECASE | re.MULTILINE)
            except OSError as error:
                raise RunError(f"{library}: cannot read ({error.strerror})") from None
            if section.lower() in (name.lower() for name in sections):
                line, changed = f"{match.group(1)}{section}", changed + 1
            elif match.group(3).lower().startswith("mos_"):
                raise RunError(f"{library} has no section {section}")
        lines.append(line)
    if not changed:
        raise RunError("the header names no model section that has a mismatch twin")
    out = "\n".join(lines) + "\n"
    if not SEED.search(out):
        raise RunError("the header sets no seed")
    return SEED.sub(f".option seed={seed}", out)


def read_figures(name, folder, code):
    """offset_mv or bl_diff_mv of one mismatch sample, through the benches' own measurements."""
    where = Path(folder) / name
    log = (where / "ngspice.log").read_text(errors="replace")
    if code != 0 or pattern_run.failure(log):
        raise RunError(f"{name}: ngspice exit {code}: {pattern_run.failure(log) or 'see ' + str(where / 'ngspice.log')}")
    try:
        if name.startswith("sa_offset"):
            return check_sa_offset.evaluate(check_sa_offset.read(where / check_sa_offset.TABLE), name)
        return check_read_margin.evaluate(waveform.read(where / check_read_margin.TABLE))
    except waveform.WaveformError as error:
        raise RunError(str(error)) from None


def read_spread(offsets_mv, differentials_mv):
    """Spreads of the offset and the differential, and the read error rate they give at the mean differential."""
    if len(offsets_mv) != len(differentials_mv):
        raise RunError(f"{len(offsets_mv)} offset samples against {len(differentials_mv)} differential samples")
    mean = sum(differentials_mv) / len(differentials_mv)
    offset_sigma, differential_sigma = model.sigma_of(offsets_mv), model.sigma_of(differentials_mv)
    return {
        "read_samples": len(offsets_mv),
        "offset_sigma_mv": offset_sigma,
        "bl_diff_mean_mv": mean,
        "bl_diff_sigma_mv": differential_sigma,
        "read_error_log10": model.read_error_log10(mean, differential_sigma, offset_sigma),
    }


def run_read_samples(folder, header, netlist, extracted, samples=READ_SAMPLES, ngspice=("ngspice",)):
    templates = {bench: Path(path).read_text() for bench, path in READ_DECKS.items()}
    headers = {}
    for seed in range(1, samples + 1):
        headers[seed] = Path(folder) / f"mismatch_{seed}.spice"
        headers[seed].write_text(mismatch_header(Path(header).read_text(), seed))
    runs = {f"{bench}_{seed}": (path, (), ()) for seed in headers for bench, path in READ_DECKS.items()}

    def make_deck(name, results):
        bench, seed = name.rsplit("_", 1)
        return deck(templates[bench], headers[int(seed)], netlist, Path.cwd(), [], extracted)

    results = run_all(folder, make_deck, ngspice, runs=runs, finisher=read_figures)
    return read_spread([results[f"sa_offset_{seed}"]["offset_mv"] for seed in headers],
                       [results[f"read_margin_{seed}"]["bl_diff_mv"] for seed in headers])


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def figures_of(blocks, transistor):
    """The model's figures from the block runs' energies and the transistor run."""
    f = blocks["er_same_fj"]
    i = blocks["er_changed_fj"] - f
    s = blocks["con_same_fj"]
    b = blocks["con_changed_fj"] - s
    p = blocks["er_changed_after_idle_fj"] - (f + i)
    out = {
        "ratio_a50": model.ratio(f, i, s, b, ACTIVITY),
        "agreement_pct": model.agreement_pct(f + i, transistor["transistor_fj"]),
        "f_fj": f, "i_fj": i, "s_fj": s, "b_fj": b, "p_fj": p,
        "crossover": model.crossover(f, i, s, b),
        "ratio_after_idle_a50": model.write_after_idle_ratio(f, i, p, s, b, ACTIVITY),
        "break_even_burst": model.break_even_burst(f, i, p, s, b, ACTIVITY),
    }
    for writes in BURSTS:
        energy_recovery, conventional = model.burst_energy(f, i, p, s, b, ACTIVITY, writes)
        out[f"burst_{writes}_er_fj"] = energy_recovery
        out[f"burst_{writes}_con_fj"] = conventional
    out["turn_er_fj"] = blocks["er_turn_fj"]
    out["turn_con_fj"] = blocks["con_turn_fj"]

    # phase part of F + a I and S + a B, through the generator
    out["generator_efficiency"] = GENERATOR_EFFICIENCY
    for side, every, change in (("er", f, i), ("con", s, b)):
        same_phase = blocks[f"{side}_same_phase_fj"]
        changed_phase = blocks[f"{side}_changed_phase_fj"]
        phase = same_phase + ACTIVITY * (changed_phase - same_phase)
        out[f"system_{side}_a50_fj"] = model.system_energy(phase, every + ACTIVITY * change - phase,
                                                            GENERATOR_EFFICIENCY)
    out["system_ratio_a50"] = out["system_er_a50_fj"] / out["system_con_a50_fj"]
    return out


def report(out, blocks, transistor):
    lines = []
    for name, value in out.items():
        if value is None:
            if name == "break_even_burst":
                lines.append(f"model: no break-even burst, the energy-recovery write costs more than the "
                             f"conventional one at activity {ACTIVITY:g} in a burst of any length")
            elif name == "crossover":
                lines.append("model: no crossover, the two write paths do not cost the same at any activity "
                             "from 0 to 1")
            continue
        lines.append(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name in ("er_bl_t95_ns", "er_wl_t95_ns", "er_pl_t95_ns", "con_bl_t95_ns", "con_wl_t95_ns",
                 "con_pl_t95_ns", "bl_diff_nominal_mv"):
        lines.append(f"{name} = {blocks[name]:.6g}")
    for side in ("er", "con"):
        lines.append(f"{side}_bl_fj = {blocks[f'{side}_changed_column_fj']:.6g}")
        lines.append(f"{side}_wl_fj = {blocks[f'{side}_changed_row_fj']:.6g}")
        lines.append(f"{side}_pl_fj = {blocks[f'{side}_changed_address_fj']:.6g}")
    for name, value in blocks.items():
        if name.endswith("_fj"):
            lines.append(f"{name} = {value:.6g}")
    for name, value in transistor.items():
        lines.append(f"{name} = {value:.6g}")
    return lines


def check(values):
    """Every figure a finite number."""
    for name, value in values.items():
        if value is None:
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"figure {name} is not a finite number: {value!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs of both write paths, the transistor run and the model")
    args = parser.parse_args(argv)

    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise RunError(f"{missing[0]} is not set; run the bench through signoff sim")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        try:
            extracted = pattern_run.slice_is_extracted(Path(netlist).read_text())
        except pattern_run.RunError as error:
            raise RunError(str(error)) from None
        say("critical column " + ("extracted" if extracted else "schematic"))
        templates = {name: Path(RUNS[name][0]).read_text() for name in RUNS}

        def make_deck(name, results):
            _, pin_names, inputs = RUNS[name]
            extra = pins(pin_names) + drives(inputs, results)
            return deck(templates[name], header, netlist, Path.cwd(), extra, extracted)

        runs = run_all(folder, make_deck)
        blocks = check_model.evaluate(runs)
        transistor = check_model.transistor_run(runs["macro"])
        out = figures_of(blocks, transistor)
        say(f"{READ_SAMPLES} mismatch samples of the sense offset and the bit-line differential")
        out.update(run_read_samples(folder, header, netlist, extracted))
        check(out)
        check(blocks)
        check(transistor)
    except (RunError, waveform.WaveformError, model.ModelError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1

    for line in report(out, blocks, transistor):
        print(line)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
