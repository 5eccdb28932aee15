# ---------------------------------------------------------------------------
# write_driver.py   NMOS pull-downs on the global pair
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from phabit import rules as r
from phabit.magic import Drawing

TEMPLATE = "write_driver.spice.j2"
PORTS = "GBL GBLX WE DIN VDD VSS"


@dataclass(frozen=True)
class WriteDriver:
    width:       float = 1.00
    inv_n_width: float = 0.30
    inv_p_width: float = 0.45
    length:      float = 0.13

    def params(self):
        return {"width": self.width, "inv_n_width": self.inv_n_width,
                "inv_p_width": self.inv_p_width, "length": self.length}


DEFAULT = WriteDriver()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# One NMOS strip across the cell holds GBL | data | enable | VSS | enable |
# data | GBLX, mirrored about the middle, so both lines see the same drain.
# The DIN gate of the GBLX stack runs on up as the inverter's gate, and
# the inverter sits above the WE bar with its PMOS in an NWell band under
# the VDD rail. A VSS strap on the right joins the bottom rail, the
# inverter source and, over the VDD rail on Metal2, the top rail.

WIDTH      = 2.86
GBL_X      = (0.60, 0.80)
GBLX_X     = (2.06, 2.26)
MIN_WIDTH  = 0.30
MAX_WIDTH  = 2.00
RAIL       = 0.32
TAP_INSET  = 0.09
STRAP      = 0.21
PAD        = 0.30
LANDING    = 0.50
TAB        = 0.10


def on_grid(value):
    return abs(value / r.GRID - round(value / r.GRID)) < 1e-6


def snap_up(value):
    return round(math.ceil(value / r.GRID - 1e-6) * r.GRID, 4)


def check(cell):
    for name in ("width", "inv_n_width", "inv_p_width"):
        value = getattr(cell, name)
        if not MIN_WIDTH - 1e-9 <= value <= MAX_WIDTH + 1e-9 or not on_grid(value):
            raise ValueError(f"write_driver: {name} {value} is outside {MIN_WIDTH} to "
                             f"{MAX_WIDTH} um on the {r.GRID} um grid")
    if cell.length < r.POLY_WIDTH - 1e-9 or not on_grid(cell.length):
        raise ValueError(f"write_driver: length {cell.length} is below {r.POLY_WIDTH} um "
                         "or off the grid")


# bottoms of a contact column centred in a diffusion
def contact_rows(y0, y1):
    c, pitch = r.CONT_SIZE, r.CONT_SIZE + r.CONT_SPACE
    count = int((y1 - y0 - 2 * r.ACTIV_OVER_CONT - c) / pitch + 1e-6) + 1
    margin = math.floor(((y1 - y0) - c - (count - 1) * pitch) / 2 / r.GRID + 1e-6) * r.GRID
    return [y0 + margin + k * pitch for k in range(count)]


