# ---------------------------------------------------------------------------
# test_column.py   column template and both amplifier placements
# ---------------------------------------------------------------------------
import re
import tomllib

import pytest

from phabit import rules
from phabit.cells import CELLS, column, column_upper, sense_amp
from phabit.cells.column import Column, flat, mirrored
from phabit.netlist import ROOT, TEMPLATES, environment, render_cell

CELL_NAMES = ["column", "column_upper"]
WIDTH      = 5.72
PITCH      = 2.86
GLOBAL     = {"GBL": (0.60, 0.80), "GBLX": (2.06, 2.26)}
PASSING    = {"PASS": (4.92, 5.12), "PASSX": (3.46, 3.66)}
STRAPS     = {"VSS": (1.115, 1.315), "VDD": (1.545, 1.745)}


def drawn(name):
    return CELLS[name].layout()


def labels(drawing):
    return {name: (layer, x0, y0, x1, y1) for name, layer, x0, y0, x1, y1, *_ in drawing.labels}


def first_line(text, cell):
    return text.split(f".subckt {cell} ", 1)[1].splitlines()[0].split()


def level_of(drawing):
    return next(y for name, x, y, mirrored in drawing.instances if name == "sense_amp")


# ---------------------------------------------------------------------------
# Template
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELL_NAMES)
def test_port_order_of_template_layout_and_signoff(name):
    ports = first_line(render_cell(name), name)
    assert ports == CELLS[name].DEFAULT.ports().split()
    assert ports[:16] == [f"WL{row}" for row in range(16)]
    assert ports[16:] == ["PREB_L0", "PREB_L1", "GWL0", "GWL1", "PREB_G", "SAE", "WE", "DIN",
                          "DOUT", "DOUTB", "GBL", "GBLX", "PASS", "PASSX", "VDD", "VSS"]
    drawing = drawn(name)[0]
    assert drawing.cell == name
    assert [label[0] for label in drawing.labels] == ports
    with open(ROOT / "signoff" / "column.toml", "rb") as f:
        config = tomllib.load(f)
    assert name in config["library"]["cells"]
    entry = next(cell for cell in config["cell"] if cell["name"] == name)
    assert entry["ports"].split() == ports
    assert "joined" not in entry


def test_netlist_holds_the_pieces_once_each():
    text = render_cell("column")
    found = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    assert sorted(words[-1] for words in found.values()) == [
        "precharge_gbl", "segment", "segment", "sense_amp", "write_driver"]
    assert found["xseg0"][5:13] == [f"WL{row}" for row in range(8)]
    assert found["xseg1"][5:13] == [f"WL{row}" for row in range(8, 16)]
    assert found["xseg0"][13:15] == ["PREB_L0", "GWL0"]
    assert found["xsense"][1:-1] == ["GBL", "GBLX", "PASS", "PASSX", "SAE", "DOUT", "DOUTB",
                                     "VDD", "VSS"]
    assert " m=" not in text
    assert render_cell("column_upper").replace(".subckt column_upper", ".subckt column") == text


@pytest.mark.parametrize("level", ["middle", "Lower", "", None, 1, ("lower",)])
def test_garbled_level_refused(level):
    with pytest.raises(ValueError, match=re.escape(f"level {level!r} is neither")):
        column.layout(Column(level=level))
    with pytest.raises(ValueError, match="is neither 'lower' nor 'upper'"):
        Column(level=level).params()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def test_one_generator_moves_only_the_amplifier():
    lower, width, height = drawn("column")
    upper, upper_width, upper_height = drawn("column_upper")
    assert column_upper.DEFAULT == Column(level="upper") and column.DEFAULT == Column()
    assert (width, height) == (upper_width, upper_height) and width == WIDTH
    level = sense_amp.layout()[2]
    assert level_of(lower) == 0
    assert level + rules.M1_WIDE_SPACE - 1e-9 <= level_of(upper) <= level + 0.3
    foot = level_of(upper) + level
    array = [instance for instance in lower.instances if instance[0] != "sense_amp"]
    assert array == [instance for instance in upper.instances if instance[0] != "sense_amp"]
    assert all(y >= foot for _, _, y, _ in array)
    above = [shape for shape in lower.shapes if shape[2] >= foot]
    assert above == [shape for shape in upper.shapes if shape[2] >= foot]


