# ============================================================================
# test_check_pattern.py   Pattern figures on ideal and broken waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_pattern, figures, pattern, waveform
from synthetic import NS, VDD, VDDH, macro, trapezoid

CASES = "tests/cases"


@pytest.fixture(scope="module")
def definition():
    return pattern.load("benches/pattern.toml").parts[1]


@pytest.fixture()
def waves(definition):
    return macro(definition)


def writes(definition):
    return [operation for operation in definition.operations if operation.kind == "write"]


def test_ideal_macro(definition, waves):
    result = check_pattern.evaluate(definition, waves)
    assert result["errors"] == 0
    assert result["reads"] == 16
    assert result["bl_high_pct"] == pytest.approx(100, abs=0.1)
    assert result["shift_high_pct"] == pytest.approx(100, abs=0.1)
    assert result["wl_high_pct"] == pytest.approx(100, abs=0.1)
    assert result["clamp_pct"] == pytest.approx(0, abs=0.1)
    assert result["boot_max_v"] == pytest.approx(1.5)
    assert result["idle_pulses"] == 0


def test_wrong_read_counts_once(definition, waves):
    operation, expected = pattern.expected_reads(definition)[5]
    time = waves.time / NS
    start = (operation.cycle + 1) * definition.period_ns + 4.25
    inside = (time >= start) & (time < start + definition.period_ns)
    waves.columns["q"][inside] = VDD * (1 - expected)
    assert check_pattern.evaluate(definition, waves)["errors"] == 1


def test_half_swing_reads_as_fifty_percent(definition, waves):
    operation = writes(definition)[3]
    rail = "bl" if operation.data else "blb"
    waves.columns[rail] -= 0.5 * VDD * trapezoid(waves.time, (operation.cycle + 1) * definition.period_ns)
    result = check_pattern.evaluate(definition, waves)
    assert result["bl_high_pct"] == pytest.approx(50, abs=0.5)
    assert result["clamp_pct"] == pytest.approx(0, abs=0.1)


def test_swapped_rails_fail_swing_and_clamp(definition, waves):
    operation = writes(definition)[7]
    start = (operation.cycle + 1) * definition.period_ns
    pulse = VDD * trapezoid(waves.time, start)
    high, low = ("bl", "blb") if operation.data else ("blb", "bl")
    waves.columns[high] -= pulse
    waves.columns[low] += pulse
    result = check_pattern.evaluate(definition, waves)
    assert result["bl_high_pct"] == pytest.approx(0, abs=0.5)
    assert result["clamp_pct"] == pytest.approx(100, abs=0.5)


def changed_writes(definition):
    """Writes whose data differs from the write before, the first of each direction."""
    data, found = 0, {}
    for operation in writes(definition):
        if operation.data != data:
            found.setdefault(operation.data, operation)
        data = operation.data
    return found[1], found[0]


def hold(waves, rail, operation, level, period):
    """The rail at level for the 1 ns around the start of the operation's PHI1."""
    time = waves.time / NS
    start = (operation.cycle + 1) * period
    waves.columns[rail][(time > start - 0.5) & (time < start + 0.5)] = level


def test_late_shift_reads_as_its_level(definition, waves):
    one, _ = changed_writes(definition)
    hold(waves, "ls", one, 0.5 * VDDH, definition.period_ns)
    assert check_pattern.evaluate(definition, waves)["shift_high_pct"] == pytest.approx(50, abs=0.1)


def test_shift_judges_the_new_rail_of_each_direction(definition, waves):
    one, zero = changed_writes(definition)
    # the falling output of each write is not judged
    hold(waves, "lsb", one, 0.7 * VDDH, definition.period_ns)
    hold(waves, "ls", zero, 0.7 * VDDH, definition.period_ns)
    assert check_pattern.evaluate(definition, waves)["shift_high_pct"] == pytest.approx(100, abs=0.1)
    # the rising output of a write of 0 is lsb
    hold(waves, "lsb", zero, 0.8 * VDDH, definition.period_ns)
    assert check_pattern.evaluate(definition, waves)["shift_high_pct"] == pytest.approx(80, abs=0.1)


