# ---------------------------------------------------------------------------
# bitcell_array.py   bitcell tile, abutted in x, mirrored in y
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

from phabit.cells import bitcell
from phabit.magic import Drawing

TEMPLATE = "bitcell_array.spice.j2"


@dataclass(frozen=True)
class BitcellArray:
    rows:    int = 3
    columns: int = 2
    cell:    bitcell.Bitcell = field(default_factory=bitcell.Bitcell)

    def params(self):
        return {"rows": self.rows, "columns": self.columns}

    def ports(self):
        names = []
        for column in range(self.columns):
            names += [f"BL{column}", f"BLX{column}"]
        names += [f"WL{row}" for row in range(self.rows)]
        return " ".join(names + ["VDD", "VSS"])


DEFAULT = BitcellArray()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Odd rows are mirrored in y, so neighbouring rows share a VDD or a VSS
# edge. Rails of different edges are separate pieces that the level above
# joins.

def layout(array=DEFAULT):
    child, width, height = bitcell.layout(array.cell)
    ports = {name: (layer, x0, y0, x1, y1) for name, layer, x0, y0, x1, y1, *_ in child.labels}
    d = Drawing("bitcell_array")
    for row in range(array.rows):
        mirrored = row % 2 == 1
        for column in range(array.columns):
            d.place("bitcell", column * width, (row + mirrored) * height, mirror_y=mirrored)

    def pin(name, port, column, row):
        layer, x0, y0, x1, y1 = ports[port]
        if row % 2:
            y0, y1 = (row + 1) * height - y1, (row + 1) * height - y0
        else:
            y0, y1 = y0 + row * height, y1 + row * height
        dx = column * width
        d.paint(layer, x0 + dx, y0, x1 + dx, y1)
        d.port(name, layer, x0 + dx, y0, x1 + dx, y1)

    for column in range(array.columns):
        pin(f"BL{column}", "BL", column, 0)
        pin(f"BLX{column}", "BLX", column, 0)
    for row in range(array.rows):
        pin(f"WL{row}", "WL", 0, row)
    for row in range(array.rows):
        if row % 2 == 0 or row == array.rows - 1:
            pin("VDD", "VDD", 0, row)
        if row % 2 == 0:
            pin("VSS", "VSS", 0, row)
    return d, array.columns * width, array.rows * height
