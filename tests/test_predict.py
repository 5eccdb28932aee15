# ---------------------------------------------------------------------------
# test_predict.py   extracted column capacitances against the record
# ---------------------------------------------------------------------------
import subprocess
import tomllib
from pathlib import Path

import pytest

from phabit import predict, sizing
from phabit.chargeshare import diff_swing
from phabit.predict import LINES, PredictError

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "predict"
RECORD = ROOT / "phabit" / "characterisation.toml"

# 930 mV * 11 / (11 + 24 + 6.6) = 245.913 mV
RECORDED = {"c_lbl_ff": 11.0, "c_gbl_ff": 24.0, "c_c_ff": 6.6, "dv_l0_mv": 930.0,
            "swing_mv": 245.913}
LOCAL    = ("c_lbl0_ff", "c_lblx0_ff", "c_lbl1_ff", "c_lblx1_ff")
GLOBAL   = ("c_gbl_ff", "c_gblx_ff")
COUPLING = ("c_c_gbl_ff", "c_c_gblx_ff")


def placement(lbl=11.0, gbl=24.0, c_c=6.6, **changed):
    found = {figure: lbl for figure in LOCAL} | {figure: gbl for figure in GLOBAL}
    return found | {figure: c_c for figure in COUPLING} | changed


def reference(figure):
    return RECORDED["c_c_ff" if figure in COUPLING else
                    "c_gbl_ff" if figure in GLOBAL else "c_lbl_ff"]


def capacitance_failures(failures):
    return [failure for failure in failures if "swing" not in failure]


def measured(lower=None, upper=None):
    return {"column": lower or placement(), "column_upper": upper or placement()}


def write_log(path, **values):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: * column_capacitance.sp.j2   bitline capacitances of the extracted column"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


# Totals against the record

def test_equal_totals_pass():
    report, failures = predict.judge(RECORDED, measured())
    assert failures == []
    assert any("C_GBL  GBL" in line and "margin  10.0% of 10%" in line for line in report)


@pytest.mark.parametrize("figure", LOCAL + GLOBAL + COUPLING)
@pytest.mark.parametrize("factor", [0.901, 1.099])
def test_totals_just_inside_pass(figure, factor):
    found = placement(**{figure: reference(figure) * factor})
    assert capacitance_failures(predict.judge(RECORDED, measured(found, found))[1]) == []


@pytest.mark.parametrize("figure", LOCAL + GLOBAL + COUPLING)
@pytest.mark.parametrize("factor, way", [(0.899, "below"), (1.101, "above")])
def test_totals_just_outside_fail(figure, factor, way):
    found = placement(**{figure: reference(figure) * factor})
    failures = capacitance_failures(predict.judge(RECORDED, measured(found, found))[1])
    assert len(failures) == 2
    assert all(f"10.1% {way} the record's" in failure for failure in failures)


# One line off in one placement, the failure names that line and placement
# alone, whichever placement holds it.

NAMES = {
    "c_lbl0_ff":  "C_LBL on LBL segment 0",
    "c_lblx0_ff": "C_LBL on LBLX segment 0",
    "c_lbl1_ff":  "C_LBL on LBL segment 1",
    "c_lblx1_ff": "C_LBL on LBLX segment 1",
    "c_gbl_ff":   "C_GBL on GBL",
    "c_gblx_ff":  "C_GBL on GBLX",
    "c_c_gbl_ff":  "C_c on GBL swept",
    "c_c_gblx_ff": "C_c on GBLX swept",
}


@pytest.mark.parametrize("figure", LOCAL + GLOBAL + COUPLING)
@pytest.mark.parametrize("cell", ["column", "column_upper"])
def test_one_line_off_is_named(figure, cell):
    wanted = reference(figure)
    found = measured()
    found[cell] = placement(**{figure: wanted * 1.2})
    if figure in GLOBAL + COUPLING:
        # keep the placements together, so only the record is missed
        found = {name: placement(**{figure: wanted * 1.2}) for name in found}
        failures = capacitance_failures(predict.judge(RECORDED, found)[1])
        assert failures == [f"{name}: {NAMES[figure]} is {wanted * 1.2:.3f} fF, 20.0% above "
                            f"the record's {wanted:.3f} fF, more than 10%" for name in found]
    else:
        failures = predict.judge(RECORDED, found)[1]
        assert failures == [f"{cell}: {NAMES[figure]} is {wanted * 1.2:.3f} fF, 20.0% above "
                            f"the record's {wanted:.3f} fF, more than 10%"]


