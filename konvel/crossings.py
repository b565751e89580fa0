# ============================================================================
# crossings.py   Block benches at the crossed corners
# ============================================================================

import argparse
import concurrent.futures
import dataclasses
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/konvel.toml"
LIMITS = "signoff/konvel.limits.toml"
OUT = "build/crossings"
DOC = "doc/crossings.rst"

# Blocks and the shortest bench of each, in the order of the report
BENCHES = (
    ("bitcell", "bitcell_write"),
    ("predecoder, row_decoder", "decoder"),
    ("addr_driver", "addr_driver"),
    ("wl_driver", "wl_driver"),
    ("wl_driver", "boot_idle"),
    ("bl_driver", "bl_driver"),
    ("control", "control"),
    ("column slice read, extracted", "read_margin"),
    ("column slice sense amplifier, extracted", "sa_offset"),
)

PASSIVES = {"ss": "wcs", "ff": "bcs"}
OTHER_PASSIVES = {"wcs": "bcs", "bcs": "wcs"}

# Suffix of a row's copy at the crossings, where the row itself names other corners
CROSSED = "_crossed"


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
class Run:
    bench: str
    crossing: Crossing
    code: int
    output: str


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


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CrossingError(f"{where} is not a number: {value!r}")
    return float(value)


def crossings_of(corners):
    """The crossed corners, from the supply and temperature ends of the given corners."""
    if not corners:
        raise CrossingError("the limits have no corners")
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


def bench_of(row):
    figure = row.get("figure")
    if not isinstance(figure, str) or figure.count(".") != 1:
        raise CrossingError(f"row {row.get('name')}: figure {figure!r} is not BENCH.NAME")
    return figure.split(".")[0]


def benches_of(config, names):
    table = {bench.get("name"): bench for bench in config.get("bench", [])}
    missing = [name for name in names if name not in table]
    if missing:
        raise CrossingError(f"no bench {missing[0]!r} in the configuration")
    return [table[name] for name in names]


def crossed_rows(limits, config, names, crossings):
    """The configuration's own rows on these benches, and a nominal copy of every row over mismatch samples.

    signoff sim judges a row at whatever corner its bench runs, but a row over samples only where
    samples are drawn, so its copy drops them and judges the one nominal run of each crossing.
    """
    own = [row for row in config.get("spec", []) if bench_of(row) in names]
    copies = []
    for row in limits.get("spec", []) + config.get("spec", []):
        if bench_of(row) not in names or "samples" not in row:
            continue
        copy = {key: value for key, value in row.items() if key not in ("samples", "statistic", "corners", "reason")}
        copy["name"] = row["name"] + CROSSED
        copy["corners"] = [crossing.name for crossing in crossings]
        copy["reason"] = "crossed corners, run outside the sign-off on nominal runs"
        copies.append(copy)
    return own + copies


def nominal_benches(benches, rows):
    """The benches, each marking the figures of the nominal copies as printed in their unit.

    A nominal offset sits near zero, far below a limit on its spread, which signoff would
    otherwise take for a figure printed without its unit's prefix.
    """
    nominal = {}
    for row in rows:
        if row["name"].endswith(CROSSED):
            bench, figure = row["figure"].split(".")
            nominal.setdefault(bench, []).append(figure)
    marked = []
    for bench in benches:
        figures = nominal.get(bench["name"])
        if figures:
            bench = dict(bench, as_printed=sorted(set(bench.get("as_printed", [])) | set(figures)))
        marked.append(bench)
    return marked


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


def _tables(name, tables):
    lines = []
    for table in tables:
        lines += ["", f"[[{name}]]"] + [f"{key} = {_toml_value(value)}" for key, value in table.items()]
    return lines


def crossing_config(limits_path, config, crossings, benches, rows):
    """The locked limits, the crossings as added corners, the block benches and the rows on them."""
    lines = [
        "# " + "=" * 76,
        "# crossings.toml   Block benches at the crossed corners",
        "# " + "=" * 76,
        "# Generated by konvel/crossings.py; do not edit.",
        "",
        f"include = {_toml_value(str(limits_path))}",
        "",
        "[library]",
    ]
    lines += [f"{key} = {_toml_value(value)}" for key, value in config["library"].items()]
    if "spice" in config:
        lines += ["", "[spice]"] + [f"{key} = {_toml_value(value)}" for key, value in config["spice"].items()]
    corners = [{"name": crossing.name, "process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp,
                "res": crossing.passives, "cap": crossing.passives, "hbt": crossing.passives,
                "params": {"vddh": crossing.vddh}} for crossing in crossings]
    # The drawn cells come along, so that a bench that instantiates the
    # column slice simulates its extraction as the sign-off does.
    lines += _tables("cell", config.get("cell", []))
    lines += _tables("corner", corners) + _tables("bench", nominal_benches(benches, rows)) + _tables("spec", rows)
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

