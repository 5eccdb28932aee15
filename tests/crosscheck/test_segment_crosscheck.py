# ---------------------------------------------------------------------------
# test_segment_crosscheck.py   segment bench against the charge-share equation
# ---------------------------------------------------------------------------
import functools
import os
import subprocess

import pytest

from phabit import sizing, spicerun
from phabit.values import ROOT, VALUES, signed_off

SIZING           = ROOT / "build" / "sizing.json"
RECORD           = ROOT / "phabit" / "characterisation.toml"
STUDIES          = "signoff/studies.toml"
SWING_TOLERANCE  = 0.10
PRECHARGED_PCT   = 99.0


@pytest.fixture(scope="module")
def predicted():
    return sizing.load(SIZING)["predicted"]


# The segment bench's rest of the global line is a bench capacitor, so the
# pair couples only through the segment, the GBL trio and the write
# driver, and the differential swing takes that coupling alone.
@pytest.fixture(scope="module")
def bench_swing_mv():
    record = sizing.read_record(RECORD)
    capacitance = sizing.capacitance_rule(record)
    return sizing.swing_rule(capacitance, record["settle"]["tt"]["dv_l0_mv"],
                             coupling="c_c_bench_ff")


@pytest.mark.parametrize("row", ["segment_swing_one", "segment_swing_zero"])
def test_swing_follows_the_capacitance_ratio(bench_swing_mv, row):
    swing_mv = signed_off(VALUES, row, "mV")
    assert abs(swing_mv / bench_swing_mv - 1) <= SWING_TOLERANCE, (
        f"{row} at tt is {swing_mv:.1f} mV, the segment bench's capacitances predict "
        f"{bench_swing_mv:.1f} mV")


# The signoff run holds the precharge rows at the five corners. The record
# may find its slowest precharge at a process crossing, which only the
# studies configuration holds, so the bench is run there once more.
@functools.lru_cache
def segment_run(corner):
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["signoff", "sim", STUDIES, "segment", "--corner", corner, "-j", "1"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff sim failed:\n{result.stdout}{result.stderr}"
    log = ROOT / "build" / "signoff" / "studies.sim.segment" / "spec" / "segment" / corner / "run.log"
    return spicerun.figures(log.read_text(), ["lbl_precharged_pct", "gbl_precharged_pct"])


@pytest.mark.parametrize("line", ["lbl", "gbl"])
def test_precharge_restores_at_slowest_corner(predicted, line):
    corner = predicted["slowest"][f"{line}_precharge"]
    figure = f"{line}_precharged_pct"
    level = segment_run(corner)[figure]
    assert level >= PRECHARGED_PCT, (
        f"{figure} is {level:.3f}% of VDD at {corner}, the slowest corner of the record")