@pytest.mark.parametrize("name", CELL_NAMES)
def test_control_bars_reach_the_left_edge(name):
    found = labels(drawn(name)[0])
    bars = [f"WL{row}" for row in range(16)] + ["PREB_L0", "PREB_L1", "GWL0", "GWL1",
                                                 "PREB_G", "WE", "DIN"]
    for port in bars:
        layer, x0, _, x1, _ = found[port]
        assert (layer, x0, x1) == ("m3", 0, PITCH), port
    rows = [(found[f"WL{row}"][2] + found[f"WL{row}"][4]) / 2 for row in range(16)]
    assert rows == sorted(rows)


@pytest.mark.parametrize("name", CELL_NAMES)
def test_global_pair_and_straps_run_the_full_height(name):
    drawing, _, height = drawn(name)
    found = labels(drawing)
    for port, (x0, x1) in GLOBAL.items():
        assert found[port] == ("m4", x0, 0, x1, height)
    for port, (x0, x1) in STRAPS.items():
        assert found[port] == ("m5", x0, 0, x1, height)
    level = level_of(drawing)
    for port, (x0, x1) in PASSING.items():
        assert found[port] == ("m4", x0, level, x1, level + sense_amp.layout()[2])


@pytest.mark.parametrize("name", CELL_NAMES)
def test_outputs_reach_the_bottom_edge(name):
    found = labels(drawn(name)[0])
    layers = [found[port][0] for port in ("DOUT", "DOUTB", "SAE")]
    assert layers == (["m2", "m2", "m3"] if name == "column" else ["m5", "m5", "m5"])
    for port in ("DOUT", "DOUTB", "SAE"):
        assert found[port][2] == 0
    _, x0, _, x1, _ = found["DOUT"]
    assert found["DOUTB"][1:4:2] == (round(WIDTH - x1, 4), round(WIDTH - x0, 4))
    assert (found["SAE"][1] + found["SAE"][3]) / 2 == pytest.approx(WIDTH / 2)


@pytest.mark.parametrize("name", CELL_NAMES)
def test_feedthrough_tracks_meet_no_other_metal4(name):
    # Over both levels PASS and PASSX lie where the neighbour runs its own
    # global pair, so no Metal4 or via3 of this column comes within a space.
    drawing, _, height = drawn(name)
    for x0, x1 in PASSING.values():
        for layer, s0, _, s1, _ in flat(drawing):
            if layer == "via3":
                assert s1 <= x0 or s0 >= x1
            if layer == "m4" and (s0, s1) != (x0, x1):
                assert s1 + rules.M4_SPACE <= x0 + 1e-9 or s0 >= x1 + rules.M4_SPACE - 1e-9


def test_mirrored_neighbour_lands_on_the_global_pair():
    # The tile holds this column and the upper one mirrored in x, whose
    # amplifier carries this column's pair as PASS and PASSX in the empty
    # level, and whose pair crosses this amplifier as PASS and PASSX.
    lower = labels(drawn("column")[0])
    upper = labels(drawn("column_upper")[0])
    for port, passing in (("GBL", "PASS"), ("GBLX", "PASSX")):
        _, x0, y0, x1, y1 = upper[passing]
        assert (round(WIDTH - x1, 4), round(WIDTH - x0, 4)) == lower[port][1:4:2]
        assert lower[port][2] <= y0 and y1 <= lower[port][4]
        _, x0, y0, x1, y1 = upper[port]
        assert (round(WIDTH - x1, 4), round(WIDTH - x0, 4)) == lower[passing][1:4:2]
        assert y0 <= lower[passing][2] and lower[passing][4] <= y1


