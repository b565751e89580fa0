# ============================================================================
# test_model_run.py   Decks, stimulus, scheduling and figures of the model bench
# ============================================================================

import math
import sys
from pathlib import Path

import numpy
import pytest

from konvel import model, model_run, waveform

CASES = Path(__file__).parent / "cases"
FAKE_NGSPICE = (sys.executable, str(CASES / "model_fake_ngspice.py"))


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_pin_steps_change_at_cycle_starts():
    text = model_run.pwl_steps([0, 0, 1, 1, 0])
    assert text == "0n {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 40n {1*vdd} 40.2n {0*vdd}"


def test_pins_follow_the_sequence(monkeypatch):
    monkeypatch.setattr(model_run, "SEQUENCE", (("idle", 0, 0), ("write", 1, 1), ("read", 0, 1)))
    lines = model_run.pins(("a0", "cs", "we", "d", "d_other"))
    text = "\n".join(lines)
    assert "Vcs cs_source 0 PWL(0n {0*vdd} 10n {0*vdd} 10.2n {1*vdd})" in text
    assert "Vwe we_source 0 PWL(0n {1*vdd} 20n {1*vdd} 20.2n {0*vdd})" in text
    assert "Va0 a0_source 0 PWL(0n {0*vdd} 10n {0*vdd} 10.2n {1*vdd} 20n {1*vdd} 20.2n {0*vdd})" in text
    assert "Rd_other d_source d_other 15.87" in text
    assert "Rcs cs_source cs 1k" in text


def test_an_unknown_operation_fails(monkeypatch):
    monkeypatch.setattr(model_run, "SEQUENCE", (("idle", 0, 0), ("erase", 0, 0)))
    with pytest.raises(model_run.RunError, match="erase"):
        model_run.pins(("cs",))


def test_thin_keeps_the_corners_of_a_trapezoid():
    time = numpy.linspace(0, 10e-9, 1001)
    volts = numpy.clip(numpy.minimum(time / 1e-9 - 2, 7 - time / 1e-9), 0, 1.2)
    points = model_run.thin(time, volts)
    assert len(points) <= 10
    kept_t, kept_v = zip(*points)
    assert numpy.max(numpy.abs(numpy.interp(time, kept_t, kept_v) - volts)) < 1e-3
    assert points[0][0] == 0 and points[-1][0] == pytest.approx(10e-9)


def test_thin_follows_a_curve():
    time = numpy.linspace(0, 10e-9, 2001)
    volts = 0.6 + 0.6 * numpy.sin(time / 1e-9)
    points = model_run.thin(time, volts)
    kept_t, kept_v = zip(*points)
    assert 20 < len(points) < 2001
    assert numpy.max(numpy.abs(numpy.interp(time, kept_t, kept_v) - volts)) < 1.5e-3


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_flatten_renames_column_nodes_only():
    text = ".ic v(xcolumn.xcell0.q)=0 v(xmacro.xcolumn.xcell1.QB)=0 v(xdriver_other.dq)=0 v(xcolumn_load.bl1)=0"
    assert model_run.flatten(text) == (".ic v(xcolumn.xcell0_q)=0 v(xmacro.xcolumn.xcell1_qb)=0 "
                                       "v(xdriver_other.dq)=0 v(xcolumn_load.bl1)=0")


def test_deck_puts_title_models_and_stimulus_in_order(tmp_path):
    template = "Title of the run\n.include circuits/bitline_wire.spice\nR1 a 0 1k\n.end\n"
    text = model_run.deck(template, "/h/header.spice", "/n/cells.spice", tmp_path, ["Vx x 0 1"], False)
    lines = text.splitlines()
    assert lines[0] == "Title of the run"
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /n/cells.spice"
    assert f".include {(tmp_path / 'circuits/bitline_wire.spice').resolve()}" in lines
    assert lines.index("Vx x 0 1") > lines.index("R1 a 0 1k")
    assert text.count(".end\n") == 1 and lines[-1] == ".end"


def test_deck_without_a_title_fails(tmp_path):
    with pytest.raises(model_run.RunError, match="title"):
        model_run.deck("* no title\nR1 a 0 1k\n", "h", "n", tmp_path, [], False)


def test_long_source_lines_are_continued():
    line = "Vdrive_wr drive_wr 0 PWL(" + " ".join(f"{k}e-10 0.{k % 10}" for k in range(200)) + ")"
    text = model_run.wrap(line, width=100)
    rows = text.splitlines()
    assert all(len(row) <= 100 for row in rows)
    assert all(row.startswith("+ ") for row in rows[1:])
    assert " ".join(row.removeprefix("+ ") for row in rows) == line