def test_local_off_leaves_global_unnamed():
    found = placement(c_lbl0_ff=8.0)
    failures = capacitance_failures(predict.judge(RECORDED, measured(found, found))[1])
    assert failures and all("C_LBL on LBL segment 0" in failure for failure in failures)


def test_global_off_leaves_local_unnamed():
    found = placement(c_gbl_ff=31.0, c_gblx_ff=31.0)
    failures = capacitance_failures(predict.judge(RECORDED, measured(found, found))[1])
    assert len(failures) == 4 and all("C_GBL" in failure for failure in failures)


# Placements

@pytest.mark.parametrize("figure", GLOBAL)
@pytest.mark.parametrize("lower, upper", [(24.0, 24.456), (24.456, 24.0)])
def test_placements_inside_match_pass(figure, lower, upper):
    found = measured(placement(**{figure: lower}), placement(**{figure: upper}))
    assert capacitance_failures(predict.judge(RECORDED, found)[1]) == []


@pytest.mark.parametrize("figure, port", [("c_gbl_ff", "GBL"), ("c_gblx_ff", "GBLX")])
@pytest.mark.parametrize("lower, upper", [(24.0, 24.504), (24.504, 24.0)])
def test_placements_apart_fail(figure, port, lower, upper):
    found = measured(placement(**{figure: lower}), placement(**{figure: upper}))
    assert predict.judge(RECORDED, found)[1] == [
        f"C_GBL on {port} differs by 2.10% between column and column_upper, more than 2%"]


@pytest.mark.parametrize("figure, port", [("c_c_gbl_ff", "GBL"), ("c_c_gblx_ff", "GBLX")])
@pytest.mark.parametrize("lower, upper, fails", [(6.6, 6.7386, True), (6.7386, 6.6, True),
                                                 (6.6, 6.7254, False), (6.7254, 6.6, False)])
def test_placements_couplings_apart(figure, port, lower, upper, fails):
    # 2.1% and 1.9% apart
    found = measured(placement(**{figure: lower}), placement(**{figure: upper}))
    failures = predict.judge(RECORDED, found)[1]
    if fails:
        assert failures == [f"C_c on {port} swept differs by 2.10% between column and "
                            "column_upper, more than 2%"]
    else:
        assert failures == []


# The swing at the measured capacitances against the record's, 930 mV *
# 11 / (11 + 24 + 6.6). C_GBL on GBLX at 25.24 fF puts the least read 2.9%
# low and at 25.34 fF 3.1% low; every C_LBL at 11.44 fF puts it 2.9% high
# and at 11.47 fF 3.1% high.

@pytest.mark.parametrize("changed, off, fails", [
    ({"c_gblx_ff": 25.24}, -2.9, False),
    ({"c_gblx_ff": 25.34}, -3.1, True),
    ({figure: 11.44 for figure in LOCAL}, 2.9, False),
    ({figure: 11.47 for figure in LOCAL}, 3.1, True),
])
def test_swing_just_inside_and_outside_3_percent(changed, off, fails):
    found = placement(**changed)
    least = min(diff_swing(930.0, found[local], found[shared], found[coupling])
                for local, shared, coupling in predict.READS)
    assert 100 * (least / RECORDED["swing_mv"] - 1) == pytest.approx(off, abs=0.05)
    failures = [f for f in predict.judge(RECORDED, measured(found, found))[1] if "swing" in f]
    if fails:
        way = "above" if off > 0 else "below"
        assert len(failures) == 2 and all(f"{abs(off):.1f}% {way} the record's 245.9 mV" in f
                                          for f in failures)
    else:
        assert failures == []


@pytest.mark.parametrize("side", ["c_gbl_ff", "c_gblx_ff"])
def test_swing_takes_the_least_read_of_either_side(side):
    found = placement(**{side: 25.34})
    failures = [f for f in predict.judge(RECORDED, measured(found, found))[1] if "swing" in f]
    assert len(failures) == 2 and all("3.1% below" in f for f in failures)


