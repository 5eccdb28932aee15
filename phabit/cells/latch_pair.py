# ---------------------------------------------------------------------------
# latch_pair.py   cross-coupled inverter pair of the sense amplifier
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from phabit import rules as r
from phabit.magic import Drawing

TEMPLATE = "latch_pair.spice.j2"
PORTS = "OUTP OUTN SP SN VDD VSS"


def finger(width):
    return round(width / 2, 4)


@dataclass(frozen=True)
class LatchPair:
    n_width: float = 1.0
    p_width: float = 1.0
    length:  float = 0.50

    def params(self):
        return {"n_width": self.n_width, "p_width": self.p_width, "length": self.length,
                "n_finger": finger(self.n_width), "p_finger": finger(self.p_width)}


DEFAULT = LatchPair()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Each half holds one NMOS and one PMOS column with horizontal gates, the
# left half for OUTP and the right half its mirror image for OUTN. A column
# reads from the bottom far | dummy | source | gate | drain | gate | source
# | dummy | far, so every device is two fingers on a shared drain and each
# finger has a gate on both sides. A single 1 um finger per half would leave
# the gate ends no room within the column pitch. The far rows are tied to
# the source beside them. The dummy gates run across the centre line and are
# tied there to the centre VSS or VDD strip. The gates of a half meet in a
# poly spine on its inner side, and a Metal1 strip joins the NMOS and PMOS
# spines. OUTP and OUTN are Metal2 lines and SP and SN Metal3 lines over
# the full height, so the cell can be reached from above and below. The
# source rows reach SP and SN through stacked vias. With SP beside OUTP on
# Metal2, 0.21 um apart over the whole height, the two carried 2.3 fF
# between them, and that coupling across each latch NMOS raised the
# extracted amplifier's offset sigma at tt by half (doc/offset_study.md).

WIDTH       = 2.86
CENTRE      = WIDTH / 2
SP_X        = (0.12, 0.32)
OUTP_X      = (0.53, 0.73)
VDD_X       = (0.10, 0.30)

RAIL      = r.CONT_SPACE / 2 + r.CONT_SIZE + r.ACTIV_OVER_CONT
VIA_PAD   = r.VIA1_SIZE / 2 + r.VIA_ENDCAP
TAP       = r.CONT_SIZE + 2 * r.ACTIV_OVER_CONT
END       = r.ACTIV_OVER_CONT + r.CONT_SIZE + r.CONT_TO_GATE
ROW       = 2 * r.CONT_TO_GATE + r.CONT_SIZE
ROW_METAL = 0.30
PAD       = r.CONT_SIZE + 2 * r.POLY_OVER_CONT
RIM       = r.M1_OVER_VIA1

# inner edge of both columns, one Metal1 space from the centre strip
INNER      = CENTRE - r.CONT_SIZE / 2 - r.M1_SPACE - r.CONT_SIZE - r.POLYCONT_TO_ACTIV
GATE_PC    = (INNER + r.POLYCONT_TO_ACTIV, INNER + r.POLYCONT_TO_ACTIV + r.CONT_SIZE)
GATE_SPINE = (INNER + r.POLY_TO_ACTIV, GATE_PC[1] + r.POLY_OVER_CONT)

# one contact across a finger at least, NW.c at the side edge at most
WIDTH_RANGE = (round(2 * (r.CONT_SIZE + 2 * r.ACTIV_OVER_CONT), 4),
               round(2 * (INNER - r.NWELL_OVER_PACTIV), 4))


def on_grid(value):
    return abs(value / r.GRID - round(value / r.GRID)) < 1e-6


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check(cell):
    low, high = WIDTH_RANGE
    for name in ("n_width", "p_width"):
        value = getattr(cell, name)
        if not is_number(value) or not low - 1e-9 <= value <= high + 1e-9:
            raise ValueError(f"latch_pair: {name} {value!r} um lies outside {low} to {high} um")
        if not on_grid(value / 2):
            raise ValueError(f"latch_pair: {name} {value} um does not split into two "
                             f"fingers on the {r.GRID} um grid")
    length = cell.length
    if not is_number(length) or not length >= r.POLY_WIDTH - 1e-9 or not on_grid(length):
        raise ValueError(f"latch_pair: length {length!r} um is below {r.POLY_WIDTH} um "
                         "or off the grid")


