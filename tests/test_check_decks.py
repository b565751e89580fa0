# ============================================================================
# test_check_decks.py   Each bench's table holds what its post script reads
# ============================================================================

import importlib
import re
import tomllib
from pathlib import Path

import pytest

CONFIGS = ("signoff/konvel.toml", "signoff/column_slice.toml")
POST = re.compile(r"^python3 -m konvel\.(check_\w+)$")
OWN = ("check_energy", "check_pattern", "check_model")
FIGURE = re.compile(r'^echo "\w+ = ')


def benches():
    found = []
    for config in CONFIGS:
        for bench in tomllib.loads(Path(config).read_text()).get("bench", []):
            match = POST.match(bench.get("post", ""))
            if match and match.group(1) not in OWN and "deck" in bench:
                found.append(pytest.param(bench["deck"], match.group(1), id=bench["name"]))
    return found


def control_lines(deck):
    """Lines of the deck's .control section, continuations joined."""
    text = Path(deck).read_text().lower()
    start, stop = text.index("\n.control"), text.index("\n.endc")
    lines = []
    for line in text[start:stop].splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def test_every_measured_bench_has_a_post_script():
    names = {param.id for param in benches()}
    assert {"bl_driver", "decoder", "control", "read_margin", "sa_offset", "bitcell_write", "boot_idle",
            "slice_bitline", "slice_write_read", "slice_changed", "leakage", "wl_driver", "addr_driver",
            "datasheet_waves", "m3_on"} <= names


@pytest.mark.parametrize("deck, module", benches())
def test_deck_writes_the_table_its_module_reads(deck, module):
    check = importlib.import_module(f"konvel.{module}")
    lines = control_lines(deck)
    # figures come from the module alone
    assert not any(line.startswith(("meas", "linearize")) or FIGURE.match(line) for line in lines), deck
    if module == "check_sa_offset":
        assert f'echo "step vd split" > {check.TABLE}' in lines
        assert any(line.startswith("echo") and line.endswith(f">> {check.TABLE}") for line in lines)
        return
    assert "set wr_singlescale" in lines and "set wr_vecnames" in lines
    written = [line.split() for line in lines if line.startswith("wrdata")]
    if hasattr(check, "TABLES"):
        # one table for each dc sweep, written after its own sweep
        assert [words[1] for words in written] == list(check.TABLES), deck
        for words, (table, columns) in zip(written, check.TABLES.items()):
            missing = set(columns) - set(words[2:])
            assert not missing, f"{deck} does not write {sorted(missing)} to {table}"
        order = [line.split()[0] for line in lines if line.startswith(("dc ", "wrdata "))]
        assert order == ["dc", "wrdata"] * len(check.TABLES), deck
        return
    assert len(written) == 1, deck
    assert written[0][1] == check.TABLE
    missing = set(check.COLUMNS) - set(written[0][2:])
    assert not missing, f"{deck} does not write {sorted(missing)}"
