# ---------------------------------------------------------------------------
# test_sizing.py   sizing rules, record reader and writer, sizing.json
# ---------------------------------------------------------------------------
import copy
import json
import math
import tomllib
from pathlib import Path

import pytest

from phabit import sizing
from phabit.kit import Pelgrom
from phabit.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "phabit" / "characterisation.toml"


# Round mismatch coefficients and sense-amplifier sizes, so that the offset
# rule can be followed by hand. The kit's own are read in test_kit.py.
MISMATCH = {"nmos": Pelgrom(a_vt=0.004, a_beta=0.0), "pmos": Pelgrom(a_vt=0.002, a_beta=0.0)}
SENSE = {
    "input_pair": {"width": 3.0, "length": 0.4},
    "latch_n":    {"width": 1.0, "length": 0.5},
    "latch_p":    {"width": 1.0, "length": 0.5},
}


@pytest.fixture(autouse=True)
def fixed_offset_inputs(monkeypatch):
    monkeypatch.setattr(sizing.kit, "mismatch", lambda: MISMATCH)
    monkeypatch.setattr(sizing, "sense_sizes", lambda: copy.deepcopy(SENSE))


def corner_run(study, corner):
    return f"signoff sim signoff/studies.toml {study} --corner {corner}"


# Gains at tt that keep the offset hand point round. ff_hot's latch NMOS
# alone would break the target, so a rule reading it would fail.
GAINS = {corner: {"input_pair_gain": 1.0, "latch_n_gain": 0.5, "latch_p_gain": 0.25}
         for corner in sizing.CORNERS}
GAINS["ff_hot"]["latch_n_gain"] = 2.0


def good_record():
    discharge = {"tt": 0.62, "ss_cold": 0.83, "ss_hot": 0.70, "ff_cold": 0.40, "ff_hot": 0.45}
    share = {"tt": 0.41, "ss_cold": 0.674, "ss_hot": 0.62, "ff_cold": 0.30, "ff_hot": 0.32}
    dv_l0 = {"tt": 930.0, "ss_cold": 925.0, "ss_hot": 935.0, "ff_cold": 940.0, "ff_hot": 945.0}
    lbl = {"tt": 0.30, "ss_cold": 0.52, "ss_hot": 0.47, "ff_cold": 0.20, "ff_hot": 0.22}
    gbl = {"tt": 0.45, "ss_cold": 0.71, "ss_hot": 0.66, "ff_cold": 0.31, "ff_hot": 0.33}
    write = {"ss_cold": 0.8, "sf_cold": 1.3, "sf_hot": 1.1}
    return {
        "record": {"command": "make resize", "date": "2026-12-24", "status": "measured"},
        "sizes": sizing.drawn_sizes(),
        "capacitance": {
            "c_lbl_ff": 9.1, "c_gbl_segment_ff": 6.2, "c_gbl_precharge_ff": 1.1,
            "c_gbl_driver_ff": 0.9, "c_gbl_rest_ff": 3.0,
            "run": "signoff sim signoff/studies.toml capacitance --corner tt",
            "rest": "sense-amp input gates and foot wiring",
            "c_c_segment_ff": 1.2, "c_c_precharge_ff": 0.2, "c_c_driver_ff": 0.2, "c_c_ff": 5.0,
            "coupling": "charge drawn from the held other line of the column",
        },
        "offset": {corner: dict(gains, run=corner_run("referral", corner) + " --schematic")
                   for corner, gains in GAINS.items()},
        "offset_beta": {"input_vov_v": 0.2, "latch_vov_v": 0.2,
                        "run": "estimate, not measured by make resize"},
        "discharge": {corner: {"samples": 100, "crossed": 100, "worst_ns": worst,
                               "run": corner_run("discharge", corner) + " --samples 100"}
                      for corner, worst in discharge.items()},
        "settle": {corner: {"share_ns": share[corner], "lbl_precharge_ns": lbl[corner],
                            "gbl_precharge_ns": gbl[corner], "dv_l0_mv": dv_l0[corner],
                            "run": corner_run("segment_study", corner)}
                   for corner in share},
        "write": {corner: {"write_ns": time, "run": corner_run("write_study", corner)}
                  for corner, time in write.items()},
    }


def written(tmp_path, record):
    path = tmp_path / "characterisation.toml"
    sizing.write_record(path, record)
    return path


def sized(tmp_path, record):
    return sizing.size(sizing.read_record(written(tmp_path, record)))


# ---------------------------------------------------------------------------
# Rules at one point
# ---------------------------------------------------------------------------

