# ---------------------------------------------------------------------------
# test_chargeshare.py   charge-share drop and offset equation checks
# ---------------------------------------------------------------------------
import math

import pytest

from phabit.chargeshare import Pair, diff_swing, gbl_drop, offset_sigma, pair_sigma
from phabit.kit import Pelgrom

NMOS = Pelgrom(a_vt=0.0039, a_beta=0.005)
PMOS = Pelgrom(a_vt=0.0022, a_beta=0.0033)


# ---------------------------------------------------------------------------
# GBL drop
# ---------------------------------------------------------------------------

def test_gbl_drop_hand_point():
    # 0.9 V * 6 fF / (6 fF + 18 fF)
    assert abs(gbl_drop(0.9, 6e-15, 18e-15) - 0.225) < 1e-12


def test_gbl_drop_swapped_caps():
    # 0.9 V * 18 fF / (18 fF + 6 fF)
    assert abs(gbl_drop(0.9, 18e-15, 6e-15) - 0.675) < 1e-12


@pytest.mark.parametrize("vdd, c_lbl, c_gbl", [
    (0.0, 6e-15, 18e-15),
    (0.9, 0.0, 18e-15),
    (0.9, 6e-15, 0.0),
    (-0.9, 6e-15, 18e-15),
    (0.9, -6e-15, 18e-15),
    (0.9, 6e-15, math.nan),
    (math.inf, 6e-15, 18e-15),
])
def test_gbl_drop_rejects(vdd, c_lbl, c_gbl):
    with pytest.raises(ValueError):
        gbl_drop(vdd, c_lbl, c_gbl)


# ---------------------------------------------------------------------------
# Differential swing at sense
# ---------------------------------------------------------------------------

def test_diff_swing_hand_point():
    # 0.93 V * 11 fF / (11 fF + 39 fF + 6.6 fF) = 180.74 mV
    assert diff_swing(0.93, 11.0, 39.0, 6.6) == pytest.approx(0.180742, rel=1e-5)


def test_diff_swing_swapped_caps():
    # 0.93 V * 39 fF / (39 fF + 11 fF + 6.6 fF) = 640.81 mV
    assert diff_swing(0.93, 39.0, 11.0, 6.6) == pytest.approx(0.640813, rel=1e-5)


def test_diff_swing_without_coupling_is_the_gbl_drop():
    assert diff_swing(0.9, 6e-15, 18e-15, 0.0) == pytest.approx(gbl_drop(0.9, 6e-15, 18e-15),
                                                                rel=1e-12)


def test_diff_swing_counts_the_coupling_once_beyond_the_held_total():
    # moving 6.6 fF from C_GBL to C_c changes nothing, adding it lowers the swing
    assert diff_swing(0.93, 11.0, 32.4, 6.6) == pytest.approx(diff_swing(0.93, 11.0, 39.0, 0.0))
    assert diff_swing(0.93, 11.0, 39.0, 6.6) < diff_swing(0.93, 11.0, 39.0, 0.0)


@pytest.mark.parametrize("dv_l0, c_lbl, c_gbl, c_c", [
    (0.0, 11.0, 39.0, 6.6),
    (-0.93, 11.0, 39.0, 6.6),
    (0.93, 0.0, 39.0, 6.6),
    (0.93, 11.0, -39.0, 6.6),
    (0.93, 11.0, 39.0, -0.1),
    (0.93, 11.0, 39.0, math.nan),
    (0.93, math.inf, 39.0, 6.6),
    (0.93, 11.0, None, 6.6),
])
def test_diff_swing_rejects(dv_l0, c_lbl, c_gbl, c_c):
    with pytest.raises((ValueError, TypeError)):
        diff_swing(dv_l0, c_lbl, c_gbl, c_c)


# ---------------------------------------------------------------------------
# Pair sigma
# ---------------------------------------------------------------------------

def test_pair_sigma_threshold_term():
    # sqrt(2) * 3.9 mV.um / sqrt(2 um * 0.5 um) = 5.515 mV
    pair = Pair(NMOS, w=2.0, l=0.5, vov=0.0)
    assert pair_sigma(pair) == pytest.approx(5.5154e-3, rel=1e-4)


