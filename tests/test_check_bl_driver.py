# ============================================================================
# test_check_bl_driver.py   bl_driver figures on ideal and broken waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_bl_driver, waveform
from synthetic import trapezoid

NS = 1e-9
VDD = 1.2
VDDH = 2.4
STOP_NS = 126.0
STEP_NS = 0.02
CASES = "tests/cases"


def energy_window(time, cycle):
    """Samples from PHI2(cycle) up to PHI2(cycle + 1)."""
    t = time / NS
    return (t >= cycle * 10 + 5) & (t < cycle * 10 + 15)


def driver(currents=None):
    """A correct driver: each write pulses its rail in PHI1 of the next cycle with the other clamped."""
    time = numpy.linspace(0, STOP_NS, round(STOP_NS / STEP_NS) + 1) / 1e9
    zeros = numpy.zeros(time.shape)
    columns = {name: zeros.copy() for name in ("bl0", "bl4", "blb0", "blb4", "clamp_bl", "clamp_blb", "ls", "lsb",
                                              "i_ws", "i_wqb")}
    columns["vdd"] = numpy.full(time.shape, VDD)
    columns["vddh"] = numpy.full(time.shape, VDDH)
    columns["iso_bl"] = numpy.full(time.shape, 1.5)
    columns["iso_blb"] = numpy.full(time.shape, 1.5)
    for names in check_bl_driver.SUPPLIES.values():
        for name in names:
            columns[f"v_{name}"] = numpy.full(time.shape, VDDH if name == "vddh" else VDD)
            columns[f"i_{name}"] = zeros.copy()

    level = 0
    for cycle, (data, write) in enumerate(zip(check_bl_driver.DATA, check_bl_driver.WRITE)):
        inside = (time >= cycle * 10 * NS) & (time < (cycle + 1) * 10 * NS)
        if write:
            level = data
            pulse = trapezoid(time, (cycle + 1) * 10)
            pulsed, clamp, iso = ("bl", "clamp_blb", "iso_bl") if data else ("blb", "clamp_bl", "iso_blb")
            columns[f"{pulsed}0"] += VDD * pulse
            columns[f"{pulsed}4"] += VDD * pulse
            columns[iso] += 1.1 * pulse
            phi1 = (time >= (cycle + 1) * 10 * NS) & (time < ((cycle + 1) * 10 + 5) * NS)
            columns[clamp][phi1] = VDD
        columns["ls"][inside] = VDDH * level
        columns["lsb"][inside] = VDDH * (1 - level)

    # currents delivered by a source in an energy window, by (name, cycle)
    for (name, cycle), amps in (currents or {}).items():
        columns[f"i_{name}"][energy_window(time, cycle)] -= amps
    return waveform.Waveforms(time, columns, "synthetic")


def write_cycles(data=None):
    return [cycle for cycle, (value, write) in enumerate(zip(check_bl_driver.DATA, check_bl_driver.WRITE))
            if write and (data is None or value == data)]


def test_ideal_driver():
    result = check_bl_driver.evaluate(driver())
    assert result["r1_errors"] == 0
    assert result["shift_late"] == 0
    assert result["iso_short"] == 0
    assert result["iso_low_mv"] == pytest.approx(0, abs=1e-6)
    assert result["bl_high_pct"] == pytest.approx(100, abs=0.01)
    assert result["clamp_pct"] == pytest.approx(0, abs=1e-6)
    assert result["boot_max_v"] == pytest.approx(2.6, abs=1e-6)
    assert result["changed_fj"] == pytest.approx(0, abs=1e-9)


def test_every_kind_prints_its_supplies():
    result = check_bl_driver.evaluate(driver())
    for kind in check_bl_driver.KINDS:
        for supply in ("", "_phase", "_vdd", "_vddh", "_phi2b", "_state"):
            assert f"{kind}{supply}_fj" in result


