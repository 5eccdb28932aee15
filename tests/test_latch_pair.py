# ---------------------------------------------------------------------------
# test_latch_pair.py   latch pair template and layout generator
# ---------------------------------------------------------------------------
from collections import Counter

import pytest

from phabit import rules
from phabit.cells import latch_pair
from phabit.cells.latch_pair import LatchPair
from phabit.layout import draw
from phabit.netlist import render_cell
from test_bitcell import devices

WIDTH  = 2.86
CENTRE = WIDTH / 2
LINES  = {"SP": (0.12, 0.32), "OUTP": (0.53, 0.73), "OUTN": (2.13, 2.33), "SN": (2.54, 2.74)}
LAYERS = {"SP": "m3", "OUTP": "m2", "OUTN": "m2", "SN": "m3"}
CELLS  = [LatchPair(), LatchPair(n_width=0.6, p_width=1.12, length=0.13),
          LatchPair(n_width=1.12, p_width=0.6, length=1.0),
          LatchPair(n_width=0.8, p_width=0.9, length=0.135)]
IDS    = ["default", "short", "long", "odd_length"]


def mirrored(shape, width=WIDTH):
    layer, x0, y0, x1, y1 = shape
    return layer, round(width - x1, 4), y0, round(width - x0, 4), y1


def unmatched(shapes, width=WIDTH):
    shapes = Counter(shapes)
    return sorted((shapes - Counter(mirrored(shape, width)
                                    for shape in shapes.elements())).elements())


def columns(shapes):
    # poly bars across each diffusion column, bottom first, as (y0, y1, dummy)
    found = {}
    for layer, x0, y0, x1, y1 in shapes:
        if layer not in ("ndiff", "pdiff"):
            continue
        bars = [(b[2], b[4], b[1] < CENTRE < b[3]) for b in shapes
                if b[0] == "poly" and b[1] < x0 and b[3] > x1 and y0 < b[2] and b[4] < y1]
        found[(layer, x0, y0, x1, y1)] = sorted(bars)
    return found


def exposed_ends(shapes):
    # matched gates with no gate beside them towards a row end
    exposed = []
    for column, bars in columns(shapes).items():
        for k, (y0, y1, dummy) in enumerate(bars):
            if not dummy and (k == 0 or k == len(bars) - 1):
                exposed.append((column, y0))
    return exposed


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_template_sizes_follow_parameters(cell):
    found = devices(render_cell("latch_pair", cell))
    assert len(found) == 16
    for name, (model, width, length) in found.items():
        if name.startswith("xn_"):
            assert (model, width) == ("sg13_lv_nmos", pytest.approx(cell.n_width / 2))
        else:
            assert (model, width) == ("sg13_lv_pmos", pytest.approx(cell.p_width / 2))
        assert length == pytest.approx(cell.length)


def test_template_connections():
    lines = render_cell("latch_pair").splitlines()
    nodes = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("x")}
    for finger in ("1", "2"):
        assert nodes[f"xn_p_{finger}"] == ["OUTP", "OUTN", "SP", "VSS"]
        assert nodes[f"xn_n_{finger}"] == ["OUTN", "OUTP", "SN", "VSS"]
        assert nodes[f"xp_p_{finger}"] == ["OUTP", "OUTN", "VDD", "VDD"]
        assert nodes[f"xp_n_{finger}"] == ["OUTN", "OUTP", "VDD", "VDD"]
    for end in ("low", "high"):
        assert nodes[f"xn_p_dummy_{end}"] == ["SP", "VSS", "SP", "VSS"]
        assert nodes[f"xn_n_dummy_{end}"] == ["SN", "VSS", "SN", "VSS"]
        assert nodes[f"xp_p_dummy_{end}"] == ["VDD"] * 4
        assert nodes[f"xp_n_dummy_{end}"] == ["VDD"] * 4
    assert not any(" m=" in line for line in lines)


