# ---------------------------------------------------------------------------
# test_guard_ring.py   tap guard rings, template and layout generator
# ---------------------------------------------------------------------------
import itertools

import pytest

from phabit.cells import CELLS, guard_ring, guard_ring_n
from phabit.cells.guard_ring import GuardRing, ring
from phabit.layout import draw
from phabit.magic import Drawing
from phabit.netlist import render_cell

MODULES   = {"guard_ring": guard_ring, "guard_ring_n": guard_ring_n}
TAP       = 0.30
GAP       = 0.33
NWELL_TAP = 0.24
CONTACT   = 0.16
PITCH     = 0.34
LAYERS    = {"p": ("psd", "psc", "VSS", "ground"), "n": ("nsd", "nsc", "VDD", "power")}
BOXES     = [(1.0, 2.0, 3.0, 5.0), (0.5, 0.25, 4.5, 1.4)]


def boxes(drawing, layer):
    return [tuple(shape[1:]) for shape in drawing.shapes if shape[0] == layer]


def area(box):
    x0, y0, x1, y1 = box
    return max(0.0, x1 - x0) * max(0.0, y1 - y0)


def overlap(a, b):
    return area((max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])))


def grown(box, by):
    x0, y0, x1, y1 = box
    return round(x0 - by, 4), round(y0 - by, 4), round(x1 + by, 4), round(y1 + by, 4)


def distance(a, b):
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return round((dx * dx + dy * dy) ** 0.5, 4)


def fills_loop(pieces, outer, width):
    # The pieces tile the loop exactly when each lies in it, no two overlap
    # and their areas add up to the loop's own.
    hole = grown(outer, -width)
    inside = all(outer[0] <= x0 and outer[1] <= y0 and x1 <= outer[2] and y1 <= outer[3]
                 for x0, y0, x1, y1 in pieces)
    clear = all(overlap(box, hole) == 0 for box in pieces)
    apart = all(overlap(a, b) == 0 for a, b in itertools.combinations(pieces, 2))
    total = sum(area(box) for box in pieces)
    return inside and clear and apart and total == pytest.approx(area(outer) - area(hole))


def drawn(kind, box):
    d = Drawing("probe")
    return d, ring(d, kind, *box)


# ---------------------------------------------------------------------------
# Template and ports
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", MODULES)
def test_ports_of_template_and_layout_agree(name):
    module = MODULES[name]
    text = render_cell(name)
    first = text.split(f".subckt {name}", 1)[1].splitlines()[0].split()
    assert first == module.PORTS.split()
    drawing = module.layout()[0]
    assert drawing.cell == name
    assert [label[0] for label in drawing.labels] == first
    _, _, supply, use = LAYERS[module.DEFAULT.kind]
    assert [(label[1], label[6]) for label in drawing.labels] == [("m1", use)]
    assert first == [supply]


@pytest.mark.parametrize("name", MODULES)
def test_template_holds_no_device(name):
    lines = [line for line in render_cell(name).splitlines() if not line.startswith("*")]
    assert lines == [f".subckt {name} {MODULES[name].PORTS}", ".ends"]


def test_both_cells_registered():
    assert CELLS["guard_ring"] is guard_ring and CELLS["guard_ring_n"] is guard_ring_n


def test_default_boxes_and_sizes():
    for module in MODULES.values():
        assert (module.DEFAULT.inner_width, module.DEFAULT.inner_height) == (2.0, 3.0)
    assert guard_ring.DEFAULT.kind == "p" and guard_ring_n.DEFAULT.kind == "n"
    assert guard_ring.layout()[1:] == (3.26, 4.26)
    assert guard_ring_n.layout()[1:] == (3.74, 4.74)


@pytest.mark.parametrize("name", MODULES)
def test_cell_fills_its_own_box_from_the_origin(name):
    drawing, width, height = MODULES[name].layout()
    shapes = [shape[1:] for shape in drawing.shapes]
    assert (min(s[0] for s in shapes), min(s[1] for s in shapes),
            max(s[2] for s in shapes), max(s[3] for s in shapes)) == (0, 0, width, height)