def test_known_energy_lands_in_its_kind_and_supply():
    # 1 uA from VDD at 1.2 V for 10 ns is 12 fJ, in the changed write (cycle 1) alone
    result = check_bl_driver.evaluate(driver({("vdd", 1): 1e-6}))
    assert result["changed_vdd_fj"] == pytest.approx(12.0, rel=2e-3)
    assert result["changed_fj"] == pytest.approx(12.0, rel=2e-3)
    assert result["changed_vddh_fj"] == pytest.approx(0, abs=1e-9)
    assert result["same_vdd_fj"] == pytest.approx(0, abs=0.05)
    assert result["read_fj"] == pytest.approx(0, abs=1e-9)


def test_both_phases_and_phi2b_are_counted():
    result = check_bl_driver.evaluate(driver({("phi1", 3): 1e-6, ("phi2", 3): 2e-6, ("phi2b", 5): 1e-6}))
    assert result["read_phase_fj"] == pytest.approx(36.0, rel=2e-3)
    assert result["idle_entry_phi2b_fj"] == pytest.approx(12.0, rel=2e-3)
    assert result["read_phi2b_fj"] == pytest.approx(0, abs=0.05)


def test_returned_phase_energy_is_credited():
    result = check_bl_driver.evaluate(driver({("phi1", 2): -1e-6}))
    assert result["same_phase_fj"] == pytest.approx(-12.0, rel=2e-3)


def test_toggle_and_isolation_charge_from_the_right_kinds():
    # VDDH at 2.4 V: 4, 1, 2 and 3 uA for 10 ns are 96, 24, 48 and 72 fJ
    currents = {("vddh", 1): 4e-6, ("vddh", 2): 1e-6, ("vddh", 7): 2e-6, ("vddh", 9): 3e-6}
    result = check_bl_driver.evaluate(driver(currents))
    assert result["changed_vddh_fj"] == pytest.approx(96.0, rel=2e-3)
    assert result["after_idle_changed_vddh_fj"] == pytest.approx(72.0, rel=2e-3)
    assert result["data_toggle_fj"] == pytest.approx(72.0 - 48.0, rel=5e-3)
    assert result["iso_charge_fj"] == pytest.approx(96.0 - 24.0 - 24.0, rel=5e-3)


def test_state_lines_are_charged_and_never_refund():
    # WS takes 10 fC from VDDH (24 fJ), WQB gives 10 fC back, which costs nothing
    result = check_bl_driver.evaluate(driver({("ws", 9): 1e-6, ("wqb", 9): -1e-6}))
    assert result["after_idle_changed_state_fj"] == pytest.approx(24.0, rel=2e-3)
    result = check_bl_driver.evaluate(driver({("wqb", 7): 1e-6}))
    assert result["after_idle_same_state_fj"] == pytest.approx(12.0, rel=2e-3)
    assert result["after_idle_changed_state_fj"] == pytest.approx(0, abs=1e-9)


def scale_pulse(waves, cycle, data, factor):
    rail = "bl" if data else "blb"
    pulse = trapezoid(waves.time, (cycle + 1) * 10)
    for node in ("0", "4"):
        waves.columns[f"{rail}{node}"] -= (1 - factor) * VDD * pulse


@pytest.mark.parametrize("factors", [(0.8, 0.6), (0.6, 0.8)])
def test_lowest_pulse_is_taken_in_either_order(factors):
    waves = driver()
    first, second = write_cycles(1)[0], write_cycles(0)[1]
    scale_pulse(waves, first, 1, factors[0])
    scale_pulse(waves, second, 0, factors[1])
    result = check_bl_driver.evaluate(waves)
    assert result["bl_high_pct"] == pytest.approx(60, abs=0.01)
    assert result["r1_errors"] == 0


def test_half_pulse_is_an_error():
    waves = driver()
    scale_pulse(waves, write_cycles(1)[0], 1, 0.4)
    result = check_bl_driver.evaluate(waves)
    assert result["r1_errors"] == 1
    assert result["bl_high_pct"] == pytest.approx(40, abs=0.01)


def lift_clamped(waves, cycle, data, fraction):
    rail = "blb0" if data else "bl0"
    waves.columns[rail] += fraction * VDD * trapezoid(waves.time, (cycle + 1) * 10)


