# ---------------------------------------------------------------------------
# column.py   16-row read column with its sense-amplifier foot
# ---------------------------------------------------------------------------
import importlib
import math
from dataclasses import dataclass

from phabit import rules as r
from phabit.cells import precharge_gbl, segment, sense_amp, write_driver
from phabit.cells.segment import GBL_X, GBLX_X, VDD_X, VSS_X, supply_stack
from phabit.magic import Drawing

TEMPLATE = "column.spice.j2"

# cell name for each level of the column's own amplifier, plain and with
# the VSS shield between GBL and GBLX
LEVELS   = {"lower": "column", "upper": "column_upper"}
SHIELDED = {"lower": "column_shield", "upper": "column_upper_shield"}
SEGMENTS = 2
ROWS     = SEGMENTS * segment.DEFAULT.rows


@dataclass(frozen=True)
class Column:
    level:  str  = "lower"
    shield: bool = False

    @property
    def name(self):
        check(self)
        return (SHIELDED if self.shield else LEVELS)[self.level]

    def params(self):
        return {"name": self.name, "segments": SEGMENTS, "rows": segment.DEFAULT.rows}

    def ports(self):
        names = [f"WL{row}" for row in range(ROWS)]
        names += [f"PREB_L{k}" for k in range(SEGMENTS)] + [f"GWL{k}" for k in range(SEGMENTS)]
        names += ["PREB_G", "SAE", "WE", "DIN", "DOUT", "DOUTB", "GBL", "GBLX", "PASS", "PASSX",
                  "VDD", "VSS"]
        return " ".join(names)


DEFAULT = Column()


def check(column):
    if not isinstance(column.level, str) or column.level not in LEVELS:
        raise ValueError(f"column: level {column.level!r} is neither 'lower' nor 'upper'")
    if not isinstance(column.shield, bool):
        raise ValueError(f"column: shield {column.shield!r} is neither True nor False")


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# From the bottom: the foot, two amplifier levels of the sense amplifier's
# width, then the write driver, the GBL trio and the two segments, one
# bitcell pitch wide. The column's amplifier sits at its level and the other
# level is left to the neighbouring column, which the tile draws as this one
# mirrored in x. GBL and GBLX run on Metal4 down the full height, so that
# over the empty level they lie where the neighbour's amplifier carries
# PASS and PASSX. The straps continue over the foot and are mirrored there,
# where the neighbour's straps fall, so that both halves of each amplifier
# see the same Metal5.
#
# The trio's bitlines and the segments' local bitlines reach their cells'
# edges on Metal2, and the driver's VSS strap stops 0.13 um short of its
# top, so the pieces above the foot stand a Metal2 space apart. The ring
# contacts of two abutted amplifiers would lie 0.14 um apart, so the levels
# stand apart too.
#
# The shielded placements add a VSS line on Metal4 under the VSS strap, from
# the bottom edge to the top, and under the strap's mirror image over the
# foot. It merges with the Metal4 pads of the VSS stacks. The line stands
# 0.315 um from GBL but 0.745 um from GBLX, so it loads GBL the more.
#
# The lower placement's DOUT, DOUTB and SAE reach the bottom edge on their
# own lines. The upper placement brings them down across the empty level on
# Metal5, DOUT and DOUTB at the foot's two sides and SAE on the centre line,
# clear of the global pairs on Metal4.

# DOUT's Metal5 track stands half a Metal5 space in from the foot's side,
# so that the DOUTB track of a pair abutted there keeps the full space.
OUTPUT_M5 = (0.105, 0.305)


