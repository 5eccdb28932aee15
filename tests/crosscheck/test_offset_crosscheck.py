# ---------------------------------------------------------------------------
# test_offset_crosscheck.py   offset ramps against DC strobes on one sample
# ---------------------------------------------------------------------------
# The offset_check bench runs the offset bench's ramps and then strobes the
# sense amplifier twice in the same run, with the input held 2 mV above and
# below the offset that the ramps gave, so both strobes see the same
# mismatch draw as the ramps. signoff sim takes no fewer than two samples,
# so two are run and sample 1 is judged.
import os
import subprocess

import pytest

from phabit import offset, sizing, spicerun
from phabit.values import ROOT, VALUES, signed_off

SIM_OUT = "build/crosscheck/offset_check"
LOG     = ROOT / SIM_OUT / "spec" / "offset_check" / "tt_sample_1" / "run.log"


@pytest.fixture(scope="module")
def check_log():
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["signoff", "sim", "signoff/column.toml", "offset_check",
                             "--corner", "tt", "--samples", "2", "-j", "1", "--out", SIM_OUT],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff sim failed:\n{result.stdout}{result.stderr}"
    return LOG.read_text()


def test_strobes_either_side_of_the_offset_resolve_opposite(check_log):
    found = offset.analyse(check_log)["offset_mv"]
    assert offset.strobes(check_log, found) == {"above": 1, "below": -1}, (
        f"with the input held {offset.CHECK_MV} mV either side of the offset of "
        f"{found} mV, DOUT did not go high above it and low below it")


def test_deck_and_post_find_the_same_offset(check_log):
    deck = spicerun.figures(check_log, ["deck_offset_mv"])["deck_offset_mv"]
    assert deck == pytest.approx(offset.analyse(check_log)["offset_mv"],
                                 abs=offset.INPUT_TOLERANCE_MV)


# The offset equation of phabit/sizing.py against the signoff run's 40
# samples at tt. Its referral gains are measured on the schematic, without
# the wiring that couples DP to OUTP across each latch NMOS, so the
# prediction lies about a quarter below the extracted run.
SIGMA_TOLERANCE = 0.30


def test_predicted_sigma_follows_the_run():
    predicted = sizing.load(ROOT / "build" / "sizing.json")["predicted"]["offset_sigma_mv"]
    measured = signed_off(VALUES, "sa_offset_sigma", "mV", where="tt, sigma of 40 samples")
    assert abs(predicted / measured - 1) <= SIGMA_TOLERANCE, (
        f"the offset equation predicts {predicted:.2f} mV at tt, the run's 40 samples "
        f"give {measured:.2f} mV")
