# ============================================================================
# test_check_energy.py   Write-energy figures on known currents
# ============================================================================

import numpy
import pytest

from konvel import check_energy, waveform

NS = 1e-9


def table(currents, stop_ns=140, step_ns=0.05, cycle_scale=None):
    """Each source at its voltage drawing a constant current (A, delivered), scaled per cycle if asked."""
    time = numpy.arange(0, stop_ns + step_ns / 2, step_ns) * NS
    scale = numpy.ones(time.shape)
    for cycle, factor in (cycle_scale or {}).items():
        scale[(time >= cycle * 10 * NS) & (time < (cycle + 1) * 10 * NS)] = factor
    columns = {}
    for name in check_energy.SOURCES + check_energy.BRANCHES:
        volts = 2.4 if name.startswith("vddh") else 1.2
        columns[f"v_{name}"] = numpy.full(time.shape, volts)
        columns[f"i_{name}"] = -currents.get(name, 0.0) * scale
    return waveform.Waveforms(time, columns, "synthetic")


def test_known_phase_and_supply_energy():
    # 64 uA from VDD_COL at 1.2 V for 10 ns is 768 fJ, 12 fJ a column
    result = check_energy.evaluate(table({"vdd_col": 64e-6}))
    assert result["column_fj"] == pytest.approx(12.0, rel=1e-6)
    assert result["vdd_fj"] == pytest.approx(12.0, rel=1e-6)
    assert result["vddh_fj"] == pytest.approx(0.0, abs=1e-9)
    assert result["column_fj"] / 2 != pytest.approx(12.0)


def test_supplies_and_blocks_are_told_apart():
    result = check_energy.evaluate(table({"vddh_row": 64e-6, "phi1": 128e-6, "phi1_col": 100e-6, "phi1_row": 28e-6}))
    assert result["vddh_fj"] == pytest.approx(24.0, rel=1e-6)
    assert result["phases_fj"] == pytest.approx(24.0, rel=1e-6)
    assert result["column_fj"] == pytest.approx(48.0, rel=1e-6)
    assert result["block_row_fj"] == pytest.approx(24.0 + 5.25, rel=1e-6)
    assert result["block_column_fj"] == pytest.approx(18.75, rel=1e-6)
    assert result["column_fj"] == pytest.approx(48.0, rel=1e-6)
    assert result["source_resistance_fj"] == pytest.approx(0.0, abs=1e-9)


def test_blocks_and_source_resistance_add_up_to_the_column():
    # a different current in every source and branch, phases above their branches
    currents = {name: (index + 1) * 7e-6 for index, name in enumerate(check_energy.SOURCES + check_energy.BRANCHES)}
    currents["phi1"] = 400e-6
    currents["phi2"] = 300e-6
    result = check_energy.evaluate(table(currents))
    blocks = sum(result[f"block_{block}_fj"] for block in check_energy.BLOCKS)
    assert blocks + result["source_resistance_fj"] == pytest.approx(result["column_fj"], rel=1e-9)
    assert result["unassigned_fj"] == pytest.approx(0.0, abs=1e-9)
    # the control alone, three sources at 1.2 V and VDDH at 2.4 V for 10 ns
    control = ((currents["phi1_ctl"] + currents["phi2_ctl"] + currents["vdd_ctl"]) * 1.2
               + currents["vddh_ctl"] * 2.4) * 10 * NS / (64 * 1e-15)
    assert result["block_control_fj"] == pytest.approx(control, rel=1e-6)
    assert result["block_control_fj"] > 0


def test_control_vddh_is_the_control_and_vddh():
    # 64 uA from VDDH_CTL at 2.4 V for 10 ns is 24 fJ a column
    result = check_energy.evaluate(table({"vddh_ctl": 64e-6}))
    assert result["block_control_fj"] == pytest.approx(24.0, rel=1e-6)
    assert result["vddh_fj"] == pytest.approx(24.0, rel=1e-6)
    assert result["vdd_fj"] == pytest.approx(0.0, abs=1e-9)
    assert result["block_column_fj"] == pytest.approx(0.0, abs=1e-9)
    assert result["unassigned_fj"] == pytest.approx(0.0, abs=1e-9)


def test_control_vddh_after_idle():
    # the write state rises in the write (cycle 10) and costs the control's VDDH there
    waves = table({"vddh_ctl": 64e-6}, cycle_scale={8: 2.0, 9: 1.0, 10: 5.0, 11: 1.0, 12: 1.0})
    result = check_energy.evaluate(waves)
    assert result["changed_after_idle_fj"] == pytest.approx(24.0 * 5, rel=1e-2)
    assert result["same_after_idle_fj"] == pytest.approx(24.0 * 2, rel=1e-2)


def test_partition_that_drops_or_repeats_a_source_fails():
    dropped = dict(check_energy.BLOCKS, control=("phi1_ctl", "phi2_ctl", "vdd_ctl"))
    with pytest.raises(ValueError, match="partition"):
        check_energy.check_partition(dropped)
    repeated = dict(check_energy.BLOCKS, latch_clocks=("phi2_latch", "vdd_ctl"))
    with pytest.raises(ValueError, match="partition"):
        check_energy.check_partition(repeated)
    check_energy.check_partition()


def test_returned_energy_is_credited():
    # a phase that gives back what it delivered nets zero
    time = numpy.arange(0, 140.025, 0.05) * NS
    current = numpy.where((time % (10 * NS)) < 5 * NS, -1e-4, 1e-4)
    waves = table({})
    waves.columns["i_phi1"] = current
    assert check_energy.evaluate(waves)["phases_fj"] == pytest.approx(0.0, abs=0.05)


def test_after_idle_subtracts_the_idle_cycle():
    waves = table({"vdd": 64e-6}, cycle_scale={8: 3.0, 9: 2.0, 12: 1.0, 10: 5.0, 11: 1.0})
    result = check_energy.evaluate(waves)
    assert result["idle_fj"] == pytest.approx(12.0, rel=1e-6)
    # the step at each cycle edge costs one sample of the trapezoid rule
    assert result["same_after_idle_fj"] == pytest.approx(12.0 * 4, rel=1e-2)
    assert result["changed_after_idle_fj"] == pytest.approx(12.0 * 5, rel=1e-2)


def test_missing_source_fails():
    waves = table({})
    del waves.columns["i_vddh_addr"]
    with pytest.raises(waveform.WaveformError, match="i_vddh_addr"):
        check_energy.evaluate(waves)


def test_short_run_fails():
    with pytest.raises(waveform.WaveformError, match="outside"):
        check_energy.evaluate(table({}, stop_ns=100))


def test_table_without_the_control_supply_fails(capsys):
    # written before the control had its own VDD and phase branches
    assert check_energy.main(["--waves", "tests/cases/energy_before_control_split.dat"]) == 1
    assert "vdd_ctl" in capsys.readouterr().err


def test_table_without_the_control_vddh_fails(capsys):
    # written before the control made the write state on its own VDDH
    assert check_energy.main(["--waves", "tests/cases/energy_before_control_vddh.dat"]) == 1
    assert "vddh_ctl" in capsys.readouterr().err


def test_bad_file_fails(capsys):
    assert check_energy.main(["--waves", "tests/cases/waves_garbled.dat"]) == 1
    assert "check_energy:" in capsys.readouterr().err
