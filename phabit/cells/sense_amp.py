# ---------------------------------------------------------------------------
# sense_amp.py   StrongARM latch sense amplifier with guard rings
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from phabit import rules as r
from phabit.cells import input_pair, latch_pair
from phabit.cells.guard_ring import GAP, TAP, ring
from phabit.cells.segment import VDD_X, VSS_X
from phabit.magic import Drawing

TEMPLATE = "sense_amp.spice.j2"
PORTS = "INP INN PASS PASSX SAE DOUT DOUTB VDD VSS"


@dataclass(frozen=True)
class SenseAmp:
    tail_fingers: int   = 2
    tail_finger:  float = 0.5
    reset_width:  float = 1.0
    inv_n_width:  float = 0.5
    inv_p_width:  float = 0.75
    length:       float = 0.13

    def params(self):
        return {"tail_fingers": self.tail_fingers, "tail_finger": self.tail_finger,
                "reset_width": self.reset_width, "inv_n_width": self.inv_n_width,
                "inv_p_width": self.inv_p_width, "length": self.length}


DEFAULT = SenseAmp()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Two column pitches wide, mirror-symmetric about the centre line. From the
# bottom: the inverter NMOS, the n ring holding the inverter PMOS, the
# reset PMOS and the latch pair (turned over, VDD edge down), then the tail
# and the input pair, all inside one p ring. The left half carries DP, OUTP
# and DOUT, the right half their mirror images. SAE runs up the centre line
# on Metal3 from the reset gates to the tail gates.
#
# Supply stacks rise from the bottom sides of both rings to Metal5 pads
# under the column's VSS and VDD straps, in both halves, so that the
# amplifier sees the same supply metal on both sides of its centre line.
#
# Both rings must pass the latch pair's VSS edge, whose tap spans the full
# width of the subcell. The n ring's sides narrow to a neck beside it, so
# that their NWell keeps NW.f from that tap within the two pitches.

WIDTH  = 5.72
CENTRE = WIDTH / 2
SUB_X  = CENTRE - latch_pair.WIDTH / 2

# global pair of the column on Metal4, the amplifier's INP and INN
INP_M4 = (0.60, 0.80)
INN_M4 = (2.06, 2.26)

# The neighbour's global pair crosses the amplifier as a feedthrough at the
# mirror images of INP and INN, where the neighbouring column, drawn as
# this one mirrored, runs its GBL and GBLX. All four lines run the full
# height of the cell, so that the amplifier's internal nodes see the same
# Metal4 on both halves and both placements of a column pair load the
# global pair alike.
PASS_M4  = (round(WIDTH - INP_M4[1], 4), round(WIDTH - INP_M4[0], 4))
PASSX_M4 = (round(WIDTH - INN_M4[1], 4), round(WIDTH - INN_M4[0], 4))

# subcell lines in cell coordinates, left half
SP_X   = (SUB_X + latch_pair.SP_X[0], SUB_X + latch_pair.SP_X[1])
OUTP_X = (SUB_X + latch_pair.OUTP_X[0], SUB_X + latch_pair.OUTP_X[1])
TRACKS = {name: (SUB_X + x0, SUB_X + x1) for name, (x0, x1) in input_pair.TRACKS.items()}
DOUT_X = SP_X

# The n ring sits 0.01 um outside the latch pair, so that the VSS jumper
# beside the neck keeps M1.b to it and M2.b to the SP line.
N_RING_X  = SUB_X - 0.01
N_TAP_X   = N_RING_X - GAP["n"] - TAP
N_INNER_X = N_TAP_X + TAP
JUMPER_X  = N_TAP_X + r.M1_WIDTH + r.M1_SPACE
P_RING_X  = TAP + GAP["p"]

C        = r.CONT_SIZE
VIA      = r.VIA1_SIZE
PAD      = C + 2 * r.POLY_OVER_CONT
COLUMN   = C / 2 + r.M1_ENDCAP
VIA_PAD  = VIA / 2 + r.VIA_ENDCAP
VIA_RIM  = VIA / 2 + r.M1_OVER_VIA1
M2_LONG  = r.snap(r.M2_AREA / r.M2_WIDTH + r.GRID)
# A via pad over a lone contact is grown in y to the least Metal1 area.
PAD_HIGH = math.ceil(round(r.M1_AREA / (2 * VIA_PAD) / 2 / r.GRID, 6)) * r.GRID
PAD_HIGH = round(max(PAD_HIGH, VIA_RIM), 4)

