# ============================================================================
# test_check_leakage.py   Leakage figures on known currents
# ============================================================================

import numpy
import pytest

from konvel import check_leakage, waveform

NS = 1e-9
VDD = 1.2
VDDH = 2.4
CASES = "tests/cases"


def macro(cell=60e-12, line=20e-12, standby=(130e-9, 10e-12), armed=(140e-9, 2.4e-6), iso=(1e-7, 2e-7)):
    """Each source drawing a constant current in its window (ngspice sign: into +), more elsewhere."""
    time = numpy.linspace(0, 100, 1001) / 1e9
    t = time / NS

    def drawn(inside, amps, outside):
        return -numpy.where(inside, amps, outside)

    early = (t >= 2) & (t <= 6)
    stopped = (t >= 40) & (t <= 60.5)
    held = t >= 80
    columns = {
        "vdd_macro": numpy.full(time.shape, VDD),
        "vddh_macro": numpy.full(time.shape, VDDH),
        "i_cell": drawn(early, cell, 1e-3),
        "i_bl": drawn(early, line, 1e-3),
        "i_macro": drawn(stopped, standby[0], 1e-3) + drawn(held, armed[0], 0) + numpy.where(held, 1e-3, 0),
        "i_macroh": drawn(stopped, standby[1], 1e-3) + drawn(held, armed[1], 0) + numpy.where(held, 1e-3, 0),
        "iso_bl": numpy.full(time.shape, iso[0]),
        "iso_blb": numpy.full(time.shape, iso[1]),
    }
    return waveform.Waveforms(time, columns, "synthetic")


def test_known_currents():
    result = check_leakage.evaluate(macro())
    assert result["pa_per_bit"] == pytest.approx(20.0, rel=1e-6)
    assert result["standby_vdd_na"] == pytest.approx(130.0, rel=1e-6)
    assert result["standby_vddh_na"] == pytest.approx(0.01, rel=1e-6)
    assert result["armed_vdd_na"] == pytest.approx(140.0, rel=1e-6)
    assert result["armed_vddh_na"] == pytest.approx(2400.0, rel=1e-6)
    assert result["standby_uw"] == pytest.approx((130e-9 * VDD + 10e-12 * VDDH) * 1e6, rel=1e-6)
    assert result["armed_uw"] == pytest.approx((140e-9 * VDD + 2.4e-6 * VDDH) * 1e6, rel=1e-6)


@pytest.mark.parametrize("levels", [(1e-7, 3e-7), (3e-7, 1e-7)])
def test_higher_isolation_node_is_taken_in_either_order(levels):
    assert check_leakage.evaluate(macro(iso=levels))["iso_standby_v"] == pytest.approx(3e-7, rel=1e-9)


def test_returned_current_reads_negative():
    assert check_leakage.evaluate(macro(cell=-100e-12, line=20e-12))["pa_per_bit"] == pytest.approx(-20.0, rel=1e-6)


def test_missing_column_fails():
    waves = macro()
    del waves.columns["i_macroh"]
    with pytest.raises(waveform.WaveformError, match="i_macroh"):
        check_leakage.evaluate(waves)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_leakage.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_leakage.main(["--waves", str(tmp_path / "leakage.dat")]) == 1
    assert capsys.readouterr().err.count("check_leakage:") == 2
