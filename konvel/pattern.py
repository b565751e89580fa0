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
PART_KINDS = ("checkerboard", "checkerboard_inverse", "walking_one", "sequence")

# Words of each operation of a sequence part
SEQUENCE_WORDS = {"write": 3, "read": 2, "idle": 1}

# Phase windows, in ns from the start of a cycle
PHI1_FALL_START = 3.5
PHI1_END = 5.0
PHI2_RISE = 5.0
PHI2_END = 10.0
Q_SAMPLE = 9.0

# Storage node of a critical-column cell in the pattern deck
CELL = "xmacro.xcolumn.xcell{row}"

TRAN = ".tran 50p {stop:g}n 0 {cap:g}p"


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
class Part:
    """One part of the pattern as one simulation: its operations and the data its cells start from."""
    name: str
    kind: str
    period_ns: float
    edge_ns: float
    rows: tuple
    operations: tuple
    initial: tuple
    step_cap_ps: float = 100.0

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


@dataclasses.dataclass(frozen=True)
class Pattern:
    period_ns: float
    edge_ns: float
    rows: tuple
    lead_cycles: int
    flush_cycles: int
    kinds: tuple
    step_cap_ps: float = 100.0

    @property
    def parts(self):
        return split(self)

    @property
    def cycles(self):
        return sum(part.cycles for part in self.parts)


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
    known = {"period_ns", "edge_ns", "step_cap_ps", "rows", "lead_cycles", "flush_cycles", "part"}
    unknown = sorted(set(table) - known)
    if unknown:
        raise PatternError(f"{where}: unknown key {unknown[0]!r}")
    for key in sorted(known):
        if key not in table:
            raise PatternError(f"{where}: missing key {key!r}")

    period, edge = table["period_ns"], table["edge_ns"]
    for name, value in (("period_ns", period), ("edge_ns", edge)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise PatternError(f"{where}: {name} must be a positive number, not {value!r}")
    if edge >= period / 10:
        raise PatternError(f"{where}: edge_ns {edge} is too long for a {period} ns cycle")
    cap = table["step_cap_ps"]
    if isinstance(cap, bool) or not isinstance(cap, (int, float)) or not 0 < cap <= edge * 1000 * 5:
        raise PatternError(f"{where}: step_cap_ps must be a positive number of at most five pin edges, not {cap!r}")
    for name in ("lead_cycles", "flush_cycles"):
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise PatternError(f"{where}: {name} must be a whole number of at least 1, not {value!r}")

    rows = table["rows"]
    if not isinstance(rows, list) or not rows:
        raise PatternError(f"{where}: rows must be a non-empty list")
    for row in rows:
        if isinstance(row, bool) or not isinstance(row, int) or not 0 <= row < ROWS:
            raise PatternError(f"{where}: row {row!r} is not a row number from 0 to {ROWS - 1}")
    if len(set(rows)) != len(rows):
        raise PatternError(f"{where}: rows repeat")

    parts = table["part"]
    if not isinstance(parts, list) or not parts:
        raise PatternError(f"{where}: the pattern has no part")
    kinds = []
    for index, part in enumerate(parts):
        label = f"{where}: part {index + 1}"
        if not isinstance(part, dict):
            raise PatternError(f"{label} is not a table")
        unknown = sorted(set(part) - {"name", "kind", "operations"})
        if unknown:
            raise PatternError(f"{label}: unknown key {unknown[0]!r}")
        kind = part.get("kind")
        if kind not in PART_KINDS:
            raise PatternError(f"{label}: kind {kind!r} is not one of {', '.join(PART_KINDS)}")
        name = part.get("name", kind)
        if not isinstance(name, str) or not name.isidentifier():
            raise PatternError(f"{label}: name {name!r} is not a plain word")
        if kind == "sequence":
            if "operations" not in part:
                raise PatternError(f"{label}: a sequence needs its operations")
            steps = sequence(part["operations"], rows, label)
        elif "operations" in part:
            raise PatternError(f"{label}: only a sequence lists its operations")
        else:
            steps = None
        kinds.append((name, kind, steps))
    if len({name for name, _, _ in kinds}) != len(kinds):
        raise PatternError(f"{where}: part names repeat")
    return Pattern(float(period), float(edge), tuple(rows), table["lead_cycles"], table["flush_cycles"], tuple(kinds),
                   float(cap))


def sequence(operations, rows, label):
    """Operations written out as "write ROW DATA", "read ROW" or "idle", as (kind, row, data) with None unset."""
    if not isinstance(operations, list) or not operations:
        raise PatternError(f"{label}: operations must be a non-empty list")
    steps = []
    for text in operations:
        words = text.split() if isinstance(text, str) else []
        if not words or len(words) != SEQUENCE_WORDS.get(words[0]):
            raise PatternError(f"{label}: operation {text!r} is not 'write ROW DATA', 'read ROW' or 'idle'")
        numbers = []
        for word in words[1:]:
            if not word.isdigit():
                raise PatternError(f"{label}: operation {text!r} holds {word!r}, not a whole number")
            numbers.append(int(word))
        if numbers and numbers[0] not in rows:
            raise PatternError(f"{label}: operation {text!r} names row {numbers[0]}, which is not in rows")
        if len(numbers) == 2 and numbers[1] not in (0, 1):
            raise PatternError(f"{label}: operation {text!r} writes {numbers[1]}, not 0 or 1")
        steps.append((words[0], *numbers, *[None] * (3 - len(words))))
    return tuple(steps)


# Operations
def split(pattern):
    """The parts, each with its own leading and closing CS = 0 cycles, from the data the parts before it leave.

    The cells start at 0, as the deck's initial state sets them.
    """
    memory = {row: 0 for row in pattern.rows}
    parts = []
    for name, kind, steps in pattern.kinds:
        operations = []

        def add(kind, row, data):
            operations.append(Operation(len(operations), kind, row, data, name))

        def idle(cycles):
            # WE high and D toggling, so a CS gate that leaks shows up
            for _ in range(cycles):
                cycle = len(operations)
                add("idle", pattern.rows[cycle % len(pattern.rows)], cycle % 2)

        idle(pattern.lead_cycles)
        if kind in ("checkerboard", "checkerboard_inverse"):
            flip = int(kind == "checkerboard_inverse")
            for row in pattern.rows:
                add("write", row, checkerboard(row) ^ flip)
            for row in pattern.rows:
                add("read", row, len(operations) % 2)
        elif kind == "walking_one":
            for row in pattern.rows:
                add("write", row, 1)
                add("read", row, len(operations) % 2)
                add("write", row, 0)
        else:
            for step, row, data in steps:
                if step == "idle":
                    idle(1)
                else:
                    add(step, row, len(operations) % 2 if data is None else data)
        idle(pattern.flush_cycles)

        parts.append(Part(name, kind, pattern.period_ns, pattern.edge_ns, pattern.rows, tuple(operations),
                          tuple(memory[row] for row in pattern.rows), pattern.step_cap_ps))
        for operation in operations:
            if operation.kind == "write":
                memory[operation.row] = operation.data
    return tuple(parts)


def expected_reads(part):
    """(read operation, expected Q) for every read, each of a row that the part wrote before."""
    written, reads = {}, []
    for operation in part.operations:
        if operation.kind == "write":
            written[operation.row] = operation.data
        elif operation.kind == "read":
            if operation.row not in written:
                raise PatternError(f"{part.name}: cycle {operation.cycle} reads row {operation.row} "
                                   "before the part writes it")
            reads.append((operation, written[operation.row]))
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


def initial_state(part):
    """.ic lines that start the part's cells from its known data."""
    lines = []
    for row, data in zip(part.rows, part.initial):
        cell = CELL.format(row=row)
        lines.append(f".ic v({cell}.Q)={{{data}*vdd}} v({cell}.QB)={{{1 - data}*vdd}}")
    return lines


def section(part):
    """One part's library section: pins, initial cells and run length."""
    operations = part.operations
    lines = [
        f".lib {part.name}",
        f"* {len(operations)} cycles of {part.period_ns:g} ns, {part.edge_ns * 1000:g} ps edges, "
        f"run to {part.run_ns:g} ns.",
        "",
    ]
    for pin in PINS:
        points = pwl([operation.pins[pin] for operation in operations], part.period_ns, part.edge_ns)
        name = pin.lower()
        lines.append(f"V{name} {name}_source 0 PWL(")
        for start in range(0, len(points), 6):
            lines.append("+ " + "  ".join(_point(point) for point in points[start:start + 6]))
        lines.append("+ )")
        lines.append(f"R{name} {name}_source {name} 1k")
        lines.append("")
    lines.append("* cells hold what the parts before this one wrote")
    lines += initial_state(part)
    lines += ["", TRAN.format(stop=part.run_ns, cap=part.step_cap_ps), f".endl {part.name}"]
    return lines


def stimulus(pattern, source="pattern.toml"):
    """The stimulus deck of a definition, named after it: pattern.toml gives pattern_stimulus.sp."""
    count = len(pattern.parts)
    lines = [
        "* " + "=" * 76,
        f"* {Path(source).stem}_stimulus.sp   Pin stimulus of the read-back pattern",
        "* " + "=" * 76,
        f"* Generated by konvel/pattern.py from {source}; do not edit.",
        f"* {count} part{'s' if count > 1 else ''}, one library section each, {pattern.cycles} cycles in all.",
        "",
    ]
    for part in pattern.parts:
        lines += section(part) + [""]
    return "\n".join(lines).rstrip("\n")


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
        for part in pattern.parts:
            expected_reads(part)
    except PatternError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(stimulus(pattern, Path(args.definition).name) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
