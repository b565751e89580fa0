# ============================================================================
# test_check_figures.py   Shared waveform measurements on known signals
# ============================================================================

import numpy
import pytest

from konvel import figures, waveform

NS = 1e-9


def ramp_table(values_at, stop_ns=10.0, step_ns=0.01):
    time = numpy.linspace(0, stop_ns, round(stop_ns / step_ns) + 1) / 1e9
    return waveform.Waveforms(time, {name: function(time / NS) for name, function in values_at.items()}, "known")


def edge(start_ns, width_ns, rising=True):
    def function(time_ns):
        level = numpy.clip((time_ns - start_ns) / width_ns, 0, 1)
        return level if rising else 1 - level
    return function


def test_ns_ends_exactly_where_ngspice_writes_the_stop():
    assert figures.ns(120) == float("1.20000000e-07")
    assert figures.ns(9.25) == pytest.approx(9.25e-9, rel=1e-15)


def test_minimum_and_maximum_take_the_window():
    waves = ramp_table({"a": lambda t: numpy.sin(2 * numpy.pi * t / 10)})
    assert figures.minimum(waves, "a", 0, 10 * NS) == pytest.approx(-1, abs=1e-4)
    assert figures.minimum(waves, "a", 0, 5 * NS) == pytest.approx(0, abs=1e-9)
    assert figures.maximum(waves, "a", 5 * NS, 10 * NS) == pytest.approx(0, abs=1e-9)


def test_integral_and_average_of_a_known_current():
    # 1 mA for 4 ns of a 10 ns window is 4 pC, 0.4 mA on average
    waves = ramp_table({"i": lambda t: numpy.where((t >= 3) & (t <= 7), 1e-3, 0.0)})
    assert figures.integral(waves, "i", 0, 10 * NS) == pytest.approx(4e-12, rel=5e-3)
    assert figures.average(waves, "i", 0, 10 * NS) == pytest.approx(0.4e-3, rel=5e-3)
    assert figures.integral(waves, "i", 5 * NS, 10 * NS) == pytest.approx(2e-12, rel=5e-3)


def test_crossing_interpolates_and_tells_edges_apart():
    # rises through 0.5 at 2.5 ns, falls through it at 6.5 ns
    waves = ramp_table({"a": lambda t: edge(2, 1)(t) * edge(6, 1, rising=False)(t)})
    assert figures.crossing(waves, "a", 0.5, 0, 10 * NS, "rise") == pytest.approx(2.5 * NS, abs=1e-15)
    assert figures.crossing(waves, "a", 0.5, 0, 10 * NS, "fall") == pytest.approx(6.5 * NS, abs=1e-15)
    assert figures.crossing(waves, "a", 0.25, 0, 10 * NS, "rise") == pytest.approx(2.25 * NS, abs=1e-15)


def test_crossing_between_samples_is_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * NS
    waves = waveform.Waveforms(time, {"a": numpy.array([0.0, 0.0, 1.0, 1.0])})
    assert figures.crossing(waves, "a", 0.3, 0, 3 * NS, "rise") == pytest.approx(1.3 * NS, abs=1e-18)


def test_missing_crossing_fails():
    waves = ramp_table({"a": edge(2, 1)})
    with pytest.raises(figures.NoCrossing, match="fall"):
        figures.crossing(waves, "a", 0.5, 0, 10 * NS, "fall")
    with pytest.raises(ValueError):
        figures.crossing(waves, "a", 0.5, 0, 10 * NS, "up")


def test_time_between_levels_of_a_rising_and_a_falling_edge():
    # a 1 ns edge spends 0.8 ns between 10 and 90 percent, a 2 ns edge 1.6 ns
    waves = ramp_table({"fast": edge(2, 1), "slow": edge(2, 2, rising=False)})
    assert figures.time_between(waves, "fast", 0.1, 0.9, 0, 10 * NS) == pytest.approx(0.8 * NS, rel=1e-9)
    assert figures.time_between(waves, "slow", 0.1, 0.9, 0, 10 * NS) == pytest.approx(1.6 * NS, rel=1e-9)
    assert figures.time_between(waves, "fast", 0.1, 0.9, 5 * NS, 10 * NS) == 0


def test_windows_outside_the_run_fail():
    waves = ramp_table({"a": edge(2, 1)})
    for measure in (figures.minimum, figures.integral, figures.average):
        with pytest.raises(waveform.WaveformError, match="outside"):
            measure(waves, "a", 5 * NS, 11 * NS)


def test_report_fails_on_a_missing_table(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.report("known", lambda waves: {}, "none.dat", []) == 1
    assert "none.dat" in capsys.readouterr().err


def test_report_fails_without_a_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.report("known", lambda waves: {}, "none.dat", []) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_report_refuses_a_figure_that_is_not_a_number(tmp_path, capsys):
    table = tmp_path / "known.dat"
    table.write_text("time a\n0 0\n1e-9 1\n")
    assert figures.report("known", lambda waves: {"ratio": 1.0, "swing": float("nan")}, "known.dat",
                          ["--waves", str(table)]) == 1
    assert "swing" in capsys.readouterr().err
    assert figures.report("known", lambda waves: {"ratio": 1.0}, "known.dat", ["--waves", str(table)]) == 0
    assert capsys.readouterr().out == "ratio = 1\n"
