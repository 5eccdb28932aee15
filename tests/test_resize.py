# ---------------------------------------------------------------------------
# test_resize.py   collection of the characterisation studies
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import resize  # noqa: E402
from phabit import benchdecks, sizing  # noqa: E402
from resize import StudyError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "resize"


def write_log(folder, **values):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: * run at tt, 0.9 v, 27 c"] + [f"{k} = {v}" for k, v in values.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


CAPACITANCE = {"c_lbl_ff": 4.9, "c_lblx_ff": 4.9, "c_gbl_segment_ff": 1.04,
               "c_gbl_precharge_ff": 0.84, "c_gbl_driver_ff": 1.06, "c_c_segment_ff": 0.9,
               "c_c_precharge_ff": 0.05, "c_c_driver_ff": 0.02, "cal_ff": 10.0}
REST = {"c_gbl_rest_ff": 5.1, "rest": "estimate, sense amplifier not drawn",
        "c_c_ff": 6.6, "coupling": "estimate, sense amplifier not drawn"}
OFFSET = {corner: {"input_pair_gain": 1.0, "latch_n_gain": 0.58, "latch_p_gain": 0.02,
                   "run": "signoff sim signoff/studies.toml referral --schematic"}
          for corner in resize.CORNERS}
SETTLE = {"share_low_ns": 0.27, "lbl_precharge_ns": 0.20, "gbl_precharge_ns": 0.49, "write_ns": 0.28,
          "dv_l0_mv": 930.0}


# Figures of one run

def test_settle_figures_read():
    found = resize.settle(CASES / "settle", "tt")
    assert found == {"share_ns": 0.30231, "lbl_precharge_ns": 0.35779,
                     "gbl_precharge_ns": 0.69485, "write_ns": 0.58345, "dv_l0_mv": 921.737}


def test_run_without_figure_fails():
    with pytest.raises(StudyError, match="printed no share_low_ns"):
        resize.settle(CASES / "no_figure", "tt")


def test_garbled_figure_fails():
    with pytest.raises(StudyError, match="lbl_precharge_ns is not a number"):
        resize.settle(CASES / "garbled", "tt")


def test_missing_run_folder_fails():
    with pytest.raises(StudyError, match="no run.log for ss_cold"):
        resize.settle(CASES / "settle", "ss_cold")


def test_zero_settle_time_fails(tmp_path):
    write_log(tmp_path / "tt", **dict(SETTLE, share_low_ns=0))
    with pytest.raises(StudyError, match="share_low_ns is 0"):
        resize.settle(tmp_path, "tt")


# Discharge over samples

@pytest.mark.parametrize("case", ["discharge_rising", "discharge_falling"])
def test_worst_crossed_sample_in_either_order(case):
    found = resize.discharge(CASES / case, "tt", 3)
    assert found == {"samples": 3, "crossed": 2, "worst_ns": 0.62}


def test_missing_sample_fails():
    with pytest.raises(StudyError, match="no run.log for tt_sample_4"):
        resize.discharge(CASES / "discharge_rising", "tt", 4)


def test_no_sample_crossed_fails(tmp_path):
    for i in (1, 2):
        write_log(tmp_path / f"tt_sample_{i}", discharge_ns=10, crossed=0)
    with pytest.raises(StudyError, match="no sample of tt crossed"):
        resize.discharge(tmp_path, "tt", 2)


def test_crossed_other_than_flag_fails(tmp_path):
    write_log(tmp_path / "tt_sample_1", discharge_ns=0.5, crossed=0.5)
    with pytest.raises(StudyError, match="crossed is 0.5"):
        resize.discharge(tmp_path, "tt", 1)


def test_one_sample_never_crossed_is_counted(tmp_path):
    write_log(tmp_path / "tt_sample_1", discharge_ns=0.7, crossed=1)
    write_log(tmp_path / "tt_sample_2", discharge_ns=10, crossed=0)
    assert resize.discharge(tmp_path, "tt", 2) == {"samples": 2, "crossed": 1, "worst_ns": 0.7}


