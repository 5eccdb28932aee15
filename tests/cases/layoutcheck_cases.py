# ---------------------------------------------------------------------------
# layoutcheck_cases.py   synthetic rings and pairs for the layout check
# ---------------------------------------------------------------------------
import math

import klayout.db as db

DBU = 0.001

LAYERS = {
    "activ":  (1, 0),
    "poly":   (5, 0),
    "cont":   (6, 0),
    "psd":    (14, 0),
    "nwell":  (31, 0),
    "metal1": (8, 0),
    "via1":   (19, 0),
    "metal2": (10, 0),
}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25)}

# Rings
RING_WIDTH   = 0.36
CONT         = 0.16
CONT_PITCH   = 0.34
CUT          = 0.21    # Act.b
PSD_MARGIN   = 0.03
NWELL_MARGIN = 0.31
RING_MARGIN  = 0.80

# Pairs
STRIP_X      = (0.40, 1.15)
GATE_LENGTH  = 0.13
GATE_PITCH   = 0.64
GATE_MARGIN  = 0.30
STRIP_SPACE  = 0.60
PAD          = 0.30
PAIR_STRIPS  = (("D", "A", "B", "B", "A", "D"), ("D", "B", "A", "A", "B", "D"))
NETS         = {"A": "INP", "B": "INN", "D": "VSS"}


def units(value):
    return round(value / DBU)


class Drawing:
    def __init__(self, name):
        self.name = name
        self.regions = {layer: db.Region() for layer in LAYERS}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.regions[layer].insert(db.Box(units(x0), units(y0), units(x1), units(y1)))

    def text(self, layer, name, x, y):
        self.texts.append((layer, name, units(x), units(y)))

    def cut(self, x0, y0, x1, y1, layers=("activ", "cont", "metal1")):
        window = db.Region(db.Box(units(x0), units(y0), units(x1), units(y1)))
        for layer in layers:
            if layer == "cont":
                self.regions[layer] = self.regions[layer].not_interacting(window)
            else:
                self.regions[layer] -= window

    def write(self, path, rotation=0, name=None, placed=False):
        # A placed drawing goes into a subcell, turned and moved in the top.
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(name or self.name)
        turn = db.Trans(rotation, False, 0, 0)
        cell = top
        if placed:
            cell = layout.create_cell(f"{top.name}_core")
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, 5000, -3000)))
            turn = db.Trans()
        for layer, region in self.regions.items():
            cell.shapes(layout.layer(*LAYERS[layer])).insert(region.transformed(turn))
        for layer, name, x, y in self.texts:
            text = db.Text(name, db.Trans(db.Vector(x, y)))
            cell.shapes(layout.layer(*TEXTS[layer])).insert(text.transformed(turn))
        layout.write(str(path))
        return path


