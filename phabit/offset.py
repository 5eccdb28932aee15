# ---------------------------------------------------------------------------
# offset.py   sense-amplifier offset from the ramp bench's strobes
# ---------------------------------------------------------------------------
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# Ramps of V(INP) - V(INN), in mV
COARSE_SPAN_MV = 250.0
COARSE_STEP_MV = 4.0
FINE_SPAN_MV   = 4.0
FINE_STEP_MV   = 0.25

# The DC strobes of the cross-check sit this far either side of the offset
CHECK_MV = 2.0

# A strobe has decided when DOUT and DOUTB lie this fraction of VDD apart.
# The deck stops a ramp at that level, and prints to 6 digits.
RESOLVED           = 0.8
LEVEL_TOLERANCE_MV = 0.01

# Printed inputs may differ from the plan by rounding only
INPUT_TOLERANCE_MV = 0.001

FINE_RAMPS = ("up", "down")
STROBES    = ("above", "below")
RAMP_NAMES = ("coarse",) + FINE_RAMPS + STROBES
FIGURES    = ("offset_mv", "coarse_trip_mv", "up_trip_mv", "down_trip_mv", "unresolved")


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


@dataclass(frozen=True)
class Trip:
    value_mv: float
    tripped:  bool


# ---------------------------------------------------------------------------
# Ramp plan
# ---------------------------------------------------------------------------

def span_cycles(span_mv, step_mv):
    return round(2 * span_mv / step_mv) + 1


def coarse_ramp():
    return Ramp("coarse", -COARSE_SPAN_MV, COARSE_STEP_MV,
                span_cycles(COARSE_SPAN_MV, COARSE_STEP_MV))


def fine_centre(coarse_trip_mv):
    # The offset lies between the coarse trip and the strobe before it, so
    # the fine ramps are centred on the middle of that step.
    return coarse_trip_mv - COARSE_STEP_MV / 2


def fine_ramps(centre_mv):
    cycles = span_cycles(FINE_SPAN_MV, FINE_STEP_MV)
    return (Ramp("up", centre_mv - FINE_SPAN_MV, FINE_STEP_MV, cycles),
            Ramp("down", centre_mv + FINE_SPAN_MV, -FINE_STEP_MV, cycles))


def strobe_ramps(offset_mv):
    return (Ramp("above", offset_mv + CHECK_MV, 0.0, 1),
            Ramp("below", offset_mv - CHECK_MV, 0.0, 1))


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
    # A rising ramp trips on the first cycle decided high and a falling one
    # on the first decided low. The deck stops the ramp there, so a trip
    # must be its last cycle, and a ramp without one must run in full. A
    # ramp that trips on its first cycle, or never, has no trip and gives
    # the end it did not pass.
    check_inputs(ramp, cycles)
    wanted = 1 if ramp.rising else -1
    for cycle in cycles:
        if cycle.decided(supply_mv) == wanted:
            if cycle.index != len(cycles) - 1:
                raise OffsetError(f"the {ramp.name} ramp runs on past its trip "
                                  f"in cycle {cycle.index}")
            if cycle.index == 0:
                return Trip(ramp.input_mv(0), False)
            return Trip(cycle.input_mv, True)
    if len(cycles) != ramp.cycles:
        raise OffsetError(f"the {ramp.name} ramp stops after {len(cycles)} of "
                          f"{ramp.cycles} cycles without a trip")
    return Trip(ramp.input_mv(ramp.cycles - 1), False)


def analyse(text):
    supply_mv, ramps = read_cycles(text)
    coarse = coarse_ramp()
    coarse_trip = find_trip(coarse, ramps.get("coarse"), supply_mv)
    analysed = [ramps["coarse"]]

    if not coarse_trip.tripped:
        present = [name for name in FINE_RAMPS + STROBES if name in ramps]
        if present:
            raise OffsetError(f"the coarse ramp did not trip, yet the {present[0]} ramp was run")
        edge = coarse_trip.value_mv
        figures = {"offset_mv": edge, "coarse_trip_mv": edge,
                   "up_trip_mv": edge, "down_trip_mv": edge}
    else:
        trips = {}
        centre = fine_centre(coarse_trip.value_mv)
        for ramp in fine_ramps(centre):
            trip = find_trip(ramp, ramps.get(ramp.name), supply_mv)
            if not trip.tripped:
                raise OffsetError(f"the {ramp.name} ramp did not trip within {FINE_SPAN_MV} mV "
                                  f"of {centre} mV, below the coarse trip at "
                                  f"{coarse_trip.value_mv} mV")
            trips[ramp.name] = trip.value_mv
            analysed.append(ramps[ramp.name])
        figures = {"offset_mv": (trips["up"] + trips["down"]) / 2,
                   "coarse_trip_mv": coarse_trip.value_mv,
                   "up_trip_mv": trips["up"], "down_trip_mv": trips["down"]}

    figures["unresolved"] = sum(1 for cycles in analysed for cycle in cycles
                                if cycle.decided(supply_mv) == 0)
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
    return "".join(f"{name} = {figures[name]:.4f}\n" if name.endswith("_mv")
                   else f"{name} = {figures[name]}\n" for name in FIGURES)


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