# Capacitance and its bench capacitor

def test_capacitance_read():
    found = resize.capacitance(CASES / "capacitance")
    assert found == {"c_lbl_ff": 11.2087, "c_gbl_segment_ff": 7.76779,
                     "c_gbl_precharge_ff": 1.69489, "c_gbl_driver_ff": 1.8577,
                     "c_c_segment_ff": 1.35076, "c_c_precharge_ff": 0.212087,
                     "c_c_driver_ff": 0.227325}


@pytest.mark.parametrize("cal", [9.89, 10.11])
def test_bench_capacitor_past_tolerance_fails(tmp_path, cal):
    write_log(tmp_path / "tt", **dict(CAPACITANCE, cal_ff=cal))
    with pytest.raises(StudyError, match="bench capacitor"):
        resize.capacitance(tmp_path)


@pytest.mark.parametrize("cal", [9.91, 10.09])
def test_bench_capacitor_inside_tolerance_passes(tmp_path, cal):
    write_log(tmp_path / "tt", **dict(CAPACITANCE, cal_ff=cal))
    assert resize.capacitance(tmp_path)["c_lbl_ff"] == 4.9


@pytest.mark.parametrize("figure", ["c_c_segment_ff", "c_c_precharge_ff", "c_c_driver_ff"])
def test_capacitance_without_a_coupling_fails(tmp_path, figure):
    write_log(tmp_path / "tt", **{k: v for k, v in CAPACITANCE.items() if k != figure})
    with pytest.raises(StudyError, match=f"printed no {figure}"):
        resize.capacitance(tmp_path)


def test_settle_without_the_local_difference_fails(tmp_path):
    write_log(tmp_path / "tt", **{k: v for k, v in SETTLE.items() if k != "dv_l0_mv"})
    with pytest.raises(StudyError, match="printed no dv_l0_mv"):
        resize.settle(tmp_path, "tt")


@pytest.mark.parametrize("lbl, lblx", [(4.9, 5.15), (5.15, 4.9)])
def test_unequal_local_lines_fail(tmp_path, lbl, lblx):
    write_log(tmp_path / "tt", **dict(CAPACITANCE, c_lbl_ff=lbl, c_lblx_ff=lblx))
    with pytest.raises(StudyError, match="differ by more than 5%"):
        resize.capacitance(tmp_path)


@pytest.mark.parametrize("lbl, lblx", [(4.9, 5.14), (5.14, 4.9)])
def test_local_lines_inside_match_pass(tmp_path, lbl, lblx):
    write_log(tmp_path / "tt", **dict(CAPACITANCE, c_lbl_ff=lbl, c_lblx_ff=lblx))
    assert resize.capacitance(tmp_path)["c_lbl_ff"] == lbl


# Whole collection with the runs stood in

def fake_sims(tmp_path, skip=()):
    calls = []

    def simulate(bench, corner, samples=None, schematic=False):
        calls.append((bench, corner, samples))
        folder = resize.bench_dir(bench, tmp_path)
        if (bench, corner) in skip:
            return "skipped"
        if bench == "capacitance":
            write_log(folder / corner, **CAPACITANCE)
        elif bench == "discharge":
            for i in range(1, samples + 1):
                write_log(folder / f"{corner}_sample_{i}", discharge_ns=0.3 + 0.01 * i, crossed=1)
        else:
            write_log(folder / corner, **SETTLE)
        return " ".join(resize.command(bench, corner, samples, schematic))

    return simulate, calls


