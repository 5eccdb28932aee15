# ---------------------------------------------------------------------------
# segment.py   local bitline pair of 8 bitcells with its periphery
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from phabit.cells import bitcell, precharge, transfer_gate
from phabit.magic import Drawing

TEMPLATE = "segment.spice.j2"

# Global pair on Metal4, continued over the precharge and the bitcells
GBL_X  = (0.60, 0.80)
GBLX_X = (2.06, 2.26)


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

    def moved(drawing, dy, mirrored=False, top=0.0):
        for name, layer, x0, y0, x1, y1, *_ in drawing.labels:
            if mirrored:
                y0, y1 = top - y1, top - y0
            else:
                y0, y1 = y0 + dy, y1 + dy
            yield name, (layer, x0, y0, x1, y1)

    pieces = list(moved(gate, 0)) + list(moved(trio, gate_height))
    for row in range(segment.rows):
        mirrored = row % 2 == 1
        for name, box in moved(cell, base + row * cell_height, mirrored,
                               base + (row + 1) * cell_height):
            pieces.append((f"WL{row}" if name == "WL" else name, box))

    # global pair over the trio and the bitcells
    for x0, x1 in (GBL_X, GBLX_X):
        d.paint("m4", x0, gate_height, x1, height)

    # One label on each port, and one on every rail piece, since the rails
    # of the rows are joined only by the level above.
    wanted = set(segment.ports().split())
    done = set()
    for name, box in pieces:
        if name not in wanted or (name in done and name not in ("VDD", "VSS")):
            continue
        if (name, box) in done:
            continue
        layer, x0, y0, x1, y1 = box
        use = {"VDD": "power", "VSS": "ground"}.get(name, "signal")
        direction = "input" if name in ("PREB", "GWL") or name.startswith("WL") else "inout"
        d.paint(layer, x0, y0, x1, y1)
        d.port(name, layer, x0, y0, x1, y1, use=use, direction=direction)
        done.update({name, (name, box)})
    missing = wanted - done
    if missing:
        raise ValueError(f"segment: no label for {' '.join(sorted(missing))}")
    return d, width, height
