# ============================================================================
# pattern.py   Read-back pattern: definition, stimulus and expectations
# ============================================================================

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

ROWS = 64
GROUPS = ("A", "B", "C")
PINS = ("A0", "A1", "A2", "A3", "A4", "A5", "CS", "WE", "D")
PART_KINDS = ("idle", "checkerboard", "checkerboard_inverse", "walking_one")

# Phase windows, in ns from the start of a cycle
PHI1_FALL_START = 3.5
PHI1_END = 5.0
PHI2_RISE = 5.0
PHI2_END = 10.0
Q_SAMPLE = 9.0


class PatternError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Operation:
    cycle: int
    kind: str          # write, read or idle
    row: int
    data: int
    part: str

    @property
    def pins(self):
        bits = {f"A{i}": (self.row >> i) & 1 for i in range(6)}
        bits["CS"] = int(self.kind != "idle")
        bits["WE"] = int(self.kind != "read")
        bits["D"] = self.data
        return bits


@dataclasses.dataclass(frozen=True)
class Pattern:
    period_ns: float
    edge_ns: float
    rows: tuple
    parts: tuple

    @property
    def operations(self):
        return expand(self)

    @property
    def cycles(self):
        return len(self.operations)

    @property
    def stop_ns(self):
        return self.cycles * self.period_ns

    @property
    def run_ns(self):
        """The run covers PHI1 of the cycle after the last, where the last operation's lines pulse."""
        return self.stop_ns + PHI1_END


def groups(row):
    """Predecoder group values (A, B, C) of a row."""
    return row % 4, (row // 4) % 4, row // 16


def checkerboard(row):
    """Data of the checkerboard: rows that differ in one group by one step get opposite data."""
    return sum(groups(row)) % 2


def predecoded_lines(row):
    return [f"P{group}{value}" for group, value in zip(GROUPS, groups(row))]


# Definition
def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PatternError(f"{path}: cannot read the pattern definition ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PatternError(f"{path}: not valid TOML: {error}") from None
    return parse(table, str(path))


def parse(table, where="pattern"):
    known = {"period_ns", "edge_ns", "rows", "part"}
    unknown = sorted(set(table) - known)
    if unknown:
        raise PatternError(f"{where}: unknown key {unknown[0]!r}")
    for key in ("period_ns", "edge_ns", "rows", "part"):
        if key not in table:
            raise PatternError(f"{where}: missing key {key!r}")

    period, edge = table["period_ns"], table["edge_ns"]
    for name, value in (("period_ns", period), ("edge_ns", edge)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise PatternError(f"{where}: {name} must be a positive number, not {value!r}")
    if edge >= period / 10:
        raise PatternError(f"{where}: edge_ns {edge} is too long for a {period} ns cycle")

    rows = table["rows"]
    if not isinstance(rows, list) or not rows:
        raise PatternError(f"{where}: rows must be a non-empty list")
    for row in rows:
        if isinstance(row, bool) or not isinstance(row, int) or not 0 <= row < ROWS:
            raise PatternError(f"{where}: row {row!r} is not a row number from 0 to {ROWS - 1}")
    if len(set(rows)) != len(rows):
        raise PatternError(f"{where}: rows repeat")

    parts = []
    for index, part in enumerate(table["part"]):
        label = f"{where}: part {index + 1}"
        if not isinstance(part, dict):
            raise PatternError(f"{label} is not a table")
        unknown = sorted(set(part) - {"name", "kind", "cycles"})
        if unknown:
            raise PatternError(f"{label}: unknown key {unknown[0]!r}")
        kind = part.get("kind")
        if kind not in PART_KINDS:
            raise PatternError(f"{label}: kind {kind!r} is not one of {', '.join(PART_KINDS)}")
        cycles = part.get("cycles")
        if kind == "idle":
            if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
                raise PatternError(f"{label}: an idle part needs cycles, a whole number of at least 1")
        elif cycles is not None:
            raise PatternError(f"{label}: only an idle part takes cycles")
        parts.append((str(part.get("name", kind)), kind, cycles or 0))
    if not any(kind != "idle" for _, kind, _ in parts):
        raise PatternError(f"{where}: the pattern has no write or read")
    return Pattern(float(period), float(edge), tuple(rows), tuple(parts))


# Operations
def expand(pattern):
    operations = []

    def add(kind, row, data, part):
        operations.append(Operation(len(operations), kind, row, data, part))

    for name, kind, cycles in pattern.parts:
        if kind == "idle":
            # WE high and D toggling, so a CS gate that leaks shows up
            for _ in range(cycles):
                cycle = len(operations)
                add("idle", pattern.rows[cycle % len(pattern.rows)], cycle % 2, name)
        elif kind in ("checkerboard", "checkerboard_inverse"):
            flip = int(kind == "checkerboard_inverse")
            for row in pattern.rows:
                add("write", row, checkerboard(row) ^ flip, name)
            for row in pattern.rows:
                add("read", row, len(operations) % 2, name)
        elif kind == "walking_one":
            for row in pattern.rows:
                add("write", row, 1, name)
                add("read", row, len(operations) % 2, name)
                add("write", row, 0, name)
    return operations


def expected_reads(pattern):
    """(read operation, expected Q) for every read whose row was written before."""
    memory, reads = {}, []
    for operation in pattern.operations:
        if operation.kind == "write":
            memory[operation.row] = operation.data
        elif operation.kind == "read":
            if operation.row not in memory:
                raise PatternError(f"cycle {operation.cycle} reads row {operation.row} before any write to it")
            reads.append((operation, memory[operation.row]))
    return reads


# Stimulus
def pwl(levels, period, edge):
    """PWL points for a pin that takes levels[k] (0 or 1) from the start of cycle k."""
    points = [f"0 {levels[0]}*vdd"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = cycle * period
            points.append(f"{start:g}n {levels[cycle - 1]}*vdd")
            points.append(f"{start + edge:g}n {levels[cycle]}*vdd")
    return points


def stimulus(pattern, source="pattern.toml"):
    operations = pattern.operations
    lines = [
        "* " + "=" * 76,
        "* pattern_stimulus.sp   Pin stimulus of the read-back pattern",
        "* " + "=" * 76,
        f"* Generated by konvel/pattern.py from {source}; do not edit.",
        f"* {len(operations)} cycles of {pattern.period_ns:g} ns, {pattern.edge_ns * 1000:g} ps edges, "
        f"run to {pattern.run_ns:g} ns.",
        "",
    ]
    for pin in PINS:
        points = pwl([operation.pins[pin] for operation in operations], pattern.period_ns, pattern.edge_ns)
        name = pin.lower()
        lines.append(f"V{name} {name}_source 0 PWL(")
        for start in range(0, len(points), 6):
            lines.append("+ " + "  ".join(_point(point) for point in points[start:start + 6]))
        lines.append("+ )")
        lines.append(f"R{name} {name}_source {name} 1k")
        lines.append("")
    return "\n".join(lines)


def _point(point):
    time, level = point.split()
    return f"{time} {{{level}}}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pattern's stimulus deck")
    parser.add_argument("definition", help="pattern definition (TOML)")
    parser.add_argument("output", help="stimulus deck to write")
    args = parser.parse_args(argv)
    try:
        pattern = load(args.definition)
        expected_reads(pattern)
    except PatternError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(stimulus(pattern, Path(args.definition).name) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
