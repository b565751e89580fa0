# ============================================================================
# test_check_read_margin.py   Read-margin figures on known waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_read_margin, waveform

NS = 1e-9
VDD = 1.2
CASES = "tests/cases"


def ramp(time, start_ns, stop_ns):
    return numpy.clip((time / NS - start_ns) / (stop_ns - start_ns), 0, 1)


def column(bl_far=1.19, blb_far=1.195, differential=0.15, bump=0.14):
    """A read of 1: BLB discharges by differential at the sense edge, Q rises after it."""
    time = numpy.linspace(0, 16.5, 1651) / 1e9
    full = numpy.full(time.shape, VDD)
    columns = {
        "vdd": full.copy(),
        "bl8": bl_far + (VDD - bl_far) * ramp(time, 9, 10),
        "blb8": blb_far + (VDD - blb_far) * ramp(time, 9, 10),
        "bl0": full.copy(),
        "blb0": VDD - differential * ramp(time, 10, 14.25),
        "q": VDD * ramp(time, 14.4, 14.6),
        "wl": 0.99 * VDD * ramp(time, 10, 11.5),
        "cell_q": full.copy(),
        "cell_qb": bump * (ramp(time, 11, 12) - ramp(time, 12, 13)),
    }
    return waveform.Waveforms(time, columns, "synthetic")


def test_known_read():
    result = check_read_margin.evaluate(column())
    assert result["restore_mv"] == pytest.approx(10.0, abs=1e-6)
    assert result["bl_diff_mv"] == pytest.approx(150.0, abs=1e-6)
    assert result["read_ok"] == 1
    assert result["read_bump_mv"] == pytest.approx(140.0, abs=1e-6)
    assert result["cell_held"] == 1
    assert result["wl_high_pct"] == pytest.approx(99.0, abs=1e-6)


@pytest.mark.parametrize("levels", [(1.17, 1.19), (1.19, 1.17)])
def test_lower_far_end_is_taken_in_either_order(levels):
    assert check_read_margin.evaluate(column(*levels))["restore_mv"] == pytest.approx(30.0, abs=1e-6)


def test_wrong_way_differential_is_negative():
    waves = column()
    waves.columns["bl0"], waves.columns["blb0"] = waves["blb0"], waves["bl0"]
    assert check_read_margin.evaluate(waves)["bl_diff_mv"] == pytest.approx(-150.0, abs=1e-6)


def test_q_that_falls_back_is_not_a_read():
    waves = column()
    waves.columns["q"] = waves["q"] * (1 - numpy.clip((waves.time / NS - 16.0) / 0.2, 0, 1))
    assert check_read_margin.evaluate(waves)["read_ok"] == 0


def test_q_that_never_rises_is_not_a_read():
    waves = column()
    waves.columns["q"] = numpy.zeros(waves.time.shape)
    assert check_read_margin.evaluate(waves)["read_ok"] == 0


def test_disturbed_cell_is_not_held():
    waves = column(bump=0.7)
    waves.columns["cell_q"] = VDD - 0.7 * (waves.time > 12 * NS)
    result = check_read_margin.evaluate(waves)
    assert result["cell_held"] == 0
    assert result["read_bump_mv"] == pytest.approx(700.0, abs=1e-6)


def test_missing_column_fails():
    waves = column()
    del waves.columns["cell_qb"]
    with pytest.raises(waveform.WaveformError, match="cell_qb"):
        check_read_margin.evaluate(waves)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_read_margin.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_read_margin.main(["--waves", str(tmp_path / "read_margin.dat")]) == 1
    assert capsys.readouterr().err.count("check_read_margin:") == 2