def test_metal5_of_the_foot_mirrors_about_the_centre_line():
    for name in CELL_NAMES:
        drawing, _, _ = drawn(name)
        foot = level_of(drawn("column_upper")[0]) + sense_amp.layout()[2]
        strips = {(x0, x1) for layer, x0, y0, x1, y1 in flat(drawing)
                  if layer == "m5" and y0 < foot and x1 - x0 < 0.3}
        assert strips == {(round(WIDTH - x1, 4), round(WIDTH - x0, 4)) for x0, x1 in strips}


# ---------------------------------------------------------------------------
# VSS shield between GBL and GBLX
# ---------------------------------------------------------------------------
SHIELDED = {"column_shield": Column(shield=True),
            "column_upper_shield": Column(level="upper", shield=True)}
SHIELD   = STRAPS["VSS"]
MIRRORED = (round(WIDTH - SHIELD[1], 4), round(WIDTH - SHIELD[0], 4))


def shielded(name):
    return column.layout(SHIELDED[name])


def vdd_step():
    # the amplifier's VDD stack crosses the VSS column on Metal4
    return next((y0, y1) for layer, x0, y0, x1, y1 in sense_amp.layout()[0].shapes
                if layer == "m4" and (x0, x1) == (SHIELD[0], STRAPS["VDD"][1]))


def covered(shapes, track):
    # merged y spans of the Metal4 of one track's width
    spans = []
    for y0, y1 in sorted((y0, y1) for layer, x0, y0, x1, y1 in shapes
                         if layer == "m4" and (x0, x1) == track):
        if spans and y0 <= spans[-1][1] + 1e-9:
            spans[-1][1] = max(spans[-1][1], y1)
        else:
            spans.append([y0, y1])
    return [tuple(span) for span in spans]


def expected_shield(height):
    step = vdd_step()
    breaks = [(round(base + step[0] - rules.M4_SPACE, 4), round(base + step[1] + rules.M4_SPACE, 4))
              for base in (0, level_of(drawn("column_upper")[0]))]
    foot = level_of(drawn("column_upper")[0]) + sense_amp.layout()[2]
    spans = {}
    for track, top in ((SHIELD, height), (MIRRORED, foot)):
        edges = [0] + [y for pair in breaks for y in pair] + [top]
        spans[track] = list(zip(edges[::2], edges[1::2]))
    return spans


@pytest.mark.parametrize("name", CELL_NAMES)
def test_plain_column_has_only_stack_pads_between_the_pair(name):
    shapes = flat(drawn(name)[0])
    vias = [shape for shape in shapes if shape[0] in ("via3", "via4")]
    inside = [shape for shape in shapes if shape[0] == "m4"
              and shape[1] < GLOBAL["GBLX"][0] and shape[3] > GLOBAL["GBL"][1]]
    assert inside
    for _, x0, y0, x1, y1 in inside:
        assert y1 - y0 < 1.0, (x0, y0, x1, y1)
        assert any(x0 <= v0 and v1 <= x1 and y0 <= w0 and w1 <= y1
                   for _, v0, w0, v1, w1 in vias), (x0, y0, x1, y1)


@pytest.mark.parametrize("name", SHIELDED)
def test_shield_variant_is_named_and_netlisted_as_its_cell(name):
    cell = SHIELDED[name]
    assert cell.name == name and shielded(name)[0].cell == name
    text = environment(TEMPLATES).get_template(column.TEMPLATE).render(**cell.params())
    plain = render_cell("column")
    assert text.replace(f".subckt {name} ", ".subckt column ") == plain
    assert first_line(text, name) == cell.ports().split()
    with open(ROOT / "signoff" / "shield.toml", "rb") as f:
        config = tomllib.load(f)
    assert name in config["library"]["cells"]
    entry = next(entry for entry in config["cell"] if entry["name"] == name)
    assert entry["ports"].split() == cell.ports().split()


