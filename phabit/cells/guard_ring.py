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


def ring(drawing, kind, x0, y0, x1, y1, well=None, necks=()):
    check(drawing.cell, kind, x0, y0, x1, y1)
    diffusion, contact, port, use = KINDS[kind]
    if well is not None and kind != "n":
        raise ValueError(f"{drawing.cell}: a {kind} ring has no NWell")
    c = r.CONT_SIZE
    enc = r.ACTIV_OVER_CONT
    a0, b0 = x0 - GAP[kind] - TAP, y0 - GAP[kind] - TAP
    a1, b1 = x1 + GAP[kind] + TAP, y1 + GAP[kind] + TAP
    narrowed = neck_spans(drawing.cell, kind, necks, a0, b0, a1, b1)

    # tap and Metal1 loops
    sides = {"bottom": (a0, b0, a1, b0 + TAP),
             "top":    (a0, b1 - TAP, a1, b1),
             "left":   (a0, b0 + TAP, a0 + TAP, b1 - TAP),
             "right":  (a1 - TAP, b0 + TAP, a1, b1 - TAP)}
    taps = []
    for name, box in sides.items():
        if not narrowed[name]:
            pieces = [(box, box)]
        else:
            pieces = side_pieces(name, box, narrowed[name], a0, b0, a1, b1)
        for tap, metal in pieces:
            drawing.paint(diffusion, *tap)
            drawing.paint("m1", *metal)
            taps.append(tap)
    drawing.port(port, "m1", *sides["bottom"], use=use)

    # corner contacts
    left, right = a0 + enc, a1 - enc - c
    bottom, top = b0 + enc, b1 - enc - c
    for x in (left, right):
        for y in (bottom, top):
            drawing.paint(contact, x, y, x + c, y + c)

    # side contacts between the corners, none in a neck
    reach = enc + c + r.CONT_SPACE
    rows, columns = {}, {}
    for name, y in (("bottom", bottom), ("top", top)):
        for low, high in wide_stretches(narrowed[name], a0 + reach, a1 - reach):
            for x in contact_starts(low, high):
                rows.setdefault(x, []).append(y)
    for name, x in (("left", left), ("right", right)):
        for low, high in wide_stretches(narrowed[name], b0 + reach, b1 - reach):
            for y in contact_starts(low, high):
                columns.setdefault(y, []).append(x)
    for x, found in rows.items():
        for y in found:
            drawing.paint(contact, x, y, x + c, y + c)
    for y, found in columns.items():
        for x in found:
            drawing.paint(contact, x, y, x + c, y + c)

    if kind == "n":
        e = r.NWELL_OVER_NTAP
        if well is None:
            drawing.paint("nwell", a0 - e, b0 - e, a1 + e, b1 + e)
        else:
            for t0, u0, t1, u1 in taps:
                drawing.paint("nwell", t0 - e, u0 - e, t1 + e, u1 + e)
            for box in well:
                drawing.paint("nwell", *box)
        a0, b0, a1, b1 = a0 - e, b0 - e, a1 + e, b1 + e
    return r.snap(a0), r.snap(b0), r.snap(a1), r.snap(b1)


# ---------------------------------------------------------------------------
# Necks
# ---------------------------------------------------------------------------
# Where a side passes close to something its tap or NWell must keep clear
# of, a neck keeps only the outer ACTIV_WIDTH of the tap, under a Metal1
# strip of the least width, and takes no contact. A neck is given as
# (side, low, high) along that side and is clipped to the stretch between
# the corner squares.
#
# A neck leaves a notch in the tap, and in an n ring a notch in the NWell
# that is shorter than the neck by the NWell overlap at both ends. Necks are
# refused where either notch would break a spacing rule.

NECK       = r.ACTIV_WIDTH
NECK_SIDES = ("bottom", "top", "left", "right")
LEAST_NECK = {"p": r.ACTIV_SPACE, "n": r.NWELL_SPACE + 2 * r.NWELL_OVER_NTAP}


def neck_spans(name, kind, necks, a0, b0, a1, b1):
    spans = {side: [] for side in NECK_SIDES}
    for neck in necks:
        if len(neck) != 3 or neck[0] not in NECK_SIDES:
            raise ValueError(f"{name}: neck {neck!r} is not (side, low, high) on a side of "
                             f"{', '.join(NECK_SIDES)}")
        side, low, high = neck
        if not high > low:
            raise ValueError(f"{name}: neck on the {side} side from {low} to {high} um is empty")
        end0, end1 = (a0, a1) if side in ("bottom", "top") else (b0, b1)
        low, high = r.snap(max(low, end0 + TAP)), r.snap(min(high, end1 - TAP))
        if not high > low:
            raise ValueError(f"{name}: neck {neck!r} lies off the {side} side between its corners")
        spans[side].append((low, high))
    for side, found in spans.items():
        found.sort()
        for (_, high), (low, _) in zip(found, found[1:]):
            if low < high:
                raise ValueError(f"{name}: necks on the {side} side overlap")
        for low, high in runs(found):
            if high - low < LEAST_NECK[kind] - 1e-9:
                raise ValueError(f"{name}: neck on the {side} side from {low} to {high} um is "
                                 f"shorter than {round(LEAST_NECK[kind], 4)} um")
    return spans


def runs(spans):
    # touching necks taken as one
    joined = []
    for low, high in spans:
        if joined and low <= joined[-1][1] + 1e-9:
            joined[-1] = (joined[-1][0], high)
        else:
            joined.append((low, high))
    return joined


def side_pieces(name, box, spans, a0, b0, a1, b1):
    # (tap, Metal1) boxes of a side with necks, corners drawn whole
    horizontal = name in ("bottom", "top")
    x0, y0, x1, y1 = box
    low, high = (a0 + TAP, a1 - TAP) if horizontal else (y0, y1)
    outer = {"bottom": b0, "top": b1, "left": a0, "right": a1}[name]
    sign = 1 if name in ("bottom", "left") else -1

    def across(width):
        return tuple(sorted((outer, outer + sign * width)))

    def place(start, end, span):
        if horizontal:
            return (start, span[0], end, span[1])
        return (span[0], start, span[1], end)

    full = (y0, y1) if horizontal else (x0, x1)
    pieces = []
    if horizontal:
        pieces += [((x0, y0, low, y1),) * 2, ((high, y0, x1, y1),) * 2]
    at = low
    for start, end in spans:
        if start > at:
            pieces.append((place(at, start, full),) * 2)
        pieces.append((place(start, end, across(NECK)), place(start, end, across(r.M1_WIDTH))))
        at = end
    if at < high:
        pieces.append((place(at, high, full),) * 2)
    return pieces


def wide_stretches(spans, low, high):
    # stretches of a side between low and high that hold contacts
    stretches = []
    at = low
    for start, end in spans:
        stretches.append((at, start - r.ACTIV_OVER_CONT))
        at = max(at, end + r.ACTIV_OVER_CONT)
    stretches.append((at, high))
    return [(start, end) for start, end in stretches if end - start >= r.CONT_SIZE - 1e-9]


def layout(cell=DEFAULT):
    d = Drawing(cell.name)
    supply(cell.name, cell.kind)
    m = margin(cell.kind)
    x0, y0, x1, y1 = ring(d, cell.kind, m, m, m + cell.inner_width, m + cell.inner_height)
    return d, r.snap(x1 - x0), r.snap(y1 - y0)