def test_transfer_gate_hand_point(tmp_path):
    # 1.3 um * 0.674 ns (ss_cold) / 1.0 ns = 0.8762 um, 0.877 rounded up
    result = sized(tmp_path, good_record())
    assert result["required"]["transfer_gate"] == {"n_width": 0.877, "p_width": 0.877}
    assert result["predicted"]["slowest"]["share"] == "ss_cold"


def test_precharge_hand_points(tmp_path):
    # local 0.5 um * 0.52 ns / 1.0 ns = 0.26 um, global 1.0 um * 0.71 ns / 1.0 ns = 0.71 um
    result = sized(tmp_path, good_record())
    assert result["required"]["precharge"] == {"width": 0.26}
    assert result["required"]["precharge_gbl"] == {"width": 0.71}


def test_write_driver_hand_point(tmp_path):
    # 1.0 um * 1.3 ns (sf_cold) / 2.0 ns = 0.65 um
    result = sized(tmp_path, good_record())
    assert result["required"]["write_driver"] == {"width": 0.65}
    assert result["predicted"]["slowest"]["write"] == "sf_cold"


def test_wl_pulse_hand_point(tmp_path):
    # 1.25 * 0.83 ns = 1.0375 ns, rounded up to 1.038 ns
    result = sized(tmp_path, good_record())
    assert result["timing"]["wl_pulse_ns"] == 1.038
    assert result["predicted"]["slowest"]["discharge"] == "ss_cold"


def test_sae_delay_hand_point(tmp_path):
    # 1.25 * 0.674 ns = 0.8425 ns, rounded up to 10 ps is 0.85 ns
    assert sized(tmp_path, good_record())["timing"]["sae_delay_ns"] == 0.85


@pytest.mark.parametrize("share, passes", [(0.79, True), (0.793, False)])
def test_sae_delay_inside_the_gwl_window(tmp_path, share, passes):
    # 1.25 * 0.79 ns rounds up to 0.99 ns, 1.25 * 0.793 ns to 1.0 ns
    record = good_record()
    record["settle"]["ss_cold"]["share_ns"] = share
    if passes:
        assert sized(tmp_path, record)["timing"]["sae_delay_ns"] == 0.99
    else:
        with pytest.raises(SizingError, match=r"SAE delay of 1.0 ns \(1.25 x the share's 0.793 ns "
                                              r"at ss_cold\) does not fall inside the GWL window"):
            sized(tmp_path, record)


def test_timing_budgets(tmp_path):
    timing = sized(tmp_path, good_record())["timing"]
    assert timing["precharge_ns"] == 1.0
    assert timing["gwl_window_ns"] == 1.0
    assert timing["write_ns"] == 2.0


def test_capacitance_and_swing_hand_point(tmp_path):
    # C_GBL = 2 * 6.2 + 1.1 + 0.9 + 3.0 = 17.4 fF
    # bench = 17.4 - (6.2 + 1.1 + 0.9) = 9.2 fF, its coupling 1.2 + 0.2 + 0.2 = 1.6 fF
    # swing = 930 mV * 9.1 / (9.1 + 17.4 + 5.0) = 268.67 mV at tt
    # and 945 mV * 9.1 / 31.5 = 273.0 mV at ff_hot
    result = sized(tmp_path, good_record())
    assert result["capacitance"] == {"c_lbl_ff": 9.1, "c_gbl_ff": 17.4, "c_gbl_bench_ff": 9.2,
                                     "c_c_ff": 5.0, "c_c_bench_ff": 1.6}
    assert result["predicted"]["swing_mv"] == 268.67
    assert result["predicted"]["swing_corners"]["tt"] == 268.67
    assert result["predicted"]["swing_corners"]["ff_hot"] == 273.0
    assert set(result["predicted"]["swing_corners"]) == set(sizing.CORNERS)


