# ---------------------------------------------------------------------------
# transfer_gate.py   CMOS LBL to GBL transfer gates with GWL inverter
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from phabit import rules as r
from phabit.magic import Drawing

TEMPLATE = "transfer_gate.spice.j2"
PORTS = "LBL LBLX GBL GBLX GWL VDD VSS"


@dataclass(frozen=True)
class TransferGate:
    n_width:     float = 1.30
    p_width:     float = 1.30
    inv_n_width: float = 0.30
    inv_p_width: float = 0.45
    length:      float = 0.13

    def params(self):
        return {"n_width": self.n_width, "p_width": self.p_width,
                "inv_n_width": self.inv_n_width, "inv_p_width": self.inv_p_width,
                "length": self.length}


DEFAULT = TransferGate()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Rows from the bottom VSS edge: inverter NMOS, GWL poly bar, NMOS pass
# pair, then in the NWell the inverter PMOS, VDD rail, gwlb poly bar and
# PMOS pass pair, and the top VSS edge. The pass devices read LBL contact,
# gate, GBL contact from the left edge inward and are mirrored about the
# centre line for LBLX and GBLX. The inverter sits on the centre line with
# its gate running from its NMOS through the GWL bar to its PMOS.

WIDTH       = 2.86
CENTRE      = WIDTH / 2
LBL_X       = (0.19, 0.39)
GBL_X       = (0.60, 0.80)
WIDTH_RANGE = (0.30, 2.0)

EDGE      = 0.005
PAD       = r.CONT_SIZE + 2 * r.POLY_OVER_CONT
STACK_RUN = 0.30


def check(cell):
    for name in ("n_width", "p_width", "inv_n_width", "inv_p_width"):
        value = getattr(cell, name)
        if not WIDTH_RANGE[0] <= value <= WIDTH_RANGE[1] or r.snap(value) != round(value, 4):
            raise ValueError(f"transfer_gate: {name} {value} um is not a width from "
                             f"{WIDTH_RANGE[0]} to {WIDTH_RANGE[1]} um on the grid")
    if cell.length < r.POLY_WIDTH or r.snap(cell.length) != round(cell.length, 4):
        raise ValueError(f"transfer_gate: length {cell.length} um is below "
                         f"{r.POLY_WIDTH} um or off the grid")


def contact_centres(y0, y1):
    c = r.CONT_SIZE
    pitch = c + r.CONT_SPACE
    count = max(1, int((y1 - y0 - 2 * r.ACTIV_OVER_CONT - c) / pitch + 1e-6) + 1)
    first = r.snap((y0 + y1) / 2 - (count - 1) * pitch / 2 - c / 2) + c / 2
    return [round(first + k * pitch, 4) for k in range(count)]


