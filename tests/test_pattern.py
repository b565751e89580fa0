# ============================================================================
# test_pattern.py   Pattern definition, operations and stimulus
# ============================================================================

import pytest

from konvel import pattern

DEFINITION = "benches/pattern.toml"
CASES = "tests/cases"


@pytest.fixture(scope="module")
def definition():
    return pattern.load(DEFINITION)


def test_cycle_count_and_reads(definition):
    assert [part.name for part in definition.parts] == ["checkerboard", "checkerboard_inverse", "walking_one"]
    assert [part.cycles for part in definition.parts] == [36, 36, 52]
    assert [part.run_ns for part in definition.parts] == [365, 365, 525]
    assert [len(pattern.expected_reads(part)) for part in definition.parts] == [16, 16, 16]


def test_each_part_starts_and_ends_with_idle_cycles(definition):
    for part in definition.parts:
        kinds = [operation.kind for operation in part.operations]
        assert kinds[:2] == ["idle", "idle"] and kinds[-2:] == ["idle", "idle"]
        assert "idle" not in kinds[2:-2]
        assert [operation.cycle for operation in part.operations] == list(range(part.cycles))


def test_parts_start_from_the_data_left_before_them(definition):
    first, second, third = definition.parts
    assert first.initial == (0,) * 16
    assert second.initial == tuple(pattern.checkerboard(row) for row in definition.rows)
    assert third.initial == tuple(1 - pattern.checkerboard(row) for row in definition.rows)
    flips = [operation for operation in second.operations
             if operation.kind == "write" and operation.data != second.initial[definition.rows.index(operation.row)]]
    assert len(flips) == 16


def test_every_predecoded_line_used_four_times(definition):
    lines = [line for row in definition.rows for line in pattern.predecoded_lines(row)]
    assert sorted(set(lines)) == sorted(f"P{group}{value}" for group in "ABC" for value in range(4))
    assert all(lines.count(line) == 4 for line in set(lines))


def test_single_group_pairs_get_opposite_data(definition):
    rows = set(definition.rows)
    pairs = 0
    for first in rows:
        for second in rows:
            differ = [a != b for a, b in zip(pattern.groups(first), pattern.groups(second))]
            if first < second and sum(differ) == 1:
                pairs += 1
                assert pattern.checkerboard(first) != pattern.checkerboard(second), (first, second)
    assert pairs >= 12
    for group in range(3):
        assert any(sum(a != b for a, b in zip(pattern.groups(x), pattern.groups(y))) == 1
                   and pattern.groups(x)[group] != pattern.groups(y)[group] for x in rows for y in rows)
    assert {0, 63} <= rows


def test_operation_pins():
    write = pattern.Operation(3, "write", 37, 1, "x")
    assert write.pins == {"A0": 1, "A1": 0, "A2": 1, "A3": 0, "A4": 0, "A5": 1, "CS": 1, "WE": 1, "D": 1}
    read = pattern.Operation(4, "read", 2, 0, "x")
    assert (read.pins["CS"], read.pins["WE"], read.pins["A1"], read.pins["A0"]) == (1, 0, 1, 0)
    idle = pattern.Operation(5, "idle", 2, 1, "x")
    assert (idle.pins["CS"], idle.pins["WE"]) == (0, 1)


def test_idle_cycles_toggle_data_with_write_enable_high(definition):
    for part in definition.parts:
        idle = [operation for operation in part.operations if operation.kind == "idle"]
        assert len(idle) == 4
        assert {operation.pins["WE"] for operation in idle} == {1}
        assert {operation.data for operation in idle[:2]} == {0, 1}


def test_expected_reads_follow_writes(definition):
    first, second, third = definition.parts
    reads = pattern.expected_reads(first)
    assert reads[0][0].kind == "read" and reads[0][0].row == definition.rows[0]
    assert reads[0][1] == pattern.checkerboard(definition.rows[0])
    assert pattern.expected_reads(second)[0][1] == 1 - pattern.checkerboard(definition.rows[0])
    assert [expected for _, expected in pattern.expected_reads(third)] == [1] * 16


