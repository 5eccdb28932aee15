# ---------------------------------------------------------------------------
# kitrules.py   LU.b and wide-line spacing margins on GDS
# ---------------------------------------------------------------------------
# Values in um, from the kit's KLayout DRC rule table (sections 5.16, 5.17,
# 5.25 and 7.2) and the rule values of its KLayout DRC deck.
import math
from dataclasses import dataclass

import klayout.db as db

LU_B = 20.0    # LU.b

# The circle is drawn inside its radius, so the taps reach a little less
# far than they would and a distance is never read short, by at most 1.5 nm
# at 20 um.
CIRCLE_POINTS = 256

# Neighbours are looked for this far past the spacing a rule requires.
SEARCH = 1.0


@dataclass(frozen=True)
class Spacing:
    rule:  str
    width: float    # beside a line wider than this
    run:   float    # over a parallel run longer than this
    space: float


def metal_rules(n):
    return (Spacing(f"M{n}.e", 0.30 if n == 1 else 0.39, 1.0, 0.22 if n == 1 else 0.24),
            Spacing(f"M{n}.f", 10.0, 10.0, 0.60))


WIDE_RULES = {
    "metal1":    metal_rules(1),
    "metal2":    metal_rules(2),
    "metal3":    metal_rules(3),
    "metal4":    metal_rules(4),
    "metal5":    metal_rules(5),
    "topmetal2": (Spacing("TM2.bR", 5.0, 50.0, 5.0),),
}


@dataclass(frozen=True)
class Margin:
    rule:   str
    metal:  str
    margin: float      # None where the rule meets nothing
    found:  float      # distance measured
    box:    db.DBox    # where the least margin lies
    note:   str = ""


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
def circle(radius):
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(nplus, taps, radius):
    if radius == 0:
        return nplus - taps
    return nplus - taps.minkowski_sum(circle(radius)).merged()


def lu_b(nplus, taps, dbu):
    """Greatest distance from N+ to the nearest tap, by bisection on the reach."""
    if nplus.is_empty():
        return Margin("LU.b", "", None, None, None, "no N+ outside NWell")
    if taps.is_empty():
        return Margin("LU.b", "", -math.inf, math.inf, nplus.bbox().to_dtype(dbu),
                      "no contacted p tap")
    span = (nplus + taps).bbox()
    low, high = 0, 2 * (span.width() + span.height())
    if uncovered(nplus, taps, low).is_empty():
        return Margin("LU.b", "", LU_B, 0.0, nplus.bbox().to_dtype(dbu))
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, taps, middle).is_empty():
            high = middle
        else:
            low = middle
    far = uncovered(nplus, taps, low).bbox().to_dtype(dbu)
    return Margin("LU.b", "", LU_B - high * dbu, high * dbu, far)


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------
def wide_spacing(metal, name, spacing, dbu):
    """Least spacing beside the parts of metal wider than the rule's width."""
    half = round(spacing.width / 2 / dbu)
    wide = metal.sized(-half).sized(half).merged()
    if wide.is_empty():
        return Margin(spacing.rule, name, None, None, None,
                      f"no line wider than {spacing.width:g} um")
    reach = round((spacing.space + SEARCH) / dbu)
    pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection, None,
                                   round(spacing.run / dbu) + 1, None)
    if pairs.is_empty():
        return Margin(spacing.rule, name, None, None, None,
                      f"nothing within {spacing.space + SEARCH:g} um of a line wider than "
                      f"{spacing.width:g} um over a run above {spacing.run:g} um")
    nearest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left,
                                                  pair.bbox().bottom))
    found = nearest.distance() * dbu
    return Margin(spacing.rule, name, round(found - spacing.space, 6), found,
                  nearest.bbox().to_dtype(dbu))


def wide_spacings(metals, dbu):
    return [wide_spacing(metals[name], name, spacing, dbu)
            for name, rules in WIDE_RULES.items() for spacing in rules]


def least(margins):
    measured = [margin for margin in margins if margin.margin is not None]
    return min(measured, key=lambda margin: margin.margin, default=None)
