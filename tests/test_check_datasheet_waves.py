# ============================================================================
# test_check_datasheet_waves.py   Datasheet wave figures on known waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_datasheet_waves, waveform
from synthetic import step, trapezoid

NS = 1e-9
VDD = 1.2
STEP_NS = 0.05
CASES = "tests/cases"


def macro(vdd=VDD, swing=0.98, iso_init=1.5, alpha=0.72, q_rise_ns=45.3, q_fall_ns=65.1):
    """Write of 1 in cycle 3, read in 4, write of 0 in 5, read in 6, lines in PHI1."""
    time = numpy.linspace(0, 70, round(70 / STEP_NS) + 1) * NS
    columns = {
        "vdd": numpy.full(time.shape, vdd),
        "bl": swing * vdd * trapezoid(time, 30),
        "blb": swing * vdd * trapezoid(time, 50),
        "iso_bl": iso_init + alpha * vdd * trapezoid(time, 30),
        "q": vdd * (step(time, q_rise_ns) - step(time, q_fall_ns)),
    }
    return waveform.Waveforms(time, columns, "synthetic")


def test_ideal_macro():
    result = check_datasheet_waves.evaluate(macro())
    assert result == pytest.approx({"bl_top_pct": 98.0, "blb_top_pct": 98.0, "iso_init_v": 1.5,
                                    "iso_top_v": 1.5 + 0.72 * VDD, "boot_gain": 0.72, "q_valid_ns": 5.3,
                                    "read_errors": 0}, abs=1e-6)


def test_figures_follow_the_supply():
    result = check_datasheet_waves.evaluate(macro(vdd=1.08, swing=0.5, iso_init=1.32, alpha=0.35))
    assert result["bl_top_pct"] == pytest.approx(50.0, abs=1e-6)
    assert result["iso_top_v"] == pytest.approx(1.32 + 0.35 * 1.08, abs=1e-6)
    assert result["boot_gain"] == pytest.approx(0.35, abs=1e-6)


def test_each_line_is_read_in_its_own_write():
    waves = macro()
    waves.columns["blb"] = 0.6 * VDD * trapezoid(waves.time, 50)
    result = check_datasheet_waves.evaluate(waves)
    assert result["bl_top_pct"] == pytest.approx(98.0, abs=1e-6)
    assert result["blb_top_pct"] == pytest.approx(60.0, abs=1e-6)


def test_swapped_writes_give_no_swing():
    waves = macro()
    waves.columns["bl"], waves.columns["blb"] = waves["blb"].copy(), waves["bl"].copy()
    result = check_datasheet_waves.evaluate(waves)
    assert result["bl_top_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["blb_top_pct"] == pytest.approx(0.0, abs=1e-6)


def test_peak_outside_the_write_is_ignored():
    waves = macro()
    waves.columns["iso_bl"] += 2.0 * trapezoid(waves.time, 36, rise=0.5, flat=0.5)
    assert check_datasheet_waves.evaluate(waves)["iso_top_v"] == pytest.approx(1.5 + 0.72 * VDD, abs=1e-6)


def test_falling_isolation_node_gives_no_gain():
    result = check_datasheet_waves.evaluate(macro(alpha=-0.3))
    assert result["iso_top_v"] == pytest.approx(1.5, abs=1e-6)
    assert result["boot_gain"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("edges", [(45.9, 65.2), (45.2, 65.9)])
def test_later_read_is_taken_in_either_order(edges):
    result = check_datasheet_waves.evaluate(macro(q_rise_ns=edges[0], q_fall_ns=edges[1]))
    assert result["q_valid_ns"] == pytest.approx(5.9, abs=1e-6)
    assert result["read_errors"] == 0


@pytest.mark.parametrize("edges", [(48.5, 65.1), (45.3, 68.5)])
def test_late_output_is_a_read_error(edges):
    result = check_datasheet_waves.evaluate(macro(q_rise_ns=edges[0], q_fall_ns=edges[1]))
    assert result["read_errors"] == 1
    assert result["q_valid_ns"] == pytest.approx(8.5, abs=1e-6)


def test_inverted_output_fails():
    waves = macro()
    waves.columns["q"] = VDD - waves["q"]
    with pytest.raises(waveform.WaveformError, match="rise"):
        check_datasheet_waves.evaluate(waves)


def test_output_that_never_falls_fails():
    with pytest.raises(waveform.WaveformError, match="fall"):
        check_datasheet_waves.evaluate(macro(q_fall_ns=80))


def test_missing_column_fails():
    waves = macro()
    del waves.columns["iso_bl"]
    with pytest.raises(waveform.WaveformError, match="iso_bl"):
        check_datasheet_waves.evaluate(waves)


def test_short_run_fails():
    waves = macro()
    inside = waves.time <= 50 * NS
    short = waveform.Waveforms(waves.time[inside], {name: values[inside] for name, values in waves.columns.items()})
    with pytest.raises(waveform.WaveformError, match="outside"):
        check_datasheet_waves.evaluate(short)


def test_table_round_trip(tmp_path, capsys):
    waves = macro()
    names = ("time", *waves.columns)
    rows = numpy.column_stack([waves.time, *waves.columns.values()])
    table = tmp_path / "waves.dat"
    table.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows))
    assert check_datasheet_waves.main(["--waves", str(table)]) == 0
    printed = capsys.readouterr().out
    assert "bl_top_pct = 98\n" in printed
    assert "q_valid_ns = 5.3\n" in printed
    assert "read_errors = 0\n" in printed


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_datasheet_waves.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_datasheet_waves.main(["--waves", f"{CASES}/waves_short_line.dat"]) == 1
    assert check_datasheet_waves.main(["--waves", f"{CASES}/datasheet_waves_no_vdd.dat"]) == 1
    assert check_datasheet_waves.main(["--waves", str(tmp_path / "waves.dat")]) == 1
    assert capsys.readouterr().err.count("check_datasheet_waves:") == 4
