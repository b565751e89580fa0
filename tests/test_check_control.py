# ============================================================================
# test_check_control.py   Control figures on ideal and broken waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_control, waveform
from synthetic import step, trapezoid

NS = 1e-9
VDD = 1.2
VDDH = 2.4
STEP_NS = 0.01
CASES = "tests/cases"

CS = check_control.CHIP_SELECT
WE = check_control.WRITE_ENABLE
WRITES = [cycle for cycle in range(10) if CS[cycle] and WE[cycle]]
READS = [cycle for cycle in range(10) if CS[cycle] and not WE[cycle]]


def pulse(time, start_ns, stop_ns, width_ns=0.2):
    return step(time, start_ns, width_ns) - step(time, stop_ns, width_ns)


def levels(time, values, at_ns):
    """A line that takes values[k] at at_ns of cycle k."""
    wave = numpy.full(time.shape, float(values[0]))
    for cycle in range(1, len(values)):
        wave += (values[cycle] - values[cycle - 1]) * step(time, cycle * 10 + at_ns)
    return wave


def control(sae_rise=None, ws_at=None, pcb_fall=6.0, currents=None):
    """A correct control block, SAE rising at 4.6 ns and WS crossing 0.9 VDDH at 7.08 ns unless told."""
    time = numpy.linspace(0, 100, round(100 / STEP_NS) + 1) / 1e9
    sae_rise = sae_rise or {}
    ws_at = ws_at or {}
    wanted_wr = [CS[k] * WE[k] for k in range(10)]
    wanted_rd = [CS[k] * (1 - WE[k]) for k in range(10)]
    columns = {
        "vdd": numpy.full(time.shape, VDD),
        "vddh": numpy.full(time.shape, VDDH),
        "phi1": sum(VDD * trapezoid(time, k * 10) for k in range(10)),
        "phi2": sum(VDD * trapezoid(time, k * 10 + 5) for k in range(10)),
        "wr": VDD * levels(time, wanted_wr, 1.5),
        "rd": VDD * levels(time, wanted_rd, 1.5),
        "pre": VDD * (1 - sum(pulse(time, k * 10 + 0.9, k * 10 + 4.2) for k in range(10))),
        "pcb": VDD * (1 - sum(pulse(time, k * 10 + pcb_fall, k * 10 + 9.0) for k in READS)),
        "sae": VDD * sum(pulse(time, k * 10 + sae_rise.get(k, 4.6), k * 10 + 5.8) for k in range(1, 10) if k - 1 in READS),
        # squared phases: 10 to 90 percent in 0.8 of the ramp width
        "phi1b": VDD * (1 - sum(pulse(time, k * 10 + 0.75, k * 10 + 4.25, 0.15) for k in range(10))),
        "phi2b": VDD * (1 - sum(pulse(time, k * 10 + 5.75, k * 10 + 9.25, 0.175) for k in range(10))),
    }
    ws = numpy.zeros(time.shape)
    for cycle in WRITES:
        start = ws_at.get(cycle, 7.0) if cycle - 1 not in WRITES else 5.0
        stop = 17.0 if cycle + 1 not in WRITES else 25.0
        ws += pulse(time, cycle * 10 + start, cycle * 10 + stop)
    columns["ws"] = VDDH * numpy.clip(ws, 0, 1)
    columns["wqb"] = VDD * (1 - numpy.clip(ws, 0, 1))

    for names in check_control.SUPPLIES.values():
        for name in names:
            columns[f"v_{name}"] = columns[name].copy() if name.startswith("phi") else numpy.full(time.shape, VDDH if name == "vddh" else VDD)
            columns[f"i_{name}"] = numpy.zeros(time.shape)
    for (name, cycle), amps in (currents or {}).items():
        start, stop = (cycle * 10 + 1.5, cycle * 10 + 3.5) if name == "phi1" else (cycle * 10, cycle * 10 + 10)
        # half a sample inside each end, so the trapezoid sees exactly stop - start
        inside = (time > (start - STEP_NS / 2) * NS) & (time < (stop - STEP_NS / 2) * NS)
        columns[f"i_{name}"][inside] -= amps
    return waveform.Waveforms(time, columns, "synthetic")


def test_ideal_control():
    result = check_control.evaluate(control())
    assert result["window_errors"] == 0
    assert result["pcb_restore_ok"] == 1
    assert result["sae_delay_ps"] == pytest.approx(350, abs=0.5)
    assert result["ws_delay_ps"] == pytest.approx(7080 - 5750, abs=0.5)
    assert result["phi1b_edge_ps"] == pytest.approx(120, abs=0.5)
    assert result["phib_edge_ps"] == pytest.approx(140, abs=0.5)


