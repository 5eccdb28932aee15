# ---------------------------------------------------------------------------
# test_benchdecks.py   bench templates rendered from a sizing dict
# ---------------------------------------------------------------------------
import copy
import re

import pytest

from phabit import benchdecks, offset
from phabit.benchdecks import EDGE, GAP, OFFSET_EVALUATE_NS, OFFSET_RESET_NS, BenchError

SIZING = {
    "status": "estimate",
    "capacitance": {"c_lbl_ff": 9.0, "c_gbl_ff": 17.4, "c_gbl_bench_ff": 9.2},
    "timing": {"precharge_ns": 1.0, "write_ns": 1.0, "wl_pulse_ns": 1.0,
               "gwl_window_ns": 1.5, "sae_delay_ns": 1.0},
    "predicted": {"swing_mv": 282.36},
}

SEGMENT_FIGURES = ["swing_one_mv", "swing_zero_mv", "lbl_discharged_pct",
                   "lbl_precharged_pct", "gbl_precharged_pct"]
STUDY_FIGURES = ["share_ns", "share_low_ns", "lbl_precharge_ns", "gbl_precharge_ns", "write_ns",
                 "dv_l0_one_mv", "dv_l0_zero_mv", "dv_l0_mv"]


def printed(deck):
    return re.findall(r'^echo "(\w+) = ', deck, re.M)


def without(*keys):
    sizing = copy.deepcopy(SIZING)
    del sizing[keys[0]][keys[1]]
    return sizing


# Rendering

def test_segment_prints_its_figures_once():
    deck = benchdecks.render_segment(SIZING)
    assert printed(deck) == SEGMENT_FIGURES
    assert "cgbl     gbl   0  9.2f" in deck
    assert ".tran 1p" in deck and " 0 5p" in deck


def test_study_adds_settle_figures():
    deck = benchdecks.render_segment(SIZING, study=True)
    assert printed(deck) == SEGMENT_FIGURES + STUDY_FIGURES


def test_every_deck_renders_and_ends():
    decks = benchdecks.render_all(SIZING)
    assert set(decks) == {"segment", "segment_study", "discharge", "capacitance", "offset",
                          "offset_check"}
    for deck in decks.values():
        assert deck.splitlines()[0].startswith("* ")
        assert deck.rstrip().endswith(".end")
        assert "{{" not in deck and ".lib" not in deck and "seed" not in deck


def test_discharge_and_capacitance_figures():
    decks = benchdecks.render_all(SIZING)
    assert printed(decks["discharge"]) == ["discharge_ns", "crossed"]
    assert printed(decks["capacitance"]) == ["c_lbl_ff", "c_lblx_ff", "c_gbl_segment_ff",
                                             "c_gbl_precharge_ff", "c_gbl_driver_ff",
                                             "c_c_segment_ff", "c_c_precharge_ff",
                                             "c_c_driver_ff", "cal_ff"]


def test_local_difference_is_taken_as_gwl_rises():
    # the high local line less the low one: LBLX is low reading a 1
    deck = benchdecks.render_segment(SIZING, study=True)
    line = benchdecks.segment_sequence(benchdecks.segment_timing(SIZING, True))
    for row in (0, 1):
        at = f"{line.marks[f'read{row}_gwl']:.4f}n"
        assert f"meas tran lbl_at{row}  find v(lbl)  at={at}" in deck
        assert f"meas tran lblx_at{row} find v(lblx) at={at}" in deck
    assert "let dv_l0_one_mv  = 1000 * (lbl_at0 - lblx_at0)" in deck
    assert "let dv_l0_zero_mv = 1000 * (lblx_at1 - lbl_at1)" in deck


