# ---------------------------------------------------------------------------
# test_input_pair.py   input pair template and layout generator
# ---------------------------------------------------------------------------
import re
from collections import Counter

import pytest

from phabit import rules
from phabit.cells import input_pair
from phabit.cells.input_pair import InputPair
from phabit.layout import draw
from phabit.netlist import render_cell
from test_bitcell import devices

WIDTH  = 2.86
SIZES  = [input_pair.DEFAULT, InputPair(finger_width=0.30, length=0.13),
          InputPair(finger_width=1.84, length=0.135), InputPair(finger_width=1.0, length=0.9)]
IDS    = ["default", "narrowest", "widest", "long"]
LOWER  = (["VSS", "INP", "INN", "INN", "INP", "VSS"],
          ["VSS", "DP", "TAIL", "DN", "TAIL", "DP", "VSS"])
UPPER  = (["VSS", "INN", "INP", "INP", "INN", "VSS"],
          ["VSS", "DN", "TAIL", "DP", "TAIL", "DN", "VSS"])
TWINS  = {"INP": "INN", "INN": "INP", "DP": "DN", "DN": "DP", "TAIL": "TAIL", "VSS": "VSS"}
JOINS  = {"pc": ("poly", "m1"), "ndc": ("m1",), "psc": ("psd", "m1"), "via1": ("m1", "m2")}


def terminals(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"(x\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+sg13_lv_nmos", line)
        if match:
            found[match[1]] = match.group(2, 3, 4, 5)
    return found


# ---------------------------------------------------------------------------
# Connectivity of the drawing
# ---------------------------------------------------------------------------
# Shapes of one layer join where they overlap or share an edge, and a
# contact joins every shape of the layers it connects that it overlaps.
# Diffusion carries no net, since gates split it.

def overlap(a, b):
    return min(a[3], b[3]) - max(a[1], b[1]), min(a[4], b[4]) - max(a[2], b[2])


def nets(drawing):
    shapes = drawing.shapes
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            b = shapes[j]
            dx, dy = overlap(a, b)
            if a[0] == b[0] and a[0] not in ("ndiff", "psd"):
                joined = dx >= -1e-9 and dy >= -1e-9 and max(dx, dy) > 1e-9
            else:
                joined = dx > 1e-9 and dy > 1e-9 and (
                    b[0] in JOINS.get(a[0], ()) or a[0] in JOINS.get(b[0], ()))
            if joined:
                parent[find(i)] = find(j)
    names = {}
    for name, layer, x0, y0, x1, y1, *_ in drawing.labels:
        for i, shape in enumerate(shapes):
            dx, dy = overlap(shape, (layer, x0, y0, x1, y1))
            if shape[0] == layer and dx > 1e-9 and dy > 1e-9:
                names.setdefault(find(i), set()).add(name)
    return lambda i: "/".join(sorted(names.get(find(i), {"floating"})))


def strips(drawing):
    # per strip from the bottom: gate boxes with nets, then terminal nets
    net = nets(drawing)
    found = []
    for strip in sorted((s for s in drawing.shapes if s[0] == "ndiff"), key=lambda s: s[2]):
        _, sx0, sy0, sx1, sy1 = strip
        gates = sorted({(shape[2], shape[4], net(i)) for i, shape in enumerate(drawing.shapes)
                        if shape[0] == "poly" and shape[1] < sx0 and sx1 < shape[3]
                        and sy0 < shape[2] and shape[4] < sy1})
        edges = [sy0] + [y for g in gates for y in g[:2]] + [sy1]
        regions = []
        for y_low, y_high in zip(edges[::2], edges[1::2]):
            found_nets = {net(i) for i, shape in enumerate(drawing.shapes)
                          if shape[0] == "ndc" and sx0 <= shape[1] and shape[3] <= sx1
                          and y_low <= shape[2] and shape[4] <= y_high}
            regions.append("/".join(sorted(found_nets)) or "none")
        found.append(([(y0, y1, sx0, sx1, name) for y0, y1, name in gates], regions))
    return found


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", SIZES, ids=IDS)
def test_netlist_sizes_follow_parameters(cell):
    found = devices(render_cell("input_pair", cell))
    names = [f"xa{k}" for k in range(4)] + [f"xb{k}" for k in range(4)] + \
        [f"xdummy{k}" for k in range(4)]
    assert sorted(found) == sorted(names)
    assert set(found.values()) == {("sg13_lv_nmos", cell.finger_width, cell.length)}