def test_read_before_the_part_writes_fails():
    part = pattern.Part("bad", "checkerboard", 10.0, 0.2, (0, 1), (pattern.Operation(0, "read", 0, 0, "bad"),), (1, 0))
    with pytest.raises(pattern.PatternError, match="before the part writes it"):
        pattern.expected_reads(part)


def table(**changes):
    base = {"period_ns": 10, "edge_ns": 0.2, "step_cap_ps": 100, "rows": [0, 1], "lead_cycles": 2, "flush_cycles": 2,
            "part": [{"name": "board", "kind": "checkerboard"}]}
    base.update(changes)
    return base


@pytest.mark.parametrize("changes, words", [
    ({"part": []}, "no part"),
    ({"part": [{"kind": "idle"}]}, "kind 'idle'"),
    ({"part": [{"kind": "checkerboard", "cycles": 2}]}, "unknown key 'cycles'"),
    ({"part": [{"kind": "checkerboard"}, {"kind": "checkerboard"}]}, "part names repeat"),
    ({"part": [{"name": "two words", "kind": "checkerboard"}]}, "plain word"),
    ({"lead_cycles": 0}, "lead_cycles"),
    ({"flush_cycles": 1.5}, "flush_cycles"),
    ({"step_cap_ps": 0}, "step_cap_ps"),
    ({"step_cap_ps": "100p"}, "step_cap_ps"),
    ({"step_cap_ps": 5000}, "step_cap_ps"),
    ({"part": [{"kind": "sequence"}]}, "needs its operations"),
    ({"part": [{"kind": "checkerboard", "operations": ["idle"]}]}, "only a sequence"),
    ({"part": [{"kind": "sequence", "operations": []}]}, "non-empty list"),
    ({"part": [{"kind": "sequence", "operations": "idle"}]}, "non-empty list"),
    ({"part": [{"kind": "sequence", "operations": ["write 0"]}]}, "'write 0' is not"),
    ({"part": [{"kind": "sequence", "operations": ["erase 0"]}]}, "'erase 0' is not"),
    ({"part": [{"kind": "sequence", "operations": [3]}]}, "3 is not"),
    ({"part": [{"kind": "sequence", "operations": ["read x1"]}]}, "'x1', not a whole number"),
    ({"part": [{"kind": "sequence", "operations": ["write 5 1"]}]}, "row 5, which is not in rows"),
    ({"part": [{"kind": "sequence", "operations": ["write 1 2"]}]}, "writes 2"),
])
def test_bad_parts_are_refused(changes, words):
    with pytest.raises(pattern.PatternError, match=words):
        pattern.parse(table(**changes))


def test_small_pattern_known_answer():
    small = pattern.parse(table(rows=[0, 5], lead_cycles=1, flush_cycles=1))
    (part,) = small.parts
    assert [(operation.kind, operation.row, operation.data) for operation in part.operations] == [
        ("idle", 0, 0), ("write", 0, 0), ("write", 5, 0), ("read", 0, 1), ("read", 5, 0), ("idle", 5, 1)]
    assert part.run_ns == 65


def test_sequence_known_answer():
    small = pattern.parse(table(lead_cycles=1, flush_cycles=1, part=[
        {"name": "steps", "kind": "sequence", "operations": ["write 1 1", "idle", "read 1", "write 0 0", "read 0"]}]))
    (part,) = small.parts
    assert [(operation.kind, operation.row, operation.data) for operation in part.operations] == [
        ("idle", 0, 0), ("write", 1, 1), ("idle", 0, 0), ("read", 1, 1), ("write", 0, 0), ("read", 0, 1),
        ("idle", 0, 0)]
    assert [(operation.cycle, expected) for operation, expected in pattern.expected_reads(part)] == [(3, 1), (5, 0)]
    assert part.run_ns == 75