def test_ports_of_template_and_layout_agree():
    first = render_cell("latch_pair").split(".subckt latch_pair", 1)[1].splitlines()[0].split()
    assert first == latch_pair.PORTS.split()
    labels = latch_pair.layout()[0].labels
    assert sorted(label[0] for label in labels) == sorted(first)
    uses = {(name, use) for name, *_, use, _ in labels}
    assert ("VDD", "power") in uses and ("VSS", "ground") in uses


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_on_grid_within_the_column_pitch(cell):
    drawing, width, height = latch_pair.layout(cell)
    assert width == WIDTH
    for _, *box in drawing.shapes:
        for value in box:
            assert abs(value / rules.GRID - round(value / rules.GRID)) < 1e-6
    assert all(0 <= x0 and x1 <= width + 1e-9 and 0 <= y0 and y1 <= height + 1e-9
               for _, x0, y0, x1, y1 in drawing.shapes)


def test_default_size():
    _, width, height = latch_pair.layout()
    assert (width, height) == (2.86, 9.79)


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_fingers_drawn_at_the_parameters(cell):
    found = columns(latch_pair.layout(cell)[0].shapes)
    assert len(found) == 4
    for (layer, x0, _, x1, _), bars in found.items():
        finger = cell.n_width / 2 if layer == "ndiff" else cell.p_width / 2
        assert x1 - x0 == pytest.approx(finger)
        assert [round(y1 - y0, 4) for y0, y1, _ in bars] == [cell.length] * 4


def test_sources_of_the_nmos_pair_apart():
    boxes = [box for box in latch_pair.layout()[0].shapes if box[0] == "ndiff"]
    assert len(boxes) == 2
    (_, _, _, left, _), (_, right, _, _, _) = sorted(boxes, key=lambda box: box[1])
    assert left < CENTRE < right and right - left >= rules.ACTIV_SPACE


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_dummy_at_every_row_end(cell):
    shapes = latch_pair.layout(cell)[0].shapes
    for bars in columns(shapes).values():
        assert [dummy for *_, dummy in bars] == [True, False, False, True]
    assert not exposed_ends(shapes)


def test_missing_dummy_is_caught():
    shapes = [box for box in latch_pair.layout()[0].shapes
              if not (box[0] == "poly" and box[1] < CENTRE < box[3] and box[2] < 2.0)]
    assert len(exposed_ends(shapes)) == 2


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_dummy_gates_tied_at_the_centre(cell):
    drawing = latch_pair.layout(cell)[0]
    shapes = drawing.shapes
    y_vdd = next(label[3] for label in drawing.labels if label[0] == "VDD")
    strips = [box for box in shapes
              if box[0] == "m1" and box[1] < CENTRE < box[3] and box[3] - box[1] < 0.2]
    assert len(strips) == 2
    vss, vdd = sorted(strips, key=lambda box: box[2])
    assert vss[2] <= rules.CONT_SPACE and vdd[4] >= y_vdd
    for column, bars in columns(shapes).items():
        strip = vss if column[0] == "ndiff" else vdd
        for y0, y1, dummy in bars:
            if dummy:
                centre = (y0 + y1) / 2
                assert any(box[0] == "pc" and box[1] < CENTRE < box[3] and box[2] < centre < box[4]
                           for box in shapes)
                assert strip[2] < centre < strip[4]


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_port_lines_over_the_full_height(cell):
    drawing, _, height = latch_pair.layout(cell)
    for name, (x0, x1) in LINES.items():
        layer = LAYERS[name]
        assert (layer, x0, 0, x1, height) in drawing.shapes
        assert (name, layer, x0, 0, x1, height, "signal", "inout") in drawing.labels


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_source_lines_leave_metal2_to_the_outputs(cell):
    # SP beside OUTP on one metal coupled the latch NMOS source to its drain
    # over the whole height. On Metal2, SP keeps only its via pieces, over
    # the NMOS column, and nothing of SP runs beside OUTP in the PMOS half.
    drawing, _, height = latch_pair.layout(cell)
    shapes = drawing.shapes
    n_top = max(box[4] for box in shapes if box[0] == "ndiff")
    for name in ("SP", "SN"):
        x0, x1 = LINES[name]
        pieces = [box for box in shapes if box[0] == "m2" and box[1] < x1 and box[3] > x0]
        assert pieces and all(box[4] <= n_top + 0.3 for box in pieces)
        spans = sorted((box[2], box[4]) for box in pieces)
        covered, end = 0.0, -1.0
        for y0, y1 in spans:
            covered += max(0.0, y1 - max(y0, end))
            end = max(end, y1)
        assert covered < height / 2
        vias = [box for box in shapes if box[0] == "via2" and box[1] == x0 and box[3] == x1]
        assert len(vias) == 4