def test_netlist_terminals():
    found = terminals(render_cell("input_pair"))
    assert Counter(found.values()) == {
        ("DP", "INP", "TAIL", "VSS"): 4,
        ("DN", "INN", "TAIL", "VSS"): 4,
        ("DP", "VSS", "VSS", "VSS"): 2,
        ("DN", "VSS", "VSS", "VSS"): 2,
    }
    assert " m=" not in render_cell("input_pair")


def test_ports_of_template_and_layout_agree():
    first = render_cell("input_pair").split(".subckt input_pair", 1)[1].splitlines()[0].split()
    assert first == input_pair.PORTS.split()
    drawing = input_pair.layout()[0]
    assert drawing.cell == "input_pair"
    assert {label[0] for label in drawing.labels} == set(first)
    uses = {(name, use, direction) for name, *_, use, direction in drawing.labels}
    assert ("INP", "signal", "input") in uses and ("INN", "signal", "input") in uses
    assert ("VSS", "ground", "inout") in uses


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", SIZES, ids=IDS)
def test_on_grid_within_the_column_pitch(cell):
    drawing, width, height = input_pair.layout(cell)
    assert width == WIDTH
    for _, *box in drawing.shapes:
        for value in box:
            assert abs(value / rules.GRID - round(value / rules.GRID)) < 1e-6
        assert -1e-9 <= box[0] and box[2] <= width + 1e-9
        assert -1e-9 <= box[1] and box[3] <= height + 1e-9


@pytest.mark.parametrize("cell", SIZES, ids=IDS)
def test_strip_order_read_from_the_drawing(cell):
    found = strips(input_pair.layout(cell)[0])
    assert len(found) == 2
    for (gates, regions), (gate_nets, terminal_nets) in zip(found, (LOWER, UPPER)):
        assert [gate[-1] for gate in gates] == gate_nets
        assert regions == terminal_nets
        assert {round(y1 - y0, 4) for y0, y1, *_ in gates} == {cell.length}
        assert {round(x1 - x0, 4) for *_, x0, x1, _ in gates} == {cell.finger_width}


@pytest.mark.parametrize("cell", SIZES, ids=IDS)
def test_centroids_of_both_devices_agree(cell):
    gates = [gate for strip_gates, _ in strips(input_pair.layout(cell)[0]) for gate in strip_gates]
    centroid = {}
    for name in ("INP", "INN"):
        boxes = [(y0, y1, x0, x1) for y0, y1, x0, x1, net in gates if net == name]
        area = sum((y1 - y0) * (x1 - x0) for y0, y1, x0, x1 in boxes)
        assert len(boxes) == input_pair.FINGERS
        assert area == pytest.approx(input_pair.FINGERS * cell.finger_width * cell.length)
        centroid[name] = (sum((x0 + x1) / 2 for *_, x0, x1 in boxes) / len(boxes),
                          sum((y0 + y1) / 2 for y0, y1, *_ in boxes) / len(boxes))
    assert centroid["INP"] == pytest.approx(centroid["INN"], abs=1e-9)


def test_centroid_test_sees_a_moved_gate():
    drawing = input_pair.layout()[0]
    gates = strips(drawing)[0][0]
    y0, y1, *_ = next(gate for gate in gates if gate[-1] == "INP")
    moved = [shape if not (shape[0] == "poly" and shape[2] == y0 and shape[4] == y1)
             else (shape[0], shape[1], y0 + 0.01, shape[3], y1 + 0.01) for shape in drawing.shapes]
    drawing.shapes = moved
    gates = [gate for strip_gates, _ in strips(drawing) for gate in strip_gates]
    heights = {name: sum((y0 + y1) / 2 for y0, y1, *_, net in gates if net == name)
               for name in ("INP", "INN")}
    assert heights["INP"] != pytest.approx(heights["INN"], abs=1e-6)


@pytest.mark.parametrize("cell", SIZES, ids=IDS)
def test_turned_image_exchanges_the_devices(cell):
    drawing, width, height = input_pair.layout(cell)
    shapes = Counter(drawing.shapes)
    turned = Counter((layer, round(width - x1, 4), round(height - y1, 4), round(width - x0, 4),
                      round(height - y0, 4)) for layer, x0, y0, x1, y1 in drawing.shapes)
    assert turned == shapes
    labels = {(name, layer, x0, y0, x1, y1) for name, layer, x0, y0, x1, y1, *_ in drawing.labels}
    images = {(TWINS[name], layer, round(width - x1, 4), round(height - y1, 4),
               round(width - x0, 4), round(height - y0, 4))
              for name, layer, x0, y0, x1, y1 in labels}
    assert images == labels