def contact_centres(x0, x1):
    c = r.CONT_SIZE
    pitch = c + r.CONT_SPACE
    count = max(1, int((x1 - x0 - 2 * r.ACTIV_OVER_CONT - c) / pitch + 1e-6) + 1)
    first = r.snap((x0 + x1) / 2 - (count - 1) * pitch / 2 - c / 2) + c / 2
    return [round(first + k * pitch, 4) for k in range(count)]


def stack(y0, length):
    # centres of the contact rows and spans of the gates, from the bottom
    rows, gates, dummies = {}, [], []
    rows["far_low"] = y0 + r.ACTIV_OVER_CONT + r.CONT_SIZE / 2
    y = y0 + END
    dummies.append((y, y + length))
    y += length
    rows["source_low"] = y + ROW / 2
    y += ROW
    gates.append((y, y + length))
    y += length
    rows["drain"] = y + ROW / 2
    y += ROW
    gates.append((y, y + length))
    y += length
    rows["source_high"] = y + ROW / 2
    y += ROW
    dummies.append((y, y + length))
    y += length
    top = y + END
    rows["far_high"] = top - r.ACTIV_OVER_CONT - r.CONT_SIZE / 2
    return {"bottom": y0, "top": top, "rows": rows, "gates": gates, "dummies": dummies}