def test_collect_runs_every_study(tmp_path):
    simulate, calls = fake_sims(tmp_path)
    record = resize.collect(REST, simulate, tmp_path, samples=4)
    assert ("discharge", "ss_cold", 4) in calls
    assert ("segment_study", "sf_hot", None) in calls
    assert set(record["discharge"]) == set(resize.CORNERS)
    assert set(record["write"]) == set(resize.CORNERS + resize.CROSSINGS)
    assert record["discharge"]["ff_hot"]["worst_ns"] == pytest.approx(0.34)
    assert record["discharge"]["tt"]["run"] == \
        "signoff sim signoff/studies.toml discharge --corner tt --samples 4"
    assert record["capacitance"]["c_gbl_rest_ff"] == 5.1


def test_collect_fails_on_a_run_that_left_nothing(tmp_path):
    simulate, _ = fake_sims(tmp_path, skip={("segment_study", "fs_cold")})
    with pytest.raises(StudyError, match="no run.log for fs_cold"):
        resize.collect(REST, simulate, tmp_path, samples=2)


def test_schematic_runs_say_they_are_estimates(tmp_path):
    simulate, _ = fake_sims(tmp_path)
    record = resize.collect(REST, simulate, tmp_path, schematic=True, samples=2)
    assert record["settle"]["tt"]["run"] == ("estimate on the schematics, without wiring: signoff sim "
                                             "signoff/studies.toml segment_study --corner tt --schematic")
    assert record["capacitance"]["rest"].startswith("estimate")


# Study decks from the present record

def test_study_decks_take_the_record_capacitance(tmp_path):
    record = sizing.read_record(ROOT / "phabit" / "characterisation.toml", drawn={})
    values = resize.study_sizing(record)
    c = record["capacitance"]
    assert values["capacitance"]["c_gbl_bench_ff"] == \
        pytest.approx(c["c_gbl_segment_ff"] + c["c_gbl_rest_ff"])
    resize.write_decks(values, out=tmp_path)
    assert sorted(p.name for p in tmp_path.iterdir()) == \
        ["capacitance.sp", "discharge.sp", "referral.sp", "segment_study.sp"]
    deck = (tmp_path / "segment_study.sp").read_text()
    assert f"cgbl     gbl   0  {values['capacitance']['c_gbl_bench_ff']}f" in deck


def test_referral_deck_is_the_offset_bench_at_the_record_swing(tmp_path):
    record = sizing.read_record(ROOT / "phabit" / "characterisation.toml", drawn={})
    values = resize.study_sizing(record)
    resize.write_decks(values, (resize.REFERRAL,), tmp_path)
    assert [p.name for p in tmp_path.iterdir()] == ["referral.sp"]
    swing = sizing.swing_rule(sizing.capacitance_rule(record), record["settle"]["tt"]["dv_l0_mv"])
    assert (tmp_path / "referral.sp").read_text() == \
        benchdecks.render_offset({"predicted": {"swing_mv": swing}})


def test_whole_run_renders_no_referral_deck_before_its_tables(tmp_path):
    # without the coupling there is no predicted swing, which only the
    # referral deck reads
    record = sizing.read_record(ROOT / "phabit" / "characterisation.toml", drawn={})
    del record["capacitance"]["c_c_ff"]
    values = resize.study_sizing(record, coupling=False)
    assert "predicted" not in values
    resize.write_decks(values, resize.STUDIES, tmp_path)
    with pytest.raises(StudyError, match="sizing has no predicted"):
        resize.write_decks(values, (resize.REFERRAL,), tmp_path)


def test_study_decks_without_capacitance_fail():
    record = sizing.read_record(ROOT / "phabit" / "characterisation.toml", drawn={})
    del record["capacitance"]["c_gbl_rest_ff"]
    with pytest.raises(StudyError, match="lacks c_gbl_rest_ff"):
        resize.study_sizing(record)


# Record written through the sizing module

