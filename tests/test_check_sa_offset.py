# ============================================================================
# test_check_sa_offset.py   Offset search replayed on known amplifiers
# ============================================================================

import pytest

from konvel import check_sa_offset
from konvel.waveform import WaveformError

CASES = "tests/cases"
RESOLUTION_MV = 1000 * (check_sa_offset.HIGH_V - check_sa_offset.LOW_V) / 2 ** check_sa_offset.STEPS


def search(offset_v, inverted=False, steps=check_sa_offset.STEPS):
    """The deck's bisection on an amplifier whose output goes high above offset_v, rounded as echo prints it."""
    low, high, rows = check_sa_offset.LOW_V, check_sa_offset.HIGH_V, []
    for step in range(steps):
        middle = (low + high) / 2
        split = 1.2 if middle > offset_v else -1.2
        rows.append((float(step), float(f"{middle:.6g}"), split))
        if (split > 0) != inverted:
            high = middle
        else:
            low = middle
    return rows


def write(path, rows):
    path.write_text("step vd split\n" + "".join(f"{step:g} {vd:g} {split:g}\n" for step, vd, split in rows))
    return str(path)


@pytest.mark.parametrize("offset_mv", [23.0, -31.0, 0.7])
def test_known_offset_within_one_step(offset_mv):
    result = check_sa_offset.evaluate(search(offset_mv / 1000))
    assert result["offset_mv"] == pytest.approx(offset_mv, abs=RESOLUTION_MV)


def test_sign_of_the_offset():
    assert check_sa_offset.evaluate(search(0.02))["offset_mv"] > 15
    assert check_sa_offset.evaluate(search(-0.02))["offset_mv"] < -15


def test_search_that_swapped_its_decision_fails():
    with pytest.raises(WaveformError, match="bisection"):
        check_sa_offset.evaluate(search(0.023, inverted=True))


def test_search_that_stopped_early_fails():
    with pytest.raises(WaveformError, match="5 search steps"):
        check_sa_offset.evaluate(search(0.01, steps=5))


@pytest.mark.parametrize("offset_v", [0.15, -0.15])
def test_offset_beyond_the_range_fails(offset_v):
    with pytest.raises(WaveformError, match="beyond"):
        check_sa_offset.evaluate(search(offset_v))


def test_steps_out_of_order_fail():
    rows = search(0.01)
    rows[3] = (7.0, *rows[3][1:])
    with pytest.raises(WaveformError, match="step 7"):
        check_sa_offset.evaluate(rows)


def test_table_from_the_deck_is_read(tmp_path, capsys):
    assert check_sa_offset.main(["--waves", write(tmp_path / "sa_offset.dat", search(-0.0055))]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["offset_mv", "="]
    assert float(printed[2]) == pytest.approx(-5.5, abs=RESOLUTION_MV)


@pytest.mark.parametrize("case, offset_mv", [("sa_offset_column_skewed.dat", 77.222), ("sa_offset_column_matched.dat", 3.1494)])
def test_tables_from_column_runs(case, offset_mv, capsys):
    # Q less VDD/2 ends near zero where a step sat close to the offset, and its sign still decides
    assert check_sa_offset.main(["--waves", f"{CASES}/{case}"]) == 0
    printed = capsys.readouterr().out.split()
    assert float(printed[2]) == pytest.approx(offset_mv, abs=1e-3)


def test_small_splits_decide_by_their_sign():
    rows = search(0.004)
    rows = [(step, tried, 0.01 * split) for step, tried, split in rows]
    assert check_sa_offset.evaluate(rows)["offset_mv"] == pytest.approx(4.0, abs=RESOLUTION_MV)


@pytest.mark.parametrize("case", ["sa_offset_garbled.dat", "sa_offset_short.dat", "sa_offset_no_header.dat",
                                  "waves_garbled.dat", "missing.dat"])
def test_bad_or_missing_table_fails(case, capsys):
    assert check_sa_offset.main(["--waves", f"{CASES}/{case}"]) == 1
    assert "check_sa_offset:" in capsys.readouterr().err
