# ---------------------------------------------------------------------------
# transfer_gate.py   CMOS LBL to GBL transfer gates with GWL inverter
# ---------------------------------------------------------------------------
from dataclasses import dataclass

TEMPLATE = "transfer_gate.spice.j2"
PORTS = "LBL LBLX GBL GBLX GWL VDD VSS"


@dataclass(frozen=True)
class TransferGate:
    n_width:     float = 0.60
    p_width:     float = 0.60
    inv_n_width: float = 0.30
    inv_p_width: float = 0.45
    length:      float = 0.13

    def params(self):
        return {"n_width": self.n_width, "p_width": self.p_width,
                "inv_n_width": self.inv_n_width, "inv_p_width": self.inv_p_width,
                "length": self.length}


DEFAULT = TransferGate()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def layout(cell=DEFAULT):
    raise NotImplementedError("transfer_gate layout")
