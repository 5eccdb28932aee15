# ---------------------------------------------------------------------------
# test_bitcell.py   bitcell template and layout generator
# ---------------------------------------------------------------------------
import re

import pytest

from phabit import rules
from phabit.cells import bitcell
from phabit.netlist import render_cell


def devices(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"(x\w+)\s+.*\s(sg13_lv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if match:
            found[match[1]] = (match[2], float(match[3]), float(match[4]))
    return found


def test_netlist_sizes_follow_parameters():
    found = devices(render_cell("bitcell"))
    cell = bitcell.DEFAULT
    assert len(found) == 6
    assert found["xpull_down1"] == ("sg13_lv_nmos", cell.pull_down_width, cell.pull_down_length)
    assert found["xaccess2"] == ("sg13_lv_nmos", cell.access_width, cell.access_length)
    assert found["xpull_up1"] == ("sg13_lv_pmos", cell.pull_up_width, cell.pull_up_length)


def test_ports_match_template():
    first = render_cell("bitcell").split(".subckt bitcell", 1)[1].splitlines()[0].split()
    assert first == bitcell.PORTS.split()


def test_layout_on_grid_with_every_port():
    drawing, width, height = bitcell.layout()
    for _, *box in drawing.shapes:
        for value in box:
            assert abs(value / rules.GRID - round(value / rules.GRID)) < 1e-6
    assert sorted(label[0] for label in drawing.labels) == sorted(bitcell.PORTS.split())
    assert all(0 <= box[1] and box[3] <= width + 1e-9 for box in drawing.shapes if box[0] != "nwell")


def test_gate_lengths_drawn_as_parameters():
    cell = bitcell.Bitcell(access_length=0.25)
    drawing = bitcell.layout(cell)[0]
    widths = sorted({round(x1 - x0, 4) for layer, x0, y0, x1, y1 in drawing.shapes
                     if layer == "poly" and y1 - y0 > 1.0})
    assert 0.25 in widths and cell.pull_down_length in widths


def test_unequal_strip_widths_refused():
    with pytest.raises(ValueError, match="one width"):
        bitcell.layout(bitcell.Bitcell(access_width=0.30))


def test_empty_box_refused():
    drawing = bitcell.layout()[0]
    with pytest.raises(ValueError, match="empty"):
        drawing.paint("m1", 0, 0, 0, 1)


def test_array_ports_in_netlist_and_layout():
    from phabit.cells import bitcell_array
    array = bitcell_array.DEFAULT
    first = render_cell("bitcell_array").split(".subckt bitcell_array", 1)[1].splitlines()[0].split()
    assert first == array.ports().split()
    drawing = bitcell_array.layout()[0]
    assert {label[0] for label in drawing.labels} == set(first)
    assert len(drawing.instances) == array.rows * array.columns
    assert sum(mirror for *_, mirror in drawing.instances) == (array.rows // 2) * array.columns