def test_every_template_has_a_title_and_its_stimulus_nodes():
    for name, (template, pins, inputs) in model_run.RUNS.items():
        text = Path(template).read_text()
        assert not text.startswith(("*", ".")), template
        for node, _, _ in inputs:
            assert f"i(vdrive_{node})" in text or node.startswith("wl"), (template, node)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

SMALL_RUNS = {
    "first": ("unused", (), ()),
    "second": ("unused", (), ()),
    "third": ("unused", (), (("x", "first", "level"),)),
}


def test_runs_wait_for_their_inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(model_run, "POLL_SECONDS", 0.05)
    seen = []

    def make(name, results):
        seen.append((name, sorted(results)))
        return f"title {name}\n.end\n"
    results = model_run.run_all(tmp_path, make, ngspice=FAKE_NGSPICE, parallel=2, runs=SMALL_RUNS)
    assert sorted(results) == ["first", "second", "third"]
    assert ("third", ["first"]) in seen or ("third", ["first", "second"]) in seen
    assert results["third"]["level"][-1] == pytest.approx(1.2)


@pytest.mark.parametrize("mark", ["* fail", "* garbled"])
def test_a_failed_or_garbled_run_fails_the_bench(tmp_path, monkeypatch, mark):
    monkeypatch.setattr(model_run, "POLL_SECONDS", 0.05)

    def make(name, results):
        return f"title {name}\n{mark if name == 'second' else ''}\n.end\n"
    with pytest.raises(model_run.RunError, match="second"):
        model_run.run_all(tmp_path, make, ngspice=FAKE_NGSPICE, parallel=3, runs=SMALL_RUNS)


def test_a_run_whose_input_run_is_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_run, "POLL_SECONDS", 0.05)
    runs = {"third": SMALL_RUNS["third"]}
    with pytest.raises(model_run.RunError, match="third cannot start"):
        model_run.run_all(tmp_path, lambda name, results: "title\n.end\n", ngspice=FAKE_NGSPICE, runs=runs)


def test_a_missing_simulator_output_fails(tmp_path):
    where = tmp_path / "first"
    where.mkdir()
    (where / "ngspice.log").write_text("Note: done\n")
    with pytest.raises(model_run.RunError, match="cannot read"):
        model_run.finish("first", tmp_path, 0)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def blocks(f=25.0, i=40.0, s=14.0, b=97.0, p=25.0):
    values = {"er_same_fj": f, "er_changed_fj": f + i, "con_same_fj": s, "con_changed_fj": s + b,
              "er_changed_after_idle_fj": f + i + p, "er_turn_fj": 90.0, "con_turn_fj": 0.0,
              "er_same_phase_fj": 10.0, "er_changed_phase_fj": 12.0, "con_same_phase_fj": 1.0,
              "con_changed_phase_fj": 1.0}
    return values


def test_figures_follow_the_equations():
    out = model_run.figures_of(blocks(), {"transistor_fj": 60.0})
    assert out["ratio_a50"] == pytest.approx((25 + 20) / (14 + 48.5))
    assert out["agreement_pct"] == pytest.approx(100 * 5 / 60)
    assert (out["f_fj"], out["i_fj"], out["s_fj"], out["b_fj"], out["p_fj"]) == pytest.approx((25, 40, 14, 97, 25))
    assert out["crossover"] == pytest.approx(11 / 57)
    assert out["ratio_after_idle_a50"] == pytest.approx(70 / 62.5)
    assert out["break_even_burst"] == 2
    assert out["burst_1_er_fj"] == pytest.approx(70.0)
    assert out["burst_64_er_fj"] == pytest.approx(45 + 25 / 64)
    # phase 11 fJ of 45 through the generator, supplies 34
    assert out["system_er_a50_fj"] == pytest.approx(11 / 0.8 + 34)


def test_no_break_even_prints_a_sentence():
    out = model_run.figures_of(blocks(f=60.0, i=80.0), {"transistor_fj": 140.0})
    assert out["break_even_burst"] is None
    lines = model_run.report(out, {**blocks(f=60.0, i=80.0), **report_extras()}, {"transistor_fj": 140.0})
    sentence = [line for line in lines if "break-even" in line]
    assert len(sentence) == 1 and "=" not in sentence[0]
    assert not any(line.startswith("break_even_burst") for line in lines)