# ---------------------------------------------------------------------------
# Ring
# ---------------------------------------------------------------------------
def ring(d, kind, x0, y0, x1, y1, supply, gap=None, bare=None, layers=("activ", "cont", "metal1")):
    w = RING_WIDTH
    sides = [(x0, y0, x1, y0 + w), (x1 - w, y0, x1, y1), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1)]
    for side in sides:
        d.box("activ", *side)
        d.box("metal1", *side)
        if kind == "p":
            d.box("psd", side[0] - PSD_MARGIN, side[1] - PSD_MARGIN,
                  side[2] + PSD_MARGIN, side[3] + PSD_MARGIN)
    if kind == "n":
        d.box("nwell", x0 - NWELL_MARGIN, y0 - NWELL_MARGIN, x1 + NWELL_MARGIN, y1 + NWELL_MARGIN)

    # contacts along the centre line, corners to the side that starts there
    cx0, cy0, cx1, cy1 = x0 + w / 2, y0 + w / 2, x1 - w / 2, y1 - w / 2
    paths = {"bottom": ((cx0, cy0), (cx1, cy0)), "right": ((cx1, cy0), (cx1, cy1)),
             "top": ((cx1, cy1), (cx0, cy1)), "left": ((cx0, cy1), (cx0, cy0))}
    for side, ((ax, ay), (bx, by)) in paths.items():
        length = abs(bx - ax) + abs(by - ay)
        count = max(1, math.floor(length / CONT_PITCH))
        centres = [(ax + (bx - ax) * k / count, ay + (by - ay) * k / count) for k in range(count)]
        if bare is not None and bare[0] == side:
            centres = without(centres, side, *bare[1:], (cx0, cy0, cx1, cy1))
        for x, y in centres:
            d.box("cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    d.text("metal1", supply, cx0, (cy0 + cy1) / 2)

    # opening across the ring
    if gap is not None:
        side, at = gap
        if side in ("bottom", "top"):
            y = y0 if side == "bottom" else y1 - w
            d.cut(at, y - 0.01, at + CUT, y + w + 0.01, layers)
        else:
            x = x0 if side == "left" else x1 - w
            d.cut(x - 0.01, at, x + w + 0.01, at + CUT, layers)


def without(centres, side, start, stop, corners):
    # Drops the contacts over start..stop along the side and sets one
    # contact edge exactly on each end that lies on the side.
    along = 0 if side in ("bottom", "top") else 1
    low, high = sorted((corners[along], corners[along + 2]))
    kept = [c for c in centres if not (c[along] - CONT / 2 < stop and c[along] + CONT / 2 > start)]
    level = centres[0][1 - along]
    for centre in (start - CONT / 2, stop + CONT / 2):
        if low <= centre <= high:
            kept.append((centre, level) if along == 0 else (level, centre))
    return kept


# ---------------------------------------------------------------------------
# Pair
# ---------------------------------------------------------------------------
def pair(d, y0, strips=PAIR_STRIPS, width=STRIP_X[1] - STRIP_X[0]):
    x0, x1 = STRIP_X[0], STRIP_X[0] + width
    lines = {"A": (x0 - 1.60, x0 - 1.40), "B": (x0 - 1.10, x0 - 0.90)}
    tie_line = (x1 + 0.90, x1 + 1.10)
    y = y0
    for order in strips:
        top = y + 2 * GATE_MARGIN + (len(order) - 1) * GATE_PITCH + GATE_LENGTH
        d.box("activ", x0, y, x1, top)
        for k, net in enumerate(order):
            g0 = y + GATE_MARGIN + k * GATE_PITCH
            yc = g0 + GATE_LENGTH / 2
            if net == "D":
                pad = (x1 + 0.35, x1 + 0.65)
                d.box("poly", x0 - 0.18, g0, pad[0], g0 + GATE_LENGTH)
                d.box("metal1", pad[0] - 0.05, yc - PAD / 2, tie_line[1], yc + PAD / 2)
            else:
                pad = (x0 - 0.65, x0 - 0.35)
                line = lines[net]
                d.box("poly", pad[1], g0, x1 + 0.18, g0 + GATE_LENGTH)
                d.box("metal1", line[0], yc - PAD / 2, pad[1] + 0.05, yc + PAD / 2)
                d.box("via1", line[0], yc - 0.10, line[1], yc + 0.10)
            d.box("poly", pad[0], yc - PAD / 2, pad[1], yc + PAD / 2)
            middle = (pad[0] + pad[1]) / 2
            d.box("cont", middle - CONT / 2, yc - CONT / 2, middle + CONT / 2, yc + CONT / 2)
        y = top + STRIP_SPACE
    top = y - STRIP_SPACE
    for net, (a, b) in lines.items():
        d.box("metal2", a, y0, b, top)
        d.text("metal2", NETS[net], (a + b) / 2, y0 + 0.1)
    d.box("metal1", tie_line[0], y0, tie_line[1], top)
    d.text("metal1", NETS["D"], sum(tie_line) / 2, y0 + 0.1)
    return lines["A"][0], y0, tie_line[1], top


def flush_row(name, order):
    # Gates without poly past the strip, each contacted on the gate, so the
    # row axis can only come from the strip's longer side.
    d = Drawing(name)
    x0, x1 = STRIP_X
    for k, net in enumerate(order):
        g0 = GATE_MARGIN + k * GATE_PITCH
        yc = g0 + GATE_LENGTH / 2
        xc = (x0 + x1) / 2
        d.box("poly", x0, g0, x1, g0 + GATE_LENGTH)
        d.box("cont", xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)
        d.box("metal1", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
        d.text("metal1", NETS[net], xc, yc)
    d.box("activ", x0, 0.0, x1, 2 * GATE_MARGIN + (len(order) - 1) * GATE_PITCH + GATE_LENGTH)
    return d


def device(d, x, y, kind="n"):
    d.box("activ", x, y, x + 0.50, y + 0.60)
    d.box("poly", x + 0.185, y - 0.18, x + 0.315, y + 0.78)
    if kind == "p":
        d.box("psd", x - 0.10, y - 0.10, x + 0.60, y + 0.70)


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
def pair_in_ring(name, strips=PAIR_STRIPS, stray=False, width=STRIP_X[1] - STRIP_X[0],
                 **opening):
    d = Drawing(name)
    x0, y0, x1, y1 = pair(d, 0.0, strips, width)
    m = RING_MARGIN
    ring(d, "p", x0 - m, y0 - m, x1 + m, y1 + m, "VSS", **opening)
    if stray:
        device(d, x1 + m + 1.0, y0)
    return d


def ring_cell(name, kind, width, height, supply="VSS", **opening):
    d = Drawing(name)
    ring(d, kind, 0.0, 0.0, width, height, supply, **opening)
    device(d, width / 2 - 0.25, height / 2 - 0.30, "p" if kind == "n" else "n")
    return d


def ring_entry(cell, kind="p", supply="VSS", guards=("nmos",)):
    names = ", ".join(f'"{guard}"' for guard in guards)
    return (f'[[ring]]\ncell   = "{cell}"\nkind   = "{kind}"\nsupply = "{supply}"\n'
            f"guards = [{names}]\n\n")


def pair_entry(cell, inputs=("INP", "INN"), tie="VSS"):
    names = ", ".join(f'"{name}"' for name in inputs)
    return f'[[pair]]\ncell   = "{cell}"\ninputs = [{names}]\ntie    = "{tie}"\n\n'