def test_coupling_is_the_charge_that_holds_the_other_line():
    deck = benchdecks.render_all(SIZING)["capacitance"]
    assert "xseg_g   vdd    vdd    gbl_s gblx_s" in deck
    assert "xpre_g   gbl_p  gblx_p vdd   vdd 0 precharge_gbl" in deck
    assert "xdriver  gbl_d  gblx_d 0     0   vdd 0 write_driver" in deck
    for node in ("gblx_s", "gblx_p", "gblx_d"):
        assert f"v{node}  {node}  0  {{vdd}}" in deck
    assert "let c_c_segment_ff = 1e15 * abs(q_vgblx_s) / step_gbl_s" in deck


def test_capacitance_study_sets_every_bitcell():
    deck = benchdecks.render_all(SIZING)["capacitance"]
    (ic,) = [line for line in deck.splitlines() if line.startswith(".ic ")]
    for inst in ("xseg_l", "xseg_lx", "xseg_g"):
        for row, data in enumerate(benchdecks.SEGMENT_DATA):
            high, low = ("{vdd}", "0") if data else ("0", "{vdd}")
            assert f"v({inst}.q{row})={high} v({inst}.qb{row})={low}" in ic


# Sequence

def test_phases_follow_sizing():
    line = benchdecks.segment_sequence(benchdecks.segment_timing(SIZING, study=False))
    marks = line.marks
    assert marks["read0_sense"] - marks["read0_gwl"] == pytest.approx(1.0)
    assert marks["read1_share_end"] - marks["read1_gwl"] == pytest.approx(1.5 + EDGE / 2)
    assert marks["precharge1_end"] - marks["precharge1"] == pytest.approx(1.0 + EDGE / 2)
    order = ["write0", "precharge0", "write1", "precharge1", "read0_wl", "read0_gwl", "read0_sense",
             "write2", "precharge2", "read1_wl", "read1_gwl", "read1_sense"]
    assert [marks[m] for m in order] == sorted(marks[m] for m in order)
    assert max(marks.values()) < line.now


def test_study_phases_are_long():
    timing = benchdecks.segment_timing(SIZING, study=True)
    assert timing["write_ns"] == timing["precharge_ns"] == benchdecks.STUDY_PHASE_NS
    assert timing["sae_delay_ns"] == 1.0


def test_each_read_follows_a_write_of_opposite_data():
    line = benchdecks.segment_sequence(benchdecks.segment_timing(SIZING, study=False))
    data = {0: 1, 1: 0, 2: 1}
    for read, last_write in ((0, 1), (1, 2)):
        assert line.marks[f"write{last_write}"] < line.marks[f"read{read}_wl"]
        assert data[read] != data[last_write]


def test_pwl_levels_use_supply():
    line = benchdecks.Timeline({"a": 0})
    line.wait(1.0)
    line.set("a", 1)
    assert line.pwl("a") == "pwl(0.0000n 0 1.0000n 0 1.0500n {vdd})"


def test_mark_twice_fails():
    line = benchdecks.Timeline({"a": 0})
    line.mark("x")
    with pytest.raises(BenchError, match="marked twice"):
        line.mark("x")


# Offset bench

PERIOD = OFFSET_RESET_NS + OFFSET_EVALUATE_NS


def test_offset_common_mode_is_half_the_swing_below_vdd():
    deck = benchdecks.render_offset(SIZING)
    assert ".param common_mode = {vdd - 0.14118}" in deck
    assert "binp     inp       0  v = common_mode + " in deck
    assert "binn     inn       0  v = common_mode - " in deck


def test_offset_deck_runs_four_ramps_and_check_adds_strobes():
    # each fine ramp is followed by its wide ramp, run when it is not placed
    deck = benchdecks.render_offset(SIZING)
    check = benchdecks.render_offset(SIZING, check=True)
    ramps = re.compile(r'echo "strobe (\w+) ')
    order = ["coarse", "medium", "up", "up_wide", "down", "down_wide"]
    stages = [name for name in order for _ in (0, 1)]
    assert ramps.findall(deck) == stages
    assert ramps.findall(check) == stages + ["above", "above", "below", "below"]
    assert 'echo "deck_offset_mv = $&offset_mv"' in check and "deck_offset_mv" not in deck
    assert not re.search(r"^\s*(alterparam|reset)\b", check, re.M)


