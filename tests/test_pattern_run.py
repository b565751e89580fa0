# ============================================================================
# test_pattern_run.py   Pattern parts: decks, runs and failures
# ============================================================================

import stat
from pathlib import Path

import numpy
import pytest

from konvel import pattern, pattern_run
from synthetic import macro

TEMPLATE = """Konvel pattern
.include circuits/konvel.spice
.lib /abs/models.lib tt
Vvdd vdd 0 {vdd}
.control
run
.endc
.end
"""


@pytest.fixture(scope="module")
def parts():
    return pattern.load("benches/pattern.toml").parts


def test_deck_of_a_part(parts, tmp_path):
    text = pattern_run.deck(parts[2], TEMPLATE, "/run/header.spice", "/run/cells.spice", "benches/pattern_stimulus.sp", tmp_path)
    lines = text.splitlines()
    assert lines[0] == "Konvel pattern: walking_one"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {tmp_path.resolve()}/circuits/konvel.spice" in lines
    assert ".lib /abs/models.lib tt" in lines
    assert lines[-2] == f".lib {Path('benches/pattern_stimulus.sp').resolve()} walking_one"
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert lines.index(".endc") < lines.index(lines[-2])


def test_template_without_title_fails(parts):
    with pytest.raises(pattern_run.RunError, match="title"):
        pattern_run.deck(parts[0], ".include circuits/konvel.spice\n.end\n", "h", "n", "s", ".")


def test_committed_template_and_stimulus_make_decks(parts):
    template = Path(pattern_run.TEMPLATE).read_text()
    pattern_run.current_stimulus(pattern.load(pattern_run.DEFINITION), pattern_run.STIMULUS)
    for part in parts:
        text = pattern_run.deck(part, template, "h", "n", pattern_run.STIMULUS, ".")
        assert text.count("xmacro ") == 1 and f" {part.name}\n.end" in text


def test_stale_stimulus_fails(tmp_path):
    stale = tmp_path / "stimulus.sp"
    stale.write_text(Path(pattern_run.STIMULUS).read_text().replace("36 cycles", "35 cycles", 1))
    with pytest.raises(pattern_run.RunError, match="make stimulus"):
        pattern_run.current_stimulus(pattern.load(pattern_run.DEFINITION), stale)


@pytest.mark.parametrize("log, found", [
    ("Circuit: x\nError: unknown subckt: x1 a b c\n", "Error: unknown subckt: x1 a b c"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", "doAnalyses: TRAN:  Timestep too small; time = 1e-07"),
    ("tran simulation(s) aborted\n", "tran simulation(s) aborted"),
    ("Warning: Model issue\nNote: No compatibility mode selected!\nNo. of Data Rows : 7000\n", None),
])
def test_errors_in_logs(log, found):
    assert pattern_run.failure(log) == found


def write_waves(part, folder):
    waves = macro(part, step_ns=0.1)
    names = list(waves.columns)
    folder.mkdir(parents=True, exist_ok=True)
    numpy.savetxt(folder / "pattern.dat", numpy.column_stack([waves.time, *[waves.columns[n] for n in names]]),
                  header=" ".join(["time", *names]), comments="")
    (folder / "ngspice.log").write_text("No. of Data Rows : 100\n")


def test_evaluate_every_part(parts, tmp_path):
    for part in parts:
        write_waves(part, tmp_path / part.name)
    results = pattern_run.evaluate(parts, tmp_path, {part.name: 0 for part in parts})
    assert [results[part.name]["reads"] for part in parts] == [16, 16, 16]


@pytest.mark.parametrize("codes, log, words", [
    ({"walking_one": None}, "", "walking_one: not run"),
    ({"walking_one": 1}, "Error: no such model\n", "exit 1: Error: no such model"),
    ({"walking_one": 0}, "doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
])
def test_failed_part_fails(parts, tmp_path, codes, log, words):
    for part in parts:
        write_waves(part, tmp_path / part.name)
    (tmp_path / "walking_one" / "ngspice.log").write_text(log)
    codes = {**{part.name: 0 for part in parts}, **codes}
    with pytest.raises(pattern_run.RunError, match=words):
        pattern_run.evaluate(parts, tmp_path, codes)


def test_missing_waves_fail(parts, tmp_path):
    for part in parts:
        write_waves(part, tmp_path / part.name)
    (tmp_path / "checkerboard" / "pattern.dat").unlink()
    with pytest.raises(pattern_run.RunError, match="checkerboard: .*cannot read"):
        pattern_run.evaluate(parts, tmp_path, {part.name: 0 for part in parts})


def fake_ngspice(tmp_path, body):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_parts_run_side_by_side_and_report(parts, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pattern_run, "POLL_SECONDS", 0.05)
    tool = fake_ngspice(tmp_path, "test -f pattern.sp && echo done\n")
    decks = {part.name: f"deck {part.name}\n" for part in parts}
    codes, elapsed = pattern_run.run(parts, tmp_path / "run", decks, ngspice=tool)
    assert codes == {part.name: 0 for part in parts}
    assert (tmp_path / "run" / "walking_one" / "pattern.sp").read_text() == "deck walking_one\n"
    out = capsys.readouterr().out
    assert all(f"pattern: {part.name} started" in out and f"pattern: {part.name} finished" in out for part in parts)


def test_a_part_that_did_not_run_fails(parts, tmp_path):
    with pytest.raises(pattern_run.RunError, match="checkerboard: not run"):
        pattern_run.evaluate(parts, tmp_path, {})


def test_command_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pattern_run.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("case, extracted", [("netlist_slice_schematic.spice", False),
                                             ("netlist_slice_extracted.spice", True)])
def test_slice_form_is_read_from_the_netlist(case, extracted):
    text = Path("tests/cases", case).read_text()
    assert pattern_run.slice_is_extracted(text) is extracted


def test_netlist_without_the_slice_fails():
    with pytest.raises(pattern_run.RunError, match="column_slice"):
        pattern_run.slice_is_extracted(Path("tests/cases/netlist_no_slice.spice").read_text())


def test_driver_probes_follow_the_slice_form(parts):
    template = Path("benches/pattern.sp").read_text()
    schematic = pattern_run.deck(parts[0], template, "h", "n", "benches/pattern_stimulus.sp", ".", extracted=False)
    extracted = pattern_run.deck(parts[0], template, "h", "n", "benches/pattern_stimulus.sp", ".", extracted=True)
    assert "v(xmacro.xcolumn.xdriver.iso_bl)" in schematic and "xcolumn.xdriver_" not in schematic
    assert "v(xmacro.xcolumn.xdriver_iso_bl)" in extracted and "xcolumn.xdriver." not in extracted
    assert extracted.count("xmacro.xcolumn.xdriver_") == schematic.count("xmacro.xcolumn.xdriver.")


def test_cells_of_the_stimulus_follow_the_slice_form():
    text = ".ic v(xmacro.xcolumn.xcell4.Q)={1*vdd} v(xmacro.xcolumn.xcell4.QB)={0*vdd}\nv(xmacro.xword4.xdriver.iso)"
    flat = pattern_run.flatten(text)
    assert flat == (".ic v(xmacro.xcolumn.xcell4_q)={1*vdd} v(xmacro.xcolumn.xcell4_qb)={0*vdd}\n"
                    "v(xmacro.xword4.xdriver.iso)")
    assert pattern_run.flatten(flat) == flat
