# ---------------------------------------------------------------------------
# bitcell.py   6T SRAM bitcell, parameters and layout
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from phabit import rules as r
from phabit.magic import Drawing

TEMPLATE = "bitcell.spice.j2"
PORTS = "BL BLX WL Q QB VDD VSS"


@dataclass(frozen=True)
class Bitcell:
    pull_down_width:  float = 0.40
    pull_down_length: float = 0.13
    access_width:     float = 0.40
    access_length:    float = 0.20
    pull_up_width:    float = 0.30
    pull_up_length:   float = 0.13

    def params(self):
        return {
            "pd_width": self.pull_down_width, "pd_length": self.pull_down_length,
            "pg_width": self.access_width, "pg_length": self.access_length,
            "pu_width": self.pull_up_width, "pu_length": self.pull_up_length,
        }


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# One NMOS strip holds BL | PG1 | Q | PD1 | VSS | PD2 | QB | PG2 | BLX, and
# one PMOS strip above it holds Q | PU1 | VDD | PU2 | QB on the same gates.
# The cell is drawn to be mirrored in y, so VSS and VDD rails with their
# taps sit on the bottom and top edges and merge with the neighbour's.

DEFAULT = Bitcell()


def layout(cell=DEFAULT):
    if cell.pull_down_width != cell.access_width:
        raise ValueError("bitcell: the NMOS strip is drawn at one width")
    d = Drawing("bitcell")
    c = r.CONT_SIZE
    enc = r.ACTIV_OVER_CONT

    # x positions along the strips, Activ 0.14 in from each side
    edge = 0.14
    x = {}
    x["bl"] = edge + enc
    x["pg1"] = x["bl"] + c + r.CONT_TO_GATE
    x["q"] = x["pg1"] + cell.access_length + r.CONT_TO_GATE
    x["x1"] = x["q"] + c + r.CONT_TO_GATE
    # the middle gap also holds both cross-couple poly contacts
    middle = max(2 * r.POLY_OVER_CONT + c + r.POLY_SPACE, 2 * r.CONT_TO_GATE + c)
    x["mid"] = x["x1"] + cell.pull_down_length + (middle - c) / 2
    x["x2"] = x["x1"] + cell.pull_down_length + middle
    x["qb"] = x["x2"] + cell.pull_down_length + r.CONT_TO_GATE
    x["pg2"] = x["qb"] + c + r.CONT_TO_GATE
    x["blx"] = x["pg2"] + cell.access_length + r.CONT_TO_GATE
    nactiv = (x["bl"] - enc, x["blx"] + c + enc)
    width = nactiv[1] + edge

    # y positions
    rail = c + 2 * enc
    # the mirrored neighbour's tap contacts face these across the VSS edge
    vss_rail = r.CONT_SPACE / 2 + c + enc
    y_wl = vss_rail + r.M1_SPACE
    wl_pad = c + 2 * r.POLY_OVER_CONT
    y_n0 = y_wl + wl_pad + r.POLY_SPACE + r.POLY_PAST_ACTIV
    y_n1 = y_n0 + cell.pull_down_width
    y_qa = y_n1 + r.POLYCONT_TO_ACTIV
    y_qb = y_qa + c + r.POLY_OVER_CONT * 2 + r.POLY_SPACE
    y_p0 = y_qb + c + r.POLYCONT_TO_ACTIV
    y_p1 = y_p0 + cell.pull_up_width
    y_ntap = y_p1 + r.PFET_TO_TAP + 0.01
    height = y_ntap + rail + r.NWELL_OVER_NTAP
    y_nwell = y_n1 + r.NWELL_TO_NACTIV + 0.15
    if y_nwell > y_p0 - r.NWELL_OVER_PACTIV:
        raise ValueError("bitcell: the NWell edge leaves too little room for the PMOS strip")

    def contact_row(kind, x0, y_mid):
        d.paint(kind, x0, y_mid - c / 2, x0 + c, y_mid + c / 2)

    # taps and rails
    d.paint("psd", 0, 0, width, vss_rail)
    d.paint("nwell", 0, y_nwell, width, height)
    d.paint("nsd", r.NWELL_OVER_NTAP, y_ntap, width - r.NWELL_OVER_NTAP, y_ntap + rail)
    for xc in (x["q"], x["mid"], x["qb"]):
        contact_row("psc", xc, r.CONT_SPACE / 2 + c / 2)
        contact_row("nsc", xc, y_ntap + rail / 2)
    d.paint("m1", 0, 0, width, vss_rail)
    d.paint("m1", 0, y_ntap, width, height)

    # NMOS strip
    y_nc = (y_n0 + y_n1) / 2
    d.paint("ndiff", nactiv[0], y_n0, nactiv[1], y_n1)
    for name in ("bl", "q", "mid", "qb", "blx"):
        contact_row("ndc", x[name], y_nc)

    # PMOS strip
    y_pc = (y_p0 + y_p1) / 2
    d.paint("pdiff", x["q"] - enc, y_p0, x["qb"] + c + enc, y_p1)
    for name in ("q", "mid", "qb"):
        contact_row("pdc", x[name], y_pc)

    # gates
    for name, length in (("pg1", cell.access_length), ("pg2", cell.access_length)):
        d.paint("poly", x[name], y_wl, x[name] + length, y_n1 + r.POLY_PAST_ACTIV)
    for name in ("x1", "x2"):
        d.paint("poly", x[name], y_n0 - r.POLY_PAST_ACTIV,
                x[name] + cell.pull_down_length, y_p1 + r.POLY_PAST_ACTIV)

    # word line: poly bar, contact, stack to Metal3
    d.paint("poly", x["pg1"], y_wl, x["pg2"] + cell.access_length, y_wl + wl_pad)
    # The stack sits between the BL column and the VSS stub, and the Metal2
    # pad runs toward the middle to reach its least area clear of BL.
    x_wl = x["q"] + 0.04
    inset = (wl_pad - r.VIA1_SIZE) / 2
    d.paint("pc", x_wl, y_wl + r.POLY_OVER_CONT, x_wl + c, y_wl + r.POLY_OVER_CONT + c)
    m1_x0 = x_wl - r.POLY_OVER_CONT
    d.paint("m1", m1_x0, y_wl, x_wl + c + r.POLY_OVER_CONT, y_wl + wl_pad)
    d.paint("via1", m1_x0 + inset, y_wl + inset, m1_x0 + inset + r.VIA1_SIZE, y_wl + inset + r.VIA1_SIZE)
    m2_x0 = m1_x0 - inset
    m2_x1 = m2_x0 + r.M2_AREA / wl_pad + 0.07
    d.paint("m2", m2_x0, y_wl, m2_x1, y_wl + wl_pad)
    via2_x0 = m2_x1 - 0.03 - r.VIA2_SIZE
    d.paint("via2", via2_x0, y_wl + inset, via2_x0 + r.VIA2_SIZE, y_wl + inset + r.VIA2_SIZE)
    d.paint("m3", 0, y_wl, width, y_wl + wl_pad)
    d.port("WL", "m3", 0, y_wl, width, y_wl + wl_pad, direction="input")

    # cross-couple: Q to the X2 gate low, QB to the X1 gate high
    x1_right = x["x1"] + cell.pull_down_length
    x2_left = x["x2"]
    pc_x1 = x1_right + r.POLY_OVER_CONT
    pc_x2 = x2_left - r.POLY_OVER_CONT - c
    d.paint("poly", x1_right - 0.02, y_qb - r.POLY_OVER_CONT, pc_x1 + c + r.POLY_OVER_CONT,
            y_qb + c + r.POLY_OVER_CONT)
    d.paint("poly", pc_x2 - r.POLY_OVER_CONT, y_qa - r.POLY_OVER_CONT, x2_left + 0.02,
            y_qa + c + r.POLY_OVER_CONT)
    d.paint("pc", pc_x1, y_qb, pc_x1 + c, y_qb + c)
    d.paint("pc", pc_x2, y_qa, pc_x2 + c, y_qa + c)
    d.paint("m1", x["q"], y_qa, pc_x2 + c + r.M1_ENDCAP, y_qa + c)
    d.paint("m1", pc_x1 - r.M1_ENDCAP, y_qb, x["qb"] + c, y_qb + c)

    # Q and QB columns
    for name in ("q", "qb"):
        d.paint("m1", x[name], y_nc - c / 2 - r.M1_ENDCAP, x[name] + c, y_pc + c / 2 + r.M1_ENDCAP)
    d.port("Q", "m1", x["q"], y_qa, x["q"] + c, y_qa + c)
    d.port("QB", "m1", x["qb"], y_qb, x["qb"] + c, y_qb + c)

    # supply stubs, with their end caps across the stub
    d.paint("m1", x["mid"] - r.M1_ENDCAP, vss_rail / 2, x["mid"] + c + r.M1_ENDCAP, y_nc + c / 2)
    d.paint("m1", x["mid"] - r.M1_ENDCAP, y_pc - c / 2, x["mid"] + c + r.M1_ENDCAP, y_ntap + rail / 2)
    d.port("VSS", "m1", 0, 0, width, vss_rail, use="ground")
    d.port("VDD", "m1", 0, y_ntap, width, height, use="power")

    # bitlines on Metal2
    for name, port in (("bl", "BL"), ("blx", "BLX")):
        x0 = x[name] + c / 2 - r.M2_WIDTH / 2
        d.paint("m1", x[name] - r.ACTIV_OVER_CONT, y_nc - 0.16, x[name] + c + r.ACTIV_OVER_CONT,
                y_nc + 0.16)
        d.paint("via1", x0, y_nc - r.VIA1_SIZE / 2, x0 + r.VIA1_SIZE, y_nc + r.VIA1_SIZE / 2)
        d.paint("m2", x0, 0, x0 + r.M2_WIDTH, height)
        d.port(port, "m2", x0, 0, x0 + r.M2_WIDTH, height)
    return d, width, height
