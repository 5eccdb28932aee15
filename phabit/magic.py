# ---------------------------------------------------------------------------
# magic.py   Magic Tcl writer for drawn cells
# ---------------------------------------------------------------------------
from phabit.rules import snap


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.shapes = []
        self.labels = []
        self.instances = []

    def paint(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.cell}: empty {layer} box at {x0} {y0}")
        self.shapes.append((layer, x0, y0, x1, y1))

    def place(self, cell, x, y, mirror_y=False):
        self.instances.append((cell, snap(x), snap(y), mirror_y))

    def port(self, name, layer, x0, y0, x1, y1, use="signal", direction="inout"):
        self.labels.append((name, layer, snap(x0), snap(y0), snap(x1), snap(y1), use, direction))

    def tcl(self, gds_path):
        lines = ["drc off", f"load {self.cell}", "select top cell", "erase *"]
        for cell, x, y, mirror_y in self.instances:
            flip = " v" if mirror_y else ""
            lines.append(f"getcell {cell}{flip} child 0 0 parent {x}um {y}um")
        for layer, x0, y0, x1, y1 in self.shapes:
            lines.append(f"box values {x0}um {y0}um {x1}um {y1}um")
            lines.append(f"paint {layer}")
        for index, (name, layer, x0, y0, x1, y1, use, direction) in enumerate(self.labels, 1):
            lines.append(f"box values {x0}um {y0}um {x1}um {y1}um")
            lines.append(f"label {name} c {layer}")
            lines.append(f"port make {index}")
            lines.append(f"port use {use}")
            lines.append(f"port class {direction}")
        lines += [
            "select top cell",
            "drc on",
            "drc style drc(full)",
            "drc check",
            "drc catchup",
            "set count [drc list count total]",
            'puts "drc_count = $count"',
            'foreach {why boxes} [drc listall why] { puts "drc_error = $why" }',
            f"save {self.cell}",
            f"gds write {gds_path}",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"
