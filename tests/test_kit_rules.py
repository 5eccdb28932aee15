# ---------------------------------------------------------------------------
# test_kit_rules.py   LU.b and wide-line spacing margins on drawn cells
# ---------------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from phabit import kit, kitrules
from phabit.layoutcheck import (ACTIV, CONT, KNOWN_LAYERS, NWELL, PSD, STACK, TOP_STACK,
                                check_kit_rules, kit_margins)

ROOT = Path(__file__).resolve().parents[1]
DBU  = 0.001

METAL = dict(STACK + TOP_STACK)

# Metal, width and spacing bounds, and the width of a narrow neighbour
BOUNDS = {
    "metal1":    ("M1.e", 0.30, 1.0, 0.22, 0.16),
    "metal2":    ("M2.e", 0.39, 1.0, 0.24, 0.20),
    "metal3":    ("M3.e", 0.39, 1.0, 0.24, 0.20),
    "metal4":    ("M4.e", 0.39, 1.0, 0.24, 0.20),
    "metal5":    ("M5.e", 0.39, 1.0, 0.24, 0.20),
    "topmetal2": ("TM2.bR", 5.0, 50.0, 5.0, 2.0),
}


def units(value):
    return round(value / DBU)


def write(path, name, boxes):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.Box(units(x0), units(y0), units(x1), units(y1)))
    layout.write(str(path / f"{name}.gds"))


def lines(metal, width, run, space, narrow, side="right", length=None):
    # A wide line with its neighbour beside it over the run
    length = length or run + 2.0
    layer = METAL[metal]
    x0 = width + space if side == "right" else -space - narrow
    return [(layer, 0.0, 0.0, width, length), (layer, x0, 1.0, x0 + narrow, 1.0 + run)]


def margin_of(path, name, rule):
    return next(margin for margin in kit_margins(path, name)[1] if margin.rule == rule)


# ---------------------------------------------------------------------------
# rule values
# ---------------------------------------------------------------------------
def test_rules_are_the_kits():
    deck = (kit.kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
            / "sg13g2_tech_default.json")
    values = json.loads(deck.read_text())["drc_rules"]
    assert kitrules.LU_B == values["LU_b"]
    for metal, rules in kitrules.WIDE_RULES.items():
        for spacing in rules:
            key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(
                spacing.rule, "Mn_" + spacing.rule[-1])
            assert (spacing.space, spacing.width, spacing.run) == (
                values[key], values[f"{key}_w"], values[f"{key}_cr"]), spacing.rule


