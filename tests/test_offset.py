# ---------------------------------------------------------------------------
# test_offset.py   ramp trips and offset from printed strobes
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from phabit import offset
from phabit.offset import (OffsetError, analyse, coarse_ramp, down_ramp, down_wide_ramp,
                           fine_centre, medium_ramp, strobes, up_ramp, up_wide_ramp)

ROOT   = Path(__file__).resolve().parents[1]
CASE   = ROOT / "tests" / "cases" / "offset_tt" / "run.log"
POST   = ROOT / "benches" / "offset_post.py"
SUPPLY = 900.0
HIGH   = (SUPPLY, 0.0)
LOW    = (0.0, SUPPLY)
TRIPS  = ("coarse_trip_mv", "medium_trip_mv", "up_trip_mv", "down_trip_mv")


# ---------------------------------------------------------------------------
# Printed runs of an ideal comparator
# ---------------------------------------------------------------------------
# DOUT goes high when the input is at or above the stage's trip level. Each
# ramp stops at its trip, and a later stage runs only after a trip past the
# first strobe, as the deck does.

def strobe(name, k, input_mv, levels):
    return f"strobe {name} {k} {input_mv:.6g} {levels[0]:.6g} {levels[1]:.6g}"


def ramp_lines(ramp, level_mv):
    lines = []
    for k in range(ramp.cycles):
        input_mv = ramp.input_mv(k)
        high = input_mv >= level_mv
        lines.append(strobe(ramp.name, k, input_mv, HIGH if high else LOW))
        if high == ramp.rising:
            return lines, k, input_mv
    return lines, None, None


def run_text(level_mv, **stage_levels):
    # stage_levels gives a stage, or its wide second ramp, a trip level of
    # its own; a fine stage that cannot place its trip runs its wide ramp
    plans = {"coarse": lambda trip: coarse_ramp(), "medium": medium_ramp,
             "up": up_ramp, "down": down_ramp}
    wide = {"up": up_wide_ramp, "down": down_wide_ramp}
    lines, trip = [], None
    for stage, plan in plans.items():
        start = trip
        found, index, trip = ramp_lines(plan(start), stage_levels.get(stage, level_mv))
        lines += found
        if stage == "coarse":
            lines.append(f"supply {SUPPLY:g}")
        if not index and stage in wide:
            name = f"{stage}_wide"
            found, index, trip = ramp_lines(wide[stage](start), stage_levels.get(name, level_mv))
            lines += found
        if not index:
            break
    return "Circuit: * run at tt\n" + "\n".join(lines) + "\n"


