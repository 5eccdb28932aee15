# ---------------------------------------------------------------------------
# input_pair.py   common-centroid NMOS input pair with dummies
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from phabit import rules as r
from phabit.magic import Drawing

TEMPLATE = "input_pair.spice.j2"
PORTS    = "INP INN DP DN TAIL VSS"
FINGERS  = 4


@dataclass(frozen=True)
class InputPair:
    finger_width: float = 1.84
    length:       float = 0.40

    def params(self):
        return {"finger_width": self.finger_width, "length": self.length, "fingers": FINGERS}


DEFAULT = InputPair()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Two NMOS strips run up the middle of the cell with a tap row between them.
# The lower strip reads dummy, A, B, B, A, dummy from the bottom. The upper
# strip is the lower one turned through 180 degrees about the cell's centre,
# which puts B where A was, so the two devices share one centroid and every
# wire of A has a turned twin on B. Gates of A are contacted on the left
# under INP, gates of B on the right under INN, and dummy gates on both
# sides, strapped to the VSS plate at the end of their strip.

WIDTH  = 2.86
CENTRE = WIDTH / 2
TRACKS = {"INP": (0.19, 0.39), "DP": (0.80, 1.00), "TAIL": (1.33, 1.53),
          "DN":  (1.86, 2.06), "INN": (2.47, 2.67)}

LOWER_GATES     = ("dummy", "A", "B", "B", "A", "dummy")
LOWER_TERMINALS = ("VSS", "DP", "TAIL", "DN", "TAIL", "DP", "VSS")

END_REGION    = r.ACTIV_OVER_CONT + r.CONT_SIZE + r.CONT_TO_GATE
MIDDLE_REGION = r.CONT_SIZE + 2 * r.CONT_TO_GATE
TAP           = r.CONT_SIZE + 2 * r.ACTIV_OVER_CONT
GATE_CONTACT  = (TRACKS["INP"][0] + TRACKS["INP"][1]) / 2 - r.CONT_SIZE / 2

# Metal1 pads over the gate contacts, above the least Metal1 area
PAD      = 0.30
PAD_HIGH = 0.31

# The widest strip keeps Cnt.e to the gate contacts. The strip is centred
# on the cell, so its width must be a whole number of grid steps each side.
WIDTH_RANGE = (r.snap(TAP), r.snap(2 * (CENTRE - GATE_CONTACT - r.CONT_SIZE - r.POLYCONT_TO_ACTIV)))
WIDTH_GRID  = 2 * r.GRID

# A via either covers a diffusion contact whole or keeps this far from it.
# A via over part of a contact has shorted nets once the GDS was read back.
VIA_CLEARANCE = 0.01


def on_grid(value, grid=r.GRID):
    return abs(value / grid - round(value / grid)) < 1e-6


def check(cell):
    low, high = WIDTH_RANGE
    for label, value, grid in (("finger_width", cell.finger_width, WIDTH_GRID),
                               ("length", cell.length, r.GRID)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"input_pair: {label} {value!r} is not a number")
        if not math.isfinite(value):
            raise ValueError(f"input_pair: {label} {value!r} is not a number")
        if not on_grid(value, grid):
            raise ValueError(f"input_pair: {label} {value} um is off the {grid} um grid")
    if not low <= cell.finger_width <= high:
        raise ValueError(f"input_pair: finger_width {cell.finger_width} um lies outside "
                         f"{low} to {high} um")
    if not cell.length >= r.POLY_WIDTH:
        raise ValueError(f"input_pair: length {cell.length} um is below {r.POLY_WIDTH} um")


def via_spans():
    return [(round(x0 - CENTRE, 4), round(x1 - CENTRE, 4))
            for name, (x0, x1) in TRACKS.items() if name in ("DP", "TAIL", "DN")]


def clear_of_vias(offsets):
    c = r.CONT_SIZE / 2
    for offset in offsets:
        for v0, v1 in via_spans():
            x0, x1 = offset - c, offset + c
            inside = v0 <= x0 + 1e-9 and x1 <= v1 + 1e-9
            apart = x1 + VIA_CLEARANCE <= v0 + 1e-9 or v1 + VIA_CLEARANCE <= x0 + 1e-9
            if not (inside or apart):
                return False
    return True


def contact_offsets(finger_width):
    # centres about the strip's middle line, either one on the line under
    # the TAIL via or a pair each side of it, whichever valid set is larger
    pitch = r.CONT_SIZE + r.CONT_SPACE
    reach = finger_width / 2 - r.ACTIV_OVER_CONT - r.CONT_SIZE / 2 + 1e-9
    odd = [0.0]
    while odd[-1] + pitch <= reach:
        odd.append(round(odd[-1] + pitch, 4))
    inner = r.VIA1_SIZE / 2 + VIA_CLEARANCE + r.CONT_SIZE / 2
    even = []
    while round(inner + len(even) * pitch, 4) <= reach:
        even.append(round(inner + len(even) * pitch, 4))
    sets = [sorted({-x for x in side} | set(side)) for side in (odd, even)]
    sets = [offsets for offsets in sets if offsets and clear_of_vias(offsets)]
    return max(sets, key=len)


