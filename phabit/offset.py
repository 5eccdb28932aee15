# ---------------------------------------------------------------------------
# offset.py   sense-amplifier offset from the ramp bench's strobes
# ---------------------------------------------------------------------------
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# Ramps of V(INP) - V(INN), in mV
COARSE_SPAN_MV = 128.0
COARSE_STEP_MV = 16.0
MEDIUM_STEP_MV = 2.0
MEDIUM_SPARE   = 1
FINE_STEP_MV   = 0.25
FINE_BELOW_MV  = 1.0
FINE_ABOVE_MV  = 2.0
FALL_ABOVE     = 1
FALL_BELOW_MV  = 4.0

# The rising fine ramp starts 1.0 mV below the middle of the medium step,
# at the medium ramp's last low strobe, nearer than the plan's 2 mV, and
# the falling one a fine step above the rising trip, nearer than the plan's
# two. The plan's spare strobes were for decisions near balance that moved
# by up to 0.75 mV with the strobes before them. That came from the
# trapezoidal rule's ringing through the reset and from steps longer than
# the latch's regeneration time constant. With both mended, fresh draws of
# 1,400 runs over the corners gave a hysteresis of at most 0.75 mV, and 6
# needed a wide ramp, each with its rising trip at the very input where the
# rising fine ramp starts. A fine ramp that cannot place its trip is still
# run once more, wider, which costs a run about 12 strobes where it
# happens. Only a wide ramp that fails as well leaves the trip unplaced.
WIDE_BELOW_MV = 4.0
WIDE_ABOVE_MV = 4.0
WIDE_FALL_MV  = 2.0

# Offset and hysteresis of a sample whose trip a stage could not place
UNPLACED_MV = 250.0

# The uncounted strobe that leads each ramp sits this far outside the
# ramp's first input, on the side it starts from
LEAD_MV = 16.0

# The DC strobes of the cross-check sit this far either side of the offset
CHECK_MV = 2.0

# A strobe is high where DOUT leads DOUTB by this fraction of VDD at its
# read instant, and low otherwise, so that an unresolved strobe counts as
# low in every ramp and in the read bench's bisection alike. The deck
# stops a ramp within 0.1% of VDD of that level, so a strobe within the
# tolerance of the level counts as the deck took it.
RESOLVED           = 0.8
LEVEL_TOLERANCE_MV = 1.0

# Printed inputs may differ from the plan by rounding only
INPUT_TOLERANCE_MV = 0.001

STAGES     = ("coarse", "medium", "up", "down")
WIDE       = {"up": "up_wide", "down": "down_wide"}
STROBES    = ("above", "below")
RAMP_NAMES = STAGES + tuple(WIDE.values()) + STROBES
FIGURES    = ("offset_mv", "hysteresis_mv", "coarse_trip_mv", "medium_trip_mv", "up_trip_mv",
              "down_trip_mv", "unresolved", "wide")


class OffsetError(Exception):
    pass


@dataclass(frozen=True)
class Ramp:
    name:     str
    first_mv: float
    step_mv:  float
    cycles:   int

    def input_mv(self, k):
        return self.first_mv + k * self.step_mv

    @property
    def rising(self):
        return self.step_mv > 0


@dataclass(frozen=True)
class Cycle:
    index:    int
    input_mv: float
    dout_mv:  float
    doutb_mv: float

    def decided(self, supply_mv):
        # +1 for DOUT high, -1 for DOUT low, 0 while undecided
        apart = self.dout_mv - self.doutb_mv
        level = RESOLVED * supply_mv - LEVEL_TOLERANCE_MV
        return 1 if apart >= level else -1 if apart <= -level else 0

    def high(self, supply_mv):
        # True or False, or None within the tolerance of the level
        apart = self.dout_mv - self.doutb_mv - RESOLVED * supply_mv
        if abs(apart) <= LEVEL_TOLERANCE_MV:
            return None
        return apart > 0


@dataclass(frozen=True)
class Trip:
    value_mv: float
    placed:   bool
    why:      str = ""


# ---------------------------------------------------------------------------
# Ramp plan
# ---------------------------------------------------------------------------
# Each stage after the coarse one starts from the trip of the stage before.

def span_cycles(span_mv, step_mv):
    # strobes at both ends of a span
    return round(span_mv / step_mv) + 1


def coarse_ramp():
    cycles = span_cycles(2 * COARSE_SPAN_MV, COARSE_STEP_MV)
    return Ramp("coarse", -COARSE_SPAN_MV, COARSE_STEP_MV, cycles)


def medium_ramp(coarse_trip_mv):
    # across the coarse step that tripped, one spare step beyond each end
    spare = MEDIUM_SPARE * MEDIUM_STEP_MV
    cycles = span_cycles(COARSE_STEP_MV + 2 * spare, MEDIUM_STEP_MV)
    return Ramp("medium", coarse_trip_mv - COARSE_STEP_MV - spare, MEDIUM_STEP_MV, cycles)


