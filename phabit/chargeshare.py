# ---------------------------------------------------------------------------
# chargeshare.py   charge-share drop and latch offset equations
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from phabit.kit import Pelgrom


def _check(name, value, minimum=0.0, strict=True):
    low = value <= minimum if strict else value < minimum
    if not math.isfinite(value) or low:
        bound = ">" if strict else ">="
        raise ValueError(f"{name} must be finite and {bound} {minimum}, got {value!r}")


# ---------------------------------------------------------------------------
# GBL charge sharing
# ---------------------------------------------------------------------------

def gbl_drop(vdd, c_lbl, c_gbl):
    _check("vdd", vdd)
    _check("c_lbl", c_lbl)
    _check("c_gbl", c_gbl)
    return vdd * c_lbl / (c_lbl + c_gbl)


def diff_swing(dv_l0, c_lbl, c_gbl, c_c):
    # c_gbl is the global line's total with the other line held, which
    # holds the coupling c_c once. In a read the other line floats and
    # follows the falling one, so c_c counts once more in the difference.
    _check("dv_l0", dv_l0)
    _check("c_lbl", c_lbl)
    _check("c_gbl", c_gbl)
    _check("c_c", c_c, strict=False)
    return dv_l0 * c_lbl / (c_lbl + c_gbl + c_c)


# ---------------------------------------------------------------------------
# Latch offset
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    pelgrom: Pelgrom
    w: float
    l: float
    vov: float

    def __post_init__(self):
        _check("w", self.w)
        _check("l", self.l)
        _check("vov", self.vov, strict=False)
        _check("a_vt", self.pelgrom.a_vt, strict=False)
        _check("a_beta", self.pelgrom.a_beta, strict=False)


def pair_sigma(pair):
    root_area = math.sqrt(pair.w * pair.l)
    vt_term = math.sqrt(2) * pair.pelgrom.a_vt / root_area
    beta_term = math.sqrt(2) * pair.pelgrom.a_beta / root_area * pair.vov / 2
    return math.hypot(vt_term, beta_term)


def offset_sigma(terms):
    # each pair's sigma referred to the input by its gain
    terms = list(terms)
    if not terms:
        raise ValueError("offset_sigma needs at least one pair")
    total = 0.0
    for pair, gain in terms:
        _check("gain", gain, strict=False)
        total += (gain * pair_sigma(pair)) ** 2
    return math.sqrt(total)
