# ============================================================================
# crossings.py   Block benches at the crossed corners
# ============================================================================

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/konvel.toml"
OUT = "build/crossings"
DOC = "doc/crossings.rst"
JOBS = 3

# Blocks and the shortest bench of each, in the order of the report
BENCHES = (
    ("bitcell", "bitcell_write"),
    ("predecoder, row_decoder", "decoder"),
    ("addr_driver", "addr_driver"),
    ("wl_driver", "wl_driver"),
    ("wl_driver", "boot_idle"),
    ("bl_driver", "bl_driver"),
    ("control", "control"),
    ("precharge, sense_amp, bitcell read", "read_margin"),
    ("sense_amp", "sa_offset"),
)

# A bench that hangs is stopped after its configured minutes or this default
DEFAULT_MINUTES = 30

# Crossings in one table of the report
COLUMNS = 6

PASSIVES = {"ss": "wcs", "ff": "bcs"}
OTHER_PASSIVES = {"wcs": "bcs", "bcs": "wcs"}


class CrossingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    vddh: float
    temp: float
    passives: str


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False

    @property
    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


@dataclasses.dataclass(frozen=True)
class Verdict:
    row: Row
    worst: float
    met: bool


@dataclasses.dataclass
class Result:
    bench: str
    crossing: Crossing
    figures: dict = None
    crash: str = None
    verdicts: list = dataclasses.field(default_factory=list)
    missing: list = dataclasses.field(default_factory=list)

    @property
    def missed(self):
        return [verdict for verdict in self.verdicts if not verdict.met and not verdict.row.stretch]


# ============================================================================
# Configuration
# ============================================================================

def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: not valid TOML: {error}") from None


def load_config(path, root="."):
    """The configuration with its included files merged: lists add up, tables and keys may not clash."""
    merged, seen = {}, set()

    def merge(file):
        file = Path(root) / file if not Path(file).is_absolute() else Path(file)
        if file.resolve() in seen:
            raise CrossingError(f"{file}: included twice")
        seen.add(file.resolve())
        table = read_toml(file)
        include = table.pop("include", [])
        for name in [include] if isinstance(include, str) else include:
            merge(name)
        for key, value in table.items():
            if isinstance(value, list) and isinstance(merged.get(key, []), list):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict) and isinstance(merged.get(key, {}), dict):
                clash = set(value) & set(merged.get(key, {}))
                if clash:
                    raise CrossingError(f"{file}: {key}.{sorted(clash)[0]} is set twice")
                merged.setdefault(key, {}).update(value)
            elif key in merged:
                raise CrossingError(f"{file}: {key} is set twice")
            else:
                merged[key] = value

    merge(path)
    return merged


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CrossingError(f"{where} is not a number: {value!r}")
    return float(value)


def rows_of(config):
    """Every [[spec]] row whose figure is BENCH.NAME, by bench."""
    rows = {}
    for index, spec in enumerate(config.get("spec", [])):
        where = f"spec {spec.get('name', index + 1)}"
        figure = spec.get("figure")
        if not isinstance(figure, str) or figure.count(".") != 1:
            raise CrossingError(f"{where}: figure {figure!r} is not BENCH.NAME")
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"{where}: neither min nor max")
        bench, name = figure.split(".")
        rows.setdefault(bench, []).append(Row(
            name=spec.get("name", figure), bench=bench, figure=name,
            low=_number(spec["min"], f"{where}: min") if "min" in spec else None,
            high=_number(spec["max"], f"{where}: max") if "max" in spec else None,
            unit=spec.get("unit", ""), stretch=bool(spec.get("stretch", False))))
    return rows


