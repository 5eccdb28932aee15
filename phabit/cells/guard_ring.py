# ---------------------------------------------------------------------------
# guard_ring.py   substrate and NWell tap guard rings
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from phabit import rules as r
from phabit.magic import Drawing

TEMPLATE = "guard_ring.spice.j2"
PORTS = "VSS"


@dataclass(frozen=True)
class GuardRing:
    name:         str   = "guard_ring"
    kind:         str   = "p"
    inner_width:  float = 2.0
    inner_height: float = 3.0

    def params(self):
        return {"name": self.name, "supply": supply(self.name, self.kind)}


DEFAULT = GuardRing()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# A closed loop of tap one contact row wide, with a Metal1 loop of the same
# outline over it. Each corner carries one contact and each side a row at
# the contact pitch between them. The n ring's NWell covers the loop and
# everything inside it.

# diffusion, contact, supply and port use of each kind
KINDS = {"p": ("psd", "psc", "VSS", "ground"),
         "n": ("nsd", "nsc", "VDD", "power")}

TAP   = r.CONT_SIZE + 2 * r.ACTIV_OVER_CONT
PITCH = r.CONT_SIZE + r.CONT_SPACE

# No rule of the ring breaks on a smaller box. The floor is one diffusion
# of the least width, the least that a ring is drawn around.
LEAST_INNER = r.ACTIV_WIDTH

# The tap stands off the inner box by the gate to tap space of the device
# kind that the ring holds. It is the widest of the tap's spaces, so any
# shape drawn up to the box edge is legal.
GAP = {"p": r.NFET_TO_TAP, "n": r.PFET_TO_TAP}


def supply(name, kind):
    if kind not in tuple(KINDS):
        raise ValueError(f"{name}: kind {kind!r} is neither 'p' nor 'n'")
    return KINDS[kind][2]


def on_grid(value):
    return abs(value / r.GRID - round(value / r.GRID)) < 1e-6


def check(name, kind, x0, y0, x1, y1):
    supply(name, kind)
    for label, value in (("corner x", x0), ("corner y", y0),
                         ("width", x1 - x0), ("height", y1 - y0)):
        if not on_grid(value):
            raise ValueError(f"{name}: inner {label} {round(value, 4)} um is off the "
                             f"{r.GRID} um grid")
    for label, value in (("width", x1 - x0), ("height", y1 - y0)):
        if value < LEAST_INNER - 1e-9:
            raise ValueError(f"{name}: inner {label} {round(value, 4)} um is below "
                             f"{LEAST_INNER} um")


def margin(kind):
    return GAP[kind] + TAP + (r.NWELL_OVER_NTAP if kind == "n" else 0)


def contact_starts(low, high):
    # lower edges of the contacts at the pitch, centred between low and high
    c = r.CONT_SIZE
    count = int((high - low - c) / PITCH + 1e-6) + 1
    first = r.snap((low + high) / 2 - (count - 1) * PITCH / 2 - c / 2)
    return [round(first + k * PITCH, 4) for k in range(count)]


def ring(drawing, kind, x0, y0, x1, y1):
    check(drawing.cell, kind, x0, y0, x1, y1)
    diffusion, contact, port, use = KINDS[kind]
    c = r.CONT_SIZE
    enc = r.ACTIV_OVER_CONT
    a0, b0 = x0 - GAP[kind] - TAP, y0 - GAP[kind] - TAP
    a1, b1 = x1 + GAP[kind] + TAP, y1 + GAP[kind] + TAP

    # tap and Metal1 loops
    sides = ((a0, b0, a1, b0 + TAP), (a0, b1 - TAP, a1, b1),
             (a0, b0 + TAP, a0 + TAP, b1 - TAP), (a1 - TAP, b0 + TAP, a1, b1 - TAP))
    for box in sides:
        drawing.paint(diffusion, *box)
        drawing.paint("m1", *box)
    drawing.port(port, "m1", *sides[0], use=use)

    # corner contacts
    left, right = a0 + enc, a1 - enc - c
    bottom, top = b0 + enc, b1 - enc - c
    for x in (left, right):
        for y in (bottom, top):
            drawing.paint(contact, x, y, x + c, y + c)

    # side contacts between the corners
    reach = enc + c + r.CONT_SPACE
    for x in contact_starts(a0 + reach, a1 - reach):
        for y in (bottom, top):
            drawing.paint(contact, x, y, x + c, y + c)
    for y in contact_starts(b0 + reach, b1 - reach):
        for x in (left, right):
            drawing.paint(contact, x, y, x + c, y + c)

    if kind == "n":
        e = r.NWELL_OVER_NTAP
        a0, b0, a1, b1 = a0 - e, b0 - e, a1 + e, b1 + e
        drawing.paint("nwell", a0, b0, a1, b1)
    return r.snap(a0), r.snap(b0), r.snap(a1), r.snap(b1)


def layout(cell=DEFAULT):
    d = Drawing(cell.name)
    supply(cell.name, cell.kind)
    m = margin(cell.kind)
    x0, y0, x1, y1 = ring(d, cell.kind, m, m, m + cell.inner_width, m + cell.inner_height)
    return d, r.snap(x1 - x0), r.snap(y1 - y0)
