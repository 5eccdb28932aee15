# ---------------------------------------------------------------------------
# test_precharge.py   precharge trios, template and layout generator
# ---------------------------------------------------------------------------
import pytest

from phabit import rules
from phabit.cells import bitcell, precharge, precharge_gbl
from phabit.cells.precharge import Precharge
from phabit.layout import draw
from phabit.netlist import render_cell
from test_bitcell import devices

MODULES = {"precharge": precharge, "precharge_gbl": precharge_gbl}


def gates(drawing):
    # vertical poly over diffusion, as (x0, length, diffusion height under it)
    found = []
    for layer, x0, y0, x1, y1 in drawing.shapes:
        if layer != "poly" or x1 - x0 > 0.5:
            continue
        under = [min(y1, b[4]) - max(y0, b[2]) for b in drawing.shapes
                 if b[0] == "pdiff" and b[1] <= x0 and x1 <= b[3] and y0 < b[4] and b[2] < y1]
        if under:
            found.append((x0, round(x1 - x0, 4), round(max(under), 4)))
    return sorted(found)


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", MODULES)
def test_netlist_sizes_follow_parameters(name):
    text = render_cell(name)
    cell = MODULES[name].DEFAULT
    assert f".subckt {name} " in text
    found = devices(text)
    assert found == {
        "xpull_up_bl":  ("sg13_lv_pmos", cell.width, cell.length),
        "xpull_up_blx": ("sg13_lv_pmos", cell.width, cell.length),
        "xequalise":    ("sg13_lv_pmos", cell.eq_width, cell.length),
    }


def test_default_sizes():
    assert (precharge.DEFAULT.width, precharge.DEFAULT.eq_width, precharge.DEFAULT.length) == \
        (0.50, 0.50, 0.13)
    assert (precharge_gbl.DEFAULT.width, precharge_gbl.DEFAULT.eq_width,
            precharge_gbl.DEFAULT.length) == (1.0, 0.5, 0.13)


@pytest.mark.parametrize("name", MODULES)
def test_ports_of_template_and_layout_agree(name):
    module = MODULES[name]
    first = render_cell(name).split(f".subckt {name}", 1)[1].splitlines()[0].split()
    assert first == module.PORTS.split()
    drawing = module.layout()[0]
    assert drawing.cell == name
    assert {label[0] for label in drawing.labels} == set(first)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [precharge.DEFAULT, precharge_gbl.DEFAULT,
                                  Precharge(width=0.305, eq_width=1.995, length=0.135)])
def test_on_grid_and_at_bitcell_pitch(cell):
    drawing, width, height = precharge.layout(cell)
    assert width == pytest.approx(2.86) and width == pytest.approx(bitcell.layout()[1])
    for _, *box in drawing.shapes:
        for value in box:
            assert abs(value / rules.GRID - round(value / rules.GRID)) < 1e-6
        assert -1e-9 <= box[0] and box[2] <= width + 1e-9
        assert -1e-9 <= box[1] and box[3] <= height + 1e-9


@pytest.mark.parametrize("width, eq_width", [(0.30, 1.20), (1.55, 0.45), (2.0, 2.0)])
def test_diffusion_height_follows_width(width, eq_width):
    cell = Precharge(width=width, eq_width=eq_width, length=0.15)
    found = gates(precharge.layout(cell)[0])
    assert [(length, high) for _, length, high in found] == \
        [(0.15, width), (0.15, eq_width), (0.15, width)]


def test_taller_devices_make_a_taller_cell():
    low = precharge.layout(Precharge(width=0.40, eq_width=0.30))[2]
    high = precharge.layout(Precharge(width=0.40, eq_width=0.90))[2]
    assert high - low == pytest.approx(0.50)


@pytest.mark.parametrize("name", MODULES)
def test_bitlines_on_metal2_over_full_height(name):
    drawing, _, height = MODULES[name].layout()
    mate = {label[0]: label[1:6] for label in bitcell.layout()[0].labels}
    for port, x0, x1 in (("BL", 0.19, 0.39), ("BLX", 2.47, 2.67)):
        assert mate[port][1] == pytest.approx(x0) and mate[port][3] == pytest.approx(x1)
        assert ("m2", x0, 0, x1, height) in drawing.shapes
        assert (port, "m2", x0, 0, x1, height, "signal", "inout") in drawing.labels


@pytest.mark.parametrize("name", MODULES)
def test_both_edges_are_vss(name):
    drawing, width, height = MODULES[name].layout()
    rail = 0.32
    for y0, y1 in ((0, rail), (height - rail, height)):
        assert ("m1", 0, y0, width, y1) in drawing.shapes
        assert ("psd", 0, y0, width, y1) in drawing.shapes
        assert ("VSS", "m1", 0, y0, width, y1, "ground", "inout") in drawing.labels
    taps = [box for box in drawing.shapes if box[0] == "psc"]
    assert taps and all(round(y0, 4) == 0.09 or round(height - y1, 4) == 0.09
                        for _, _, y0, _, y1 in taps)
    preb = [label for label in drawing.labels if label[0] == "PREB"]
    assert preb == [("PREB", "m3", 0, preb[0][3], width, preb[0][5], "signal", "input")]


@pytest.mark.parametrize("cell", [precharge.DEFAULT, precharge_gbl.DEFAULT,
                                  Precharge(width=1.2, eq_width=0.3, length=0.2)])
def test_mirror_symmetric_between_bl_and_blx(cell):
    drawing, width, _ = precharge.layout(cell)
    shapes = {(layer, round(x0, 4), y0, round(x1, 4), y1) for layer, x0, y0, x1, y1 in drawing.shapes}
    mirrored = {(layer, round(width - x1, 4), y0, round(width - x0, 4), y1)
                for layer, x0, y0, x1, y1 in shapes}
    assert mirrored == shapes


# ---------------------------------------------------------------------------
# Refused sizes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("field", ["width", "eq_width"])
@pytest.mark.parametrize("value", [0.295, 2.005])
def test_width_outside_range_refused(field, value):
    with pytest.raises(ValueError, match=f"{field} {value} um lies outside"):
        precharge.layout(Precharge(**{field: value}))


@pytest.mark.parametrize("field", ["width", "eq_width"])
@pytest.mark.parametrize("value", [0.30, 2.0])
def test_width_at_range_ends_drawn(field, value):
    precharge.layout(Precharge(**{field: value}))


@pytest.mark.parametrize("cell, message", [
    (Precharge(width=0.502), "off the 0.005 um grid"),
    (Precharge(length=0.12), "below 0.13 um"),
    (Precharge(length=0.23), "within NW.c of the side"),
], ids=["off_grid", "short_gate", "long_gate"])
def test_bad_size_refused(cell, message):
    with pytest.raises(ValueError, match=message):
        precharge.layout(cell)


# ---------------------------------------------------------------------------
# Magic DRC at the ends of the range
# ---------------------------------------------------------------------------

@pytest.fixture
def ihp_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.mark.parametrize("width, eq_width, length", [
    (0.30, 2.0, 0.13), (2.0, 0.30, 0.13), (0.30, 0.30, 0.135), (0.305, 0.45, 0.225),
], ids=["narrow_pull_up", "narrow_equaliser", "narrowest", "longest_gate"])
def test_magic_drc_clean_over_range(ihp_pdk, tmp_path, width, eq_width, length):
    cell = Precharge(name="probe", width=width, eq_width=eq_width, length=length)
    gds = tmp_path / "probe.gds"
    draw("probe", precharge.layout(cell)[0].tcl(gds), tmp_path, gds)
