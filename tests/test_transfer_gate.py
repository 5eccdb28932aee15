# ---------------------------------------------------------------------------
# test_transfer_gate.py   transfer gate template and layout generator
# ---------------------------------------------------------------------------
import re
from collections import Counter

import pytest

from phabit import rules
from phabit.cells import transfer_gate
from phabit.cells.transfer_gate import TransferGate
from phabit.netlist import render_cell

WIDTH  = 2.86
CENTRE = WIDTH / 2
LINES  = {"LBL": ("m2", 0.19, 0.39), "LBLX": ("m2", 2.47, 2.67),
          "GBL": ("m4", 0.60, 0.80), "GBLX": ("m4", 2.06, 2.26)}
CELLS  = [TransferGate(n_width=0.45, p_width=1.2, inv_n_width=0.35, inv_p_width=0.8),
          TransferGate(n_width=2.0, p_width=0.3, inv_n_width=1.0, inv_p_width=0.3, length=0.2)]


def devices(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"(x\w+)\s+.*\s(sg13_lv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if match:
            found[match[1]] = (match[2], float(match[3]), float(match[4]))
    return found


def mirrored(shape):
    layer, x0, y0, x1, y1 = shape
    return layer, round(WIDTH - x1, 4), y0, round(WIDTH - x0, 4), y1


def between_global_lines(shape):
    return LINES["GBL"][2] < shape[1] and shape[3] < LINES["GBLX"][1]


def test_netlist_sizes_follow_parameters():
    found = devices(render_cell("transfer_gate"))
    cell = transfer_gate.DEFAULT
    assert len(found) == 6
    assert found["xpass_n"] == ("sg13_lv_nmos", cell.n_width, cell.length)
    assert found["xpass_px"] == ("sg13_lv_pmos", cell.p_width, cell.length)
    assert found["xinv_n"] == ("sg13_lv_nmos", cell.inv_n_width, cell.length)
    assert found["xinv_p"] == ("sg13_lv_pmos", cell.inv_p_width, cell.length)


def test_ports_match_template():
    first = render_cell("transfer_gate").split(".subckt transfer_gate", 1)[1].splitlines()[0].split()
    assert first == transfer_gate.PORTS.split()
    labels = transfer_gate.layout()[0].labels
    assert {label[0] for label in labels} == set(first)
    uses = {(name, use, direction) for name, *_, use, direction in labels}
    assert ("GWL", "signal", "input") in uses
    assert ("VDD", "power", "inout") in uses and ("VSS", "ground", "inout") in uses


def test_layout_on_grid_at_the_bitcell_pitch():
    drawing, width, height = transfer_gate.layout()
    assert width == WIDTH
    assert abs(height / rules.GRID - round(height / rules.GRID)) < 1e-6
    for _, *box in drawing.shapes:
        for value in box:
            assert abs(value / rules.GRID - round(value / rules.GRID)) < 1e-6
    assert all(0 <= x0 and x1 <= width + 1e-9 and 0 <= y0 and y1 <= height + 1e-9
               for _, x0, y0, x1, y1 in drawing.shapes)


@pytest.mark.parametrize("cell", CELLS, ids=["mixed", "wide_nmos"])
def test_diffusion_heights_follow_widths(cell):
    shapes = transfer_gate.layout(cell)[0].shapes
    for layer, pass_width, inverter_width in (("ndiff", cell.n_width, cell.inv_n_width),
                                              ("pdiff", cell.p_width, cell.inv_p_width)):
        boxes = [box for box in shapes if box[0] == layer]
        sides = [round(y1 - y0, 4) for _, x0, y0, x1, y1 in boxes if x1 <= CENTRE or x0 >= CENTRE]
        middle = [round(y1 - y0, 4) for _, x0, y0, x1, y1 in boxes if x0 < CENTRE < x1]
        assert sides == [pass_width, pass_width]
        assert middle == [inverter_width]


@pytest.mark.parametrize("length", [0.13, 0.2, 0.315])
def test_gate_lengths_drawn_as_parameter(length):
    shapes = transfer_gate.layout(TransferGate(length=length))[0].shapes
    gates = [round(x1 - x0, 4) for layer, x0, y0, x1, y1 in shapes
             if layer == "poly" and x1 - x0 < 1.0]
    assert len(gates) == 5
    assert set(gates) == {length}


def test_bitlines_run_the_full_height():
    drawing, width, height = transfer_gate.layout()
    for name, (layer, x0, x1) in LINES.items():
        assert (layer, x0, 0, x1, height) in drawing.shapes
        assert any(label[:6] == (name, layer, x0, 0, x1, height) for label in drawing.labels)
    metal4 = sorted(box for box in drawing.shapes if box[0] == "m4")
    assert metal4 == [("m4", 0.6, 0, 0.8, height), ("m4", 2.06, 0, 2.26, height)]


def pass_rows(shapes):
    return {(y0, y1) for layer, x0, y0, x1, y1 in shapes
            if layer in ("ndiff", "pdiff") and x1 <= CENTRE}


# The shared inverter and its GWL and gwlb taps are the only shapes allowed
# to lack a mirror image, and they keep clear of the pass rows.
@pytest.mark.parametrize("cell", [transfer_gate.DEFAULT] + CELLS, ids=["default", "mixed", "wide_nmos"])
def test_sides_mirror_each_other(cell):
    shapes = Counter(transfer_gate.layout(cell)[0].shapes)
    reflected = Counter(mirrored(shape) for shape in shapes.elements())
    unmatched = list((shapes - reflected).elements())
    rows = pass_rows(shapes)
    assert len(rows) == 2 and unmatched
    assert all(between_global_lines(shape) for shape in unmatched)
    assert not [shape for shape in unmatched for y0, y1 in rows if shape[2] < y1 and shape[4] > y0]
    left = sorted(mirrored(shape) for shape in shapes.elements()
                  if shape[3] <= CENTRE and not between_global_lines(shape))
    right = sorted(shape for shape in shapes.elements()
                   if shape[1] >= CENTRE and not between_global_lines(shape))
    assert left and left == right


def test_one_stack_per_device_on_each_global_line():
    shapes = transfer_gate.layout()[0].shapes
    for name in ("GBL", "GBLX"):
        _, x0, x1 = LINES[name]
        for via in ("via2", "via3"):
            assert sum(1 for box in shapes if box[0] == via and box[1] == x0 and box[3] == x1) == 2


@pytest.mark.parametrize("field", ["n_width", "p_width", "inv_n_width", "inv_p_width"])
@pytest.mark.parametrize("value", [0.295, 2.005, 0.3025])
def test_width_outside_range_refused(field, value):
    with pytest.raises(ValueError, match=f"{field} {value} um is not a width"):
        transfer_gate.layout(TransferGate(**{field: value}))


@pytest.mark.parametrize("value", [0.30, 2.0])
def test_widths_at_the_limits_drawn(value):
    cell = TransferGate(n_width=value, p_width=value, inv_n_width=value, inv_p_width=value)
    assert transfer_gate.layout(cell)[1] == WIDTH


@pytest.mark.parametrize("length, message", [
    (0.125, "below"),
    (0.1325, "off the grid"),
    (0.32, "leaves no room"),
], ids=["short", "off_grid", "long"])
def test_length_outside_range_refused(length, message):
    with pytest.raises(ValueError, match=message):
        transfer_gate.layout(TransferGate(length=length))