@pytest.mark.parametrize("low, high", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_least_swing_follows_the_least_local_difference(tmp_path, low, high):
    record = good_record()
    record["settle"][low]["dv_l0_mv"] = 900.0
    record["settle"][high]["dv_l0_mv"] = 950.0
    swings = sized(tmp_path, record)["predicted"]["swing_corners"]
    assert min(swings, key=swings.get) == low


@pytest.mark.parametrize("change, message", [
    (lambda record: record["capacitance"].pop("c_c_ff"), r"\[capacitance\] lacks c_c_ff"),
    (lambda record: record["capacitance"].pop("c_c_driver_ff"),
     r"\[capacitance\] lacks c_c_driver_ff"),
    (lambda record: record["capacitance"].update(c_c_ff=-1.0), "not a positive finite number"),
    (lambda record: record["capacitance"].pop("coupling"), r"\[capacitance\] lacks coupling"),
    (lambda record: record["settle"]["ff_cold"].pop("dv_l0_mv"),
     r"\[settle.ff_cold\] lacks dv_l0_mv"),
    (lambda record: record["settle"]["tt"].update(dv_l0_mv="930"), "is not a number"),
], ids=["no_coupling", "no_driver_coupling", "negative_coupling", "no_coupling_run",
        "no_local_difference", "garbled_local_difference"])
def test_record_without_coupling_or_local_difference_fails(tmp_path, change, message):
    record = good_record()
    change(record)
    with pytest.raises(SizingError, match=message):
        sizing.read_record(written(tmp_path, record))


def test_record_without_coupling_reads_for_a_whole_resize(tmp_path):
    record = good_record()
    for key in sizing.COUPLING_KEYS + sizing.COUPLING_TEXT:
        del record["capacitance"][key]
    for table in record["settle"].values():
        del table["dv_l0_mv"]
    path = written(tmp_path, record)
    sizing.read_record(path, coupling=False)
    with pytest.raises(SizingError, match="lacks c_c_segment_ff"):
        sizing.read_record(path)


def test_offset_hand_point(tmp_path):
    # latch NMOS sqrt(2) * 4 mV um / sqrt(0.5 um2) = 8 mV, times 0.5 = 4 mV
    # latch PMOS sqrt(2) * 2 mV um / sqrt(0.5 um2) = 4 mV, times 0.25 = 1 mV
    # input pair 2 * 16 mV2 um2 / (64 - 17) mV2 = 0.680851 um2, 0.681 rounded up
    # predicted sqrt(32 / 1.2 + 17) = 6.608 mV
    result = sized(tmp_path, good_record())
    assert result["required"]["input_pair"] == {"gate_area_um2": 0.681}
    assert result["predicted"]["offset_sigma_mv"] == 6.608


@pytest.mark.parametrize("offset, passes", [(-1e-6, False), (1e-6, True)],
                         ids=["below", "above"])
def test_input_pair_area_at_the_limit(offset, passes):
    sense = copy.deepcopy(SENSE)
    sense["input_pair"] = {"width": (32 / 47 + offset) / 0.4, "length": 0.4}
    if passes:
        sizing.size(good_record(), sense=sense)
    else:
        with pytest.raises(SizingError, match=r"input_pair gate area is drawn at .* um2 but "
                                              r"0.680851 um2 is required"):
            sizing.size(good_record(), sense=sense)


def test_offset_hand_point_with_an_input_gain(tmp_path):
    # input pair 1.25^2 * 2 * 16 mV2 um2 / (64 - 17) mV2 = 1.063830 um2, 1.064 rounded up
    # predicted sqrt(1.25^2 * 32 / 1.2 + 17) = 7.659 mV
    record = good_record()
    record["offset"]["tt"]["input_pair_gain"] = 1.25
    result = sized(tmp_path, record)
    assert result["required"]["input_pair"] == {"gate_area_um2": 1.064}
    assert result["predicted"]["offset_sigma_mv"] == 7.659


@pytest.mark.parametrize("gain, passes", [(1.001, False), (0.999, True)],
                         ids=["above", "below"])
def test_latch_alone_at_the_target(gain, passes):
    # a gain of 1.0 would put the latch NMOS alone at 8 mV, leaving nothing for the pair
    record = good_record()
    record["offset"]["tt"].update(latch_n_gain=gain, latch_p_gain=1e-9)
    sense = copy.deepcopy(SENSE)
    sense["input_pair"] = {"width": 1000.0, "length": 10.0}
    if passes:
        sizing.size(record, sense=sense)
    else:
        with pytest.raises(SizingError, match="the latch alone gives 8.01 mV of offset sigma at tt"):
            sizing.size(record, sense=sense)


def test_offset_rule_reads_the_tt_gains_alone():
    record = good_record()
    base = sizing.offset_rule(record, SENSE, MISMATCH)
    for corner in ("ss_cold", "ss_hot", "ff_cold"):
        record["offset"][corner].update(input_pair_gain=3.0, latch_n_gain=1.5)
    assert sizing.offset_rule(record, SENSE, MISMATCH) == base


def test_offset_rule_uses_the_kit_coefficients():
    # doubling the NMOS A_VT quadruples the required input area
    base = sizing.offset_rule(good_record(), SENSE, MISMATCH)[0]
    wide = {"input_pair": {"width": 100.0, "length": 1.0},
            "latch_n": {"width": 1e6, "length": 1e6}, "latch_p": {"width": 1e6, "length": 1e6}}
    doubled = {"nmos": Pelgrom(a_vt=0.008, a_beta=0.0), "pmos": MISMATCH["pmos"]}
    single = sizing.offset_rule(good_record(), wide, MISMATCH)[0]
    assert sizing.offset_rule(good_record(), wide, doubled)[0] == pytest.approx(4 * single, rel=1e-3)
    assert base > single


def test_cells_and_status(tmp_path):
    result = sized(tmp_path, good_record())
    assert result["status"] == "measured"
    assert result["cells"]["precharge_gbl"] == {"width": 1.0, "eq_width": 0.5, "length": 0.13}
    assert set(result["cells"]) == set(sizing.CELLS)


def test_round_up_never_down():
    assert sizing.round_up(0.7125, 0.001) == 0.713
    assert sizing.round_up(0.712, 0.001) == 0.712
    assert sizing.round_up(0.871, 0.01) == 0.88
    assert sizing.round_up(0.87, 0.01) == 0.87


# ---------------------------------------------------------------------------
# Slowest corner in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("study, key, slowest, slow_corner, fast_corner", [
    ("discharge", "worst_ns", "discharge", "ss_hot", "ss_cold"),
    ("discharge", "worst_ns", "discharge", "ss_cold", "ss_hot"),
    ("settle", "share_ns", "share", "ss_hot", "ss_cold"),
    ("settle", "share_ns", "share", "ss_cold", "ss_hot"),
    ("settle", "lbl_precharge_ns", "lbl_precharge", "ss_hot", "ss_cold"),
    ("settle", "lbl_precharge_ns", "lbl_precharge", "ss_cold", "ss_hot"),
    ("settle", "gbl_precharge_ns", "gbl_precharge", "ss_hot", "ss_cold"),
    ("settle", "gbl_precharge_ns", "gbl_precharge", "ss_cold", "ss_hot"),
    ("write", "write_ns", "write", "sf_hot", "ss_cold"),
    ("write", "write_ns", "write", "ss_cold", "sf_hot"),
])
def test_slowest_corner_sets_rule(tmp_path, study, key, slowest, slow_corner, fast_corner):
    # the share stays short enough that SAE falls inside the GWL window
    slow, fast = (0.75, 0.7) if key == "share_ns" else (0.95, 0.9)
    record = good_record()
    for corner in record[study]:
        record[study][corner][key] = 0.1
    record[study][slow_corner][key] = slow
    record[study][fast_corner][key] = fast
    result = sized(tmp_path, record)
    assert result["predicted"]["slowest"][slowest] == slow_corner
    if slowest == "discharge":
        # 1.25 * 0.95 ns = 1.1875 ns, rounded up to 1.188 ns
        assert result["timing"]["wl_pulse_ns"] == 1.188
    elif slowest == "share":
        # 1.3 um * 0.75 ns / 1.0 ns = 0.975 um, SAE 1.25 * 0.75 ns = 0.9375 ns, 0.94 ns
        assert result["required"]["transfer_gate"]["n_width"] == 0.975
        assert result["timing"]["sae_delay_ns"] == 0.94
    elif slowest == "lbl_precharge":
        # 0.5 um * 0.95 ns / 1.0 ns = 0.475 um
        assert result["required"]["precharge"]["width"] == 0.475
    elif slowest == "gbl_precharge":
        # 1.0 um * 0.95 ns / 1.0 ns = 0.95 um
        assert result["required"]["precharge_gbl"]["width"] == 0.95
    else:
        # 1.0 um * 0.95 ns / 2.0 ns = 0.475 um
        assert result["required"]["write_driver"]["width"] == 0.475


