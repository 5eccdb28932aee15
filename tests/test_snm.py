# ---------------------------------------------------------------------------
# test_snm.py   butterfly reader, SNM methods and post script
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from phabit.snm import SnmError, read_butterfly, read_snm, snm_rotated, snm_squares

VDD = 0.9
ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "snm_butterfly_tt.txt"
POST = ROOT / "benches" / "snm_post.py"


def step_butterfly(a, b):
    # ideal inverters switching within 1 uV at Q = a and QB = b
    s = np.union1d(np.linspace(0, VDD, 901), [a, a + 1e-6, b, b + 1e-6])
    fa = np.where(s <= a, VDD, 0.0)
    fb = np.where(s <= b, VDD, 0.0)
    return s, fa, fb


def write(path, rows):
    path.write_text("".join(" ".join(f"{x:.8e}" for x in row) + "\n" for row in rows))
    return path


# ---------------------------------------------------------------------------
# known squares
# ---------------------------------------------------------------------------
def test_step_inverters_match_hand_value():
    # lobes are the rectangles Q < 0.4, QB > 0.45 and Q > 0.4, QB < 0.45,
    # so the squares are min(0.4, 0.45) and min(0.5, 0.45)
    butterfly = step_butterfly(0.4, 0.45)
    for method in (snm_rotated, snm_squares):
        assert method(*butterfly) == pytest.approx((0.40, 0.45), abs=5e-4)


@pytest.mark.parametrize("a, b, lobe", [(0.40, 0.45, 0), (0.50, 0.45, 1)])
def test_lesser_lobe_is_reported(a, b, lobe):
    butterfly = step_butterfly(a, b)
    lobes = snm_rotated(*butterfly)
    assert lobes[lobe] < lobes[1 - lobe]
    assert read_snm(*butterfly) == pytest.approx(0.40, abs=5e-4)


# ---------------------------------------------------------------------------
# real butterfly
# ---------------------------------------------------------------------------
def test_methods_agree_on_real_butterfly():
    butterfly = read_butterfly(CASE)
    rotated = snm_rotated(*butterfly)
    assert snm_squares(*butterfly) == pytest.approx(rotated, abs=1e-3)
    assert read_snm(*butterfly) == pytest.approx(0.199, abs=2e-3)


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_methods_agree_on_skewed_butterfly(shift):
    s, fa, fb = read_butterfly(CASE)
    fb = np.interp(s - shift, s, fb)
    rotated = snm_rotated(s, fa, fb)
    assert abs(rotated[0] - rotated[1]) > 0.1
    assert snm_squares(s, fa, fb) == pytest.approx(rotated, abs=1e-3)
    assert read_snm(s, fa, fb) == min(rotated)


def test_monostable_cell_reads_zero():
    s, fa, fb = read_butterfly(CASE)
    fb = np.interp(s - 0.5, s, fb)
    assert read_snm(s, fa, fb) == pytest.approx(0.0, abs=1e-6)


# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------
def good_rows():
    s = np.linspace(0, VDD, 20)
    return np.column_stack([s, VDD - s, VDD - s])


def test_missing_file(tmp_path):
    with pytest.raises(SnmError, match="cannot read"):
        read_butterfly(tmp_path / "none.txt")


def test_empty_file(tmp_path):
    (tmp_path / "b.txt").write_text("\n")
    with pytest.raises(SnmError, match="empty"):
        read_butterfly(tmp_path / "b.txt")


@pytest.mark.parametrize("line", ["0.1 0.5 abc", "0.1 0.5", "0.1 nan 0.5"])
def test_garbled_line(tmp_path, line):
    path = write(tmp_path / "b.txt", good_rows())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(SnmError, match=r"b\.txt:21"):
        read_butterfly(path)


def test_too_few_points(tmp_path):
    with pytest.raises(SnmError, match="sweep points"):
        read_butterfly(write(tmp_path / "b.txt", good_rows()[:9]))


def test_sweep_not_increasing(tmp_path):
    rows = good_rows()
    rows[5, 0] = rows[4, 0]
    with pytest.raises(SnmError, match="increasing"):
        read_butterfly(write(tmp_path / "b.txt", rows))


def test_curve_not_inverting(tmp_path):
    rows = good_rows()
    rows[:, 2] = rows[::-1, 2]
    with pytest.raises(SnmError, match="does not fall"):
        read_butterfly(write(tmp_path / "b.txt", rows))


# ---------------------------------------------------------------------------
# post script
# ---------------------------------------------------------------------------
def post(run=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if run is not None:
        env["SIGNOFF_DIR"] = str(run)
    return subprocess.run([sys.executable, str(POST)], env=env, cwd=ROOT.parent,
                          capture_output=True, text=True)


def test_post_prints_lesser_lobe(tmp_path):
    (tmp_path / "butterfly.txt").write_text(CASE.read_text())
    result = post(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("snm_mv = ")
    expected = read_snm(*read_butterfly(CASE)) * 1000
    assert float(lines[0].split("=")[1]) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("content", [None, "0.1 0.5\n"])
def test_post_fails_on_bad_run(tmp_path, content):
    if content is not None:
        (tmp_path / "butterfly.txt").write_text(content)
    result = post(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
    assert result.stderr


def test_post_fails_without_signoff_dir():
    result = post()
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
