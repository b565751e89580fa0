# ============================================================================
# test_check_slice_write_read.py   Slice write and read-back on known waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_slice_write_read, waveform

NS = 1e-9
VDD = 1.2
VDDH = 2.4
CASES = "tests/cases"


def ramp(time, start_ns, stop_ns):
    return numpy.clip((time / NS - start_ns) / (stop_ns - start_ns), 0, 1)


def trapezoid(time, start_ns):
    return ramp(time, start_ns, start_ns + 1.5) - ramp(time, start_ns + 3.5, start_ns + 5)


def window(time, start_ns, stop_ns, step_ns=0.01):
    """Samples that give a trapezoid integral of exactly stop - start."""
    return (time > (start_ns - step_ns / 2) * NS) & (time < (stop_ns - step_ns / 2) * NS)


def slice_run(writes=((20, "bl"), (40, "blb")), reads=((34.2, 0.30), (54.2, 0.25)), cell=((25, 1), (45, 0)),
              q=((35, 1), (55, 0)), currents=None):
    """Writes pulse their line in PHI1; each read leaves the read line high and the other lower by its differential."""
    time = numpy.linspace(0, 60, 6001) / 1e9
    columns = {"vdd": numpy.full(time.shape, VDD), "bl": numpy.zeros(time.shape), "blb": numpy.zeros(time.shape),
               "iso_bl": numpy.full(time.shape, 1.5), "iso_blb": numpy.full(time.shape, 1.5)}
    for start, line in writes:
        columns[line] += VDD * trapezoid(time, start)
        columns[f"iso_{line}"] += 0.9 * trapezoid(time, start)
    for (sense, differential), (high, low) in zip(reads, (("bl", "blb"), ("blb", "bl"))):
        inside = ramp(time, sense - 4, sense - 3.5) - ramp(time, sense + 0.5, sense + 1)
        columns[high] += VDD * inside
        columns[low] += (VDD - differential) * inside
    columns["cell_q"] = numpy.zeros(time.shape)
    columns["q"] = numpy.zeros(time.shape)
    for name, events in (("cell_q", cell), ("q", q)):
        level = 0
        for at, value in events:
            columns[name] += (value - level) * VDD * ramp(time, at - 0.1, at + 0.1)
            level = value
    for names in check_slice_write_read.SUPPLIES.values():
        for name in names:
            columns[f"v_{name}"] = numpy.full(time.shape, VDDH if name == "vddh" else VDD)
            columns[f"i_{name}"] = numpy.zeros(time.shape)
    for (name, start, stop), amps in (currents or {}).items():
        columns[f"i_{name}"][window(time, start, stop)] -= amps
    return waveform.Waveforms(time, columns, "synthetic")


def test_known_write_and_read():
    result = check_slice_write_read.evaluate(slice_run())
    assert result["errors"] == 0
    assert result["bl_high_pct"] == pytest.approx(100.0, abs=1e-6)
    assert result["swing_pct"] == pytest.approx(100.0, abs=1e-6)
    assert result["bl_diff_mv"] == pytest.approx(250.0, abs=1e-6)
    assert result["boot_max_v"] == pytest.approx(2.4, abs=1e-9)
    assert result["write_fj"] == pytest.approx(0.0, abs=1e-9)


def test_write_energy_is_the_write_of_zero():
    # 1 uA for 10 ns at 1.2 V is 12 fJ; VDDH outside the window is not counted
    currents = {("vdd", 35, 45): 1e-6, ("phi2", 37, 42): 2e-6, ("vddh", 25, 35): 1e-6}
    result = check_slice_write_read.evaluate(slice_run(currents=currents))
    assert result["write_vdd_fj"] == pytest.approx(12.0, rel=1e-3)
    assert result["write_phase_fj"] == pytest.approx(12.0, rel=1e-3)
    assert result["write_vddh_fj"] == pytest.approx(0.0, abs=1e-9)
    assert result["write_fj"] == pytest.approx(24.0, rel=1e-3)


@pytest.mark.parametrize("differentials", [(0.30, 0.25), (0.25, 0.30)])
def test_smaller_differential_is_taken_in_either_order(differentials):
    reads = ((34.2, differentials[0]), (54.2, differentials[1]))
    assert check_slice_write_read.evaluate(slice_run(reads=reads))["bl_diff_mv"] == pytest.approx(250.0, abs=1e-6)


def test_lower_written_line_is_the_swing():
    waves = slice_run()
    waves.columns["blb"] -= 0.1 * VDD * trapezoid(waves.time, 40)
    result = check_slice_write_read.evaluate(waves)
    assert result["swing_pct"] == pytest.approx(90.0, abs=1e-6)
    assert result["bl_high_pct"] == pytest.approx(100.0, abs=1e-6)


def test_each_wrong_value_is_one_error():
    assert check_slice_write_read.evaluate(slice_run(cell=((25, 1),)))["errors"] == 1
    assert check_slice_write_read.evaluate(slice_run(cell=((45, 0),), q=()))["errors"] == 2
    assert check_slice_write_read.evaluate(slice_run(q=((35, 1),)))["errors"] == 1


def test_missing_column_fails():
    waves = slice_run()
    del waves.columns["v_phi2"]
    with pytest.raises(waveform.WaveformError, match="v_phi2"):
        check_slice_write_read.evaluate(waves)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_slice_write_read.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_slice_write_read.main(["--waves", str(tmp_path / "slice_write_read.dat")]) == 1
    assert capsys.readouterr().err.count("check_slice_write_read:") == 2


@pytest.mark.parametrize("lifts", [(0.1, 0.3), (0.3, 0.1)])
def test_highest_isolation_node_is_taken_in_either_order(lifts):
    waves = slice_run()
    waves.columns["iso_bl"] += lifts[0] * trapezoid(waves.time, 20)
    waves.columns["iso_blb"] += lifts[1] * trapezoid(waves.time, 40)
    assert check_slice_write_read.evaluate(waves)["boot_max_v"] == pytest.approx(2.7, abs=1e-9)