def via_row(y0, y1):
    centres = contact_centres(y0, y1)
    return centres[len(centres) // 2]


def layout(cell=DEFAULT):
    check(cell)
    d = Drawing("transfer_gate")
    c = r.CONT_SIZE
    enc = r.ACTIV_OVER_CONT
    via = r.VIA1_SIZE
    length = cell.length

    def left(x0, x1):
        return x0, x1

    def right(x0, x1):
        return WIDTH - x1, WIDTH - x0

    def box(side, layer, x0, y0, x1, y1):
        a, b = side(x0, x1)
        d.paint(layer, a, y0, b, y1)

    def both(layer, x0, y0, x1, y1):
        for side in (left, right):
            box(side, layer, x0, y0, x1, y1)

    def column(side, kind, x0, y0, y1):
        centres = contact_centres(y0, y1)
        for yc in centres:
            box(side, kind, x0, yc - c / 2, x0 + c, yc + c / 2)
        return centres[0] - c / 2 - r.M1_ENDCAP, centres[-1] + c / 2 + r.M1_ENDCAP

    def strap(side, x0, x1, y_via, span):
        # Metal1 over a contact column and a via, grown upward to its least area
        y0 = min(span[0], y_via - via / 2 - r.VIA_ENDCAP - EDGE)
        y1 = max(span[1], y_via + via / 2 + r.VIA_ENDCAP + EDGE, y0 + r.M1_AREA / (x1 - x0) + 0.01)
        box(side, "m1", x0, y0, x1, y1)

    # x positions of the left pass devices; the PMOS keeps the NWell margin
    # from the side edge, so its LBL contact sits inward of the LBL via
    x_lbl = {"n": LBL_X[0] + (r.M2_WIDTH - c) / 2, "p": LBL_X[1] + 0.01}
    x_gate = {kind: x + c + r.CONT_TO_GATE for kind, x in x_lbl.items()}
    x_gbl = {kind: x + length + r.CONT_TO_GATE for kind, x in x_gate.items()}
    diff_x = {kind: (x_lbl[kind] - enc, x_gbl[kind] + c + enc) for kind in x_lbl}
    lbl_m1_right = {kind: max(LBL_X[1] + EDGE, x + c) for kind, x in x_lbl.items()}
    gbl_m2_right = x_gbl["p"] + c / 2 + via / 2 + r.VIA_ENDCAP
    if (round(WIDTH - 2 * diff_x["p"][1], 4) < r.ACTIV_SPACE
            or round(WIDTH - 2 * gbl_m2_right, 4) < r.M2_SPACE):
        raise ValueError(f"transfer_gate: length {length} um leaves no room between the "
                         "PMOS pass devices")

    # x positions of the inverter, gate on the centre line
    x_inv_gate = r.snap(CENTRE - length / 2)
    x_source = x_inv_gate - r.CONT_TO_GATE - c
    x_drain = x_inv_gate + length + r.CONT_TO_GATE
    inv_x = (x_source - enc, x_drain + c + enc)

    # y positions
    rail = c + 2 * enc
    vss_rail = r.CONT_SPACE / 2 + c + enc
    y_in0 = vss_rail + r.NFET_TO_TAP
    y_in1 = y_in0 + cell.inv_n_width
    y_gwl = y_in1 + r.POLY_PAST_ACTIV
    # The pass rows sit one via pad above the tap below them, so that their
    # GBL Metal2 pads keep the Metal2 spacing from it.
    stack_floor = {"n": y_gwl + (PAD + via) / 2 + r.VIA_ENDCAP + r.M2_SPACE}
    y_n0 = y_gwl + PAD + r.POLY_PAST_ACTIV
    y_n0 += max(0, stack_floor["n"] - (via_row(y_n0, y_n0 + cell.n_width) - via / 2 - r.VIA_ENDCAP))
    y_n1 = y_n0 + cell.n_width
    y_well = y_n1 + r.NWELL_TO_NACTIV
    y_ip0 = y_well + r.NWELL_OVER_PACTIV
    y_ip1 = y_ip0 + cell.inv_p_width
    y_ntap = y_ip1 + r.PFET_TO_TAP + 0.01
    y_gwlb = y_ntap + rail + r.M1_SPACE
    stack_floor["p"] = y_gwlb + (PAD + via) / 2 + r.VIA_ENDCAP + r.M2_SPACE
    y_p0 = y_gwlb + PAD + r.POLY_PAST_ACTIV
    y_p0 += max(0, stack_floor["p"] - (via_row(y_p0, y_p0 + cell.p_width) - via / 2 - r.VIA_ENDCAP))
    y_p1 = y_p0 + cell.p_width
    y_well_top = y_p1 + r.NWELL_OVER_PACTIV
    y_vss_top = y_well_top + r.PTAP_TO_NWELL
    height = y_vss_top + vss_rail
    rows = {"n": ("ndiff", "ndc", y_n0, y_n1), "p": ("pdiff", "pdc", y_p0, y_p1)}

    # VSS edges
    for y0 in (0, y_vss_top):
        d.paint("psd", 0, y0, WIDTH, y0 + vss_rail)
        d.paint("m1", 0, y0, WIDTH, y0 + vss_rail)
        y_tap = r.CONT_SPACE / 2 if y0 == 0 else height - r.CONT_SPACE / 2 - c
        for x0 in (0.21, 0.72):
            both("psc", x0, y_tap, x0 + c, y_tap + c)
        d.paint("psc", CENTRE - c / 2, y_tap, CENTRE + c / 2, y_tap + c)
    d.port("VSS", "m1", 0, 0, WIDTH, vss_rail, use="ground")
    d.port("VSS", "m1", 0, y_vss_top, WIDTH, height, use="ground")

    # NWell and VDD rail
    d.paint("nwell", 0, y_well, WIDTH, y_well_top)
    d.paint("nsd", r.NWELL_OVER_NTAP, y_ntap, WIDTH - r.NWELL_OVER_NTAP, y_ntap + rail)
    for x0 in (0.40, 0.87):
        both("nsc", x0, y_ntap + enc, x0 + c, y_ntap + enc + c)
    d.paint("nsc", CENTRE - c / 2, y_ntap + enc, CENTRE + c / 2, y_ntap + enc + c)
    d.paint("m1", 0, y_ntap, WIDTH, y_ntap + rail)
    d.port("VDD", "m1", 0, y_ntap, WIDTH, y_ntap + rail, use="power")

    # pass devices, gates and poly bars
    for kind, y_bar in (("n", y_gwl), ("p", y_gwlb)):
        diff, _, y0, y1 = rows[kind]
        both(diff, diff_x[kind][0], y0, diff_x[kind][1], y1)
        both("poly", x_gate[kind], y_bar, x_gate[kind] + length, y1 + r.POLY_PAST_ACTIV)
        d.paint("poly", x_gate[kind], y_bar, WIDTH - x_gate[kind], y_bar + PAD)

    # LBL contacts and vias
    for kind in ("n", "p"):
        _, contact, y0, y1 = rows[kind]
        y_via = via_row(y0, y1)
        for side in (left, right):
            span = column(side, contact, x_lbl[kind], y0, y1)
            strap(side, LBL_X[0] - EDGE, lbl_m1_right[kind], y_via, span)
            box(side, "via1", LBL_X[0], y_via - via / 2, LBL_X[1], y_via + via / 2)

    # local bitlines on Metal2, global bitlines on Metal4
    for side, lbl, gbl in ((left, "LBL", "GBL"), (right, "LBLX", "GBLX")):
        x0, x1 = side(*LBL_X)
        d.paint("m2", x0, 0, x1, height)
        d.port(lbl, "m2", x0, 0, x1, height)
        x0, x1 = side(*GBL_X)
        d.paint("m4", x0, 0, x1, height)
        d.port(gbl, "m4", x0, 0, x1, height)

    def global_stack(side, kind):
        # A via never covers part of a contact or of another via. Such an
        # overlap passed DRC but shorted LBL to GBL once the GDS was read
        # back, so via1 sits on the middle contact and via2 and via3 sit
        # one via pitch higher under the Metal4 line.
        _, contact, y0, y1 = rows[kind]
        y_via = via_row(y0, y1)
        x_via = x_gbl[kind] + c / 2 - via / 2
        span = column(side, contact, x_gbl[kind], y0, y1)
        strap(side, lbl_m1_right[kind] + r.M1_WIDE_SPACE, x_via + via + EDGE, y_via, span)
        box(side, "via1", x_via, y_via - via / 2, x_via + via, y_via + via / 2)
        y_top = y_via + STACK_RUN
        box(side, "m2", GBL_X[0], y_via - via / 2 - r.VIA_ENDCAP,
            max(x_via + via + r.VIA_ENDCAP, GBL_X[1] + EDGE), y_top + via / 2 + r.VIA_ENDCAP)
        box(side, "via2", GBL_X[0], y_top - via / 2, GBL_X[1], y_top + via / 2)
        box(side, "via3", GBL_X[0], y_top - via / 2, GBL_X[1], y_top + via / 2)
        m3_half = r.M3_AREA / (2 * r.M3_WIDTH) / 2 + 0.01
        box(side, "m3", GBL_X[0], y_top - m3_half, GBL_X[0] + 2 * r.M3_WIDTH, y_top + m3_half)

    # GBL contacts and vias
    global_stack(left, "n")
    global_stack(left, "p")

    # GBLX contacts and vias
    global_stack(right, "n")
    global_stack(right, "p")

    # inverter devices and gate
    d.paint("ndiff", inv_x[0], y_in0, inv_x[1], y_in1)
    d.paint("pdiff", inv_x[0], y_ip0, inv_x[1], y_ip1)
    d.paint("poly", x_inv_gate, y_in0 - r.POLY_PAST_ACTIV, x_inv_gate + length,
            y_ip1 + r.POLY_PAST_ACTIV)
    n_source = column(left, "ndc", x_source, y_in0, y_in1)
    n_drain = column(left, "ndc", x_drain, y_in0, y_in1)
    p_source = column(left, "pdc", x_source, y_ip0, y_ip1)
    p_drain = column(left, "pdc", x_drain, y_ip0, y_ip1)

    # inverter supplies
    d.paint("m1", x_source, 0, x_source + c, n_source[1])
    d.paint("m1", x_source, p_source[0], x_source + c, y_ntap)

    # gwlb: up the centre line past the NMOS pass row, Metal2 over the
    # VDD rail, poly contact on its bar
    x_via = x_drain + c / 2 - via / 2
    y_low = via_row(y_ip0, y_ip1)
    y_high = y_gwlb + PAD / 2
    y_jog = y_ip0 - r.M1_SPACE - 0.02 - c
    d.paint("m1", x_drain, n_drain[0], x_drain + c, y_gwl + PAD)
    d.paint("m1", CENTRE - c / 2, y_gwl, x_drain + c, y_gwl + PAD)
    d.paint("m1", CENTRE - c / 2, y_gwl, CENTRE + c / 2, y_jog + c)
    d.paint("m1", CENTRE - c / 2, y_jog, x_drain + c, y_jog + c)
    d.paint("m1", x_drain, y_jog, x_drain + c, max(p_drain[1], y_low + via / 2 + r.VIA_ENDCAP + EDGE))
    d.paint("m1", x_via - EDGE, y_low - via / 2 - r.VIA_ENDCAP - EDGE, x_via + via + EDGE,
            y_low + via / 2 + r.VIA_ENDCAP + EDGE)
    d.paint("via1", x_via, y_low - via / 2, x_via + via, y_low + via / 2)
    d.paint("m2", x_via, y_low - via / 2 - r.VIA_ENDCAP, x_via + via, y_high + via / 2 + r.VIA_ENDCAP)
    d.paint("via1", x_via, y_high - via / 2, x_via + via, y_high + via / 2)
    d.paint("pc", x_drain, y_high - c / 2, x_drain + c, y_high + c / 2)
    d.paint("m1", x_via - r.VIA_ENDCAP - 0.01, y_gwlb, x_via + via + r.VIA_ENDCAP + 0.01,
            y_gwlb + PAD)

    # GWL tap: poly contact on its bar, stack to the Metal3 line, left of
    # the gwlb strap
    x_via = CENTRE - c / 2 - r.M1_SPACE - r.VIA_ENDCAP - 0.01 - via
    x_pc = x_via + via / 2 - c / 2
    y_mid = y_gwl + PAD / 2
    d.paint("pc", x_pc, y_mid - c / 2, x_pc + c, y_mid + c / 2)
    d.paint("m1", x_via - r.VIA_ENDCAP - 0.01, y_gwl, x_via + via + r.VIA_ENDCAP + 0.01,
            y_gwl + PAD)
    d.paint("via1", x_via, y_mid - via / 2, x_via + via, y_mid + via / 2)
    d.paint("via2", x_via, y_mid - via / 2, x_via + via, y_mid + via / 2)
    m2_top = y_mid + via / 2 + r.VIA_ENDCAP
    d.paint("m2", x_via - EDGE, m2_top - r.M2_AREA / (via + 2 * EDGE) - 0.01, x_via + via + EDGE,
            m2_top)
    d.paint("m3", 0, y_gwl, WIDTH, y_gwl + PAD)
    d.port("GWL", "m3", 0, y_gwl, WIDTH, y_gwl + PAD, direction="input")
    return d, WIDTH, r.snap(height)