# ---------------------------------------------------------------------------
# Loops and contacts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind", LAYERS)
@pytest.mark.parametrize("box", BOXES, ids=["tall", "wide"])
def test_tap_and_metal_loops_are_closed(kind, box):
    d, _ = drawn(kind, box)
    outer = grown(box, GAP + TAP)
    assert fills_loop(boxes(d, LAYERS[kind][0]), outer, TAP)
    assert fills_loop(boxes(d, "m1"), outer, TAP)
    label = [label[2:6] for label in d.labels]
    assert len(label) == 1 and label[0] in boxes(d, "m1")


def test_loop_with_a_gap_is_not_closed():
    outer = (0, 0, 2, 2)
    pieces = [(0, 0, 2, 0.3), (0, 1.7, 2, 2), (0, 0.3, 0.3, 1.7), (1.7, 0.3, 2, 1.65)]
    assert not fills_loop(pieces, outer, 0.3)


def sides(contacts, outer):
    x0, y0, x1, y1 = outer
    return {"bottom": [c for c in contacts if c[3] <= y0 + TAP],
            "top":    [c for c in contacts if c[1] >= y1 - TAP],
            "left":   [c for c in contacts if c[2] <= x0 + TAP],
            "right":  [c for c in contacts if c[0] >= x1 - TAP]}


@pytest.mark.parametrize("kind", LAYERS)
@pytest.mark.parametrize("box", BOXES, ids=["tall", "wide"])
def test_contacts_on_all_four_sides_at_the_pitch(kind, box):
    d, _ = drawn(kind, box)
    outer = grown(box, GAP + TAP)
    contacts = boxes(d, LAYERS[kind][1])
    assert all(round(x1 - x0, 4) == CONTACT and round(y1 - y0, 4) == CONTACT
               for x0, y0, x1, y1 in contacts)
    assert all(distance(a, b) >= 0.18 for a, b in itertools.combinations(contacts, 2))
    found = sides(contacts, outer)
    assert sum(len(row) for row in found.values()) == len(contacts) + 4
    for name, row in found.items():
        along = 0 if name in ("bottom", "top") else 1
        starts = sorted(c[along] for c in row)
        length = outer[along + 2] - outer[along]
        between = starts[1:-1]
        span = length - 2 * (0.07 + CONTACT + 0.18)
        assert starts[0] == pytest.approx(outer[along] + 0.07)
        assert starts[-1] == pytest.approx(outer[along + 2] - 0.07 - CONTACT)
        assert len(between) >= 1
        assert all(b - a == pytest.approx(PITCH) for a, b in zip(between, between[1:]))
        # as many as fit at the pitch between the corner contacts
        assert (len(between) - 1) * PITCH + CONTACT <= span + 1e-9 < len(between) * PITCH + CONTACT


@pytest.mark.parametrize("kind", LAYERS)
@pytest.mark.parametrize("box", BOXES, ids=["tall", "wide"])
def test_tap_keeps_the_gap_from_the_inner_box(kind, box):
    d, _ = drawn(kind, box)
    near = [distance(shape[1:], box) for shape in d.shapes if shape[0] != "nwell"]
    assert min(near) == GAP
    assert not [shape for shape in d.shapes if shape[0] != "nwell" and overlap(shape[1:], box)]


@pytest.mark.parametrize("box", BOXES, ids=["tall", "wide"])
def test_nwell_covers_the_n_ring_and_its_inside(box):
    d, outer = drawn("n", box)
    assert boxes(d, "nwell") == [grown(box, GAP + TAP + NWELL_TAP)]
    assert outer == grown(box, GAP + TAP + NWELL_TAP)
    d, outer = drawn("p", box)
    assert boxes(d, "nwell") == []
    assert outer == grown(box, GAP + TAP)


@pytest.mark.parametrize("kind", LAYERS)
def test_returned_box_bounds_every_shape(kind):
    d, outer = drawn(kind, BOXES[0])
    shapes = [shape[1:] for shape in d.shapes]
    assert outer == (min(s[0] for s in shapes), min(s[1] for s in shapes),
                     max(s[2] for s in shapes), max(s[3] for s in shapes))