def layout(column=DEFAULT):
    check(column)
    amp, foot_width, level = sense_amp.layout()
    driver, width, driver_height = write_driver.layout()
    trio, trio_width, trio_height = precharge_gbl.layout()
    seg, seg_width, seg_height = segment.layout()
    if not width == trio_width == seg_width or round(2 * width, 4) != foot_width:
        raise ValueError(f"column: pieces are {width}, {trio_width}, {seg_width} and "
                         f"{foot_width} um wide")

    # Floorplan, each piece a space clear of the one below. Above the foot
    # the VSS rails are joined across the gaps by tap and Metal1. The two
    # levels stand apart by the wide Metal1 space instead, unjoined, because
    # each column draws only one of the two rings and a join would be left
    # as a sliver wherever a ring is missing.
    amps = flat(amp) + mirrored(flat(amp), foot_width)
    pieces = [(amps, level, None), (amps, level, None),
              (flat(driver), driver_height, width), (flat(trio), trio_height, width),
              (flat(seg), seg_height, width), (flat(seg), seg_height, width)]
    d = Drawing(column.name)
    y = [0.0]
    for (below, below_height, _), (above, _, across) in zip(pieces, pieces[1:]):
        top = r.snap(y[-1] + below_height)
        gap = clearance(below, below_height, above)
        if across is None:
            gap = max(gap, r.M1_WIDE_SPACE, r.ACTIV_SPACE)
        y.append(r.snap(top + gap))
        if across is not None and gap > 1e-9:
            d.paint("psd", 0, top, across, y[-1])
            d.paint("m1", 0, top, across, y[-1])
    y_amp = y[0] if column.level == "lower" else y[1]
    foot = r.snap(y[1] + level)
    y_driver, y_trio, y_seg0, y_seg1 = y[2:]
    height = r.snap(y_seg1 + seg_height)
    d.place("sense_amp", 0, y_amp)
    d.place("write_driver", 0, y_driver)
    d.place("precharge_gbl", 0, y_trio)
    d.place("segment", 0, y_seg0)
    d.place("segment", 0, y_seg1)

    # Global pair, and the trio's bitlines tied to it above the PREB bar
    for x0, x1 in (GBL_X, GBLX_X):
        d.paint("m4", x0, 0, x1, height)
    preb = label(trio, "PREB")
    tie = r.snap(y_trio + (preb[4] + trio_height) / 2)
    for line, pair in (("BL", GBL_X), ("BLX", GBLX_X)):
        x0, x1 = label(trio, line)[1], label(trio, line)[3]
        d.paint("via2", x0, tie - VIA / 2, x1, tie + VIA / 2)
        d.paint("m3", min(x0, pair[0]), tie - VIA_PAD, max(x1, pair[1]), tie + VIA_PAD)
        d.paint("via3", pair[0], tie - VIA / 2, pair[1], tie + VIA / 2)

    # Supply straps, mirrored over the foot
    for x0, x1 in (VSS_X, VDD_X):
        d.paint("m5", x0, 0, x1, height)
        d.paint("m5", foot_width - x1, 0, foot_width - x0, foot)

    # Shield under the VSS straps
    if column.shield:
        for layer, x0, y0, x1, y1 in shield(amp, y[:2], foot, height, foot_width):
            d.paint(layer, x0, y0, x1, y1)

    # Driver's bottom rail: pads between the amplifier's INP and INN bars
    # below the edge and the driver's line pads above it
    bars = foot - level + max(y1 for layer, _, _, _, y1 in amp.shapes if layer == "m3")
    lowest = min(y0 for layer, _, y0, _, _ in driver.shapes if layer in ("m2", "m3"))
    rail_stack(d, VSS_X, y_driver + write_driver.RAIL / 2,
               max(y_driver, bars + r.M3_SPACE), y_driver + lowest - r.M3_SPACE)

    # Driver's VDD rail, and its top rail joined to the trio's bottom one,
    # below the trio's PREB bar
    vdd = label(driver, "VDD")
    middle = y_driver + (vdd[2] + vdd[4]) / 2
    supply_stack(d, VDD_X, middle - STACK_REACH, middle + STACK_REACH, height)
    rail_stack(d, VSS_X, y_driver + driver_height - write_driver.RAIL / 2,
               middle + STACK_REACH + r.M3_SPACE, y_trio + preb[2] - r.M3_SPACE)

    # Trio's VDD rail
    vdd = label(trio, "VDD")
    middle = y_trio + (vdd[2] + vdd[4]) / 2
    supply_stack(d, VDD_X, middle - STACK_REACH, middle + STACK_REACH, height)

    # Outputs and SAE
    dout = label(amp, "DOUT")
    sae = label(amp, "SAE")
    if column.level == "lower":
        outputs = [("DOUT", "m2", dout[1], 0, dout[3], dout[4]),
                   ("DOUTB", "m2", foot_width - dout[3], 0, foot_width - dout[1], dout[4]),
                   ("SAE", "m3", sae[1], 0, sae[3], sae[4])]
    else:
        via = y_amp + dout[4] - VIA_PAD
        outputs = []
        for name, line, track in (("DOUT", dout, OUTPUT_M5),
                                  ("DOUTB", mirror(dout, foot_width),
                                   (foot_width - OUTPUT_M5[1], foot_width - OUTPUT_M5[0]))):
            outputs.append(down(d, name, line[1], line[3], track, via))
        outputs.append(down(d, "SAE", sae[1], sae[3], (sae[1], sae[3]),
                            y_amp + sae[2] + r.VIA_ENDCAP + VIA / 2))

    # Port labels in the schematic's order
    pieces = {}
    for k, y in enumerate((y_seg0, y_seg1)):
        for name, layer, x0, y0, x1, y1, *_ in seg.labels:
            if name.startswith("WL"):
                name = f"WL{int(name[2:]) + k * segment.DEFAULT.rows}"
            elif name in ("PREB", "GWL"):
                name = f"{'PREB_L' if name == 'PREB' else 'GWL'}{k}"
            else:
                continue
            pieces[name] = (layer, x0, y + y0, x1, y + y1)
    for name in ("WE", "DIN"):
        layer, x0, y0, x1, y1 = label(driver, name)
        pieces[name] = (layer, x0, y_driver + y0, x1, y_driver + y1)
    layer, x0, y0, x1, y1 = preb
    pieces["PREB_G"] = (layer, x0, y_trio + y0, x1, y_trio + y1)
    for name, layer, x0, y0, x1, y1 in outputs:
        pieces[name] = (layer, x0, y0, x1, y1)
    pieces["GBL"] = ("m4", GBL_X[0], 0, GBL_X[1], height)
    pieces["GBLX"] = ("m4", GBLX_X[0], 0, GBLX_X[1], height)
    for name in ("PASS", "PASSX"):
        layer, x0, y0, x1, y1 = label(amp, name)
        pieces[name] = (layer, x0, y_amp + y0, x1, y_amp + y1)
    pieces["VDD"] = ("m5", VDD_X[0], 0, VDD_X[1], height)
    pieces["VSS"] = ("m5", VSS_X[0], 0, VSS_X[1], height)

    for name in column.ports().split():
        layer, x0, y0, x1, y1 = pieces[name]
        d.paint(layer, x0, y0, x1, y1)
        if name in ("VDD", "VSS"):
            d.port(name, layer, x0, y0, x1, y1, use="power" if name == "VDD" else "ground")
        elif name in ("DOUT", "DOUTB"):
            d.port(name, layer, x0, y0, x1, y1, direction="output")
        elif name in ("GBL", "GBLX", "PASS", "PASSX"):
            d.port(name, layer, x0, y0, x1, y1)
        else:
            d.port(name, layer, x0, y0, x1, y1, direction="input")
    return d, foot_width, height


