# ============================================================================
# test_crossings.py   Crossed corners: parsing, judging and runs
# ============================================================================

import stat
import tomllib

import pytest

from konvel import crossings

CASES = "tests/cases"


@pytest.fixture(scope="module")
def config():
    return crossings.load_config(f"{CASES}/crossings_config.toml")


def case(name):
    with open(f"{CASES}/{name}") as stream:
        return stream.read()


# Configuration
def test_included_rows_are_read(config):
    rows = crossings.rows_of(config)
    assert sorted(rows) == ["alpha", "beta"]
    (margin,) = rows["alpha"]
    assert (margin.figure, margin.low, margin.high, margin.unit) == ("margin_mv", 120.0, None, "mV")
    assert sorted((row.name, row.high) for row in rows["beta"]) == [("errors", 0.0), ("peak", 3.3)]


def test_crossings_take_the_ends_of_the_corners(config):
    points = crossings.crossings_of(config)
    assert len(points) == 18
    names = [point.name for point in points]
    assert len(set(names)) == 18
    slow_hot_low = points[names.index("ss_100c_lo")]
    assert (slow_hot_low.vdd, slow_hot_low.vddh, slow_hot_low.temp, slow_hot_low.passives) == (1.0, 2.0, 100.0, "wcs")
    fast_cold_split = points[names.index("ff_-10c_hi_hlo")]
    assert (fast_cold_split.vdd, fast_cold_split.vddh, fast_cold_split.passives) == (1.4, 2.0, "bcs")
    mixed = points[names.index("ss_-10c_lo_hhi")]
    assert (mixed.vdd, mixed.vddh) == (1.0, 2.6)
    assert {(point.process, point.passives) for point in points} == {("ss", "wcs"), ("ff", "bcs"), ("ff", "wcs"), ("ss", "bcs")}
    crossed = [point for point in points if crossings.PASSIVES[point.process] != point.passives]
    assert sorted((point.process, point.passives, point.vdd, point.temp) for point in crossed) == [
        ("ff", "wcs", 1.4, 100.0), ("ss", "bcs", 1.0, -10.0)]


def test_written_configuration_reads_back(config):
    points = crossings.crossings_of(config)
    benches = crossings.benches_of(config, ["alpha", "beta"])
    table = tomllib.loads(crossings.crossing_config(config, points, benches))
    assert table["kind"] == "models" and table["kit"] == "nokit"
    assert "spec" not in table and "include" not in table
    assert [corner["name"] for corner in table["corner"]] == [point.name for point in points]
    last = table["corner"][-1]
    assert (last["process"], last["res"], last["cap"], last["hbt"], last["params"]["vddh"]) == ("ss", "bcs", "bcs", "bcs", 2.0)
    assert table["bench"][1] == {"name": "beta", "deck": "tests/cases/crossings_beta.sp", "minutes": 5}
    assert table["library"]["schematic"] == "circuits/{cell}.spice"


def test_unknown_bench_is_refused(config):
    with pytest.raises(crossings.CrossingError, match="no bench 'gamma'"):
        crossings.benches_of(config, ["alpha", "gamma"])


@pytest.mark.parametrize("name, words", [
    ("crossings_missing.toml", "cannot read"),
    ("crossings_garbled.toml", "not valid TOML"),
])
def test_bad_configuration_fails(name, words):
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.load_config(f"{CASES}/{name}")


def test_row_without_figure_fails():
    with pytest.raises(crossings.CrossingError, match="not BENCH.NAME"):
        crossings.rows_of(crossings.load_config(f"{CASES}/crossings_no_figure.toml"))


# Parsing
def test_summary_line_is_read():
    figures = crossings.parse_summary(case("crossings_sim_ok.txt"), "alpha", "ss_0c_lo")
    assert figures == {"margin_mv": (963.2,), "restore_mv": (-0.025,), "t_s": (1.5e-9,), "label": None}


def test_range_gives_both_ends():
    figures = crossings.parse_summary(case("crossings_sim_range.txt"), "beta", "ff_85c_hi")
    assert figures["peak_v"] == (2.8475, 3.41)
    assert figures["errors"] == (0.0,)


@pytest.mark.parametrize("text, words", [
    (case("crossings_sim_garbled.txt"), "not a number"),
    (case("crossings_sim_crash.txt"), "cannot read"),
    ("", "no line of figures"),
    (case("crossings_sim_ok.txt") * 2, "more than one"),
    ("alpha ss_0c_lo: margin_mv=nan", "not a number"),
    ("alpha ss_0c_lo: margin_mv=1, margin_mv=2", "printed twice"),
])
def test_garbled_or_missing_summary_fails(text, words):
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.parse_summary(text, "alpha", "ss_0c_lo")