def test_shift_worst_is_taken_in_either_order(definition):
    one, zero = changed_writes(definition)
    results = []
    for low, high in ((0.6, 0.9), (0.9, 0.6)):
        waves = macro(definition)
        hold(waves, "ls", one, low * VDDH, definition.period_ns)
        hold(waves, "lsb", zero, high * VDDH, definition.period_ns)
        results.append(check_pattern.evaluate(definition, waves)["shift_high_pct"])
    assert results == pytest.approx([60, 60], abs=0.1)


def test_shift_is_a_share_of_vddh(definition, waves):
    waves.columns["vddh"] = waves.columns["vddh"] * 2
    assert check_pattern.evaluate(definition, waves)["shift_high_pct"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("column", ["ls", "lsb", "vddh"])
def test_missing_shifter_column_fails(definition, waves, column):
    del waves.columns[column]
    with pytest.raises(waveform.WaveformError, match=column):
        check_pattern.evaluate(definition, waves)


def test_clamp_worst_is_taken_in_either_order(definition):
    first, second = definition.rows[2], definition.rows[9]
    results = []
    for small, large in ((first, second), (second, first)):
        waves = macro(definition)
        waves.columns[f"wl{small}"] += 0.05 * VDD * trapezoid(waves.time, 20.0)
        waves.columns[f"wl{large}"] += 0.08 * VDD * trapezoid(waves.time, 30.0)
        results.append(check_pattern.evaluate(definition, waves)["clamp_pct"])
    assert results == pytest.approx([8, 8], abs=0.1)


def test_bootstrap_peak_over_all_nodes_in_either_order(definition):
    for first, second in ((2.9, 3.4), (3.4, 2.9)):
        waves = macro(definition)
        waves.columns["iso_bl"][100] = first
        waves.columns["iso_wl0"] = numpy.full(waves.time.shape, 1.0)
        waves.columns["iso_wl0"][200] = second
        assert check_pattern.evaluate(definition, waves)["boot_max_v"] == pytest.approx(3.4)


def test_pulse_in_idle_cycle_is_counted(definition, waves):
    idle = next(operation for operation in definition.operations if operation.kind == "idle")
    waves.columns["wl0"] += VDD * trapezoid(waves.time, (idle.cycle + 1) * definition.period_ns)
    waves.columns["pa0"] += VDD * trapezoid(waves.time, idle.cycle * definition.period_ns + 5.0)
    assert check_pattern.evaluate(definition, waves)["idle_pulses"] == 2


def test_short_run_fails(definition, waves):
    keep = waves.time < 300 * NS
    short = waveform.Waveforms(waves.time[keep], {name: values[keep] for name, values in waves.columns.items()})
    with pytest.raises(waveform.WaveformError, match="stops at"):
        check_pattern.evaluate(definition, short)


def test_missing_column_fails(definition, waves):
    del waves.columns["wl63"]
    with pytest.raises(waveform.WaveformError, match="wl63"):
        check_pattern.evaluate(definition, waves)


def test_round_trip_through_file(definition, tmp_path, capsys):
    waves = macro(definition, step_ns=0.1)
    names = list(waves.columns)
    table = numpy.column_stack([waves.time, *[waves.columns[name] for name in names]])
    path = tmp_path / "pattern.dat"
    numpy.savetxt(path, table, header=" ".join(["time", *names]), comments="")
    assert check_pattern.main(["--part", definition.name, "--waves", str(path)]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out and "idle_pulses = 0" in out


@pytest.mark.parametrize("case", ["missing.dat", "waves_garbled.dat", "waves_short_line.dat"])
def test_bad_waveform_files_fail(case, capsys):
    assert check_pattern.main(["--part", "walking_one", "--waves", f"{CASES}/{case}"]) == 1
    assert "check_pattern:" in capsys.readouterr().err


def test_energy_of_known_source():
    time = numpy.linspace(0, 10 * NS, 1001)
    volts = numpy.full(time.shape, 1.2)
    amps = numpy.full(time.shape, -1e-3)
    waves = waveform.Waveforms(time, {"v": volts, "i": amps})
    assert figures.delivered_energy(waves, "v", "i", 0, 10 * NS) == pytest.approx(12e-12)
    waves = waveform.Waveforms(time, {"v": volts, "i": -amps})
    assert figures.delivered_energy(waves, "v", "i", 0, 10 * NS) == pytest.approx(-12e-12)


def test_window_outside_run_fails():
    time = numpy.linspace(0, 10 * NS, 11)
    waves = waveform.Waveforms(time, {"v": time})
    with pytest.raises(waveform.WaveformError, match="outside"):
        figures.maximum(waves, "v", 5 * NS, 12 * NS)
    assert figures.maximum(waves, "v", 2.5 * NS, 7.5 * NS) == pytest.approx(7.5 * NS)
    assert figures.rise(waves, "v", 2.5 * NS, 7.5 * NS) == pytest.approx(5 * NS)


def test_pattern_deck_writes_every_column_the_check_reads(definition):
    with open("benches/pattern.sp") as stream:
        text = stream.read().replace("\n+", " ")
    written = next(line for line in text.splitlines() if line.startswith("wrdata pattern.dat")).split()[2:]
    assert set(check_pattern.columns_needed(definition)) <= set(written)
    assert any(name.startswith("iso") for name in written)
    assert ".tran" not in text


# Parts combined
PART = {"errors": 0, "reads": 16, "bl_high_pct": 99.9, "shift_high_pct": 99.5, "wl_high_pct": 99.8,
        "clamp_pct": 2.5, "boot_max_v": 2.6, "idle_pulses": 0}


def test_counts_add_up_across_parts():
    results = {"a": dict(PART, errors=1, idle_pulses=2), "b": dict(PART, errors=2), "c": dict(PART, idle_pulses=1)}
    combined = check_pattern.combine(results)
    assert (combined["errors"], combined["reads"], combined["idle_pulses"]) == (3, 48, 3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_part_is_taken_in_either_order(order):
    parts = {"a": dict(PART, bl_high_pct=60.0, shift_high_pct=99.0, wl_high_pct=99.0, clamp_pct=1.0, boot_max_v=3.4),
             "b": dict(PART, bl_high_pct=99.0, shift_high_pct=70.0, wl_high_pct=50.0, clamp_pct=12.0, boot_max_v=2.5)}
    combined = check_pattern.combine({name: parts[name] for name in order})
    assert (combined["bl_high_pct"], combined["shift_high_pct"], combined["wl_high_pct"], combined["clamp_pct"],
            combined["boot_max_v"]) == (60.0, 70.0, 50.0, 12.0, 3.4)


def test_part_without_a_figure_fails():
    with pytest.raises(waveform.WaveformError, match="b: no figure boot_max_v"):
        check_pattern.combine({"a": PART, "b": {key: value for key, value in PART.items() if key != "boot_max_v"}})
    with pytest.raises(waveform.WaveformError, match="no part"):
        check_pattern.combine({})


def test_every_part_from_the_run_folder(tmp_path, monkeypatch, capsys):
    for part in pattern.load("benches/pattern.toml").parts:
        waves = macro(part, step_ns=0.1)
        names = list(waves.columns)
        (tmp_path / part.name).mkdir()
        numpy.savetxt(tmp_path / part.name / "pattern.dat",
                      numpy.column_stack([waves.time, *[waves.columns[name] for name in names]]),
                      header=" ".join(["time", *names]), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert check_pattern.main([]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out and "reads = 48" in out
    (tmp_path / "walking_one" / "pattern.dat").unlink()
    assert check_pattern.main([]) == 1
    assert "walking_one/pattern.dat" in capsys.readouterr().err


def test_short_sequence_to_its_last_window():
    (part,) = pattern.load("benches/mismatch_pattern.toml").parts
    waves = macro(part)

    # The last time as ngspice prints it, which the sum of the part's periods
    # and a PHI1 in seconds overshoots by one rounding step
    waves.time[-1] = float(f"{part.run_ns * NS:.10e}")
    assert part.cycles * part.period_ns * NS + 5 * NS > waves.stop
    result = check_pattern.evaluate(part, waves)
    assert (result["errors"], result["reads"], result["idle_pulses"]) == (0, 4, 0)
    assert result["wl_high_pct"] == pytest.approx(100, abs=0.1)

    # A word line that never fires
    waves.columns["wl63"][:] = 0.0
    assert check_pattern.evaluate(part, waves)["wl_high_pct"] == pytest.approx(0, abs=0.1)
