# ============================================================================
# test_check_bitcell_write.py   Cell-write figures on known waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_bitcell_write, figures, waveform

NS = 1e-9
VDD = 1.2
CASES = "tests/cases"


def ramp(time, start_ns, stop_ns):
    return numpy.clip((time / NS - start_ns) / (stop_ns - start_ns), 0, 1)


def cell(flip_ns=1.0, dip=0.05):
    """The cell flips (Q - QB through 0) at flip_ns on a word line rising 0 to VDD in 1.5 ns."""
    time = numpy.linspace(0, 8, 801) / 1e9
    flip = ramp(time, flip_ns - 0.2, flip_ns + 0.2)
    columns = {
        "vdd": numpy.full(time.shape, VDD),
        "wl": VDD * (ramp(time, 0, 1.5) - ramp(time, 3.5, 5.0)),
        "q": VDD * flip - dip * (ramp(time, 3.5, 4.0) - ramp(time, 4.0, 4.5)),
        "qb": VDD * (1 - flip),
    }
    return waveform.Waveforms(time, columns, "synthetic")


def test_known_write():
    # the word line is at 0.8 V at 1.0 ns
    result = check_bitcell_write.evaluate(cell())
    assert result["write_margin_mv"] == pytest.approx(400.0, abs=1e-6)
    assert result["fall_dip_mv"] == pytest.approx(50.0, abs=1e-6)
    assert result["write_ok"] == 1


def test_later_flip_has_less_margin():
    assert check_bitcell_write.evaluate(cell(flip_ns=1.25))["write_margin_mv"] == pytest.approx(200.0, abs=1e-6)


def test_cell_that_falls_back_is_not_written():
    waves = cell()
    back = ramp(waves.time, 5.0, 5.5)
    waves.columns["q"] = waves["q"] * (1 - back)
    waves.columns["qb"] = waves["qb"] + VDD * back
    assert check_bitcell_write.evaluate(waves)["write_ok"] == 0


def test_cell_that_never_flips_fails():
    waves = cell()
    waves.columns["q"] = numpy.zeros(waves.time.shape)
    waves.columns["qb"] = numpy.full(waves.time.shape, VDD)
    with pytest.raises(figures.NoCrossing):
        check_bitcell_write.evaluate(waves)


def test_missing_column_fails():
    waves = cell()
    del waves.columns["wl"]
    with pytest.raises(waveform.WaveformError, match="wl"):
        check_bitcell_write.evaluate(waves)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_bitcell_write.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_bitcell_write.main(["--waves", str(tmp_path / "bitcell_write.dat")]) == 1
    assert capsys.readouterr().err.count("check_bitcell_write:") == 2