def test_known_cycle_energies():
    # 1 uA for 10 ns at 1.2 V is 12 fJ, at 2.4 V 24 fJ; 1 mA in the PHI1 flat top at 1.2 V for 2 ns is 2.4 pJ
    result = check_control.evaluate(control(currents={("vdd", 1): 1e-6, ("vddh", 3): 1e-6, ("phi1", 9): 1e-3,
                                                      ("phi2", 3): 0.5e-6}))
    assert result["write_vdd_fj"] == pytest.approx(12.0, rel=2e-3)
    assert result["read_vddh_fj"] == pytest.approx(24.0, rel=2e-3)
    assert result["idle_phase_fj"] == pytest.approx(2400.0, rel=5e-3)
    assert result["idle_fj"] == pytest.approx(2400.0, rel=5e-3)
    assert result["write_vddh_fj"] == pytest.approx(0, abs=1e-9)
    assert result["read_vdd_fj"] == pytest.approx(0, abs=0.05)
    # PHI2 at its own voltage: 0.5 uA over a pulse of 1.2 V x 3.5 ns is 2.1 fJ
    assert result["read_phase_fj"] == pytest.approx(2.1, rel=1e-3)


@pytest.mark.parametrize("rises", [(4.62, 4.7), (4.7, 4.62)])
def test_slowest_sense_enable_is_taken_in_either_order(rises):
    result = check_control.evaluate(control(sae_rise={4: rises[0], 8: rises[1]}))
    assert result["sae_delay_ps"] == pytest.approx(450, abs=0.5)
    assert result["window_errors"] == 0


@pytest.mark.parametrize("times", [(7.3, 7.6), (7.6, 7.3)])
def test_slowest_write_state_is_taken_in_either_order(times):
    result = check_control.evaluate(control(ws_at={1: times[0], 6: times[1]}))
    assert result["ws_delay_ps"] == pytest.approx(7680 - 5750, abs=0.5)
    assert result["window_errors"] == 0


def test_write_state_that_never_rises_counts_its_whole_window():
    result = check_control.evaluate(control(ws_at={1: 11.0}))
    assert result["window_errors"] >= 1
    assert result["ws_delay_ps"] == pytest.approx(10000 - 5750, abs=0.5)


@pytest.mark.parametrize("widths", [(0.25, 0.175), (0.175, 0.25)])
def test_slowest_squared_edge_is_taken_in_either_order(widths):
    waves = control()
    fall, rise = widths
    low = sum(step(waves.time, k * 10 + 5.75, fall if k == 2 else 0.175)
              - step(waves.time, k * 10 + 9.25, rise if k == 2 else 0.175) for k in range(10))
    waves.columns["phi2b"] = VDD * (1 - low)
    assert check_control.evaluate(waves)["phib_edge_ps"] == pytest.approx(200, abs=0.5)


def test_write_in_a_read_cycle_is_one_error():
    waves = control()
    cycle = READS[0]
    waves.columns["wr"] += VDD * pulse(waves.time, cycle * 10 + 6, cycle * 10 + 7)
    waves.columns["rd"] -= VDD * pulse(waves.time, cycle * 10 + 6, cycle * 10 + 7)
    assert check_control.evaluate(waves)["window_errors"] == 1


def test_sense_enable_after_a_write_is_an_error():
    waves = control()
    cycle = WRITES[1] + 1
    waves.columns["sae"] += VDD * pulse(waves.time, cycle * 10 + 4.6, cycle * 10 + 5.8)
    assert check_control.evaluate(waves)["window_errors"] == 1


def test_missing_sense_enable_is_an_error():
    waves = control()
    cycle = READS[1] + 1
    waves.columns["sae"] -= VDD * pulse(waves.time, cycle * 10 + 4.6, cycle * 10 + 5.8)
    assert check_control.evaluate(waves)["window_errors"] == 1


def test_precharge_while_sense_enable_is_high_is_an_error():
    # PCB falls at 5.7 ns, before SAE has fallen at 5.8 ns, in the read after a read (cycle 4)
    assert check_control.evaluate(control(pcb_fall=5.7))["window_errors"] == 1


def test_late_precharge_release_fails_the_restore():
    waves = control()
    cycle = READS[2]
    # released slowly, at 0.85 VDD when PHI1 rises
    waves.columns["pcb"] += VDD * (step(waves.time, cycle * 10 + 9.65, 1.0) - step(waves.time, cycle * 10 + 9.0))
    result = check_control.evaluate(waves)
    assert result["pcb_restore_ok"] == 0
    assert result["window_errors"] == 1


def test_late_write_state_is_an_error():
    result = check_control.evaluate(control(ws_at={6: 8.3}))
    assert result["window_errors"] == 1


def test_missing_column_fails():
    waves = control()
    del waves.columns["i_vddh"]
    with pytest.raises(waveform.WaveformError, match="i_vddh"):
        check_control.evaluate(waves)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_control.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_control.main(["--waves", f"{CASES}/waves_short_line.dat"]) == 1
    assert check_control.main(["--waves", str(tmp_path / "control.dat")]) == 1
    assert capsys.readouterr().err.count("check_control:") == 3
