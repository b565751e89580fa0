# ============================================================================
# test_crossings.py   Crossed corners: configuration, runs and report
# ============================================================================

import stat
import tomllib

import pytest

from konvel import crossings

CASES = "tests/cases"
LIMITS = f"{CASES}/crossings_limits.toml"


@pytest.fixture(scope="module")
def limits():
    return crossings.read_toml(LIMITS)


@pytest.fixture(scope="module")
def config():
    return crossings.read_toml(f"{CASES}/crossings_config.toml")


@pytest.fixture(scope="module")
def points(limits):
    return crossings.crossings_of(limits["corner"])


# Crossings
def test_crossings_take_the_ends_of_the_corners(points):
    assert len(points) == 18
    names = [point.name for point in points]
    assert len(set(names)) == 18
    slow_hot_low = points[names.index("ss_100c_lo")]
    assert (slow_hot_low.vdd, slow_hot_low.vddh, slow_hot_low.temp, slow_hot_low.passives) == (1.0, 2.0, 100.0, "wcs")
    fast_cold_split = points[names.index("ff_-10c_hi_hlo")]
    assert (fast_cold_split.vdd, fast_cold_split.vddh, fast_cold_split.passives) == (1.4, 2.0, "bcs")
    mixed = points[names.index("ss_-10c_lo_hhi")]
    assert (mixed.vdd, mixed.vddh) == (1.0, 2.6)
    crossed = [point for point in points if crossings.PASSIVES[point.process] != point.passives]
    assert sorted((point.process, point.passives, point.vdd, point.temp) for point in crossed) == [
        ("ff", "wcs", 1.4, 100.0), ("ss", "bcs", 1.0, -10.0)]


def test_corners_without_supplies_fail():
    with pytest.raises(crossings.CrossingError, match="lacks vdd"):
        crossings.crossings_of([{"name": "slow", "temp": 0, "params": {"vddh": 2.0}}])
    with pytest.raises(crossings.CrossingError, match="no corners"):
        crossings.crossings_of([])


# Configuration
def test_rows_on_the_benches_and_nominal_copies_of_sampled_rows(limits, config, points):
    rows = crossings.crossed_rows(limits, config, ["alpha", "beta"], points)
    names = [row["name"] for row in rows]
    assert names == ["errors", "offset_crossed"]
    copy = rows[1]
    assert copy["max"] == 45 and copy["figure"] == "alpha.offset_mv"
    assert "samples" not in copy and "statistic" not in copy
    assert copy["corners"] == [point.name for point in points]
    assert crossings.crossed_rows(limits, config, ["beta"], points) == [rows[0]]


def test_written_configuration_reads_back(limits, config, points):
    benches = crossings.benches_of(config, ["alpha", "beta"])
    rows = crossings.crossed_rows(limits, config, ["alpha", "beta"], points)
    table = tomllib.loads(crossings.crossing_config(LIMITS, config, points, benches, rows))
    assert table["include"] == LIMITS
    assert [corner["name"] for corner in table["corner"]] == [point.name for point in points]
    last = table["corner"][-1]
    assert (last["process"], last["res"], last["cap"], last["hbt"], last["params"]["vddh"]) == ("ss", "bcs", "bcs", "bcs", 2.0)
    assert table["bench"][0]["as_printed"] == ["offset_mv"]
    assert table["bench"][1] == {"name": "beta", "deck": "tests/cases/crossings_beta.sp", "minutes": 5}
    assert [row["name"] for row in table["spec"]] == ["errors", "offset_crossed"]
    assert table["library"]["schematic"] == "circuits/{cell}.spice"
    assert "cell" not in table


def test_drawn_cells_come_along(limits, config, points):
    config = dict(config, cell=[{"name": "slice", "layout": "build/slice.gds", "schematic": "slice.spice"}])
    table = tomllib.loads(crossings.crossing_config(LIMITS, config, points, [], []))
    assert table["cell"] == [{"name": "slice", "layout": "build/slice.gds", "schematic": "slice.spice"}]