def test_swing_of_the_least_read_is_printed():
    found = placement(c_lblx1_ff=10.0, c_gbl_ff=25.0)
    report = predict.judge(RECORDED, measured(found, found))[0]
    swing = 930 * 10.0 / (10.0 + 24.0 + 6.6)
    assert any(line.startswith("column ") and f"swing, least read" in line
               and f"{swing:7.1f} mV" in line for line in report)


def test_record_values_follow_the_sizing_rules():
    record = sizing.read_record(RECORD, drawn={})
    values = predict.record_values(record)
    c = record["capacitance"]
    assert values["c_gbl_ff"] == pytest.approx(2 * c["c_gbl_segment_ff"] + c["c_gbl_precharge_ff"]
                                               + c["c_gbl_driver_ff"] + c["c_gbl_rest_ff"])
    assert values["c_lbl_ff"] == c["c_lbl_ff"]
    assert values["c_c_ff"] == c["c_c_ff"]
    dv_l0 = record["settle"]["tt"]["dv_l0_mv"]
    assert values["swing_mv"] == pytest.approx(
        dv_l0 * c["c_lbl_ff"] / (c["c_lbl_ff"] + values["c_gbl_ff"] + c["c_c_ff"]), abs=0.01)


# Study logs

def test_log_read(tmp_path):
    line = LINES[4]
    log = predict.log_path("column", line, tmp_path)
    write_log(log, c_gbl_ff=31.2, c_c_gbl_ff=6.4, cal_lbl_ff=10.0, cal_gbl_ff=10.01)
    assert predict.read_log(log, line) == {"c_gbl_ff": 31.2, "c_c_gbl_ff": 6.4}


def test_local_log_holds_no_coupling(tmp_path):
    line = LINES[0]
    log = predict.log_path("column", line, tmp_path)
    write_log(log, c_lbl0_ff=11.2, cal_lbl_ff=10.0, cal_gbl_ff=10.0)
    assert predict.read_log(log, line) == {"c_lbl0_ff": 11.2}


def test_global_log_without_coupling_fails(tmp_path):
    line = LINES[5]
    log = predict.log_path("column", line, tmp_path)
    write_log(log, c_gblx_ff=31.2, cal_lbl_ff=10.0, cal_gbl_ff=10.0)
    with pytest.raises(PredictError, match="printed no c_c_gblx_ff"):
        predict.read_log(log, line)


def test_negative_coupling_fails(tmp_path):
    line = LINES[4]
    log = predict.log_path("column", line, tmp_path)
    write_log(log, c_gbl_ff=31.2, c_c_gbl_ff=-6.4, cal_lbl_ff=10.0, cal_gbl_ff=10.0)
    with pytest.raises(PredictError, match="c_c_gbl_ff is -6.4, not positive"):
        predict.read_log(log, line)


def test_missing_log_fails(tmp_path):
    with pytest.raises(PredictError, match="no study log, run make predict"):
        predict.read_log(predict.log_path("column", LINES[2], tmp_path), LINES[2])


def test_log_without_figure_fails(tmp_path):
    line = LINES[0]
    log = predict.log_path("column", line, tmp_path)
    write_log(log, cal_lbl_ff=10.0, cal_gbl_ff=10.0)
    with pytest.raises(PredictError, match="printed no c_lbl0_ff"):
        predict.read_log(log, line)


def test_garbled_log_fails(tmp_path):
    line = LINES[0]
    log = predict.log_path("column", line, tmp_path)
    write_log(log, c_lbl0_ff="1.1e-14x", cal_lbl_ff=10.0, cal_gbl_ff=10.0)
    with pytest.raises(PredictError, match="c_lbl0_ff is not a number"):
        predict.read_log(log, line)


def test_undecodable_log_fails(tmp_path):
    line = LINES[0]
    log = predict.log_path("column", line, tmp_path)
    log.parent.mkdir(parents=True)
    log.write_bytes(b"c_lbl0_ff = \xff\xfe\n")
    with pytest.raises(PredictError, match="cannot read"):
        predict.read_log(log, line)


@pytest.mark.parametrize("cal", [9.89, 10.11])
def test_bench_capacitor_off_fails(tmp_path, cal):
    line = LINES[0]
    log = predict.log_path("column", line, tmp_path)
    write_log(log, c_lbl0_ff=11.0, cal_lbl_ff=10.0, cal_gbl_ff=cal)
    with pytest.raises(PredictError, match="bench capacitor of cal_gbl_ff"):
        predict.read_log(log, line)


