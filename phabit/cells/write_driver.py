# ---------------------------------------------------------------------------
# write_driver.py   NMOS pull-downs on the global pair
# ---------------------------------------------------------------------------
from dataclasses import dataclass

TEMPLATE = "write_driver.spice.j2"
PORTS = "GBL GBLX WE DIN VDD VSS"


@dataclass(frozen=True)
class WriteDriver:
    width:       float = 1.00
    inv_n_width: float = 0.30
    inv_p_width: float = 0.45
    length:      float = 0.13

    def params(self):
        return {"width": self.width, "inv_n_width": self.inv_n_width,
                "inv_p_width": self.inv_p_width, "length": self.length}


DEFAULT = WriteDriver()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def layout(cell=DEFAULT):
    raise NotImplementedError("write_driver layout")