def layout(cell=DEFAULT):
    check(cell)
    d = Drawing("write_driver")
    c = r.CONT_SIZE
    enc = r.ACTIV_OVER_CONT
    gap = r.CONT_TO_GATE
    length = cell.length
    via = r.VIA1_SIZE
    cap = r.VIA_ENDCAP
    rim = r.M1_OVER_VIA1
    bar = c + 2 * r.POLY_OVER_CONT

    def column(kind, x0, bottoms):
        for y0 in bottoms:
            d.paint(kind, x0, y0, x0 + c, y0 + c)
        d.paint("m1", x0, bottoms[0] - r.M1_ENDCAP, x0 + c, bottoms[-1] + c + r.M1_ENDCAP)

    def via_stack(x0, y0, top_metal):
        for layer in ("via1", "via2", "via3")[:top_metal - 1]:
            d.paint(layer, x0, y0, x0 + via, y0 + via)

    # x positions along the pull-down strip
    middle = WIDTH / 2
    x = {}
    x["vss"] = middle - c / 2
    x["en_r"] = x["vss"] + c + gap
    x["en_l"] = x["vss"] - gap - length
    x["data_r"] = x["en_r"] + length + r.POLY_SPACE
    x["data_l"] = x["en_l"] - r.POLY_SPACE - length
    x["gblx"] = x["data_r"] + length + gap
    x["gbl"] = x["data_l"] - gap - c
    strip = (x["gbl"] - enc, x["gblx"] + c + enc)
    strap = (x["gblx"] + c + r.M1_SPACE, x["gblx"] + c + r.M1_SPACE + STRAP)
    if strap[1] > WIDTH - r.M1_SPACE / 2 + 1e-9:
        raise ValueError(f"write_driver: length {length} leaves no room for the VSS strap")

    # inverter on the GBLX data gate
    x["inv_d"] = x["data_r"] - gap - c
    x["inv_s"] = x["data_r"] + length + gap
    inverter = (x["inv_d"] - enc, x["inv_s"] + c + enc)

    # y positions: pull-down strip
    y_n0 = RAIL + r.NFET_TO_TAP
    y_n1 = y_n0 + cell.width
    rows = contact_rows(y_n0, y_n1)
    vss_top = rows[-1] + c + r.M1_ENDCAP

    # WE bar, clear of the strip, the VSS column and the line pads on Metal3
    y_line = rows[0] + c / 2
    line_pad = (y_line - PAD / 2, y_line + PAD / 2)
    y_we = snap_up(max(y_n1 + r.POLYCONT_TO_ACTIV + c / 2,
                       vss_top + r.M1_SPACE + PAD / 2,
                       line_pad[1] + r.M3_SPACE + PAD / 2))

    # dinb contact and inverter NMOS, one poly space above the WE bar
    y_dinb = y_we + bar / 2 + r.POLY_SPACE + r.POLY_OVER_CONT
    y_i0 = y_dinb - enc
    y_i1 = y_i0 + cell.inv_n_width
    y_well = y_i1 + r.NWELL_TO_NACTIV
    y_p0 = y_well + r.NWELL_OVER_PACTIV
    y_p1 = y_p0 + cell.inv_p_width
    y_din = snap_up((y_i1 + y_p0) / 2)
    y_ntap = y_p1 + r.PFET_TO_TAP + 0.01
    tap = c + 2 * enc
    y_well_top = y_ntap + tap + r.NWELL_OVER_NTAP
    height = y_well_top + r.PTAP_TO_NWELL + RAIL
    inv_rows = contact_rows(y_i0, y_i1)
    p_rows = contact_rows(y_p0, y_p1)

    # VSS edges, substrate taps and rails
    taps = [0.31, 0.87, 1.43, 1.99, 2.55]
    for y0, y1 in ((0, RAIL), (height - RAIL, height)):
        d.paint("psd", 0, y0, WIDTH, y1)
        d.paint("m1", 0, y0, WIDTH, y1)
        d.port("VSS", "m1", 0, y0, WIDTH, y1, use="ground")
    for xc in taps:
        d.paint("psc", xc - c / 2, TAP_INSET, xc + c / 2, TAP_INSET + c)
        d.paint("psc", xc - c / 2, height - TAP_INSET - c, xc + c / 2, height - TAP_INSET)

    # VDD rail and NWell
    d.paint("nwell", 0, y_well, WIDTH, y_well_top)
    d.paint("nsd", r.NWELL_OVER_NTAP, y_ntap, WIDTH - r.NWELL_OVER_NTAP, y_ntap + tap)
    for xc in (0.55, 1.15, 1.71, 2.31):
        d.paint("nsc", xc - c / 2, y_ntap + enc, xc + c / 2, y_ntap + enc + c)
    d.paint("m1", 0, y_ntap, WIDTH, y_ntap + tap)
    d.port("VDD", "m1", 0, y_ntap, WIDTH, y_ntap + tap, use="power")

    # pull-down strip
    d.paint("ndiff", strip[0], y_n0, strip[1], y_n1)
    for name in ("gbl", "vss", "gblx"):
        column("ndc", x[name], rows)
    d.paint("m1", x["vss"], RAIL / 2, x["vss"] + c, vss_top)

    # pull-down gates
    foot = y_n0 - r.POLY_PAST_ACTIV
    for name in ("en_l", "en_r"):
        d.paint("poly", x[name], foot, x[name] + length, y_we + bar / 2)
    pc_dinb = x["data_l"] + (length - c) / 2
    d.paint("poly", x["data_l"], foot, x["data_l"] + length, y_dinb + c + r.POLY_OVER_CONT)
    d.paint("poly", x["data_r"], foot, x["data_r"] + length, y_p1 + r.POLY_PAST_ACTIV)

    # GBL and GBLX: contact column to a stacked via under the Metal4 line
    for name, (m4_x0, m4_x1), port in (("gbl", GBL_X, "GBL"), ("gblx", GBLX_X, "GBLX")):
        y_via = y_line - via / 2
        pad_x0, pad_x1 = min(x[name], m4_x0 - rim), max(x[name] + c, m4_x1 + rim)
        pad_h = max(via + 2 * cap, snap_up(r.M1_AREA / (pad_x1 - pad_x0)))
        d.paint("m1", pad_x0, y_via + via / 2 - pad_h / 2, pad_x1, y_via + via / 2 + pad_h / 2)
        centre = (m4_x0 + m4_x1) / 2
        for layer in ("m2", "m3"):
            d.paint(layer, centre - LANDING / 2, line_pad[0], centre + LANDING / 2, line_pad[1])
        via_stack(m4_x0, y_via, 4)
        d.paint("m4", m4_x0, 0, m4_x1, height)
        d.port(port, "m4", m4_x0, 0, m4_x1, height)

    # WE: poly bar over both enable gates, stacked up to the Metal3 rail
    d.paint("poly", x["en_l"], y_we - bar / 2, x["en_r"] + length, y_we + bar / 2)
    d.paint("pc", middle - c / 2, y_we - c / 2, middle + c / 2, y_we + c / 2)
    d.paint("m1", middle - PAD / 2, y_we - PAD / 2, middle + PAD / 2, y_we + PAD / 2)
    d.paint("m2", middle - PAD / 2, y_we - LANDING / 2, middle + PAD / 2, y_we + LANDING / 2)
    via_stack(middle - via / 2, y_we - via / 2, 3)
    d.paint("m3", 0, y_we - PAD / 2, WIDTH, y_we + PAD / 2)
    d.port("WE", "m3", 0, y_we - PAD / 2, WIDTH, y_we + PAD / 2, direction="input")

    # inverter NMOS and PMOS on the GBLX data gate
    d.paint("ndiff", inverter[0], y_i0, inverter[1], y_i1)
    d.paint("pdiff", inverter[0], y_p0, inverter[1], y_p1)
    column("ndc", x["inv_d"], inv_rows)
    column("ndc", x["inv_s"], inv_rows)
    column("pdc", x["inv_d"], p_rows)
    column("pdc", x["inv_s"], p_rows)
    d.paint("m1", x["inv_s"], p_rows[0] - r.M1_ENDCAP, x["inv_s"] + c, y_ntap + tap / 2)

    # dinb: inverter drains to the GBL data gate
    d.paint("poly", pc_dinb - r.POLY_OVER_CONT, y_dinb - r.POLY_OVER_CONT,
            pc_dinb + c + r.POLY_OVER_CONT, y_dinb + c + r.POLY_OVER_CONT)
    d.paint("pc", pc_dinb, y_dinb, pc_dinb + c, y_dinb + c)
    d.paint("m1", pc_dinb - r.M1_ENDCAP, y_dinb, x["inv_d"] + c, y_dinb + c)
    d.paint("m1", x["inv_d"], min(y_dinb, inv_rows[0] - r.M1_ENDCAP), x["inv_d"] + c,
            p_rows[-1] + c + r.M1_ENDCAP)

    # DIN: poly contact between the inverter's diffusions, stacked to Metal3
    m1_din = x["inv_d"] + c + r.M1_SPACE
    via_din = m1_din + rim
    pc_din = snap_up(via_din + via / 2 - c / 2)
    if pc_din - r.POLY_OVER_CONT > x["data_r"] + length:
        raise ValueError("write_driver: the DIN contact pad misses its gate")
    d.paint("poly", x["data_r"], y_din - c / 2 - r.POLY_OVER_CONT,
            pc_din + c + r.POLY_OVER_CONT, y_din + c / 2 + r.POLY_OVER_CONT)
    d.paint("pc", pc_din, y_din - c / 2, pc_din + c, y_din + c / 2)
    d.paint("m1", m1_din, y_din - PAD / 2, m1_din + PAD, y_din + PAD / 2)
    d.paint("m2", via_din - cap, y_din - LANDING / 2, via_din + via + cap, y_din + LANDING / 2)
    via_stack(via_din, y_din - via / 2, 3)
    d.paint("m3", 0, y_din - PAD / 2, WIDTH, y_din + PAD / 2)
    d.port("DIN", "m3", 0, y_din - PAD / 2, WIDTH, y_din + PAD / 2, direction="input")

    # VSS strap: bottom rail, inverter source, and over VDD to the top rail
    strap_top = y_ntap - r.M1_SPACE
    d.paint("m1", strap[0], RAIL / 2, strap[1], strap_top)
    d.paint("m1", x["inv_s"], inv_rows[0], strap[1], inv_rows[0] + c)
    spine = strap[0] + rim
    low = strap_top - cap - via
    high = height - RAIL - TAB + cap
    d.paint("m1", strap[0], height - RAIL - TAB, strap[1], height - RAIL)
    d.paint("via1", spine, low, spine + via, low + via)
    d.paint("via1", spine, high, spine + via, high + via)
    d.paint("m2", spine, low - cap, spine + via, high + via + cap)

    # A dummy VSS strap on the left gives GBL the neighbour that GBLX has.
    d.paint("m1", WIDTH - strap[1], RAIL / 2, WIDTH - strap[0], strap_top)
    return d, WIDTH, round(height, 4)
