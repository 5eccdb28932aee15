# ---------------------------------------------------------------------------
# test_offset.py   ramp trips and offset from printed strobes
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from phabit import offset
from phabit.offset import OffsetError, analyse, coarse_ramp, fine_centre, fine_ramps, strobes

ROOT   = Path(__file__).resolve().parents[1]
CASE   = ROOT / "tests" / "cases" / "offset_tt" / "run.log"
POST   = ROOT / "benches" / "offset_post.py"
SUPPLY = 900.0
HIGH   = (SUPPLY, 0.0)
LOW    = (0.0, SUPPLY)


# ---------------------------------------------------------------------------
# Printed runs of an ideal comparator
# ---------------------------------------------------------------------------
# DOUT goes high when the input is at or above the trip level. Each ramp
# stops at its trip, as the deck does.

def strobe(name, k, input_mv, levels):
    return f"strobe {name} {k} {input_mv:.6g} {levels[0]:.6g} {levels[1]:.6g}"


def ramp_lines(ramp, level_mv):
    lines = []
    for k in range(ramp.cycles):
        input_mv = ramp.input_mv(k)
        high = input_mv >= level_mv
        lines.append(strobe(ramp.name, k, input_mv, HIGH if high else LOW))
        if high == ramp.rising:
            return lines, k
    return lines, None


def run_text(level_mv, up_mv=None, down_mv=None):
    # up_mv and down_mv give the fine ramps trip levels of their own
    lines, index = ramp_lines(coarse_ramp(), level_mv)
    lines.append(f"supply {SUPPLY:g}")
    if index:
        centre = fine_centre(coarse_ramp().input_mv(index))
        up, down = fine_ramps(centre)
        lines += ramp_lines(up, level_mv if up_mv is None else up_mv)[0]
        lines += ramp_lines(down, level_mv if down_mv is None else down_mv)[0]
    return "Circuit: * run at tt\n" + "\n".join(lines) + "\n"


