# ============================================================================
# test_check_boot_idle.py   Idle-bootstrap figures on known waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_boot_idle, waveform

NS = 1e-9
VDD = 1.2
CASES = "tests/cases"


def ramp(time, start_ns, stop_ns):
    return numpy.clip((time / NS - start_ns) / (stop_ns - start_ns), 0, 1)


def driver(dc=1.56, idle=1.50, peak=2.65):
    """The isolation node sags from its DC level over the idle microsecond, then bootstraps with PHI1."""
    time = numpy.concatenate((numpy.linspace(0, 999, 1000), numpy.linspace(999.01, 1006, 700))) / 1e9
    pulse = ramp(time, 1000, 1001.5) - ramp(time, 1003.5, 1005)
    columns = {
        "vdd": numpy.full(time.shape, VDD),
        "iso": dc + (idle - dc) * ramp(time, 0, 1000) + (peak - idle) * pulse,
        "wl8": 0.999 * VDD * pulse,
    }
    return waveform.Waveforms(time, columns, "synthetic")


def test_known_levels():
    result = check_boot_idle.evaluate(driver())
    assert result["iso_dc_v"] == pytest.approx(1.56, abs=1e-9)
    assert result["iso_idle_v"] == pytest.approx(1.50, abs=1e-9)
    assert result["iso_peak_v"] == pytest.approx(2.65, abs=1e-9)
    assert result["line_high_pct"] == pytest.approx(99.9, abs=1e-6)


def test_peak_is_taken_after_the_idle_period_only():
    # a higher DC level is not the pulse's peak
    result = check_boot_idle.evaluate(driver(dc=2.9, idle=1.4, peak=2.5))
    assert result["iso_peak_v"] == pytest.approx(2.5, abs=1e-9)
    assert result["iso_dc_v"] == pytest.approx(2.9, abs=1e-9)


def test_short_run_fails():
    waves = driver()
    keep = waves.time <= 1004 * NS
    short = waveform.Waveforms(waves.time[keep], {name: values[keep] for name, values in waves.columns.items()})
    with pytest.raises(waveform.WaveformError, match="outside"):
        check_boot_idle.evaluate(short)


def test_missing_column_fails():
    waves = driver()
    del waves.columns["iso"]
    with pytest.raises(waveform.WaveformError, match="iso"):
        check_boot_idle.evaluate(waves)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_boot_idle.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_boot_idle.main(["--waves", str(tmp_path / "boot_idle.dat")]) == 1
    assert capsys.readouterr().err.count("check_boot_idle:") == 2