def test_cut_summary_is_read_up_to_its_cut():
    figures = crossings.parse_summary("alpha c: a_v=1, b_v=2..3 and 25 more\n", "alpha", "c")
    assert figures == {"a_v": (1.0,), "b_v": (2.0, 3.0)}


LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
bl_top              =  1.077865e+00
bl_max              =  1.077890e+00 at=  1.350000e-08
e_phase             =  2.39508e-14 from=  1.50000e-08 to=  2.50000e-08
bl_top              =  -3.567080e-08
changed_fj = 61.2466
label = none
"""


def test_log_figures_known_answers():
    figures = crossings.parse_log(LOG)
    assert figures == {"bl_top": (-3.56708e-08, 1.077865), "bl_max": (1.07789,), "e_phase": (2.39508e-14,),
                       "changed_fj": (61.2466,)}


@pytest.mark.parametrize("text, words", [
    ("", "no figure"),
    ("Doing analysis at TEMP = 27\n", "no figure"),
    ("margin_mv = nan\n", "not a number"),
])
def test_log_without_figures_fails(text, words):
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.parse_log(text)


def test_summary_and_log_must_agree():
    line = "beta c: bl_top=-3.5671e-08..1.0779, changed_fj=61.247, label=none"
    figures = crossings.figures_of_run(line, LOG, "beta", "c")
    assert figures["changed_fj"] == (61.2466,) and figures["label"] is None and "e_phase" in figures
    with pytest.raises(crossings.CrossingError, match="changed_fj reads"):
        crossings.figures_of_run("beta c: changed_fj=122.49", LOG, "beta", "c")
    with pytest.raises(crossings.CrossingError, match="not in the log"):
        crossings.figures_of_run("beta c: other_v=1", LOG, "beta", "c")


def test_summary_of_another_corner_is_not_taken():
    with pytest.raises(crossings.CrossingError, match="no line"):
        crossings.parse_summary(case("crossings_sim_ok.txt"), "alpha", "ss_85c_lo")


# Judging
LOWER = crossings.Row("margin", "alpha", "margin_mv", low=120.0, unit="mV")
UPPER = crossings.Row("peak", "beta", "peak_v", high=3.3, unit="V")
BOTH = crossings.Row("window", "beta", "edge_ns", low=1.0, high=2.0)


def test_known_answers():
    assert crossings.judge(LOWER, (963.2,)).met
    assert not crossings.judge(LOWER, (119.9,)).met
    assert crossings.judge(LOWER, (120.0,)).met
    assert crossings.judge(UPPER, (2.85,)).met
    assert not crossings.judge(UPPER, (3.31,)).met
    assert not crossings.judge(UPPER, (6.6,)).met and crossings.judge(UPPER, (1.65,)).met


@pytest.mark.parametrize("values", [(60.0, 963.2), (963.2, 60.0)])
def test_lower_limit_takes_the_least_in_either_order(values):
    verdict = crossings.judge(LOWER, values)
    assert verdict.worst == 60.0 and not verdict.met


@pytest.mark.parametrize("values", [(2.8, 3.41), (3.41, 2.8)])
def test_upper_limit_takes_the_greatest_in_either_order(values):
    verdict = crossings.judge(UPPER, values)
    assert verdict.worst == 3.41 and not verdict.met


@pytest.mark.parametrize("values, worst, met", [
    ((1.5, 2.5), 2.5, False), ((2.5, 1.5), 2.5, False),
    ((0.5, 1.5), 0.5, False), ((1.5, 0.5), 0.5, False),
    ((1.2, 1.8), 1.2, True),
])
def test_window_row_takes_the_side_that_fails(values, worst, met):
    verdict = crossings.judge(BOTH, values)
    assert (verdict.worst, verdict.met) == (worst, met)


def test_missing_figure_is_listed_and_text_is_no_value(config):
    rows = crossings.rows_of(config)
    point = crossings.crossings_of(config)[0]
    result = crossings.assess(crossings.Result("beta", point, figures={"peak_v": (2.9,), "errors": None}), rows)
    assert result.missing == ["errors"]
    assert [verdict.row.name for verdict in result.verdicts] == ["peak"]
    assert not result.missed


def test_figure_printed_at_one_crossing_only(config):
    first, second = crossings.crossings_of(config)[:2]
    runs = [crossings.Result("alpha", first, figures={"margin_mv": (900.0,), "restore_mv": (1.0,)}),
            crossings.Result("alpha", second, figures={"margin_mv": (800.0,)})]
    gaps = crossings.consistent(runs)
    assert [(run.crossing.name, name) for run, name in gaps] == [(second.name, "restore_mv")]


# Runs
def fake_signoff(tmp_path, body):
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_run_reads_figures(tmp_path, config):
    point = crossings.crossings_of(config)[0]
    log = f"${{11}}/spec/alpha/{point.name}"
    tool = fake_signoff(tmp_path, f"mkdir -p {log}\nprintf 'margin_mv = 150\\nrestore_mv = 2\\nextra_v = 3\\n' > {log}/run.log\n"
                                  f"echo 'alpha {point.name}: margin_mv=150, restore_mv=2 and 1 more'\n")
    result = crossings.run_one("x.toml", "alpha", point, tmp_path, 1, signoff=tool)
    assert result.crash is None
    assert result.figures == {"margin_mv": (150.0,), "restore_mv": (2.0,), "extra_v": (3.0,)}
    assert (tmp_path / "runs" / "alpha" / point.name / "sim.log").is_file()


def test_run_without_log_is_a_crash(tmp_path, config):
    point = crossings.crossings_of(config)[0]
    tool = fake_signoff(tmp_path, f"echo 'alpha {point.name}: margin_mv=150'\n")
    result = crossings.run_one("x.toml", "alpha", point, tmp_path, 1, signoff=tool)
    assert result.figures is None and "run.log: cannot read" in result.crash


def test_run_that_fails_is_a_crash(tmp_path, config):
    point = crossings.crossings_of(config)[0]
    tool = fake_signoff(tmp_path, f"echo 'alpha {point.name}: ngspice: Error: no such model'\nexit 1\n")
    result = crossings.run_one("x.toml", "alpha", point, tmp_path, 1, signoff=tool)
    assert result.figures is None and "no such model" in result.crash


def test_run_with_garbled_output_is_a_crash(tmp_path, config):
    point = crossings.crossings_of(config)[0]
    tool = fake_signoff(tmp_path, "echo 'nothing useful'\n")
    result = crossings.run_one("x.toml", "alpha", point, tmp_path, 1, signoff=tool)
    assert result.figures is None and "no line of figures" in result.crash


# Tools and kit
def test_missing_kit_fails(config, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(crossings.shutil, "which", lambda tool: "/bin/" + tool)
    with pytest.raises(crossings.CrossingError, match="'nokit' is not under"):
        crossings.preflight(config, [])


def test_missing_tool_fails(config, monkeypatch):
    monkeypatch.setattr(crossings.shutil, "which", lambda tool: None if tool == "ngspice" else "/bin/" + tool)
    with pytest.raises(crossings.CrossingError, match="ngspice is not on the PATH"):
        crossings.preflight(config, [])


def test_missing_deck_fails(config, monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(crossings.shutil, "which", lambda tool: "/bin/" + tool)
    with pytest.raises(crossings.CrossingError, match="no deck tests/cases/crossings_alpha.sp"):
        crossings.preflight(config, crossings.benches_of(config, ["alpha"]))


def test_command_stops_on_missing_signoff(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(crossings.shutil, "which", lambda tool: None if tool == "signoff" else "/bin/" + tool)
    assert crossings.main(["--out", str(tmp_path / "out"), "--doc", str(tmp_path / "doc.rst")]) == 1
    assert "signoff is not on the PATH" in capsys.readouterr().err
    assert not (tmp_path / "doc.rst").exists()


# Report
def test_report_lists_every_failure(config):
    rows = crossings.rows_of(config)
    points = crossings.crossings_of(config)
    good = crossings.assess(crossings.Result("read_margin", points[0], figures={"bl_diff_mv": (900.0,)}), rows)
    low = crossings.assess(crossings.Result("alpha", points[1], figures={"margin_mv": (60.0, 900.0)}), rows)
    broken = crossings.Result("beta", points[2], crash="ngspice: Error: no such model")
    text = crossings.report([good, low, broken], points, [], "tests/cases/crossings_config.toml", rows)
    assert text.splitlines()[3].startswith(".. Generated by konvel/crossings.py")
    assert "schematic" in text
    assert "row margin" in text and "60 against at least 120 mV" in text
    assert "ngspice: Error: no such model" in text
    assert "3 runs, 1 crashed, 1 missed a row" in text
    section = text[text.index("3.8 read_margin"):]
    assert "No row uses a figure" in section
    assert [line.split() for line in section.splitlines() if line.startswith(("state", "bl_diff_mv"))] == [
        ["state", "ran"], ["bl_diff_mv", "900"]]