def test_pair_sigma_with_beta_term():
    # beta term sqrt(2) * 0.005 / 1 um * 0.2 V / 2 = 0.7071 mV
    # sqrt(5.5154^2 + 0.7071^2) mV = 5.5606 mV
    pair = Pair(NMOS, w=2.0, l=0.5, vov=0.2)
    assert pair_sigma(pair) == pytest.approx(5.5606e-3, rel=1e-4)


def test_pair_sigma_scaling_errors_caught():
    # W.L = 4 um^2, so sqrt(2) * 3.9 mV / 2 = 2.758 mV
    # W.L in place of its root gives 1.379 mV, no sqrt(2) gives 1.950 mV
    sigma = pair_sigma(Pair(NMOS, w=4.0, l=1.0, vov=0.0))
    assert sigma == pytest.approx(2.7577e-3, rel=1e-4)
    assert abs(sigma - 1.379e-3) > 5e-4
    assert abs(sigma - 1.950e-3) > 5e-4

    # beta term alone, sqrt(2) * 0.005 / 2 * 0.3 V / 2 = 0.5303 mV
    # dropping the Vov/2 factor would give 1.061 mV
    with_beta = pair_sigma(Pair(NMOS, w=4.0, l=1.0, vov=0.3))
    beta_term = math.sqrt(with_beta ** 2 - sigma ** 2)
    assert beta_term == pytest.approx(0.53033e-3, rel=1e-4)


def test_offset_sigma_one_latch_pair():
    # input 5.5154 mV, PMOS latch sqrt(2) * 2.2 mV / 0.5 um = 6.2225 mV
    # sqrt(5.5154^2 + (0.5 * 6.2225)^2) mV = 6.3325 mV
    input_pair = Pair(NMOS, w=2.0, l=0.5, vov=0.0)
    latch_pair = Pair(PMOS, w=1.0, l=0.25, vov=0.0)
    sigma = offset_sigma([(input_pair, 1.0), (latch_pair, 0.5)])
    assert sigma == pytest.approx(6.3325e-3, rel=1e-4)
    assert offset_sigma([(input_pair, 1.0)]) == pytest.approx(pair_sigma(input_pair))


def test_offset_sigma_scales_each_pair_by_its_gain():
    # input 5.5154 mV at a gain of 1.0069, latch NMOS sqrt(2) * 3.9 / sqrt(0.5) = 7.8 mV at 0.5833
    # sqrt(5.5535^2 + 4.5497^2) mV = 7.1793 mV
    input_pair = Pair(NMOS, w=2.0, l=0.5, vov=0.0)
    latch_n = Pair(NMOS, w=1.0, l=0.5, vov=0.0)
    sigma = offset_sigma([(input_pair, 1.0069), (latch_n, 0.5833)])
    assert sigma == pytest.approx(7.1793e-3, rel=1e-4)


# ---------------------------------------------------------------------------
# Input limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("w, l, vov", [
    (0.0, 0.5, 0.1),
    (2.0, 0.0, 0.1),
    (2.0, 0.5, -1e-3),
    (math.nan, 0.5, 0.1),
    (2.0, math.inf, 0.1),
])
def test_pair_rejects(w, l, vov):
    with pytest.raises(ValueError):
        Pair(NMOS, w=w, l=l, vov=vov)


def test_pair_accepts_zero_vov():
    assert pair_sigma(Pair(NMOS, w=2.0, l=0.5, vov=0.0)) > 0


def test_offset_rejects_negative_gain():
    pair = Pair(NMOS, w=2.0, l=0.5, vov=0.1)
    with pytest.raises(ValueError):
        offset_sigma([(pair, 1.0), (pair, -1e-3)])
    assert offset_sigma([(pair, 1.0), (pair, 0.0)]) == pytest.approx(pair_sigma(pair))


@pytest.mark.parametrize("gain", [math.nan, math.inf])
def test_offset_rejects_gain_that_is_not_finite(gain):
    pair = Pair(NMOS, w=2.0, l=0.5, vov=0.1)
    with pytest.raises(ValueError):
        offset_sigma([(pair, gain)])


def test_offset_without_pairs_fails():
    with pytest.raises(ValueError, match="at least one pair"):
        offset_sigma([])