VIA         = r.VIA1_SIZE
VIA_PAD     = VIA / 2 + r.VIA_ENDCAP
STACK_REACH = 0.20


def label(drawing, name):
    return next((layer, x0, y0, x1, y1)
                for found, layer, x0, y0, x1, y1, *_ in drawing.labels if found == name)


def mirror(box, width):
    layer, x0, y0, x1, y1 = box
    return layer, round(width - x1, 4), y0, round(width - x0, 4), y1


def grid_up(value):
    return round(math.ceil(round(value / r.GRID, 6)) * r.GRID, 4)


def rail_stack(d, column, y, low, high):
    # Vias at y under the strap, Metal2 and Metal3 pads from low to high
    # widened about the strap to the least area, and a Metal4 pad of the
    # strap's width, as far from GBL as the VDD pads are from GBLX
    middle = (column[0] + column[1]) / 2
    half = max((column[1] - column[0]) / 2, grid_up(r.M2_AREA / (high - low) / 2))
    for layer in ("m2", "m3"):
        d.paint(layer, middle - half, low, middle + half, high)
    for layer in ("via1", "via2", "via3", "via4"):
        d.paint(layer, column[0], y - VIA / 2, column[1], y + VIA / 2)
    reach = r.M4_AREA / (column[1] - column[0]) / 2 + r.GRID
    d.paint("m4", column[0], y - reach, column[1], y + reach)