def test_unknown_bench_is_refused(config):
    with pytest.raises(crossings.CrossingError, match="no bench 'gamma'"):
        crossings.benches_of(config, ["alpha", "gamma"])


@pytest.mark.parametrize("name, words", [
    ("crossings_missing.toml", "cannot read"),
    ("crossings_garbled.toml", "not valid TOML"),
])
def test_bad_configuration_fails(name, words):
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.read_toml(f"{CASES}/{name}")


def test_row_without_figure_fails(limits, points):
    config = crossings.read_toml(f"{CASES}/crossings_no_figure.toml")
    with pytest.raises(crossings.CrossingError, match="not BENCH.NAME"):
        crossings.crossed_rows(limits, config, ["alpha"], points)


# Runs
def fake_signoff(tmp_path, body):
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_run_keeps_the_output_and_exit(tmp_path, points):
    point = points[0]
    tool = fake_signoff(tmp_path, f"echo 'alpha {point.name}: margin_mv=60'\n"
                                  f"echo 'row margin, missed on the schematic: 60 mV (at least 120) at {point.name}'\n"
                                  "exit 1\n")
    run = crossings.run_one("x.toml", "alpha", point, tmp_path, signoff=tool)
    assert run.code == 1
    assert run.output.splitlines() == [f"alpha {point.name}: margin_mv=60",
                                       f"row margin, missed on the schematic: 60 mV (at least 120) at {point.name}"]


def test_silent_run_says_so(tmp_path, points):
    run = crossings.run_one("x.toml", "alpha", points[0], tmp_path, signoff=fake_signoff(tmp_path, "exit 2\n"))
    assert run.code == 2 and "printed nothing (exit 2)" in run.output


# Tools and kit
def test_missing_kit_fails(limits, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(crossings.shutil, "which", lambda tool: "/bin/" + tool)
    with pytest.raises(crossings.CrossingError, match="'nokit' is not under"):
        crossings.preflight(limits, [])


def test_missing_tool_fails(limits, monkeypatch):
    monkeypatch.setattr(crossings.shutil, "which", lambda tool: None if tool == "ngspice" else "/bin/" + tool)
    with pytest.raises(crossings.CrossingError, match="ngspice is not on the PATH"):
        crossings.preflight(limits, [])


def test_missing_deck_fails(limits, config, monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(crossings.shutil, "which", lambda tool: "/bin/" + tool)
    with pytest.raises(crossings.CrossingError, match="no deck tests/cases/crossings_alpha.sp"):
        crossings.preflight(limits, crossings.benches_of(config, ["alpha"]))


def test_command_stops_on_missing_signoff(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(crossings.shutil, "which", lambda tool: None if tool == "signoff" else "/bin/" + tool)
    assert crossings.main(["--out", str(tmp_path / "out"), "--doc", str(tmp_path / "doc.rst")]) == 1
    assert "signoff is not on the PATH" in capsys.readouterr().err
    assert not (tmp_path / "doc.rst").exists()


# Report
def test_report_copies_each_run_and_lists_the_failed(limits, config, points):
    rows = crossings.crossed_rows(limits, config, ["alpha", "beta"], points)
    good = crossings.Run("read_margin", points[0], 0, "read_margin ss_-10c_lo: bl_diff_mv=900")
    low = crossings.Run("bl_driver", points[1], 1, "bl_driver x: r1_errors=2\nrow errors, missed: 2 (at most 0)")
    text = crossings.report([good, low], points, "build/crossings/crossings.toml", rows)
    assert text.splitlines()[3].startswith(".. Generated by konvel/crossings.py")
    assert "2 runs, 1 ended with exit status 0 and 1 did not." in text
    failed = text[text.index("did not end with exit status 0"):text.index("The rows judged")]
    assert "bl_driver" in failed and "read_margin" not in failed
    assert "    row errors, missed: 2 (at most 0)" in text
    assert "offset_crossed  alpha.offset_mv  at most 45 mV" in text
    section = text[text.index("3.8 read_margin"):]
    assert "    read_margin ss_-10c_lo: bl_diff_mv=900" in section
