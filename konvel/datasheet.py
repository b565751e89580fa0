# ============================================================================
# datasheet.py   Datasheet tables from sign-off run folders
# ============================================================================

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path


class DatasheetError(ValueError):
    pass


# ============================================================================
# Run folders
# ============================================================================

# "name = value", as the decks and their scripts print it; ngspice's measure
# lines may carry the window after the value (at=, from=, to=).
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+(?:at|from|to)\s*=\s*\S+)*)\s*$")
LOGS = ("run.log", "post.log", "command.log")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what} is not finite: {text!r}")
    return value


@dataclass
class Run:
    """Figures of one `signoff sim` or `signoff run` folder."""
    folder: Path
    printed: dict   # (bench, corner) -> {name: [text, ...]}
    rows: dict      # (row, corner) -> [(value text, unit), ...]
    lines: dict     # (bench, corner) -> every log line, for the statements that stand in for a figure

    def figure(self, bench, corner, name):
        texts = self.printed.get((bench, corner), {}).get(name)
        if texts is None:
            return None
        where = f"{bench}.{name} at {corner} in {self.folder}"
        values = [number(text, where) for text in texts]
        if any(not math.isclose(value, values[0], rel_tol=1e-9, abs_tol=1e-30) for value in values):
            raise DatasheetError(f"{where} is printed with different values: {', '.join(texts)}")
        return values[0]

    def says(self, bench, corner, statement):
        return any(line.startswith(statement) for line in self.lines.get((bench, corner), ()))

    def row(self, row, corner):
        entries = self.rows.get((row, corner))
        if entries is None:
            return None
        where = f"row {row} at {corner} in {self.folder}"
        return [number(text, where) for text, _ in entries]


def read_printed(lines):
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def read_values(path):
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
        for line_number, record in enumerate(reader, start=2):
            if not record:
                continue
            if len(record) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}: line {line_number} has {len(record)} fields")
            row, where, value, unit, _ = record
            number(value, f"{path}: line {line_number} value")
            corner = where.split(",")[0].strip()
            rows.setdefault((row, corner), []).append((value, unit))
    return rows