def test_layer_table_is_the_kits():
    mapped = {}
    for line in (kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.map").open():
        fields = line.split()
        if len(fields) == 4 and fields[1] in ("NET,SPNET,PIN,LEFPIN,VIA", "VIA"):
            mapped[fields[0].lower()] = (int(fields[2]), int(fields[3]))
    for name, layer in STACK[2:] + TOP_STACK:
        assert mapped[name] == layer, name
    assert {ACTIV, CONT, PSD, NWELL} <= KNOWN_LAYERS


# ---------------------------------------------------------------------------
# wide-line spacing bounds
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("metal", list(BOUNDS))
@pytest.mark.parametrize("case", ["space_in", "space_out", "width_at", "run_at"])
def test_wide_spacing_bounds(tmp_path, metal, side, case):
    rule, width, run, space, narrow = BOUNDS[metal]
    step = 0.005
    drawn = {
        "space_in":  (width + step, run + step, space),
        "space_out": (width + step, run + step, space - step),
        "width_at":  (width, run + step, space - step),
        "run_at":    (width + step, run, space - step),
    }[case]
    write(tmp_path, "cell", lines(metal, *drawn, narrow, side))
    margin = margin_of(tmp_path, "cell", rule)
    if case == "space_in":
        assert margin.margin == pytest.approx(0.0, abs=1e-9)
    elif case == "space_out":
        assert margin.margin == pytest.approx(-step, abs=1e-9)
    elif case == "width_at":
        assert margin.margin is None and margin.note.startswith("no line wider")
    else:
        assert margin.margin is None and margin.note.startswith("nothing within")


@pytest.mark.parametrize("metal, rule", [("metal1", "M1.f"), ("metal4", "M4.f")])
@pytest.mark.parametrize("case, expected", [
    ("space_in", 0.0), ("space_out", -0.005), ("width_at", None), ("run_at", None)])
def test_ten_micron_case(tmp_path, metal, rule, case, expected):
    narrow = BOUNDS[metal][4]
    drawn = {
        "space_in":  (10.005, 10.005, 0.6),
        "space_out": (10.005, 10.005, 0.595),
        "width_at":  (10.0, 10.005, 0.595),
        "run_at":    (10.005, 10.0, 0.595),
    }[case]
    write(tmp_path, "cell", lines(metal, *drawn, narrow))
    margin = margin_of(tmp_path, "cell", rule)
    if expected is None:
        assert margin.margin is None
    else:
        assert margin.margin == pytest.approx(expected, abs=1e-9)
    # The narrower rule still sees the line.
    e_rule = rule[:-1] + "e"
    assert margin_of(tmp_path, "cell", e_rule).margin == pytest.approx(
        drawn[2] - BOUNDS[metal][3], abs=1e-9)


def test_failing_spacing_is_reported(tmp_path):
    write(tmp_path, "cell", lines("metal3", 0.395, 1.005, 0.235, 0.20))
    found, findings, problems = check_kit_rules(tmp_path, ["cell"])
    assert problems == []
    assert findings == ["cell: M3.e fails, 0.235 um between Metal3 lines at x 0.40..0.63, "
                        "y 1.00..2.00, 0.240 um required beside a line wider than 0.39 um "
                        "over a run above 1 um"]
    assert found[1].startswith("cell: wide spacing margin -0.005 um by M3.e on Metal3")
    assert "cell: no line reaches the 10 um case of M1.f, M2.f, M3.f, M4.f, M5.f" in found
    assert "cell: no TopMetal2 line reaches TM2.bR" in found


@pytest.mark.parametrize("near", ["left", "right"])
def test_nearer_side_sets_the_margin(tmp_path, near):
    far = "right" if near == "left" else "left"
    boxes = (lines("metal2", 0.5, 2.0, 0.26, 0.2, near)
             + lines("metal2", 0.5, 2.0, 0.30, 0.2, far)[1:])
    write(tmp_path, "cell", boxes)
    assert margin_of(tmp_path, "cell", "M2.e").margin == pytest.approx(0.02, abs=1e-9)


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
def tap(x, y, contacted=True):
    boxes = [(ACTIV, x, y, x + 1.0, y + 1.0), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]
    if contacted:
        boxes.append((CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return boxes


@pytest.mark.parametrize("dx, dy, expected", [
    (19.9, 0.0, 0.1), (20.1, 0.0, -0.1), (11.94, 15.92, 0.1), (12.06, 16.08, -0.1)],
    ids=["in", "out", "slant_in", "slant_out"])
def test_lu_b_bound(tmp_path, dx, dy, expected):
    # N+ from 1 um to dx past the tap's right edge, its far corner dy above the tap
    nplus = (ACTIV, 2.0, 1.0 + dy - 1.0, 1.0 + dx, 1.0 + dy)
    write(tmp_path, "cell", tap(0.0, 0.0) + [nplus])
    margin = kit_margins(tmp_path, "cell")[0]
    # The circle lies inside its radius, so a slanting distance reads up to 1.5 nm long.
    assert expected - 0.002 <= margin.margin <= expected + 1e-9
    found, findings, problems = check_kit_rules(tmp_path, ["cell"])
    assert problems == [] and bool(findings) == (expected < 0)
    if expected < 0:
        assert findings[0].startswith("cell: LU.b fails, the N+ at ")
        assert "from the nearest contacted p tap, more than 20 um" in findings[0]


def test_lu_b_counts_contacted_taps_only(tmp_path):
    boxes = tap(0.0, 0.0) + tap(20.0, 0.0, contacted=False) + [(ACTIV, 21.5, 0.0, 22.5, 1.0)]
    write(tmp_path, "cell", boxes)
    assert kit_margins(tmp_path, "cell")[0].found == pytest.approx(21.5, abs=1e-9)


def test_lu_b_leaves_n_plus_in_nwell_out(tmp_path):
    boxes = tap(0.0, 0.0) + [(ACTIV, 30.0, 0.0, 31.0, 1.0), (NWELL, 29.0, -1.0, 32.0, 2.0)]
    write(tmp_path, "cell", boxes)
    margin = kit_margins(tmp_path, "cell")[0]
    assert margin.margin is None and margin.note == "no N+ outside NWell"


def test_lu_b_without_a_tap_fails(tmp_path):
    write(tmp_path, "cell", tap(0.0, 0.0, contacted=False) + [(ACTIV, 2.0, 0.0, 3.0, 1.0)])
    found, findings, problems = check_kit_rules(tmp_path, ["cell"])
    assert findings[0] == ("cell: LU.b fails, no contacted p tap for the N+ at "
                           "x 2.00..3.00, y 0.00..1.00")


# ---------------------------------------------------------------------------
# least of several cells
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1], ids=["near_first", "far_first"])
def test_least_margin_is_picked_in_either_order(tmp_path, order):
    write(tmp_path, "near", tap(0.0, 0.0) + [(ACTIV, 2.0, 0.0, 6.0, 1.0)]
          + lines("metal1", 0.4, 1.5, 0.30, 0.16))
    write(tmp_path, "far", tap(0.0, 0.0) + [(ACTIV, 2.0, 0.0, 11.0, 1.0)]
          + lines("metal1", 0.4, 1.5, 0.25, 0.16))
    found, findings, problems = check_kit_rules(tmp_path, ["near", "far"][::order])
    assert (findings, problems) == ([], [])
    assert found[-1] == ("kit rules: least LU.b margin 10.000 um on far, least wide spacing "
                         "margin 0.030 um on far by M1.e")
    assert "near: LU.b margin 15.000 um, N+ at most 5.000 um from a contacted p tap" in found


# ---------------------------------------------------------------------------
# inputs that cannot be measured
# ---------------------------------------------------------------------------
def garbled(path):
    write(path, "cell", tap(0.0, 0.0))
    gds = path / "cell.gds"
    gds.write_bytes(gds.read_bytes()[:200])


def junk(path):
    (path / "cell.gds").write_text("not a layout\n")


def stray_layer(path):
    write(path, "cell", tap(0.0, 0.0) + [((46, 21), 0.0, 0.0, 1.0, 1.0)])


@pytest.mark.parametrize("make, message", [
    (lambda path: None, "cell.gds: no such file"),
    (garbled, "cell.gds: cannot read"),
    (junk, "cell.gds: not a GDS file"),
    (stray_layer, "cell.gds: layer 46/21 is not in the layer table"),
], ids=["missing", "garbled", "junk", "stray_layer"])
def test_unreadable_cell_fails(tmp_path, make, message):
    make(tmp_path)
    write(tmp_path, "good", tap(0.0, 0.0) + [(ACTIV, 2.0, 0.0, 3.0, 1.0)])
    found, findings, problems = check_kit_rules(tmp_path, ["cell", "good"])
    assert findings == [] and len(problems) == 1 and message in problems[0]
    assert not any(line.startswith("cell:") for line in found)


def test_no_cell_fails(tmp_path):
    assert check_kit_rules(tmp_path, [])[2] == ["no cell to measure the kit rules on"]


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "phabit.layoutcheck", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_fails_on_a_negative_margin_or_a_missing_cell(tmp_path):
    (tmp_path / "rings.toml").write_text('[[ring]]\ncell = "ring"\nkind = "p"\nsupply = "VSS"\n'
                                         'guards = []\n')
    from cases.layoutcheck_cases import ring_cell
    ring_cell("ring", "p", 3.0, 3.0).write(tmp_path / "ring.gds")
    write(tmp_path, "good", tap(0.0, 0.0) + [(ACTIV, 2.0, 0.0, 3.0, 1.0)])
    write(tmp_path, "bad", tap(0.0, 0.0) + [(ACTIV, 2.0, 0.0, 22.0, 1.0)])

    clean = command(tmp_path / "rings.toml", tmp_path, "ring", "good")
    assert clean.returncode == 0, clean.stderr
    assert "good: LU.b margin 18.000 um" in clean.stdout
    for cells, message in ((["good", "bad"], "bad: LU.b fails"),
                           (["good", "absent"], "absent.gds: no such file")):
        dirty = command(tmp_path / "rings.toml", tmp_path, *cells)
        assert dirty.returncode == 1
        assert message in dirty.stdout + dirty.stderr