def test_committed_sequence_stimulus_is_current():
    sequence = pattern.load("benches/mismatch_pattern.toml")
    with open("benches/mismatch_pattern_stimulus.sp") as stream:
        text = stream.read()
    assert text == pattern.stimulus(sequence, "mismatch_pattern.toml") + "\n"
    assert text.startswith("* " + "=" * 76 + "\n* mismatch_pattern_stimulus.sp ")
    assert [(operation.kind, operation.row) for operation in sequence.parts[0].operations[2:10]] == [
        ("write", 63), ("write", 0), ("read", 63), ("read", 0), ("write", 63), ("idle", 37), ("read", 63),
        ("read", 0)]


def test_committed_changed_writes_stimulus_is_current():
    sequence = pattern.load("benches/write_sequence.toml")
    with open("benches/write_sequence_stimulus.sp") as stream:
        text = stream.read()
    assert text == pattern.stimulus(sequence, "write_sequence.toml") + "\n"
    (part,) = sequence.parts
    writes = [operation for operation in part.operations if operation.kind == "write"]
    # two CS = 0 cycles lead, and every write changes the data
    assert [operation.kind for operation in part.operations[:2]] == ["idle", "idle"]
    assert [operation.data for operation in writes] == [0, 1, 0, 1, 0, 1]
    assert [operation.row for operation, _ in pattern.expected_reads(part)] == [0, 1, 4, 15, 16, 21]


def test_step_cap_reaches_the_run_line():
    small = pattern.parse(table(step_cap_ps=250))
    text = pattern.stimulus(small)
    assert ".tran 50p 85n 0 250p" in text and "100p" not in text


def test_pwl_edges_start_at_cycle_boundaries():
    points = pattern.pwl([0, 1, 1, 0], 10.0, 0.2)
    assert points == ["0 0*vdd", "10n 0*vdd", "10.2n 1*vdd", "30n 1*vdd", "30.2n 0*vdd"]


def test_stimulus_has_a_section_for_each_part(definition):
    text = pattern.stimulus(definition) + "\n"
    assert "Generated by konvel/pattern.py" in text
    for part in definition.parts:
        body = text[text.index(f".lib {part.name}\n"):text.index(f".endl {part.name}\n")]
        for pin in pattern.PINS:
            assert f"R{pin.lower()} {pin.lower()}_source {pin.lower()} 1k" in body
        assert f".tran 50p {part.run_ns:g}n 0 {definition.step_cap_ps:g}p" in body
        assert body.count(".ic v(xmacro.xcolumn.xcell") == len(definition.rows)


def test_initial_state_of_the_cells():
    part = pattern.Part("p", "checkerboard", 10.0, 0.2, (4, 63), (), (1, 0))
    assert pattern.initial_state(part) == [
        ".ic v(xmacro.xcolumn.xcell4.Q)={1*vdd} v(xmacro.xcolumn.xcell4.QB)={0*vdd}",
        ".ic v(xmacro.xcolumn.xcell63.Q)={0*vdd} v(xmacro.xcolumn.xcell63.QB)={1*vdd}",
    ]


def test_committed_stimulus_is_current(definition):
    with open("benches/pattern_stimulus.sp") as stream:
        assert stream.read() == pattern.stimulus(definition, "pattern.toml") + "\n"


@pytest.mark.parametrize("case, words", [
    ("missing.toml", "cannot read"),
    ("pattern_garbled.toml", "not valid TOML"),
    ("pattern_no_rows.toml", "missing key 'rows'"),
    ("pattern_bad_row.toml", "row 64"),
    ("pattern_unknown_kind.toml", "march_c"),
])
def test_bad_definitions_fail_clearly(case, words):
    with pytest.raises(pattern.PatternError, match=words):
        pattern.load(f"{CASES}/{case}")


def test_command_fails_on_bad_definition(tmp_path, capsys):
    assert pattern.main([f"{CASES}/pattern_garbled.toml", str(tmp_path / "out.sp")]) == 1
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "out.sp").exists()