def replace(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# ---------------------------------------------------------------------------
# Ramp plan
# ---------------------------------------------------------------------------

def test_coarse_ramp_spans_250_mv_in_4_mv_steps():
    ramp = coarse_ramp()
    assert (ramp.cycles, ramp.input_mv(0), ramp.input_mv(ramp.cycles - 1)) == (126, -250, 250)


def test_fine_ramps_centre_on_the_middle_of_the_tripping_step():
    # a coarse trip at 18 mV follows a strobe at 14 mV, so the offset lies
    # between them and the fine ramps run about 16 mV
    assert fine_centre(18.0) == 16.0
    assert fine_centre(-250.0) == -252.0


def test_fine_ramps_span_4_mv_about_the_centre_both_ways():
    up, down = fine_ramps(10.0)
    assert (up.cycles, up.input_mv(0), up.input_mv(32), up.rising) == (33, 6.0, 14.0, True)
    assert (down.cycles, down.input_mv(0), down.input_mv(32), down.rising) == (33, 14.0, 6.0, False)


# ---------------------------------------------------------------------------
# Trips
# ---------------------------------------------------------------------------

# The coarse ramp trips at the first input at or above the level, the up
# ramp likewise, and the down ramp at the first input below it.
@pytest.mark.parametrize("level, coarse, up, down", [
    (7.9,   10.0,  8.0,   7.75),
    (-9.1,  -6.0,  -9.0,  -9.25),
])
def test_trips_in_both_directions(level, coarse, up, down):
    figures = analyse(run_text(level))
    assert figures["coarse_trip_mv"] == coarse
    assert figures["up_trip_mv"] == up
    assert figures["down_trip_mv"] == down
    assert figures["offset_mv"] == pytest.approx((up + down) / 2)
    assert figures["unresolved"] == 0


@pytest.mark.parametrize("level, edge, printed", [(300.0, 250.0, 126), (-300.0, -250.0, 1)])
def test_ramp_without_trip_gives_the_end_not_passed(level, edge, printed):
    text = run_text(level)
    assert text.count("strobe coarse") == printed
    assert "strobe up" not in text
    figures = analyse(text)
    for name in ("offset_mv", "coarse_trip_mv", "up_trip_mv", "down_trip_mv"):
        assert figures[name] == edge


def test_trip_on_first_cycle():
    figures = analyse(run_text(-248.0))
    assert figures["coarse_trip_mv"] == -246.0
    assert figures["offset_mv"] == pytest.approx(-248.125)


def test_trip_on_last_cycle():
    figures = analyse(run_text(249.0))
    assert figures["coarse_trip_mv"] == 250.0
    assert figures["offset_mv"] == pytest.approx(248.875)


def test_fine_trips_on_their_first_and_last_cycles():
    # coarse trip 10 mV, fine ramps about 8 mV from 4 and from 12 mV; the
    # up ramp trips on its cycle 1 and the down ramp on its cycle 32
    text = run_text(7.9, up_mv=4.1, down_mv=4.1)
    assert text.count("strobe up") == 2 and text.count("strobe down") == 33
    figures = analyse(text)
    assert (figures["up_trip_mv"], figures["down_trip_mv"]) == (4.25, 4.0)


@pytest.mark.parametrize("up_level, down_level, up, down", [
    (7.9, 7.9, 8.0,  7.75),
    (7.9, 8.4, 8.0,  8.25),
    (8.4, 7.9, 8.5,  7.75),
], ids=["up_above", "down_above", "up_further_above"])
def test_offset_is_the_mean_of_unequal_fine_trips(up_level, down_level, up, down):
    figures = analyse(run_text(7.9, up_level, down_level))
    assert (figures["up_trip_mv"], figures["down_trip_mv"]) == (up, down)
    assert figures["offset_mv"] == pytest.approx((up + down) / 2)


def test_fine_ramp_tripping_on_its_first_cycle_fails():
    with pytest.raises(OffsetError, match="the up ramp did not trip within 4.0 mV"):
        analyse(run_text(7.9, up_mv=3.0))


def test_fine_ramp_never_tripping_fails():
    with pytest.raises(OffsetError, match="the down ramp did not trip within 4.0 mV"):
        analyse(run_text(7.9, down_mv=3.0))


# ---------------------------------------------------------------------------
# Decision level and input tolerance
# ---------------------------------------------------------------------------
# DOUT and DOUTB must lie 720 mV apart at 900 mV, less 0.01 mV of print
# rounding.

@pytest.mark.parametrize("apart, unresolved", [(719.991, 0), (719.989, 1)])
def test_decision_level_before_trip(apart, unresolved):
    text = replace(run_text(7.9), "strobe coarse 3 -238 0 900", f"strobe coarse 3 -238 0 {apart}")
    assert analyse(text)["unresolved"] == unresolved


def test_trip_cycle_just_below_decision_level_is_no_trip():
    text = replace(run_text(7.9), "strobe coarse 65 10 900 0", "strobe coarse 65 10 719.989 0")
    with pytest.raises(OffsetError, match="stops after 66 of 126 cycles without a trip"):
        analyse(text)


@pytest.mark.parametrize("printed, passes", [("-237.9991", True), ("-237.9989", False),
                                             ("-238.0009", True), ("-238.0011", False)])
def test_input_tolerance(printed, passes):
    text = replace(run_text(7.9), "strobe coarse 3 -238 ", f"strobe coarse 3 {printed} ")
    if passes:
        analyse(text)
    else:
        with pytest.raises(OffsetError, match="coarse cycle 3 has an input of"):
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
    (GOOD.replace("strobe coarse 3 -238 0 900", "strobe coarse 3 -238 0"), "cycle line has 5 fields"),
    (GOOD.replace("strobe coarse 3 -238 0 900", "strobe coarse 3 -238 x 900"), "'x' is not a number"),
    (GOOD.replace("strobe coarse 3 -238 0 900", "strobe coarse 3 -238 inf 900"), "is not finite"),
    (GOOD.replace("strobe coarse 3 ", "strobe middle 3 "), "unknown ramp 'middle'"),
    (GOOD.replace("strobe coarse 3 ", "strobe coarse 4 "), "coarse cycle 4 follows cycle 2"),
    ("".join(line + "\n" for line in GOOD.splitlines() if not line.startswith("strobe coarse")),
     "the coarse ramp printed no cycle"),
    (GOOD.split("strobe up")[0], "the up ramp printed no cycle"),
    (GOOD.split("strobe down")[0], "the down ramp printed no cycle"),
    (GOOD.split("strobe coarse 40")[0] + "supply 900\n", "stops after 40 of 126 cycles"),
    (GOOD.replace("strobe coarse 65 10 900 0", "strobe coarse 65 10 900 0\n"
                  "strobe coarse 66 14 900 0"), "runs on past its trip in cycle 65"),
    (run_text(300.0) + "strobe up 0 246 0 900\n", "did not trip, yet the up ramp was run"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(OffsetError, match=message):
        analyse(text)


def test_ramp_longer_than_planned_fails():
    text = run_text(7.9)
    extra = "".join(f"strobe down {k} {14 - 0.25 * k:g} 900 0\n" for k in range(33))
    text = text.split("strobe down")[0] + extra + "strobe down 33 5.75 0 900\n"
    with pytest.raises(OffsetError, match="printed 34 cycles, expected at most 33"):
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
# tt sample 1 of the extracted amplifier. The coarse ramp first lies 720 mV
# apart the high way in cycle 67 at +18 mV (DOUT 900.975, DOUTB -1.47226),
# after cycle 66 at +14 mV was low. The fine ramps run about 16 mV. The up
# ramp from 12 mV trips in cycle 21 at 17.25 mV (898.198, 19.8137). The down
# ramp from 20 mV trips in cycle 12 at 17.00 mV (149.482, 897.668). The
# offset is (17.25 + 17.00) / 2 = 17.125 mV.

def test_printed_run_matches_hand_values():
    figures = analyse(CASE.read_text())
    # coarse first high at 18 mV, fine ramps about 16 mV, up first high at
    # 17.25 mV, down first low at 17.0 mV, offset (17.25 + 17.0) / 2
    assert figures == {"offset_mv": 17.125, "coarse_trip_mv": 18.0, "up_trip_mv": 17.25,
                       "down_trip_mv": 17.0, "unresolved": 0}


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
    assert result.stdout.splitlines()[0] == "offset_mv = 17.1250"


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("supply 900\n", "no cycle printed"),
    (GOOD.replace("strobe coarse 3 -238 0 900", "strobe coarse 3 -238 0 9e9x"), "not a number"),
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