def crossings_of(config):
    """The crossed corners, from the supply and temperature ends of the configuration's corners."""
    corners = config.get("corner", [])
    if not corners:
        raise CrossingError("the configuration has no corners")
    try:
        vdd = sorted({_number(corner["vdd"], f"corner {corner.get('name')}: vdd") for corner in corners})
        vddh = sorted({_number(corner["params"]["vddh"], f"corner {corner.get('name')}: vddh") for corner in corners})
        temp = sorted({_number(corner["temp"], f"corner {corner.get('name')}: temp") for corner in corners})
    except (KeyError, TypeError) as error:
        raise CrossingError(f"a corner lacks vdd, temp or params.vddh ({error})") from None
    low, high = (vdd[0], vddh[0]), (vdd[-1], vddh[-1])
    supplies = (
        ("lo", low[0], low[1]),
        ("hi", high[0], high[1]),
        ("hi_hlo", high[0], low[1]),
        ("lo_hhi", low[0], high[1]),
    )
    crossings = []
    for process in ("ss", "ff"):
        for temperature in (temp[0], temp[-1]):
            for label, supply, high_supply in supplies:
                crossings.append(Crossing(f"{process}_{temperature:g}c_{label}", process, supply, high_supply,
                                          temperature, PASSIVES[process]))
    crossings.append(Crossing("ff_passives_wcs", "ff", high[0], high[1], temp[-1], OTHER_PASSIVES[PASSIVES["ff"]]))
    crossings.append(Crossing("ss_passives_bcs", "ss", low[0], low[1], temp[0], OTHER_PASSIVES[PASSIVES["ss"]]))
    return crossings


def benches_of(config, names):
    table = {bench.get("name"): bench for bench in config.get("bench", [])}
    missing = [name for name in names if name not in table]
    if missing:
        raise CrossingError(f"no bench {missing[0]!r} in the configuration")
    return [table[name] for name in names]


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} to TOML")


def crossing_config(config, crossings, benches):
    """A configuration of kind models with the crossings as its corners and the block benches, and no rows."""
    lines = [
        "# " + "=" * 76,
        "# crossings.toml   Block benches at the crossed corners",
        "# " + "=" * 76,
        "# Generated by konvel/crossings.py; do not edit.",
        "",
        f"kind = {_toml_value(config.get('kind', 'models'))}",
        f"kit  = {_toml_value(config['kit'])}",
        "",
        "[models]",
        f"no_liberty = {_toml_value(config.get('models', {}).get('no_liberty', 'block benches only'))}",
        "",
        "[library]",
    ]
    for key, value in config["library"].items():
        lines.append(f"{key} = {_toml_value(value)}")
    if "spice" in config:
        lines += ["", "[spice]"] + [f"{key} = {_toml_value(value)}" for key, value in config["spice"].items()]
    for crossing in crossings:
        lines += ["", "[[corner]]",
                  f"name    = {_toml_value(crossing.name)}",
                  f"process = {_toml_value(crossing.process)}",
                  f"vdd     = {crossing.vdd!r}",
                  f"temp    = {crossing.temp!r}"]
        lines += [f"{key}     = {_toml_value(crossing.passives)}" for key in ("res", "cap", "hbt")]
        lines.append(f"params  = {{vddh = {crossing.vddh!r}}}")
    for bench in benches:
        lines += ["", "[[bench]]"] + [f"{key} = {_toml_value(value)}" for key, value in bench.items()]
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)=(\S+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"


def _value(text, where):
    if text == "none":
        return None
    match = re.fullmatch(rf"({NUMBER})(?:\.\.({NUMBER}))?", text)
    if not match:
        raise CrossingError(f"{where}: value {text!r} is not a number")
    values = tuple(float(group) for group in match.groups() if group is not None)
    if any(math.isnan(value) for value in values):
        raise CrossingError(f"{where}: value {text!r} is not a number")
    return values


def parse_summary(output, bench, corner):
    """Figures of one run from the line 'BENCH CORNER: name=value, ...' that signoff sim prints.

    A value is a tuple of the least and greatest printed under that name, or None where the
    bench printed text. A long line ends in 'and N more', whose figures only the run's log holds.
    """
    prefix = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CrossingError(f"{bench} at {corner}: {'no' if not lines else 'more than one'} line of figures")
    body = re.sub(r" and \d+ more$", "", lines[0][len(prefix):].strip())
    figures = {}
    for entry in body.split(", "):
        match = FIGURE.match(entry)
        if not match:
            raise CrossingError(f"{bench} at {corner}: cannot read {entry!r}")
        name, text = match.groups()
        if name in figures:
            raise CrossingError(f"{bench} at {corner}: {name} printed twice")
        figures[name] = _value(text, f"{bench} at {corner}: {name}")
    return figures


LOG_FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+(?:at|from|to)=\s*(?:{NUMBER}))*)\s*$")


