# ============================================================================
# test_check_slice_changed.py   Changed writes on the column, known waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_slice_changed, waveform
from test_check_slice_write_read import VDD, ramp, slice_run, trapezoid

CASES = "tests/cases"


def changed(**options):
    """Writes of 1, 0 and 1, the cell holding 1 after the last, Q reading it."""
    options.setdefault("writes", ((20, "bl"), (30, "blb"), (40, "bl")))
    options.setdefault("reads", ())
    options.setdefault("cell", ((25, 1), (35, 0), (45, 1)))
    options.setdefault("q", ((55, 1),))
    return slice_run(**options)


def test_known_writes():
    result = check_slice_changed.evaluate(changed())
    assert result["errors"] == 0
    assert result["swing_pct"] == pytest.approx(100.0, abs=1e-6)
    assert result["boot_max_v"] == pytest.approx(2.4, abs=1e-9)


def test_both_write_windows():
    # 1 uA at 1.2 V for 10 ns is 12 fJ, at 2.4 V 24 fJ
    result = check_slice_changed.evaluate(changed(currents={("vdd", 35, 45): 1e-6, ("vddh", 25, 35): 1e-6,
                                                            ("phi1", 40, 45): 2e-6}))
    assert result["write_vdd_fj"] == pytest.approx(12.0, rel=1e-3)
    assert result["write_phase_fj"] == pytest.approx(12.0, rel=1e-3)
    assert result["write_fj"] == pytest.approx(24.0, rel=1e-3)
    assert result["zero_vddh_fj"] == pytest.approx(24.0, rel=1e-3)
    assert result["zero_vdd_fj"] == pytest.approx(0.0, abs=0.01)
    assert result["zero_fj"] == pytest.approx(24.0, rel=1e-3)


@pytest.mark.parametrize("shortfalls", [(0.03, 0.08), (0.08, 0.03)])
def test_lowest_of_three_writes_in_either_order(shortfalls):
    waves = changed()
    waves.columns["blb"] -= shortfalls[0] * VDD * trapezoid(waves.time, 30)
    waves.columns["bl"] -= shortfalls[1] * VDD * trapezoid(waves.time, 40)
    assert check_slice_changed.evaluate(waves)["swing_pct"] == pytest.approx(92.0, abs=1e-6)


def test_unwritten_cell_and_wrong_read_are_errors():
    assert check_slice_changed.evaluate(changed(cell=((25, 1), (35, 0))))["errors"] == 1
    assert check_slice_changed.evaluate(changed(cell=((25, 1), (35, 0)), q=()))["errors"] == 2
    assert check_slice_changed.evaluate(changed(q=()))["errors"] == 1


def test_missing_column_fails():
    waves = changed()
    del waves.columns["iso_blb"]
    with pytest.raises(waveform.WaveformError, match="iso_blb"):
        check_slice_changed.evaluate(waves)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_slice_changed.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_slice_changed.main(["--waves", str(tmp_path / "slice_changed.dat")]) == 1
    assert capsys.readouterr().err.count("check_slice_changed:") == 2