def test_tracks_run_the_full_height():
    drawing, _, height = input_pair.layout()
    for name, (x0, x1) in input_pair.TRACKS.items():
        assert ("m2", x0, 0, x1, height) in drawing.shapes
        assert any(label[:6] == (name, "m2", x0, 0, x1, height) for label in drawing.labels)
    assert not [shape for shape in drawing.shapes if shape[0] in ("m3", "m4", "m5")]


def test_vss_rails_at_both_edges_and_between_strips():
    drawing, width, height = input_pair.layout()
    rails = sorted(label[3:6:2] for label in drawing.labels if label[0] == "VSS")
    middle = height / 2
    assert rails == [(0, 0.32), (rules.snap(middle - 0.15), rules.snap(middle + 0.15)),
                     (rules.snap(height - 0.32), height)]
    for y0, y1 in rails:
        assert ("psd", 0, y0, width, y1) in drawing.shapes
        taps = [s for s in drawing.shapes if s[0] == "psc" and y0 < s[2] and s[4] < y1]
        assert len(taps) == 8


@pytest.mark.parametrize("finger_width, count", [
    (0.30, 1), (0.67, 1), (0.68, 2), (0.97, 2), (0.98, 3), (1.35, 3), (1.36, 4), (1.84, 4),
])
def test_contacts_per_row(finger_width, count):
    offsets = input_pair.contact_offsets(finger_width)
    assert len(offsets) == count
    assert offsets == sorted(-x for x in offsets)


def test_vias_cover_a_contact_whole_or_clear_it_over_the_range():
    for step in range(155):
        finger_width = round(0.30 + 0.01 * step, 4)
        assert input_pair.clear_of_vias(input_pair.contact_offsets(finger_width)), finger_width


@pytest.mark.parametrize("offset, clear", [
    (0.0, True), (0.34, True), (0.345, False), (0.53, True), (0.55, True), (0.555, False),
    (0.19, True), (0.185, False), (0.68, False), (-0.68, False), (-0.53, True),
])
def test_via_clearance_limit(offset, clear):
    assert input_pair.clear_of_vias([offset]) is clear


# ---------------------------------------------------------------------------
# Refused sizes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, message", [
    (InputPair(finger_width=0.29), "finger_width 0.29 um lies outside 0.3 to 1.84 um"),
    (InputPair(finger_width=1.85), "finger_width 1.85 um lies outside 0.3 to 1.84 um"),
    (InputPair(finger_width=0.755), "finger_width 0.755 um is off the 0.01 um grid"),
    (InputPair(finger_width=0.7525), "finger_width 0.7525 um is off the 0.01 um grid"),
    (InputPair(length=0.125), "length 0.125 um is below 0.13 um"),
    (InputPair(length=0.4025), "length 0.4025 um is off the 0.005 um grid"),
    (InputPair(finger_width=None), "finger_width None is not a number"),
    (InputPair(length="0.4"), "length '0.4' is not a number"),
    (InputPair(length=float("nan")), "length nan is not a number"),
], ids=["narrow", "wide", "width_odd_step", "width_off_grid", "short", "length_off_grid",
        "missing", "text", "nan"])
def test_bad_size_refused(cell, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        input_pair.layout(cell)


def test_drawn_strips_keep_every_accepted_width():
    for step in range(155):
        finger_width = round(0.30 + 0.01 * step, 4)
        drawing = input_pair.layout(InputPair(finger_width=finger_width))[0]
        strips = [shape for shape in drawing.shapes if shape[0] == "ndiff"]
        assert len(strips) == 2
        assert {round(x1 - x0, 4) for _, x0, _, x1, _ in strips} == {finger_width}


@pytest.mark.parametrize("cell", [InputPair(finger_width=0.30), InputPair(finger_width=1.84),
                                  InputPair(length=0.13)], ids=["narrowest", "widest", "shortest"])
def test_sizes_at_the_limits_drawn(cell):
    assert input_pair.layout(cell)[1] == WIDTH


# ---------------------------------------------------------------------------
# Magic DRC over the range
# ---------------------------------------------------------------------------

@pytest.fixture
def ihp_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.mark.parametrize("cell", SIZES + [InputPair(finger_width=0.68, length=0.13),
                                          InputPair(finger_width=1.36, length=0.2)],
                         ids=IDS + ["two_contacts", "four_contacts"])
def test_magic_drc_clean_over_range(ihp_pdk, tmp_path, cell):
    gds = tmp_path / "probe.gds"
    draw("probe", input_pair.layout(cell)[0].tcl(gds), tmp_path, gds)
