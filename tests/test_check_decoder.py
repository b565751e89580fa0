# ============================================================================
# test_check_decoder.py   Decoder figures on ideal and broken waveforms
# ============================================================================

import numpy
import pytest

from konvel import check_decoder, waveform
from synthetic import step, trapezoid

NS = 1e-9
VDD = 1.2
STEP_NS = 0.02
CASES = "tests/cases"


def matches(address, row):
    return sum(a == b for a, b in zip(check_decoder.fields(address), check_decoder.fields(row)))


def decoder(valid_ns=6.0, dip=0.98):
    """A correct decoder: the addressed row selects at valid_ns of PHI2 and is precharged away at 0.7 ns."""
    time = numpy.linspace(0, 120, round(120 / STEP_NS) + 1) / 1e9
    columns = {"vdd": numpy.full(time.shape, VDD)}
    for group, divisor in zip(check_decoder.GROUPS, (1, 4, 16)):
        for line in range(4):
            wave = numpy.zeros(time.shape)
            for cycle, (address, select) in enumerate(zip(check_decoder.ADDRESS, check_decoder.SELECT)):
                if select and (address // divisor) % 4 == line:
                    wave += VDD * trapezoid(time, cycle * 10 + 5)
            columns[f"p{group}{line}"] = wave
    for row in check_decoder.ROWS:
        sel, dyn = numpy.zeros(time.shape), numpy.full(time.shape, VDD)
        for cycle, (address, select) in enumerate(zip(check_decoder.ADDRESS, check_decoder.SELECT)):
            if select and matches(address, row) == 3:
                high = step(time, cycle * 10 + valid_ns) - step(time, cycle * 10 + 10.7)
                sel += VDD * high
                dyn -= VDD * high
            elif select and matches(address, row) == 2:
                inside = (time >= (cycle * 10 + 6) * NS) & (time <= (cycle * 10 + 9) * NS)
                dyn[inside] = dip * VDD
        columns[f"sel{row}"] = sel
        columns[f"dyn{row}"] = dyn
    return waveform.Waveforms(time, columns, "synthetic")


def wanted_cycles(row):
    return [cycle for cycle in range(1, 12)
            if check_decoder.SELECT[cycle] and matches(check_decoder.ADDRESS[cycle], row) == 3]


def test_ideal_decoder():
    result = check_decoder.evaluate(decoder())
    assert result == pytest.approx({"sel_errors": 0, "line_errors": 0, "sel_valid_ns": 6.0,
                                    "false_sel_max_pct": 0.0, "share_dip_pct": 98.0}, abs=1e-6)


def test_valid_time_is_measured_from_the_cycle():
    assert check_decoder.evaluate(decoder(valid_ns=7.3))["sel_valid_ns"] == pytest.approx(7.3, abs=1e-6)


@pytest.mark.parametrize("times", [(6.5, 7.2), (7.2, 6.5)])
def test_latest_select_is_taken_in_either_order(times):
    waves = decoder()
    for (row, cycle), valid in zip(((21, 8), (63, 9)), times):
        start = cycle * 10
        waves.columns[f"sel{row}"] -= VDD * (step(waves.time, start + 6.0) - step(waves.time, start + valid))
    result = check_decoder.evaluate(waves)
    assert result["sel_valid_ns"] == pytest.approx(7.2, abs=1e-6)
    assert result["sel_errors"] == 0


def test_missing_select_is_an_error():
    waves = decoder()
    cycle = wanted_cycles(16)[0]
    waves.columns["sel16"] -= VDD * (step(waves.time, cycle * 10 + 6) - step(waves.time, cycle * 10 + 10.7))
    assert check_decoder.evaluate(waves)["sel_errors"] == 1


def test_select_in_a_cs_low_cycle_is_an_error():
    # cycle 7 addresses row 0 with CS = 0
    waves = decoder()
    waves.columns["sel0"] += VDD * (step(waves.time, 76) - step(waves.time, 80.7))
    result = check_decoder.evaluate(waves)
    assert result["sel_errors"] == 1
    assert result["false_sel_max_pct"] == pytest.approx(100, abs=1e-6)


@pytest.mark.parametrize("peaks", [(0.05, 0.12), (0.12, 0.05)])
def test_highest_false_select_is_taken_in_either_order(peaks):
    waves = decoder()
    for (row, cycle), peak in zip(((1, 4), (63, 2)), peaks):
        waves.columns[f"sel{row}"] += peak * VDD * trapezoid(waves.time, cycle * 10 + 5, rise=0.5, flat=0.5)
    result = check_decoder.evaluate(waves)
    assert result["false_sel_max_pct"] == pytest.approx(12, abs=1e-6)
    assert result["sel_errors"] == 0


@pytest.mark.parametrize("dips", [(0.90, 0.95), (0.95, 0.90)])
def test_deepest_share_dip_is_taken_in_either_order(dips):
    waves = decoder()
    # row 0 shares two lines with address 1 (cycle 2), row 1 with address 0 (cycle 3)
    for (row, cycle), dip in zip(((0, 2), (1, 3)), dips):
        inside = (waves.time >= (cycle * 10 + 6) * NS) & (waves.time <= (cycle * 10 + 9) * NS)
        waves.columns[f"dyn{row}"][inside] = dip * VDD
    assert check_decoder.evaluate(waves)["share_dip_pct"] == pytest.approx(90, abs=1e-6)


def test_missing_and_extra_line_pulses_are_errors():
    waves = decoder()
    # address 21 (cycle 8) pulses a1, b1 and c1
    waves.columns["pb1"] -= VDD * trapezoid(waves.time, 85)
    waves.columns["pc2"] += 0.2 * VDD * trapezoid(waves.time, 85)
    assert check_decoder.evaluate(waves)["line_errors"] == 2


def test_short_line_pulse_is_an_error():
    waves = decoder()
    waves.columns["pa3"] -= 0.2 * VDD * trapezoid(waves.time, 95)
    assert check_decoder.evaluate(waves)["line_errors"] == 1


def test_missing_column_fails():
    waves = decoder()
    del waves.columns["dyn63"]
    with pytest.raises(waveform.WaveformError, match="dyn63"):
        check_decoder.evaluate(waves)


def test_bad_or_missing_table_fails(capsys, tmp_path):
    assert check_decoder.main(["--waves", f"{CASES}/waves_garbled.dat"]) == 1
    assert check_decoder.main(["--waves", f"{CASES}/waves_short_line.dat"]) == 1
    assert check_decoder.main(["--waves", str(tmp_path / "decoder.dat")]) == 1
    assert capsys.readouterr().err.count("check_decoder:") == 3
