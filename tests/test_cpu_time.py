# ============================================================================
# test_cpu_time.py   Wall and CPU minutes of a command
# ============================================================================

import sys

import pytest

from konvel import cpu_time

BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass"


def test_busy_child_counts_its_cpu():
    code, wall, cpu = cpu_time.timed([sys.executable, "-c", BURN.format(seconds=0.6)])
    assert code == 0
    assert 0.5 / 60 < cpu < 1.2 / 60
    assert wall >= cpu * 0.9


def test_sleeping_child_takes_wall_time_only():
    code, wall, cpu = cpu_time.timed([sys.executable, "-c", "import time; time.sleep(0.6)"])
    assert code == 0
    assert wall > 0.5 / 60
    assert cpu < 0.3 / 60


def test_grandchildren_are_counted():
    inner = f"import subprocess, sys; subprocess.run([sys.executable, '-c', {BURN.format(seconds=0.6)!r}])"
    _, _, cpu = cpu_time.timed([sys.executable, "-c", inner])
    assert cpu > 0.5 / 60


def test_exit_status_is_passed_on(capsys):
    assert cpu_time.main(["--label", "job", sys.executable, "-c", "raise SystemExit(3)"]) == 3
    line = capsys.readouterr().out.strip()
    assert line.startswith("job: ") and line.endswith("CPU-minutes, exit 3")


def test_missing_command_fails(capsys):
    assert cpu_time.main(["--label", "job", "no-such-command-here"]) == 127
    assert "cannot run no-such-command-here" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cpu_time.main(["--label", "job"])