def read_run(folder):
    """A folder holding spec/values.csv and spec/BENCH/CORNER/ with the logs of each run."""
    folder = Path(folder)
    spec = folder / "spec"
    values = spec / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{folder}: no spec/values.csv, so it is not a signoff output folder")
    printed, lines = {}, {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            # mismatch samples are judged through values.csv alone
            if "_sample_" in corner.name:
                continue
            logs = [corner / name for name in LOGS if (corner / name).is_file()]
            if not logs:
                raise DatasheetError(f"{corner}: no log of the run")
            text = [line for log in logs for line in log.read_text(errors="replace").splitlines()]
            printed[(bench.name, corner.name)] = read_printed(text)
            lines[(bench.name, corner.name)] = [line.strip() for line in text]
    return Run(folder, printed, read_values(values), lines)


class Runs:
    """Several run folders; the first that holds a figure gives it."""

    def __init__(self, runs):
        self.runs = list(runs)
        if not self.runs:
            raise DatasheetError("no run folder given")

    def figure(self, bench, corner, name, absent=None):
        """The figure, or None where a bench states instead that it has none (absent, the statement's start)."""
        for run in self.runs:
            value = run.figure(bench, corner, name)
            if value is not None:
                return value
            if absent and run.says(bench, corner, absent):
                return None
        raise DatasheetError(f"missing figure {bench}.{name} at {corner} "
                             f"(runs: {', '.join(str(run.folder) for run in self.runs)})")

    def row(self, row, corner):
        for run in self.runs:
            values = run.row(row, corner)
            if values is not None:
                return values
        raise DatasheetError(f"missing row {row} at {corner} "
                             f"(runs: {', '.join(str(run.folder) for run in self.runs)})")


# ============================================================================
# Table definitions
# ============================================================================

@dataclass
class Printed:
    """A figure that a bench printed, times scale."""
    bench: str
    corner: str
    name: str
    scale: float = 1.0
    absent: str = None

    def value(self, runs):
        value = runs.figure(self.bench, self.corner, self.name, self.absent)
        return None if value is None else value * self.scale

    def run(self):
        return f"{self.bench}, {self.corner}"


@dataclass
class Worst3Sigma:
    """A mismatch row of values.csv, the larger magnitude of mean plus and minus 3 sigma."""
    row: str
    corner: str
    bench: str

    def value(self, runs):
        values = runs.row(self.row, self.corner)
        return max(abs(value) for value in values)

    def run(self):
        return f"{self.bench}, {self.corner}, 50 samples"


@dataclass
class Line:
    label: str
    source: object
    unit: str
    kind: str
    digits: int = 1


MODEL = "model"


def model(name, absent=None):
    return Printed(MODEL, "tt", name, absent=absent)


def energy(name):
    return Printed("write_energy", "tt", name)


TABLES = {
    "energy": [
        Line("changed write of 0, back to back", energy("column_fj"), "fJ", "extracted"),
        Line("changed write after a CS = 0 cycle", energy("changed_after_idle_fj"), "fJ", "extracted"),
        Line("unchanged write after a CS = 0 cycle", energy("same_after_idle_fj"), "fJ", "extracted"),
        Line("idle cycle (CS = 0, phases running)", energy("idle_fj"), "fJ", "extracted"),
    ],
    "split": [
        Line("phases, at the ideal sources", energy("phases_fj"), "fJ", "extracted"),
        Line("of which the 5 ohm source resistance", energy("source_resistance_fj"), "fJ", "extracted"),
        Line("VDD", energy("vdd_fj"), "fJ", "extracted"),
        Line("VDDH", energy("vddh_fj"), "fJ", "extracted"),
        Line("column (bl_driver, cells, wiring)", energy("block_column_fj"), "fJ", "extracted"),
        Line("control", energy("block_control_fj"), "fJ", "extracted"),
        Line("row (decoder, word-line driver, word line)", energy("block_row_fj"), "fJ", "extracted"),
        Line("address path", energy("block_address_fj"), "fJ", "extracted"),
        Line("latch clocks", energy("block_latch_clocks_fj"), "fJ", "extracted"),
    ],
    "standby": [
        Line("phases stopped after a CS = 0 cycle, VDD", Printed("leakage", "ff", "standby_vdd_na", 1e-3), "uA", "schematic", 2),
        Line("phases stopped after a CS = 0 cycle, VDDH", Printed("leakage", "ff", "standby_vddh_na"), "nA", "schematic", 1),
        Line("phases stopped after a CS = 0 cycle, power", Printed("leakage", "ff", "standby_uw"), "uW", "schematic", 1),
        Line("drivers armed, VDD", Printed("leakage", "ff", "armed_vdd_na", 1e-3), "uA", "schematic", 2),
        Line("drivers armed, VDDH", Printed("leakage", "ff", "armed_vddh_na", 1e-3), "uA", "schematic", 1),
        Line("drivers armed, power", Printed("leakage", "ff", "armed_uw"), "uW", "schematic", 1),
        Line("phases stopped after a CS = 0 cycle, power", Printed("leakage", "tt", "standby_uw"), "uW", "schematic", 2),
        Line("drivers armed, power", Printed("leakage", "tt", "armed_uw"), "uW", "schematic", 2),
        Line("array leakage per bit", Printed("leakage", "ff", "pa_per_bit"), "pA", "schematic", 0),
    ],
    "read": [
        Line("3-sigma input offset, untrimmed", Worst3Sigma("sense_offset", "ss", "sa_offset"), "mV", "extracted"),
        Line("3-sigma input offset, untrimmed", Worst3Sigma("sense_offset", "ff", "sa_offset"), "mV", "extracted"),
    ],
    "waves": [
        Line("written bit line before PHI1 falls, share of VDD", Printed("datasheet_waves", "tt", "bl_top_pct"), "%", "extracted"),
        Line("isolation node before PHI1 rises (V_init)", Printed("datasheet_waves", "tt", "iso_init_v"), "V", "extracted", 2),
        Line("isolation node at the top of PHI1 (V_boot)", Printed("datasheet_waves", "tt", "iso_top_v"), "V", "extracted", 2),
        Line("bootstrap gain alpha", Printed("datasheet_waves", "tt", "boot_gain"), "", "extracted", 2),
        Line("written bit line before PHI1 falls, share of VDD", Printed("datasheet_waves", "ss", "bl_top_pct"), "%", "extracted"),
        Line("bootstrap gain alpha", Printed("datasheet_waves", "ss", "boot_gain"), "", "extracted", 2),
        Line("Q valid after the start of the word line's cycle", Printed("datasheet_waves", "tt", "q_valid_ns"), "ns", "extracted", 2),
        Line("Q valid after the start of the word line's cycle", Printed("datasheet_waves", "ss", "q_valid_ns"), "ns", "extracted", 2),
    ],
    "model": [
        Line("changed write, both directions, transistors", model("transistor_fj"), "fJ", "extracted"),
        Line("unchanged write, transistors", model("transistor_same_fj"), "fJ", "extracted"),
        Line("F, every write", model("f_fj"), "fJ", "model"),
        Line("I, more for a data change", model("i_fj"), "fJ", "model"),
        Line("P, more after a CS = 0 cycle", model("p_fj"), "fJ", "model"),
        Line("S, conventional, every write", model("s_fj"), "fJ", "model"),
        Line("B, conventional, more for a data change", model("b_fj"), "fJ", "model"),
        Line("E_ER/E_con at activity 0.5", model("ratio_a50"), "", "model", 3),
        Line("E_ER/E_con at activity 0.5 after a CS = 0 cycle", model("ratio_after_idle_a50"), "", "model", 3),
        Line("crossover activity", model("crossover", "model: no crossover"), "", "model", 2),
        Line("break-even burst length at activity 0.5", model("break_even_burst", "model: no break-even burst"),
             "writes", "model", 0),
        Line("system ratio at activity 0.5, with the generator", model("system_ratio_a50"), "", "model", 3),
        Line("model against transistors, write energy", model("agreement_pct"), "%", "model"),
        Line("read after a write, energy recovery", model("er_read_after_write_fj"), "fJ", "model"),
        Line("read after a read, energy recovery", model("er_read_after_read_fj"), "fJ", "model"),
        Line("read after a write, conventional", model("con_read_after_write_fj"), "fJ", "model"),
        Line("read after a read, conventional", model("con_read_after_read_fj"), "fJ", "model"),
        Line("write-to-read turn, energy recovery", model("turn_er_fj"), "fJ", "model"),
        Line("write-to-read turn, conventional", model("turn_con_fj"), "fJ", "model"),
        Line("bit line to 95%, energy-recovery driver", model("er_bl_t95_ns"), "ns", "model", 2),
        Line("bit line to 95%, conventional driver", model("con_bl_t95_ns"), "ns", "model", 2),
        Line("word line to 95%, energy-recovery driver", model("er_wl_t95_ns"), "ns", "model", 2),
        Line("word line to 95%, conventional driver", model("con_wl_t95_ns"), "ns", "model", 2),
        Line("predecoded line to 95%, energy-recovery driver", model("er_pl_t95_ns"), "ns", "model", 2),
        Line("predecoded line to 95%, conventional driver", model("con_pl_t95_ns"), "ns", "model", 2),
        Line("sense offset, sigma of 8 samples", model("offset_sigma_mv"), "mV", "model"),
        Line("bit-line differential, mean of 8 samples", model("bl_diff_mean_mv"), "mV", "model", 0),
        Line("read error rate, base-10 logarithm", model("read_error_log10"), "", "model", 0),
    ],
}

# Figures of the kit's 64 x 64 macro, RM_IHPSG13_1P_64x64_c2_bm_bist, typical
# view (1.20 V, 25 C) of the IHP SG13G2 SRAM library, typed in from its Liberty.
KIT_MACRO = {
    "write_pj": 50.4983,        # A_CLK rise, A_MEN & A_WEN & !A_REN, internal energy a write access
    "read_pj": 39.0507,         # A_CLK rise, A_MEN & !A_WEN & A_REN
    "leakage_nw": 49.5039,      # cell_leakage_power
    "area_um2": 50489.1328,     # area
    "access_ns": 3.0718,        # A_CLK to A_DOUT rise, least slew and load
    "pulse_ns": 0.21,           # min_pulse_width of A_CLK
}
COLUMNS = 64


# ============================================================================
# Rendering
# ============================================================================

def format_value(value, digits):
    if value is None:
        return "none"
    text = f"{value:.{digits}f}"
    # a value that rounds to zero prints without its sign
    return text.lstrip("-") if float(text) == 0 else text


def simple_table(header, rows):
    """An RST simple table with every column as wide as its widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def render(name, runs):
    if name not in TABLES:
        raise DatasheetError(f"no table named {name!r} (has {', '.join(sorted(TABLES))})")
    rows = []
    for entry in TABLES[name]:
        value = entry.source.value(runs)
        rows.append([entry.label, format_value(value, entry.digits), entry.unit, entry.kind, entry.source.run()])
    return simple_table(["Quantity", "Value", "Unit", "Kind", "Run"], rows)


def render_comparison(runs):
    changed = runs.figure("write_energy", "tt", "column_fj")
    after_idle = runs.figure("write_energy", "tt", "changed_after_idle_fj")
    standby = runs.figure("leakage", "tt", "standby_uw")
    q_valid = runs.figure("datasheet_waves", "tt", "q_valid_ns")
    header = ["Figure", "Kit macro", "Konvel", "Konvel kind and run"]
    rows = [
        ["64-bit write, every bit changed (pJ)", f"{KIT_MACRO['write_pj']:.1f}",
         f"{changed * COLUMNS / 1000:.2f}", "extracted, write_energy, tt"],
        ["the same after a CS = 0 cycle (pJ)", f"{KIT_MACRO['write_pj']:.1f}",
         f"{after_idle * COLUMNS / 1000:.2f}", "extracted, write_energy, tt"],
        ["64-bit read (pJ)", f"{KIT_MACRO['read_pj']:.1f}", "see section 6", "model, per column"],
        ["standby power (nW)", f"{KIT_MACRO['leakage_nw']:.1f}", f"{standby * 1000:.0f}",
         "schematic, leakage, tt"],
        ["clock edge to data out (ns)", f"{KIT_MACRO['access_ns']:.2f}", f"{q_valid:.2f}",
         "extracted, datasheet_waves, tt, from PHI1 of the word line's cycle"],
        ["cycle (ns)", "not given", "10.0", "phases at 100 MHz"],
        ["area (um2)", f"{KIT_MACRO['area_um2']:.0f}", f"{4096 * 2.5 * 3.0:.0f}",
         "cells alone at 2.5 um by 3.0 um"],
    ]
    return simple_table(header, rows)


CORNERS = (("tt", "tt, 1.20 V, 27 C"), ("ss", "ss, 1.08 V, 0 C"), ("ff", "ff, 1.32 V, 85 C"),
           ("sf", "sf, 1.08 V, 0 C"), ("fs", "fs, 1.32 V, 85 C"))


def render_corners(runs):
    header = ["Corner", "Errors", "Bit line (%)", "Word line (%)", "Clamped (%)", "Boot peak (V)", "Idle pulses"]
    rows = []
    for corner, label in CORNERS:
        value = lambda name: runs.figure("pattern", corner, name)  # noqa: E731
        rows.append([label, f"{value('errors'):.0f}", f"{value('bl_high_pct'):.2f}", f"{value('wl_high_pct'):.2f}",
                     f"{value('clamp_pct'):.2f}", f"{value('boot_max_v'):.2f}", f"{value('idle_pulses'):.0f}"])
    return simple_table(header, rows)


# written by konvel/plots.py from the same model figures
MODEL_PLOTS = (("datasheet_activity.png", "Energy per written column against switching activity (model, tt)"),
               ("datasheet_burst.png", "Energy per written column against burst length (model, tt)"))


def render_model(runs):
    lines = render("model", runs)
    for image, caption in MODEL_PLOTS:
        lines += ["", f".. figure:: {image}", "", f"   {caption}"]
    return lines


RENDERERS = {name: (lambda runs, name=name: render(name, runs)) for name in TABLES}
RENDERERS["comparison"] = render_comparison
RENDERERS["corners"] = render_corners
RENDERERS["model"] = render_model


# ============================================================================
# Marked blocks
# ============================================================================

BEGIN = ".. begin generated: "
END = ".. end generated: "


def blocks_in(text):
    names = []
    for line in text.splitlines():
        if line.startswith(BEGIN):
            names.append(line[len(BEGIN):].strip())
    return names


def fill(text, name, table, note):
    lines = text.splitlines()
    begin = [index for index, line in enumerate(lines) if line.strip() == (BEGIN + name).strip()]
    end = [index for index, line in enumerate(lines) if line.strip() == (END + name).strip()]
    if len(begin) != 1 or len(end) != 1 or end[0] < begin[0]:
        raise DatasheetError(f"block {name!r} needs one begin line and one end line after it "
                             f"(found {len(begin)} and {len(end)})")
    body = ["", f".. {note}", "", *table, ""]
    lines[begin[0] + 1:end[0]] = body
    return "\n".join(lines) + "\n"


def generate(text, runs, names=None):
    names = blocks_in(text) if names is None else names
    note = "Generated by konvel/datasheet.py from the runs that the table names; edit the generator, not the table."
    for name in names:
        if name not in RENDERERS:
            raise DatasheetError(f"no generator for block {name!r} (has {', '.join(sorted(RENDERERS))})")
        text = fill(text, name, RENDERERS[name](runs), note)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fill the datasheet's tables from signoff output folders.")
    parser.add_argument("document", type=Path)
    parser.add_argument("--run", action="append", default=[], type=Path, help="a signoff sim or run folder, first wins")
    parser.add_argument("--block", action="append", help="only these blocks (default: every marked block)")
    args = parser.parse_args(argv)
    try:
        runs = Runs(read_run(folder) for folder in args.run)
        text = generate(args.document.read_text(), runs, args.block)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.document.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
