# ---------------------------------------------------------------------------
# test_sense_amp.py   sense amplifier template and layout generator
# ---------------------------------------------------------------------------
import re

import pytest

from phabit import rules
from phabit.cells import input_pair, latch_pair, sense_amp
from phabit.cells.sense_amp import SenseAmp
from phabit.layout import draw
from phabit.layoutcheck import check as layout_check
from phabit.netlist import render_cell
from test_bitcell import devices
from test_latch_pair import unmatched as unmatched_about

WIDTH   = 5.72
CENTRE  = WIDTH / 2
PORTS   = ["INP", "INN", "PASS", "PASSX", "SAE", "DOUT", "DOUTB", "VDD", "VSS"]
# Each port's label mirrored about the centre line is its twin's. INP and
# INN mirror onto the neighbour's pair, which crosses the cell as PASS and
# PASSX.
TWINS   = {"INP": "PASS", "PASS": "INP", "INN": "PASSX", "PASSX": "INN", "DOUT": "DOUTB",
           "DOUTB": "DOUT", "SAE": "SAE",
           "VDD": "VDD", "VSS": "VSS"}
ROUTE   = ("m2", "via2", "m3", "via3", "m4")
LEAST   = SenseAmp(tail_finger=0.30, reset_width=0.30, inv_n_width=0.30, inv_p_width=0.30,
                   length=sense_amp.MOST_LENGTH)
WIDEST  = SenseAmp(tail_finger=2.0, reset_width=1.5, inv_n_width=1.2, inv_p_width=1.8)
PAIRED  = SenseAmp(tail_finger=0.64, reset_width=0.64, inv_n_width=0.64, inv_p_width=0.64,
                   length=0.15)
SIZES   = [sense_amp.DEFAULT, LEAST, WIDEST, PAIRED]
IDS     = ["default", "least", "wide", "two_contacts"]


def first_line(text):
    return text.split(".subckt sense_amp", 1)[1].splitlines()[0].split()


