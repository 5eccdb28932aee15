# ---------------------------------------------------------------------------
# precharge.py   bitline precharge and equalise trio
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from phabit import rules as r
from phabit.cells import bitcell
from phabit.magic import Drawing

TEMPLATE = "precharge.spice.j2"
PORTS = "BL BLX PREB VDD VSS"


@dataclass(frozen=True)
class Precharge:
    name:     str   = "precharge"
    width:    float = 0.50
    eq_width: float = 0.50
    length:   float = 0.13

    def params(self):
        return {"name": self.name, "width": self.width, "eq_width": self.eq_width,
                "length": self.length}


DEFAULT = Precharge()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# One PMOS strip holds VDD | pull-up | BL | equaliser | BLX | pull-up | VDD,
# mirrored about the equaliser, so BL and BLX see the same junction, gate
# overlap and wiring. The pull-ups are drawn at width and the equaliser at
# eq_width; where they differ the strip steps at the BL and BLX contacts.
# Both horizontal edges are VSS edges as the bitcell's, and the PREB stack
# sits between the lower rail and the strip.

WIDTH_RANGE = (0.30, 2.0)

# BL and BLX contacts stand this far from both gates, so the strip's step
# keeps the poly space to diffusion from the gate beside it
CONT_TO_STEPPED_GATE = r.ACTIV_OVER_CONT + r.POLY_TO_ACTIV


def on_grid(value):
    return abs(value / r.GRID - round(value / r.GRID)) < 1e-6


def grid_up(value):
    return r.snap(math.ceil(value / r.GRID - 1e-6) * r.GRID)


def check(cell):
    low, high = WIDTH_RANGE
    for label, value in (("width", cell.width), ("eq_width", cell.eq_width)):
        if not low <= value <= high:
            raise ValueError(f"{cell.name}: {label} {value} um lies outside {low} to {high} um")
        if not on_grid(value):
            raise ValueError(f"{cell.name}: {label} {value} um is off the {r.GRID} um grid")
    if cell.length < r.POLY_WIDTH or not on_grid(cell.length):
        raise ValueError(f"{cell.name}: length {cell.length} um is below {r.POLY_WIDTH} um or off grid")


def contact_rows(y0, y1):
    c = r.CONT_SIZE
    pitch = c + r.CONT_SPACE
    span = y1 - y0 - 2 * r.ACTIV_OVER_CONT
    count = int((span - c) / pitch + 1e-9) + 1
    slack = span - c - (count - 1) * pitch
    start = y0 + r.ACTIV_OVER_CONT + int(slack / 2 / r.GRID + 1e-9) * r.GRID
    return [start + k * pitch for k in range(count)]


