# ---------------------------------------------------------------------------
# test_discharge_crosscheck.py   discharge study against a DC integral
# ---------------------------------------------------------------------------
# The discharge study times a transient of the extracted segment. Here the
# extracted bitcell's read current is swept in DC from VDD to 5% of VDD,
# and the time for the record's C_LBL to fall that far is the integral of
# C dV / I. The two differ by the word line's 50 ps ramp, which the
# transient counts from its midpoint, and by the junctions, whose
# capacitance grows as the line falls while the DC integral holds C_LBL
# at its value from the capacitance study.
import os
import subprocess
import tomllib

import pytest

from phabit import kit, spicerun
from phabit.netlist import environment
from phabit.values import ROOT

DECK      = ROOT / "benches" / "discharge_check.sp.j2"
RECORD    = ROOT / "phabit" / "characterisation.toml"
WORK      = ROOT / "build" / "crosscheck" / "discharge_tt"
SIM_OUT   = "build/crosscheck/discharge_sim"
STEP_V    = 0.001
TOLERANCE = 0.20


@pytest.fixture(scope="module")
def record():
    with open(RECORD, "rb") as f:
        found = tomllib.load(f)
    assert found["record"]["status"] == "measured", "the record holds estimates; run make resize"
    return found


@pytest.fixture(scope="module")
def integral(extracted_bitcell, record):
    deck = environment(DECK.parent).get_template(DECK.name).render(
        corner_lib=kit.corner_lib(), process="tt", temp=27, vdd=0.9,
        cell_file=str(extracted_bitcell), step=STEP_V,
        c_lbl=record["capacitance"]["c_lbl_ff"] * 1e-15)
    log = spicerun.run(deck, WORK, "discharge_check")
    return spicerun.figures(log, ["discharge_ns", "first_ua", "last_ua", "span_mv"])


@pytest.fixture(scope="module")
def transient():
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["signoff", "sim", "signoff/studies.toml", "discharge",
                             "--corner", "tt", "-j", "1", "--out", SIM_OUT],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff sim failed:\n{result.stdout}{result.stderr}"
    log = ROOT / SIM_OUT / "spec" / "discharge" / "tt" / "run.log"
    return spicerun.figures(log.read_text(), ["discharge_ns", "crossed"])


def test_sweep_spans_the_discharge(integral):
    assert integral["span_mv"] == pytest.approx(855, abs=1)
    assert integral["first_ua"] > integral["last_ua"] > 0


def test_transient_crosses(transient):
    assert transient["crossed"] == 1


def test_integral_gives_the_transient_time(integral, transient):
    ratio = transient["discharge_ns"] / integral["discharge_ns"]
    assert abs(ratio - 1) <= TOLERANCE, (
        f"the transient discharges LBL in {transient['discharge_ns']:.3f} ns, the DC "
        f"integral over C_LBL gives {integral['discharge_ns']:.3f} ns")


def test_record_worst_is_not_below_nominal(record, transient):
    worst = record["discharge"]["tt"]["worst_ns"]
    assert worst >= transient["discharge_ns"], (
        f"the record's slowest tt sample, {worst} ns, is faster than the nominal "
        f"{transient['discharge_ns']:.3f} ns")