def fine_centre(medium_trip_mv):
    # The offset lies between the medium trip and the strobe before it
    return medium_trip_mv - MEDIUM_STEP_MV / 2


def up_ramp(medium_trip_mv):
    cycles = span_cycles(FINE_BELOW_MV + FINE_ABOVE_MV, FINE_STEP_MV)
    return Ramp("up", fine_centre(medium_trip_mv) - FINE_BELOW_MV, FINE_STEP_MV, cycles)


def up_wide_ramp(medium_trip_mv):
    cycles = span_cycles(WIDE_BELOW_MV + WIDE_ABOVE_MV, FINE_STEP_MV)
    return Ramp("up_wide", fine_centre(medium_trip_mv) - WIDE_BELOW_MV, FINE_STEP_MV, cycles)


def down_wide_ramp(up_trip_mv):
    cycles = span_cycles(WIDE_FALL_MV + FALL_BELOW_MV, FINE_STEP_MV)
    return Ramp("down_wide", up_trip_mv + WIDE_FALL_MV, -FINE_STEP_MV, cycles)


def down_ramp(up_trip_mv):
    # From above the rising trip, so that a latch that remembers its last
    # decision still starts on the high side and places its falling trip
    above = FALL_ABOVE * FINE_STEP_MV
    cycles = span_cycles(above + FALL_BELOW_MV, FINE_STEP_MV)
    return Ramp("down", up_trip_mv + above, -FINE_STEP_MV, cycles)


def lead_mv(ramp):
    # A strobe from the operating point can trip more than 0.9 mV away from
    # one that follows an evaluation, and the latch carries part of its
    # decision into the next strobe. A leading strobe at the first input
    # could so decide the wrong way and turn the first counted strobe with
    # it, and a falling fine ramp that started 0.5 mV above its trip was
    # lost so in 1 of 200 runs. One coarse step outside, its decision is
    # known. A strobe of the cross-check has no side and is led at its own
    # input.
    if ramp.step_mv == 0:
        return 0.0
    return -LEAD_MV if ramp.rising else LEAD_MV


def strobe_ramps(offset_mv):
    return (Ramp("above", offset_mv + CHECK_MV, 0.0, 1),
            Ramp("below", offset_mv - CHECK_MV, 0.0, 1))


def coarse_side(coarse_trip_mv):
    # The sign of the middle of the coarse step that tripped, which is
    # never 0, though a trip may lie at 0 mV.
    return 1.0 if coarse_trip_mv - COARSE_STEP_MV / 2 > 0 else -1.0


# ---------------------------------------------------------------------------
# Printed cycles
# ---------------------------------------------------------------------------
# The deck prints "supply MV" once and "strobe RAMP K INPUT_MV DOUT_MV DOUTB_MV"
# for every strobe. Other lines belong to ngspice and are skipped.