@pytest.mark.xfail(strict=True, reason="the cross-coupling straps both cross the centre line, "
                                       "so they cannot be mirror images of each other")
def test_halves_mirror_each_other():
    assert unmatched(latch_pair.layout()[0].shapes) == []


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_left_half_mirrored_on_the_right(cell):
    shapes = latch_pair.layout(cell)[0].shapes
    left = [shape for shape in shapes if shape[3] <= CENTRE]
    right = [shape for shape in shapes if shape[1] >= CENTRE]
    assert left and Counter(map(mirrored, left)) == Counter(right)


# The shapes without a mirror image are the two cross-coupling links, each a
# Metal1 stub, a via and a Metal2 strap, and all of them straddle the centre
# line. The OUTP link is the OUTN link mirrored and raised by one stub pitch.
@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_only_the_links_lack_a_mirror(cell):
    odd = unmatched(latch_pair.layout(cell)[0].shapes)
    assert Counter(shape[0] for shape in odd) == {"m1": 2, "via1": 2, "m2": 2}
    assert all(x0 < CENTRE < x1 for _, x0, _, x1, _ in odd)
    low = min(shape[2] for shape in odd)
    lower = sorted(shape for shape in odd if shape[2] < low + 0.2)
    upper = sorted(shape for shape in odd if shape[2] >= low + 0.2)
    shift = rules.VIA1_SIZE + 2 * rules.VIA_ENDCAP + rules.M1_SPACE
    moved = sorted((layer, x0, round(y0 + shift, 4), x1, round(y1 + shift, 4))
                   for layer, x0, y0, x1, y1 in map(mirrored, lower))
    assert moved == upper


def test_straps_reach_the_opposite_lines():
    shapes = latch_pair.layout()[0].shapes
    straps = sorted((box for box in shapes if box[0] == "m2" and box[1] < CENTRE < box[3]),
                    key=lambda box: box[2])
    outn, outp = straps
    assert outn[3] == LINES["OUTN"][1] and outp[1] == LINES["OUTP"][0]


# ---------------------------------------------------------------------------
# Refused sizes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("field", ["n_width", "p_width"])
@pytest.mark.parametrize("value", [0.59, 1.13])
def test_width_past_the_range_refused(field, value):
    with pytest.raises(ValueError, match=f"{field} {value} um lies outside"):
        latch_pair.layout(LatchPair(**{field: value}))


@pytest.mark.parametrize("field", ["n_width", "p_width"])
@pytest.mark.parametrize("value", [0.60, 1.12])
def test_width_at_the_range_ends_drawn(field, value):
    assert latch_pair.layout(LatchPair(**{field: value}))[1] == WIDTH


@pytest.mark.parametrize("field", ["n_width", "p_width"])
def test_finger_off_grid_refused(field):
    with pytest.raises(ValueError, match="two fingers on the 0.005 um grid"):
        latch_pair.layout(LatchPair(**{field: 0.805}))


@pytest.mark.parametrize("length", [0.125, 0.5025], ids=["short", "off_grid"])
def test_bad_length_refused(length):
    with pytest.raises(ValueError, match="below 0.13 um or off the grid"):
        latch_pair.layout(LatchPair(length=length))


@pytest.mark.parametrize("cell", [LatchPair(n_width=None), LatchPair(p_width="1.0"),
                                  LatchPair(length=float("nan")), LatchPair(n_width=True)],
                         ids=["missing", "text", "nan", "flag"])
def test_garbled_size_refused(cell):
    with pytest.raises(ValueError):
        latch_pair.layout(cell)


# ---------------------------------------------------------------------------
# Magic DRC
# ---------------------------------------------------------------------------

@pytest.fixture
def ihp_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_magic_drc_clean(ihp_pdk, tmp_path, cell):
    gds = tmp_path / "latch_pair.gds"
    draw("latch_pair", latch_pair.layout(cell)[0].tcl(gds), tmp_path, gds)