# The reset strip's OUTP contact is as near the centre line as Act.b to its
# mirror image allows, and its DP contact lies two gate pitches further out.
RESET_OUTP     = r.snap(CENTRE - r.ACTIV_SPACE / 2 - r.ACTIV_OVER_CONT - C / 2)
RESET_DP_LEAST = max(N_INNER_X + r.PFET_TO_TAP - r.CONT_TO_GATE - C / 2,
                     N_INNER_X + r.ACTIV_SPACE + r.ACTIV_OVER_CONT + C / 2)

LEAST_WIDTH  = r.snap(C + 2 * r.ACTIV_OVER_CONT)
LEAST_LENGTH = r.POLY_WIDTH
MOST_LENGTH  = math.floor(round(((RESET_OUTP - RESET_DP_LEAST) / 2 - C - 2 * r.CONT_TO_GATE)
                                / r.GRID, 6)) * r.GRID
MOST_LENGTH  = round(MOST_LENGTH, 4)
TAIL_FINGERS = 2


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def on_grid(value):
    return abs(value / r.GRID - round(value / r.GRID)) < 1e-6


def check(cell):
    fingers = cell.tail_fingers
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers != TAIL_FINGERS:
        raise ValueError(f"sense_amp: tail_fingers {fingers!r} is not {TAIL_FINGERS}, the tail "
                         "strip is drawn with its drain on the centre line")
    for name in ("tail_finger", "reset_width", "inv_n_width", "inv_p_width"):
        value = getattr(cell, name)
        if not is_number(value) or not on_grid(value) or value < LEAST_WIDTH - 1e-9:
            raise ValueError(f"sense_amp: {name} {value!r} um is off the {r.GRID} um grid or "
                             f"below {LEAST_WIDTH} um")
    length = cell.length
    if not is_number(length) or not on_grid(length) or \
            not LEAST_LENGTH - 1e-9 <= length <= MOST_LENGTH + 1e-9:
        raise ValueError(f"sense_amp: length {length!r} um is off the {r.GRID} um grid or outside "
                         f"{LEAST_LENGTH} to {MOST_LENGTH} um")


def contact_centres(y0, y1):
    pitch = C + r.CONT_SPACE
    count = max(1, int((y1 - y0 - 2 * r.ACTIV_OVER_CONT - C) / pitch + 1e-6) + 1)
    first = r.snap((y0 + y1) / 2 - (count - 1) * pitch / 2 - C / 2) + C / 2
    return [round(first + k * pitch, 4) for k in range(count)]


@dataclass(frozen=True)
class Strip:
    # horizontal strip with vertical gates, terminals at the x centres
    centres: tuple
    gates:   tuple
    y0:      float
    y1:      float
    rows:    tuple

    @property
    def x0(self):
        return self.centres[0] - C / 2 - r.ACTIV_OVER_CONT

    @property
    def x1(self):
        return self.centres[-1] + C / 2 + r.ACTIV_OVER_CONT


def strip(first, terminals, y0, width, length):
    pitch = C + 2 * r.CONT_TO_GATE + length
    centres = tuple(r.snap(first + k * pitch) for k in range(terminals))
    gates = tuple((r.snap(x + C / 2 + r.CONT_TO_GATE), r.snap(x + C / 2 + r.CONT_TO_GATE + length))
                  for x in centres[:-1])
    return Strip(centres, gates, y0, r.snap(y0 + width), tuple(contact_centres(y0, y0 + width)))


def column_top(s, via=None):
    top = s.rows[-1] + C / 2
    return top if via is None else max(top, via + PAD_HIGH)


def column_bottom(s, via=None):
    bottom = s.rows[0] - C / 2
    return bottom if via is None else min(bottom, via - PAD_HIGH)