# ---------------------------------------------------------------------------
# Refused boxes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("box, message", [
    ((1.0, 1.0, 1.145, 3.0), "inner width 0.145 um is below 0.15 um"),
    ((1.0, 1.0, 3.0, 1.145), "inner height 0.145 um is below 0.15 um"),
    ((1.0, 1.0, 0.5, 3.0), "inner width -0.5 um is below"),
    ((1.0025, 1.0, 3.0, 3.0), "inner corner x 1.0025 um is off the 0.005 um grid"),
    ((1.0, 1.0025, 3.0, 3.0), "inner corner y 1.0025 um is off the 0.005 um grid"),
    ((1.0, 1.0, 3.0025, 3.0), "inner width 2.0025 um is off the 0.005 um grid"),
    ((1.0, 1.0, 3.0, 3.0025), "inner height 2.0025 um is off the 0.005 um grid"),
], ids=["narrow", "low", "inverted", "corner_x", "corner_y", "width", "height"])
def test_bad_box_refused(box, message):
    with pytest.raises(ValueError, match=message):
        ring(Drawing("probe"), "p", *box)


@pytest.mark.parametrize("kind", LAYERS)
def test_least_box_drawn(kind):
    d, _ = drawn(kind, (1.0, 1.0, 1.15, 1.15))
    assert fills_loop(boxes(d, "m1"), grown((1.0, 1.0, 1.15, 1.15), GAP + TAP), TAP)


@pytest.mark.parametrize("cell, message", [
    (GuardRing(inner_width=1.995), None),
    (GuardRing(inner_width=2.0025), "guard_ring: inner width 2.0025 um is off"),
    (GuardRing(inner_height=0.145), "guard_ring: inner height 0.145 um is below"),
    (GuardRing(kind="x"), "guard_ring: kind 'x' is neither"),
    (GuardRing(kind="P"), "kind 'P' is neither"),
    (GuardRing(kind=""), "kind '' is neither"),
    (GuardRing(kind=None), "kind None is neither"),
], ids=["fine", "off_grid", "too_low", "kind_x", "kind_upper", "kind_empty", "kind_missing"])
def test_cell_checked(cell, message):
    if message is None:
        assert guard_ring.layout(cell)[1] == pytest.approx(3.255)
        return
    with pytest.raises(ValueError, match=message):
        guard_ring.layout(cell)


def test_bad_kind_refused_by_the_template_too():
    with pytest.raises(ValueError, match="kind 'x' is neither"):
        GuardRing(kind="x").params()


def test_garbled_width_refused():
    with pytest.raises((TypeError, ValueError)):
        guard_ring.layout(GuardRing(inner_width="2.0"))


# ---------------------------------------------------------------------------
# Magic DRC
# ---------------------------------------------------------------------------

@pytest.fixture
def ihp_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.mark.parametrize("name", MODULES)
def test_magic_draws_the_cells_clean(ihp_pdk, tmp_path, name):
    gds = tmp_path / f"{name}.gds"
    draw(name, MODULES[name].layout()[0].tcl(gds), tmp_path, gds)


@pytest.mark.parametrize("kind", LAYERS)
def test_magic_draws_the_least_box_clean(ihp_pdk, tmp_path, kind):
    d, _ = drawn(kind, (1.0, 1.0, 1.15, 1.15))
    gds = tmp_path / "probe.gds"
    draw("probe", d.tcl(gds), tmp_path, gds)


# A gate whose diffusion and contact pads reach the sides of the box and
# whose poly reaches its top and bottom
@pytest.mark.parametrize("kind, diffusion, contact", [("p", "ndiff", "ndc"), ("n", "pdiff", "pdc")])
def test_magic_passes_a_device_at_the_box_edge(ihp_pdk, tmp_path, kind, diffusion, contact):
    d, _ = drawn(kind, (1.0, 1.0, 2.0, 1.8))
    d.paint(diffusion, 1.0, 1.18, 2.0, 1.62)
    d.paint("poly", 1.435, 1.0, 1.565, 1.8)
    for x0, x1 in ((1.0, 1.3), (1.7, 2.0)):
        d.paint(contact, x0 + 0.07, 1.32, x0 + 0.23, 1.48)
        d.paint("m1", x0, 1.18, x1, 1.62)
    gds = tmp_path / "probe.gds"
    draw("probe", d.tcl(gds), tmp_path, gds)