def run_one(config_path, bench, crossing, out, signoff="signoff"):
    """One signoff sim of a bench at a crossing; its output is kept as printed."""
    folder = Path(out) / "runs" / bench / crossing.name
    command = [signoff, "sim", "-j", "1", str(config_path), bench, "--corner", crossing.name,
               "--samples", "0", "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    output = (done.stdout + done.stderr).strip()
    if not output:
        output = f"signoff sim printed nothing (exit {done.returncode})"
    return Run(bench, crossing, done.returncode, output)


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

def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def report(runs, crossings, config_path, rows):
    blocks = {bench: block for block, bench in BENCHES}
    failed = [run for run in runs if run.code != 0]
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
        "specification's ranges by signoff sim, with no mismatch samples. Every run",
        "is a schematic run except those of read_margin and sa_offset, which",
        "instantiate the extracted column slice, and none of these corners is part",
        "of the sign-off. The",
        f"configuration {config_path} includes the locked limits and adds the",
        "crossings as corners. signoff sim judges each row on its bench's figures",
        "at whatever corner it runs, except a row over mismatch samples, which is",
        f"judged by a copy whose name ends in {CROSSED} on the one nominal run of",
        "each crossing. A nominal offset is therefore judged, not its spread. The",
        "verdicts below are signoff's own output, copied as printed.",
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
    lines.append(f"{len(runs)} runs, {len(runs) - len(failed)} ended with exit status 0 and {len(failed)} did not.")
    lines.append("")
    if failed:
        lines += ["The runs that did not end with exit status 0 are listed below.", ""]
        lines += _table(("Bench", "Crossing", "Exit"), [(run.bench, run.crossing.name, run.code) for run in failed])
        lines.append("")
    lines += ["The rows judged at the crossings are listed below.", ""]
    lines += _table(("Row", "Figure", "Limit"),
                    [(row["name"], row["figure"],
                      " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                                   if key in row) + (f" {row['unit']}" if row.get("unit") else ""))
                     for row in rows])
    lines += ["", "3 Results", "---------", "",
              "Each run's output follows, as signoff sim printed it.", ""]
    for number, (block, bench) in enumerate(BENCHES, start=1):
        found = [run for run in runs if run.bench == bench]
        if not found:
            continue
        title = f"3.{number} {bench} ({blocks[bench]})"
        lines += [title, "~" * len(title), "", "::", ""]
        for run in found:
            lines += [f"    {line}" for line in run.output.splitlines()]
            lines.append("")
    return "\n".join(lines).rstrip() + "\n"


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the crossed corners")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", help="only this crossing (repeatable)")
    args = parser.parse_args(argv)

    try:
        limits = read_toml(args.limits)
        config = read_toml(args.config)
        crossings = crossings_of(limits.get("corner", []))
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
        rows = crossed_rows(limits, config, names, crossings)
        preflight(limits, benches)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    config_path = out / "crossings.toml"
    config_path.write_text(crossing_config(args.limits, config, crossings, benches, rows))

    jobs = [(bench["name"], crossing) for bench in benches for crossing in crossings]
    print(f"crossings: {len(jobs)} runs, {args.jobs} at a time, in {out}", flush=True)
    runs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(run_one, config_path, bench, crossing, out) for bench, crossing in jobs]
        for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            run = future.result()
            print(f"[{count}/{len(jobs)}] {run.bench} {run.crossing.name}: exit {run.code}", flush=True)
            runs.append(run)

    order = {(bench, crossing.name): index for index, (bench, crossing) in enumerate(jobs)}
    runs.sort(key=lambda run: order[(run.bench, run.crossing.name)])
    Path(args.doc).write_text(report(runs, crossings, config_path, rows))
    failed = [run for run in runs if run.code != 0]
    print(f"crossings: {len(runs)} runs, {len(failed)} without exit status 0; written {args.doc}")
    for run in failed:
        print(f"crossings: {run.bench} at {run.crossing.name} ended with exit {run.code}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
