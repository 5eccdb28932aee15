# ---------------------------------------------------------------------------
# test_netlist.py   cell netlists drawn at the sizes of sizing.json
# ---------------------------------------------------------------------------
import pytest

from phabit import netlist, sizing
from phabit.cells import CELLS, precharge, sized


def test_sizes_taken_from_sizing():
    values = {"cells": {"precharge": {"width": 0.8, "eq_width": 0.5, "length": 0.13}}}
    cells = sized(values)
    assert cells["precharge"].width == 0.8
    assert cells["precharge"].name == "precharge"
    assert cells["bitcell"] is CELLS["bitcell"].DEFAULT
    assert "w=0.8u" in netlist.render_cell("precharge", cells["precharge"])


def test_drawn_sizes_without_sizing():
    assert sized()["precharge"] == precharge.DEFAULT


def test_drawn_netlists_written(tmp_path):
    netlist.main("--drawn", tmp_path)
    assert sorted(path.stem for path in tmp_path.iterdir()) == sorted(CELLS)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such file"):
        netlist.main(tmp_path / "sizing.json", tmp_path / "netlists")
