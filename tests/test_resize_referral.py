# ---------------------------------------------------------------------------
# test_resize_referral.py   referral gains of the sense amplifier's pairs
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import resize  # noqa: E402
from phabit import netlist, offset, sizing  # noqa: E402
from resize import StudyError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "referral"
LOG   = CASES / "latch_n_raised" / "tt" / "run.log"


# ---------------------------------------------------------------------------
# Gain from three offsets
# ---------------------------------------------------------------------------

def test_latch_nmos_gain_hand_case():
    # (7.125 + 6.875) mV / (2 * 12 mV) = 0.5833
    assert resize.referral_gain("latch_n", 0.0, 7.125, -6.875) == 0.5833


def test_latch_pmos_gain_counts_a_fall_as_positive():
    # a threshold rise on the OUTP pull-up lowers the offset, (0.875 + 1.125) mV / 100 mV = 0.02
    assert resize.referral_gain("latch_p", 0.0, -0.875, 1.125) == 0.02


def test_gain_about_an_offset_nominal():
    # (9.25 - 0.25 + 0.25 + 8.75) mV / 18 mV = 1.0
    assert resize.referral_gain("input_pair", 0.25, 9.25, -8.75) == 1.0


@pytest.mark.parametrize("name, raised, lowered, shift", [
    ("latch_n", -5.375, 5.125, "raised"),
    ("latch_n", 5.375, 0.25, "lowered"),
    ("latch_n", -0.25, -5.125, "raised"),
    ("latch_p", 0.875, -1.125, "raised"),
], ids=["both", "lowered_up", "raised_down", "pmos_as_nmos"])
def test_gain_of_the_wrong_sign_fails(name, raised, lowered, shift):
    with pytest.raises(StudyError, match=rf"{name}: the threshold {shift} .* the wrong way"):
        resize.referral_gain(name, 0.0, raised, lowered)


def test_move_of_one_step_passes():
    step = resize.RESOLUTION_MV
    assert resize.referral_gain("latch_p", 0.0, -step, step) == pytest.approx(step / 50.0, abs=1e-4)


@pytest.mark.parametrize("raised, lowered", [(0.0, -0.125), (-0.125, 0.1249), (-0.125, 0.0)])
def test_move_below_one_step_fails(raised, lowered):
    with pytest.raises(StudyError, match="less than one step of the bench"):
        resize.referral_gain("latch_p", 0.0, raised, lowered)


def test_resolution_is_half_a_fine_step():
    assert resize.RESOLUTION_MV == offset.FINE_STEP_MV / 2 == 0.125


# ---------------------------------------------------------------------------
# Offset of one run
# ---------------------------------------------------------------------------

def copy_log(tmp_path, text):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.log").write_text(text)
    return tmp_path


def test_printed_run_read():
    assert resize.offset_of(CASES / "latch_n_raised", "tt") == 8.875


def test_missing_run_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(StudyError, match="no run.log for tt"):
        resize.offset_of(tmp_path, "tt")


def test_missing_corner_fails():
    with pytest.raises(StudyError, match="no run.log for ss_cold"):
        resize.offset_of(CASES / "latch_n_raised", "ss_cold")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("strobe up 3 ", "strobe up 3 x", 1), "is not a number"),
    (lambda text: text[:text.index("strobe up 0 ")], "the up ramp printed no cycle"),
    (lambda text: text.replace("supply 900", "supply"), "supply line has 1 fields"),
    (lambda text: "", "no supply line printed"),
], ids=["field", "cut_short", "supply", "empty"])
def test_garbled_run_log_fails(tmp_path, garble, message):
    folder = copy_log(tmp_path, garble(LOG.read_text()))
    with pytest.raises(StudyError, match=message):
        resize.offset_of(folder, "tt")


def test_coarse_ramp_that_never_tripped_fails(tmp_path):
    coarse = offset.coarse_ramp()
    lines = ["supply 900"] + [f"strobe coarse {k} {coarse.input_mv(k):g} 0 900"
                              for k in range(coarse.cycles)]
    folder = copy_log(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="the coarse ramp never tripped"):
        resize.offset_of(folder, "tt")


# ---------------------------------------------------------------------------
# Shifted netlists
# ---------------------------------------------------------------------------