def test_collected_record_reads_back(tmp_path):
    simulate, _ = fake_sims(tmp_path)
    record = {"record": {"command": "make resize", "date": "2026-12-24", "status": "measured"},
              "sizes": sizing.drawn_sizes(),
              "offset": OFFSET,
              "offset_beta": dict(resize.OFFSET_BETA),
              **resize.collect(REST, simulate, tmp_path, samples=sizing.LEAST_SAMPLES)}
    path = tmp_path / "characterisation.toml"
    sizing.write_record(path, record)
    read = sizing.read_record(path)
    assert read["discharge"]["ss_cold"]["crossed"] == sizing.LEAST_SAMPLES
    assert read["write"]["sf_hot"]["write_ns"] == SETTLE["write_ns"]


# C_GBL below the segments from the extracted column

TABLE = {"c_lbl_ff": 11.0, "c_gbl_segment_ff": 7.5, "c_gbl_precharge_ff": 1.7,
         "c_gbl_driver_ff": 1.8, "c_gbl_rest_ff": 5.1, "c_c_segment_ff": 1.3,
         "c_c_precharge_ff": 0.2, "c_c_driver_ff": 0.2, "run": "signoff sim", "rest": "estimate"}
COLUMN = {"column": {"c_gbl_ff": 33.9, "c_gblx_ff": 34.7, "c_c_gbl_ff": 6.55, "c_c_gblx_ff": 6.5},
          "column_upper": {"c_gbl_ff": 34.0, "c_gblx_ff": 34.75, "c_c_gbl_ff": 6.6,
                           "c_c_gblx_ff": 6.61}}


def test_rest_is_the_largest_column_total_less_the_parts():
    found = resize.column_rest(COLUMN, TABLE)
    assert found["c_gbl_rest_ff"] == pytest.approx(34.75 - (2 * 7.5 + 1.7 + 1.8))
    assert found["rest"].startswith("C_GBL of the extracted column_upper on GBLX, 34.7500 fF, "
                                    "the largest of GBL and GBLX in column and column_upper, "
                                    "from the capacitance study of make predict")


@pytest.mark.parametrize("lower, upper", [(34.75, 34.7), (34.7, 34.75)])
def test_rest_takes_the_larger_placement_in_either_order(lower, upper):
    couplings = {"c_c_gbl_ff": 6.0, "c_c_gblx_ff": 6.0}
    found = resize.column_rest({"column": {"c_gbl_ff": lower, "c_gblx_ff": 30.0, **couplings},
                                "column_upper": {"c_gbl_ff": upper, "c_gblx_ff": 30.0,
                                                 **couplings}}, TABLE)
    assert found["c_gbl_rest_ff"] == pytest.approx(34.75 - 18.5)


def test_coupling_is_the_largest_of_both_sweeps_in_both_placements():
    found = resize.column_rest(COLUMN, TABLE)
    assert found["c_c_ff"] == 6.61
    assert found["coupling"].startswith("charge drawn from the held other line as GBLX of the "
                                        "extracted column_upper fell")


@pytest.mark.parametrize("lower, upper", [(6.71, 6.7), (6.7, 6.71)])
def test_coupling_takes_the_larger_placement_in_either_order(lower, upper):
    column = {"column": {**COLUMN["column"], "c_c_gbl_ff": lower},
              "column_upper": {**COLUMN["column_upper"], "c_c_gbl_ff": upper}}
    assert resize.column_rest(column, TABLE)["c_c_ff"] == 6.71


def test_column_without_a_coupling_fails():
    column = {"column": COLUMN["column"],
              "column_upper": {key: value for key, value in COLUMN["column_upper"].items()
                               if key != "c_c_gblx_ff"}}
    with pytest.raises(StudyError, match="column_upper has no c_c_gblx_ff"):
        resize.column_rest(column, TABLE)


def test_record_total_becomes_the_column_total():
    table = {**TABLE, **resize.column_rest(COLUMN, TABLE)}
    assert sizing.capacitance_rule({"capacitance": table})["c_gbl_ff"] == pytest.approx(34.75)


