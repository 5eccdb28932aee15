# ---------------------------------------------------------------------------
# test_layout.py   Magic runs and their DRC verdict
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

from phabit.layout import LayoutError, check_log, draw
from phabit.magic import Drawing


@pytest.fixture(autouse=True)
def ihp_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def test_clean_log_passes():
    check_log("Loading DRC CIF style.\ndrc_count = 0\nNo errors found.\n", "bitcell")


def test_one_error_fails_with_its_reason():
    log = "drc_count = 1\ndrc_error = Metal1 spacing < 0.18um (M1.b)\n"
    with pytest.raises(LayoutError, match=r"1 Magic DRC errors: Metal1 spacing"):
        check_log(log, "bitcell")


@pytest.mark.parametrize("log, message", [
    ("", "printed 0 DRC counts"),
    ("drc_count = 0\ndrc_count = 0\n", "printed 2 DRC counts"),
    ("drc_count = none\n", "is not a number"),
], ids=["missing", "twice", "garbled"])
def test_bad_log_fails(log, message):
    with pytest.raises(LayoutError, match=message):
        check_log(log, "bitcell")


def strip(gap):
    d = Drawing("probe")
    d.paint("m1", 0, 0, 1, 0.16)
    d.paint("m1", 0, 0.16 + gap, 1, 0.32 + gap)
    return d


def test_magic_passes_spacing_at_the_rule(tmp_path):
    gds = tmp_path / "probe.gds"
    draw("probe", strip(0.18).tcl(gds), tmp_path, gds)


def test_magic_fails_spacing_just_below_the_rule(tmp_path):
    gds = tmp_path / "probe.gds"
    with pytest.raises(LayoutError, match=r"Magic DRC errors: .*M1\.b"):
        draw("probe", strip(0.175).tcl(gds), tmp_path, gds)


def test_redrawn_parent_keeps_no_old_instance(tmp_path):
    gds = tmp_path / "probe.gds"
    draw("probe", strip(0.18).tcl(gds), tmp_path, gds)
    for y in (0, 2):
        parent = Drawing("probe_top")
        parent.place("probe", 0, y)
        draw("probe_top", parent.tcl(tmp_path / "probe_top.gds"), tmp_path,
             tmp_path / "probe_top.gds")
    uses = [line for line in (tmp_path / "probe_top.mag").read_text().splitlines()
            if line.startswith("use ")]
    assert len(uses) == 1


def fake_magic(monkeypatch, code=0, stdout="drc_count = 0\n", write_gds=True):
    def fake(args, cwd, **options):
        if write_gds:
            (Path(cwd) / "probe.gds").write_bytes(b"\0" * 16)
        return subprocess.CompletedProcess(args, code, stdout=stdout, stderr="")
    monkeypatch.setattr(subprocess, "run", fake)


def test_magic_exit_code_fails(tmp_path, monkeypatch):
    fake_magic(monkeypatch, code=1)
    with pytest.raises(LayoutError, match="exited with code 1"):
        draw("probe", "quit\n", tmp_path, tmp_path / "probe.gds")


def test_missing_gds_fails(tmp_path, monkeypatch):
    (tmp_path / "probe.gds").write_bytes(b"old")
    fake_magic(monkeypatch, write_gds=False)
    with pytest.raises(LayoutError, match="wrote no GDS"):
        draw("probe", "quit\n", tmp_path, tmp_path / "probe.gds")
