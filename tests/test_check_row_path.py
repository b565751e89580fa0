# ============================================================================
# test_check_row_path.py   Latch-capture figures on known waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_row_path, waveform
from synthetic import trapezoid

VDD = 1.2
CASES = "tests/cases"
STOP_NS = 55


def path(rows=check_row_path.ROWS, scale=None):
    """The lines of a correct path for the given rows; scale sets the height of chosen pulses."""
    scale = scale or {}
    time = numpy.linspace(0, STOP_NS, round(STOP_NS / 0.02) + 1) / 1e9
    columns = {"vdd": numpy.full(time.shape, VDD)}
    for line in (*check_row_path.ADDRESS_LINES, *check_row_path.WORD_LINES):
        columns[line] = numpy.zeros(time.shape)
    for cycle, row in enumerate(rows):
        if row is None:
            continue
        for line in check_row_path.ADDRESS_LINES:
            if check_row_path.wanted_address_line(line, row):
                columns[line] += scale.get((line, cycle), 1.0) * VDD * trapezoid(time, cycle * 10 + 5)
        line = f"wl{row}"
        columns[line] += scale.get((line, cycle + 1), 1.0) * VDD * trapezoid(time, (cycle + 1) * 10)
    return waveform.Waveforms(time, columns, "synthetic")


def test_correct_path():
    result = check_row_path.evaluate(path())
    assert result["capture_errors"] == 0
    assert result["selected_pulses"] == 4 * 3 + 4
    assert result["selected_low_pct"] == pytest.approx(100.0, abs=1e-6)
    assert result["unselected_high_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("missing", [("pa2", 3), ("pc0", 1), ("wl3", 5), ("wl0", 2)])
def test_missed_capture_counts_once(missing):
    result = check_row_path.evaluate(path(scale={missing: 0.4}))
    assert result["capture_errors"] == 1
    assert result["selected_low_pct"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("heights", [(0.95, 0.92), (0.92, 0.95)])
def test_lowest_selected_pulse_in_either_order(heights):
    result = check_row_path.evaluate(path(scale={("wl1", 3): heights[0], ("pa3", 4): heights[1]}))
    assert result["capture_errors"] == 0
    assert result["selected_low_pct"] == pytest.approx(92.0, abs=1e-6)


def test_wrong_row_in_one_cycle_is_four_errors():
    result = check_row_path.evaluate(path(rows=(None, 0, 1, 1, 3)))
    assert result["capture_errors"] == 4
    assert result["unselected_high_pct"] == pytest.approx(100.0, abs=1e-6)


def test_line_pulsing_in_a_cs_zero_cycle_is_an_error():
    waves = path()
    waves.columns["pb0"] += 0.3 * VDD * trapezoid(waves.time, 5)
    result = check_row_path.evaluate(waves)
    assert result["capture_errors"] == 1
    assert result["unselected_high_pct"] == pytest.approx(30.0, abs=1e-6)


def test_short_run_or_missing_column_fails():
    waves = path()
    del waves.columns["wl2"]
    with pytest.raises(waveform.WaveformError, match="wl2"):
        check_row_path.evaluate(waves)
    full = path()
    short = waveform.Waveforms(full.time[full.time < 52e-9],
                               {name: values[full.time < 52e-9] for name, values in full.columns.items()})
    with pytest.raises(waveform.WaveformError, match="outside the run"):
        check_row_path.evaluate(short)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_row_path.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_row_path.main(["--waves", str(tmp_path / "row_path.dat")]) == 1
    assert capsys.readouterr().err.count("check_row_path:") == 2