# ---------------------------------------------------------------------------
# Width limits
# ---------------------------------------------------------------------------

# Each budget met exactly at one corner, so required equals drawn.
TIME_CASES = [
    ("transfer_gate", "n_width", "settle", "ss_cold", "share_ns", 1.0),
    ("precharge", "width", "settle", "ss_hot", "lbl_precharge_ns", 1.0),
    ("precharge_gbl", "width", "settle", "ff_hot", "gbl_precharge_ns", 1.0),
    ("write_driver", "width", "write", "sf_hot", "write_ns", 2.0),
]
TIME_IDS = [cell for cell, *_ in TIME_CASES]


@pytest.mark.parametrize("cell, field, study, corner, key, budget", TIME_CASES, ids=TIME_IDS)
def test_time_just_past_budget_fails(tmp_path, cell, field, study, corner, key, budget):
    record = good_record()
    record[study][corner][key] = budget * (1 + 1e-6)
    message = rf"{cell} {field} is drawn at .* um but .* um is required .*{corner}"
    with pytest.raises(SizingError, match=message + ".*widen the device and run make resize"):
        sized(tmp_path, record)


@pytest.mark.parametrize("cell, field, study, corner, key, budget", TIME_CASES, ids=TIME_IDS)
def test_time_just_inside_budget_passes(tmp_path, cell, field, study, corner, key, budget):
    # A share inside its budget puts SAE past the GWL window, which that rule
    # reports; the width rule itself is met.
    record = good_record()
    record[study][corner][key] = budget * (1 - 1e-6)
    if key == "share_ns":
        required, _ = sizing.transfer_gate_rule(record, sizing.drawn_sizes())
        assert required[field] <= record["sizes"][cell][field]
        with pytest.raises(SizingError, match="does not fall inside the GWL window"):
            sized(tmp_path, record)
        return
    result = sized(tmp_path, record)
    assert result["required"][cell][field] <= record["sizes"][cell][field]