def parse_log(text, where="run.log"):
    """Every 'name = number' line of a deck's log, as the least and greatest value under each name."""
    values = {}
    for line in text.splitlines():
        match = LOG_FIGURE.match(line.strip())
        if match:
            value = float(match.group(2))
            if math.isnan(value):
                raise CrossingError(f"{where}: {match.group(1)} is not a number")
            values.setdefault(match.group(1), []).append(value)
    if not values:
        raise CrossingError(f"{where}: no figure printed")
    return {name: (min(found), max(found)) if min(found) != max(found) else (found[0],)
            for name, found in values.items()}


def figures_of_run(output, log_text, bench, corner):
    """The run's figures from its log, checked against the line that signoff sim printed."""
    summary = parse_summary(output, bench, corner)
    figures = parse_log(log_text, f"{bench} at {corner}")
    for name, value in summary.items():
        if value is None:
            figures.setdefault(name, None)
        elif name not in figures:
            raise CrossingError(f"{bench} at {corner}: {name} is in the summary and not in the log")
        elif not (math.isclose(min(value), min(figures[name]), rel_tol=1e-3, abs_tol=1e-12)
                  and math.isclose(max(value), max(figures[name]), rel_tol=1e-3, abs_tol=1e-12)):
            raise CrossingError(f"{bench} at {corner}: {name} reads {value} in the summary, {figures[name]} in the log")
    return figures


def judge(row, values):
    """The worst of a figure's values against its row: the least for a lower limit, the greatest for an upper."""
    if not values:
        raise CrossingError(f"{row.bench}.{row.figure}: no value to judge")
    low, high = min(values), max(values)
    met = True
    worst = high
    if row.low is not None:
        worst = low
        met = met and low >= row.low
    if row.high is not None:
        if row.low is None or high > row.high:
            worst = high
        met = met and high <= row.high
    return Verdict(row, worst, met)


def assess(result, rows):
    """Verdicts of one run on the rows of its bench, and the rows whose figure it did not print."""
    for row in rows.get(result.bench, []):
        values = result.figures.get(row.figure)
        if values is None:
            result.missing.append(row.figure)
        else:
            result.verdicts.append(judge(row, values))
    return result


def consistent(results):
    """Names that a bench printed at one crossing and not at another."""
    gaps = []
    by_bench = {}
    for result in results:
        if result.figures is not None:
            by_bench.setdefault(result.bench, []).append(result)
    for bench, runs in by_bench.items():
        names = set().union(*(set(name for name, value in run.figures.items() if value is not None) for run in runs))
        for run in runs:
            for name in sorted(names - {n for n, v in run.figures.items() if v is not None}):
                gaps.append((run, name))
    return gaps


def run_one(config_path, bench, crossing, out, minutes, signoff="signoff"):
    folder = Path(out) / "runs" / bench / crossing.name
    command = [signoff, "sim", "-j", "1", str(config_path), bench, "--corner", crossing.name,
               "--samples", "0", "--out", str(folder)]
    result = Result(bench, crossing)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60 * minutes + 60)
    except subprocess.TimeoutExpired:
        result.crash = f"no result after {minutes} minutes"
        return result
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        reason = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} {crossing.name}: ")]
        result.crash = (reason[0].split(": ", 1)[1] if reason else (done.stderr.strip() or done.stdout.strip())
                        or f"exit {done.returncode}")
        return result
    log = folder / "spec" / bench / crossing.name / "run.log"
    try:
        parse_summary(done.stdout, bench, crossing.name)
        result.figures = figures_of_run(done.stdout, log.read_text(errors="replace"), bench, crossing.name)
    except OSError as error:
        result.crash = f"{log}: cannot read ({error.strerror})"
    except CrossingError as error:
        result.crash = str(error)
    return result


