# ============================================================================
# pattern_run.py   Pattern parts run side by side, figures combined
# ============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from . import check_pattern, pattern, waveform

DEFINITION = "benches/pattern.toml"
TEMPLATE = "benches/pattern.sp"
STIMULUS = "benches/pattern_stimulus.sp"

# Each part is bounded by its cycle count and step cap, and ngspice stops a
# part whose step falls below its minimum; no wall-clock limit is set here,
# because run times differ up to ten times between machines.
REPORT_SECONDS = 60
POLL_SECONDS = 5

ERROR = re.compile(r"^\s*error\b|simulation interrupted|timestep too small|simulation\(s\) aborted|singular matrix",
                   re.MULTILINE | re.IGNORECASE)


class RunError(Exception):
    pass


# A node inside the critical column as the schematic names it; the extracted
# slice is flat, so xmacro.xcolumn.xcell4.QB becomes xmacro.xcolumn.xcell4_qb
COLUMN_NODE = re.compile(r"\b((?:xmacro\.)?xcolumn\.x\w+)\.(\w+)")


def flatten(text):
    """Nodes inside the critical column renamed as the extracted slice has them."""
    return COLUMN_NODE.sub(lambda match: f"{match.group(1)}_{match.group(2).lower()}", text)


def slice_is_extracted(netlist_text):
    """True when the netlist's column_slice is flat (extracted), False when it instantiates bl_driver."""
    inside, found = False, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "column_slice":
            inside, found = True, True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword == "xdriver":
            return False
    if not found:
        raise RunError("the netlist defines no column_slice")
    return True


def template_parts(template_text, root, where):
    """A deck's title line and its body, with relative includes made absolute and .end dropped."""
    lines = template_text.splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise RunError(f"{where}: the first line must be the deck's title")
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\.include|\.inc|\.lib)\s+(\S+)(.*)$", line, re.IGNORECASE)
        if match and not Path(match.group(2)).is_absolute():
            line = f"{match.group(1)} {Path(root, match.group(2)).resolve()}{match.group(3)}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    return lines[0], body


def deck(part, template_text, header, netlist, stimulus, root, extracted=False):
    """One part's deck: the template with its includes made absolute, and the part's section of the stimulus."""
    if extracted:
        template_text = flatten(template_text)
    title, body = template_parts(template_text, root, TEMPLATE)
    return "\n".join([
        f"{title}: {part.name}",
        f".include {header}",
        f".include {netlist}",
        *body,
        "",
        "* pins, initial cells and run of this part",
        f".lib {Path(stimulus).resolve()} {part.name}",
        ".end",
        "",
    ])


def failure(log_text):
    """The first ngspice error in a log, or None."""
    match = ERROR.search(log_text)
    if not match:
        return None
    start = log_text.rfind("\n", 0, match.start()) + 1
    end = log_text.find("\n", match.end())
    return log_text[start:end if end >= 0 else None].strip()


def current_stimulus(definition, path, source=DEFINITION):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None
    if text != pattern.stimulus(definition, Path(source).name) + "\n":
        raise RunError(f"{path} does not match {source}; run make stimulus")


def say(text):
    print(f"pattern: {text}", flush=True)


def run(parts, folder, decks, ngspice="ngspice"):
    """Start every part's ngspice at once and wait for all, reporting while they run."""
    started, running = {}, {}
    for part in parts:
        where = Path(folder) / part.name
        where.mkdir(parents=True, exist_ok=True)
        (where / "pattern.sp").write_text(decks[part.name])
        log = open(where / "ngspice.log", "w")
        running[part.name] = (subprocess.Popen([ngspice, "-b", "pattern.sp"], cwd=where, stdout=log,
                                               stderr=subprocess.STDOUT), log)
        started[part.name] = time.monotonic()
        say(f"{part.name} started, {part.cycles} cycles to {part.run_ns:g} ns")

    every = max(1, int(REPORT_SECONDS / POLL_SECONDS))
    elapsed, codes = {}, {}
    poll = 0
    while running:
        for name, (process, log) in list(running.items()):
            if process.poll() is not None:
                log.close()
                elapsed[name] = (time.monotonic() - started[name]) / 60
                codes[name] = process.returncode
                del running[name]
                say(f"{name} finished in {elapsed[name]:.1f} minutes")
        if not running:
            break
        if poll % every == every - 1:
            say(f"still running: {', '.join(running)}, {(poll + 1) * POLL_SECONDS / 60:.0f} minutes")
        poll += 1
        time.sleep(POLL_SECONDS)
    return codes, elapsed


def evaluate(parts, folder, codes):
    """Each part's figures from its waveforms, or a RunError for the first part that failed."""
    results = {}
    for part in parts:
        where = Path(folder) / part.name
        if codes.get(part.name) is None:
            raise RunError(f"{part.name}: not run")
        log = (where / "ngspice.log").read_text(errors="replace")
        if codes[part.name] != 0:
            raise RunError(f"{part.name}: ngspice exit {codes[part.name]}: {failure(log) or 'see ' + str(where / 'ngspice.log')}")
        error = failure(log)
        if error:
            raise RunError(f"{part.name}: {error}")
        try:
            results[part.name] = check_pattern.evaluate(part, waveform.read(where / "pattern.dat"))
        except (pattern.PatternError, waveform.WaveformError) as error:
            raise RunError(f"{part.name}: {error}") from None
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pattern's parts side by side and print its figures")
    # The step comparison of make pattern-step runs the bench on a definition of its own
    parser.add_argument("--definition", default=os.environ.get("KONVEL_PATTERN_DEFINITION", DEFINITION))
    parser.add_argument("--stimulus", default=os.environ.get("KONVEL_PATTERN_STIMULUS", STIMULUS))
    args = parser.parse_args(argv)

    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise RunError(f"{missing[0]} is not set; run the bench through signoff sim")
        folder = Path(os.environ["SIGNOFF_DIR"])
        definition = pattern.load(args.definition)
        current_stimulus(definition, args.stimulus, args.definition)
        template = Path(TEMPLATE).read_text()
        extracted = slice_is_extracted(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        say("critical column " + ("extracted" if extracted else "schematic"))
        say(f"{args.definition}, internal step capped at {definition.step_cap_ps:g} ps")
        parts = definition.parts
        stimulus = args.stimulus
        if extracted:
            stimulus = folder / Path(args.stimulus).name
            stimulus.write_text(flatten(Path(args.stimulus).read_text()))
        decks = {part.name: deck(part, template, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 stimulus, Path.cwd(), extracted) for part in parts}
        codes, elapsed = run(parts, folder, decks)
        results = evaluate(parts, folder, codes)
        figures = check_pattern.combine(results)
    except (RunError, pattern.PatternError, waveform.WaveformError, OSError) as error:
        print(f"pattern_run: {error}", file=sys.stderr)
        return 1

    for name, figures_of_part in results.items():
        say(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures_of_part.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_minutes = {max(elapsed.values()):.3g}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