def report_extras():
    extras = {name: 1.0 for name in ("er_bl_t95_ns", "er_wl_t95_ns", "er_pl_t95_ns", "con_bl_t95_ns",
                                     "con_wl_t95_ns", "con_pl_t95_ns", "bl_diff_nominal_mv")}
    for side in ("er", "con"):
        for block in ("column", "row", "address"):
            extras[f"{side}_changed_{block}_fj"] = 1.0
    return extras


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(model_run.RunError, match="ratio_a50"):
        model_run.check({"ratio_a50": math.nan})
    model_run.check({"break_even_burst": None, "f_fj": 1.0})


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_run.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_inputs_repeat_another_runs_waveform_through_their_track():
    time = numpy.linspace(0, 10e-9, 1001)
    volts = numpy.clip(time / 1e-9 - 2, 0, 1.2)
    source = waveform.Waveforms(time, {"wave_wr": volts, "wave_wl0": volts}, "synthetic macro")
    lines = model_run.drives((("wr", "macro", "wave_wr"), ("wl0", "macro", "wave_wl0")), {"macro": source})
    assert "Rdrive_wr drive_wr wr 31.25" in lines
    assert "Rdrive_wl0 drive_wl0 wl0 25.0" in lines
    pwl = next(line for line in lines if line.startswith("Vdrive_wr "))
    values = [float(word) for word in pwl[pwl.index("(") + 1:-1].split()]
    assert values[0::2][0] == 0 and values[0::2][-1] == pytest.approx(10e-9)
    assert numpy.interp(2.6e-9, values[0::2], values[1::2]) == pytest.approx(0.6, abs=1e-3)


def test_an_input_too_busy_to_copy_fails():
    time = numpy.linspace(0, 10e-9, 20001)
    noise = numpy.random.default_rng(7).uniform(0, 1.2, time.size)
    source = waveform.Waveforms(time, {"wave_wr": noise}, "synthetic macro")
    with pytest.raises(model_run.RunError, match="PWL points"):
        model_run.drives((("wr", "macro", "wave_wr"),), {"macro": source})


# ----------------------------------------------------------------------------
# Read spreads
# ----------------------------------------------------------------------------

MISMATCH = CASES / "model_mismatch"


def header(section="mos_tt"):
    return (f"* tt\n.lib {MISMATCH / 'cornerMOS.lib'} {section}\n.lib {MISMATCH / 'cornerDIO.lib'} dio_tt\n"
            ".option seed=1 \n.temp 27\n.param vdd=1.2\n")


def test_mismatch_header_takes_the_twin_sections_and_the_seed():
    text = model_run.mismatch_header(header(), 5)
    assert "cornerMOS.lib mos_tt_mismatch" in text
    assert text.count("mos_tt_mismatch") == 1 and "dio_tt_mismatch" not in text
    assert "dio_tt\n" in text
    assert ".option seed=5\n" in text and "seed=1" not in text
    assert ".param vdd=1.2" in text


def test_mismatch_header_without_a_twin_or_a_seed_fails():
    with pytest.raises(model_run.RunError, match="no section mos_ss_mismatch"):
        model_run.mismatch_header(header("mos_ss"), 2)
    with pytest.raises(model_run.RunError, match="no seed"):
        model_run.mismatch_header(header().replace(".option seed=1 \n", ""), 2)
    with pytest.raises(model_run.RunError, match="no model section"):
        model_run.mismatch_header("* tt\n.option seed=1\n", 2)


def test_read_spread_known_answer_in_either_order():
    offsets, differentials = [-10.0, 10.0, 0.0], [990.0, 1010.0, 1000.0]
    first = model_run.read_spread(offsets, differentials)
    second = model_run.read_spread(offsets[::-1], differentials[::-1])
    assert first == second
    assert first["offset_sigma_mv"] == pytest.approx(10.0)
    assert first["bl_diff_mean_mv"] == pytest.approx(1000.0)
    assert first["bl_diff_sigma_mv"] == pytest.approx(10.0)
    # z = 1000 / (10 sqrt 2) = 70.7
    assert first["read_error_log10"] == pytest.approx(
        (-70.71 ** 2 / 2 - math.log(70.71 * math.sqrt(2 * math.pi))) / math.log(10), abs=0.05)
    wider = model_run.read_spread([-20.0, 20.0, 0.0], differentials)
    assert wider["read_error_log10"] > first["read_error_log10"]


def test_read_spread_with_unequal_or_too_few_samples_fails():
    with pytest.raises(model_run.RunError):
        model_run.read_spread([1.0, 2.0], [1000.0])
    with pytest.raises(model.ModelError):
        model_run.read_spread([1.0], [1000.0])


def test_read_sample_without_its_table_fails(tmp_path):
    (tmp_path / "sa_offset_1").mkdir()
    (tmp_path / "sa_offset_1" / "ngspice.log").write_text("Note: done\n")
    with pytest.raises(model_run.RunError, match="cannot read"):
        model_run.read_figures("sa_offset_1", tmp_path, 0)
    with pytest.raises(model_run.RunError, match="exit 1"):
        model_run.read_figures("sa_offset_1", tmp_path, 1)