def preflight(config, benches, root="."):
    """Everything that a run needs, or a clear message of what is missing."""
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            raise CrossingError(f"{tool} is not on the PATH")
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        raise CrossingError("PDK_ROOT is not set")
    kit = config.get("kit")
    if not kit or not (Path(kit_root) / kit).is_dir():
        raise CrossingError(f"the kit {kit!r} is not under {kit_root}")
    for bench in benches:
        deck = bench.get("deck")
        if deck is None:
            raise CrossingError(f"bench {bench.get('name')} has no deck")
        if not (Path(root) / deck).is_file():
            raise CrossingError(f"bench {bench.get('name')}: no deck {deck}")


# ============================================================================
# Report
# ============================================================================

def _format(values):
    if values is None:
        return "none"
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def _state(run):
    if run.crash:
        return "crash"
    if run.missed or run.missing:
        return "missed"
    return "met" if run.verdicts else "ran"


def report(results, crossings, gaps, config_path, rows):
    blocks = {bench: block for block, bench in BENCHES}
    missed = [result for result in results if result.missed]
    crashed = [result for result in results if result.crash]
    short = [result for result in results if result.missing]
    lines = [
        ".. " + "=" * 75,
        ".. crossings.rst   Block benches at the crossed corners",
        ".. " + "=" * 75,
        ".. Generated by konvel/crossings.py from the runs in build/crossings; do not edit.",
        "",
        "Crossed Corners",
        "===============",
        "",
        "Each block's shortest bench was run once at every crossed corner of the",
        "specification's ranges, with no mismatch samples. Every run is a schematic",
        "run, and none of these corners is part of the sign-off. Each figure that a",
        f"row of {config_path} uses is judged against that row's limit, whatever",
        "corners the row names. A row with a statistic over mismatch samples is",
        "judged here on its one nominal run.",
        "",
        "1 Crossings",
        "-----------",
        "",
        "The crossings are listed below. Passives follow the transistors except in",
        "the last two.",
        "",
    ]
    lines += _table(("Crossing", "Process", "VDD (V)", "VDDH (V)", "Temp (C)", "Passives"),
                    [(c.name, c.process, f"{c.vdd:.2f}", f"{c.vddh:.2f}", f"{c.temp:g}", c.passives)
                     for c in crossings])
    lines += ["", "2 Summary", "---------", ""]
    total = len(results)
    lines.append(f"{total} runs, {len(crashed)} crashed, {len(missed)} missed a row, "
                 f"{len(short)} lacked a row's figure, {len(gaps)} figures printed at some crossings only.")
    lines.append("")
    if crashed or missed or short or gaps:
        lines += ["The failures are listed below.", ""]
        failures = []
        for result in crashed:
            failures.append((result.bench, result.crossing.name, "crash", result.crash))
        for result in missed:
            for verdict in result.missed:
                failures.append((result.bench, result.crossing.name, f"row {verdict.row.name}",
                                 f"{verdict.worst:.5g} against {verdict.row.limit}"))
        for result in short:
            for name in result.missing:
                failures.append((result.bench, result.crossing.name, "missing figure", name))
        for result, name in gaps:
            failures.append((result.bench, result.crossing.name, "missing figure", f"{name} (printed elsewhere)"))
        lines += _table(("Bench", "Crossing", "Failure", "Detail"), failures)
    else:
        lines.append("Every run printed its figures and met every row that uses them.")
    lines += ["", "3 Results", "---------", "",
              "Each bench's figures are given below, six crossings a table. A range gives",
              "the least and the greatest value that the bench printed under one name.", ""]
    for number, (block, bench) in enumerate(BENCHES, start=1):
        runs = [result for result in results if result.bench == bench]
        if not runs:
            continue
        title = f"3.{number} {bench} ({blocks[bench]})"
        lines += [title, "~" * len(title), ""]
        judged = rows.get(bench, [])
        if judged:
            lines.append("Rows judged: " + ", ".join(f"{row.name} ({row.bench}.{row.figure}, {row.limit})"
                                                     for row in judged) + ".")
        else:
            lines.append("No row uses a figure of this bench, so its figures are recorded only.")
        lines.append("")
        names = []
        for run in runs:
            for name in (run.figures or {}):
                if name not in names:
                    names.append(name)
        for start in range(0, len(runs), COLUMNS):
            group = runs[start:start + COLUMNS]
            table = [("state", *[_state(run) for run in group])]
            for name in names:
                table.append((name, *["" if run.crash else _format(run.figures[name]) if name in run.figures
                                      else "absent" for run in group]))
            lines += _table(("Figure", *[run.crossing.name for run in group]), table)
            lines.append("")
    return "\n".join(lines).rstrip() + "\n"


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the crossed corners")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", help="only this crossing (repeatable)")
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        rows = rows_of(config)
        crossings = crossings_of(config)
        names = [bench for _, bench in BENCHES]
        if args.bench:
            unknown = sorted(set(args.bench) - set(names))
            if unknown:
                raise CrossingError(f"{unknown[0]} is not a block bench of the crossings")
            names = [name for name in names if name in args.bench]
        if args.crossing:
            unknown = sorted(set(args.crossing) - {crossing.name for crossing in crossings})
            if unknown:
                raise CrossingError(f"{unknown[0]} is not a crossing")
            crossings = [crossing for crossing in crossings if crossing.name in args.crossing]
        benches = benches_of(config, names)
        preflight(config, benches)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    config_path = out / "crossings.toml"
    config_path.write_text(crossing_config(config, crossings, benches))

    jobs = [(bench, crossing) for bench in benches for crossing in crossings]
    print(f"crossings: {len(jobs)} runs, {args.jobs} at a time, in {out}", flush=True)
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(run_one, config_path, bench["name"], crossing, out,
                               bench.get("minutes", DEFAULT_MINUTES)) for bench, crossing in jobs]
        for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            result = future.result()
            if result.figures is not None:
                assess(result, rows)
            state = ("crash: " + result.crash if result.crash else
                     "missed " + ", ".join(v.row.name for v in result.missed) if result.missed else
                     "no " + ", ".join(result.missing) if result.missing else
                     "met" if result.verdicts else "ran")
            print(f"[{count}/{len(jobs)}] {result.bench} {result.crossing.name}: {state}", flush=True)
            results.append(result)

    order = {(bench["name"], crossing.name): index for index, (bench, crossing) in enumerate(jobs)}
    results.sort(key=lambda result: order[(result.bench, result.crossing.name)])
    gaps = consistent(results)
    Path(args.doc).write_text(report(results, crossings, gaps, args.config, rows))

    crashed = [result for result in results if result.crash]
    missing = [result for result in results if result.missing] + [run for run, _ in gaps]
    missed = [result for result in results if result.missed]
    print(f"crossings: {len(results)} runs, {len(crashed)} crashed, {len(missed)} missed a row; "
          f"written {args.doc}")
    for result in crashed:
        print(f"crossings: {result.bench} at {result.crossing.name} crashed: {result.crash}", file=sys.stderr)
    for result in results:
        for name in result.missing:
            print(f"crossings: {result.bench} at {result.crossing.name} prints no {name}", file=sys.stderr)
    for result, name in gaps:
        print(f"crossings: {result.bench} at {result.crossing.name} prints no {name}, which it prints elsewhere",
              file=sys.stderr)
    return 1 if crashed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