@pytest.mark.parametrize("shield", [0, 1, "yes", None])
def test_garbled_shield_refused(shield):
    with pytest.raises(ValueError, match=re.escape(f"shield {shield!r} is neither")):
        Column(shield=shield).params()


@pytest.mark.parametrize("name", SHIELDED)
def test_shield_adds_only_metal4_and_via4(name):
    plain = drawn("column" if SHIELDED[name].level == "lower" else "column_upper")
    drawing, width, height = shielded(name)
    assert (width, height) == plain[1:]
    assert drawing.instances == plain[0].instances
    assert drawing.labels == plain[0].labels
    added = [shape for shape in drawing.shapes if shape not in plain[0].shapes]
    assert {shape[0] for shape in added} == {"m4", "via4"}
    assert all((x0, x1) in (SHIELD, MIRRORED) for _, x0, _, x1, _ in added)


@pytest.mark.parametrize("name", SHIELDED)
def test_shield_runs_continuous_where_drawn(name):
    drawing, _, height = shielded(name)
    shapes = flat(drawing)
    spans = expected_shield(height)
    for track, wanted in spans.items():
        assert covered(shapes, track) == wanted, track
    foot = level_of(drawn("column_upper")[0]) + sense_amp.layout()[2]
    assert spans[SHIELD][-1][0] < foot and spans[SHIELD][-1][1] == height
    # every piece is tied to the VSS strap above it by a via4
    for track, wanted in spans.items():
        for y0, y1 in wanted:
            assert any(layer == "via4" and (x0, x1) == track and y0 <= v0 and v1 <= y1
                       for layer, x0, v0, x1, v1 in shapes), (track, y0, y1)
    found = labels(drawing)
    assert found["VSS"] == ("m5", SHIELD[0], 0, SHIELD[1], height)
    assert any(layer == "m5" and (x0, x1) == MIRRORED and y0 == 0
               and y1 >= spans[MIRRORED][-1][1] for layer, x0, y0, x1, y1 in shapes)


@pytest.mark.parametrize("name", SHIELDED)
def test_shield_keeps_the_metal4_space(name):
    # to this column's Metal4 and to the amplifier of the mirrored
    # neighbour, which the tile places at the empty level
    drawing, _, _ = shielded(name)
    shapes = flat(drawing)
    empty = level_of(drawn("column_upper" if SHIELDED[name].level == "lower" else "column")[0])
    neighbour = [(layer, x0, y0 + empty, x1, y1 + empty)
                 for layer, x0, y0, x1, y1 in mirrored(flat(sense_amp.layout()[0]), WIDTH)]
    line = [shape for shape in shapes if shape[0] == "m4" and (shape[1], shape[3]) in
            (SHIELD, MIRRORED)]
    others = [shape for shape in shapes + neighbour if shape[0] == "m4"
              and (shape[1], shape[3]) not in (SHIELD, MIRRORED)]
    least = {}
    for _, a0, b0, a1, b1 in line:
        for _, c0, d0, c1, d1 in others:
            gap = max(c0 - a1, a0 - c1, d0 - b1, b0 - d1)
            assert gap >= rules.M4_SPACE - 1e-9, ((a0, b0, a1, b1), (c0, d0, c1, d1))
            least[(c0, c1)] = min(least.get((c0, c1), 1e9), round(gap, 4))
    pair = GLOBAL["GBL"], GLOBAL["GBLX"]
    assert least[pair[0]] == round(SHIELD[0] - GLOBAL["GBL"][1], 4) == 0.315
    assert least[pair[1]] == round(GLOBAL["GBLX"][0] - SHIELD[1], 4) == 0.745
    assert least[STRAPS["VDD"]] == round(STRAPS["VDD"][0] - SHIELD[1], 4) == 0.23
    assert least[(SHIELD[0], STRAPS["VDD"][1])] == rules.M4_SPACE
