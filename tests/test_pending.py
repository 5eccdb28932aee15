# ---------------------------------------------------------------------------
# test_pending.py   pending list reader and listed-miss check
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from phabit.pending import PendingError, check_misses, read_pending

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OFFSET = "tests/test_fake.py::test_offset_3sigma"
SWING = "tests/test_fake.py::test_gbl_swing"


def clean_rows():
    return read_pending(CASES / "pending_clean.txt")


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------
def test_clean_list_reads_rows():
    assert clean_rows() == [
        ("cells:sense_amp", "the latch sense amplifier is not built yet"),
        (f"miss:{OFFSET}", "the offset bench is not built yet"),
    ]


@pytest.mark.parametrize("case, message", [
    ("pending_wildcard.txt", r"pending_wildcard\.txt:2: miss:\* is a wildcard"),
    ("pending_no_node.txt", r"pending_no_node\.txt:1: .* not a pytest node id"),
    ("pending_no_reason.txt", r"pending_no_reason\.txt:2: cells:sense_amp has no reason"),
    ("pending_unparsed.txt", r"pending_unparsed\.txt:2: cannot parse"),
    ("pending_absent.txt", r"pending_absent\.txt: no such file"),
], ids=["wildcard", "no_node", "no_reason", "unparsed", "absent"])
def test_bad_list_is_refused(case, message):
    with pytest.raises(PendingError, match=message):
        read_pending(CASES / case)


def test_real_list_parses():
    rows = read_pending(ROOT / "signoff" / "pending")
    assert rows and all(reason for _, reason in rows)


# ---------------------------------------------------------------------------
# listed misses against collected tests
# ---------------------------------------------------------------------------
def test_listed_strict_xfail_is_clean():
    collected = {OFFSET: (True, True), SWING: (False, False)}
    assert check_misses(clean_rows(), collected) == []


@pytest.mark.parametrize("collected, problem", [
    ({SWING: (False, False)}, "no such test was collected"),
    ({OFFSET: (False, False)}, "test is not marked xfail"),
    ({OFFSET: (True, False)}, "xfail marker lacks strict=True"),
], ids=["absent", "not_xfail", "not_strict"])
def test_bad_miss_row_is_reported(collected, problem):
    assert check_misses(clean_rows(), collected) == [f"miss:{OFFSET}: {problem}"]


def test_row_of_a_file_left_out_waits_for_its_run():
    rows = [("miss:tests/test_pending.py::test_elsewhere", "judged in another run")]
    assert check_misses(rows, {OFFSET: (False, False)}, ROOT) == []


def test_row_of_a_missing_file_is_reported():
    rows = [("miss:tests/test_nofile.py::test_elsewhere", "no such file")]
    assert check_misses(rows, {OFFSET: (False, False)}, ROOT) == [
        "miss:tests/test_nofile.py::test_elsewhere: no such test file"]


def test_unlisted_xfail_is_reported():
    collected = {OFFSET: (True, True), SWING: (True, True)}
    assert check_misses(clean_rows(), collected) == [f"{SWING}: marked xfail but has no miss row"]


# ---------------------------------------------------------------------------
# hook on a throwaway tree
# ---------------------------------------------------------------------------
FAKE_TESTS = '''\
import pytest


@pytest.mark.xfail(strict=True, reason="offset bench not built")
def test_offset_3sigma():
    assert False


def test_gbl_swing():
    assert True
'''


def run_tree(tmp_path, pending, check="1"):
    (tmp_path / "tests").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "tests" / "conftest.py", tmp_path / "tests" / "conftest.py")
    (tmp_path / "tests" / "test_fake.py").write_text(FAKE_TESTS)
    (tmp_path / "signoff" / "pending").write_text(pending)
    env = dict(os.environ, PYTHONPATH=str(ROOT), PHABIT_PENDING_CHECK=check)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"],
                          cwd=tmp_path, env=env, capture_output=True, text=True)


def test_hook_passes_listed_miss(tmp_path):
    result = run_tree(tmp_path, (CASES / "pending_clean.txt").read_text())
    assert result.returncode == 0, result.stderr
    assert "1 passed, 1 xfailed" in result.stdout


def test_hook_fails_unlisted_xfail(tmp_path):
    result = run_tree(tmp_path, "cells:sense_amp  the latch sense amplifier is not built yet\n")
    assert result.returncode != 0
    assert f"{OFFSET}: marked xfail but has no miss row" in result.stderr


def test_hook_is_off_without_switch(tmp_path):
    result = run_tree(tmp_path, "", check="")
    assert result.returncode == 0, result.stderr