def test_negative_capacitance_fails(tmp_path):
    line = LINES[5]
    log = predict.log_path("column", line, tmp_path)
    write_log(log, c_gblx_ff=-3.0, c_c_gblx_ff=6.0, cal_lbl_ff=10.0, cal_gbl_ff=10.0)
    with pytest.raises(PredictError, match="c_gblx_ff is -3.0, not positive"):
        predict.read_log(log, line)


# Extracted netlist and its local lines

@pytest.fixture
def column():
    return predict.read_netlist(CASES / "column.spice")


def test_local_lines_found(column):
    assert predict.local_lines(column) == {
        "LBL0": "segment_0/LBL", "LBLX0": "segment_0/LBLX",
        "LBL1": "segment_1/LBL", "LBLX1": "segment_1/LBLX"}


def test_probe_copy_adds_the_local_lines(column):
    text, ports = predict.probe_copy(column, predict.local_lines(column))
    assert ports == column.ports + ["segment_0/LBL", "segment_0/LBLX", "segment_1/LBL",
                                    "segment_1/LBLX"]
    assert f".subckt column {' '.join(ports)}\n" in text
    assert "\n+ WL12" not in text
    assert predict.parse_netlist(text, "copy").ports == ports


def test_instance_holds_the_read_state(column):
    lines = predict.local_lines(column)
    _, ports = predict.probe_copy(column, lines)
    nodes = dict(zip(ports, predict.instance_nodes(ports, lines, LINES[1])))
    assert nodes["segment_0/LBLX"] == "lblx0"
    assert nodes["segment_0/LBL"] == nodes["segment_1/LBLX"] == nodes["GBL"] == "vdd"
    assert nodes["WL3"] == nodes["GWL1"] == nodes["SAE"] == nodes["WE"] == nodes["DIN"] == "0"
    assert nodes["PREB_L0"] == nodes["PREB_G"] == nodes["PASSX"] == "vdd"
    assert nodes["DOUT"] == "lblx0_dout"


@pytest.mark.parametrize("line, held", [(LINES[4], "GBLX"), (LINES[5], "GBL")])
def test_swept_global_line_holds_the_other_by_its_own_source(column, line, held):
    lines = predict.local_lines(column)
    _, ports = predict.probe_copy(column, lines)
    nodes = dict(zip(ports, predict.instance_nodes(ports, lines, line)))
    node = line.port.lower()
    assert nodes[line.port] == node and nodes[held] == f"{node}_held"
    stored = predict.storage_nodes(column, lines)
    deck = predict.render("column", "column_lbl.spice", ports, lines, line, stored)
    assert f"v{node}_held  {node}_held  0  {{vdd}}" in deck
    assert f"meas tran q_{node}_held integ i(v{node}_held)" in deck
    assert f"let {line.coupling} = 1e15 * abs(q_{node}_held) / step_{node}" in deck
    assert f'echo "{line.coupling} = $&{line.coupling}"' in deck


def test_local_sweep_has_no_held_source(column):
    lines = predict.local_lines(column)
    _, ports = predict.probe_copy(column, lines)
    deck = predict.render("column", "column_lbl.spice", ports, lines, LINES[0],
                          predict.storage_nodes(column, lines))
    assert "_held" not in deck


@pytest.mark.parametrize("line, din", [(LINES[4], "0"), (LINES[5], "vdd")])
def test_data_device_of_the_swept_global_line_is_on(column, line, din):
    lines = predict.local_lines(column)
    _, ports = predict.probe_copy(column, lines)
    nodes = dict(zip(ports, predict.instance_nodes(ports, lines, line)))
    assert nodes["DIN"] == din


def test_bitcells_hold_the_segment_bench_data(column):
    stored = predict.storage_nodes(column, predict.local_lines(column))
    assert len(stored) == 32
    # rows hold 0, 1, 0, 1 ..., with Q on LBL
    assert stored["segment_0/q0"] is False and stored["segment_0/qb0"] is True
    assert stored["segment_1/q7"] is True and stored["segment_1/qb7"] is False


def test_storage_node_lost_fails(tmp_path):
    path = edited(tmp_path, "segment_1/q5 WL13 segment_1/LBL__label0xt7",
                  "segment_1/q4 WL13 segment_1/LBL__label0xt7")
    netlist = predict.read_netlist(path)
    with pytest.raises(PredictError, match="31 storage nodes on the local lines, expected 32"):
        predict.storage_nodes(netlist, predict.local_lines(netlist))


