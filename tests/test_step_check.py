# ============================================================================
# test_step_check.py   Pattern figures at two step caps
# ============================================================================

import pytest

from konvel import step_check

FIGURES = {"errors": 0, "reads": 48, "idle_pulses": 0, "bl_high_pct": 99.99, "shift_high_pct": 99.7,
           "wl_high_pct": 99.99, "clamp_pct": 3.70, "boot_max_v": 2.608}


def log(tmp_path, name, **changes):
    values = dict(FIGURES, **changes)
    path = tmp_path / name
    path.write_text("pattern: checkerboard started\n" + "".join(f"{key} = {value}\n" for key, value in values.items())
                    + "wall_minutes = 1.8\ncpu_minutes = 4.1\n")
    return path


def test_same_figures_pass(tmp_path, capsys):
    assert step_check.main([str(log(tmp_path, "a")), str(log(tmp_path, "b", clamp_pct=3.75))]) == 0
    assert "every figure within its resolution" in capsys.readouterr().out


@pytest.mark.parametrize("changes", [{"clamp_pct": 3.85}, {"boot_max_v": 2.63}, {"errors": 1}, {"bl_high_pct": 99.8}])
def test_difference_past_resolution_fails_in_both_orders(tmp_path, changes):
    base, moved = log(tmp_path, "a"), log(tmp_path, "b", **changes)
    assert step_check.main([str(base), str(moved)]) == 1
    assert step_check.main([str(moved), str(base)]) == 1


def test_difference_keeps_its_sign(tmp_path):
    rows = step_check.compare(step_check.figures(log(tmp_path, "a", boot_max_v=2.61)),
                              step_check.figures(log(tmp_path, "b", boot_max_v=2.60)))
    (boot,) = [row for row in rows if row[0] == "boot_max_v"]
    assert boot[3] == pytest.approx(0.01) and boot[4]


def test_missing_or_garbled_log_fails(tmp_path, capsys):
    good = log(tmp_path, "a")
    short = tmp_path / "short"
    short.write_text("errors = 0\n")
    garbled = tmp_path / "garbled"
    garbled.write_text(good.read_text().replace("clamp_pct = 3.7", "clamp_pct = three"))
    for bad in (tmp_path / "absent", short, garbled):
        assert step_check.main([str(good), str(bad)]) == 1
    err = capsys.readouterr().err
    assert "cannot read" in err and "no figure" in err and "not a number" in err