# ---------------------------------------------------------------------------
# Necks and a well on the strip
# ---------------------------------------------------------------------------
NECK  = 0.15
INNER = (1.0, 1.0, 3.0, 6.0)


def necked(kind="n", necks=(("left", 3.0, 4.2),), well=None):
    d = Drawing("probe")
    return d, ring(d, kind, *INNER, well=well, necks=necks)


def rounded(*box):
    return tuple(round(value, 4) for value in box)


def side_pieces(d, layer, x0, x1):
    return sorted(box for box in boxes(d, layer) if box[0] >= x0 - 1e-9 and box[2] <= x1 + 1e-9
                  and box[3] - box[1] > TAP)


def test_neck_keeps_the_outer_tap_under_the_least_metal():
    d, _ = necked()
    a0 = INNER[0] - GAP - TAP
    left = side_pieces(d, "nsd", a0, a0 + TAP)
    b0, b1 = INNER[1] - GAP, INNER[3] + GAP
    assert left == [rounded(a0, b0, a0 + TAP, 3.0), rounded(a0, 3.0, a0 + NECK, 4.2),
                    rounded(a0, 4.2, a0 + TAP, b1)]
    metal = side_pieces(d, "m1", a0, a0 + TAP)
    assert rounded(a0, 3.0, a0 + 0.16, 4.2) in metal


def test_neck_takes_no_contact():
    d, _ = necked()
    a0 = INNER[0] - GAP - TAP
    column = [box for box in boxes(d, "nsc") if box[2] <= a0 + TAP]
    assert column and not [box for box in column if box[3] > 3.0 - 0.07 and box[1] < 4.2 + 0.07]
    right = [box for box in boxes(d, "nsc") if box[0] >= INNER[2] + GAP]
    assert len(right) > len(column)


@pytest.mark.parametrize("high, count", [(4.0, 1), (3.85, 1), (3.845, 0)],
                         ids=["room", "just_room", "no_room"])
def test_contact_between_two_necks_only_where_it_fits(high, count):
    # the stretch between necks holds a contact once it is 0.16 um long
    # besides the 0.07 um of tap around it on both sides
    d, _ = necked(kind="p", necks=(("left", 2.0, 3.55), ("left", high, 5.5)))
    a0 = INNER[0] - GAP - TAP
    between = [box for box in boxes(d, "psc")
               if box[2] <= a0 + TAP and 3.55 < box[1] and box[3] < high]
    assert len(between) == count


def test_neck_past_a_corner_is_clipped():
    corner = necked(necks=(("left", 3.0, 6.33),))[0].shapes
    beyond = necked(necks=(("left", 3.0, 9.0),))[0].shapes
    assert corner == beyond
    a0, b1 = INNER[0] - GAP - TAP, INNER[3] + GAP + TAP
    contacts = boxes(necked(necks=(("left", 3.0, 9.0),))[0], "nsc")
    assert (round(a0 + 0.07, 4), round(b1 - 0.07 - CONTACT, 4), round(a0 + 0.07 + CONTACT, 4),
            round(b1 - 0.07, 4)) in contacts


def test_neck_on_the_bottom_keeps_the_corners_whole():
    d, _ = necked(kind="p", necks=(("bottom", 1.5, 2.5),))
    a0, b0 = INNER[0] - GAP - TAP, INNER[1] - GAP - TAP
    a1 = INNER[2] + GAP + TAP
    bottom = sorted(box for box in boxes(d, "psd") if box[1] == round(b0, 4))
    assert bottom == [rounded(a0, b0, a0 + TAP, b0 + TAP), rounded(a0 + TAP, b0, 1.5, b0 + TAP),
                      rounded(1.5, b0, 2.5, b0 + NECK), rounded(2.5, b0, a1 - TAP, b0 + TAP),
                      rounded(a1 - TAP, b0, a1, b0 + TAP)]