def number(field, where):
    try:
        value = float(field)
    except ValueError:
        raise OffsetError(f"{where}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise OffsetError(f"{where}: {field!r} is not finite")
    return value


def read_cycles(text):
    supply_mv = None
    ramps = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("strobe", "supply"):
            continue
        where = f"line {line_number}"
        if fields[0] == "supply":
            if len(fields) != 2:
                raise OffsetError(f"{where}: supply line has {len(fields)} fields, expected 2")
            if supply_mv is not None:
                raise OffsetError(f"{where}: supply is printed twice")
            supply_mv = number(fields[1], where)
            if supply_mv <= 0:
                raise OffsetError(f"{where}: supply {supply_mv} mV is not positive")
            continue
        if len(fields) != 6:
            raise OffsetError(f"{where}: cycle line has {len(fields)} fields, expected 6")
        name = fields[1]
        if name not in RAMP_NAMES:
            raise OffsetError(f"{where}: unknown ramp {name!r}")
        index = number(fields[2], where)
        cycles = ramps.setdefault(name, [])
        if index != len(cycles):
            raise OffsetError(f"{where}: {name} cycle {fields[2]} follows cycle {len(cycles) - 1}")
        cycles.append(Cycle(len(cycles), *(number(f, where) for f in fields[3:])))
    if supply_mv is None:
        raise OffsetError("no supply line printed")
    if not ramps:
        raise OffsetError("no cycle printed")
    return supply_mv, ramps


def check_inputs(ramp, cycles):
    if not cycles:
        raise OffsetError(f"the {ramp.name} ramp printed no cycle")
    if len(cycles) > ramp.cycles:
        raise OffsetError(f"the {ramp.name} ramp printed {len(cycles)} cycles, "
                          f"expected at most {ramp.cycles}")
    for cycle in cycles:
        expected = ramp.input_mv(cycle.index)
        if abs(cycle.input_mv - expected) > INPUT_TOLERANCE_MV:
            raise OffsetError(f"{ramp.name} cycle {cycle.index} has an input of "
                              f"{cycle.input_mv} mV, expected {expected:.4f} mV")


# ---------------------------------------------------------------------------
# Trips
# ---------------------------------------------------------------------------

def find_trip(ramp, cycles, supply_mv):
    # A rising ramp trips on its first high cycle and a falling one on its
    # first low cycle. The deck stops the ramp there, so a trip must be its
    # last cycle, and a ramp without one must run in full. A cycle at the
    # level is a trip only where it ends a ramp that stopped early. A trip
    # on the first cycle, or none, is not placed.
    check_inputs(ramp, cycles)
    way = "high" if ramp.rising else "low"
    stopped = len(cycles) < ramp.cycles
    for cycle in cycles:
        last = cycle.index == len(cycles) - 1
        high = cycle.high(supply_mv)
        if high is None:
            went = last and stopped
        else:
            went = high == ramp.rising
        if went:
            if not last:
                raise OffsetError(f"the {ramp.name} ramp runs on past its trip "
                                  f"in cycle {cycle.index}")
            if cycle.index == 0:
                return Trip(cycle.input_mv, False,
                            f"the {ramp.name} ramp went {way} on its first strobe, "
                            f"at {cycle.input_mv:g} mV")
            return Trip(cycle.input_mv, True)
    if stopped:
        raise OffsetError(f"the {ramp.name} ramp stops after {len(cycles)} of "
                          f"{ramp.cycles} cycles without a trip")
    return Trip(ramp.input_mv(ramp.cycles - 1), False,
                f"the {ramp.name} ramp did not go {way} from {ramp.first_mv:g} "
                f"to {ramp.input_mv(ramp.cycles - 1):g} mV")


def analyse(text):
    supply_mv, ramps = read_cycles(text)
    plans = {"coarse":    lambda trips: coarse_ramp(),
             "medium":    lambda trips: medium_ramp(trips["coarse"]),
             "up":        lambda trips: up_ramp(trips["medium"]),
             "up_wide":   lambda trips: up_wide_ramp(trips["medium"]),
             "down":      lambda trips: down_ramp(trips["up"]),
             "down_wide": lambda trips: down_wide_ramp(trips["up"])}
    trips, run, why, wide = {}, [], "", 0
    for name in STAGES:
        trip = find_trip(plans[name](trips), ramps.get(name), supply_mv)
        run.append(name)
        retry = WIDE.get(name)
        if retry and not trip.placed:
            # the deck runs the wide ramp exactly when this one is not placed
            if retry not in ramps:
                raise OffsetError(f"{trip.why}, yet no {retry} ramp was run")
            first = trip.why
            trip = find_trip(plans[retry](trips), ramps[retry], supply_mv)
            run.append(retry)
            wide += 1
            if not trip.placed:
                trip = Trip(trip.value_mv, False, f"{first}, and {trip.why}")
        elif retry in ramps:
            raise OffsetError(f"the {name} ramp placed its trip, yet the {retry} ramp was run")
        if not trip.placed:
            why = trip.why
            break
        trips[name] = trip.value_mv
    later = [name for name in RAMP_NAMES if name in ramps and name not in run]
    if why and later:
        raise OffsetError(f"{why}, yet the {later[0]} ramp was run")
    analysed = [ramps[name] for name in run]

    if not why:
        up, down = trips["up"], trips["down"]
        figures = {"offset_mv": (up + down) / 2, "hysteresis_mv": abs(up - down)}
    else:
        # A stage that cannot place its trip fails the rows, and the run is
        # kept, since signoff counts a lost run as no catch.
        if "coarse" in trips:
            side = coarse_side(trips["coarse"])
        else:
            side = 1.0 if trip.value_mv > 0 else -1.0
        figures = {"offset_mv": side * UNPLACED_MV, "hysteresis_mv": UNPLACED_MV}
    for name in STAGES:
        figures[f"{name}_trip_mv"] = trips.get(name, figures["offset_mv"])
    figures["unresolved"] = sum(1 for cycles in analysed for cycle in cycles
                                if cycle.decided(supply_mv) == 0)
    figures["wide"] = wide
    figures["why"] = why
    return figures


def strobes(text, offset_mv):
    # the cross-check's DC strobes, each one full cycle at its input
    supply_mv, ramps = read_cycles(text)
    found = {}
    for ramp in strobe_ramps(offset_mv):
        cycles = ramps.get(ramp.name)
        check_inputs(ramp, cycles)
        found[ramp.name] = cycles[0].decided(supply_mv)
    return found


def report(figures):
    lines = [f"{name} = {figures[name]:.4f}\n" if name.endswith("_mv")
             else f"{name} = {figures[name]}\n" for name in FIGURES]
    if figures["why"]:
        lines.append(f"not placed: {figures['why']}\n")
    return "".join(lines)


# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OffsetError("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise OffsetError(f"{log}: cannot read ({e})") from None
    try:
        figures = analyse(text)
    except OffsetError as e:
        raise OffsetError(f"{log}: {e}") from None
    sys.stdout.write(report(figures))
