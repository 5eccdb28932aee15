# ---------------------------------------------------------------------------
# precharge_gbl.py   global bitline precharge and equalise trio
# ---------------------------------------------------------------------------
from phabit.cells import precharge
from phabit.cells.precharge import PORTS, TEMPLATE, Precharge

DEFAULT = Precharge(name="precharge_gbl", width=1.0, eq_width=0.5, length=0.13)


def layout(cell=DEFAULT):
    return precharge.layout(cell)