def test_offset_runs_stop_after_their_last_strobe():
    deck = benchdecks.render_offset(SIZING, check=True)
    step = benchdecks.OFFSET_STEP_NS
    stops = re.findall(rf"^\s*tran 7.0n ([\d.]+)n 0 {step}n$", deck, re.M)
    cycles = [17, 11, 13, 33, 18, 25, 1, 1]
    assert [float(stop) for stop in stops] == pytest.approx([(n + 1) * PERIOD + GAP for n in cycles])


def test_offset_step_limit_lies_below_the_regeneration_time_constant():
    # about 0.16 ns near balance at ff_hot, the fastest corner
    assert benchdecks.OFFSET_STEP_NS <= 0.16


def test_offset_decision_node_stays_far_from_zero():
    # A node near 0 V is held to vntol by ngspice's convergence test, which
    # the difference of DOUT and DOUTB cannot meet near balance.
    deck = benchdecks.render_offset(SIZING, check=True)
    level = benchdecks.OFFSET_DECISION_LEVEL
    margin = benchdecks.OFFSET_STOP_MARGIN
    stops = [float(x) for x in re.findall(r"stop when v\(decision\) [<>] ([-\d.]+)$", deck, re.M)]
    assert stops == pytest.approx([level + margin] * 4 + [level - margin] * 2, abs=margin / 10)
    assert stops[0] > level and stops[-1] < level
    # DOUT less DOUTB over VDD, less the level, lies within plus and minus 2
    assert level - 2 >= 1


def test_offset_stop_margin_lies_between_convergence_and_the_post_tolerance():
    # ten times the node's convergence tolerance, reltol 1e-5 of its level,
    # and within the band that the post takes as the deck did, at 900 mV
    deck = benchdecks.render_offset(SIZING)
    reltol = float(re.search(r"^\.options reltol=(\S+)", deck, re.M)[1])
    level = benchdecks.OFFSET_DECISION_LEVEL
    assert benchdecks.OFFSET_STOP_MARGIN >= 10 * reltol * level
    assert benchdecks.OFFSET_STOP_MARGIN * 900 <= offset.LEVEL_TOLERANCE_MV


def test_offset_high_and_low_turn_at_the_same_level():
    # a rising ramp stops where the difference passes the level upward and a
    # falling one where it passes it downward, so an unresolved strobe is
    # low in both
    deck = benchdecks.render_offset(SIZING)
    level = benchdecks.OFFSET_DECISION_LEVEL
    resolved = offset.RESOLVED
    assert (f"bdecision decision 0  v = {level} + v(read) * ((v(dout) - v(doutb)) / v(vdd) "
            f"- {resolved})") in deck


def test_offset_decision_is_read_just_before_sae_falls():
    # One read pulse a counted cycle, its apex OFFSET_READ_NS before SAE
    # starts to fall, and none through the leading strobe, whose decision
    # is still being reset when the first counted cycle starts.
    cycles = 4
    line, _, _, read, _ = benchdecks.offset_sequence(cycles)
    width = benchdecks.OFFSET_READ_NS
    apexes = [t for t, level in read if level == 1]
    assert apexes == pytest.approx([line.marks[f"decide{k}"] for k in range(cycles)])
    assert apexes == pytest.approx([(k + 2) * PERIOD - width for k in range(cycles)])
    assert read[0] == (0.0, 0)
    assert [level for _, level in read[1:]] == [0, 1, 0] * cycles
    times = [t for t, _ in read]
    assert times == sorted(times) and len(set(times)) == len(times)

    # SAE is high through every pulse
    sae = line.points["sae"]
    rises = [t for (t, old), (_, new) in zip(sae, sae[1:]) if old == 0 and new == 1]
    falls = [t for (t, old), (_, new) in zip(sae, sae[1:]) if old == 1 and new == 0]
    ends = falls[1:] + [line.now]
    for k, apex in enumerate(apexes):
        assert rises[k + 1] + EDGE <= apex - width
        assert ends[k] == pytest.approx(apex + width)
    assert apexes[0] > PERIOD + OFFSET_RESET_NS


