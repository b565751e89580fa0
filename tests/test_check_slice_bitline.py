# ============================================================================
# test_check_slice_bitline.py   Bit-line capacitance from known ramps
# ============================================================================

import numpy
import pytest

from konvel import check_slice_bitline, waveform

NS = 1e-9
FF = 1e-15
VDD = 1.2
CASES = "tests/cases"


def ramp(time, start_ns, stop_ns):
    return numpy.clip((time / NS - start_ns) / (stop_ns - start_ns), 0, 1)


def lines(capacitance_ff=None, swing=None):
    """Each line ramped by its source 0 to swing x VDD in 1 ns, drawing C dV/dt (ngspice sign: into +)."""
    capacitance_ff = {"bl": 26.0, "blb": 26.5, "blc": 63.0, "blbc": 62.0, **(capacitance_ff or {})}
    swing = swing or {}
    time = numpy.linspace(0, 45, 4501) / 1e9
    columns = {"vdd": numpy.full(time.shape, VDD)}
    for line, start in check_slice_bitline.RAMPS_NS.items():
        height = swing.get(line, 1.0) * VDD
        columns[line] = height * (ramp(time, start, start + 1) - ramp(time, start + 10, start + 11))
        current = capacitance_ff[line] * FF * height / NS
        columns[f"i_{line}"] = -current * (((time >= start * NS) & (time < (start + 1) * NS)).astype(float)
                                           - ((time >= (start + 10) * NS) & (time < (start + 11) * NS)))
    return waveform.Waveforms(time, columns, "synthetic")


def test_known_capacitances():
    result = check_slice_bitline.evaluate(lines())
    assert result["bl_cap_ff"] == pytest.approx(26.0, rel=2e-2)
    assert result["blb_cap_ff"] == pytest.approx(26.5, rel=2e-2)
    assert result["bl_64_ff"] == pytest.approx(63.0, rel=2e-2)
    assert result["blb_64_ff"] == pytest.approx(62.0, rel=2e-2)
    assert result["swing_pct"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("values", [(61.0, 64.0), (64.0, 61.0)])
def test_larger_column_line_is_taken_in_either_order(values):
    result = check_slice_bitline.evaluate(lines({"blc": values[0], "blbc": values[1]}))
    assert result["line_64_ff"] == pytest.approx(64.0, rel=2e-2)
    assert result["line_64_ff"] == max(result["bl_64_ff"], result["blb_64_ff"])


@pytest.mark.parametrize("swings", [(0.9, 0.95), (0.95, 0.9)])
def test_smallest_swing_is_taken_and_the_charge_scaled(swings):
    result = check_slice_bitline.evaluate(lines(swing={"blb": swings[0], "blc": swings[1]}))
    assert result["swing_pct"] == pytest.approx(90.0, abs=1e-6)
    assert result["bl_64_ff"] == pytest.approx(63.0, rel=2e-2)


def test_missing_column_fails():
    waves = lines()
    del waves.columns["i_blbc"]
    with pytest.raises(waveform.WaveformError, match="i_blbc"):
        check_slice_bitline.evaluate(waves)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_slice_bitline.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_slice_bitline.main(["--waves", str(tmp_path / "slice_bitline.dat")]) == 1
    assert capsys.readouterr().err.count("check_slice_bitline:") == 2
