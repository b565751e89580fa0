# ============================================================================
# test_check_m3_on.py   M3 figures on sweeps of a known device
# ============================================================================

import shutil

import numpy
import pytest

from konvel import check_m3_on, waveform

VDD = 1.2
VDS = 0.01
CASES = "tests/cases"


def ramp(vdd=VDD, resistance=lambda level: 1000 + 1000 * level, vds=VDS):
    """Line swept from 0 to 1.4 V with a channel of the given resistance."""
    level = numpy.linspace(0, 1.4, 141)
    columns = {"vref": numpy.full(level.shape, vdd), "vds_ramp": numpy.full(level.shape, vds),
               "i_ramp": -vds / resistance(level)}
    return waveform.Waveforms(level, columns, "ramp")


def gate(vdd=VDD, mobility_cox=180e-6, vth=0.85, vds=VDS):
    """Gate swept from 1.6 to 3.0 V with the line at vdd, a channel linear in the overdrive."""
    level = numpy.linspace(1.6, 3.0, 141)
    conductance = mobility_cox * 2.5 / 0.45 * numpy.clip(level - vdd - vth, 0, None)
    columns = {"vref": numpy.full(level.shape, vdd), "vds_gate": numpy.full(level.shape, vds),
               "i_gate": -vds * conductance}
    return waveform.Waveforms(level, columns, "gate")


def write(path, sweep):
    names = ("v-sweep", *sweep.columns)
    rows = numpy.column_stack([sweep.time, *sweep.columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows))


def test_known_device():
    result = check_m3_on.evaluate(ramp(), gate())
    assert result == pytest.approx({"r_ramp_start_ohm": 1000, "r_ramp_half_ohm": 1600, "r_ramp_top_ohm": 2200,
                                    "mobility_cox_ua_v2": 180, "vth_body_v": 0.85}, rel=1e-9)


def test_points_follow_the_supply():
    result = check_m3_on.evaluate(ramp(vdd=1.08), gate(vdd=1.08, mobility_cox=205e-6, vth=0.91))
    assert result["r_ramp_half_ohm"] == pytest.approx(1540, rel=1e-9)
    assert result["r_ramp_top_ohm"] == pytest.approx(2080, rel=1e-9)
    assert result["mobility_cox_ua_v2"] == pytest.approx(205, rel=1e-9)
    assert result["vth_body_v"] == pytest.approx(0.91, rel=1e-9)


def test_resistance_takes_the_drain_voltage():
    result = check_m3_on.evaluate(ramp(vds=0.02), gate(vds=0.02))
    assert result["r_ramp_start_ohm"] == pytest.approx(1000, rel=1e-9)
    assert result["mobility_cox_ua_v2"] == pytest.approx(180, rel=1e-9)


def test_resistance_between_sweep_points_is_interpolated():
    # a supply off the 10 mV grid lands between two points of a linear resistance
    result = check_m3_on.evaluate(ramp(vdd=1.085, resistance=lambda level: 500 + 2000 * level), gate(vdd=1.085))
    assert 1 / result["r_ramp_top_ohm"] == pytest.approx(
        numpy.interp(1.085, [1.08, 1.09], [1 / 2660, 1 / 2680]), rel=1e-9)


def test_current_of_the_wrong_sign_fails():
    sweep = ramp()
    sweep.columns["i_ramp"] = -sweep["i_ramp"]
    with pytest.raises(waveform.WaveformError, match="no drain current"):
        check_m3_on.evaluate(sweep, gate())


def test_device_that_does_not_turn_on_fails():
    with pytest.raises(waveform.WaveformError, match="no drain current"):
        check_m3_on.evaluate(ramp(), gate(vth=1.2))


def test_conductance_falling_with_the_gate_fails():
    sweep = gate()
    sweep.columns["i_gate"] = -VDS * 1e-3 * (3.2 - sweep.time)
    with pytest.raises(waveform.WaveformError, match="does not rise"):
        check_m3_on.evaluate(ramp(), sweep)


def test_sweep_that_stops_short_fails():
    sweep = gate()
    inside = sweep.time <= 2.4
    short = waveform.Waveforms(sweep.time[inside], {name: values[inside] for name, values in sweep.columns.items()})
    with pytest.raises(waveform.WaveformError, match="outside"):
        check_m3_on.evaluate(ramp(), short)


def test_missing_column_fails():
    sweep = ramp()
    del sweep.columns["vds_ramp"]
    with pytest.raises(waveform.WaveformError, match="vds_ramp"):
        check_m3_on.evaluate(sweep, gate())


def test_tables_round_trip(tmp_path, capsys):
    write(tmp_path / check_m3_on.RAMP_TABLE, ramp())
    write(tmp_path / check_m3_on.GATE_TABLE, gate())
    assert check_m3_on.main(["--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == ("r_ramp_start_ohm = 1000\nr_ramp_half_ohm = 1600\nr_ramp_top_ohm = 2200\n"
                                       "mobility_cox_ua_v2 = 180\nvth_body_v = 0.85\n")


def test_missing_or_garbled_table_fails(tmp_path, capsys, monkeypatch):
    garbled = f"{CASES}/m3_on_garbled"
    assert check_m3_on.main(["--folder", garbled]) == 1
    assert "line 3" in capsys.readouterr().err

    shutil.copy(f"{garbled}/{check_m3_on.RAMP_TABLE}", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert check_m3_on.main([]) == 1
    assert check_m3_on.GATE_TABLE in capsys.readouterr().err

    # a transient table in place of a sweep
    shutil.copy(f"{CASES}/waves_short_line.dat", tmp_path / check_m3_on.GATE_TABLE)
    assert check_m3_on.main([]) == 1
    assert "v-sweep" in capsys.readouterr().err


def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert check_m3_on.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