# Required widths of good_record(), from the hand points above
REQUIRED = [
    ("transfer_gate", "n_width", 0.8762),
    ("transfer_gate", "p_width", 0.8762),
    ("precharge", "width", 0.26),
    ("precharge_gbl", "width", 0.71),
    ("write_driver", "width", 0.65),
]
REQUIRED_IDS = [f"{cell}.{field}" for cell, field, _ in REQUIRED]


@pytest.mark.parametrize("cell, field, required", REQUIRED, ids=REQUIRED_IDS)
def test_drawn_width_just_below_required_fails(cell, field, required):
    drawn = sizing.drawn_sizes()
    drawn[cell][field] = required - 1e-6
    with pytest.raises(SizingError, match=rf"{cell} {field} is drawn at {required - 1e-6:.6g} um "
                                          rf"but {required:.6g} um is required .*make resize"):
        sizing.size(good_record(), drawn)


@pytest.mark.parametrize("cell, field, required", REQUIRED, ids=REQUIRED_IDS)
def test_drawn_width_just_above_required_passes(cell, field, required):
    drawn = sizing.drawn_sizes()
    drawn[cell][field] = required + 1e-6
    result = sizing.size(good_record(), drawn)
    assert result["cells"][cell][field] == required + 1e-6


def test_required_width_scales_with_time():
    assert sizing.required_width(0.6, 1.2, 1.0) == pytest.approx(0.72)
    assert sizing.required_width(0.6, 0.5, 1.0) == pytest.approx(0.3)


# ---------------------------------------------------------------------------
# Records that fail
# ---------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(SizingError, match="no such record"):
        sizing.read_record(tmp_path / "characterisation.toml")


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_sample_that_never_crossed_fails(tmp_path, corner):
    record = good_record()
    record["discharge"][corner]["crossed"] = 99
    message = rf"\[discharge.{corner}\] 1 of 100 samples never crossed at {corner}"
    with pytest.raises(SizingError, match=message):
        sizing.read_record(written(tmp_path, record))


def test_too_few_samples_fail(tmp_path):
    record = good_record()
    record["discharge"]["tt"].update(samples=99, crossed=99)
    with pytest.raises(SizingError, match="99 samples, fewer than the 100 required"):
        sizing.read_record(written(tmp_path, record))


def test_more_crossed_than_run_fails(tmp_path):
    record = good_record()
    record["discharge"]["tt"]["crossed"] = 101
    with pytest.raises(SizingError, match="101 samples crossed of 100 run"):
        sizing.read_record(written(tmp_path, record))


@pytest.mark.parametrize("cell, field, value", [
    ("transfer_gate", "n_width", 0.7),
    ("bitcell", "access_length", 0.13),
    ("precharge_gbl", "width", 1.0 - 2e-9),
    ("write_driver", "length", 0.15),
    ("input_pair", "finger_width", 0.92),
    ("latch_pair", "n_width", 1.12),
    ("sense_amp", "tail_finger", 1.0),
])
def test_other_sizes_fail(tmp_path, cell, field, value):
    record = good_record()
    record["sizes"][cell][field] = value
    message = rf"\[sizes.{cell}\] {field} = .* but the drawn {cell} has"
    with pytest.raises(SizingError, match=message):
        sizing.read_record(written(tmp_path, record))


def test_sizes_within_tolerance_pass(tmp_path):
    record = good_record()
    record["sizes"]["precharge_gbl"]["width"] = 1.0 + 5e-10
    sizing.read_record(written(tmp_path, record))


def test_extra_size_field_fails(tmp_path):
    record = good_record()
    record["sizes"]["precharge"]["fingers"] = 2
    with pytest.raises(SizingError, match="holds fingers, which the precharge cell does not have"):
        sizing.read_record(written(tmp_path, record))


def test_bad_toml_fails(tmp_path):
    path = written(tmp_path, good_record())
    path.write_text(path.read_text().replace("c_lbl_ff           = 9.1", "c_lbl_ff = = 9.1"))
    with pytest.raises(SizingError, match="not valid TOML"):
        sizing.read_record(path)