def layout(cell=DEFAULT):
    check(cell)
    d = Drawing("input_pair")
    c = r.CONT_SIZE
    enc = r.ACTIV_OVER_CONT
    via = r.VIA1_SIZE
    length = cell.length
    half = cell.finger_width / 2
    pitch = length + MIDDLE_REGION

    # y positions of the lower strip
    vss_rail = r.CONT_SPACE / 2 + c + enc
    strip_height = 2 * END_REGION + 6 * length + 5 * MIDDLE_REGION
    y0 = vss_rail + r.NFET_TO_TAP
    y1 = y0 + strip_height
    middle = r.snap(y1 + r.NFET_TO_TAP + TAP / 2)
    height = 2 * middle
    gates = [y0 + END_REGION + k * pitch for k in range(6)]
    rows = [y0 + enc] + [y + length + r.CONT_TO_GATE for y in gates[:5]] + [y1 - enc - c]

    def turned(layer, x0, y0, x1, y1):
        box = [r.snap(value) for value in (x0, y0, x1, y1)]
        d.paint(layer, *box)
        d.paint(layer, WIDTH - box[2], height - box[3], WIDTH - box[0], height - box[1])

    def left(x0, x1):
        return x0, x1

    def right(x0, x1):
        return WIDTH - x1, WIDTH - x0

    # VSS rails, plates and taps
    tap_pitch = c + r.CONT_SPACE
    taps = [CENTRE + (k + 0.5) * tap_pitch - c / 2 for k in range(-4, 4)]
    turned("psd", 0, 0, WIDTH, vss_rail)
    turned("m1", 0, 0, WIDTH, vss_rail)
    turned("m1", 0, vss_rail, WIDTH, rows[0] + c)
    turned("m1", 0, rows[6], WIDTH, middle)
    d.paint("psd", 0, middle - TAP / 2, WIDTH, middle + TAP / 2)
    for x in taps:
        turned("psc", x, r.CONT_SPACE / 2, x + c, r.CONT_SPACE / 2 + c)
        d.paint("psc", x, middle - c / 2, x + c, middle + c / 2)
    for y_low, y_high in ((0, vss_rail), (middle - TAP / 2, middle + TAP / 2),
                          (height - vss_rail, height)):
        d.port("VSS", "m1", 0, y_low, WIDTH, y_high, use="ground")

    # strip and gates
    turned("ndiff", CENTRE - half, y0, CENTRE + half, y1)
    for y in gates:
        turned("poly", CENTRE - half - r.POLY_PAST_ACTIV, y, CENTRE + half + r.POLY_PAST_ACTIV,
               y + length)

    # gate contacts, vias to INP and INN, dummy straps
    for k, (y, device) in enumerate(zip(gates, LOWER_GATES)):
        y_pc = r.snap(y + (length - c) / 2)
        y_mid = y_pc + c / 2
        sides = {"A": (left,), "B": (right,), "dummy": (left, right)}[device]
        for side in sides:
            x0, x1 = side(GATE_CONTACT, GATE_CONTACT + c)
            p0, p1 = side(GATE_CONTACT - r.POLY_OVER_CONT, CENTRE - half)
            turned("poly", p0, y, p1, y + length)
            turned("poly", x0 - r.POLY_OVER_CONT, y_pc - r.POLY_OVER_CONT,
                   x1 + r.POLY_OVER_CONT, y_pc + c + r.POLY_OVER_CONT)
            turned("pc", x0, y_pc, x1, y_pc + c)
            m0, m1 = (x0 + x1) / 2 - PAD / 2, (x0 + x1) / 2 + PAD / 2
            if device == "dummy":
                strap = (0, y_mid + PAD_HIGH / 2) if k == 0 else (y_mid - PAD_HIGH / 2, middle)
                turned("m1", m0, strap[0], m1, strap[1])
            else:
                turned("m1", m0, y_mid - PAD_HIGH / 2, m1, y_mid + PAD_HIGH / 2)
                turned("via1", (x0 + x1 - via) / 2, y_mid - via / 2, (x0 + x1 + via) / 2,
                       y_mid + via / 2)

    # source and drain rows with vias to their tracks
    offsets = contact_offsets(cell.finger_width)
    row_high = via + 2 * r.M1_OVER_VIA1
    for y, net in zip(rows, LOWER_TERMINALS):
        for x in offsets:
            turned("ndc", CENTRE + x - c / 2, y, CENTRE + x + c / 2, y + c)
        if net == "VSS":
            continue
        v0, v1 = TRACKS[net]
        y_mid = y + c / 2
        x0 = min(CENTRE + offsets[0] - c / 2, v0) - r.M1_ENDCAP
        x1 = max(CENTRE + offsets[-1] + c / 2, v1) + r.M1_ENDCAP
        short = r.M1_AREA / row_high - (x1 - x0)
        if short > 0:
            grow = r.snap(short / 2 + r.GRID)
            x0, x1 = x0 - grow, x1 + grow
        turned("m1", x0, y_mid - row_high / 2, x1, y_mid + row_high / 2)
        turned("via1", v0, y_mid - via / 2, v1, y_mid + via / 2)

    # tracks
    for name, (x0, x1) in TRACKS.items():
        d.paint("m2", x0, 0, x1, height)
        d.port(name, "m2", x0, 0, x1, height,
               direction="input" if name in ("INP", "INN") else "inout")
    return d, WIDTH, height
