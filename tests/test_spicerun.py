# ---------------------------------------------------------------------------
# test_spicerun.py   figure reader of the project's ngspice runs
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

from phabit import kit
from phabit.spicerun import SpiceError, figures, run

LOG = """
Circuit: cross-check
write_trip_mv = 3.465797e+02
cell_current_ua = 30.2782
No. of Data Rows : 1
"""


def test_figures_read_by_name():
    found = figures(LOG, ["cell_current_ua", "write_trip_mv"])
    assert found == {"cell_current_ua": 30.2782, "write_trip_mv": 346.5797}


def test_missing_figure_fails():
    with pytest.raises(SpiceError, match="printed no flip_ns"):
        figures(LOG, ["write_trip_mv", "flip_ns"])


def test_garbled_figure_fails():
    with pytest.raises(SpiceError, match="not a number"):
        figures("flip_ns = 1.2e-9x\n", ["flip_ns"])


def test_non_finite_figure_fails():
    with pytest.raises(SpiceError, match="not finite"):
        figures("flip_ns = nan\n", ["flip_ns"])


def test_empty_log_fails():
    with pytest.raises(SpiceError, match="printed no"):
        figures("", ["flip_ns"])


def test_figure_printed_twice_fails():
    with pytest.raises(SpiceError, match="more than once"):
        figures("flip_ns = 1.0\nflip_ns = 2.0\n", ["flip_ns"])


# ---------------------------------------------------------------------------
# runner, with ngspice replaced
# ---------------------------------------------------------------------------
@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    init = tmp_path / "kit.spiceinit"
    init.write_text("* init\n")
    monkeypatch.setattr(kit, "spiceinit", lambda: init)


def fake_ngspice(monkeypatch, code=0, writes=()):
    seen = {}

    def fake(args, cwd, env, **options):
        seen.update(args=args, cwd=Path(cwd), env=env, files=sorted(p.name for p in Path(cwd).iterdir()))
        for name in writes:
            (Path(cwd) / name).write_text("0 0 0\n")
        options["stdout"].write("flip_ns = 1.5\n")
        return subprocess.CompletedProcess(args, code)

    monkeypatch.setattr(subprocess, "run", fake)
    return seen


DECK = "* deck\n.control\nset num_threads=1\nrun\n.endc\n.end\n"


@pytest.mark.parametrize("deck", [
    "* deck\n.end\n",
    "* deck\n.control\nrun\n.endc\n.end\n",
    "* deck\n.control\nrun\nset num_threads=1\n.endc\n.end\n",
    "* deck\n.control\nset num_threads=2\nrun\n.endc\n.end\n",
    "* deck\n* set num_threads=1\n.control\nrun\n.endc\n.end\n",
])
def test_deck_without_one_thread_fails(tmp_path, fake_kit, monkeypatch, deck):
    seen = fake_ngspice(monkeypatch, writes=["out.txt"])
    with pytest.raises(SpiceError, match="num_threads=1"):
        run(deck, tmp_path, "probe", ["out.txt"])
    assert "args" not in seen


def test_run_sets_kit_and_returns_log(tmp_path, fake_kit, monkeypatch):
    seen = fake_ngspice(monkeypatch, writes=["out.txt"])
    log = run(DECK, tmp_path / "work", "probe", ["out.txt"])
    assert figures(log, ["flip_ns"]) == {"flip_ns": 1.5}
    assert seen["args"] == ["ngspice", "-b", "probe.sp"]
    assert seen["env"]["PDK"] == "ihp-sg13g2" and seen["env"]["OMP_NUM_THREADS"] == "1"
    assert ".spiceinit" in seen["files"] and "probe.sp" in seen["files"]


def test_failed_ngspice_fails(tmp_path, fake_kit, monkeypatch):
    fake_ngspice(monkeypatch, code=1, writes=["out.txt"])
    with pytest.raises(SpiceError, match="failed with code 1"):
        run(DECK, tmp_path, "probe", ["out.txt"])


def test_stale_output_is_not_read(tmp_path, fake_kit, monkeypatch):
    (tmp_path / "out.txt").write_text("old\n")
    fake_ngspice(monkeypatch)
    with pytest.raises(SpiceError, match="wrote no out.txt"):
        run(DECK, tmp_path, "probe", ["out.txt"])