def test_non_numeric_text_fails(tmp_path):
    path = written(tmp_path, good_record())
    path.write_text(path.read_text().replace("c_lbl_ff           = 9.1", 'c_lbl_ff = "9.1"'))
    with pytest.raises(SizingError, match=r"\[capacitance\] c_lbl_ff = '9.1' is not a number"):
        sizing.read_record(path)


@pytest.mark.parametrize("table, key, value, message", [
    ("capacitance", "c_lbl_ff", -9.1, "not a positive finite number"),
    ("capacitance", "c_gbl_rest_ff", 0.0, "not a positive finite number"),
    ("capacitance", "c_gbl_segment_ff", math.inf, "not finite"),
    ("capacitance", "c_gbl_driver_ff", True, "cannot be written"),
    ("capacitance", "run", 3, "is not a non-empty string"),
    ("offset_beta", "input_vov_v", -0.2, "not a positive finite number"),
], ids=["negative", "zero", "infinite", "bool", "run_number", "overdrive_negative"])
def test_bad_values_fail(tmp_path, table, key, value, message):
    record = good_record()
    record[table][key] = value
    with pytest.raises(SizingError, match=message):
        sizing.read_record(written(tmp_path, record))


@pytest.mark.parametrize("corner, key, value, message", [
    ("tt", "latch_n_gain", -0.58, r"\[offset.tt\] latch_n_gain = -0.58 is not a positive"),
    ("ss_cold", "latch_p_gain", 0.0, r"\[offset.ss_cold\] latch_p_gain = 0.0 is not a positive"),
    ("ff_hot", "input_pair_gain", "1.0", r"\[offset.ff_hot\] input_pair_gain = '1.0' is not a num"),
    ("tt", "run", "", r"\[offset.tt\] run = '' is not a non-empty string"),
], ids=["negative", "zero", "string", "no_run"])
def test_bad_gains_fail(tmp_path, corner, key, value, message):
    record = good_record()
    record["offset"][corner][key] = value
    with pytest.raises(SizingError, match=message):
        sizing.read_record(written(tmp_path, record))


@pytest.mark.parametrize("text, message", [
    ("c_gbl_segment_ff = nan", "not a positive finite number"),
    ("c_gbl_segment_ff = inf", "not a positive finite number"),
    ("c_gbl_segment_ff = true", "is not a number"),
], ids=["nan", "inf", "bool"])
def test_bad_values_in_text_fail(tmp_path, text, message):
    path = written(tmp_path, good_record())
    path.write_text(path.read_text().replace("c_gbl_segment_ff   = 6.2", text))
    with pytest.raises(SizingError, match=message):
        sizing.read_record(path)


@pytest.mark.parametrize("remove, message", [
    (("capacitance", "c_lbl_ff"), r"\[capacitance\] lacks c_lbl_ff"),
    (("capacitance", "rest"), r"\[capacitance\] lacks rest"),
    (("record", "status"), r"\[record\] lacks status"),
    (("settle",), r"lacks \[settle\]"),
    (("sizes", "write_driver"), r"lacks \[sizes.write_driver\]"),
    (("sizes", "bitcell", "pull_up_width"), r"\[sizes.bitcell\] lacks pull_up_width"),
    (("discharge", "tt", "worst_ns"), r"\[discharge.tt\] lacks worst_ns"),
    (("discharge", "ss_cold", "samples"), r"\[discharge.ss_cold\] lacks samples"),
    (("settle", "ff_hot", "gbl_precharge_ns"), r"\[settle.ff_hot\] lacks gbl_precharge_ns"),
    (("write", "sf_hot", "run"), r"\[write.sf_hot\] lacks run"),
    (("offset",), r"lacks \[offset\]"),
    (("offset", "ff_hot"), r"\[offset\] lacks the corner\(s\) ff_hot"),
    (("offset", "tt", "latch_n_gain"), r"\[offset.tt\] lacks latch_n_gain"),
    (("offset", "ss_hot", "run"), r"\[offset.ss_hot\] lacks run"),
    (("offset_beta",), r"lacks \[offset_beta\]"),
    (("offset_beta", "latch_vov_v"), r"\[offset_beta\] lacks latch_vov_v"),
    (("offset_beta", "run"), r"\[offset_beta\] lacks run"),
    (("sizes", "latch_pair"), r"lacks \[sizes.latch_pair\]"),
], ids=lambda value: ".".join(value) if isinstance(value, tuple) else None)
def test_missing_key_fails(tmp_path, remove, message):
    record = good_record()
    table = record
    for key in remove[:-1]:
        table = table[key]
    del table[remove[-1]]
    with pytest.raises(SizingError, match=message):
        sizing.read_record(written(tmp_path, record))