def test_latch_nmos_gates_shifted_down_for_a_threshold_rise():
    text = netlist.render_cell("latch_pair")
    shifted = resize.shifted_netlist(text, "latch_n", resize.gate_shift_v(resize.GROUPS["latch_n"],
                                                                          "raised"))
    lines = shifted.splitlines()
    assert [line.split()[2] for line in lines if line.startswith("xn_p_") and "dummy" not in line] \
        == ["OUTN_shifted", "OUTN_shifted"]
    assert "vshift OUTN_shifted OUTN dc -0.012" in lines
    assert lines.index("vshift OUTN_shifted OUTN dc -0.012") == lines.index(".ends") - 1
    untouched = [line for line in text.splitlines() if not line.startswith(("xn_p_1", "xn_p_2"))]
    assert [line for line in lines if "shifted" not in line] == untouched


@pytest.mark.parametrize("name, shift, line", [
    ("latch_p", "raised", "vshift OUTN_shifted OUTN dc 0.05"),
    ("latch_p", "lowered", "vshift OUTN_shifted OUTN dc -0.05"),
    ("input_pair", "raised", "vshift INP_shifted INP dc -0.009"),
    ("input_pair", "lowered", "vshift INP_shifted INP dc 0.009"),
])
def test_gate_shift_signs(name, shift, line):
    group = resize.GROUPS[name]
    shifted = resize.shifted_netlist(netlist.render_cell(group.cell), name,
                                     resize.gate_shift_v(group, shift))
    assert line in shifted.splitlines()
    assert shifted.count("_shifted ") == group.count + 1


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("xn_p_2 ", "* xn_p_2 "), "1 latch_n devices on 1 gate nets"),
    (lambda text: text.replace("xn_p_2          OUTP OUTN", "xn_p_2          OUTP OUTP"),
     "2 latch_n devices on 2 gate nets"),
    (lambda text: text.replace("SP  VSS sg13_lv_nmos", "SP  VSS sg13_lv_pmos", 1),
     "xn_p_1 is not a sg13_lv_nmos instance"),
    (lambda text: text.replace(".ends", ""), "0 .ends lines"),
    (lambda text: text.replace("xp_p_dummy_low  VDD ", "xp_p_dummy_low  OUTN_shifted "),
     "net OUTN_shifted is already taken"),
], ids=["missing", "two_gates", "model", "no_ends", "taken"])
def test_netlist_that_cannot_be_shifted_fails(garble, message):
    text = garble(netlist.render_cell("latch_pair"))
    with pytest.raises(StudyError, match=message):
        resize.shifted_netlist(text, "latch_n", -0.009)


def test_variants_are_whole_copies_with_one_cell_changed(tmp_path):
    cells, out = tmp_path / "netlists", tmp_path / "referral"
    netlist.main("--drawn", cells)
    variants = resize.write_variants(cells, out)
    assert list(variants) == ["nominal"] + [f"{name}_{shift}" for name in resize.GROUPS
                                            for shift in resize.SHIFTS]
    assert variants["nominal"] == str(cells)
    for variant, folder in list(variants.items())[1:]:
        cell = resize.GROUPS[variant.rsplit("_", 1)[0]].cell
        for path in sorted(cells.iterdir()):
            copy = (Path(folder) / path.name).read_text()
            assert (copy != path.read_text()) == (path.stem == cell), (variant, path.name)


