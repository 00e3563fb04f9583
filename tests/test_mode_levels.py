import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
INCLUDE = os.path.join(ROOT, "benches", "mode_levels.inc")
DECK = os.path.join(HERE, "cases", "mode_levels", "levels.sp")

RIGHT = {
    "e_wl5": "1 0", "e_wl10": "1 1", "e_bl5": "0 1", "e_bl3": "0 0", "e_sl5": "0 0",
    "e_sl3": "0 1", "e_giso5": "0 1", "e_giso10": "0 0", "e_pw5": "0 1",
}


def run(tmp_path, table, wl_read=3.3):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    lines = [f"compose {name} values {values}" for name, values in table.items()]
    deck = open(DECK).read()
    deck = deck.replace("* TABLE", "\n".join(lines)).replace("MODE_LEVELS", INCLUDE)
    deck = deck.replace(".param wl_read=3.3", f".param wl_read={wl_read}")
    path = tmp_path / "levels.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    log = out.stdout + out.stderr
    found = re.findall(r"^errors\s*=\s*(\S+)", log, re.M)
    return (float(found[-1]) if found else None), log


def test_right_table_counts_nothing(tmp_path):
    errors, log = run(tmp_path, RIGHT)
    assert errors == 0, log


def test_one_wrong_level_counts_one(tmp_path):
    table = dict(RIGHT, e_giso5="0 0")
    errors, log = run(tmp_path, table)
    assert errors == 1, log
    assert "wrong level at 2E-06 s" in log


def test_wrong_levels_of_both_signs_at_both_times(tmp_path):
    table = dict(RIGHT, e_wl10="0 1", e_sl3="0 0", e_pw5="1 1")
    errors, log = run(tmp_path, table)
    assert errors == 3, log
    assert "wrong level at 1E-06 s" in log and "wrong level at 2E-06 s" in log


def test_word_line_under_vpp_counts_unless_no_level_asked(tmp_path):
    errors, log = run(tmp_path, RIGHT, wl_read=2.7)
    assert errors == 2, log
    errors, log = run(tmp_path, dict(RIGHT, e_wl5="2 0", e_wl10="2 1"), wl_read=2.7)
    assert errors == 0, log


def test_bit_line_at_vpp_counts_only_above_the_read_level(tmp_path):
    # BL5 sits at VPP = VMID before 1.5 us: not selected, as asked
    errors, log = run(tmp_path, dict(RIGHT, e_bl5="1 1"))
    assert errors == 1, log


def test_missing_table_line_gives_no_count(tmp_path):
    table = dict(RIGHT)
    del table["e_pw5"]
    errors, log = run(tmp_path, table)
    assert errors is None, log


def test_short_table_line_fails(tmp_path):
    errors, log = run(tmp_path, dict(RIGHT, e_sl5="0"))
    assert errors is not None and errors >= 1000, log