def layout(cell=DEFAULT):
    check(cell)
    d = Drawing(cell.name)
    c = r.CONT_SIZE
    enc = r.ACTIV_OVER_CONT
    length = cell.length
    tall = max(cell.width, cell.eq_width)

    # bitline columns and pitch from the bitcell
    mate, width, _ = bitcell.layout()
    columns = {name: (x0, x1) for name, layer, x0, y0, x1, y1, *_ in mate.labels
               if name in ("BL", "BLX")}

    # x positions, left half, mirrored about the equaliser gate
    x_eq = r.snap(width / 2 - length / 2)
    mirror_sum = 2 * x_eq + length
    x_bl = x_eq - CONT_TO_STEPPED_GATE - c
    x_pu = x_bl - CONT_TO_STEPPED_GATE - length
    x_vdd = x_pu - r.CONT_TO_GATE - c
    if x_vdd - enc < r.NWELL_OVER_PACTIV:
        raise ValueError(f"{cell.name}: length {length} um brings the strip within NW.c of the side")

    def mirrored(x0, x1):
        return mirror_sum - x1, mirror_sum - x0

    # y positions
    rail = c + 2 * enc
    vss_rail = r.CONT_SPACE / 2 + c + enc
    y_p0 = vss_rail + r.PTAP_TO_NWELL + r.NWELL_OVER_PACTIV
    y_p1 = y_p0 + tall
    y_ntap = y_p1 + r.PFET_TO_TAP + 0.01
    y_nwell1 = y_ntap + rail + r.NWELL_OVER_NTAP
    height = r.snap(y_nwell1 + r.PTAP_TO_NWELL + vss_rail)

    # PREB stack, built up from the lower rail
    via_pad = r.VIA1_SIZE + 2 * r.M1_OVER_VIA1
    y_m1 = vss_rail + r.M1_SPACE
    y_via1 = y_m1 + r.M1_OVER_VIA1
    y_pc = y_m1 + (via_pad - c) / 2
    y_bar = (y_pc - r.POLY_OVER_CONT, y_pc + c + r.POLY_OVER_CONT)
    y_via2 = y_via1 - r.VIA_ENDCAP - r.VIA2_SIZE
    y_m3 = (y_via2 - r.VIA_ENDCAP, y_via2 + r.VIA2_SIZE + r.VIA_ENDCAP)
    y_mid = y_p0 + tall / 2
    spur = (y_mid - r.VIA1_SIZE / 2, y_mid + r.VIA1_SIZE / 2)
    if (y_bar[1] + r.POLY_TO_ACTIV > y_p0 + 1e-9
            or y_pc + c + r.POLYCONT_TO_ACTIV > y_p0 + 1e-9
            or y_via1 + r.VIA1_SIZE + r.M2_SPACE > spur[0] + 1e-9):
        raise ValueError(f"{cell.name}: the PREB stack does not fit under the strip")

    # VSS edges and VDD rail with taps
    x_taps = [width / 2 - c / 2 + k * (c + r.CONT_SPACE) for k in range(-3, 4)]
    for y0, y1 in ((0, vss_rail), (height - vss_rail, height)):
        d.paint("psd", 0, y0, width, y1)
        d.paint("m1", 0, y0, width, y1)
    for xc in x_taps:
        y_low = r.CONT_SPACE / 2
        d.paint("psc", xc, y_low, xc + c, y_low + c)
        d.paint("psc", xc, height - y_low - c, xc + c, height - y_low)
        d.paint("nsc", xc, y_ntap + enc, xc + c, y_ntap + enc + c)
    d.paint("nwell", 0, vss_rail + r.PTAP_TO_NWELL, width, y_nwell1)
    d.paint("nsd", r.NWELL_OVER_NTAP, y_ntap, width - r.NWELL_OVER_NTAP, y_ntap + rail)
    d.paint("m1", 0, y_ntap, width, y_ntap + rail)
    d.port("VSS", "m1", 0, 0, width, vss_rail, use="ground")
    d.port("VSS", "m1", 0, height - vss_rail, width, height, use="ground")
    d.port("VDD", "m1", 0, y_ntap, width, y_ntap + rail, use="power")

    # PMOS strip, pull-up sections and equaliser section
    pull_up = (x_vdd - enc, x_bl + c + enc)
    for x0, x1 in (pull_up, mirrored(*pull_up)):
        d.paint("pdiff", x0, y_p0, x1, y_p0 + cell.width)
    d.paint("pdiff", x_bl - enc, y_p0, mirror_sum - x_bl + enc, y_p0 + cell.eq_width)

    # gates and PREB poly bar
    for x0, x1 in ((x_pu, x_pu + length), mirrored(x_pu, x_pu + length)):
        d.paint("poly", x0, y_bar[0], x1, y_p0 + cell.width + r.POLY_PAST_ACTIV)
    d.paint("poly", x_eq, y_bar[0], x_eq + length, y_p0 + cell.eq_width + r.POLY_PAST_ACTIV)
    d.paint("poly", x_pu, y_bar[0], mirror_sum - x_pu, y_bar[1])

    # PREB stack to Metal3
    x_mid = width / 2
    m1_half = grid_up(max(r.M1_AREA / via_pad, r.VIA1_SIZE + 2 * r.VIA_ENDCAP) / 2)
    d.paint("pc", x_mid - c / 2, y_pc, x_mid + c / 2, y_pc + c)
    d.paint("m1", x_mid - m1_half, y_m1, x_mid + m1_half, y_m1 + via_pad)
    d.paint("via1", x_mid - r.VIA1_SIZE / 2, y_via1, x_mid + r.VIA1_SIZE / 2, y_via1 + r.VIA1_SIZE)
    m2_high = y_via1 + r.VIA1_SIZE - y_via2
    m2_half = grid_up(max(r.M2_AREA / m2_high, r.VIA2_SIZE + 2 * r.VIA_ENDCAP) / 2)
    d.paint("m2", x_mid - m2_half, y_via2, x_mid + m2_half, y_via2 + m2_high)
    d.paint("via2", x_mid - r.VIA2_SIZE / 2, y_via2, x_mid + r.VIA2_SIZE / 2, y_via2 + r.VIA2_SIZE)
    d.paint("m3", 0, y_m3[0], width, y_m3[1])
    d.port("PREB", "m3", 0, y_m3[0], width, y_m3[1], direction="input")

    # VDD contact columns up to the rail
    for x0, x1 in ((x_vdd, x_vdd + c), mirrored(x_vdd, x_vdd + c)):
        rows = contact_rows(y_p0, y_p0 + cell.width)
        for y in rows:
            d.paint("pdc", x0, y, x1, y + c)
        d.paint("m1", x0, rows[0] - r.M1_ENDCAP, x1, y_ntap)

    # BL and BLX contact columns, spurs on Metal2 to the bitlines
    rows = contact_rows(y_p0, y_p1)
    pad = r.VIA1_SIZE / 2 + r.VIA_ENDCAP
    xc = x_bl + c / 2
    m1_y = (min(rows[0] - r.M1_ENDCAP, spur[0] - r.M1_OVER_VIA1),
            max(rows[-1] + c + r.M1_ENDCAP, spur[1] + r.M1_OVER_VIA1))
    # the pad grows away from the middle to reach the Metal1 least area
    m1_x0 = min(xc - pad, xc + pad - grid_up(r.M1_AREA / (m1_y[1] - m1_y[0])))
    boxes = (("BL", x_bl, (m1_x0, xc + pad), (xc - pad, xc + pad)),
             ("BLX", mirror_sum - x_bl - c, mirrored(m1_x0, xc + pad), mirrored(xc - pad, xc + pad)))
    for port, x0, (p0, p1), (v0, v1) in boxes:
        for y in rows:
            d.paint("pdc", x0, y, x0 + c, y + c)
        d.paint("m1", x0, rows[0] - r.M1_ENDCAP, x0 + c, rows[-1] + c + r.M1_ENDCAP)
        d.paint("m1", p0, m1_y[0], p1, m1_y[1])
        d.paint("via1", v0 + r.VIA_ENDCAP, spur[0], v1 - r.VIA_ENDCAP, spur[1])
        b0, b1 = columns[port]
        d.paint("m2", min(b0, v0), spur[0], max(b1, v1), spur[1])
        d.paint("m2", b0, 0, b1, height)
        d.port(port, "m2", b0, 0, b1, height)
    return d, width, height