def test_variants_without_schematics_fail(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(StudyError, match="cannot read .* run make netlists"):
        resize.write_variants(tmp_path / "netlists", tmp_path / "referral")


# ---------------------------------------------------------------------------
# Whole study with the runs stood in
# ---------------------------------------------------------------------------
# The stand-in runs print their offset as one line, which the stand-in
# analysis reads, so these cases do not hang on the ramp plan.

OFFSETS = {"nominal": 0.0, "input_pair_raised": 9.0, "input_pair_lowered": -9.0,
           "latch_n_raised": 7.125, "latch_n_lowered": -6.875,
           "latch_p_raised": -0.875, "latch_p_lowered": 1.125}


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    def analyse(text):
        (line,) = [line for line in text.splitlines() if line.startswith("stand_in_offset ")]
        return {"offset_mv": float(line.split()[1])}

    monkeypatch.setattr(resize.offset, "analyse", analyse)
    cells = tmp_path / "netlists"
    netlist.main("--drawn", cells)
    return tmp_path, cells


def fake_runs(root, offsets=OFFSETS, skip=()):
    calls = []

    def simulate(variant, netlists):
        calls.append((variant, netlists))
        for corner in resize.CORNERS:
            if (variant, corner) in skip:
                continue
            folder = resize.referral_dir(variant, root) / corner
            folder.mkdir(parents=True, exist_ok=True)
            value = offsets[variant]
            value = value(corner) if callable(value) else value
            (folder / "run.log").write_text(f"stand_in_offset {value}\n")
        return " ".join(resize.referral_command(variant, netlists))

    return simulate, calls


def test_referral_writes_every_corner(stand_in):
    root, cells = stand_in
    simulate, calls = fake_runs(root)
    table = resize.referral(simulate, root, cells, root / "referral")
    assert [variant for variant, _ in calls] == list(OFFSETS)
    assert calls[3] == ("latch_n_raised", str(root / "referral" / "latch_n_raised"))
    assert set(table) == set(resize.CORNERS)
    assert table["ff_hot"] == {"input_pair_gain": 1.0, "latch_n_gain": 0.5833,
                               "latch_p_gain": 0.02, "run": table["ff_hot"]["run"]}
    assert table["tt"]["run"].startswith("signoff sim signoff/studies.toml referral --schematic "
                                         "--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -D netlists=")
    assert "latch_p 50 mV" in table["tt"]["run"]


def test_referral_of_a_schematic_estimate_says_so(stand_in):
    root, cells = stand_in
    simulate, _ = fake_runs(root)
    table = resize.referral(simulate, root, cells, root / "referral",
                            note=resize.estimate_note(True))
    assert all(row["run"].startswith("estimate") for row in table.values())


def test_referral_with_a_missing_run_fails(stand_in):
    root, cells = stand_in
    simulate, _ = fake_runs(root, skip={("latch_p_lowered", "ss_hot")})
    with pytest.raises(StudyError, match="no run.log for ss_hot"):
        resize.referral(simulate, root, cells, root / "referral")


def test_referral_with_a_failed_run_fails(stand_in):
    root, cells = stand_in

    def simulate(variant, netlists):
        raise StudyError(f"signoff sim ... {variant} exited with code 1")

    with pytest.raises(StudyError, match="nominal exited with code 1"):
        resize.referral(simulate, root, cells, root / "referral")


def test_referral_of_the_wrong_sign_at_one_corner_fails(stand_in):
    root, cells = stand_in
    offsets = dict(OFFSETS, latch_n_lowered=lambda corner: 0.5 if corner == "ss_cold" else -5.125)
    simulate, _ = fake_runs(root, offsets)
    with pytest.raises(StudyError, match="latch_n: the threshold lowered .* the wrong way"):
        resize.referral(simulate, root, cells, root / "referral")


@pytest.mark.parametrize("nominal, passes", [(0.125, True), (-0.25, False)])
def test_unshifted_offset_near_balance(stand_in, nominal, passes):
    root, cells = stand_in
    simulate, _ = fake_runs(root, dict(OFFSETS, nominal=nominal))
    if passes:
        resize.referral(simulate, root, cells, root / "referral")
    else:
        with pytest.raises(StudyError, match="the unshifted amplifier gives -0.25 mV at tt"):
            resize.referral(simulate, root, cells, root / "referral")


# ---------------------------------------------------------------------------
# Referral study alone on the present record
# ---------------------------------------------------------------------------

def present_record():
    return sizing.read_record(ROOT / "phabit" / "characterisation.toml", drawn={}, offset=False)


def test_partial_record_keeps_the_other_tables():
    previous = present_record()
    previous["sizes"]["precharge"] = dict(previous["sizes"]["precharge"], width=0.7)
    header, sizes, tables = resize.partial_record(previous, schematic=False)
    assert header["status"] == previous["record"]["status"]
    assert header["command"].startswith('make resize RESIZE_FLAGS="--only offset"')
    assert sizes["precharge"]["width"] == 0.7
    assert sizes["latch_pair"] == sizing.drawn_sizes()["latch_pair"]
    assert tables["settle"] is previous["settle"]


@pytest.mark.parametrize("status, schematic", [("measured", True), ("estimate", False)])
def test_partial_record_of_another_status_fails(status, schematic):
    previous = present_record()
    previous["record"]["status"] = status
    with pytest.raises(StudyError, match=f"the present record is '{status}'"):
        resize.partial_record(previous, schematic)


def test_partial_record_reads_back(stand_in):
    root, cells = stand_in
    simulate, _ = fake_runs(root)
    header, sizes, tables = resize.partial_record(present_record(), schematic=False)
    record = {"record": dict(header, date="2026-12-24"), "sizes": sizes,
              "offset": resize.referral(simulate, root, cells, root / "referral"),
              "offset_beta": dict(resize.OFFSET_BETA), **tables}
    path = root / "characterisation.toml"
    sizing.write_record(path, record)
    read = sizing.read_record(path, drawn={})
    assert read["offset"]["tt"]["latch_n_gain"] == 0.5833
    assert read["offset_beta"]["run"].startswith("estimate, not measured")