def test_fractional_sample_count_fails(tmp_path):
    record = good_record()
    record["discharge"]["tt"].update(samples=100.0, crossed=100.0)
    with pytest.raises(SizingError, match="samples = 100.0 is not a whole number"):
        sizing.read_record(written(tmp_path, record))


@pytest.mark.parametrize("status", ["draft", "Measured"])
def test_unknown_status_fails(tmp_path, status):
    record = good_record()
    record["record"]["status"] = status
    with pytest.raises(SizingError, match="is neither 'measured' nor 'estimate'"):
        sizing.read_record(written(tmp_path, record))


def test_bad_date_fails(tmp_path):
    record = good_record()
    record["record"]["date"] = "24.12.2026"
    with pytest.raises(SizingError, match="not a YYYY-MM-DD date"):
        sizing.read_record(written(tmp_path, record))


@pytest.mark.parametrize("study, corner", [
    ("discharge", "ff_hot"), ("discharge", "tt"), ("settle", "ss_hot"), ("settle", "ff_cold"),
    ("write", "ss_cold"), ("write", "sf_cold"), ("write", "sf_hot"),
])
def test_missing_corner_fails(tmp_path, study, corner):
    record = good_record()
    del record[study][corner]
    with pytest.raises(SizingError, match=rf"\[{study}\] lacks the corner\(s\) {corner}"):
        sizing.read_record(written(tmp_path, record))


def test_unknown_corner_fails(tmp_path):
    record = good_record()
    record["settle"]["ss_cld"] = dict(record["settle"]["ss_cold"])
    with pytest.raises(SizingError, match=r"\[settle.ss_cld\] is not a known corner"):
        sizing.read_record(written(tmp_path, record))


def test_optional_crossing_counts(tmp_path):
    # an fs_hot discharge of 0.9 ns sets the pulse, 1.25 * 0.9 ns = 1.125 ns
    record = good_record()
    record["discharge"]["fs_hot"] = dict(record["discharge"]["tt"], worst_ns=0.9)
    result = sized(tmp_path, record)
    assert result["predicted"]["slowest"]["discharge"] == "fs_hot"
    assert result["timing"]["wl_pulse_ns"] == 1.125


# ---------------------------------------------------------------------------
# sizing.json
# ---------------------------------------------------------------------------

def test_command_line_writes_sizing(tmp_path, capsys):
    record = written(tmp_path, good_record())
    out = tmp_path / "build" / "sizing.json"
    assert sizing.main([str(record), str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 9
    assert any(line.startswith("sizing: WL pulse       1.038 ns") for line in printed)
    assert sizing.load(out) == sizing.size(sizing.read_record(record))


def test_command_line_failure(tmp_path, capsys):
    record = good_record()
    record["discharge"]["ss_hot"]["crossed"] = 97
    path = written(tmp_path, record)
    out = tmp_path / "sizing.json"
    out.write_text("{}")
    assert sizing.main([str(path), str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("sizing: ") and "3 of 100 samples never crossed at ss_hot" in error
    assert not out.exists()


def test_command_line_missing_record(tmp_path, capsys):
    assert sizing.main([str(tmp_path / "none.toml"), str(tmp_path / "sizing.json")]) == 1
    assert "no such record" in capsys.readouterr().err


def test_load_missing_fails(tmp_path):
    with pytest.raises(SizingError, match="no such file"):
        sizing.load(tmp_path / "sizing.json")


def good_sizing(tmp_path):
    return sized(tmp_path, good_record())


@pytest.mark.parametrize("garble, message", [
    (lambda data: "{not json", "not valid JSON"),
    (lambda data: "[]", "not a JSON object"),
    (lambda data: data.pop("timing"), r"lacks \[timing\]"),
    (lambda data: data["timing"].pop("wl_pulse_ns"), "timing lacks wl_pulse_ns"),
    (lambda data: data["required"]["transfer_gate"].pop("p_width"), "lacks p_width"),
    (lambda data: data["cells"].pop("precharge_gbl"), r"lacks \[cells.precharge_gbl\]"),
    (lambda data: data["capacitance"].update(c_gbl_ff=-1.0), "not a positive finite number"),
    (lambda data: data["timing"].update(sae_delay_ns="0.88"), "is not a number"),
    (lambda data: data["predicted"]["slowest"].update(share="slow"), "is not a corner"),
    (lambda data: data["predicted"].pop("offset_sigma_mv"), "lacks offset_sigma_mv"),
    (lambda data: data["predicted"]["swing_corners"].pop("ss_hot"),
     "predicted.swing_corners lacks ss_hot"),
    (lambda data: data["capacitance"].pop("c_c_ff"), "capacitance lacks c_c_ff"),
    (lambda data: data.update(status="draft"), "is neither"),
    (lambda data: data["cells"]["transfer_gate"].update(n_width=0.7), "differs from the drawn"),
], ids=["text", "list", "no_timing", "no_pulse", "no_p_width", "no_cell", "negative",
        "string", "corner", "offset", "swing_corner", "coupling", "status", "stale_cells"])
def test_load_garbled_fails(tmp_path, garble, message):
    data = good_sizing(tmp_path)
    text = garble(data)
    path = tmp_path / "sizing.json"
    path.write_text(text if isinstance(text, str) else json.dumps(data))
    with pytest.raises(SizingError, match=message):
        sizing.load(path)


def test_load_nan_fails(tmp_path):
    data = good_sizing(tmp_path)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data).replace('"swing_mv": 268.67', '"swing_mv": NaN', 1))
    with pytest.raises(SizingError, match="swing_mv = nan is not a positive finite number"):
        sizing.load(path)


# ---------------------------------------------------------------------------
# Record writer
# ---------------------------------------------------------------------------

def test_write_record_round_trip(tmp_path):
    record = good_record()
    path = written(tmp_path, record)
    with open(path, "rb") as f:
        assert tomllib.load(f) == record


def test_write_record_banner(tmp_path):
    lines = written(tmp_path, good_record()).read_text().splitlines()
    assert lines[0] == lines[2] == "# " + "-" * 75
    assert lines[1].startswith("# characterisation.toml   ")
    assert "Generated by `make resize`" in lines[3]
    assert "remade" in lines[4]


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(notes={"a": 1}), "unknown table"),
    (lambda data: data["capacitance"].update(c_lbl_ff=math.nan), "not finite"),
    (lambda data: data["capacitance"].update(run="two\nlines"), "control character"),
    (lambda data: data["capacitance"].update(run=None), "cannot be written"),
    (lambda data: data.update(settle=[1, 2]), r"\[settle\] is not a table"),
], ids=["table", "nan", "newline", "none", "list"])
def test_write_record_refuses(tmp_path, change, message):
    record = good_record()
    change(record)
    with pytest.raises(SizingError, match=message):
        written(tmp_path, record)