def layout(cell=DEFAULT):
    check(cell)
    d = Drawing("latch_pair")
    c = r.CONT_SIZE
    via = r.VIA1_SIZE
    cap = r.VIA_ENDCAP
    length = cell.length

    def left(x0, x1):
        return x0, x1

    def mirrored(x0, x1):
        return WIDTH - x1, WIDTH - x0

    def box(side, layer, x0, y0, x1, y1):
        a, b = side(x0, x1)
        d.paint(layer, a, y0, b, y1)

    def both(layer, x0, y0, x1, y1):
        for side in (left, mirrored):
            box(side, layer, x0, y0, x1, y1)

    def row(contact, x_left, y_mid, reach):
        # contact row across the finger, Metal1 out to the reach span
        centres = contact_centres(x_left, INNER)
        for xc in centres:
            both(contact, xc - c / 2, y_mid - c / 2, xc + c / 2, y_mid + c / 2)
        x0 = min(centres[0] - c / 2, reach[0])
        x1 = max(centres[-1] + c / 2, reach[1], x0 + r.M1_AREA / ROW_METAL + r.GRID)
        both("m1", x0, y_mid - ROW_METAL / 2, x1, y_mid + ROW_METAL / 2)

    def line_via(line, y_mid):
        both("via1", line[0], y_mid - via / 2, line[1], y_mid + via / 2)
        return line[0] - RIM, line[1] + RIM

    def line_stack(line, y_mid):
        # up to a Metal3 line; the Metal2 between is joined in pairs below
        both("via2", line[0], y_mid - via / 2, line[1], y_mid + via / 2)
        both("m2", line[0], y_mid - VIA_PAD, line[1], y_mid + VIA_PAD)
        return line_via(line, y_mid)

    def column(diffusion, contact, x_left, rows, sources):
        # diffusion, gates with their inner spine, drain and source rows
        both(diffusion, x_left, rows["bottom"], INNER, rows["top"])
        for y0, y1 in rows["gates"]:
            both("poly", x_left - r.POLY_PAST_ACTIV, y0, GATE_SPINE[1], y1)
        both("poly", GATE_SPINE[0], rows["gates"][0][0], GATE_SPINE[1], rows["gates"][1][1])
        y_drain = rows["rows"]["drain"]
        both("pc", GATE_PC[0], y_drain - c / 2, GATE_PC[1], y_drain + c / 2)
        row(contact, x_left, y_drain, line_via(OUTP_X, y_drain))
        for name in ("far_low", "source_low", "source_high", "far_high"):
            y_mid = rows["rows"][name]
            row(contact, x_left, y_mid, sources(y_mid))

    def dummies(rows, x_left):
        # dummy gates across the centre, tied at the centre line
        reach = x_left - r.POLY_PAST_ACTIV
        for y0, y1 in rows["dummies"]:
            d.paint("poly", reach, y0, WIDTH - reach, y1)
            y_mid = (y0 + y1) / 2
            if length < PAD:
                d.paint("poly", CENTRE - PAD / 2, y_mid - PAD / 2, CENTRE + PAD / 2, y_mid + PAD / 2)
            d.paint("pc", CENTRE - c / 2, y_mid - c / 2, CENTRE + c / 2, y_mid + c / 2)
        return [(y0 + y1) / 2 for y0, y1 in rows["dummies"]]

    # y positions
    n = stack(RAIL + r.NFET_TO_TAP, length)
    y_well = n["top"] + r.NWELL_TO_NACTIV
    p = stack(y_well + r.NWELL_OVER_PACTIV, length)
    y_ntap = p["top"] + r.PFET_TO_TAP + 0.01
    height = r.snap(y_ntap + TAP + r.NWELL_OVER_NTAP)
    x_n = INNER - finger(cell.n_width)
    x_p = INNER - finger(cell.p_width)

    # VSS edge with substrate taps
    taps = [CENTRE - c / 2 + k * (c + r.CONT_SPACE) for k in range(-3, 4)]
    d.paint("psd", 0, 0, WIDTH, RAIL)
    d.paint("m1", 0, 0, WIDTH, RAIL)
    for x0 in taps:
        d.paint("psc", x0, r.CONT_SPACE / 2, x0 + c, r.CONT_SPACE / 2 + c)
    d.port("VSS", "m1", 0, 0, WIDTH, RAIL, use="ground")

    # NWell and VDD edge with well taps
    d.paint("nwell", 0, y_well, WIDTH, height)
    d.paint("nsd", r.NWELL_OVER_NTAP, y_ntap, WIDTH - r.NWELL_OVER_NTAP, y_ntap + TAP)
    for x0 in taps:
        d.paint("nsc", x0, y_ntap + r.ACTIV_OVER_CONT, x0 + c, y_ntap + r.ACTIV_OVER_CONT + c)
    d.paint("m1", 0, y_ntap, WIDTH, height)
    d.port("VDD", "m1", 0, y_ntap, WIDTH, height, use="power")

    # NMOS columns, sources and far rows to the SP and SN lines
    column("ndiff", "ndc", x_n, n, lambda y_mid: line_stack(SP_X, y_mid))
    # each source row and the far row beside it share one Metal2 piece,
    # which alone would be under the least area
    for pair in (("far_low", "source_low"), ("source_high", "far_high")):
        y0, y1 = (n["rows"][name] for name in pair)
        both("m2", SP_X[0], y0 - VIA_PAD, SP_X[1], y1 + VIA_PAD)
    low, high = dummies(n, x_n)
    d.paint("m1", CENTRE - c / 2, 0, CENTRE + c / 2, high + c / 2 + r.M1_ENDCAP)

    # PMOS columns, sources and far rows to the VDD straps
    column("pdiff", "pdc", x_p, p, lambda y_mid: VDD_X)
    low, high = dummies(p, x_p)
    d.paint("m1", CENTRE - c / 2, low - c / 2 - r.M1_ENDCAP, CENTRE + c / 2, y_ntap)
    both("m1", VDD_X[0], p["rows"]["far_low"] - ROW_METAL / 2, VDD_X[1], y_ntap)

    # gate strips, NMOS spine to PMOS spine
    both("m1", GATE_PC[0], n["rows"]["drain"] - c / 2 - r.M1_ENDCAP,
         GATE_PC[1], p["rows"]["drain"] + c / 2 + r.M1_ENDCAP)

    # Cross-coupling. The two links cannot be mirror images, since each
    # crosses the centre line where the other would, so every shape that
    # differs between them is made to straddle the centre line. Each gate
    # strip sends a Metal1 stub across the centre line to a via there, and a
    # Metal2 strap runs on to the far line. The OUTP link is the OUTN link
    # mirrored and raised by one stub pitch.
    y_mid = (n["top"] + p["bottom"]) / 2
    pitch = via + 2 * cap + r.M1_SPACE
    x_stub = WIDTH - GATE_PC[1] - r.M1_SPACE
    x_via = x_stub - RIM - via
    for side, y in ((left, y_mid - pitch / 2), (mirrored, y_mid + pitch / 2)):
        box(side, "m1", GATE_PC[0], y - via / 2 - cap, x_stub, y + via / 2 + cap)
        box(side, "via1", x_via, y - via / 2, x_via + via, y + via / 2)
        box(side, "m2", x_via - cap, y - via / 2, WIDTH - OUTP_X[0], y + via / 2)

    # port lines over the full height
    for name, layer, (x0, x1) in (("SP", "m3", SP_X), ("OUTP", "m2", OUTP_X),
                                  ("OUTN", "m2", mirrored(*OUTP_X)), ("SN", "m3", mirrored(*SP_X))):
        d.paint(layer, x0, 0, x1, height)
        d.port(name, layer, x0, 0, x1, height)
    return d, WIDTH, height
