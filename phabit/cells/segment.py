# ---------------------------------------------------------------------------
# segment.py   local bitline pair of 8 bitcells with its periphery
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from phabit import rules as r
from phabit.cells import bitcell, precharge, transfer_gate
from phabit.magic import Drawing

TEMPLATE = "segment.spice.j2"

# Global pair on Metal4. The supply straps run on Metal5 between them, as
# far from both as their spacing allows, since a Metal4 strap beside GBL
# at the least spacing added about 8 fF to it over a segment.
GBL_X  = (0.60, 0.80)
GBLX_X = (2.06, 2.26)
VSS_X  = (1.115, 1.315)
VDD_X  = (1.545, 1.745)

# Metal2 and Metal3 pads of a strap's via stack stop this far from a rail's
# edge, a space clear of the word-line pads of the rows.
PAD_REACH = 0.29


@dataclass(frozen=True)
class Segment:
    rows: int = 8

    def params(self):
        return {"rows": self.rows}

    def ports(self):
        word_lines = [f"WL{row}" for row in range(self.rows)]
        return " ".join(["LBL", "LBLX", "GBL", "GBLX"] + word_lines + ["PREB", "GWL", "VDD", "VSS"])


DEFAULT = Segment()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# From the bottom: transfer gate, precharge trio, then the bitcell rows with
# odd rows mirrored in y. Every piece ends in a VSS edge, so segments stack
# directly on one another. The pieces are drawn at their DEFAULT sizes,
# which the sizing code holds equal to build/sizing.json.

def layout(segment=DEFAULT):
    gate, gate_width, gate_height = transfer_gate.layout()
    trio, trio_width, trio_height = precharge.layout()
    cell, width, cell_height = bitcell.layout()
    if not gate_width == trio_width == width:
        raise ValueError(f"segment: pitch cells are {gate_width}, {trio_width} and {width} um wide")

    d = Drawing("segment")
    d.place("transfer_gate", 0, 0)
    d.place("precharge", 0, gate_height)
    base = gate_height + trio_height
    for row in range(segment.rows):
        mirrored = row % 2 == 1
        d.place("bitcell", 0, base + (row + mirrored) * cell_height, mirror_y=mirrored)
    height = base + segment.rows * cell_height

    pieces = list(moved(gate, 0)) + list(moved(trio, gate_height))
    for row in range(segment.rows):
        mirrored = row % 2 == 1
        for name, box in moved(cell, base + row * cell_height, mirrored,
                               base + (row + 1) * cell_height):
            pieces.append((f"WL{row}" if name == "WL" else name, box))

    # global pair over the trio and the bitcells
    for x0, x1 in (GBL_X, GBLX_X):
        d.paint("m4", x0, gate_height, x1, height)

    # Supply straps, tied by a via stack to every rail they cross
    for name, (x0, x1) in (("VSS", VSS_X), ("VDD", VDD_X)):
        d.paint("m5", x0, 0, x1, height)
        d.port(name, "m5", x0, 0, x1, height, use="power" if name == "VDD" else "ground")
    edges = [0.0, gate_height, base] + [base + row * cell_height for row in (2, 4, 6)] + [height]
    for y in edges:
        below = y - PAD_REACH if y > 0 else y
        above = y + PAD_REACH if y < height else y
        # the precharge's PREB bar lies just above its bottom edge
        if y == gate_height:
            above = y
        supply_stack(d, VSS_X, below, above, height)
    for row in (0, 2, 4, 6):
        y = base + (row + 1) * cell_height
        supply_stack(d, VDD_X, y - 0.36, y + 0.36, height)
    for layer, x0, y0, x1, y1 in (box for name, box in moved(trio, gate_height) if name == "VDD"):
        middle = (y0 + y1) / 2
        supply_stack(d, VDD_X, middle - 0.30, middle + 0.30, height)
    # The gate's gwlb strap crosses its VDD rail under the VDD column, so
    # the stack steps right on Metal3 to a via1 between gwlb and LBLX.
    for name, (layer, x0, y0, x1, y1) in moved(gate, 0):
        if name == "VDD":
            middle = (y0 + y1) / 2
            supply_stack(d, (1.995, 2.26), middle - 0.275, middle + 0.275, height,
                         upper=VDD_X, m3=(VDD_X[0], y0, 2.26, y1))

    wanted = set(segment.ports().split()) - {"VDD", "VSS"}
    done = set()
    for name, box in pieces:
        if name not in wanted or name in done:
            continue
        layer, x0, y0, x1, y1 = box
        direction = "input" if name in ("PREB", "GWL") or name.startswith("WL") else "inout"
        d.paint(layer, x0, y0, x1, y1)
        d.port(name, layer, x0, y0, x1, y1, direction=direction)
        done.add(name)
    missing = wanted - done
    if missing:
        raise ValueError(f"segment: no label for {' '.join(sorted(missing))}")
    return d, width, height


def moved(drawing, dy, mirrored=False, top=0.0):
    for name, layer, x0, y0, x1, y1, *_ in drawing.labels:
        if mirrored:
            y0, y1 = top - y1, top - y0
        else:
            y0, y1 = y0 + dy, y1 + dy
        yield name, (layer, x0, y0, x1, y1)


def supply_stack(d, column, y0, y1, top, upper=None, m3=None):
    # Metal2 and Metal3 pads widen about the column until they meet the
    # least area rule. The Metal4 pad keeps the strap's width and grows in
    # y instead, which keeps it a space clear of the global pair.
    upper = upper or column
    x_mid = (column[0] + column[1]) / 2
    half = max(column[1] - column[0], r.M2_AREA / (y1 - y0)) / 2
    pad = (x_mid - half, y0, x_mid + half, y1)
    y_mid = (y0 + y1) / 2
    cut = r.VIA1_SIZE / 2
    d.paint("m2", *pad)
    d.paint("via1", x_mid - cut, y_mid - cut, x_mid + cut, y_mid + cut)
    d.paint("via2", x_mid - cut, y_mid - cut, x_mid + cut, y_mid + cut)
    d.paint("m3", *(m3 or pad))

    x_up = (upper[0] + upper[1]) / 2
    reach = r.M4_AREA / (upper[1] - upper[0]) / 2
    m4_y0 = min(max(y_mid - reach, 0), top - 2 * reach)
    d.paint("m4", upper[0], m4_y0, upper[1], m4_y0 + 2 * reach)
    for via in ("via3", "via4"):
        d.paint(via, x_up - cut, y_mid - cut, x_up + cut, y_mid + cut)