def test_column_below_its_parts_fails():
    with pytest.raises(StudyError, match="no more than the 18.5000 fF"):
        resize.column_rest({"column": {"c_gbl_ff": 18.0, "c_gblx_ff": 18.5, "c_c_gbl_ff": 6.0,
                                       "c_c_gblx_ff": 6.0}}, TABLE)


def test_column_without_a_global_figure_fails():
    with pytest.raises(StudyError, match="column_upper has no c_gblx_ff"):
        resize.column_rest({"column": COLUMN["column"],
                            "column_upper": {"c_gbl_ff": 34.0}}, TABLE)


def test_column_study_failure_stops_the_record(monkeypatch):
    def fail():
        raise resize.predict.PredictError("build/extracted/column.spice: no such netlist")
    monkeypatch.setattr(resize.predict, "measure", fail)
    with pytest.raises(StudyError, match="column study: build/extracted/column.spice"):
        resize.measure_column()


def test_collect_takes_the_column_and_renders_again(tmp_path):
    simulate, calls = fake_sims(tmp_path)
    rendered = []

    def redeck(table):
        # the settle study must not have run yet
        assert not any(bench == "segment_study" for bench, _, _ in calls)
        rendered.append(table["c_gbl_rest_ff"])

    record = resize.collect(REST, simulate, tmp_path, samples=2, column=lambda: COLUMN,
                            redeck=redeck)
    c = record["capacitance"]
    parts = 2 * CAPACITANCE["c_gbl_segment_ff"] + CAPACITANCE["c_gbl_precharge_ff"] \
        + CAPACITANCE["c_gbl_driver_ff"]
    assert c["c_gbl_rest_ff"] == pytest.approx(34.75 - parts)
    assert rendered == [c["c_gbl_rest_ff"]]
    assert "column_upper on GBLX" in c["rest"]
    assert c["run"] == "signoff sim signoff/studies.toml capacitance --corner tt"


def test_redeck_sets_the_settle_bench_capacitor(tmp_path):
    record = sizing.read_record(ROOT / "phabit" / "characterisation.toml", drawn={})
    table = {**record["capacitance"], **resize.column_rest(COLUMN, record["capacitance"])}
    values = resize.study_sizing({**record, "capacitance": table})
    resize.write_decks(values, ("segment_study",), tmp_path)
    bench = 34.75 - record["capacitance"]["c_gbl_precharge_ff"] \
        - record["capacitance"]["c_gbl_driver_ff"] - record["capacitance"]["c_gbl_segment_ff"]
    assert values["capacitance"]["c_gbl_bench_ff"] == pytest.approx(bench)
    assert f"cgbl     gbl   0  {values['capacitance']['c_gbl_bench_ff']}f" in \
        (tmp_path / "segment_study.sp").read_text()


def test_schematic_run_marks_a_measured_rest_as_carried(tmp_path):
    simulate, _ = fake_sims(tmp_path)
    measured = {"c_gbl_rest_ff": 15.0, "rest": "C_GBL of the extracted column on GBL",
                "c_c_ff": 6.6, "coupling": "charge drawn from the held other line"}
    record = resize.collect(measured, simulate, tmp_path, schematic=True, samples=2)
    assert record["capacitance"]["rest"] == ("estimate, carried over from the record: "
                                             "C_GBL of the extracted column on GBL")
    assert record["capacitance"]["c_gbl_rest_ff"] == 15.0
    assert record["capacitance"]["coupling"] == ("estimate, carried over from the record: "
                                                 "charge drawn from the held other line")
    assert record["capacitance"]["c_c_ff"] == 6.6


def test_schematic_run_without_a_coupling_to_carry_fails(tmp_path):
    simulate, _ = fake_sims(tmp_path)
    rest = {"c_gbl_rest_ff": 15.0, "rest": "C_GBL of the extracted column on GBL"}
    with pytest.raises(StudyError, match="holds no coupling between GBL and GBLX to carry over"):
        resize.collect(rest, simulate, tmp_path, schematic=True, samples=2)
