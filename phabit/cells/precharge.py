# ---------------------------------------------------------------------------
# precharge.py   bitline precharge and equalise trio
# ---------------------------------------------------------------------------
from dataclasses import dataclass

TEMPLATE = "precharge.spice.j2"
PORTS = "BL BLX PREB VDD VSS"


@dataclass(frozen=True)
class Precharge:
    name:     str   = "precharge"
    width:    float = 0.50
    eq_width: float = 0.50
    length:   float = 0.13

    def params(self):
        return {"name": self.name, "width": self.width, "eq_width": self.eq_width,
                "length": self.length}


DEFAULT = Precharge()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def layout(cell=DEFAULT):
    raise NotImplementedError("precharge layout")