def terminals(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            found[words[0]] = tuple(words[1:5])
    return found


def unmatched(shapes):
    return unmatched_about(shapes, WIDTH)


def pair_top(drawing):
    _, _, y, _ = next(instance for instance in drawing.instances if instance[0] == "input_pair")
    return y + input_pair.layout()[2]


def input_route(drawing, shape):
    return shape[0] in ROUTE and shape[2] >= pair_top(drawing) - rules.VIA1_SIZE / 2 - 1e-9


# ---------------------------------------------------------------------------
# Template
# ---------------------------------------------------------------------------

def test_template_devices_follow_the_parameters():
    cell = sense_amp.DEFAULT
    found = devices(render_cell("sense_amp"))
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    assert found == {
        "xtail0":    (n, cell.tail_finger, cell.length),
        "xtail1":    (n, cell.tail_finger, cell.length),
        "xreset_op": (p, cell.reset_width, cell.length),
        "xreset_on": (p, cell.reset_width, cell.length),
        "xreset_dp": (p, cell.reset_width, cell.length),
        "xreset_dn": (p, cell.reset_width, cell.length),
        "xout_n":    (n, cell.inv_n_width, cell.length),
        "xout_p":    (p, cell.inv_p_width, cell.length),
        "xoutb_n":   (n, cell.inv_n_width, cell.length),
        "xoutb_p":   (p, cell.inv_p_width, cell.length),
    }
    other = devices(render_cell("sense_amp", SenseAmp(reset_width=0.7, length=0.15)))
    assert other["xreset_dn"] == (p, 0.7, 0.15) and other["xtail1"] == (n, cell.tail_finger, 0.15)


def test_template_terminals_and_subcells():
    text = render_cell("sense_amp")
    found = terminals(text)
    assert found["xpair"] == ("INP", "INN", "DP", "DN")
    assert text.split("xpair", 1)[1].split()[:7] == ["INP", "INN", "DP", "DN", "TAIL", "VSS",
                                                      "input_pair"]
    assert text.split("xlatch", 1)[1].split()[:7] == ["OUTP", "OUTN", "DP", "DN", "VDD", "VSS",
                                                       "latch_pair"]
    assert found["xtail0"] == found["xtail1"] == ("TAIL", "SAE", "VSS", "VSS")
    assert {found[f"xreset_{net}"] for net in ("op", "on", "dp", "dn")} == {
        (net, "SAE", "VDD", "VDD") for net in ("OUTP", "OUTN", "DP", "DN")}
    assert found["xout_n"] == ("DOUT", "OUTP", "VSS", "VSS")
    assert found["xout_p"] == ("DOUT", "OUTP", "VDD", "VDD")
    assert found["xoutb_n"] == ("DOUTB", "OUTN", "VSS", "VSS")
    assert found["xoutb_p"] == ("DOUTB", "OUTN", "VDD", "VDD")
    assert " m=" not in text


def test_ports_of_template_and_layout_agree():
    assert first_line(render_cell("sense_amp")) == PORTS == sense_amp.PORTS.split()
    drawing = sense_amp.layout()[0]
    assert drawing.cell == "sense_amp"
    assert sorted(label[0] for label in drawing.labels) == sorted(PORTS)
    found = {name: (layer, use, direction) for name, layer, *_, use, direction in drawing.labels}
    assert found == {
        "INP":   ("m4", "signal", "input"),
        "INN":   ("m4", "signal", "input"),
        "PASS":  ("m4", "signal", "inout"),
        "PASSX": ("m4", "signal", "inout"),
        "SAE":   ("m3", "signal", "input"),
        "DOUT":  ("m2", "signal", "output"),
        "DOUTB": ("m2", "signal", "output"),
        "VDD":   ("m1", "power", "inout"),
        "VSS":   ("m1", "ground", "inout"),
    }


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", SIZES, ids=IDS)
def test_two_pitches_wide_on_grid(cell):
    drawing, width, height = sense_amp.layout(cell)
    assert width == WIDTH <= 2 * 2.86
    for _, *box in drawing.shapes:
        for value in box:
            assert abs(value / rules.GRID - round(value / rules.GRID)) < 1e-6
        assert -1e-9 <= box[0] and box[2] <= width + 1e-9
        assert -1e-9 <= box[1] and box[3] <= height + 1e-9


def test_subcells_centred_on_the_centre_line():
    drawing = sense_amp.layout()[0]
    placed = {name: (x, mirror) for name, x, _, mirror in drawing.instances}
    assert placed == {"input_pair": (CENTRE - input_pair.WIDTH / 2, False),
                      "latch_pair": (CENTRE - latch_pair.WIDTH / 2, True)}


def test_input_ports_under_the_global_pair():
    # the column's own pair and the neighbour's, both over the full height
    drawing, _, height = sense_amp.layout()
    ports = {name: (x0, y0, x1, y1) for name, layer, x0, y0, x1, y1, *_ in drawing.labels
             if layer == "m4"}
    assert ports == {"INP": (0.60, 0, 0.80, height), "INN": (2.06, 0, 2.26, height),
                     "PASS": (4.92, 0, 5.12, height), "PASSX": (3.46, 0, 3.66, height)}


def test_feedthrough_tracks_meet_no_metal4_of_the_amplifier():
    # Metal4 under PASS and PASSX is their own line alone, a Metal4 space
    # clear of every other Metal4 shape, and no via3 lies under them.
    drawing, _, height = sense_amp.layout()
    for x0, x1 in (sense_amp.PASS_M4, sense_amp.PASSX_M4):
        for layer, s0, _, s1, _ in drawing.shapes:
            if layer == "via3":
                assert s1 <= x0 or s0 >= x1
            if layer == "m4" and (s0, s1) != (x0, x1):
                assert s1 + rules.M4_SPACE <= x0 + 1e-9 or s0 >= x1 + rules.M4_SPACE - 1e-9


@pytest.mark.parametrize("cell", SIZES, ids=IDS)
def test_dp_passes_outp_on_metal3(cell):
    # Beside OUTP on Metal2, DP coupled the latch NMOS source to its drain.
    # On DP's track only the DOUT line, which starts at the bottom edge, and
    # the via pieces at the reset PMOS and at the jog stay on Metal2.
    drawing, _, _ = sense_amp.layout(cell)
    x0, x1 = (round(x, 4) for x in sense_amp.SP_X)
    m2 = [box for box in drawing.shapes if box[0] == "m2" and box[1] == x0 and box[3] == x1]
    m3 = [box for box in drawing.shapes if box[0] == "m3" and box[1] == x0 and box[3] == x1]
    pieces = [box for box in m2 if box[2] > 0]
    assert len(pieces) == 2
    assert all(box[4] - box[2] <= sense_amp.M2_LONG + 1e-9 for box in pieces)
    assert len(m3) == 2


# The INP and INN ports sit on one column's global pair, which does not
# mirror about the cell's centre line, so their Metal2 to Metal4 routes
# above the input pair cannot be mirror images.
@pytest.mark.xfail(strict=True, reason="the INP and INN ports sit at one column's GBL and GBLX "
                                       "positions, 0.60 and 2.06 um, which do not mirror about "
                                       "the centre line")
def test_drawn_parts_mirror_each_other():
    assert unmatched(sense_amp.layout()[0].shapes) == []


@pytest.mark.parametrize("cell", SIZES, ids=IDS)
def test_only_the_input_route_lacks_a_mirror(cell):
    drawing = sense_amp.layout(cell)[0]
    odd = unmatched(drawing.shapes)
    assert odd and all(input_route(drawing, shape) for shape in odd)
    kept = [shape for shape in drawing.shapes if not input_route(drawing, shape)]
    assert len(kept) > 400 and unmatched(kept) == []


def test_mirror_test_sees_a_moved_reset_contact():
    drawing = sense_amp.layout()[0]
    contact = next(shape for shape in drawing.shapes if shape[0] == "pdc")
    layer, x0, y0, x1, y1 = contact
    moved = [shape for shape in drawing.shapes if shape != contact] + \
        [(layer, x0 + 0.005, y0, x1 + 0.005, y1)]
    assert [shape for shape in unmatched(moved) if not input_route(drawing, shape)]


def test_port_labels_mirror_their_twins():
    drawing = sense_amp.layout()[0]
    labels = {(name, layer, x0, y0, x1, y1) for name, layer, x0, y0, x1, y1, *_ in drawing.labels
              if name not in ("VDD", "VSS")}
    images = {(TWINS[name], layer, round(WIDTH - x1, 4), y0, round(WIDTH - x0, 4), y1)
              for name, layer, x0, y0, x1, y1 in labels}
    assert images == labels


# ---------------------------------------------------------------------------
# Refused sizes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, message", [
    (SenseAmp(tail_fingers=1), "tail_fingers 1 is not 2"),
    (SenseAmp(tail_fingers=3), "tail_fingers 3 is not 2"),
    (SenseAmp(tail_fingers=True), "tail_fingers True is not 2"),
    (SenseAmp(tail_fingers="2"), "tail_fingers '2' is not 2"),
    (SenseAmp(reset_width=0.295), "reset_width 0.295 um is off"),
    (SenseAmp(inv_n_width=0.5025), "inv_n_width 0.5025 um is off"),
    (SenseAmp(inv_p_width=None), "inv_p_width None um is off"),
    (SenseAmp(tail_finger="1.0"), "tail_finger '1.0' um is off"),
    (SenseAmp(tail_finger=float("nan")), "tail_finger nan um is off"),
    (SenseAmp(length=0.125), "length 0.125 um is off"),
    (SenseAmp(length=0.2), "length 0.2 um is off"),
    (SenseAmp(length=0.1325), "length 0.1325 um is off"),
], ids=["one_finger", "three_fingers", "bool_fingers", "text_fingers", "narrow", "off_grid",
        "missing", "text", "nan", "short", "long", "length_off_grid"])