def shield(amp, levels, foot, height, foot_width):
    # The amplifier's VDD stack steps across the VSS column on Metal4, and
    # there is no room beside GBL or GBLX to pass it, so the line breaks a
    # Metal4 space clear of the step. The empty level keeps the same break,
    # because the neighbour's amplifier lies there in the tile.
    step = next((y0, y1) for layer, x0, y0, x1, y1 in amp.shapes
                if layer == "m4" and (x0, x1) == (VSS_X[0], VDD_X[1]))
    tie = next((y0, y1) for layer, x0, y0, x1, y1 in amp.shapes
               if layer == "via4" and (x0, x1) == VSS_X)
    breaks = [(r.snap(base + step[0] - r.M4_SPACE), r.snap(base + step[1] + r.M4_SPACE))
              for base in levels]
    mirrored = (round(foot_width - VSS_X[1], 4), round(foot_width - VSS_X[0], 4))
    shapes = []
    for (x0, x1), top in ((VSS_X, height), (mirrored, foot)):
        low = 0.0
        for y0, y1 in breaks + [(top, top)]:
            shapes.append(("m4", x0, low, x1, y0))
            low = y1
        # Pieces over the empty level and the mirrored one above the upper
        # step meet no stack, so every piece gets via4 to the strap, at the
        # amplifier's VSS via below each step and just past it above.
        for base, (_, above) in zip(levels, breaks):
            shapes.append(("via4", x0, r.snap(base + tie[0]), x1, r.snap(base + tie[1])))
            via = r.snap(above + r.VIA_ENDCAP)
            shapes.append(("via4", x0, via, x1, r.snap(via + r.VIA4_SIZE)))
    return shapes


def down(d, name, x0, x1, track, via):
    # From a line of the upper amplifier at via, on Metal3 out to the track,
    # then on Metal5 down to the bottom edge
    if (x0, x1) != track:
        d.paint("via2", x0, via - VIA / 2, x1, via + VIA / 2)
        if x0 > track[0]:
            d.paint("m3", track[0], via - VIA / 2, x1 + r.VIA_ENDCAP, via + VIA / 2)
        else:
            d.paint("m3", x0 - r.VIA_ENDCAP, via - VIA / 2, track[1], via + VIA / 2)
        d.paint("m3", track[0], via - VIA_PAD, track[1], via + VIA_PAD)
    reach = r.M4_AREA / (track[1] - track[0]) / 2 + r.GRID
    d.paint("via3", track[0], via - VIA / 2, track[1], via + VIA / 2)
    d.paint("m4", track[0], via - reach, track[1], via + reach)
    d.paint("via4", track[0], via - VIA / 2, track[1], via + VIA / 2)
    return name, "m5", track[0], 0, track[1], r.snap(via + VIA_PAD)


# ---------------------------------------------------------------------------
# Stacking
# ---------------------------------------------------------------------------

def flat(drawing):
    # shapes of a drawing and of its subcells, in the drawing's frame
    shapes = list(drawing.shapes)
    for cell, x, y, mirrored in drawing.instances:
        sub = importlib.import_module(f"phabit.cells.{cell}").layout()[0]
        for layer, x0, y0, x1, y1 in flat(sub):
            if mirrored:
                y0, y1 = y - y1, y - y0
            else:
                y0, y1 = y + y0, y + y1
            shapes.append((layer, x + x0, y0, x + x1, y1))
    return shapes


def mirrored(shapes, width):
    return [(layer, round(width - x1, 4), y0, round(width - x0, 4), y1)
            for layer, x0, y0, x1, y1 in shapes]


CONTACTS = ("ndc", "pdc", "psc", "nsc", "pc")


def clearance(below, below_height, above):
    # Gap that keeps the contacts, Metal2 and Metal3 of two stacked pieces
    # a space apart, with every shape taken for another net
    need = 0.0
    for layers, space in ((CONTACTS, r.CONT_SPACE), (("m2",), r.M2_SPACE),
                          (("m3",), r.M3_SPACE)):
        tops = [s for s in below if s[0] in layers and s[4] > below_height - space]
        bottoms = [s for s in above if s[0] in layers and s[2] < space]
        for _, a0, _, a1, top in tops:
            for _, b0, bottom, b1, _ in bottoms:
                if a0 < b1 + space and b0 < a1 + space:
                    need = max(need, space - (below_height - top) - bottom)
    return grid_up(need)