def layout(cell=DEFAULT):
    check(cell)
    latch, _, latch_height = latch_pair.layout()
    pair, _, pair_height = input_pair.layout()
    latch_well = next(shape for shape in latch.shapes if shape[0] == "nwell")
    latch_vdd = next(label for label in latch.labels if label[0] == "VDD")
    pair_vss = [label for label in pair.labels if label[0] == "VSS"]
    d = Drawing("sense_amp")
    length = cell.length

    def both(layer, x0, y0, x1, y1):
        d.paint(layer, x0, y0, x1, y1)
        d.paint(layer, WIDTH - x1, y0, WIDTH - x0, y1)

    def terminal(contact, x, rows, via=None, low=None, high=None):
        # contacts at one x, Metal1 over them and out to low or high
        for y in rows:
            both(contact, x - C / 2, y - C / 2, x + C / 2, y + C / 2)
        y0 = rows[0] - C / 2 if low is None else low
        y1 = rows[-1] + C / 2 if high is None else high
        both("m1", x - COLUMN, y0, x + COLUMN, y1)
        if via is not None:
            both("via1", x - VIA / 2, via - VIA / 2, x + VIA / 2, via + VIA / 2)
            both("m1", x - VIA_PAD, via - PAD_HIGH, x + VIA_PAD, via + PAD_HIGH)

    def gates(s, low, high):
        for g0, g1 in s.gates:
            both("poly", g0, low, g1, high)

    def gate_contact(s, y, line):
        # contact on the first gate's pad, clear of the via on the line
        g0, g1 = s.gates[0]
        x1 = min((g0 + g1) / 2 + C / 2, line[0] - input_pair.VIA_CLEARANCE)
        x0 = x1 - C
        both("poly", min(x0 - r.POLY_OVER_CONT, g0), y - PAD / 2, max(x1 + r.POLY_OVER_CONT, g1),
             y + PAD / 2)
        both("pc", x0, y - C / 2, x1, y + C / 2)
        both("m1", x0 - r.M1_ENDCAP, y - VIA_RIM, line[1] + r.VIA_ENDCAP, y + VIA_RIM)
        both("via1", line[0], y - VIA / 2, line[1], y + VIA / 2)

    def sae_stack(y):
        # centre gate contact up to the SAE line, Metal2 pad grown down to area
        d.paint("pc", CENTRE - C / 2, y - C / 2, CENTRE + C / 2, y + C / 2)
        d.paint("m1", CENTRE - VIA_PAD, y - PAD_HIGH, CENTRE + VIA_PAD, y + PAD_HIGH)
        d.paint("via1", CENTRE - VIA / 2, y - VIA / 2, CENTRE + VIA / 2, y + VIA / 2)
        d.paint("via2", CENTRE - VIA / 2, y - VIA / 2, CENTRE + VIA / 2, y + VIA / 2)
        top = y + VIA / 2 + r.VIA_ENDCAP
        d.paint("m2", CENTRE - VIA / 2, top - M2_LONG, CENTRE + VIA / 2, top)

    # Inverter NMOS, DOUT outside and VSS inside
    out_pitch = C + 2 * r.CONT_TO_GATE + length
    inv_n = strip(r.snap((DOUT_X[0] + DOUT_X[1]) / 2), 2, TAP + GAP["p"], cell.inv_n_width,
                  length)
    n_via = inv_n.rows[0]
    n_gate = r.snap(max(inv_n.y1 + r.POLYCONT_TO_ACTIV + C / 2,
                        column_top(inv_n, n_via) + r.M1_SPACE + VIA_RIM))
    both("ndiff", inv_n.x0, inv_n.y0, inv_n.x1, inv_n.y1)
    gates(inv_n, inv_n.y0 - r.POLY_PAST_ACTIV, n_gate)
    gate_contact(inv_n, n_gate, OUTP_X)
    terminal("ndc", inv_n.centres[0], inv_n.rows, via=n_via)
    terminal("ndc", inv_n.centres[1], inv_n.rows, low=0)

    # n ring bottom side
    n_tap = r.snap(max(inv_n.y1 + r.NWELL_TO_NACTIV + r.NWELL_OVER_NTAP,
                       n_gate + PAD / 2 + r.POLY_TO_ACTIV,
                       n_gate + VIA_RIM + r.M1_SPACE))
    n_inner = n_tap + TAP + GAP["n"]

    # Inverter PMOS
    inv_p = strip(inv_n.centres[0], 2, n_inner, cell.inv_p_width, length)
    p_via = inv_p.rows[0]
    p_gate = r.snap(max(inv_p.y1 + r.POLYCONT_TO_ACTIV + C / 2,
                        column_top(inv_p, p_via) + r.M1_SPACE + VIA_RIM,
                        column_top(inv_p) + r.M1_SPACE + VIA_RIM))
    both("pdiff", inv_p.x0, inv_p.y0, inv_p.x1, inv_p.y1)
    gates(inv_p, inv_p.y0 - r.POLY_PAST_ACTIV, p_gate)
    gate_contact(inv_p, p_gate, OUTP_X)
    terminal("pdc", inv_p.centres[0], inv_p.rows, via=p_via)
    terminal("pdc", inv_p.centres[1], inv_p.rows, low=n_tap + TAP)

    # Reset PMOS, DP | SAE | VDD | SAE | OUTP, with the SAE bar below
    reset_first = r.snap(RESET_OUTP - 2 * out_pitch)
    bar0 = r.snap(p_gate + PAD / 2 + r.POLY_SPACE)
    reset_gate = bar0 + PAD / 2
    first_row = contact_centres(0, cell.reset_width)[0]
    reset_y0 = r.snap(max(bar0 + PAD + r.POLY_TO_ACTIV,
                          reset_gate + C / 2 + r.POLYCONT_TO_ACTIV,
                          reset_gate + 2 * PAD_HIGH + r.M1_SPACE - first_row))
    reset = strip(reset_first, 3, reset_y0, cell.reset_width, length)
    reset_via = reset.rows[0]
    latch_bottom = r.snap(max(reset.y1 + r.PFET_TO_TAP - r.NWELL_OVER_NTAP,
                              reset.y1 + r.ACTIV_SPACE - r.NWELL_OVER_NTAP,
                              column_top(reset, reset_via) + r.M1_SPACE))
    both("pdiff", reset.x0, reset.y0, reset.x1, reset.y1)
    gates(reset, reset_gate, reset.y1 + r.POLY_PAST_ACTIV)
    d.paint("poly", reset.gates[0][0], bar0, WIDTH - reset.gates[0][0], bar0 + PAD)
    sae_stack(reset_gate)
    terminal("pdc", reset.centres[0], reset.rows, via=reset_via)
    terminal("pdc", reset.centres[1], reset.rows, high=latch_bottom)
    terminal("pdc", reset.centres[2], reset.rows, via=reset_via)

    # Latch pair turned over, VDD edge down
    latch_top = r.snap(latch_bottom + latch_height)
    d.place("latch_pair", SUB_X, latch_top, mirror_y=True)
    rail = latch_pair.RAIL
    well_top = r.snap(latch_top - latch_well[2])

    # n ring, its NWell only on the strip and the PMOS area
    n_top = r.snap(latch_top + r.PTAP_TO_NWELL + r.NWELL_OVER_NTAP)
    neck = latch_top - rail - r.PTAP_TO_NWELL - r.NWELL_OVER_NTAP
    well = [(N_INNER_X, n_tap + TAP, WIDTH - N_INNER_X, well_top)]
    ring(d, "n", N_RING_X, n_inner, WIDTH - N_RING_X, n_top - GAP["n"], well=well,
         necks=[("left", neck, n_top), ("right", neck, n_top)])

    # VDD edge of the latch to the ring, VSS edge over the ring on Metal2
    vdd_y0, vdd_y1 = latch_top - latch_vdd[5], latch_top - latch_vdd[3]
    both("m1", N_INNER_X, vdd_y0, SUB_X, vdd_y1)
    vss_y = latch_top - rail / 2
    both("m1", JUMPER_X, latch_top - rail, SUB_X, latch_top)
    both("m1", 0, latch_top - rail, TAP, latch_top)
    for x in (JUMPER_X + r.M1_OVER_VIA1, (TAP - VIA) / 2):
        both("via1", x, vss_y - VIA / 2, x + VIA, vss_y + VIA / 2)
    both("m2", (TAP - VIA) / 2, vss_y - VIA_PAD, JUMPER_X + r.M1_OVER_VIA1 + VIA,
         vss_y + VIA_PAD)

    # Tail, VSS | SAE | TAIL | SAE | VSS on the centre line
    tail_rows = contact_centres(0, cell.tail_finger)
    gate_drop = max(r.POLY_TO_ACTIV + PAD / 2,
                    r.M1_SPACE + 2 * PAD_HIGH - tail_rows[-1],
                    C / 2 + r.M1_SPACE + PAD_HIGH - tail_rows[0],
                    r.M2_SPACE + 2 * VIA_PAD - tail_rows[-1])
    tail_y0 = r.snap(max(n_top + TAP + r.NWELL_OVER_NTAP + r.NWELL_TO_NACTIV,
                         n_top + TAP + r.M1_SPACE + PAD_HIGH + gate_drop,
                         n_top + TAP + r.POLY_TO_ACTIV + PAD / 2 + gate_drop))
    tail = strip(r.snap(CENTRE - out_pitch), 3, tail_y0, cell.tail_finger, length)
    tail_gate = r.snap(tail.y0 - gate_drop)
    pair_bottom = r.snap(tail.y1 + r.NFET_TO_TAP)
    tail_via = tail.rows[-1]
    d.paint("ndiff", tail.x0, tail.y0, tail.x1, tail.y1)
    for g0, g1 in tail.gates:
        d.paint("poly", g0, tail_gate, g1, tail.y1 + r.POLY_PAST_ACTIV)
    d.paint("poly", tail.gates[0][0], tail_gate - PAD / 2, tail.gates[-1][1], tail_gate + PAD / 2)
    sae_stack(tail_gate)
    for x in (tail.centres[0], tail.centres[-1]):
        for y in tail.rows:
            d.paint("ndc", x - C / 2, y - C / 2, x + C / 2, y + C / 2)
        d.paint("m1", x - COLUMN, tail.rows[0] - C / 2, x + COLUMN, pair_bottom)
    for y in tail.rows:
        d.paint("ndc", CENTRE - C / 2, y - C / 2, CENTRE + C / 2, y + C / 2)
    d.paint("m1", CENTRE - COLUMN, tail.rows[0] - C / 2, CENTRE + COLUMN, tail.rows[-1] + C / 2)
    d.paint("via1", CENTRE - VIA / 2, tail_via - VIA / 2, CENTRE + VIA / 2, tail_via + VIA / 2)
    d.paint("m1", CENTRE - VIA_PAD, tail_via - PAD_HIGH, CENTRE + VIA_PAD, tail_via + PAD_HIGH)
    d.paint("m2", TRACKS["TAIL"][0], tail_via - VIA_PAD, TRACKS["TAIL"][1], pair_bottom)
    sae = (CENTRE - VIA / 2, reset_gate - VIA_PAD, CENTRE + VIA / 2, tail_gate + VIA_PAD)
    d.paint("m3", *sae)
    d.port("SAE", "m3", *sae, direction="input")

    # Input pair, its VSS rails out to the p ring
    d.place("input_pair", SUB_X, pair_bottom)
    pair_top = r.snap(pair_bottom + pair_height)
    for _, _, _, y0, _, y1, *_ in pair_vss:
        both("m1", TAP, pair_bottom + y0, SUB_X, pair_bottom + y1)

    # DP in the left half, mirrored: on Metal3 from the reset PMOS past the
    # latch pair, where OUTP runs on Metal2, to a jog on Metal2 over to the
    # input pair's DP track
    jog = latch_top + r.M2_SPACE
    both("m3", SP_X[0], reset_via - VIA_PAD, SP_X[1], latch_bottom)
    both("via2", SP_X[0], reset_via - VIA / 2, SP_X[1], reset_via + VIA / 2)
    both("m2", SP_X[0], reset_via - VIA_PAD, SP_X[1], reset_via - VIA_PAD + M2_LONG)
    both("m2", min(reset.centres[0] - VIA_PAD, SP_X[0]), reset_via - VIA / 2, SP_X[1],
         reset_via + VIA / 2)
    both("m3", SP_X[0], latch_top, SP_X[1], jog + VIA / 2 + VIA_PAD)
    both("via2", SP_X[0], jog, SP_X[1], jog + VIA)
    both("m2", SP_X[0], jog + VIA / 2 - VIA_PAD, SP_X[1], jog + VIA / 2 + VIA_PAD)
    both("m2", SP_X[0], jog, TRACKS["DP"][1], jog + VIA)
    both("m2", TRACKS["DP"][0], jog, TRACKS["DP"][1], pair_bottom)
    both("m2", OUTP_X[0], n_gate - VIA_PAD, OUTP_X[1], latch_bottom)
    both("m2", OUTP_X[0], reset_via - VIA / 2, reset.centres[2] + VIA_PAD, reset_via + VIA / 2)
    dout_top = p_via + VIA_PAD
    both("m2", DOUT_X[0], 0, DOUT_X[1], dout_top)
    d.port("DOUT", "m2", DOUT_X[0], 0, DOUT_X[1], dout_top, direction="output")
    d.port("DOUTB", "m2", WIDTH - DOUT_X[1], 0, WIDTH - DOUT_X[0], dout_top, direction="output")

    # VSS stack on the p ring, stepped up so that its Metal3 stays clear of
    # the INP and INN bars of an amplifier abutted below
    x0, x1 = VSS_X
    via1 = TAP / 2 - VIA / 2
    m2_top = r.snap(via1 - r.VIA_ENDCAP + r.M2_AREA / (x1 - x0))
    via2 = m2_top - r.VIA_ENDCAP - VIA
    # The via keeps a Metal1 pad of its own, so that the stack stays legal
    # in the guard_ring_removed fault, which draws no p ring.
    rim = (x0 - r.M1_OVER_VIA1, x1 + r.M1_OVER_VIA1)
    both("m1", rim[0], 0, rim[1], r.snap(r.M1_AREA / (rim[1] - rim[0]) + r.GRID))
    both("via1", x0, via1, x1, via1 + VIA)
    both("m2", x0, via1 - r.VIA_ENDCAP, x1, m2_top)
    pad = r.snap(math.sqrt(r.M3_AREA) / 2 + r.GRID)
    middle = (x0 + x1) / 2
    for layer in ("via2", "via3", "via4"):
        both(layer, x0, via2, x1, via2 + VIA)
    both("m3", middle - pad, via2 + VIA / 2 - pad, middle + pad, via2 + VIA / 2 + pad)
    # The Metal4 pad keeps the strap's width and grows in y instead, which
    # leaves INP the same space to it as INN has to the VDD pad.
    reach = r.snap(r.M4_AREA / (x1 - x0) / 2 + r.GRID)
    both("m4", x0, via2 + VIA / 2 - reach, x1, via2 + VIA / 2 + reach)
    both("m5", x0, via2 - r.VIA_ENDCAP, x1, via2 - r.VIA_ENDCAP + M2_LONG)

    # VDD stack on the n ring's bottom side, its Metal2 and Metal3 pads
    # grown down, away from DOUT's upper via, and a Metal4 step over to VDD
    via = n_tap + TAP / 2 - VIA / 2
    low = via + VIA + r.VIA_ENDCAP - M2_LONG
    for layer in ("via1", "via2", "via3"):
        both(layer, x0, via, x1, via + VIA)
    for layer in ("m2", "m3"):
        both(layer, x0, low, x1, via + VIA + r.VIA_ENDCAP)
    both("m4", x0, n_tap, VDD_X[1], n_tap + TAP)
    both("via4", VDD_X[0], via, VDD_X[1], via + VIA)
    both("m5", VDD_X[0], low, VDD_X[1], via + VIA + r.VIA_ENDCAP)

    # p ring round everything
    ring(d, "p", P_RING_X, P_RING_X, WIDTH - P_RING_X, pair_top)

    # INP and INN up to the global pair on Metal4, and the neighbour's pair
    # through, all over the full height
    height = r.snap(pair_top + GAP["p"] + TAP)
    bar = r.snap(pair_top + (height - pair_top) / 2)
    for name, m4, track in (("INP", INP_M4, TRACKS["INP"]), ("INN", INN_M4, TRACKS["INN"])):
        d.paint("m2", track[0], pair_top - VIA / 2, track[1], bar + VIA_PAD)
        d.paint("via2", track[0], bar - VIA / 2, track[1], bar + VIA / 2)
        d.paint("m3", min(m4[0], track[0]), bar - VIA_PAD, max(m4[1], track[1]), bar + VIA_PAD)
        d.paint("via3", m4[0], bar - VIA / 2, m4[1], bar + VIA / 2)
        d.paint("m4", m4[0], 0, m4[1], height)
        d.port(name, "m4", m4[0], 0, m4[1], height, direction="input")
    for name, m4 in (("PASS", PASS_M4), ("PASSX", PASSX_M4)):
        d.paint("m4", m4[0], 0, m4[1], height)
        d.port(name, "m4", m4[0], 0, m4[1], height)
    return d, WIDTH, height