def test_bad_size_refused(cell, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        sense_amp.layout(cell)


def test_length_limit_follows_the_reset_strip():
    assert sense_amp.MOST_LENGTH == 0.195
    sense_amp.layout(SenseAmp(length=0.195))
    with pytest.raises(ValueError, match="outside 0.13 to 0.195 um"):
        sense_amp.layout(SenseAmp(length=0.2))


# ---------------------------------------------------------------------------
# Magic DRC and the ring check
# ---------------------------------------------------------------------------

@pytest.fixture
def ihp_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def drawn(tmp_path, cell=sense_amp.DEFAULT):
    gds = tmp_path / "gds"
    gds.mkdir(exist_ok=True)
    for name, module in (("input_pair", input_pair), ("latch_pair", latch_pair)):
        draw(name, module.layout()[0].tcl(gds / f"{name}.gds"), tmp_path, gds / f"{name}.gds")
    path = gds / "sense_amp.gds"
    draw("sense_amp", sense_amp.layout(cell)[0].tcl(path), tmp_path, path)
    return gds


RINGS = '''
[[ring]]
cell   = "sense_amp"
kind   = "p"
supply = "VSS"
guards = ["nmos"]

[[ring]]
cell   = "sense_amp"
kind   = "n"
supply = "VDD"
guards = ["pmos"]

[[pair]]
cell   = "sense_amp"
inputs = ["INP", "INN"]
tie    = "VSS"
'''


@pytest.mark.parametrize("cell", SIZES, ids=IDS)
def test_magic_draws_it_clean(ihp_pdk, tmp_path, cell):
    drawn(tmp_path, cell)


def test_rings_hold_every_gate(ihp_pdk, tmp_path):
    gds = drawn(tmp_path)
    listing = tmp_path / "rings.toml"
    listing.write_text(RINGS)
    passed, findings, problems = layout_check(listing, gds)
    assert (findings, problems) == ([], [])
    assert passed == ["sense_amp: p ring to VSS closed and contacted around 24 gates, n ring to "
                      "VDD closed and contacted around 14 gates, dummies at both ends of 2 rows"]


def test_ring_check_fails_without_the_p_ring(ihp_pdk, tmp_path, monkeypatch):
    ring = sense_amp.ring
    monkeypatch.setattr(sense_amp, "ring",
                        lambda d, kind, *box, **options: None if kind == "p" else
                        ring(d, kind, *box, **options))
    gds = drawn(tmp_path)
    listing = tmp_path / "rings.toml"
    listing.write_text(RINGS)
    _, findings, problems = layout_check(listing, gds)
    assert problems == []
    assert findings and all(finding.startswith("sense_amp: guard ring missing, p tap")
                            for finding in findings)