def replace(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# ---------------------------------------------------------------------------
# Ramp plan
# ---------------------------------------------------------------------------

def test_coarse_ramp_spans_128_mv_in_16_mv_steps():
    ramp = coarse_ramp()
    assert (ramp.cycles, ramp.input_mv(0), ramp.input_mv(ramp.cycles - 1)) == (17, -128, 128)


def test_medium_ramp_crosses_the_coarse_step_with_a_spare_step_each_end():
    # a coarse trip at 16 mV follows a strobe at 0 mV
    ramp = medium_ramp(16.0)
    assert (ramp.cycles, ramp.input_mv(0), ramp.input_mv(10), ramp.step_mv) == (11, -2, 18, 2)


def test_rising_fine_ramp_runs_from_1_mv_below_to_2_mv_above_the_middle():
    # a medium trip at 8 mV follows a strobe at 6 mV, so the offset lies
    # between them and the fine ramp runs about 7 mV, from that strobe's input
    assert fine_centre(8.0) == 7.0
    ramp = up_ramp(8.0)
    assert (ramp.cycles, ramp.input_mv(0), ramp.input_mv(12), ramp.rising) == (13, 6.0, 9.0, True)


def test_falling_fine_ramp_starts_a_step_above_the_rising_trip():
    ramp = down_ramp(8.0)
    assert (ramp.cycles, ramp.input_mv(0), ramp.input_mv(17), ramp.rising) == (18, 8.25, 4.0, False)


def test_leading_strobe_lies_a_coarse_step_outside_the_first_input():
    assert offset.lead_mv(up_ramp(8.0)) == -16.0
    assert offset.lead_mv(down_ramp(8.0)) == 16.0
    assert offset.lead_mv(offset.strobe_ramps(8.0)[0]) == 0.0


# ---------------------------------------------------------------------------
# Trips
# ---------------------------------------------------------------------------

# Each rising stage trips at the first input at or above the level, and
# the falling one at the first input below it.
@pytest.mark.parametrize("level, trips", [
    (7.9,   (16.0, 8.0, 8.0, 7.75)),
    (-9.1,  (0.0, -8.0, -9.0, -9.25)),
    (-127.9, (-112.0, -126.0, -127.75, -128.0)),
    (127.9, (128.0, 128.0, 128.0, 127.75)),
], ids=["positive", "negative", "lowest", "highest"])
def test_each_stage_trips_from_printed_strobes(level, trips):
    figures = analyse(run_text(level))
    assert tuple(figures[name] for name in TRIPS) == trips
    assert figures["offset_mv"] == pytest.approx((trips[2] + trips[3]) / 2)
    assert figures["hysteresis_mv"] == 0.25
    assert figures["unresolved"] == 0 and figures["why"] == ""


def test_strobe_counts_of_a_run_near_zero():
    text = run_text(0.1)
    counts = [text.count(f"strobe {name} ") for name in offset.STAGES]
    assert counts == [10, 3, 2, 3]


@pytest.mark.parametrize("up, down, hysteresis", [
    (8.4, 7.9, 0.75),
    (8.4, 7.4, 1.25),
    (7.9, 8.4, 0.25),
    (7.9, 8.6, 0.5),
    (7.9, 8.1, 0.0),
], ids=["up_above", "just_past_1_mv", "down_above", "down_half_a_millivolt_above", "equal"])
def test_hysteresis_is_the_magnitude_of_up_less_down(up, down, hysteresis):
    # The rising trip is 8.5 or 8.0 mV and the down ramp starts 0.25 mV
    # above it; a falling level above that start is placed by the wide ramp.
    figures = analyse(run_text(7.9, up=up, down=down, down_wide=down))
    assert figures["hysteresis_mv"] == pytest.approx(hysteresis)
    assert figures["offset_mv"] == pytest.approx((figures["up_trip_mv"]
                                                  + figures["down_trip_mv"]) / 2)


def test_hysteresis_of_a_memory_near_the_falling_ramps_end():
    # rising trip 8.5 mV, falling ramp from 8.75 mV down to 4.5 mV
    figures = analyse(run_text(7.9, up=8.4, down=4.6))
    assert (figures["up_trip_mv"], figures["down_trip_mv"]) == (8.5, 4.5)
    assert figures["hysteresis_mv"] == 4.0


# ---------------------------------------------------------------------------
# Stages that cannot place their trip
# ---------------------------------------------------------------------------
# A trip on the first strobe, or none, gives 250 mV with the sign of the
# coarse step that tripped, a hysteresis of 250 mV and a reason, and ends
# the run there.

@pytest.mark.parametrize("stage, stage_level, why", [
    ("medium", -1000.0, "the medium ramp went high on its first strobe, at -2 mV"),
    ("medium", 1000.0,  "the medium ramp did not go high from -2 to 18 mV"),
    ("up",     -1000.0, "the up ramp went high on its first strobe, at 6 mV, and the "
                        "up_wide ramp went high on its first strobe, at 3 mV"),
    ("up",     1000.0,  "the up ramp did not go high from 6 to 9 mV, and the up_wide ramp "
                        "did not go high from 3 to 11 mV"),
    ("down",   1000.0,  "the down ramp went low on its first strobe, at 8.25 mV, and the "
                        "down_wide ramp went low on its first strobe, at 10 mV"),
    ("down",   -1000.0, "the down ramp did not go low from 8.25 to 4 mV, and the down_wide "
                        "ramp did not go low from 10 to 4 mV"),
])
def test_unplaced_stage_prints_250_mv_with_the_coarse_sign(stage, stage_level, why):
    text = run_text(7.9, **{stage: stage_level, f"{stage}_wide": stage_level})
    later = offset.STAGES[offset.STAGES.index(stage) + 1:]
    assert all(f"strobe {name} " not in text for name in later)
    figures = analyse(text)
    assert (figures["offset_mv"], figures["hysteresis_mv"]) == (250.0, 250.0)
    assert figures["why"] == why
    assert f"not placed: {why}" in offset.report(figures)


@pytest.mark.parametrize("level, coarse, side", [(-9.1, 0.0, -250.0), (0.1, 16.0, 250.0)])
def test_unplaced_stage_takes_the_sign_of_the_coarse_step(level, coarse, side):
    # coarse trips at 0 and 16 mV, whose steps lie below and above 0 mV
    figures = analyse(run_text(level, up=1000.0, up_wide=1000.0))
    assert (figures["coarse_trip_mv"], figures["offset_mv"]) == (coarse, side)


# A fine ramp whose first strobe went the far way, as a decision near
# balance can by up to 0.75 mV, is placed by its wide ramp: up_wide from
# 3 mV and down_wide from 2 mV above the rising trip.
@pytest.mark.parametrize("levels, up, down, wide", [
    ({"up": 5.0}, 8.0, 7.75, 1),
    ({"up": 9.5}, 8.0, 7.75, 1),
    ({"down": 9.0}, 8.0, 7.75, 1),
    ({"down": 2.0}, 8.0, 7.75, 1),
    ({"up": 5.0, "down": 9.0}, 8.0, 7.75, 2),
    ({"up": 5.0, "up_wide": 7.4, "down": 9.0, "down_wide": 8.6}, 7.5, 8.5, 2),
], ids=["up_first", "up_none", "down_first", "down_none", "both", "both_apart"])
def test_fine_ramp_placed_by_its_wide_ramp(levels, up, down, wide):
    figures = analyse(run_text(7.9, **levels))
    assert (figures["up_trip_mv"], figures["down_trip_mv"], figures["wide"]) == (up, down, wide)
    assert figures["offset_mv"] == pytest.approx((up + down) / 2)
    assert figures["hysteresis_mv"] == pytest.approx(abs(up - down))
    assert figures["why"] == ""


def test_wide_ramps_follow_the_plan():
    # about a medium trip at 8 mV and a rising trip at 8 mV
    up, down = up_wide_ramp(8.0), down_wide_ramp(8.0)
    assert (up.cycles, up.input_mv(0), up.input_mv(32), up.rising) == (33, 3.0, 11.0, True)
    assert (down.cycles, down.input_mv(0), down.input_mv(24), down.rising) == (25, 10.0, 4.0, False)


@pytest.mark.parametrize("level, edge, printed, why", [
    (300.0, 250.0, 17, "the coarse ramp did not go high from -128 to 128 mV"),
    (-300.0, -250.0, 1, "the coarse ramp went high on its first strobe, at -128 mV"),
])
def test_no_coarse_trip_within_128_mv_gives_250_with_its_sign(level, edge, printed, why):
    text = run_text(level)
    assert text.count("strobe coarse") == printed
    assert "strobe medium" not in text
    figures = analyse(text)
    for name in ("offset_mv",) + TRIPS:
        assert figures[name] == edge
    assert figures["hysteresis_mv"] == 250.0 and figures["why"] == why


def test_trips_on_the_second_and_last_strobes_are_placed():
    # coarse trip 16 mV; medium from -2 mV trips on its cycle 1 at 0 mV;
    # up from -2.25 mV trips at -1.75 mV; down from -1.25 mV trips on its last
    # cycle at -5.75 mV
    figures = analyse(run_text(-1.9, coarse=0.1, down=-5.6))
    assert (figures["medium_trip_mv"], figures["up_trip_mv"], figures["down_trip_mv"]) == \
        (0.0, -1.75, -5.75)
    assert figures["why"] == ""


# ---------------------------------------------------------------------------
# Decision level and input tolerance
# ---------------------------------------------------------------------------
# DOUT and DOUTB must lie 720 mV apart at 900 mV, less the 1 mV band in
# which the deck's stop and the post may disagree.

@pytest.mark.parametrize("apart, unresolved", [(719.001, 0), (718.999, 1)])
def test_decision_level_before_trip(apart, unresolved):
    text = replace(run_text(7.9), "strobe coarse 3 -80 0 900", f"strobe coarse 3 -80 0 {apart}")
    assert analyse(text)["unresolved"] == unresolved


def test_trip_cycle_just_below_decision_level_is_no_trip():
    text = replace(run_text(7.9), "strobe coarse 9 16 900 0", "strobe coarse 9 16 718.999 0")
    with pytest.raises(OffsetError, match="stops after 10 of 17 cycles without a trip"):
        analyse(text)


# An unresolved strobe is low in every ramp, so a falling ramp stops on it
# while a rising one runs on past it.

def test_falling_ramp_trips_on_an_unresolved_strobe():
    text = run_text(7.9)
    text = replace(text, "strobe down 1 8 900 0\nstrobe down 2 7.75 0 900\n",
                   "strobe down 1 8 450 450\n")
    figures = analyse(text)
    assert (figures["up_trip_mv"], figures["down_trip_mv"]) == (8.0, 8.0)
    assert (figures["hysteresis_mv"], figures["unresolved"]) == (0.0, 1)


def test_rising_ramp_runs_on_past_an_unresolved_strobe():
    text = replace(run_text(7.9), "strobe up 7 7.75 0 900", "strobe up 7 7.75 450 450")
    figures = analyse(text)
    assert (figures["up_trip_mv"], figures["unresolved"]) == (8.0, 1)


def test_falling_ramp_cannot_run_on_past_an_unresolved_strobe():
    text = replace(run_text(7.9), "strobe down 0 8.25 900 0", "strobe down 0 8.25 450 450")
    with pytest.raises(OffsetError, match="down ramp runs on past its trip in cycle 0"):
        analyse(text)


# A cycle within 1 mV of the level counts as the deck took it: the trip
# where it ends a ramp that stopped early, no trip elsewhere.

@pytest.mark.parametrize("apart", ["720.999 0", "719.001 0"])
def test_cycle_at_the_level_ending_a_ramp_is_its_trip(apart):
    rising = replace(run_text(7.9), "strobe up 8 8 900 0", f"strobe up 8 8 {apart}")
    assert analyse(rising)["up_trip_mv"] == 8.0
    falling = replace(run_text(7.9), "strobe down 2 7.75 0 900", f"strobe down 2 7.75 {apart}")
    assert analyse(falling)["down_trip_mv"] == 7.75


@pytest.mark.parametrize("apart", ["720.999 0", "719.001 0"])
def test_cycle_at_the_level_within_a_ramp_is_no_trip(apart):
    rising = replace(run_text(7.9), "strobe up 7 7.75 0 900", f"strobe up 7 7.75 {apart}")
    assert analyse(rising)["up_trip_mv"] == 8.0
    falling = replace(run_text(7.9), "strobe down 1 8 900 0", f"strobe down 1 8 {apart}")
    assert analyse(falling)["down_trip_mv"] == 7.75


@pytest.mark.parametrize("apart, trip", [("721.001 0", None), ("718.999 0", 8.0)])
def test_falling_trip_either_side_of_the_tolerance(apart, trip):
    text = replace(run_text(7.9), "strobe down 1 8 900 0", f"strobe down 1 8 {apart}")
    if trip is None:
        assert analyse(text)["down_trip_mv"] == 7.75
    else:
        with pytest.raises(OffsetError, match="down ramp runs on past its trip in cycle 1"):
            analyse(text)


@pytest.mark.parametrize("stage, printed, passes", [
    ("coarse 3", "-79.9991", True), ("coarse 3", "-79.9989", False),
    ("coarse 3", "-80.0009", True), ("coarse 3", "-80.0011", False),
    ("down 1", "8.0009", True), ("down 1", "8.0011", False),
])
def test_input_tolerance(stage, printed, passes):
    planned = {"coarse 3": "-80", "down 1": "8"}[stage]
    text = replace(run_text(7.9), f"strobe {stage} {planned} ", f"strobe {stage} {printed} ")
    if passes:
        analyse(text)
    else:
        with pytest.raises(OffsetError, match=f"{stage.split()[0]} cycle {stage.split()[1]} "
                                              "has an input of"):
            analyse(text)


# ---------------------------------------------------------------------------
# Garbled and missing output
# ---------------------------------------------------------------------------

GOOD = run_text(7.9)


@pytest.mark.parametrize("text, message", [
    ("", "no supply line printed"),
    (GOOD.replace("supply 900\n", ""), "no supply line printed"),
    ("supply 900\n", "no cycle printed"),
    (GOOD + "supply 900\n", "supply is printed twice"),
    (GOOD.replace("supply 900", "supply 0"), "supply 0.0 mV is not positive"),
    (GOOD.replace("supply 900", "supply nan"), "'nan' is not finite"),
    (GOOD.replace("supply 900", "supply 900 mV"), "supply line has 3 fields"),
    (GOOD.replace("strobe coarse 3 -80 0 900", "strobe coarse 3 -80 0"), "cycle line has 5 fields"),
    (GOOD.replace("strobe coarse 3 -80 0 900", "strobe coarse 3 -80 x 900"), "'x' is not a number"),
    (GOOD.replace("strobe medium 2 2 0 900", "strobe medium 2 2 inf 900"), "is not finite"),
    (GOOD.replace("strobe coarse 3 ", "strobe middle 3 "), "unknown ramp 'middle'"),
    (GOOD.replace("strobe coarse 3 ", "strobe coarse 4 "), "coarse cycle 4 follows cycle 2"),
    (GOOD.replace("strobe medium 2 2 0 900\n", ""), "medium cycle 3 follows cycle 1"),
    ("".join(line + "\n" for line in GOOD.splitlines() if not line.startswith("strobe coarse")),
     "the coarse ramp printed no cycle"),
    (GOOD.split("strobe medium")[0], "the medium ramp printed no cycle"),
    (GOOD.split("strobe up")[0], "the up ramp printed no cycle"),
    (GOOD.split("strobe down")[0], "the down ramp printed no cycle"),
    (GOOD.split("strobe coarse 5")[0] + "supply 900\n", "stops after 5 of 17 cycles"),
    (GOOD.split("strobe up 7")[0], "the up ramp stops after 7 of 13 cycles"),
    (GOOD.replace("strobe coarse 9 16 900 0", "strobe coarse 9 16 900 0\n"
                  "strobe coarse 10 32 900 0"), "runs on past its trip in cycle 9"),
    (GOOD.replace("strobe down 2 7.75 0 900", "strobe down 2 7.75 0 900\n"
                  "strobe down 3 7.5 0 900"), "runs on past its trip in cycle 2"),
    (run_text(300.0) + "strobe medium 0 126 0 900\n",
     "did not go high from -128 to 128 mV, yet the medium ramp was run"),
    (run_text(7.9, up=-1000.0, up_wide=-1000.0) + "strobe down 0 5.5 900 0\n",
     "went high on its first strobe, at 3 mV, yet the down ramp was run"),
    (GOOD + "strobe up_wide 0 3 0 900\n", "the up ramp placed its trip, yet the up_wide ramp was run"),
    (run_text(7.9, down=9.0).split("strobe down_wide")[0], "yet no down_wide ramp was run"),
    (run_text(7.9, up=5.0).replace("strobe up_wide 2 3.5 0 900", "strobe up_wide 2 3.75 0 900"),
     "up_wide cycle 2 has an input of 3.75 mV"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(OffsetError, match=message):
        analyse(text)


def test_ramp_longer_than_planned_fails():
    text = run_text(7.9)
    extra = "".join(f"strobe down {k} {8.25 - 0.25 * k:g} 900 0\n" for k in range(18))
    text = text.split("strobe down")[0] + extra + "strobe down 18 3.75 0 900\n"
    with pytest.raises(OffsetError, match="printed 19 cycles, expected at most 18"):
        analyse(text)


# ---------------------------------------------------------------------------
# Cross-check strobes
# ---------------------------------------------------------------------------

def strobe_text(above, below, offset_mv=7.875):
    return (f"supply 900\nstrobe above 0 {offset_mv + 2:g} {above[0]:g} {above[1]:g}\n"
            f"strobe below 0 {offset_mv - 2:g} {below[0]:g} {below[1]:g}\n")


def test_strobes_read_both_decisions():
    assert strobes(strobe_text(HIGH, LOW), 7.875) == {"above": 1, "below": -1}
    assert strobes(strobe_text(LOW, HIGH), 7.875) == {"above": -1, "below": 1}


def test_strobes_away_from_the_offset_fail():
    with pytest.raises(OffsetError, match="above cycle 0 has an input of 9.9"):
        strobes(strobe_text(HIGH, LOW, offset_mv=7.9), 7.875)


def test_missing_strobe_fails():
    with pytest.raises(OffsetError, match="the below ramp printed no cycle"):
        strobes(strobe_text(HIGH, LOW).split("strobe below")[0], 7.875)


# ---------------------------------------------------------------------------
# Printed run, by hand
# ---------------------------------------------------------------------------
# tt sample 1 of the extracted amplifier with the neighbour's pair over it,
# from `signoff sim signoff/column.toml offset --samples 8` on the deck
# with the 0.15 ns step limit and the read instant. The coarse ramp first
# lies 720 mV apart the high way in cycle 8 at 0 mV (DOUT 899.986, DOUTB
# -0.0298), after -16 mV was low. The medium ramp from -18 mV goes high in
# cycle 4 at -10 mV (899.981, -0.589), so the up ramp runs from -12 to
# -9 mV about -11 mV and goes high in cycle 7 at -10.25 mV (900.043,
# 1.558). The down ramp from -10 mV goes low in cycle 2 at -10.50 mV
# (0.289, 900.006). The offset is (-10.25 - 10.50) / 2 = -10.375 mV and the
# hysteresis 0.25 mV.

def test_printed_run_matches_hand_values():
    figures = analyse(CASE.read_text())
    assert figures == {"offset_mv": -10.375, "hysteresis_mv": 0.25, "coarse_trip_mv": 0.0,
                       "medium_trip_mv": -10.0, "up_trip_mv": -10.25, "down_trip_mv": -10.5,
                       "unresolved": 0, "wide": 0, "why": ""}


def test_truncated_printed_run_fails():
    text = CASE.read_text()
    with pytest.raises(OffsetError, match="the down ramp printed no cycle"):
        analyse(text.split("strobe down 0")[0])


# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

def post(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True)


def test_post_prints_figures():
    result = post(CASE.parent)
    assert result.returncode == 0, result.stderr
    assert result.stdout == offset.report(analyse(CASE.read_text()))
    assert result.stdout.splitlines()[:2] == ["offset_mv = -10.3750", "hysteresis_mv = 0.2500"]


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("supply 900\n", "no cycle printed"),
    (GOOD.replace("strobe coarse 3 -80 0 900", "strobe coarse 3 -80 0 9e9x"), "not a number"),
])
def test_post_fails_on_missing_or_garbled_log(tmp_path, content, message):
    if content is not None:
        (tmp_path / "run.log").write_text(content)
    result = post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_post_without_run_folder_fails():
    result = post(None)
    assert result.returncode == 1 and result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
