# ---------------------------------------------------------------------------
# test_write_driver.py   write driver template, layout and polarity
# ---------------------------------------------------------------------------
import re

import pytest

from phabit import kit, rules, spicerun
from phabit.cells import write_driver
from phabit.netlist import ROOT, environment, render_cell

DECK = ROOT / "benches" / "write_driver_check.sp.j2"
VDD = 0.9
C_LINE = 20e-15
WINDOW = 1e-9
LOW = 0.10
HIGH = 0.95
FIGURES = ["gbl_one_mv", "gblx_one_mv", "gbl_zero_mv", "gblx_zero_mv",
           "gbl_idle_mv", "gblx_idle_mv"]


def devices(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"(x\w+)\s+.*\s(sg13_lv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if match:
            found[match[1]] = (match[2], float(match[3]), float(match[4]))
    return found


def shapes(drawing, layer):
    return [tuple(box) for name, *box in drawing.shapes if name == layer]


# ---------------------------------------------------------------------------
# template
# ---------------------------------------------------------------------------
def test_netlist_sizes_follow_parameters():
    found = devices(render_cell("write_driver"))
    cell = write_driver.DEFAULT
    assert len(found) == 6
    for name in ("xenable", "xdata", "xenable_x", "xdata_x"):
        assert found[name] == ("sg13_lv_nmos", cell.width, cell.length)
    assert found["xinv_n"] == ("sg13_lv_nmos", cell.inv_n_width, cell.length)
    assert found["xinv_p"] == ("sg13_lv_pmos", cell.inv_p_width, cell.length)


def test_ports_of_template_and_layout_agree():
    first = render_cell("write_driver").split(".subckt write_driver", 1)[1].splitlines()[0].split()
    assert first == write_driver.PORTS.split()
    drawing = write_driver.layout()[0]
    assert {label[0] for label in drawing.labels} == set(first)


# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------
def test_layout_on_grid_and_inside_the_pitch():
    drawing, width, height = write_driver.layout()
    assert width == 2.86
    assert drawing.cell == "write_driver"
    for _, *box in drawing.shapes:
        for value in box:
            assert abs(value / rules.GRID - round(value / rules.GRID)) < 1e-6
    for _, x0, y0, x1, y1 in drawing.shapes:
        assert 0 <= x0 and x1 <= width + 1e-9 and 0 <= y0 and y1 <= height + 1e-9


@pytest.mark.parametrize("width", [0.30, 1.37])
def test_pull_down_diffusion_follows_width(width):
    drawing = write_driver.layout(write_driver.WriteDriver(width=width))[0]
    for x_line in (0.70, 2.16):
        strips = [(x0, y0, x1, y1) for x0, y0, x1, y1 in shapes(drawing, "ndiff")
                  if x0 < x_line < x1 and y0 < 1.0]
        assert len(strips) == 1
        assert strips[0][3] - strips[0][1] == pytest.approx(width)


def test_pull_down_stacks_mirror_about_the_middle():
    drawing = write_driver.layout()[0]
    middle = 2.86 / 2
    strip = [box for box in shapes(drawing, "ndiff") if box[1] < 1.0][0]
    assert strip[0] + strip[2] == pytest.approx(2 * middle)
    gates = sorted((x0, x1) for x0, y0, x1, y1 in shapes(drawing, "poly")
                   if y0 < strip[1] and y1 > strip[3])
    assert len(gates) == 4
    for (left0, left1), (right0, right1) in zip(gates, reversed(gates)):
        assert left0 + right1 == pytest.approx(2 * middle)


def test_global_lines_on_metal4_over_full_height():
    drawing, _, height = write_driver.layout()
    lines = {label[0]: label[1:6] for label in drawing.labels if label[0] in ("GBL", "GBLX")}
    assert lines["GBL"] == ("m4", 0.60, 0, 0.80, height)
    assert lines["GBLX"] == ("m4", 2.06, 0, 2.26, height)
    assert (0.60, 0, 0.80, height) in shapes(drawing, "m4")
    assert (2.06, 0, 2.26, height) in shapes(drawing, "m4")


def test_controls_on_metal3_across():
    drawing = write_driver.layout()[0]
    for name in ("WE", "DIN"):
        label = [label for label in drawing.labels if label[0] == name][0]
        assert label[1] == "m3" and label[2] == 0 and label[4] == 2.86 and label[7] == "input"


@pytest.mark.parametrize("field, value", [
    ("width", 0.295), ("width", 2.005), ("width", 0.5025),
    ("inv_n_width", 0.295), ("inv_p_width", 2.005),
], ids=["width_low", "width_high", "width_off_grid", "inv_n_low", "inv_p_high"])
def test_width_outside_range_refused(field, value):
    with pytest.raises(ValueError, match=field):
        write_driver.layout(write_driver.WriteDriver(**{field: value}))


def test_widths_at_the_limits_drawn():
    for width in (0.30, 2.0):
        write_driver.layout(write_driver.WriteDriver(width=width))


def test_length_past_the_pitch_refused():
    write_driver.layout(write_driver.WriteDriver(length=0.155))
    with pytest.raises(ValueError, match="no room"):
        write_driver.layout(write_driver.WriteDriver(length=0.16))


# ---------------------------------------------------------------------------
# polarity by transient
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        deck = environment(DECK.parent).get_template(DECK.name).render(
            corner_lib=kit.corner_lib(), process="tt", temp=27, vdd=VDD,
            cell_netlist=render_cell("write_driver"), c_line=C_LINE,
            we_delay=0.1e-9, we_edge=0.02e-9, window=WINDOW, stop="1.5n")
        log = spicerun.run(deck, tmp_path_factory.mktemp("write_driver"), "write_driver_check")
    found = spicerun.figures(log, FIGURES)
    return {name.removesuffix("_mv"): value / 1000 for name, value in found.items()}


def test_din_high_pulls_gblx_low(transient):
    assert transient["gblx_one"] < LOW * VDD
    assert transient["gbl_one"] > HIGH * VDD


def test_din_low_pulls_gbl_low(transient):
    assert transient["gbl_zero"] < LOW * VDD
    assert transient["gblx_zero"] > HIGH * VDD


def test_we_low_leaves_both_high(transient):
    assert transient["gbl_idle"] > HIGH * VDD
    assert transient["gblx_idle"] > HIGH * VDD