def test_well_only_on_the_strip_and_the_given_boxes():
    area = (0.67, 0.67, 3.33, 2.0)
    d, outer = necked(well=[area])
    wells = boxes(d, "nwell")
    taps = boxes(d, "nsd")
    assert sorted(wells) == sorted([grown(box, NWELL_TAP) for box in taps] + [area])
    assert outer == grown(INNER, GAP + TAP + NWELL_TAP)


def test_without_necks_or_well_the_ring_is_unchanged():
    for kind in LAYERS:
        plain, necks = Drawing("probe"), Drawing("probe")
        ring(plain, kind, *INNER)
        ring(necks, kind, *INNER, necks=())
        assert plain.shapes == necks.shapes and plain.labels == necks.labels


@pytest.mark.parametrize("kind, options, message", [
    ("n", {"necks": (("middle", 2.0, 3.0),)}, "neck .* is not \\(side, low, high\\)"),
    ("n", {"necks": (("left", 2.0),)}, "neck .* is not \\(side, low, high\\)"),
    ("n", {"necks": (("left", 3.0, 3.0),)}, "neck on the left side from 3.0 to 3.0 um is empty"),
    ("n", {"necks": (("left", 3.0, 2.0),)}, "is empty"),
    ("n", {"necks": (("left", 2.0, 3.2), ("left", 3.195, 4.5))}, "necks on the left side overlap"),
    ("p", {"well": [(0, 0, 1, 1)]}, "a p ring has no NWell"),
    ("n", {"necks": (("left", 3.0, 4.095),)}, "from 3.0 to 4.095 um is shorter than 1.1 um"),
    ("p", {"necks": (("left", 3.0, 3.205),)}, "from 3.0 to 3.205 um is shorter than 0.21 um"),
    ("n", {"necks": (("left", 5.5, 9.0),)}, "from 5.5 to 6.33 um is shorter than 1.1 um"),
    ("n", {"necks": (("left", 6.33, 9.0),)}, "lies off the left side between its corners"),
    ("n", {"necks": (("bottom", -2.0, 0.67),)}, "lies off the bottom side between its corners"),
], ids=["side", "short", "empty", "inverted", "overlap", "p_well", "n_short", "p_short",
        "clipped_short", "past_the_top", "past_the_left"])
def test_bad_necks_refused(kind, options, message):
    with pytest.raises(ValueError, match=message):
        ring(Drawing("probe"), kind, *INNER, **options)


def test_touching_necks_count_as_one():
    necked(necks=(("left", 2.0, 2.6), ("left", 2.6, 3.1)))
    with pytest.raises(ValueError, match="from 2.0 to 3.095 um is shorter"):
        necked(necks=(("left", 2.0, 2.6), ("left", 2.6, 3.095)))


RING_LIST = '''
[[ring]]
cell   = "probe"
kind   = "{kind}"
supply = "{supply}"
guards = []
'''


@pytest.mark.parametrize("kind", LAYERS)
def test_magic_draws_necks_clean_and_the_check_reads_them_closed(ihp_pdk, tmp_path, kind):
    from phabit.layoutcheck import check
    d = Drawing("probe")
    well = [(0.67, 0.67, 3.33, 3.0)] if kind == "n" else None
    # the shortest neck of each kind, and one that runs into a corner
    least = {"p": 0.21, "n": 1.1}[kind]
    ring(d, kind, *INNER, well=well, necks=(("left", 3.0, 3.0 + least), ("right", 5.0, 9.0),
                                             ("top", 1.5, 1.5 + least)))
    gds = tmp_path / "probe.gds"
    draw("probe", d.tcl(gds), tmp_path, gds)
    listing = tmp_path / "rings.toml"
    listing.write_text(RING_LIST.format(kind=kind, supply=LAYERS[kind][2]))
    passed, findings, problems = check(listing, tmp_path)
    assert (findings, problems) == ([], [])
    assert passed == [f"probe: {kind} ring to {LAYERS[kind][2]} closed and contacted"]
