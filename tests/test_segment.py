# ---------------------------------------------------------------------------
# test_segment.py   segment template and layout generator
# ---------------------------------------------------------------------------
import pytest

from phabit.cells import bitcell, precharge, segment, transfer_gate
from phabit.netlist import render_cell


def first_line(text, cell):
    return text.split(f".subckt {cell}", 1)[1].splitlines()[0].split()


def test_ports_in_netlist_and_layout():
    ports = first_line(render_cell("segment"), "segment")
    assert ports == segment.DEFAULT.ports().split()
    drawing = segment.layout()[0]
    assert {label[0] for label in drawing.labels} == set(ports)


def test_netlist_holds_one_instance_of_each_piece():
    text = render_cell("segment")
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert cells.count("bitcell") == 8
    assert cells.count("precharge") == 1
    assert cells.count("transfer_gate") == 1
    assert " m=" not in text


def test_rows_stack_on_the_periphery():
    drawing, width, height = segment.layout()
    gate_height = transfer_gate.layout()[2]
    trio_height = precharge.layout()[2]
    cell_height = bitcell.layout()[2]
    assert width == bitcell.layout()[1]
    assert height == pytest.approx(gate_height + trio_height + 8 * cell_height)
    rows = [(y, mirrored) for name, x, y, mirrored in drawing.instances if name == "bitcell"]
    base = gate_height + trio_height
    expected = [(round(base + (row + row % 2) * cell_height, 4), row % 2 == 1) for row in range(8)]
    assert sorted(rows) == sorted(expected)


def test_global_pair_runs_the_full_height():
    drawing, _, height = segment.layout()
    gate_height = transfer_gate.layout()[2]
    for x0, x1 in (segment.GBL_X, segment.GBLX_X):
        boxes = [box for layer, *box in drawing.shapes if layer == "m4" and box[0] == x0]
        assert any(box[1] <= gate_height and box[3] >= height and box[2] == x1 for box in boxes)


def test_every_word_line_on_its_own_row():
    drawing, _, _ = segment.layout()
    rows = {name: (y0 + y1) / 2 for name, layer, x0, y0, x1, y1, *_ in drawing.labels
            if name.startswith("WL")}
    order = [rows[f"WL{row}"] for row in range(8)]
    assert order == sorted(order)
    assert len(set(round(y, 3) for y in order)) == 8