def test_offset_reset_carries_breakpoints_while_sae_is_low():
    cycles = 4
    line, _, _, _, settle = benchdecks.offset_sequence(cycles)
    delays = benchdecks.OFFSET_SETTLE_NS
    times = [t for t, _ in settle[1:]]
    assert times == pytest.approx([s * PERIOD + d for s in range(cycles + 1) for d in delays])
    assert all(level == 0 for _, level in settle)
    for time in times:
        within = time - (time // PERIOD) * PERIOD
        assert EDGE < within < OFFSET_RESET_NS


def test_offset_sequence_strobes_once_a_cycle():
    cycles = 5
    line, steps, _, _, _ = benchdecks.offset_sequence(cycles)
    rises = [t for (t, old), (_, new) in zip(line.points["sae"], line.points["sae"][1:])
             if old == 0 and new == 1]
    assert rises == pytest.approx([s * PERIOD + OFFSET_RESET_NS for s in range(cycles + 1)])
    assert [line.marks[f"decide{k}"] for k in range(cycles)] == \
        pytest.approx([(k + 2) * PERIOD - benchdecks.OFFSET_READ_NS for k in range(cycles)])
    assert line.now == pytest.approx((cycles + 1) * PERIOD)


def test_offset_input_steps_while_sae_is_low():
    cycles = 5
    line, steps, _, _, _ = benchdecks.offset_sequence(cycles)
    assert [level for _, level in steps] == [0, 0, 1, 1, 2, 2, 3, 3, 4]
    for time, _ in steps[1:]:
        strobe = int(time // PERIOD)
        assert strobe * PERIOD + EDGE <= time <= strobe * PERIOD + OFFSET_RESET_NS - GAP


def test_offset_lead_moves_only_the_leading_strobe():
    # the lead shape drops with the first input step's timing, while SAE
    # is low after the leading strobe
    line, steps, lead, _, _ = benchdecks.offset_sequence(5)
    assert lead == [(0.0, 1), (pytest.approx(PERIOD + EDGE + GAP), 1),
                    (pytest.approx(PERIOD + 2 * EDGE + GAP), 0)]
    assert lead[2][0] < PERIOD + OFFSET_RESET_NS


def test_offset_leading_strobe_sits_a_coarse_step_outside_each_ramp():
    # below the rising ramps, above the falling one, and at their own
    # input for the cross-check's strobes
    check = benchdecks.render_offset(SIZING, check=True)
    leads = re.findall(r"^\s*alter vlead dc = (\S+)$", check, re.M)
    assert leads == ["-0.016", "-0.016", "-0.016", "-0.016", "0.016", "0.016", "0.0", "0.0"]
    assert "vlead    lead      0  -0.016" in check
    assert "+ v(shape) * v(lead)) / 2" in check


def test_offset_steps_follow_the_plan():
    deck = benchdecks.render_offset(SIZING)
    assert "vfirst   first     0  -0.128" in deck and "vstep    step      0  0.016" in deck
    steps = re.findall(r"^\s*alter vstep dc = (\S+)$", deck, re.M)
    assert steps == ["0.002", "0.00025", "-0.00025"]

    # each later ramp starts this far from the trip before it, in mV
    starts = re.findall(r"^\s*let first_v = \((\$?\w+) ([-+]) (\S+)\) / 1000$", deck, re.M)
    assert starts == [("trip_mv", "-", "18.0"), ("$medium_trip", "-", "2.0"),
                      ("$medium_trip", "-", "5.0"), ("$up_trip", "+", "0.25"),
                      ("$up_trip", "+", "2.0")]

    # the count runs long enough for the longest ramp, the wide rising one
    count = deck.split("vcount   count     0  pwl(")[1].split("+ )")[0]
    levels = [int(level) for level in re.findall(r"^\+ [\d.]+n (\d+)$", count, re.M)]
    cycles = offset.up_wide_ramp(0.0).cycles
    assert levels == [0] + [j + i for j in range(cycles - 1) for i in (0, 1)]
    assert levels[-1] == cycles - 1


@pytest.mark.parametrize("swing, passes", [(899.99, True), (900.0, False)])
def test_offset_swing_below_vdd(swing, passes):
    sizing = copy.deepcopy(SIZING)
    sizing["predicted"]["swing_mv"] = swing
    if passes:
        benchdecks.render_offset(sizing)
    else:
        with pytest.raises(BenchError, match="swing_mv 900.0 is not below VDD"):
            benchdecks.render_offset(sizing)


@pytest.mark.parametrize("value", ["282.36", None, True, 0, -1.0])
def test_offset_garbled_swing_fails(value):
    sizing = copy.deepcopy(SIZING)
    sizing["predicted"]["swing_mv"] = value
    with pytest.raises(BenchError, match="swing_mv"):
        benchdecks.render_offset(sizing)


def test_offset_without_prediction_fails():
    sizing = copy.deepcopy(SIZING)
    del sizing["predicted"]
    with pytest.raises(BenchError, match="sizing has no predicted"):
        benchdecks.render_offset(sizing)


# Missing and wrong sizing

@pytest.mark.parametrize("keys", [("capacitance", "c_gbl_bench_ff"), ("timing", "wl_pulse_ns"),
                                  ("timing", "sae_delay_ns"), ("timing", "precharge_ns"),
                                  ("predicted", "swing_mv")])
def test_missing_key_fails(keys):
    with pytest.raises(BenchError, match=f"sizing has no {'.'.join(keys)}"):
        benchdecks.render_all(without(*keys))


def test_missing_section_fails():
    sizing = copy.deepcopy(SIZING)
    del sizing["timing"]
    with pytest.raises(BenchError, match="sizing has no timing"):
        benchdecks.render_segment(sizing)


@pytest.mark.parametrize("value", ["1.0", None, True, 0, -1.0])
def test_garbled_value_fails(value):
    sizing = copy.deepcopy(SIZING)
    sizing["timing"]["write_ns"] = value
    with pytest.raises(BenchError, match="write_ns"):
        benchdecks.render_segment(sizing)


def test_sense_instant_just_inside_window_passes():
    sizing = copy.deepcopy(SIZING)
    sizing["timing"]["sae_delay_ns"] = 1.5 - EDGE - 0.001
    benchdecks.render_segment(sizing)


def test_sense_instant_just_past_window_fails():
    sizing = copy.deepcopy(SIZING)
    sizing["timing"]["sae_delay_ns"] = 1.5 - EDGE
    with pytest.raises(BenchError, match="outside the GWL window"):
        benchdecks.render_segment(sizing)


# Command line

def test_main_writes_every_deck(tmp_path, monkeypatch):
    # The reader's own checks are tested with the sizing code.
    monkeypatch.setattr(benchdecks.sizing_code, "load", lambda path: SIZING)
    benchdecks.main(tmp_path / "sizing.json", tmp_path / "benches")
    assert sorted(p.name for p in (tmp_path / "benches").iterdir()) == \
        ["capacitance.sp", "discharge.sp", "offset.sp", "offset_check.sp", "segment.sp",
         "segment_study.sp"]


def test_main_without_sizing_fails(tmp_path):
    with pytest.raises(SystemExit, match="sizing.json: no such file"):
        benchdecks.main(tmp_path / "sizing.json", tmp_path / "benches")


def test_main_with_garbled_sizing_fails(tmp_path):
    source = tmp_path / "sizing.json"
    source.write_text('{"timing": ')
    with pytest.raises(SystemExit, match="sizing.json: not valid JSON"):
        benchdecks.main(source, tmp_path / "benches")
