# ============================================================================
# test_check_wl_driver.py   Word- and address-line driver figures, known waves
# ============================================================================

import numpy
import pytest

from konvel import check_addr_driver, check_wl_driver, waveform
from synthetic import trapezoid

NS = 1e-9
VDD = 1.2
CASES = "tests/cases"


def driver(near, far, selected, unselected, stop_ns, heights=None, clamp=(0.0, 0.0), iso_init=1.47):
    """Pulses in PHI1 of the selected cycles, a clamped line in the unselected one."""
    time = numpy.linspace(0, stop_ns, round(stop_ns / 0.02) + 1) / 1e9
    heights = heights or [1.0] * len(selected)
    line = sum(height * VDD * trapezoid(time, start) for start, height in zip(selected, heights))
    iso = 1.56 + (iso_init - 1.56) * (time > 5 * NS) + 1.1 * line / VDD
    columns = {
        "vdd": numpy.full(time.shape, VDD),
        near: line + clamp[0] * VDD * trapezoid(time, unselected),
        far: line + clamp[1] * VDD * trapezoid(time, unselected),
        "iso": iso,
    }
    return waveform.Waveforms(time, columns, "synthetic")


def wl(**options):
    return driver("wl0", "wl8", (0, 10, 30), 20, 40, **options)


def addr(**options):
    return driver("line0", "line2", (5, 25), 15, 30, **options)


def test_known_word_line_driver():
    result = check_wl_driver.evaluate(wl())
    assert result["line_high_pct"] == pytest.approx(100.0, abs=1e-6)
    assert result["clamp_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["boot_max_v"] == pytest.approx(2.66, abs=1e-6)
    assert result["iso_dc_v"] == pytest.approx(1.56, abs=1e-9)
    assert result["iso_init_v"] == pytest.approx(1.47, abs=1e-9)


@pytest.mark.parametrize("heights", [(1.0, 0.95, 0.9), (0.9, 1.0, 0.95), (0.95, 0.9, 1.0)])
def test_lowest_word_line_pulse_in_any_order(heights):
    assert check_wl_driver.evaluate(wl(heights=heights))["line_high_pct"] == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("clamp", [(0.02, 0.05), (0.05, 0.02)])
def test_higher_clamped_end_in_either_order(clamp):
    assert check_wl_driver.evaluate(wl(clamp=clamp))["clamp_pct"] == pytest.approx(5.0, abs=1e-6)
    assert check_addr_driver.evaluate(addr(clamp=clamp))["clamp_pct"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("heights", [(1.0, 0.9), (0.9, 1.0)])
def test_lowest_address_line_pulse_in_either_order(heights):
    result = check_addr_driver.evaluate(addr(heights=heights, iso_init=1.53))
    assert result["line_high_pct"] == pytest.approx(90.0, abs=1e-6)
    assert result["iso_init_v"] == pytest.approx(1.53, abs=1e-9)


def test_missing_column_fails():
    waves = wl()
    del waves.columns["wl8"]
    with pytest.raises(waveform.WaveformError, match="wl8"):
        check_wl_driver.evaluate(waves)
    with pytest.raises(waveform.WaveformError, match="line0"):
        check_addr_driver.evaluate(wl())


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_wl_driver.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_addr_driver.main(["--waves", str(tmp_path / "addr_driver.dat")]) == 1
    err = capsys.readouterr().err
    assert "check_wl_driver:" in err and "check_addr_driver:" in err