@pytest.mark.parametrize("fractions", [(0.05, 0.08), (0.08, 0.05)])
def test_highest_clamped_rail_is_taken_in_either_order(fractions):
    waves = driver()
    lift_clamped(waves, write_cycles(1)[0], 1, fractions[0])
    lift_clamped(waves, write_cycles(0)[0], 0, fractions[1])
    result = check_bl_driver.evaluate(waves)
    assert result["clamp_pct"] == pytest.approx(8, abs=0.01)
    assert result["r1_errors"] == 0


def test_swapped_rails_are_an_error():
    waves = driver()
    cycle = write_cycles(1)[0]
    pulse = VDD * trapezoid(waves.time, (cycle + 1) * 10)
    for node in ("0", "4"):
        waves.columns[f"bl{node}"] -= pulse
        waves.columns[f"blb{node}"] += pulse
    result = check_bl_driver.evaluate(waves)
    assert result["r1_errors"] == 1
    assert result["bl_high_pct"] == pytest.approx(0, abs=0.01)
    assert result["clamp_pct"] == pytest.approx(100, abs=0.01)


def test_pulse_after_a_read_or_no_op_is_an_error():
    waves = driver()
    idle = [cycle for cycle, write in enumerate(check_bl_driver.WRITE) if not write]
    waves.columns["blb0"] += VDD * trapezoid(waves.time, (idle[1] + 1) * 10)
    assert check_bl_driver.evaluate(waves)["r1_errors"] == 1


def test_clamp_gate_left_low_is_an_error():
    waves = driver()
    cycle = write_cycles(0)[0]
    phi1 = (waves.time >= (cycle + 1) * 10 * NS) & (waves.time < ((cycle + 1) * 10 + 5) * NS)
    waves.columns["clamp_bl"][phi1] = 0
    assert check_bl_driver.evaluate(waves)["r1_errors"] == 1


def test_late_shifter_is_counted():
    waves = driver()
    cycle = write_cycles(0)[1]
    late = (waves.time >= cycle * 10 * NS) & (waves.time < (cycle * 10 + 8.6) * NS)
    waves.columns["ls"][late] = VDDH
    waves.columns["lsb"][late] = 0
    result = check_bl_driver.evaluate(waves)
    assert result["shift_late"] == 1
    assert result["r1_errors"] == 0


@pytest.mark.parametrize("drops", [(0.02, 0.06), (0.06, 0.02)])
def test_isolation_shortfall_is_the_largest_in_either_order(drops):
    waves = driver()
    for cycle, data, drop in zip((write_cycles(1)[0], write_cycles(0)[2]), (1, 0), drops):
        node = "iso_bl" if data else "iso_blb"
        before = (waves.time >= (cycle * 10 + 9) * NS) & (waves.time < (cycle * 10 + 10) * NS)
        waves.columns[node][before] -= drop
    result = check_bl_driver.evaluate(waves)
    assert result["iso_low_mv"] == pytest.approx(60, abs=0.01)
    assert result["iso_short"] == 1


def test_missing_column_fails():
    waves = driver()
    del waves.columns["i_wqb"]
    with pytest.raises(waveform.WaveformError, match="i_wqb"):
        check_bl_driver.evaluate(waves)


def test_short_run_fails():
    waves = driver()
    keep = waves.time <= 100 * NS
    short = waveform.Waveforms(waves.time[keep], {name: values[keep] for name, values in waves.columns.items()})
    with pytest.raises(waveform.WaveformError, match="outside"):
        check_bl_driver.evaluate(short)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_bl_driver.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_bl_driver.main(["--waves", f"{CASES}/waves_short_line.dat"]) == 1
    assert check_bl_driver.main(["--waves", str(tmp_path / "bl_driver.dat")]) == 1
    assert capsys.readouterr().err.count("check_bl_driver:") == 3


@pytest.mark.parametrize("peaks", [(2.7, 2.9), (2.9, 2.7)])
def test_highest_isolation_node_is_taken_in_either_order(peaks):
    waves = driver()
    waves.columns["iso_bl"] += (peaks[0] - 2.6) * trapezoid(waves.time, 10)
    waves.columns["iso_blb"] += (peaks[1] - 2.6) * trapezoid(waves.time, 20)
    assert check_bl_driver.evaluate(waves)["boot_max_v"] == pytest.approx(2.9, abs=1e-6)