def test_deck_sets_every_cell_of_its_instance(column):
    lines = predict.local_lines(column)
    _, ports = predict.probe_copy(column, lines)
    stored = predict.storage_nodes(column, lines)
    deck = predict.render("column", "column_lbl.spice", ports, lines, LINES[3], stored)
    (ic,) = [line for line in deck.splitlines() if line.startswith(".ic ")]
    assert ic.count("v(xlblx1.segment_") == 32
    assert "v(xlblx1.segment_1/qb2)={vdd}" in ic and "v(xlblx1.segment_1/q2)=0" in ic
    assert "set num_threads=1" in deck


def test_unknown_port_fails(column):
    lines = predict.local_lines(column)
    ports = column.ports + list(lines.values()) + ["TEST_MODE"]
    with pytest.raises(PredictError, match="port TEST_MODE has no level in the read state"):
        predict.instance_nodes(ports, lines, LINES[0])


def edited(tmp_path, old, new, count=1):
    text = (CASES / "column.spice").read_text()
    assert text.count(old) >= count
    path = tmp_path / "column.spice"
    path.write_text(text.replace(old, new, count))
    return path


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PredictError, match="no such netlist, run signoff extract "
                                           "signoff/column.toml column"):
        predict.read_netlist(tmp_path / "column.spice")


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text("")
    with pytest.raises(PredictError, match="no .subckt line"):
        predict.read_netlist(path)


def test_garbled_device_line_fails(tmp_path):
    path = edited(tmp_path, "X3 segment_0/q0 WL0", "X3 segment_0/q0")
    with pytest.raises(PredictError, match=r"column.spice:\d+: unparsed device line"):
        predict.read_netlist(path)


def test_unknown_line_fails(tmp_path):
    path = edited(tmp_path, "X3 segment_0/q0", "L3 segment_0/q0")
    with pytest.raises(PredictError, match=r"column.spice:\d+: unparsed line: L3"):
        predict.read_netlist(path)


def test_cut_netlist_fails(tmp_path):
    path = edited(tmp_path, ".ends column", "")
    with pytest.raises(PredictError, match="0 .ends lines, expected one"):
        predict.read_netlist(path)


def test_missing_port_fails(tmp_path):
    path = edited(tmp_path, "GWL1 PREB_G", "PREB_G")
    with pytest.raises(PredictError, match="column has no port GWL1"):
        predict.local_lines(predict.read_netlist(path))


def test_missing_access_device_fails(tmp_path):
    path = edited(tmp_path, "segment_1/q5 WL13 segment_1/LBL__label0xt7",
                  "segment_1/q5 WL13 segment_1/q5b")
    with pytest.raises(PredictError, match="LBL of segment 1: meets access devices on WL10, "
                                           "WL11, WL12, WL14, WL15, WL8, WL9, expected one on"):
        predict.local_lines(predict.read_netlist(path))


def test_pass_device_to_a_second_net_fails(tmp_path):
    path = edited(tmp_path, ".ends column",
                  "X99 GBLX GWL0 stray VSS sg13_lv_nmos w=1.3u l=0.13u\n.ends column")
    with pytest.raises(PredictError, match="LBLX of segment 0: GWL0 opens 2 nets onto GBLX"):
        predict.local_lines(predict.read_netlist(path))


def test_segments_swapped_are_told_apart(tmp_path):
    text = (CASES / "column.spice").read_text()
    swapped = text.replace("segment_0/", "segment_a/").replace("segment_1/", "segment_0/") \
                  .replace("segment_a/", "segment_1/")
    path = tmp_path / "column.spice"
    path.write_text(swapped)
    found = predict.local_lines(predict.read_netlist(path))
    assert found["LBL0"] == "segment_1/LBL" and found["LBL1"] == "segment_0/LBL"


# Runs that cannot go ahead

def test_extraction_that_cannot_start_fails(monkeypatch):
    def refuse(*args, **kwargs):
        raise FileNotFoundError(2, "No such file or directory", "signoff")
    monkeypatch.setattr(predict.subprocess, "run", refuse)
    monkeypatch.setattr(predict, "EXTRACTED", Path("/nonexistent"))
    with pytest.raises(PredictError, match="signoff extract signoff/column.toml column did not run"):
        predict.extract("column")