# ---------------------------------------------------------------------------
# Committed record
# ---------------------------------------------------------------------------

def test_committed_record_reads():
    record = sizing.read_record(RECORD)
    assert record["record"]["status"] in ("estimate", "measured")


def test_committed_record_is_what_the_writer_gives(tmp_path):
    with open(RECORD, "rb") as f:
        record = tomllib.load(f)
    path = tmp_path / RECORD.name
    sizing.write_record(path, record)
    assert path.read_bytes() == RECORD.read_bytes()


def test_estimate_run_that_does_not_say_so_fails(tmp_path):
    record = good_record()
    record["record"]["status"] = "estimate"
    for study in ("discharge", "settle", "write", "offset"):
        for table in record[study].values():
            table["run"] = "estimate from C * VDD / I"
    record["capacitance"].update(run="estimate of wire", rest="estimate of the rest",
                                 coupling="estimate of the coupling")
    sizing.read_record(written(tmp_path, record))
    record["write"]["sf_hot"]["run"] = corner_run("write_study", "sf_hot")
    with pytest.raises(SizingError, match=r"\[write.sf_hot\] run .* does not say it is an estimate"):
        sizing.read_record(written(tmp_path, record))


def test_estimate_gains_that_do_not_say_so_fail(tmp_path):
    record = good_record()
    record["record"]["status"] = "estimate"
    for study in ("discharge", "settle", "write"):
        for table in record[study].values():
            table["run"] = "estimate from C * VDD / I"
    record["capacitance"].update(run="estimate of wire", rest="estimate of the rest",
                                 coupling="estimate of the coupling")
    with pytest.raises(SizingError, match=r"\[offset.tt\] run .* does not say it is an estimate"):
        sizing.read_record(written(tmp_path, record))


# ---------------------------------------------------------------------------
# Record without its offset part, as make resize --only offset reads it
# ---------------------------------------------------------------------------

def without_offset(record):
    for name in sizing.OFFSET_TABLES:
        del record[name]
    for name in sizing.SENSE_CELLS:
        del record["sizes"][name]
    return record


def test_record_without_offset_part_reads_for_resize(tmp_path):
    path = written(tmp_path, without_offset(good_record()))
    sizing.read_record(path, offset=False)
    with pytest.raises(SizingError, match=r"lacks \[sizes.input_pair\]"):
        sizing.read_record(path)


def test_record_without_offset_part_still_checks_the_rest(tmp_path):
    record = without_offset(good_record())
    del record["settle"]["ss_hot"]
    with pytest.raises(SizingError, match=r"\[settle\] lacks the corner\(s\) ss_hot"):
        sizing.read_record(written(tmp_path, record), offset=False)