def test_extraction_time_out_fails(monkeypatch, tmp_path):
    def slow(words, **kwargs):
        raise subprocess.TimeoutExpired(words, kwargs["timeout"])
    monkeypatch.setattr(predict.subprocess, "run", slow)
    monkeypatch.setattr(predict, "EXTRACTED", tmp_path)
    with pytest.raises(PredictError, match="did not run .*timed out"):
        predict.extract("column")


def test_extraction_that_writes_nothing_fails(monkeypatch, tmp_path):
    stale = tmp_path / "column.spice"
    stale.write_text("* an older extraction\n")
    monkeypatch.setattr(predict.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "", ""))
    monkeypatch.setattr(predict, "EXTRACTED", tmp_path)
    with pytest.raises(PredictError, match="wrote no"):
        predict.extract("column")
    assert not stale.exists()


def test_failed_extraction_fails_the_check(monkeypatch, capsys):
    def fail(cell, config):
        raise PredictError(f"signoff extract {config} {cell} exited with code 1")
    monkeypatch.setattr(predict, "extract", fail)
    assert predict.main() == 1
    assert "exited with code 1" in capsys.readouterr().err


# Timing rules

def test_timing_rules_hold_on_the_record():
    record, summary, failures = predict.timing_rules(RECORD)
    assert failures == [] and record is not None
    assert any(line.startswith("SAE delay") for line in summary)


def test_broken_timing_rule_fails(tmp_path):
    with open(RECORD, "rb") as f:
        record = tomllib.load(f)
    record["settle"]["ss_cold"]["share_ns"] = 1.5
    path = tmp_path / "characterisation.toml"
    sizing.write_record(path, record)
    _, _, failures = predict.timing_rules(path)
    assert len(failures) == 1
    assert "transfer_gate n_width is drawn at 1.3 um but 1.95 um is required" in failures[0]


def test_missing_record_fails(tmp_path):
    _, _, failures = predict.timing_rules(tmp_path / "characterisation.toml")
    assert failures and "no such record" in failures[0]


def test_record_without_capacitance_fails_the_check(monkeypatch, tmp_path, capsys):
    with open(RECORD, "rb") as f:
        record = tomllib.load(f)
    del record["capacitance"]
    path = tmp_path / "characterisation.toml"
    sizing.write_record(path, record)
    monkeypatch.setattr(predict, "RECORD", path)
    monkeypatch.setattr(predict, "measure", lambda: pytest.fail("the study ran"))
    assert predict.main() == 1
    assert "lacks [capacitance]" in capsys.readouterr().err


def test_ngspice_that_cannot_run_fails(monkeypatch, tmp_path):
    def refuse(deck, workdir, name, outputs=()):
        raise predict.spicerun.SpiceError("ngspice did not run (timed out after 300 seconds)")
    monkeypatch.setattr(predict.spicerun, "run", refuse)
    with pytest.raises(PredictError, match="column GBL: ngspice did not run .timed out"):
        predict.simulate("column", LINES[4], "* deck\n", tmp_path)


def test_failures_end_the_check_with_a_fail(monkeypatch, capsys):
    found = placement(c_gbl_ff=31.0)
    monkeypatch.setattr(predict, "measure", lambda: measured(found, found))
    assert predict.main() == 1
    err = capsys.readouterr().err
    assert "FAIL column: C_GBL on GBL is 31.000 fF" in err


def test_totals_at_the_record_pass_the_check(monkeypatch, capsys):
    recorded = predict.record_values(sizing.read_record(RECORD))
    found = placement(lbl=recorded["c_lbl_ff"], gbl=recorded["c_gbl_ff"], c_c=recorded["c_c_ff"])
    monkeypatch.setattr(predict, "measure", lambda: measured(found, dict(found)))
    assert predict.main() == 0
    assert capsys.readouterr().out.rstrip().endswith("predict: PASS")


@pytest.mark.parametrize("value, wanted, off, way", [
    (10.999, 10.0, 9.99, None), (11.0011, 10.0, 10.011, "above"),
    (9.001, 10.0, -9.99, None), (8.9989, 10.0, -10.011, "below"),
])
def test_against_names_the_way_only_past_the_limit(value, wanted, off, way):
    found_off, found_way = predict.against(value, wanted, 10.0)
    assert found_off == pytest.approx(off, abs=1e-6) and found_way == way
